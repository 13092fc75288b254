* bulk bias alone: forward bias VS - VBP under the pair that it feeds, {vdd}
* A copy of M1 in diode fed by a current source sets VG, so the tail and the copy carry
* the loop current without the rest of the reference. The load is the amplifier's pair
* with its degenerated nMOS diodes, gates at N1's level through the dividers' impedance.
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
Rsup vsup VDD 10
Xbulk VDD 0 VG VS VBP mbr_bulkbias
XMd VG VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
Ib VG 0 DC 2u

* N1 and N2 at their working level, VEB1 times R2A2/R2
Bn vn 0 V = 0.19 - 0.5m*(temper - 27)
Rn1 vn N1 120k
Rn2 vn N2 120k

* the pair and its loads
XMp1 D1 N1 VS VBP sg13_lv_pmos w=40u l=10u ng=8
XMp2 D2 N2 VS VBP sg13_lv_pmos w=40u l=10u ng=8
XMn1 D1 D1 S1 0 sg13_lv_nmos w=40u l=10u ng=8
XMn2 D2 D2 S2 0 sg13_lv_nmos w=40u l=10u ng=8
XRn1_1 S1 s1m 0 rppd w=1u l=117u b=0
XRn1_2 s1m s1n 0 rppd w=1u l=117u b=0
XRn1_3 s1n 0 0 rppd w=1u l=117u b=0
XRn2_1 S2 s2m 0 rppd w=1u l=117u b=0
XRn2_2 s2m s2n 0 rppd w=1u l=117u b=0
XRn2_3 s2n 0 0 rppd w=1u l=117u b=0

* wire loads of the top level
Cvs VS 0 10f
Cvbp VBP 0 10f

.control
set num_threads=1
save v(VDD) v(VS) v(VBP) v(VG) v(xbulk.nd) v(D1)

* power-up, 10 us ramp, fixed largest step
tran 0.1u 60u 0 0.05u
let tfin = time[length(time)-1]
if tfin < 60u - 1n
  echo "bulkbias alone: the power-up stopped before 60 us: no figures"
  quit
end

meas tran vs_v avg v(VS) from=40u to=60u
meas tran vbp_v avg v(VBP) from=40u to=60u
meas tran vg_v avg v(VG) from=40u to=60u
meas tran msb_vgs_v avg v(xbulk.nd) from=40u to=60u
let fwd_mv = (vs_v - vbp_v)/1m
let tail_vsd_v = v(VDD)[length(time)-1] - vs_v
print fwd_mv vbp_v tail_vsd_v msb_vgs_v
.endc
.end
