* mbr_core: Banba current-mode core with the R2 trim segments
* mbr_core_trim: trim segments of one R2 half, generated (edit the generator) by
* python3 tools/gen_trim.py --widths 4,10,10,10,8 --ru 7.1 spice/mbr_core.spice
* Each bit has two equal switches with their sources on the bit's lower node: XSI puts
* the segment in circuit (bit 1), XSB bypasses it (bit 0). One of the two is always on,
* so R2 = fixed + sum of r + code Ru whatever r is, and the gate current of the on
* switches enters the chain at the same node at every code.
* Switch widths are not binary. A switch's on-resistance moves with its source, which
* the segments below lift by up to 31 Ru I, so the switches above wide segments are wide;
* the LSB's source never moves. Bit 4's pair is narrower: off, across 16 Ru, it leaks
* 0.03% of the segment's current at ff_hot. l=0.13u has the least gate current for its
* on-resistance. Ru, 0.393% of R2 at the centre, is a short piece of the R2 unit's rppd.
.subckt mbr_core_trim TOP BOT VDD VSS TG0 TG1 TG2 TG3 TG4

* bit 0, 1 Ru
XIP0 TGB0 TG0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN0 TGB0 TG0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XSI0 m0 TGB0 BOT VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSB0 b0 TG0 BOT VSS sg13_lv_nmos w=4u l=0.13u ng=1
XR0_01 m0 b0 VSS rppd w=1u l=7.1u b=0

* bit 1, 2 Ru
XIP1 TGB1 TG1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN1 TGB1 TG1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XSI1 m1 TGB1 b0 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSB1 b1 TG1 b0 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR1_01 m1 s1_1 VSS rppd w=1u l=7.1u b=0
XR1_02 s1_1 b1 VSS rppd w=1u l=7.1u b=0

* bit 2, 4 Ru
XIP2 TGB2 TG2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN2 TGB2 TG2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XSI2 m2 TGB2 b1 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSB2 b2 TG2 b1 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR2_01 m2 s2_1 VSS rppd w=1u l=7.1u b=0
XR2_02 s2_1 s2_2 VSS rppd w=1u l=7.1u b=0
XR2_03 s2_2 s2_3 VSS rppd w=1u l=7.1u b=0
XR2_04 s2_3 b2 VSS rppd w=1u l=7.1u b=0

* bit 3, 8 Ru
XIP3 TGB3 TG3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN3 TGB3 TG3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XSI3 m3 TGB3 b2 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSB3 b3 TG3 b2 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR3_01 m3 s3_1 VSS rppd w=1u l=7.1u b=0
XR3_02 s3_1 s3_2 VSS rppd w=1u l=7.1u b=0
XR3_03 s3_2 s3_3 VSS rppd w=1u l=7.1u b=0
XR3_04 s3_3 s3_4 VSS rppd w=1u l=7.1u b=0
XR3_05 s3_4 s3_5 VSS rppd w=1u l=7.1u b=0
XR3_06 s3_5 s3_6 VSS rppd w=1u l=7.1u b=0
XR3_07 s3_6 s3_7 VSS rppd w=1u l=7.1u b=0
XR3_08 s3_7 b3 VSS rppd w=1u l=7.1u b=0

* bit 4, 16 Ru
XIP4 TGB4 TG4 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XIN4 TGB4 TG4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XSI4 m4 TGB4 b3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XSB4 TOP TG4 b3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XR4_01 m4 s4_1 VSS rppd w=1u l=7.1u b=0
XR4_02 s4_1 s4_2 VSS rppd w=1u l=7.1u b=0
XR4_03 s4_2 s4_3 VSS rppd w=1u l=7.1u b=0
XR4_04 s4_3 s4_4 VSS rppd w=1u l=7.1u b=0
XR4_05 s4_4 s4_5 VSS rppd w=1u l=7.1u b=0
XR4_06 s4_5 s4_6 VSS rppd w=1u l=7.1u b=0
XR4_07 s4_6 s4_7 VSS rppd w=1u l=7.1u b=0
XR4_08 s4_7 s4_8 VSS rppd w=1u l=7.1u b=0
XR4_09 s4_8 s4_9 VSS rppd w=1u l=7.1u b=0
XR4_10 s4_9 s4_10 VSS rppd w=1u l=7.1u b=0
XR4_11 s4_10 s4_11 VSS rppd w=1u l=7.1u b=0
XR4_12 s4_11 s4_12 VSS rppd w=1u l=7.1u b=0
XR4_13 s4_12 s4_13 VSS rppd w=1u l=7.1u b=0
XR4_14 s4_13 s4_14 VSS rppd w=1u l=7.1u b=0
XR4_15 s4_14 s4_15 VSS rppd w=1u l=7.1u b=0
XR4_16 s4_15 TOP VSS rppd w=1u l=7.1u b=0
.ends mbr_core_trim

.subckt mbr_core VDD VSS VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4

* mirrors M1 to M3, 2 uA each
* 300 um2 each for matching (M3 to M1 0.22%, M2 to M1 0.33% of VREF). gm/I 9.3 /V at tt
* keeps Vdsat near 0.19 V, inside the 0.28 V that VDD - VEB1 leaves at ss_cold and 1.0 V.
XM1 A VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XM2 B VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XM3 VREF VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4

* Q1, 8 units, about 112 nA each at tt
* Separate instances, never Nx or m: the kit draws a 10% area error on every instance.
XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ1_2 A A VSS VSS npn13G2 Nx=1
XQ1_3 A A VSS VSS npn13G2 Nx=1
XQ1_4 A A VSS VSS npn13G2 Nx=1
XQ1_5 A A VSS VSS npn13G2 Nx=1
XQ1_6 A A VSS VSS npn13G2 Nx=1
XQ1_7 A A VSS VSS npn13G2 Nx=1
XQ1_8 A A VSS VSS npn13G2 Nx=1

* Q2, 64 units behind R1
XQ2_1 C C VSS VSS npn13G2 Nx=1
XQ2_2 C C VSS VSS npn13G2 Nx=1
XQ2_3 C C VSS VSS npn13G2 Nx=1
XQ2_4 C C VSS VSS npn13G2 Nx=1
XQ2_5 C C VSS VSS npn13G2 Nx=1
XQ2_6 C C VSS VSS npn13G2 Nx=1
XQ2_7 C C VSS VSS npn13G2 Nx=1
XQ2_8 C C VSS VSS npn13G2 Nx=1
XQ2_9 C C VSS VSS npn13G2 Nx=1
XQ2_10 C C VSS VSS npn13G2 Nx=1
XQ2_11 C C VSS VSS npn13G2 Nx=1
XQ2_12 C C VSS VSS npn13G2 Nx=1
XQ2_13 C C VSS VSS npn13G2 Nx=1
XQ2_14 C C VSS VSS npn13G2 Nx=1
XQ2_15 C C VSS VSS npn13G2 Nx=1
XQ2_16 C C VSS VSS npn13G2 Nx=1
XQ2_17 C C VSS VSS npn13G2 Nx=1
XQ2_18 C C VSS VSS npn13G2 Nx=1
XQ2_19 C C VSS VSS npn13G2 Nx=1
XQ2_20 C C VSS VSS npn13G2 Nx=1
XQ2_21 C C VSS VSS npn13G2 Nx=1
XQ2_22 C C VSS VSS npn13G2 Nx=1
XQ2_23 C C VSS VSS npn13G2 Nx=1
XQ2_24 C C VSS VSS npn13G2 Nx=1
XQ2_25 C C VSS VSS npn13G2 Nx=1
XQ2_26 C C VSS VSS npn13G2 Nx=1
XQ2_27 C C VSS VSS npn13G2 Nx=1
XQ2_28 C C VSS VSS npn13G2 Nx=1
XQ2_29 C C VSS VSS npn13G2 Nx=1
XQ2_30 C C VSS VSS npn13G2 Nx=1
XQ2_31 C C VSS VSS npn13G2 Nx=1
XQ2_32 C C VSS VSS npn13G2 Nx=1
XQ2_33 C C VSS VSS npn13G2 Nx=1
XQ2_34 C C VSS VSS npn13G2 Nx=1
XQ2_35 C C VSS VSS npn13G2 Nx=1
XQ2_36 C C VSS VSS npn13G2 Nx=1
XQ2_37 C C VSS VSS npn13G2 Nx=1
XQ2_38 C C VSS VSS npn13G2 Nx=1
XQ2_39 C C VSS VSS npn13G2 Nx=1
XQ2_40 C C VSS VSS npn13G2 Nx=1
XQ2_41 C C VSS VSS npn13G2 Nx=1
XQ2_42 C C VSS VSS npn13G2 Nx=1
XQ2_43 C C VSS VSS npn13G2 Nx=1
XQ2_44 C C VSS VSS npn13G2 Nx=1
XQ2_45 C C VSS VSS npn13G2 Nx=1
XQ2_46 C C VSS VSS npn13G2 Nx=1
XQ2_47 C C VSS VSS npn13G2 Nx=1
XQ2_48 C C VSS VSS npn13G2 Nx=1
XQ2_49 C C VSS VSS npn13G2 Nx=1
XQ2_50 C C VSS VSS npn13G2 Nx=1
XQ2_51 C C VSS VSS npn13G2 Nx=1
XQ2_52 C C VSS VSS npn13G2 Nx=1
XQ2_53 C C VSS VSS npn13G2 Nx=1
XQ2_54 C C VSS VSS npn13G2 Nx=1
XQ2_55 C C VSS VSS npn13G2 Nx=1
XQ2_56 C C VSS VSS npn13G2 Nx=1
XQ2_57 C C VSS VSS npn13G2 Nx=1
XQ2_58 C C VSS VSS npn13G2 Nx=1
XQ2_59 C C VSS VSS npn13G2 Nx=1
XQ2_60 C C VSS VSS npn13G2 Nx=1
XQ2_61 C C VSS VSS npn13G2 Nx=1
XQ2_62 C C VSS VSS npn13G2 Nx=1
XQ2_63 C C VSS VSS npn13G2 Nx=1
XQ2_64 C C VSS VSS npn13G2 Nx=1

* R1, 2 units of 30.13 k (the R2 unit, so that every ratio tracks)
XR1_1 B r1_1 VSS rppd w=1u l=117u b=0
XR1_2 r1_1 C VSS rppd w=1u l=117u b=0

* R2A: R2A1 (10 units and the trim) over R2A2 (5 units)
* R2A2/R2 = 0.31 puts N1 at 0.19 V at tt, low enough for the pair's headroom.
* R2 at the trim's centre is 15 units + 15.5 Ru = 8.05 R1, not the 9.1 that VBE's slope at
* constant current asks for: Q1's current rises with temperature, so VEB falls more slowly.
XR2A1_1 A r2a1_1 VSS rppd w=1u l=117u b=0
XR2A1_2 r2a1_1 r2a1_2 VSS rppd w=1u l=117u b=0
XR2A1_3 r2a1_2 r2a1_3 VSS rppd w=1u l=117u b=0
XR2A1_4 r2a1_3 r2a1_4 VSS rppd w=1u l=117u b=0
XR2A1_5 r2a1_4 r2a1_5 VSS rppd w=1u l=117u b=0
XR2A1_6 r2a1_5 r2a1_6 VSS rppd w=1u l=117u b=0
XR2A1_7 r2a1_6 r2a1_7 VSS rppd w=1u l=117u b=0
XR2A1_8 r2a1_7 r2a1_8 VSS rppd w=1u l=117u b=0
XR2A1_9 r2a1_8 r2a1_9 VSS rppd w=1u l=117u b=0
XR2A1_10 r2a1_9 ta VSS rppd w=1u l=117u b=0

XR2A2_1 N1 r2a2_1 VSS rppd w=1u l=117u b=0
XR2A2_2 r2a2_1 r2a2_2 VSS rppd w=1u l=117u b=0
XR2A2_3 r2a2_2 r2a2_3 VSS rppd w=1u l=117u b=0
XR2A2_4 r2a2_3 r2a2_4 VSS rppd w=1u l=117u b=0
XR2A2_5 r2a2_4 VSS VSS rppd w=1u l=117u b=0

XTA ta N1 VDD VSS TG0 TG1 TG2 TG3 TG4 mbr_core_trim

* R2B, the same divider
XR2B1_1 B r2b1_1 VSS rppd w=1u l=117u b=0
XR2B1_2 r2b1_1 r2b1_2 VSS rppd w=1u l=117u b=0
XR2B1_3 r2b1_2 r2b1_3 VSS rppd w=1u l=117u b=0
XR2B1_4 r2b1_3 r2b1_4 VSS rppd w=1u l=117u b=0
XR2B1_5 r2b1_4 r2b1_5 VSS rppd w=1u l=117u b=0
XR2B1_6 r2b1_5 r2b1_6 VSS rppd w=1u l=117u b=0
XR2B1_7 r2b1_6 r2b1_7 VSS rppd w=1u l=117u b=0
XR2B1_8 r2b1_7 r2b1_8 VSS rppd w=1u l=117u b=0
XR2B1_9 r2b1_8 r2b1_9 VSS rppd w=1u l=117u b=0
XR2B1_10 r2b1_9 tb VSS rppd w=1u l=117u b=0

XTB tb N2 VDD VSS TG0 TG1 TG2 TG3 TG4 mbr_core_trim

XR2B2_1 N2 r2b2_1 VSS rppd w=1u l=117u b=0
XR2B2_2 r2b2_1 r2b2_2 VSS rppd w=1u l=117u b=0
XR2B2_3 r2b2_2 r2b2_3 VSS rppd w=1u l=117u b=0
XR2B2_4 r2b2_3 r2b2_4 VSS rppd w=1u l=117u b=0
XR2B2_5 r2b2_4 VSS VSS rppd w=1u l=117u b=0
.ends mbr_core
