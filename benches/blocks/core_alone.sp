* core alone: dVBE over VT where the two R2 taps balance, {vdd}, code 16
* A copy of M1 in diode fed by a current source sets VG, so the mirrors carry a swept
* current without the amplifier. Where N1 = N2, Q1 and Q2 carry equal currents.
Vdd VDD 0 {vdd}
Xcore VDD 0 VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4 mbr_core
XMd VG VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
Ib VG 0 DC 2u
Rload VREF 0 300k
Bvt vt 0 V = 8.617333e-5*(temper + 273.15)

* code 16: TG4 low, TG0 to TG3 high
Rg0 TG0 VDD 10k
Rg1 TG1 VDD 10k
Rg2 TG2 VDD 10k
Rg3 TG3 VDD 10k
Rg4 TG4 0 10k

.control
set num_threads=1
* down from 4 uA: the first operating point at 0.5 uA fails at ff_hot (npn self-heating)
dc Ib 4u 0.5u -0.01u
let tap_mv = (v(N1) - v(N2))/1m
let dvbe = v(xcore.a) - v(xcore.c)
meas dc ib_bal when tap_mv=0
meas dc dvbe_bal find dvbe at=ib_bal
meas dc vt_v find v(vt) at=ib_bal
let i_bal_ua = ib_bal/1u
let dvbe_mv = dvbe_bal/1m
let dvbe_over_vt = dvbe_bal/vt_v
print i_bal_ua dvbe_mv dvbe_over_vt
.endc
.end
