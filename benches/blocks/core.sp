* core: VEB of Q1 and dVBE against temperature at the loop's own current, {vdd}, code 16
.include ../../spice/madbulkref.spice

* supply ramp for each power-up
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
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
set num_threads=1
save v(VREF) v(xdut.xcore.a) v(xdut.xcore.c)

* One checked power-up at each temperature. A DC temperature sweep of this self-biased
* loop lands on other solutions, so every reading comes from a settled transient.
set runs = ( )
* 27 C first, where the reference settles at every corner and supply
foreach celsius 27 125 -40
  option temp=$celsius
  tran 0.1u 100u 0 1u
  let tfin = time[length(time)-1]
  if tfin < 100u - 1n
    echo "core: the power-up at $celsius C stopped before 100 us: no figures"
    quit
  end
  let inw = time ge 80u
  let up_vmin = vecmin(v(VREF) + 10*(1 - inw))
  let up_vmax = vecmax(v(VREF)*inw)
  if up_vmin < 0.570 or up_vmax > 0.630 or up_vmax - up_vmin >= 1m
    echo "core: VREF's last 20 us of the power-up at $celsius C fail the window: no figures"
    quit
  end
  let last = length(time) - 1
  let vref_end = v(VREF)[last]
  let veb1 = v(xdut.xcore.a)[last]
  let dvbe = veb1 - v(xdut.xcore.c)[last]
  set runs = ( $runs $curplot )
end

* readings at -40, 27 and 125 C
let veb1_27_v = {$runs[1]}.veb1
let veb1_125_v = {$runs[2]}.veb1
let veb1_m40_v = {$runs[3]}.veb1
let dvbe_27_mv = {$runs[1]}.dvbe/1m
let dvbe_125_mv = {$runs[2]}.dvbe/1m
let dvbe_m40_mv = {$runs[3]}.dvbe/1m
let vref_27_v = {$runs[1]}.vref_end
let vref_125_v = {$runs[2]}.vref_end
let vref_m40_v = {$runs[3]}.vref_end
print veb1_m40_v veb1_27_v veb1_125_v dvbe_m40_mv dvbe_27_mv dvbe_125_mv vref_m40_v vref_27_v vref_125_v

* slopes over -40 to 125 C, and the R2/R1 that cancels them
let veb1_slope_mv_k = 1000*(veb1_125_v - veb1_m40_v)/165
let dvbe_slope_uv_k = 1000*(dvbe_125_mv - dvbe_m40_mv)/165
let r2r1_zero = -1000*veb1_slope_mv_k/dvbe_slope_uv_k
print veb1_slope_mv_k dvbe_slope_uv_k r2r1_zero
.endc
.end
