* mbr_core: Banba current-mode core with the R2 trim segments
* mbr_core_trim: trim segments of one R2 half, generated (edit the generator) by
* python3 tools/gen_trim.py --widths 10,6,8,10,10 --ru 17.95 --ru-width 2.5 --ru-lsb 18.02 spice/mbr_core.spice
* Bits 1 to 4 pick one of 16 taps of a string of 30 Ru through a tree of switches, so
* every step of the code moves R2 by one or two pieces and no carry swaps more than
* three. The tree's output is BOT, so the on path's sources stay at N1 whatever the
* code and its resistance does not move with the code. Bit 0's pair sits at TOP, above
* the string: below the tree it lifted the tree's sources by Ru I and made alternate
* steps 4% apart at ss_cold. XSI0 puts its piece in, XSB0 bypasses it, and one of the
* two is always on. Each tree level has one switch on in every pair at every code, so
* the gate current that the on switches send into the chain does not change with the
* code. The leaves are narrow to keep that gate current low when hot. Ru is a 2.5 um
* wide piece of the R2 unit's rppd, 0.39% of R2 at the centre, wide for its mismatch.
* Bit 0's piece is 0.4% longer: the on switches' gate current falls where the tree
* hangs them on higher taps, which adds about 1% of a step to the steps that take that
* piece out at the tree's carries, and the longer piece moves that back.
* TGBk = NOT TGk and TGDk = NOT TGBk come from mbr_core's inverters, which both
* halves share, so that both switches of a pair see sharp edges.
.subckt mbr_core_trim TOP BOT VSS TGD0 TGD1 TGD2 TGD3 TGD4 TGB0 TGB1 TGB2 TGB3 TGB4

* bit 0, 1 Ru
XSI0 m0 TGB0 t0 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSB0 TOP TGD0 t0 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR0_01 TOP m0 VSS rppd w=2.5u l=18.02u b=0

* string, 30 Ru, a tap every 2 Ru
XR1_01 t0 s1 VSS rppd w=2.5u l=17.95u b=0
XR1_02 s1 t1 VSS rppd w=2.5u l=17.95u b=0
XR1_03 t1 s2 VSS rppd w=2.5u l=17.95u b=0
XR1_04 s2 t2 VSS rppd w=2.5u l=17.95u b=0
XR1_05 t2 s3 VSS rppd w=2.5u l=17.95u b=0
XR1_06 s3 t3 VSS rppd w=2.5u l=17.95u b=0
XR1_07 t3 s4 VSS rppd w=2.5u l=17.95u b=0
XR1_08 s4 t4 VSS rppd w=2.5u l=17.95u b=0
XR1_09 t4 s5 VSS rppd w=2.5u l=17.95u b=0
XR1_10 s5 t5 VSS rppd w=2.5u l=17.95u b=0
XR1_11 t5 s6 VSS rppd w=2.5u l=17.95u b=0
XR1_12 s6 t6 VSS rppd w=2.5u l=17.95u b=0
XR1_13 t6 s7 VSS rppd w=2.5u l=17.95u b=0
XR1_14 s7 t7 VSS rppd w=2.5u l=17.95u b=0
XR1_15 t7 s8 VSS rppd w=2.5u l=17.95u b=0
XR1_16 s8 t8 VSS rppd w=2.5u l=17.95u b=0
XR1_17 t8 s9 VSS rppd w=2.5u l=17.95u b=0
XR1_18 s9 t9 VSS rppd w=2.5u l=17.95u b=0
XR1_19 t9 s10 VSS rppd w=2.5u l=17.95u b=0
XR1_20 s10 t10 VSS rppd w=2.5u l=17.95u b=0
XR1_21 t10 s11 VSS rppd w=2.5u l=17.95u b=0
XR1_22 s11 t11 VSS rppd w=2.5u l=17.95u b=0
XR1_23 t11 s12 VSS rppd w=2.5u l=17.95u b=0
XR1_24 s12 t12 VSS rppd w=2.5u l=17.95u b=0
XR1_25 t12 s13 VSS rppd w=2.5u l=17.95u b=0
XR1_26 s13 t13 VSS rppd w=2.5u l=17.95u b=0
XR1_27 t13 s14 VSS rppd w=2.5u l=17.95u b=0
XR1_28 s14 t14 VSS rppd w=2.5u l=17.95u b=0
XR1_29 t14 s15 VSS rppd w=2.5u l=17.95u b=0
XR1_30 s15 t15 VSS rppd w=2.5u l=17.95u b=0

* tap tree, bit 1
XST1_00 t0 TGD1 u1_0 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_01 t1 TGB1 u1_0 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_02 t2 TGD1 u1_1 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_03 t3 TGB1 u1_1 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_04 t4 TGD1 u1_2 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_05 t5 TGB1 u1_2 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_06 t6 TGD1 u1_3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_07 t7 TGB1 u1_3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_08 t8 TGD1 u1_4 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_09 t9 TGB1 u1_4 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_10 t10 TGD1 u1_5 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_11 t11 TGB1 u1_5 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_12 t12 TGD1 u1_6 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_13 t13 TGB1 u1_6 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_14 t14 TGD1 u1_7 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XST1_15 t15 TGB1 u1_7 VSS sg13_lv_nmos w=6u l=0.13u ng=2

* tap tree, bit 2
XST2_00 u1_0 TGD2 u2_0 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XST2_01 u1_1 TGB2 u2_0 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XST2_02 u1_2 TGD2 u2_1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XST2_03 u1_3 TGB2 u2_1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XST2_04 u1_4 TGD2 u2_2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XST2_05 u1_5 TGB2 u2_2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XST2_06 u1_6 TGD2 u2_3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XST2_07 u1_7 TGB2 u2_3 VSS sg13_lv_nmos w=8u l=0.13u ng=2

* tap tree, bit 3
XST3_00 u2_0 TGD3 u3_0 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XST3_01 u2_1 TGB3 u3_0 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XST3_02 u2_2 TGD3 u3_1 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XST3_03 u2_3 TGB3 u3_1 VSS sg13_lv_nmos w=10u l=0.13u ng=2

* tap tree, bit 4
XST4_00 u3_0 TGD4 BOT VSS sg13_lv_nmos w=10u l=0.13u ng=2
XST4_01 u3_1 TGB4 BOT VSS sg13_lv_nmos w=10u l=0.13u ng=2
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

* trim gate inverters, TGBk = NOT TGk and TGDk = NOT TGBk, shared by both halves
* TG4 falls over about 3 us at ss_cold. With TG4 on one switch of the root pair and TGB4
* on the other, both were off for a microsecond, N1 hung on R2A2 alone and VREF dipped
* 25 mV: the tree's gates take TGB and TGD, whose edges take nanoseconds.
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

XTA ta N1 VSS TGD0 TGD1 TGD2 TGD3 TGD4 TGB0 TGB1 TGB2 TGB3 TGB4 mbr_core_trim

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

XTB tb N2 VSS TGD0 TGD1 TGD2 TGD3 TGD4 TGB0 TGB1 TGB2 TGB3 TGB4 mbr_core_trim

XR2B2_1 N2 r2b2_1 VSS rppd w=1u l=117u b=0
XR2B2_2 r2b2_1 r2b2_2 VSS rppd w=1u l=117u b=0
XR2B2_3 r2b2_2 r2b2_3 VSS rppd w=1u l=117u b=0
XR2B2_4 r2b2_3 r2b2_4 VSS rppd w=1u l=117u b=0
XR2B2_5 r2b2_4 VSS VSS rppd w=1u l=117u b=0
.ends mbr_core
