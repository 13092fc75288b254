* trimcode: VREF of the whole reference at each of the 32 trim codes, stepped in one transient
.include ../../spice/madbulkref.spice

* supply and load as in the power-up bench
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
Rsup vsup VDD 10
Xdut VDD 0 VREF T0 T1 T2 T3 T4 madbulkref
Cl VREF 0 10p

* code counter
* Power-up at code 0, then one code every 16 us from 80 us on (code k from 80 + 16 k us).
* Each bit is a 0-to-1 pulse train scaled by the supply, so the driver sits on the same rail.
Vp0 p0 0 PULSE(0 1 96u 0.1u 0.1u 15.9u 32u)
Vp1 p1 0 PULSE(0 1 112u 0.1u 0.1u 31.9u 64u)
Vp2 p2 0 PULSE(0 1 144u 0.1u 0.1u 63.9u 128u)
Vp3 p3 0 PULSE(0 1 208u 0.1u 0.1u 127.9u 256u)
Vp4 p4 0 PULSE(0 1 336u 0.1u 0.1u 255.9u 512u)
Bd0 d0 0 V = v(VDD)*v(p0)
Bd1 d1 0 V = v(VDD)*v(p1)
Bd2 d2 0 V = v(VDD)*v(p2)
Bd3 d3 0 V = v(VDD)*v(p3)
Bd4 d4 0 V = v(VDD)*v(p4)
Rt0 d0 T0 10k
Rt1 d1 T1 10k
Rt2 d2 T2 10k
Rt3 d3 T3 10k
Rt4 d4 T4 10k

* largest step 0.1 us: 0.05 us gave the same steps at ff_hot in 1.6 times the time
.option method=gear reltol=1e-4
.control
save v(VREF)
tran 0.1u 592u 0 0.1u
linearize v(VREF)
let vr = v(VREF)

* each code's last 5 us, ending 0.2 us before the next code: settled within 1 mV,
* and its level over the last 2 us
let vcode = vector(32)
let ppcode = vector(32)
let k = 0
while k < 32
  let iend = 800 + 160*k + 158
  let seg = vr[iend-50,iend]
  let vcode[k] = mean(vr[iend-20,iend])
  let ppcode[k] = vecmax(seg) - vecmin(seg)
  let k = k + 1
end
let pp_max_mv = vecmax(ppcode)/1m
if pp_max_mv >= 1
  echo "trimcode: VREF did not settle within 1 mV at every code"
  print ppcode
  quit 1
end
if vecmin(vcode) < 0.45
  echo "trimcode: VREF below 0.45 V at some code, the reference did not run"
  quit 1
end

* falls between adjacent codes: VREF falls as R2 rises
let falls = (vcode[0,30] - vcode[1,31])/1m
let least_fall_mv = vecmin(falls)
let most_fall_mv = vecmax(falls)
let vref_code0_v = vcode[0]
let vref_code16_v = vcode[16]
let vref_code31_v = vcode[31]
print least_fall_mv most_fall_mv vref_code0_v vref_code16_v vref_code31_v pp_max_mv
print falls
.endc
.end
