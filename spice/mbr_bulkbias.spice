* mbr_bulkbias: the MSB/RSB generator that forward biases the source-well junctions of
* the amplifier's pMOS pair. A pMOS copy of the loop current (gate VG) feeds an nMOS
* diode; MSB mirrors it and sinks I/4 from VBP, so that the tail node VS pushes I/4
* through RSB into VBP: VS - VBP = (I/4) RSB, flat with temperature because I is about
* VEB/R2 + VT ln8/R1 and RSB is rppd like R2 and R1.
* It also holds the pair's tail source: all the current into VS comes from it, and it
* carries I_pair + I/4 (the design review, finding DR-8).
* Ports: VDD VSS VG (loop gate) VS (pair's common source) VBP (pair's well)
.subckt mbr_bulkbias VDD VSS VG VS VBP
* tail: gate VG, 3/4 of M1 (20u/15u in 5u fingers) = 1.5 uA = pair 1.0 uA + I/4 0.5 uA
XMt VS VG VDD VDD sg13_lv_pmos w=15u l=15u ng=3
* copy of the loop current: a quarter of M1 (M1 is 20u/15u), same L so the copy tracks M1
XMcp nd VG VDD VDD sg13_lv_pmos w=5u l=15u ng=1
* nMOS diode and MSB: equal, long L (20u) for output resistance at VBP down to 0.1 V
* (ff_hot) and for matching; weak inversion, so MSB stays saturated above about 0.1 V
XMnd nd nd VSS VSS sg13_lv_nmos w=4u l=20u ng=1
XMsb VBP nd VSS VSS sg13_lv_nmos w=4u l=20u ng=1
* RSB: I/4 = 0.535 uA x 452 k = 0.24 V of forward bias at tt: below 0.30 V with spread,
* trim and start-up overshoot (the specification's 0.3 V bound); 15 rppd units of 30.1 k
XRsb1 VS rsb1 VSS rppd w=1u l=117u b=0
XRsb2 rsb1 rsb2 VSS rppd w=1u l=117u b=0
XRsb3 rsb2 rsb3 VSS rppd w=1u l=117u b=0
XRsb4 rsb3 rsb4 VSS rppd w=1u l=117u b=0
XRsb5 rsb4 rsb5 VSS rppd w=1u l=117u b=0
XRsb6 rsb5 rsb6 VSS rppd w=1u l=117u b=0
XRsb7 rsb6 rsb7 VSS rppd w=1u l=117u b=0
XRsb8 rsb7 rsb8 VSS rppd w=1u l=117u b=0
XRsb9 rsb8 rsb9 VSS rppd w=1u l=117u b=0
XRsb10 rsb9 rsb10 VSS rppd w=1u l=117u b=0
XRsb11 rsb10 rsb11 VSS rppd w=1u l=117u b=0
XRsb12 rsb11 rsb12 VSS rppd w=1u l=117u b=0
XRsb13 rsb12 rsb13 VSS rppd w=1u l=117u b=0
XRsb14 rsb13 rsb14 VSS rppd w=1u l=117u b=0
XRsb15 rsb14 VBP VSS rppd w=1u l=117u b=0
.ends mbr_bulkbias
