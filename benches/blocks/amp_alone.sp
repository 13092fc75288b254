* amplifier alone: DC gain and input offset where VG reaches its working level, {vdd}
Vdd VDD 0 {vdd}
Xamp VDD 0 VG N1 N2 VS VBP mbr_amp

* working level of VG
* A copy of M1 in diode carrying the loop current sets VB, the VG at which M1 to M3
* would carry 2 uA. The tail and the bulk bias copy it as in the whole reference.
XMb VB VB VDD VDD sg13_lv_pmos w=20u l=15u ng=4
Ib VB 0 DC 2u

* tail and bulk bias, as in the whole reference but gated from VB
XMt VS VB VDD VDD sg13_lv_pmos w=25u l=15u ng=5
XMcp nd VB VDD VDD sg13_lv_pmos w=5u l=15u ng=1
XMnd nd nd 0 0 sg13_lv_nmos w=4u l=20u ng=1
XMsb VBP nd 0 0 sg13_lv_nmos w=4u l=20u ng=1
XRsb VS VBP 0 rppd w=1u l=1738u b=0

* next stage on VG: M1 to M3, each into 300 k
XM1 d1 VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XM2 d2 VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XM3 d3 VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XR1 d1 0 0 rppd w=1u l=1154u b=0
XR2 d2 0 0 rppd w=1u l=1154u b=0
XR3 d3 0 0 rppd w=1u l=1154u b=0

* inputs
* Each tap is fed as the core feeds it, from a divider of 365 k over 182 k (120 k
* source resistance), driven by VEB of the core's diode, modelled as 0.60 V at 27 C
* falling 1.6 mV/K.
Bcm cm 0 V = 0.60 - 1.6m*(temper - 27)
Bm m 0 V = v(cm)
XRa1 p N1 0 rppd w=1u l=1404u b=0
XRa2 N1 0 0 rppd w=1u l=700u b=0
XRb1 m N2 0 rppd w=1u l=1404u b=0
XRb2 N2 0 0 rppd w=1u l=700u b=0

* DC feedback from VG to the N1 side holds VG at VB. Its pole near 0.2 pHz leaves under
* 1e-4 of loop gain at 0.1 mHz, where the gain is read, far below the Miller pole near 3 Hz.
Rf VG fb 1e9
Cf fb 0 1e3
Bp pp 0 V = v(cm) + v(fb) - v(VB)
Vd p pp DC 0 AC 1

.control
set num_threads=1
op
let over_mv = (v(VG) - v(VB))/1m
if abs(over_mv) > 1
  echo "amp alone: the operating point is not at VG = VB: no figures"
  quit
end
let offset_mv = (v(N1) - v(N2))/1m
let vb_v = v(VB)
let vs_v = v(VS)
let vbp_v = v(VBP)
let x_v = v(xamp.x)
let tail_ua = abs(@n.xmt.nsg13_lv_pmos[ids])/1u
print over_mv offset_mv vb_v vs_v vbp_v x_v tail_ua

* gain from N1 - N2 to VG at 0.1 mHz; its sign says whether N1 is the inverting input
ac lin 1 0.1m 0.1m
let transfer = v(VG)/(v(N1) - v(N2))
let gain_db = db(transfer)
let inverting = real(transfer) lt 0
print gain_db inverting
.endc
.end
