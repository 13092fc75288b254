* mbr_out: output resistor R3, trim pin pulls and the trim gate drivers
.subckt mbr_out VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4

* R3
* Nine R2 units and a 22.3 um piece, 277 k at tt, so that R3/R2 tracks and VREF is
* 0.600 V at code 16 at tt
XR3_01 VREF r3_1 VSS rppd w=1u l=117u b=0
XR3_02 r3_1 r3_2 VSS rppd w=1u l=117u b=0
XR3_03 r3_2 r3_3 VSS rppd w=1u l=117u b=0
XR3_04 r3_3 r3_4 VSS rppd w=1u l=117u b=0
XR3_05 r3_4 r3_5 VSS rppd w=1u l=117u b=0
XR3_06 r3_5 r3_6 VSS rppd w=1u l=117u b=0
XR3_07 r3_6 r3_7 VSS rppd w=1u l=117u b=0
XR3_08 r3_7 r3_8 VSS rppd w=1u l=117u b=0
XR3_09 r3_8 r3_9 VSS rppd w=1u l=117u b=0
XR3_10 r3_9 VSS VSS rppd w=1u l=22.3u b=0

* pull bias
* The pulls are mirrored from one branch rather than gated at VREF: a gate at VREF draws
* a gate current that depends on the pin's level, and that load on VREF moved it by
* 0.7 mV a pin at ff_hot, more than half a trim step.
XPB1 pb1 VSS VDD VDD sg13_lv_pmos w=0.15u l=20u
XPB2 pb2 VSS pb1 VDD sg13_lv_pmos w=0.15u l=20u
XPB3 pb3 VSS pb2 VDD sg13_lv_pmos w=0.15u l=20u
XPB4 pb4 VSS pb3 VDD sg13_lv_pmos w=0.15u l=20u
XPB5 vbn VSS pb4 VDD sg13_lv_pmos w=0.15u l=20u
XNB vbn vbn VSS VSS sg13_lv_nmos w=0.15u l=20u

* pull-downs, TRIM0 to TRIM3
XPD0 TRIM0 vbn VSS VSS sg13_lv_nmos w=0.15u l=20u
XPD1 TRIM1 vbn VSS VSS sg13_lv_nmos w=0.15u l=20u
XPD2 TRIM2 vbn VSS VSS sg13_lv_nmos w=0.15u l=20u
XPD3 TRIM3 vbn VSS VSS sg13_lv_nmos w=0.15u l=20u

* pull-up, TRIM4
XPU4a TRIM4 VSS pu4_1 VDD sg13_lv_pmos w=0.15u l=20u
XPU4b pu4_1 VSS pu4_2 VDD sg13_lv_pmos w=0.15u l=20u
XPU4c pu4_2 VSS pu4_3 VDD sg13_lv_pmos w=0.15u l=20u
XPU4d pu4_3 VSS pu4_4 VDD sg13_lv_pmos w=0.15u l=20u
XPU4e pu4_4 VSS VDD VDD sg13_lv_pmos w=0.15u l=20u

* inverters, TGk = NOT TRIMk
* The same CMOS stage on every pin, so that a level from another domain 0.25 V inside the
* rails reads right at every corner. nMOS 0.15u/4u limits the crowbar near mid-rail.
XIP0 TG0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=1u
XIN0 TG0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=4u
XIP1 TG1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=1u
XIN1 TG1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=4u
XIP2 TG2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=1u
XIN2 TG2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=4u
XIP3 TG3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=1u
XIN3 TG3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=4u
XIP4 TG4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=1u
XIN4 TG4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=4u
.ends mbr_out
