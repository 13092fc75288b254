* out alone: R3 in units of the core's R2 unit, fed from a pMOS mirror, {vdd}, trim pins open
* A diode-fed mirror of the core's M1 size copies one current into VREF and another into
* a lone 1 by 117 um unit, so R3/Ru holds at every corner while both resistances move.
Vdd vsup 0 {vdd}
Rsup vsup VDD 10
Xout VDD 0 VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4 mbr_out

* mirror, about 2 uA at tt
XMd g g VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XRset g 0 0 rppd w=1u l=1300u b=0
XM3 d3 g VDD VDD sg13_lv_pmos w=20u l=15u ng=4
Vm3 d3 VREF 0
XMu du g VDD VDD sg13_lv_pmos w=20u l=15u ng=4
Vmu du ru 0
XRu ru 0 0 rppd w=1u l=117u b=0

* the bus on VREF
Cl VREF 0 10p

* TG loads: both halves' switch and inverter gates in the core's trim
* Switch sources and drains sit at VSS here, near N1's 0.13 to 0.25 V.
XL0a n0 TG0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XL0b n0 TG0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XL1a n0 TG1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL1b n0 TG1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL2a n0 TG2 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL2b n0 TG2 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL3a n0 TG3 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL3b n0 TG3 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL4a n0 TG4 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
XL4b n0 TG4 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
Vn0 n0 0 0
XIN0a ib0a TG0 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP0a ib0a TG0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN0b ib0b TG0 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP0b ib0b TG0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN1a ib1a TG1 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP1a ib1a TG1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN1b ib1b TG1 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP1b ib1b TG1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN2a ib2a TG2 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP2a ib2a TG2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN2b ib2b TG2 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP2b ib2b TG2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN3a ib3a TG3 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP3a ib3a TG3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN3b ib3b TG3 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP3b ib3b TG3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN4a ib4a TG4 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP4a ib4a TG4 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN4b ib4b TG4 0 0 sg13_lv_nmos w=0.3u l=0.5u
XIP4b ib4b TG4 VDD VDD sg13_lv_pmos w=0.3u l=0.5u

.control
set num_threads=1
op
let i3 = i(Vm3)
let iu = i(Vmu)
if i3 < 100n
  echo "out alone: no current in R3"
  quit 1
end
let r3_kohm = v(VREF)/i3/1k
let ru_kohm = v(ru)/iu/1k
let r3_units = r3_kohm/ru_kohm
let i_ua = i3/1u
let vref_v = v(VREF)
let half = v(VDD)/2
let open_code = 0
if v(TG0) < half
  let open_code = open_code + 1
end
if v(TG1) < half
  let open_code = open_code + 2
end
if v(TG2) < half
  let open_code = open_code + 4
end
if v(TG3) < half
  let open_code = open_code + 8
end
if v(TG4) < half
  let open_code = open_code + 16
end
print r3_units r3_kohm ru_kohm i_ua vref_v open_code
.endc
.end
