* mbr_amp: self-biased two-stage error amplifier.
* First stage: pMOS pair on N1/N2 with its wells on VBP (forward biased by mbr_bulkbias),
* each drain into an nMOS diode (the level shift from the pair's low drains), mirrored
* into one high-impedance node X: pulled up by the copy of the N2 side (through a pMOS
* mirror at VDD, the folded branch) and down by the copy of the N1 side. X sits one
* pMOS VSG below VDD, so it drives a pMOS common-source second stage whose source is VDD;
* Cb + Rz from VG back to X. Above the dominant pole VG follows X, and X follows VDD:
* the gate-source ripple of M1 to M3 stays small (PSRR).
* Sign: N2 up -> less current in the N2 side -> X down -> more CS current -> VG up ->
* less loop current: negative feedback, since B (behind R1) has the higher impedance.
* The pair's tail source (gate VG) sits in mbr_bulkbias, beside RSB and MSB that it also
* feeds, so that VG here is only the second stage's output and a loop bench that breaks
* VG at this port breaks every path through VG.
* Ports: VDD VSS VG N1 N2 VS VBP
.subckt mbr_amp VDD VSS VG N1 N2 VS VBP
* pair: W*L = 400 um2 (offset sigma 0.11 mV a device), 0.5 uA each, weak inversion
* (gm/I 21 /V at tt); wells on VBP
XMp1 D1 N1 VS VBP sg13_lv_pmos w=40u l=10u ng=8
XMp2 D2 N2 VS VBP sg13_lv_pmos w=40u l=10u ng=8
* nMOS diodes: 400 um2, L = 40u (gm/I lower than the pair's, so their offset counts less)
XMn1 D1 D1 VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XMn2 D2 D2 VSS VSS sg13_lv_nmos w=10u l=10u ng=2
* mirror branches 1:1: Mn3 copies the N2 side into the pMOS diode E, Mn4 the N1 side into X
XMn3 E D2 VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XMn4 X D1 VSS VSS sg13_lv_nmos w=10u l=10u ng=2
* pMOS mirror at VDD: Mp3 diode, Mp4 pulls X up with the N2 side's current
XMp3 E E VDD VDD sg13_lv_pmos w=10u l=5u ng=2
XMp4 X E VDD VDD sg13_lv_pmos w=10u l=5u ng=2
* X to E leaker, always on (gate at VSS), a few Mohm: at balance X = E (Mcs = 8 Mp3 and
* the sinks = 8 times a diode's current), so it carries almost nothing working; with no
* current it holds X at E, near VDD, so the CS stage is off and the start-up wins
XMxe X VSS E VDD sg13_lv_pmos w=0.15u l=100u ng=1
* second stage: pMOS CS, 8 times Mp3 (4 uA), wide for a high gm/I so that its gm
* outweighs the common-mode path VG -> tail -> sinks (about 2 gm(M1))
XMcs VG X VDD VDD sg13_lv_pmos w=80u l=5u ng=16
* nMOS sinks: 8 times a diode (4 uA), gates on SB: the mean of D1 and D2 through two
* long nMOS resistors (gates at VDD, several Mohm each; with the gates at E, about
* VDD - 0.4 V, they were too slow at -40 C and the loop cycled after start-up), so the
* sink follows the pair's
* common-mode current at DC but not its difference, and not at all above the SB pole:
* the fast path VG -> tail -> pair current -> sink -> VG is positive feedback and would
* flatten the loop gain near the unity-gain frequency
XMr1 D1 VDD SB VSS sg13_lv_nmos w=0.15u l=50u ng=1
XMr2 D2 VDD SB VSS sg13_lv_nmos w=0.15u l=50u ng=1
XMs1 VG SB VSS VSS sg13_lv_nmos w=40u l=10u ng=8
XMs2 VG SB VSS VSS sg13_lv_nmos w=40u l=10u ng=8
* SB filter capacitor to VSS, with the sinks' gates: SB pole a few kHz
XCsb SB VSS cap_cmim w=40u l=40u
* Miller capacitor Cb (cap_cmim 55u x 55u, about 5 pF) with Rz (about 1/gm(CS)) in series
XCb VG cbz cap_cmim w=55u l=55u
XRz cbz X VSS rppd w=1u l=60u b=0
.ends mbr_amp
