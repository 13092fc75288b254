* powercycle: power-up to {vdd}, the supply off for {toff}, a 10 us ramp back, and the settling after it
.include ../../spice/madbulkref.spice
.param vdd=1.0 toff=20u tedge=1u tramp=10u
.param tdown=80u tback={tdown+tedge+toff+tramp} tstop={tback+100u}
.csparam tdown={tdown}
.csparam tback={tback}
.csparam tstop={tstop}

* supply through 10 ohm: 10 us ramp, settled, down to 0 in 1 us, off for toff, 10 us ramp back
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd} {tdown} {vdd} {tdown+tedge} 0 {tdown+tedge+toff} 0 {tback} {vdd})
Rsup vsup vdd 10

Xdut vdd 0 vref T0 T1 T2 T3 T4 madbulkref
Cl vref 0 10p

* trim pins at code 16 through 10 k
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 vdd 10k

* largest step 0.05 us: the figure is a time, as in the start-up bench. The run goes on 100 us
* after the ramp, so that a slow recovery is still measured.
.option method=gear reltol=1e-4
.tran 0.1u {tstop} 0 0.05u
.control
set num_threads=1
save v(vdd) v(vref) v(xdut.vs) v(xdut.vbp)
run
let tfin = time[length(time)-1]
if tfin < tstop - 1n
  echo "powercycle bench: the transient stopped before its end: no figures"
else
  * VREF over the 20 us before the supply goes down and over the last 20 us
  let tpre = tdown - 20u
  let tw = tstop - 20u
  meas tran vpre avg v(vref) from=$&tpre to=$&tdown
  meas tran vref_v avg v(vref) from=$&tw to=$&tstop
  let inpre = (time ge tpre) * (time le tdown)
  let prelo = vecmin(v(vref) + 10*(1-inpre))
  let prehi = vecmax(v(vref)*inpre)
  let inw = time ge tw
  let vlo = vecmin(v(vref) + 10*(1-inw))
  let vhi = vecmax(v(vref)*inw)
  let vsb = v(xdut.vs) - v(xdut.vbp)
  let cycle_peak_vsb_mv = vecmax(vsb)/1m
  print cycle_peak_vsb_mv
  if prelo < 0.570 or prehi > 0.630 or prehi - prelo >= 1m or vlo < 0.570 or vhi > 0.630 or vhi - vlo >= 1m
    echo "powercycle bench: VREF before the power-down or at the end fails the window (0.570 to 0.630 V, under 1 mV pp): no cycle_settle_us"
  else
    * the last time VREF is more than 1% from its level before, after the end of the ramp back
    let outside = abs(v(vref) - vpre) gt 0.01*vpre
    let tout = vecmax(time*outside)
    let cycle_settle_us = (tout - tback)/1u
    print cycle_settle_us
  end
end
.endc
.end
