* slowramp: 1 ms supply ramp to {vdd}, then 200 us more
.include ../spice/madbulkref.spice

* supply through 10 ohm
Vsup vsup 0 PWL(0 0 1u 0 1001u {vdd})
Rsup vsup VDD 10

Xdut VDD 0 VREF T0 T1 T2 T3 T4 madbulkref

* trim pins at code 16 through 10 k
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 VDD 10k

* the bus
Cl VREF 0 10p

* largest step 1 us and trtol 1 (the default is 7): at the default some runs stepped over the
* start-up's release edge and stopped at an npn with "timestep too small", even at 0.1 us
.option method=gear reltol=1e-4 trtol=1
.control
save v(VREF) v(VDD) i(Vsup)
tran 0.5u 1201u 0 1u
let idd = -i(Vsup)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(VREF) v(VDD) idd
.endc
.end
