* bulkcurrent: the pair's well current and the vertical pnp's substrate current, {vdd}
.include ../../spice/madbulkref.spice

* supply ramp for the power-up
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
Rsup vsup VDD 10

* the blocks as in the top, with the pair's wells reached through Vwell
Xcore VDD 0 VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4 mbr_core
Xamp VDD 0 VG N1 N2 VS WELL mbr_amp
Xbulk VDD 0 VG VS VBP mbr_bulkbias
Xstart VDD 0 VG N1 mbr_startup
Xout VDD 0 VREF T0 T1 T2 T3 T4 TG0 TG1 TG2 TG3 TG4 mbr_out
Vwell WELL VBP 0
Cw_vg VG 0 30f
Cw_vs VS 0 10f
Cw_vbp VBP 0 10f
Cw_vref VREF 0 20f
XDwell_VBP VBP 0 ddnwpsub ab=1.535e-09 pb=0.0002544
Cl VREF 0 10p

* trim pins at code 16
Rt0 T0 0 10k
Rt1 T1 0 10k
Rt2 T2 0 10k
Rt3 T3 0 10k
Rt4 T4 VDD 10k

* vertical pnp estimate
* The pair's model has no substrate terminal, so the kit's pnpMPA stands in beside the
* reference, on followers of VS and VBP so that it loads nothing. Its emitter is the two
* sources as the kit's wrapper draws them at ng=8 (9.1 um2 and 53.6 um each), and its
* collector junction the well of both devices, taken as 8 um by 172 um.
Efvs fvs 0 VS 0 1
Efvbp fvbp 0 VBP 0 1
Vpe fvs pe 0
Vpc pc 0 0
Xpnp pc fvbp pe pnpMPA a=18.2p p=107.3u ac=1376p pc=360u

* the same pnp with no forward bias, for its collector junction's own leakage
Vqc qc 0 0
Xpnp0 qc fvbp fvbp pnpMPA a=18.2p p=107.3u ac=1376p pc=360u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(VREF) v(VS) v(VBP) v(xamp.d1) v(xamp.d2) i(Vwell) i(Vpe) i(Vpc) i(Vqc)

* power-up, 10 us ramp; largest step 1 us, the figures being settled levels
tran 0.1u 100u 0 1u
let tfin = time[length(time)-1]
if tfin < 100u - 1n
  echo "bulkcurrent: the power-up stopped before 100 us: no figures"
  quit
end

* last 20 us of VREF: 0.570 to 0.630 V, under 1 mV peak to peak
let inw = time ge 80u
let up_vmin = vecmin(v(VREF) + 10*(1 - inw))
let up_vmax = vecmax(v(VREF)*inw)
if up_vmin < 0.570 or up_vmax > 0.630 or up_vmax - up_vmin >= 1m
  echo "bulkcurrent: VREF's last 20 us of the power-up fail the window: no figures"
  quit
end

* forward bias, and each drain against the well (negative: reverse biased)
meas tran vref_v avg v(VREF) from=80u to=100u
meas tran vs_v avg v(VS) from=80u to=100u
meas tran vbp_v avg v(VBP) from=80u to=100u
meas tran d1_v avg v(xamp.d1) from=80u to=100u
meas tran d2_v avg v(xamp.d2) from=80u to=100u
let fwd_mv = (vs_v - vbp_v)/1m
let drain_well_mv = (d1_v - vbp_v)/1m
if d2_v > d1_v
  let drain_well_mv = (d2_v - vbp_v)/1m
end
print fwd_mv drain_well_mv

* the pair's whole well current, out of the wells into VBP
meas tran well avg i(Vwell) from=80u to=100u
let well_na = well/1n

* pnp estimate: its substrate current less its collector junction's own leakage
meas tran pnp_e avg i(Vpe) from=80u to=100u
meas tran pnp_c avg i(Vpc) from=80u to=100u
meas tran pnp_0 avg i(Vqc) from=80u to=100u
let pnp_emitter_na = pnp_e/1n
let pnp_substrate_na = (pnp_c - pnp_0)/1n
let pnp_leak_na = pnp_0/1n
print well_na pnp_emitter_na pnp_substrate_na pnp_leak_na
.endc
.end
