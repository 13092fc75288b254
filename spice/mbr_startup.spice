* mbr_startup: start-up of madbulkref, sensing its own copy of the loop current
.subckt mbr_startup VDD VSS VG N1

* loop-current sense: MSC, a copy of M1 (same W/L, shorter L), into RSU
* SU = I RSU is about 0.6 V when working and 0 with no loop current, whatever VREF's bus
* holds, and its time constant of about 0.1 us lets it follow the loop current. RSU is 300 k
* at the full 2 uA rather than 600 k at 1 uA: with ten units the resistor bodies took over half
* of Magic's capacitance, which the block's own extraction drops.
XMSC SU VG VDD VDD sg13_lv_pmos w=8u l=6u ng=1
XRSU1 SU rs1 VSS rppd w=0.5u l=115u b=0
XRSU2 rs1 rs2 VSS rppd w=0.5u l=115u b=0
XRSU3 rs2 rs3 VSS rppd w=0.5u l=115u b=0
XRSU4 rs3 rs4 VSS rppd w=0.5u l=115u b=0
XRSU5 rs4 VSS VSS rppd w=0.5u l=115u b=0

* release comparator: S1 compares a loop-current copy with MSN on SU
* MCA carries about I/6.7 (W/L 0.2 against M1's 1.33) and MSN on SU = I RSU pulls against
* it, so S1 trips at about 3/4 of the working current at every code and bus (a DC sweep
* at tt). MSN's threshold moves that share over the corners.
XMCA S1 VG VDD VDD sg13_lv_pmos w=1u l=5u ng=1
* hysteresis: MCB adds 15% to the pull-up while the injector is on (S2 low)
XMHS HB S2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMCB S1 VG HB VDD sg13_lv_pmos w=0.3u l=10u ng=1
* zero-current state: MCA is off with VG at VDD and SU at 0, so MPM holds S1 high
XMPM S1 SU VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
* MSN and MCA at twice the W/L first tried, so S1 slews faster and the loop current
* overshoots less before the release
XMSN S1 SU VSS VSS sg13_lv_nmos w=0.6u l=20u ng=1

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
* Released, MINJ's gate is at 0 and its source near VDD, above VG. The start-up then passes
* about 0.2 nA into VG at ff, 125 C, 1.0 V, nearly all of it MSC's gate current.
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

* nudge sense: as S1, with four times MSN's W/L against MCA's, so it trips at a lower current
XMCAB S1B VG VDD VDD sg13_lv_pmos w=0.5u l=5u ng=1
XMPMB S1B SU VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
XMSNB S1B SU VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMBP S2B S1B VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMBN S2B S1B VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1

* input nudge: from VG into N1 until the nudge sense trips
* Below about half of the working current cold (a fifth hot) the npns barely conduct, the
* core gives the amplifier no signal, and the amplifier holds N1 - N2 at its own offset
* against the injector. Raising N1 makes the amplifier itself drive VG down. Its own sense
* drops it at about half of the working current, before the injector's release. L is short
* for a strong push hot, where the pair needs tens of mV to steer its whole tail. At 0.6 um
* it overdrove the loop during a 1 us ramp with slow nMOS and fast pMOS at -40 C, 1.32 V.
XMNUDGE N1 S2B VG VDD sg13_lv_pmos w=0.15u l=1.5u ng=1

* constant nudge: about 28 nA from VDD into N1 (4.7 mV on R2A2) while the nudge is on
* The input nudge fades where VG sits near 0.5 V (ss, -40 C, 1.0 V), where a pair offset of
* 0.25 mV would otherwise hold the loop at a quarter of its current. Once released, MPD
* holds NC at VSS, so MNS sits at VGS = N1 - VDD and leaks nothing into N1. MNL's 18 um2
* gate has its own inverter: on S2B it slowed the input nudge's release.
* INV5: sized as MBP and MBN, so S4B rises with S2B
XM5P S4B S1B VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XM5N S4B S1B VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMNL NC S4B VDD VDD sg13_lv_pmos w=0.15u l=120u ng=1
XMNS N1 S2B NC VDD sg13_lv_pmos w=0.15u l=1u ng=1
XMPD NC S2B VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends mbr_startup
