* trim: R2 of one core half against trim code, the open-pin code and mbr_out's supply
* Each half is the core's: 10 R2 units from A down to the trim, the trim, then 5 units
* from N1 to VSS. A is held at VEB1's estimate (0.60 V at 27 C, -1.63 mV/K) so the trim
* carries its own current, and R2 = V(A)/I(A) holds whatever the switches inject.
* A second mbr_out with every pin left to its pull, against 1 nA of outside leakage,
* drives two more copies for open_code and r2_open_pct.

* mbr_core_trim is defined in the core's file
.include ../../spice/mbr_core.spice

* the core's trim gate inverters, one set for the two driven halves and one for the open pair
.subckt trim_inverters VDD VSS TG0 TG1 TG2 TG3 TG4 TGB0 TGB1 TGB2 TGB3 TGB4 TGD0 TGD1 TGD2 TGD3 TGD4
XIP0 TGB0 TG0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN0 TGB0 TG0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP0 TGD0 TGB0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN0 TGD0 TGB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP1 TGB1 TG1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN1 TGB1 TG1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP1 TGD1 TGB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN1 TGD1 TGB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP2 TGB2 TG2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN2 TGB2 TG2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP2 TGD2 TGB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN2 TGD2 TGB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP3 TGB3 TG3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN3 TGB3 TG3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP3 TGD3 TGB3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN3 TGD3 TGB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP4 TGB4 TG4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN4 TGB4 TG4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP4 TGD4 TGB4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XDN4 TGD4 TGB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends trim_inverters
Vdd vdd 0 {vdd}
Vmo vdd vddo 0
Vmo2 vdd vddo2 0
* the M3 copy of the loop current into R3
Iref 0 vref dc 2u
Iref2 0 vref2 dc 2u

* driven copy: pins through 10 k from the code's bits
Vcode code 0 0
Bd0 d0 0 V = {vdd}*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
Bd1 d1 0 V = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
Bd2 d2 0 V = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
Bd3 d3 0 V = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
Bd4 d4 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Rt0 d0 trim0 10k
Rt1 d1 trim1 10k
Rt2 d2 trim2 10k
Rt3 d3 trim3 10k
Rt4 d4 trim4 10k
Xout vddo 0 vref trim0 trim1 trim2 trim3 trim4 tg0 tg1 tg2 tg3 tg4 mbr_out

* half A: A - 10 units - trim - N1 - 5 units - VSS (as in mbr_core)
Ba a 0 V = 0.6 - 1.63e-3*(temper-27)
Vma a a1 0
XA01 a1 a2 0 rppd w=1u l=117u b=0
XA02 a2 a3 0 rppd w=1u l=117u b=0
XA03 a3 a4 0 rppd w=1u l=117u b=0
XA04 a4 a5 0 rppd w=1u l=117u b=0
XA05 a5 a6 0 rppd w=1u l=117u b=0
XA06 a6 a7 0 rppd w=1u l=117u b=0
XA07 a7 a8 0 rppd w=1u l=117u b=0
XA08 a8 a9 0 rppd w=1u l=117u b=0
XA09 a9 a10 0 rppd w=1u l=117u b=0
XA10 a10 ta 0 rppd w=1u l=117u b=0
Xinv vdd 0 tg0 tg1 tg2 tg3 tg4 tgb0 tgb1 tgb2 tgb3 tgb4 tgd0 tgd1 tgd2 tgd3 tgd4 trim_inverters
Xta ta n1 0 tgd0 tgd1 tgd2 tgd3 tgd4 tgb0 tgb1 tgb2 tgb3 tgb4 mbr_core_trim
XA12 n1 a13 0 rppd w=1u l=117u b=0
XA13 a13 a14 0 rppd w=1u l=117u b=0
XA14 a14 a15 0 rppd w=1u l=117u b=0
XA15 a15 a16 0 rppd w=1u l=117u b=0
XA16 a16 nab 0 rppd w=1u l=117u b=0
Vmb nab 0 0
* half B: the same, on its own A-level source
Bb b 0 V = 0.6 - 1.63e-3*(temper-27)
XB01 b b2 0 rppd w=1u l=117u b=0
XB02 b2 b3 0 rppd w=1u l=117u b=0
XB03 b3 b4 0 rppd w=1u l=117u b=0
XB04 b4 b5 0 rppd w=1u l=117u b=0
XB05 b5 b6 0 rppd w=1u l=117u b=0
XB06 b6 b7 0 rppd w=1u l=117u b=0
XB07 b7 b8 0 rppd w=1u l=117u b=0
XB08 b8 b9 0 rppd w=1u l=117u b=0
XB09 b9 b10 0 rppd w=1u l=117u b=0
XB10 b10 tb 0 rppd w=1u l=117u b=0
Xtb tb n2 0 tgd0 tgd1 tgd2 tgd3 tgd4 tgb0 tgb1 tgb2 tgb3 tgb4 mbr_core_trim
XB12 n2 b13 0 rppd w=1u l=117u b=0
XB13 b13 b14 0 rppd w=1u l=117u b=0
XB14 b14 b15 0 rppd w=1u l=117u b=0
XB15 b15 b16 0 rppd w=1u l=117u b=0
XB16 b16 0 0 rppd w=1u l=117u b=0

* open copy: no drive on the pins; 1 nA of outside leakage pushes each pin away from its pull
Ilk0 vdd otrim0 dc 1n
Ilk1 vdd otrim1 dc 1n
Ilk2 vdd otrim2 dc 1n
Ilk3 vdd otrim3 dc 1n
Ilk4 otrim4 0 dc 1n
Xout2 vddo2 0 vref2 otrim0 otrim1 otrim2 otrim3 otrim4 otg0 otg1 otg2 otg3 otg4 mbr_out
Boa oa 0 V = 0.6 - 1.63e-3*(temper-27)
Vmoa oa oa1 0
XOA01 oa1 oa2 0 rppd w=1u l=117u b=0
XOA02 oa2 oa3 0 rppd w=1u l=117u b=0
XOA03 oa3 oa4 0 rppd w=1u l=117u b=0
XOA04 oa4 oa5 0 rppd w=1u l=117u b=0
XOA05 oa5 oa6 0 rppd w=1u l=117u b=0
XOA06 oa6 oa7 0 rppd w=1u l=117u b=0
XOA07 oa7 oa8 0 rppd w=1u l=117u b=0
XOA08 oa8 oa9 0 rppd w=1u l=117u b=0
XOA09 oa9 oa10 0 rppd w=1u l=117u b=0
XOA10 oa10 ota 0 rppd w=1u l=117u b=0
Xoinv vdd 0 otg0 otg1 otg2 otg3 otg4 otgb0 otgb1 otgb2 otgb3 otgb4 otgd0 otgd1 otgd2 otgd3 otgd4 trim_inverters
Xota ota on1 0 otgd0 otgd1 otgd2 otgd3 otgd4 otgb0 otgb1 otgb2 otgb3 otgb4 mbr_core_trim
XOA12 on1 oa13 0 rppd w=1u l=117u b=0
XOA13 oa13 oa14 0 rppd w=1u l=117u b=0
XOA14 oa14 oa15 0 rppd w=1u l=117u b=0
XOA15 oa15 oa16 0 rppd w=1u l=117u b=0
XOA16 oa16 0 0 rppd w=1u l=117u b=0
Bob ob 0 V = 0.6 - 1.63e-3*(temper-27)
XOB01 ob ob2 0 rppd w=1u l=117u b=0
XOB02 ob2 ob3 0 rppd w=1u l=117u b=0
XOB03 ob3 ob4 0 rppd w=1u l=117u b=0
XOB04 ob4 ob5 0 rppd w=1u l=117u b=0
XOB05 ob5 ob6 0 rppd w=1u l=117u b=0
XOB06 ob6 ob7 0 rppd w=1u l=117u b=0
XOB07 ob7 ob8 0 rppd w=1u l=117u b=0
XOB08 ob8 ob9 0 rppd w=1u l=117u b=0
XOB09 ob9 ob10 0 rppd w=1u l=117u b=0
XOB10 ob10 otb 0 rppd w=1u l=117u b=0
Xotb otb on2 0 otgd0 otgd1 otgd2 otgd3 otgd4 otgb0 otgb1 otgb2 otgb3 otgb4 mbr_core_trim
XOB12 on2 ob13 0 rppd w=1u l=117u b=0
XOB13 ob13 ob14 0 rppd w=1u l=117u b=0
XOB14 ob14 ob15 0 rppd w=1u l=117u b=0
XOB15 ob15 ob16 0 rppd w=1u l=117u b=0
XOB16 ob16 0 0 rppd w=1u l=117u b=0
* the code that the open pins give: bit k is 1 where TGk is low
Bocode ocode 0 V = (v(otg0) < v(vdd)/2 ? 1 : 0) + (v(otg1) < v(vdd)/2 ? 2 : 0)
+ + (v(otg2) < v(vdd)/2 ? 4 : 0) + (v(otg3) < v(vdd)/2 ? 8 : 0) + (v(otg4) < v(vdd)/2 ? 16 : 0)

.control
set num_threads=1
save v(vdd) v(vref) v(a1) v(n1) v(ta) i(vma) i(vmb) i(vmo) i(vmo2)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(tg0) v(tg4) v(oa1) i(vmoa) v(ocode) v(otrim0) v(otrim1) v(otrim2) v(otrim3) v(otrim4)
+ v(otg0) v(otg4) v(n2)
dc vcode 0 31 1
if length(v(a1)) < 32
  echo "trim bench: the code sweep did not finish"
  quit 1
end
let vddv = v(vdd)[0]
let r2 = v(a1)/i(vma)
let r2c = (r2[15]+r2[16])/2
let r2c_kohm = r2c/1k
let r2_code0_pct = 100*(r2[0]/r2c-1)
let r2_code16_pct = 100*(r2[16]/r2c-1)
let r2_code31_pct = 100*(r2[31]/r2c-1)
let st = 100*(r2[1,31]-r2[0,30])/r2c
let max_step_pct = vecmax(st)
let min_step_pct = vecmin(st)
* current that the trim injects into the half (switch gate leakage), largest over codes
let ig = i(vmb)-i(vma)
let ig_code16_na = ig[16]/1n
let ig_max_na = vecmax(abs(ig))/1n
let ig_spread_na = (vecmax(ig)-vecmin(ig))/1n
* switch on-resistance in R2 at every code (31 r), read at code 0
let ron_total_ohm = (v(ta)[0]-v(n1)[0])/i(vma)[0]
let n1_code16_v = v(n1)[16]
* mbr_out supply, R3 excluded (R3 is fed from VREF): largest over the 32 codes
let out_idd_na = vecmax(i(vmo))/1n
let out_idd_open_na = i(vmo2)[0]/1n
* pull current that a 10 k driver sees, largest over codes and pins
let ip0 = vecmax(abs(v(d0)-v(trim0)))/10k
let ip1 = vecmax(abs(v(d1)-v(trim1)))/10k
let ip2 = vecmax(abs(v(d2)-v(trim2)))/10k
let ip3 = vecmax(abs(v(d3)-v(trim3)))/10k
let ip4 = vecmax(abs(v(d4)-v(trim4)))/10k
let pull_max_na = vecmax(ip0)
if ip1 > pull_max_na
  let pull_max_na = ip1
end
if ip2 > pull_max_na
  let pull_max_na = ip2
end
if ip3 > pull_max_na
  let pull_max_na = ip3
end
if ip4 > pull_max_na
  let pull_max_na = ip4
end
let pull_max_na = pull_max_na/1n
* open pins
let open_code = v(ocode)[0]
let r2_open_pct = 100*((v(oa1)[0]/i(vmoa)[0])/r2c-1)
let open_trim0_v = v(otrim0)[0]
let open_trim3_v = v(otrim3)[0]
let open_trim4_low_mv = (vddv - v(otrim4)[0])/1m
let open_tg0_v = v(otg0)[0]
let open_tg4_v = v(otg4)[0]
let vref_v = v(vref)[0]
print r2c_kohm r2_code0_pct r2_code16_pct r2_code31_pct max_step_pct min_step_pct
print open_code r2_open_pct open_trim0_v open_trim3_v open_trim4_low_mv open_tg0_v open_tg4_v
print out_idd_na out_idd_open_na pull_max_na ig_code16_na ig_max_na ig_spread_na ron_total_ohm n1_code16_v vref_v
.endc
.end
