* psrr: supply rejection at 10 kHz, {vdd}, 10 pF on VREF, code 16
.include ../spice/madbulkref.spice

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
  echo "psrr: the operating point failed: no figures"
  quit
end
let op_vref_v = v(VREF)
let op_dvref_mv = (v(VREF) - vref_up)/1m
if abs(op_dvref_mv) > 1
  echo "psrr: the operating point is not the power-up's state: no figures"
  quit
end
print op_vref_v op_dvref_mv

* rejection from the source, before the 10 ohm
ac dec 20 1k 100k
let rej = -db(v(VREF)/v(vsup))
meas ac psrr_db find rej at=10k
.endc
.end
