* start-up alone: leakage into VG and N1 once released, {vdd}
* VG and N1 are held at their settled levels through the impedances that the reference
* gives them. A copy of M1 in diode fed by a current source sets VG, and N1 sits behind the
* 120 k of its divider. A copy of M3 into 300 k and 10 pF shows that VG is at its working
* level (VREF about 0.6 V).
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
Rsup vsup VDD 10
Xstart VDD 0 vg_su n1_su mbr_startup

* current meters into the start-up
Vmg VG vg_su 0
Vmn N1 n1_su 0

* VG as M1 sets it, and VREF from it as M3 gives it
XMd VG VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
Ib VG 0 DC 2u
XM3 VREF VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
R3 VREF 0 300k
Cl VREF 0 10p

* N1 at VEB1 times R2A2/R2
Bn vn 0 V = 0.19 - 0.5m*(temper - 27)
Rn vn N1 120k

* wire loads of the top level
Cvg VG 0 30f

.control
set num_threads=1
save v(VDD) v(VG) v(VREF) v(N1) i(Vmg) i(Vmn)

* power-up, 10 us ramp, fixed largest step
tran 0.1u 60u 0 0.05u
let tfin = time[length(time)-1]
if tfin < 60u - 1n
  echo "startup alone: the power-up stopped before 60 us: no figures"
  quit
end

* released: VREF settled within 0.570 to 0.630 V over the last 20 us
meas tran vref_v avg v(VREF) from=40u to=60u
meas tran vg_v avg v(VG) from=40u to=60u
let inw = time ge 40u
let vlo = vecmin(v(VREF) + 10*(1 - inw))
let vhi = vecmax(v(VREF)*inw)
if vlo < 0.570 or vhi > 0.630 or vhi - vlo >= 1m
  echo "startup alone: VREF's last 20 us fail the window: no figures"
  quit
end

* leakage over the last 20 us
meas tran vg_leak avg i(Vmg) from=40u to=60u
meas tran n1_leak avg i(Vmn) from=40u to=60u
let leak_pa = abs(vg_leak)/1p
let leak_n1_pa = abs(n1_leak)/1p
print vref_v vg_v leak_pa leak_n1_pa
.endc
.end
