* loop: return ratio broken at VG, {cload} on VREF, at {vdd}, code 16
.include ../spice/madbulkref.spice

* supply ramp for the power-up, DC for the operating point
Vsup vsup 0 DC {vdd} PWL(0 0 1u 0 11u {vdd})
Rsup vsup VDD 10

* the blocks as in the top, the amplifier's output on VGA
Xcore VDD 0 VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4 mbr_core
Xamp VDD 0 VGA N1 N2 VS VBP mbr_amp
Xbulk VDD 0 VG VS VBP mbr_bulkbias
Xstart VDD 0 VG N1 mbr_startup
Xout VDD 0 VREF T0 T1 T2 T3 T4 TG0 TG1 TG2 TG3 TG4 mbr_out
Cw_vg VG 0 30f
Cw_n1 N1 0 15f
Cw_n2 N2 0 15f
Cw_vs VS 0 10f
Cw_vbp VBP 0 10f
Cw_vref VREF 0 20f
XDwell_VBP VBP 0 ddnwpsub ab=1.535e-09 pb=0.0002544
Cl VREF 0 {cload}

* trim pins at code 16
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 VDD 10k

* probe at VG, Vi in series from the amplifier side, Ii into the load side
Vi VGA VG DC 0 AC 1
Ii 0 VG DC 0 AC 0

.option method=gear reltol=1e-4
.control
* operating point, from nodesets of a checked power-up (vref_up is its final VREF)
op
if length(v(VREF)) > 1
  echo "loop: the operating point failed: no figures"
  quit
end
let op_vref_v = v(VREF)
let op_dvref_mv = (v(VREF) - vref_up)/1m
if abs(op_dvref_mv) > 1
  echo "loop: the operating point is not the power-up's state: no figures"
  quit
end
print op_vref_v op_dvref_mv

* voltage injection, then current injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 40 1 100meg
let tv = -v(VGA)/v(VG)
set vplot = $curplot
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 40 1 100meg
let iv = i(Vi)
let ti = -iv/(iv + 1)
let tt = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
* the loop gain for python/ac_bench.py --loop, which measures it
let loop_re = real(tt)
let loop_im = imag(tt)
wrdata loopgain.txt loop_re loop_im
.endc
.end
