* line: power-up to 1.32 V, then supply steps down to 0.95 V in one transient
.include ../spice/madbulkref.spice

* supply through 10 ohm, each level held 60 us
Vsup vsup 0 PWL(0 0 1u 0 11u 1.32 100u 1.32 101u 1.2 160u 1.2 161u 1.1 220u 1.1 221u 1.0 280u 1.0 281u 0.95 340u 0.95)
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

* largest step 1 us: the figures are settled levels, equal to those of a 0.05 us step
.option method=gear reltol=1e-4
.control
save v(VREF) v(VDD) i(Vsup)
tran 0.1u 340u 0 1u
let idd = -i(Vsup)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(VREF) v(VDD) idd
.endc
.end
