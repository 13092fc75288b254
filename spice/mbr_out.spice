* mbr_out: output resistor R3 and the static trim inputs of madbulkref
*
* VREF: R3 from VREF to VSS carries the M3 copy of the loop current (2 uA): Vref = I R3.
* TRIMk: static CMOS level, 1 = segment k of R2A1 and R2B1 in circuit. An open pin reads
*   code 16: TRIM4 is pulled up, TRIM0..TRIM3 are pulled down (the architecture, section
*   Ports; the design review, DR-5).
* TGk = NOT TRIMk drives the gates of the trim switches in the core: TGk high shorts
*   segment k.
.subckt mbr_out VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4
*
* ---- R3: series string of the R2 unit (rppd w=1u l=117u b=0, 30.13 k at tt), so R3/R2
* tracks over process and temperature. 9 units and a 22.3 um piece = 277 k at tt, set
* so that Vref = 0.600 V at code 16 at tt (design runs on the whole reference).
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
*
* ---- Pull-downs on TRIM0..TRIM3: five nMOS of w=0.15u l=20u in series (l=100u in all),
* gates at VREF (0.6 V). A gate at VREF rather than VDD keeps the gate-oxide leakage
* negligible (at VDD, 1.32 V and 125 C, the kit's card leaks about 5 nA/um2, so a
* 15 um2 gate would draw 70 nA from VDD) and holds the pull near 35 to 55 nA when the
* pin is driven high at any corner (design runs: 0.15/20 at Vgs 0.6 V gives 170 nA
* (ss, -40 C) to 260 nA (ff, 125 C)). An open pin sits at VSS with no current.
* While VREF is still low at power-up the pull is off and the pin keeps its charge;
* the code matters only once the loop runs.
XPD0a TRIM0 VREF pd0_1 VSS sg13_lv_nmos w=0.15u l=20u
XPD0b pd0_1 VREF pd0_2 VSS sg13_lv_nmos w=0.15u l=20u
XPD0c pd0_2 VREF pd0_3 VSS sg13_lv_nmos w=0.15u l=20u
XPD0d pd0_3 VREF pd0_4 VSS sg13_lv_nmos w=0.15u l=20u
XPD0e pd0_4 VREF VSS VSS sg13_lv_nmos w=0.15u l=20u
XPD1a TRIM1 VREF pd1_1 VSS sg13_lv_nmos w=0.15u l=20u
XPD1b pd1_1 VREF pd1_2 VSS sg13_lv_nmos w=0.15u l=20u
XPD1c pd1_2 VREF pd1_3 VSS sg13_lv_nmos w=0.15u l=20u
XPD1d pd1_3 VREF pd1_4 VSS sg13_lv_nmos w=0.15u l=20u
XPD1e pd1_4 VREF VSS VSS sg13_lv_nmos w=0.15u l=20u
XPD2a TRIM2 VREF pd2_1 VSS sg13_lv_nmos w=0.15u l=20u
XPD2b pd2_1 VREF pd2_2 VSS sg13_lv_nmos w=0.15u l=20u
XPD2c pd2_2 VREF pd2_3 VSS sg13_lv_nmos w=0.15u l=20u
XPD2d pd2_3 VREF pd2_4 VSS sg13_lv_nmos w=0.15u l=20u
XPD2e pd2_4 VREF VSS VSS sg13_lv_nmos w=0.15u l=20u
XPD3a TRIM3 VREF pd3_1 VSS sg13_lv_nmos w=0.15u l=20u
XPD3b pd3_1 VREF pd3_2 VSS sg13_lv_nmos w=0.15u l=20u
XPD3c pd3_2 VREF pd3_3 VSS sg13_lv_nmos w=0.15u l=20u
XPD3d pd3_3 VREF pd3_4 VSS sg13_lv_nmos w=0.15u l=20u
XPD3e pd3_4 VREF VSS VSS sg13_lv_nmos w=0.15u l=20u
*
* ---- Pull-up on TRIM4: five pMOS of w=0.15u l=20u in series (l=100u in all), gates at
* VSS, wells at VDD. Full Vsg keeps the current within about 2x over the corners (35 nA
* at ss, -40 C, 1.0 V; 62 nA at ff, 125 C, 1.32 V, with the pin driven low); pMOS gate
* leakage is a tenth of the nMOS's, about 7 nA from VDD at ff, 125 C. A gate at VREF
* would leave it in weak inversion at 1.0 V and cold.
XPU4a TRIM4 VSS pu4_1 VDD sg13_lv_pmos w=0.15u l=20u
XPU4b pu4_1 VSS pu4_2 VDD sg13_lv_pmos w=0.15u l=20u
XPU4c pu4_2 VSS pu4_3 VDD sg13_lv_pmos w=0.15u l=20u
XPU4d pu4_3 VSS pu4_4 VDD sg13_lv_pmos w=0.15u l=20u
XPU4e pu4_4 VSS VDD VDD sg13_lv_pmos w=0.15u l=20u
*
* ---- One inverter a bit, TGk = NOT TRIMk. nMOS 0.15u/4u limits the crowbar near
* mid-rail (the nMOS is the weaker side) and keeps the gate on the pin small (0.6 um2,
* about 3 nA of gate leakage at ff, 125 C that the TRIM4 pull-up must supply).
* pMOS 0.3u/1u: holds TGk at VDD against the gate leakage of the on switches of both
* R2 halves (largest on TG0), a few mV of droop for 200 nA.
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
