* supply share: ripple on VSG of M1 to M3 against VDD at 10 kHz, {vdd}, code 16
.include ../../spice/madbulkref.spice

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

.option method=gear reltol=1e-4
.control
* operating point, from nodesets of a checked power-up (vref_up is its final VREF)
op
if length(v(VREF)) > 1
  echo "share: the operating point failed: no figures"
  quit
end
let op_vref_v = v(VREF)
let op_dvref_mv = (v(VREF) - vref_up)/1m
if abs(op_dvref_mv) > 1
  echo "share: the operating point is not the power-up's state: no figures"
  quit
end
print op_vref_v op_dvref_mv

* VDD - VG against VDD at the macro's pin, and VREF against the source
ac dec 20 1k 100k
let share = 100*abs(v(VDD) - v(xdut.vg))/abs(v(VDD))
let rej = -db(v(VREF)/v(vsup))
meas ac x_pct find share at=10k
meas ac psrr_db find rej at=10k
.endc
.end
