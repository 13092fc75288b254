* psrr: supply rejection at 10 kHz, {vdd}, 10 pF on VREF, code 16
.include ../spice/madbulkref.spice
.param hold_coarse=0 hold_fine=0

* supply ramp for the power-up, DC and AC 1 for the small-signal run
Vsup vsup 0 DC {vdd} AC 1 PWL(0 0 1u 0 11u {vdd})
Rsup vsup VDD 10
Xdut VDD 0 VREF T0 T1 T2 T3 T4 madbulkref
Cl VREF 0 10p

* trim pins at code 16
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 VDD 10k

* VG is held at the power-up's final value through 1e12 H, a short for the operating
* point and open in the power-up and at every analysed frequency. A bare op of this
* self-biased loop fails or lands on another state at some corners.
Lhold xdut.vg hold 1e12
Vhold hold 0 DC {hold_coarse + hold_fine*1e-9}

.option method=gear reltol=1e-4
.control
set num_threads=1

* power-up, 10 us ramp, fixed largest step
save v(VREF) v(xdut.vg) v(vsup)
tran 0.1u 100u 0 0.05u
set tplot = $curplot
let tfin = time[length(time)-1]
if tfin < 100u - 1n
  echo "psrr: the power-up stopped before 100 us: no figures"
  quit
end

* last 20 us of VREF: 0.570 to 0.630 V, under 1 mV peak to peak
let inw = time ge 80u
let up_vmin = vecmin(v(VREF) + 10*(1 - inw))
let up_vmax = vecmax(v(VREF)*inw)
if up_vmin < 0.570 or up_vmax > 0.630 or up_vmax - up_vmin >= 1m
  echo "psrr: VREF's last 20 us of the power-up fail the window: no figures"
  quit
end

* hold VG at its final value, in two parts since echo keeps six digits
let last = length(time) - 1
let vref_end = v(VREF)[last]
let vg_end = v(xdut.vg)[last]
let vg_coarse = floor(vg_end*1e4)/1e4
let vg_fine_nv = (vg_end - vg_coarse)/1n
alterparam hold_coarse = $&vg_coarse
alterparam hold_fine = $&vg_fine_nv
reset

* operating point, checked against the power-up
* The hold must carry under 5 nA with VREF within 1 mV of the power-up's, so that the
* held point is the loop's own.
op
if length(v(VREF)) > 1
  echo "psrr: the operating point failed: no figures"
  quit
end
let op_vref_v = v(VREF)
let op_dvref_mv = (v(VREF) - {$tplot}.vref_end)/1m
let hold_na = i(Vhold)/1n
if abs(op_dvref_mv) > 1 or abs(hold_na) > 5
  echo "psrr: the operating point is not the power-up's state: no figures"
  quit
end
print op_vref_v op_dvref_mv hold_na

* rejection from the source, before the 10 ohm
ac dec 20 1k 100k
let rej = -db(v(VREF)/v(vsup))
meas ac psrr_db find rej at=10k
.endc
.end
