* startup block bench: release point, peak forward bias, settling and leakage into VG
.include ../../spice/madbulkref.spice
.param vdd=1.0 tramp=10u code=16 tafter=70u
.param tstop={1u+tramp+tafter}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam code={code}
Vsup vsup 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
Rsup vsup vdd 10
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 madbulkref
Cl vref 0 10p
* trim pins: a driver on the same rail, through 10 k
Ed0 d0 0 vdd 0 {b0}
Ed1 d1 0 vdd 0 {b1}
Ed2 d2 0 vdd 0 {b2}
Ed3 d3 0 vdd 0 {b3}
Ed4 d4 0 vdd 0 {b4}
Rt0 d0 trim0 10k
Rt1 d1 trim1 10k
Rt2 d2 trim2 10k
Rt3 d3 trim3 10k
Rt4 d4 trim4 10k
* the start-up's twin, on followers of the reference's nodes
* It carries the same current as the reference's own start-up, measured through 0 V
* sources, and loads nothing in the reference. The followers are bench instruments.
Esd sdd 0 vdd 0 1
Esg sg 0 xdut.vg 0 1
Esn sn 0 xdut.n1 0 1
Vsd sdd sddm 0
Vsg sg sgm 0
Vsn sn snm 0
Xsu sddm 0 sgm snm mbr_startup
.option method=gear reltol=1e-4
* largest step 0.05 us: the peak and the settling time need it, and 0.1 us once stalled ngspice at an npn
.tran 0.1u {tstop} 0 0.05u
.control
set num_threads=1
save v(vdd) v(vref) v(xdut.vs) v(xdut.vbp) i(vsg) i(vsd) i(vsn)
run
let tend = tramp + 1u
let tlast = tstop
let tw = tlast - 20u
let tfin = time[length(time)-1]
if tfin < tlast - 1n
  echo "startup bench: the transient stopped before its end: no figures"
else
  * injector current out of VG (into the start-up twin), its peak and its last turn-off
  let inj = i(vsg)
  let inj_peak = vecmax(inj)
  let inj_peak_ua = inj_peak/1u
  let ison = inj gt 0.1*inj_peak
  let toff = vecmax(time*ison)
  let vsb = v(xdut.vs) - v(xdut.vbp)
  let peak_vsb_mv = vecmax(vsb)/1m
  * the last 20 us: mean, least and greatest VREF; the twin's VG and supply currents
  meas tran vref_v avg v(vref) from=$&tw to=$&tlast
  meas tran leak_avg avg i(vsg) from=$&tw to=$&tlast
  meas tran su_idd avg i(vsd) from=$&tw to=$&tlast
  meas tran nudge_avg avg i(vsn) from=$&tw to=$&tlast
  let inw = time ge tw
  let vlo = vecmin(v(vref) + 10*(1-inw))
  let vhi = vecmax(v(vref)*inw)
  let pp_mv = (vhi - vlo)/1m
  let leak_na = abs(leak_avg)/1n
  let leak_n1_na = abs(nudge_avg)/1n
  let su_idd_ua = su_idd/1u
  print inj_peak_ua peak_vsb_mv pp_mv leak_na leak_n1_na su_idd_ua
  if toff > tlast - 1u
    echo "startup bench: the injector never turned off: no release_v"
  else
    meas tran release_v find v(vref) at=$&toff
    let release_us = (toff - tend)/1u
    print release_us
  end
  * The window moves with the code, whose VREF falls about 0.23% a step, so that codes 0 and
  * 31 are judged as code 16 is (0.570 to 0.630 V there).
  let vscale = 1 - 0.0023*(code - 16)
  if vlo < 0.570*vscale or vhi > 0.630*vscale or pp_mv >= 1
    echo "startup bench: VREF's last 20 us fail the code's window (0.570 to 0.630 V at code 16, under 1 mV pp): no settle_us"
  else
    let outside = abs(v(vref) - vref_v) gt 0.01*vref_v
    let tout = vecmax(time*outside)
    let settle_us = (tout - tend)/1u
    if settle_us < 0
      let settle_us = 0
    end
    print settle_us
  end
end
.endc
.end
