* dip: power-up to {vdd}, a dip to 0.5 V for 20 us, and the settling after the supply returns
.include ../../spice/madbulkref.spice
.param vdd=1.32 vdip=0.5 tedge=1u
.param tdip=60u tback={tdip+tedge+20u+tedge} tstop={tback+60u}
.csparam tdip={tdip}
.csparam tback={tback}
.csparam tstop={tstop}

* supply through 10 ohm: 10 us ramp, then the dip with 1 us edges
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tback-tedge} {vdip} {tback} {vdd})
Rsup vsup vdd 10

Xdut vdd 0 vref T0 T1 T2 T3 T4 madbulkref
Cl vref 0 10p

* trim pins at code 16 through 10 k
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 vdd 10k

.option method=gear reltol=1e-4
.tran 0.1u {tstop} 0 0.05u
.control
set num_threads=1
save v(vdd) v(vref) v(xdut.vs) v(xdut.vbp)
run
let tfin = time[length(time)-1]
if tfin < tstop - 1n
  echo "dip bench: the transient stopped before its end: no figures"
else
  * VREF over the 20 us before the dip and over the last 20 us
  let tpre = tdip - 20u
  let tw = tstop - 20u
  meas tran vpre avg v(vref) from=$&tpre to=$&tdip
  meas tran vref_v avg v(vref) from=$&tw to=$&tstop
  let inpre = (time ge tpre) * (time le tdip)
  let prelo = vecmin(v(vref) + 10*(1-inpre))
  let prehi = vecmax(v(vref)*inpre)
  let inw = time ge tw
  let vlo = vecmin(v(vref) + 10*(1-inw))
  let vhi = vecmax(v(vref)*inw)
  let vsb = v(xdut.vs) - v(xdut.vbp)
  let dip_peak_vsb_mv = vecmax(vsb)/1m
  let dip_low_v = vecmin(v(vref)*(time ge tdip) + 10*(time lt tdip))
  print dip_peak_vsb_mv dip_low_v
  if prelo < 0.570 or prehi > 0.630 or prehi - prelo >= 1m or vlo < 0.570 or vhi > 0.630 or vhi - vlo >= 1m
    echo "dip bench: VREF before the dip or at the end fails the window (0.570 to 0.630 V, under 1 mV pp): no dip_settle_us"
  else
    * the last time VREF is more than 1% from its level before the dip, after the supply's return
    let outside = abs(v(vref) - vpre) gt 0.01*vpre
    let tout = vecmax(time*outside)
    let dip_settle_us = (tout - tback)/1u
    let dip_shift_mv = (vref_v - vpre)/1m
    print dip_settle_us dip_shift_mv
  end
end
.endc
.end
