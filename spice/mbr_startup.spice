* mbr_startup: start-up of madbulkref, sensing its own copy of the loop current
.subckt mbr_startup VDD VSS VG N1

* SU: MSC, a copy of M1, into RSU (300 k), so SU is about VREF when working and 0 with no loop current
XMSC SU VG VDD VDD sg13_lv_pmos w=8u l=6u ng=2
XRSU1 SU rs1 VSS rppd w=0.5u l=115u b=0
XRSU2 rs1 rs2 VSS rppd w=0.5u l=115u b=0
XRSU3 rs2 rs3 VSS rppd w=0.5u l=115u b=0
XRSU4 rs3 rs4 VSS rppd w=0.5u l=115u b=0
XRSU5 rs4 VSS VSS rppd w=0.5u l=115u b=0

* sense: S1 compares a loop-current copy with MSN on VREF
* MCA copies the loop current (W/L 0.1, 1/13 of M1), so MSN must carry I/13 at VREF = I R3
* and the trip point (about 0.44 V at 1.0 V, 0.41 to 0.51 V over the corners) does not follow VDD
XMCA S1 VG VDD VDD sg13_lv_pmos w=0.5u l=5u ng=1
* hysteresis: MCB adds 15% to the pull-up while the injector is on (S2 low)
XMHS HB S2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMCB S1 VG HB VDD sg13_lv_pmos w=0.15u l=10u ng=1
* zero-current state: MCA is off with VG at VDD, so MPM (gate on VREF) holds S1 high
XMPM S1 SU VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
* 6 um2 of gate on VREF: about 0.6 nA of gate current at ff, 125 C
XMSN S1 SU VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1

* INV2: strong pMOS, trips with S1 near VDD - 0.45 V; long nMOS so its leak is small
XM2P S2 S1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XM2N S2 S1 VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1

* INV3
XM3P S3 S2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XM3N S3 S2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1

* INV4: Z is the injector's foot, 0 while starting and VDD once released
XM4P Z S3 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XM4N Z S3 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1

* injector: switch MINJ and RINJ (600 k) from VG to Z
* The current, about VG/600 k, stays under 2.5 uA from the zero-current state and under
* 1.8 uA near the working point at every corner, so it never overdrives the loop. A
* MOS-limited injector overdrove it cold, and the start-up cycled.
* Released, MINJ's gate is at 0 and its source near VDD, above VG. The whole start-up then
* passes about 20 pA into VG at ff, 125 C (start-up block bench).
XMINJ VG S3 ri0 VSS sg13_lv_nmos w=0.3u l=1u ng=1
XRINJ1 ri0 ri1 VSS rppd w=0.5u l=115u b=0
XRINJ2 ri1 ri2 VSS rppd w=0.5u l=115u b=0
XRINJ3 ri2 ri3 VSS rppd w=0.5u l=115u b=0
XRINJ4 ri3 ri4 VSS rppd w=0.5u l=115u b=0
XRINJ5 ri4 ri5 VSS rppd w=0.5u l=115u b=0
XRINJ6 ri5 ri6 VSS rppd w=0.5u l=115u b=0
XRINJ7 ri6 ri7 VSS rppd w=0.5u l=115u b=0
XRINJ8 ri7 ri8 VSS rppd w=0.5u l=115u b=0
XRINJ9 ri8 ri9 VSS rppd w=0.5u l=115u b=0
XRINJ10 ri9 Z VSS rppd w=0.5u l=115u b=0

* nudge sense: as S1, MSNB four times MSN in W/L (6 um2 of gate on VREF)
XMCAB S1B VG VDD VDD sg13_lv_pmos w=0.5u l=5u ng=1
XMPMB S1B SU VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
XMSNB S1B SU VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMBP S2B S1B VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMBN S2B S1B VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1

* input nudge: from VG into N1 until the nudge sense trips
* Without it the amplifier, which regulates N1 - N2 to its own offset, held the loop in
* the resistor-only state against the injector when hot (ff, 125 C, 1.0 V: 74 us to start).
* Raising N1 makes the amplifier itself drive VG down. Its own sense drops it at VREF of
* 0.26 to 0.44 V in 10 us power-ups (tt, ss, ff at 1.0 and 1.32 V), before the injector's
* release at 0.53 to 0.57 V, so it adds little to the overshoot at release.
XMNUDGE N1 S2B VG VDD sg13_lv_pmos w=0.15u l=10u ng=1
.ends mbr_startup
