* mbr_startup: start-up of madbulkref. Senses VREF (the design review, DR-3); while VREF is
* low it sinks a limited current from VG, which turns M1 to M3 on; it releases once VREF
* passes its threshold and then leaks almost nothing into VG.
*
* Sense (S1): a current comparison at S1 between the nMOS MSN, gate on VREF, and pMOS
*   pull-ups. The main pull-up MCA is a copy of the loop current (gate on VG, about 1/13
*   of M1), so the threshold does not move with VDD: MSN must carry I/13 at VREF = I R3,
*   which it does at VREF of about 0.44 V at tt (long nMOS near their zero-TC bias at
*   this Vgs, and R3 tracking the loop current, keep the point within 0.41 to 0.48 V at
*   1.0 V over ss, tt, ff and -40 to 125 C; 0.51 V at ss, -40 C, 1.32 V: DC design runs
*   with a quasi-static loop replica). MCB (through MHS, on only while the injector is
*   on) adds about 15% to the pull-up: 20 to 30 mV of hysteresis, so the release
*   does not chatter; the re-engage point stays at or above 0.38 V, over the 0.30 V that
*   the stuck states reach. MPM (gate on VREF) holds S1 high in the zero-current state,
*   where VG sits near VDD and MCA is off.
*   In a power-up the loop current leads VREF (R3 with 10 pF, 3 us), so the comparison
*   releases later than the DC point: VREF of 0.50 to 0.56 V at the injector's turn-off
*   in the 10 us power-ups that were run, not the 0.42 V that the architecture names.
* INV2 (S1 -> S2, strong pMOS so it trips with S1 near VDD - 0.45 V), INV3 (S2 -> S3) and
*   INV4 (S3 -> Z) give rail-to-rail levels: S3 and Z are VDD and 0 while starting, 0 and
*   VDD once released.
* Injector MINJ: drain VG, gate S3, source Z. Starting: Vgs = VDD, the current set by
*   its W/L (about 1.3 to 3.2 uA over the corners at 1.0 to 1.32 V in the design runs:
*   enough to pull VG past the amplifier's common-mode pull-up in the resistor-only
*   state; 3.6 uA (l = 4u) took the peak forward bias VS - VBP to 0.300 V at tt, 1.2 V,
*   and this size to 0.26 V). Released: its gate is at
*   0 and its source at VDD, above VG, so every junction of it is reverse biased and its
*   channel sees Vgs of about -VG: a few pA into VG at 125 C (an nMOS with Vgs = 0 would
*   leak about 4 nA there).
* Gate areas: MSN's gate is on VREF, so it is kept to 6 um2 (about 0.6 nA of gate current
*   out of VREF at ff, 125 C); MINJ's gate is 0.9 um2 and sits at 0 V once released.
* Every finger is 0.5 um wide or less. Supply current once working: about 0.2 to 0.3 uA
*   (MCA's copy current and leakage).
* Ports: VDD VSS VG VREF
.subckt mbr_startup VDD VSS VG VREF
* MCA: copy of the loop current, W/L 0.1 against M1's 1.33 (1/13)
XMCA S1 VG VDD VDD sg13_lv_pmos w=0.5u l=5u ng=1
* MCB through MHS: hysteresis copy, W/L 0.015 (15% of MCA), on only while S2 is low
XMHS HB S2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMCB S1 VG HB VDD sg13_lv_pmos w=0.15u l=10u ng=1
* MPM: weak pull-up, gate on VREF: on in the zero-current state, a few nA at the threshold
XMPM S1 VREF VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
* MSN: the sense, W/L 0.015; 6 um2 of gate on VREF
XMSN S1 VREF VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1
* INV2: strong pMOS, long nMOS (its leak with S1 at 0.1 V is supply current only)
XM2P S2 S1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XM2N S2 S1 VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
* INV3
XM3P S3 S2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XM3N S3 S2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
* INV4: its nMOS carries the injector's current while starting
XM4P Z S3 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XM4N Z S3 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
* MINJ: the current-limited injector (W/L 0.03)
XMINJ VG S3 Z VSS sg13_lv_nmos w=0.15u l=5u ng=1
.ends mbr_startup
