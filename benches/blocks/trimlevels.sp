* trimlevels: VREF with the trim pins driven 0.25 V inside the rails against the rails, code {code}
.include ../../spice/madbulkref.spice
.param vdd=1.2 code=16 inside=0.25
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* supply through 10 ohm, shared by both references
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
Rsup vsup VDD 10

* rail drivers through 10 k
Ea0 da0 0 VDD 0 {b0}
Ea1 da1 0 VDD 0 {b1}
Ea2 da2 0 VDD 0 {b2}
Ea3 da3 0 VDD 0 {b3}
Ea4 da4 0 VDD 0 {b4}
Ra0 da0 ta0 10k
Ra1 da1 ta1 10k
Ra2 da2 ta2 10k
Ra3 da3 ta3 10k
Ra4 da4 ta4 10k
Xrail VDD 0 vref_rail ta0 ta1 ta2 ta3 ta4 madbulkref
Clr vref_rail 0 10p

* drivers from another domain: a high 0.25 V under VDD, a low 0.25 V over VSS, through 10 k
Bb0 db0 0 V = {b0}*max(v(VDD)-{inside}, 0) + (1-{b0})*min(v(VDD), {inside})
Bb1 db1 0 V = {b1}*max(v(VDD)-{inside}, 0) + (1-{b1})*min(v(VDD), {inside})
Bb2 db2 0 V = {b2}*max(v(VDD)-{inside}, 0) + (1-{b2})*min(v(VDD), {inside})
Bb3 db3 0 V = {b3}*max(v(VDD)-{inside}, 0) + (1-{b3})*min(v(VDD), {inside})
Bb4 db4 0 V = {b4}*max(v(VDD)-{inside}, 0) + (1-{b4})*min(v(VDD), {inside})
Rb0 db0 tb0 10k
Rb1 db1 tb1 10k
Rb2 db2 tb2 10k
Rb3 db3 tb3 10k
Rb4 db4 tb4 10k
Xinside VDD 0 vref_inside tb0 tb1 tb2 tb3 tb4 madbulkref
Cli vref_inside 0 10p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vref_rail) v(vref_inside)
* largest step 1 us: the figure is a difference of settled levels
tran 0.1u 100u 0 1u
let tfin = time[length(time)-1]
if tfin < 100u - 1n
  echo "trimlevels: the transient stopped before its end: no figures"
  quit
end

* both VREFs checked over the last 20 us
let inw = time ge 80u
let rail_lo = vecmin(v(vref_rail) + 10*(1-inw))
let rail_hi = vecmax(v(vref_rail)*inw)
let inside_lo = vecmin(v(vref_inside) + 10*(1-inw))
let inside_hi = vecmax(v(vref_inside)*inw)
if rail_lo < 0.570 or rail_hi > 0.630 or rail_hi - rail_lo >= 1m or inside_lo < 0.570 or inside_hi > 0.630 or inside_hi - inside_lo >= 1m
  echo "trimlevels: a VREF's last 20 us fail the window (0.570 to 0.630 V, under 1 mV pp): no figures"
  quit
end
meas tran vref_rail_v avg v(vref_rail) from=80u to=100u
meas tran vref_inside_v avg v(vref_inside) from=80u to=100u
let diff_mv = abs(vref_inside_v - vref_rail_v)/1m
print diff_mv
.endc
.end
