* bulk bias: the pair's forward bias, VBP, MSB, |Vth| shift and junction currents, {vdd}
.include ../../spice/madbulkref.spice

* supply ramp for the power-up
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

* Instruments beside the reference, on followers of N1, VS and VBP, so that they load
* nothing in it.
Efn1 fn1 0 xdut.n1 0 1
Efvs fvs 0 xdut.vs 0 1
Efvbp fvbp 0 xdut.vbp 0 1

* pair replicas, the pair's size
* Ma sits at the pair's gate, source and well voltages, its drain on VBP so that its
* drain junction carries nothing. Mb, well on its own source, is fed Ma's drain current,
* so the VSG it needs over Ma's is the |Vth| shift that the forward bias buys.
Vsa fvs sa 0
Vba fvbp ba 0
Vda da fvbp 0
XMa da fn1 sa ba sg13_lv_pmos w=40u l=10u ng=8
Vsb fvs sb 0
XMb gb gb sb sb sg13_lv_pmos w=40u l=10u ng=8
Fb gb 0 Vda 1

* hot junction estimate
* The pair's model sends its source-well current into VBP but has no vertical pnp and
* no well-substrate diode, so a pnpMPA and a ddnwpsub stand in for them here. The
* emitter is the two sources as the kit's wrapper draws them at ng=8 (9.1 um2 and
* 53.6 um each). The well is taken as 8 um by 172 um around both devices.
Vpe fvs pe 0
Vpb fvbp pb 0
Vpc pc 0 0
Xpnp pc pb pe pnpMPA a=18.2p p=107.3u ac=1376p pc=360u
Vdw fvbp dw 0
Xdnw dw 0 ddnwpsub w=8u l=172u

* the same pnp with no forward bias: its collector current is the model's well leakage
Vqc qc 0 0
Xpnp0 qc fvbp fvbp pnpMPA a=18.2p p=107.3u ac=1376p pc=360u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(VREF) v(xdut.vs) v(xdut.vbp) v(xdut.xbulk.nd) v(gb) v(fn1) i(Vsa) i(Vda) i(Vba) i(Vpe) i(Vpc) i(Vdw) i(Vqc)

* power-up, 10 us ramp; largest step 1 us, the figures being settled levels
tran 0.1u 100u 0 1u
let tfin = time[length(time)-1]
if tfin < 100u - 1n
  echo "bulkbias: the power-up stopped before 100 us: no figures"
  quit
end

* last 20 us of VREF: 0.570 to 0.630 V, under 1 mV peak to peak
let inw = time ge 80u
let up_vmin = vecmin(v(VREF) + 10*(1 - inw))
let up_vmax = vecmax(v(VREF)*inw)
if up_vmin < 0.570 or up_vmax > 0.630 or up_vmax - up_vmin >= 1m
  echo "bulkbias: VREF's last 20 us of the power-up fail the window: no figures"
  quit
end

* bias: MSB is drain VBP, gate nd, source VSS
meas tran vref_v avg v(VREF) from=80u to=100u
meas tran vs_v avg v(xdut.vs) from=80u to=100u
meas tran vbp_v avg v(xdut.vbp) from=80u to=100u
meas tran msb_vgs_v avg v(xdut.xbulk.nd) from=80u to=100u
let fwd_mv = (vs_v - vbp_v)/1m
let msb_vds_v = vbp_v
print fwd_mv msb_vds_v

* |Vth| shift at the pair's current
meas tran pair_side avg i(Vda) from=80u to=100u
let gap = v(fn1) - v(gb)
meas tran gate_gap avg gap from=80u to=100u
let pair_side_na = pair_side/1n
let dvth_mv = gate_gap/1m
print pair_side_na dvth_mv

* junction currents, both pair devices for the model's own well current
meas tran well_psp avg i(Vba) from=80u to=100u
meas tran pnp_e avg i(Vpe) from=80u to=100u
meas tran pnp_c avg i(Vpc) from=80u to=100u
meas tran pnp_leak avg i(Vqc) from=80u to=100u
meas tran dnw avg i(Vdw) from=80u to=100u
let psp_well_na = -2*well_psp/1n
let pnp_emitter_na = pnp_e/1n
let pnp_substrate_na = pnp_c/1n
let pnp_leak_na = pnp_leak/1n
let pnp_forward_na = pnp_substrate_na - pnp_leak_na
let dnw_na = dnw/1n
print psp_well_na pnp_emitter_na pnp_substrate_na pnp_leak_na pnp_forward_na dnw_na
.endc
.end
