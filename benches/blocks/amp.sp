* amp block bench: the error amplifier in the whole reference, from a power-up
.include ../../spice/madbulkref.spice
.param vdd=1.2

* supply, load and trim pins as in the vref bench (code 16)
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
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
save v(VREF) v(xdut.n1) v(xdut.n2) v(xdut.vs) v(xdut.vbp) v(xdut.vg) v(xdut.xamp.x)
* largest step 1 us: the figures are settled levels, equal to those of a 0.05 us step
tran 0.1u 100u 0 1u

* settled window: the last 20 us
let tfin = time[length(time)-1]
if tfin < 100u - 1n
  echo "amp bench: the transient stopped early: no figures"
  quit
end
let inw = time ge 80u
let vlo = vecmin(v(vref) + 10*(1-inw))
let vhi = vecmax(v(vref)*inw)
let pp_mv = (vhi - vlo)/1m
meas tran vref_v avg v(vref) from=80u to=100u
print vref_v pp_mv
if vlo < 0.570 or vhi > 0.630 or pp_mv >= 1
  echo "amp bench: VREF's last 20 us fail the window (0.570 to 0.630 V, under 1 mV pp): no figures"
  quit
end

* figures at the settled point
meas tran n1_v avg v(xdut.n1) from=90u to=100u
meas tran n2_v avg v(xdut.n2) from=90u to=100u
meas tran vs_v avg v(xdut.vs) from=90u to=100u
meas tran vbp_v avg v(xdut.vbp) from=90u to=100u
meas tran vg_v avg v(xdut.vg) from=90u to=100u
meas tran x_v avg v(xdut.xamp.x) from=90u to=100u
let offset_mv = (n1_v - n2_v)/1m
let vsb_mv = (vs_v - vbp_v)/1m
print offset_mv vbp_v vsb_mv vg_v x_v
.endc
.end
