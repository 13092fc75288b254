* mbr_core: the Banba current-mode core. M1, M2, M3 share the gate VG; the error
* amplifier forces N1 = N2, and with equal dividers V(A) = V(B), so
* I = VEB1/R2 + VT ln8/R1 in M1 and M2, and M3 copies I into R3 (in mbr_out):
* Vref = (R3/R2)(VEB1 + (R2/R1) VT ln8) (the reference document, section II).
* Q1 is 8 and Q2 64 separate unit npn13G2 instances: the kit draws a 10% area error
* on every instance, so only separate units average it (never m or Nx).
* All resistors are one rppd unit, U = w 1u l 114u (about 29.4 k at tt), so that the
* ratios R2/R1 and R3/R2 track over process and temperature.
* Ports: VDD VSS VG N1 N2 VREF TG0..TG4 (trim switch gates from mbr_out)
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
* R1 = 2 U (58.7 k): sets the PTAT current VT ln8/R1 = 0.92 uA at 27 C
XR1_1 B r1_1 VSS rppd w=1u l=114u b=0
XR1_2 r1_1 C VSS rppd w=1u l=114u b=0
* R2A = R2A1 (fixed part, then the trim segments at the N1 end) + R2A2 (6 U to VSS)
* R2A2/R2 = 0.33: N1 = 0.2 V at tt, keeping the pair's headroom (the architecture, section Budgets)
* R2 centre = 18.2 U (534 k) = 9.1 R1, the zero-TC ratio for the kit's VBE slope of -1.63 mV/K
XR2A1_1 A r2a1_1 VSS rppd w=1u l=114u b=0
XR2A1_2 r2a1_1 r2a1_2 VSS rppd w=1u l=114u b=0
XR2A1_3 r2a1_2 r2a1_3 VSS rppd w=1u l=114u b=0
XR2A1_4 r2a1_3 r2a1_4 VSS rppd w=1u l=114u b=0
XR2A1_5 r2a1_4 r2a1_5 VSS rppd w=1u l=114u b=0
XR2A1_6 r2a1_5 r2a1_6 VSS rppd w=1u l=114u b=0
XR2A1_7 r2a1_6 r2a1_7 VSS rppd w=1u l=114u b=0
XR2A1_8 r2a1_7 r2a1_8 VSS rppd w=1u l=114u b=0
XR2A1_9 r2a1_8 r2a1_9 VSS rppd w=1u l=114u b=0
XR2A1_10 r2a1_9 r2a1_10 VSS rppd w=1u l=114u b=0
XR2A1_11 r2a1_10 ta VSS rppd w=1u l=114u b=0
XR2A1_f ta ta2 VSS rppd w=1u l=15u b=0
* code-16 stand-in for the trim segments (16 Ru)
XR2A1_t ta2 N1 VSS rppd w=1u l=128u b=0
XR2A2_1 N1 r2a2_1 VSS rppd w=1u l=114u b=0
XR2A2_2 r2a2_1 r2a2_2 VSS rppd w=1u l=114u b=0
XR2A2_3 r2a2_2 r2a2_3 VSS rppd w=1u l=114u b=0
XR2A2_4 r2a2_3 r2a2_4 VSS rppd w=1u l=114u b=0
XR2A2_5 r2a2_4 r2a2_5 VSS rppd w=1u l=114u b=0
XR2A2_6 r2a2_5 VSS VSS rppd w=1u l=114u b=0
* R2B: the same divider on the B side
XR2B1_1 B r2b1_1 VSS rppd w=1u l=114u b=0
XR2B1_2 r2b1_1 r2b1_2 VSS rppd w=1u l=114u b=0
XR2B1_3 r2b1_2 r2b1_3 VSS rppd w=1u l=114u b=0
XR2B1_4 r2b1_3 r2b1_4 VSS rppd w=1u l=114u b=0
XR2B1_5 r2b1_4 r2b1_5 VSS rppd w=1u l=114u b=0
XR2B1_6 r2b1_5 r2b1_6 VSS rppd w=1u l=114u b=0
XR2B1_7 r2b1_6 r2b1_7 VSS rppd w=1u l=114u b=0
XR2B1_8 r2b1_7 r2b1_8 VSS rppd w=1u l=114u b=0
XR2B1_9 r2b1_8 r2b1_9 VSS rppd w=1u l=114u b=0
XR2B1_10 r2b1_9 r2b1_10 VSS rppd w=1u l=114u b=0
XR2B1_11 r2b1_10 tb VSS rppd w=1u l=114u b=0
XR2B1_f tb tb2 VSS rppd w=1u l=15u b=0
XR2B1_t tb2 N2 VSS rppd w=1u l=128u b=0
XR2B2_1 N2 r2b2_1 VSS rppd w=1u l=114u b=0
XR2B2_2 r2b2_1 r2b2_2 VSS rppd w=1u l=114u b=0
XR2B2_3 r2b2_2 r2b2_3 VSS rppd w=1u l=114u b=0
XR2B2_4 r2b2_3 r2b2_4 VSS rppd w=1u l=114u b=0
XR2B2_5 r2b2_4 r2b2_5 VSS rppd w=1u l=114u b=0
XR2B2_6 r2b2_5 VSS VSS rppd w=1u l=114u b=0
.ends mbr_core
