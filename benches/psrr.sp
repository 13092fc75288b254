* psrr: supply rejection at {vdd}, 10 pF on VREF, from a checked operating point.
* The supply source carries AC 1 through 10 ohm; psrr_db = -20 log|v(VREF)/v(vsup)| at
* 10 kHz, printed only where the operating point has VREF within 0.570 to 0.630 V.
.include ../spice/madbulkref.spice
Vsup vsup 0 DC {vdd} AC 1
Rsup vsup VDD 10
Xdut VDD 0 VREF T0 T1 T2 T3 T4 madbulkref
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 VDD 10k
Cl VREF 0 10p
.option method=gear reltol=1e-4
.control
op
let vop = v(VREF)
echo "op_vref_v = $&vop"
if vop < 0.570
  echo "psrr_db: not printed: the operating point has VREF below 0.570 V"
else
  if vop > 0.630
    echo "psrr_db: not printed: the operating point has VREF above 0.630 V"
  else
    ac dec 20 1k 100k
    let rej = -db(v(VREF)/v(vsup))
    meas ac psrr_db find rej at=10k
  end
end
.endc
.end
