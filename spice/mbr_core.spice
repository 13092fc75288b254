* mbr_core: the Banba current-mode core. M1, M2, M3 share the gate VG; the error
* amplifier forces N1 = N2, and with equal dividers V(A) = V(B), so
* I = VEB1/R2 + VT ln8/R1 in M1 and M2, and M3 copies I into R3 (in mbr_out):
* Vref = (R3/R2)(VEB1 + (R2/R1) VT ln8) (the reference document, section II).
* Q1 is 8 and Q2 64 separate unit npn13G2 instances: the kit draws a 10% area error
* on every instance, so only separate units average it (never m or Nx).
* All resistors are one rppd unit, U = w 1u l 114u (30.13 k at tt), so that the
* ratios R2/R1 and R3/R2 track over process and temperature.
* Ports: VDD VSS VG N1 N2 VREF TG0..TG4 (trim switch gates from mbr_out)
* The subcircuit mbr_core_trim below is generated: written by tools/gen_trim.py with
* arguments OUT 2 2 7.2 (16 Ru switch 2 um wide, 2 um fingers, Ru 7.2 um long) and pasted here; edit the generator.
* mbr_core_trim: the binary trim segments of one R2 half (R2A1 or R2B1) of madbulkref
* Segments of 16, 8, 4, 2 and 1 Ru sit in series from BOT (the N1 or N2 end) up to TOP.
* A segment is in circuit when its bit is 1: its switch gate TGk is then low (off).
* TGk high (VDD) turns the switch on and shorts the segment.
*
* Ru: one rppd w=1u l=7.2u b=0, 1920 ohm at tt (0.39% of R2 centre + r; a step is Ru - r).
*   It is 1/16 of the R2 unit (w=1u l=117u, 30.13 k): a step of 0.39% of R2 needs a
*   resistor shorter than one unit; same width and material, so Ru/R2 tracks over process
*   and temperature but for the two end contacts (70 ohm, 3.6% of Ru, 0.23% of a unit).
*   Each segment is n separate Ru instances in series, so the binary ratios hold exactly,
*   end contacts included.
* Switches: sg13_lv_nmos l=0.13u (the least off-leakage per on-conductance of the lengths
*   tried: 0.13 to 1 um), fingers of 2 um. Switch k has 16/n_k times the fingers of
*   the 16 Ru switch, so its on-resistance is n_k r (r = R_on per Ru) and R2 = fixed + 31 r
*   + code (Ru - r): every code step is Ru - r, whatever r is at the corner.
*   16 Ru switch: w=2u ng=1; its source is BOT at every code (it sits at the BOT end),
*   so the largest on-resistance has the least code-dependent Vgs.
* Bodies of all switches and resistors at VSS.
.subckt mbr_core_trim TOP BOT VSS TG0 TG1 TG2 TG3 TG4
* bit 4: 16 Ru from BOT up to n4
XR4_01 s4_1 BOT VSS rppd w=1u l=7.2u b=0
XR4_02 s4_2 s4_1 VSS rppd w=1u l=7.2u b=0
XR4_03 s4_3 s4_2 VSS rppd w=1u l=7.2u b=0
XR4_04 s4_4 s4_3 VSS rppd w=1u l=7.2u b=0
XR4_05 s4_5 s4_4 VSS rppd w=1u l=7.2u b=0
XR4_06 s4_6 s4_5 VSS rppd w=1u l=7.2u b=0
XR4_07 s4_7 s4_6 VSS rppd w=1u l=7.2u b=0
XR4_08 s4_8 s4_7 VSS rppd w=1u l=7.2u b=0
XR4_09 s4_9 s4_8 VSS rppd w=1u l=7.2u b=0
XR4_10 s4_10 s4_9 VSS rppd w=1u l=7.2u b=0
XR4_11 s4_11 s4_10 VSS rppd w=1u l=7.2u b=0
XR4_12 s4_12 s4_11 VSS rppd w=1u l=7.2u b=0
XR4_13 s4_13 s4_12 VSS rppd w=1u l=7.2u b=0
XR4_14 s4_14 s4_13 VSS rppd w=1u l=7.2u b=0
XR4_15 s4_15 s4_14 VSS rppd w=1u l=7.2u b=0
XR4_16 n4 s4_15 VSS rppd w=1u l=7.2u b=0
XS4 n4 TG4 BOT VSS sg13_lv_nmos w=2u l=0.13u ng=1
* bit 3: 8 Ru from n4 up to n3
XR3_01 s3_1 n4 VSS rppd w=1u l=7.2u b=0
XR3_02 s3_2 s3_1 VSS rppd w=1u l=7.2u b=0
XR3_03 s3_3 s3_2 VSS rppd w=1u l=7.2u b=0
XR3_04 s3_4 s3_3 VSS rppd w=1u l=7.2u b=0
XR3_05 s3_5 s3_4 VSS rppd w=1u l=7.2u b=0
XR3_06 s3_6 s3_5 VSS rppd w=1u l=7.2u b=0
XR3_07 s3_7 s3_6 VSS rppd w=1u l=7.2u b=0
XR3_08 n3 s3_7 VSS rppd w=1u l=7.2u b=0
XS3 n3 TG3 n4 VSS sg13_lv_nmos w=4u l=0.13u ng=2
* bit 2: 4 Ru from n3 up to n2
XR2_01 s2_1 n3 VSS rppd w=1u l=7.2u b=0
XR2_02 s2_2 s2_1 VSS rppd w=1u l=7.2u b=0
XR2_03 s2_3 s2_2 VSS rppd w=1u l=7.2u b=0
XR2_04 n2 s2_3 VSS rppd w=1u l=7.2u b=0
XS2 n2 TG2 n3 VSS sg13_lv_nmos w=8u l=0.13u ng=4
* bit 1: 2 Ru from n2 up to n1
XR1_01 s1_1 n2 VSS rppd w=1u l=7.2u b=0
XR1_02 n1 s1_1 VSS rppd w=1u l=7.2u b=0
XS1 n1 TG1 n2 VSS sg13_lv_nmos w=16u l=0.13u ng=8
* bit 0: 1 Ru from n1 up to TOP
XR0_01 TOP n1 VSS rppd w=1u l=7.2u b=0
XS0 TOP TG0 n1 VSS sg13_lv_nmos w=32u l=0.13u ng=16
.ends mbr_core_trim

.subckt mbr_core VDD VSS VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4
* M1, M2, M3: W*L = 300 um2 each for the spread budget (M3 against M1 0.22%, M2 against
* M1 0.33%); at 2 uA gm/I is 9.3 /V at tt and 10.8 at ss_cold, so the saturation voltage
* (about 0.19 V) fits the 0.28 V that VDD - VEB1 leaves at ss_cold and 1.0 V
XM1 A VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XM2 B VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XM3 VREF VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
* Q1: 8 unit npn13G2, diode connected, about 112 nA each at tt

XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ1_2 A A VSS VSS npn13G2 Nx=1
XQ1_3 A A VSS VSS npn13G2 Nx=1
XQ1_4 A A VSS VSS npn13G2 Nx=1
XQ1_5 A A VSS VSS npn13G2 Nx=1
XQ1_6 A A VSS VSS npn13G2 Nx=1
XQ1_7 A A VSS VSS npn13G2 Nx=1
XQ1_8 A A VSS VSS npn13G2 Nx=1
* Q2: 64 unit npn13G2 behind R1: current density 8 times lower, dVBE = VT ln8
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
* R1 = 2 U (60.3 k): sets the PTAT current VT ln8/R1 = 0.89 uA at 27 C
XR1_1 B r1_1 VSS rppd w=1u l=117u b=0
XR1_2 r1_1 C VSS rppd w=1u l=117u b=0
* R2A = R2A1 (10 U fixed, then the trim segments at the N1 end) + R2A2 (5 U to VSS)
* R2A2/R2 = 0.31: N1 = 0.19 V at tt, keeping the pair's headroom (the architecture, section Budgets)
* R2 centre = 15 U + 15.5 Ru = 485 k = 8.05 R1. The design review (DR-11) gives 9.1 from
* the VBE slope at constant current (-1.63 mV/K); the collector current here rises with
* temperature, so VEB falls more slowly, and the design runs with R2 = 9.06 R1 gave
* +0.13 mV/K at code 16 (tt): 8.05 R1 moves that to the middle of the trim's reach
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
XTA ta N1 VSS TG0 TG1 TG2 TG3 TG4 mbr_core_trim
* R2B: the same divider on the B side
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
XTB tb N2 VSS TG0 TG1 TG2 TG3 TG4 mbr_core_trim
XR2B2_1 N2 r2b2_1 VSS rppd w=1u l=117u b=0
XR2B2_2 r2b2_1 r2b2_2 VSS rppd w=1u l=117u b=0
XR2B2_3 r2b2_2 r2b2_3 VSS rppd w=1u l=117u b=0
XR2B2_4 r2b2_3 r2b2_4 VSS rppd w=1u l=117u b=0
XR2B2_5 r2b2_4 VSS VSS rppd w=1u l=117u b=0
.ends mbr_core
