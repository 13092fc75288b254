* mbr_bulkbias: forward bias of the pair's wells, and the pair's tail
.subckt mbr_bulkbias VDD VSS VG VS VBP

* tail of the amplifier's pair
* 5/4 of M1 (2.5 uA) because it also feeds MSB's I/4 through RSB: the pair keeps 2 uA
XMt VS VG VDD VDD sg13_lv_pmos w=25u l=15u ng=5

* loop-current copy and MSB
* a quarter of M1, same L so the copy tracks M1
XMcp nd VG VDD VDD sg13_lv_pmos w=5u l=15u ng=1
* equal, L = 20u for output resistance at VBP down to 0.1 V (ff, 125 C); weak inversion,
* so MSB stays saturated above about 0.1 V
XMnd nd nd VSS VSS sg13_lv_nmos w=4u l=20u ng=1
XMsb VBP nd VSS VSS sg13_lv_nmos w=4u l=20u ng=1

* RSB, 15 units of 30.1 k
* (I/4) RSB = 0.535 uA x 452 k = 0.24 V of forward bias, flat with temperature since I
* and RSB both follow rppd; under 0.30 V with spread, trim and start-up overshoot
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
