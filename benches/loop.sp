* loop: loop gain of the reference, broken at VG between the amplifier's output (VGA)
* and every other gate on VG (M1 to M3 in the core, the tail and the MSB copy in the
* bulk bias, the start-up's injector), with {cload} on VREF, at {vdd}, code 16.
* Middlebrook's double injection (voltage, then current) gives the return ratio with
* both sides loaded as in the circuit: T = (Tv Ti - 1)/(Tv + Ti + 2).
* This deck wires the five blocks as the top subcircuit does, with the same estimated
* wire loads, so that the probe can sit inside VG; it prints pm_deg, gain_db (at 10 Hz)
* and ugf_khz, only from an operating point with VREF within 0.570 to 0.630 V.
.include ../spice/madbulkref.spice
Vdd VDD 0 DC {vdd}
Xcore VDD 0 VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4 mbr_core
Xamp VDD 0 VGA N1 N2 VS VBP mbr_amp
Xbulk VDD 0 VG VS VBP mbr_bulkbias
Xstart VDD 0 VG VREF mbr_startup
Xout VDD 0 VREF T0 T1 T2 T3 T4 TG0 TG1 TG2 TG3 TG4 mbr_out
Cw_vg VG 0 30f
Cw_n1 N1 0 15f
Cw_n2 N2 0 15f
Cw_vs VS 0 10f
Cw_vbp VBP 0 10f
Cw_vref VREF 0 20f
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 VDD 10k
Cl VREF 0 {cload}
* the probe: Vi from the amplifier side to the load side, Ii into the load side
Vi VGA VG DC 0 AC 1
Ii 0 VG DC 0 AC 0
.option method=gear reltol=1e-4
.control
op
let vop = v(VREF)
echo "op_vref_v = $&vop"
if vop < 0.570
  echo "pm_deg: not printed: the operating point has VREF below 0.570 V"
  quit
end
if vop > 0.630
  echo "pm_deg: not printed: the operating point has VREF above 0.630 V"
  quit
end
ac dec 40 1 100meg
let tv = -v(VGA)/v(VG)
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 40 1 100meg
let iv = ac2.i(Vi)
let ti = -iv/(iv + 1)
let tt = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tt)
let ph = 180/pi*unwrap(cph(tt))
let freq = real(frequency)
meas ac ugf when mag=0 cross=1
meas ac phu find ph when mag=0 cross=1
meas ac g10 find mag at=10
let pm = 180 + phu
let ugfk = ugf/1000
echo "pm_deg = $&pm"
echo "gain_db = $&g10"
echo "ugf_khz = $&ugfk"
.endc
.end
