# Changes to the plan

The plan that was reviewed first had a two-stage amplifier with nMOS diode loads, a
second-stage sink fed from a filtered copy of the pair's common-mode current, a start-up
injector limited by its own channel, and one nMOS switch a trim bit. The landed schematic
showed that these set the spread, line regulation, PSRR and cold start-up all at once, so
four blocks were changed. The ports, the core and the currents of the core are as before.

## Amplifier (mbr_amp)

The pair is two pMOS of 40u/10u (400 um2) with their wells on VBP, 1.08 uA a side at tt
(the amplifier's block bench). Its drains go into nMOS diodes of 400 um2, each with 90 k of rppd in its source. That
degeneration (about 100 mV) makes each load's share of the offset about 0.7 of a pair
device's. Two copies of the diodes, cascoded by nMOS whose gates sit on VS, carry the N2
side's current into the pMOS diode E and the N1 side's into the high-impedance node X.
The cascode gates on VS hold the copies' drains near the diodes' with no bias branch. The
difference follows VSG of the pair less two nMOS VGS, so it moves with the skew between
nMOS and pMOS: about 30 mV at tt, ss and ff, and up to 150 mV at sf and fs when cold (a
check of single devices). The copies stay saturated there. A pMOS mirror at VDD (400 um2, 60 k in each source) turns E's
current into the pull-up of X.

The second stage is a pMOS common source from VDD (3.5 uA), gate X, output VG, with Cb
(cap_cmim 70u x 70u, about 8 pF) and Rz (30 k) from VG back to X. Its nMOS sink has its gate
on VS and 60 k in its source. VS moves only about n VT for every e-fold of the pair's
current, so the sink barely follows the loop current and the common-mode path through the
tail (gate VG) stays near 6% of the CS stage's gm. There is no slow filter node and no MOS
resistor with its gate at VDD.

With no current in the amplifier, X would float and the CS stage could hold VG at VDD
against the start-up. A copy of the loop current (gate VG) holds a node G at VDD while the
loop runs. With VG near VDD, a long nMOS pulls G low, an inverter raises H, and a long
nMOS on H pulls E down, so the top mirror lifts X to VDD and the CS stage is off.

The pair's tail, in mbr_bulkbias, is 5/4 of M1 (2.5 uA): the pair keeps 2 uA beside MSB's
I/4. Supply current at tt, 1.2 V is about 16 uA in all.

## Bulk bias (mbr_bulkbias)

As planned: a quarter-size copy of M1 into an nMOS diode, MSB sinking I/4 from VBP, RSB of
452 k from VS to VBP, so the forward bias is about 0.24 V at tt.

## Start-up (mbr_startup)

The sense is as planned: a current comparison between a loop-current copy (1/13 of M1)
and an nMOS with its gate on VREF, about 15% hysteresis, three inverters. The injector is
an nMOS switch in series with 600 k of rppd from VG to the node Z, which is 0 while
starting and VDD once released. Its current is about VG/600 k: 1.5 to 2.5 uA from the
zero-current state over the rppd corners and temperature, and 0.8 to 1.8 uA near the
working point, which the CS stage carries until release.

The start-up also nudges the amplifier. A pMOS from VG to N1 (0.15u/10u) sends current into
N1 until VREF reaches 0.26 to 0.44 V (design runs of 10 us power-ups at tt, ss and ff, 1.0
and 1.32 V), which raises N1 by a few mV. In the
resistor-only state the core gives the amplifier almost no signal, so the amplifier
regulates N1 - N2 to its own offset and, when hot, held the loop there against the injector
(74 us to start at ff, 125 C, 1.0 V). With the nudge the amplifier itself drives VG down
until the core has gain. The nudge has its own sense, a copy of the first with a sense
nMOS of four times the W/L, so it is off well before the injector's release: a nudge that
stayed on until release raised the pair's peak forward bias to 0.33 V cold at 1.32 V. The
start-up's ports are now VDD VSS VG VREF N1.

## Trim (mbr_core's trim segments and mbr_out)

Each bit of each R2 half has two equal nMOS switches whose sources sit on the bit's lower
node: one puts the segment in circuit, the other bypasses it, and one of the two is
always on. R2 is then a fixed part, the sum of the on-resistances and code times Ru, and
the on switches' gate current enters the chain at the same node at every code. A small
inverter a bit in each half makes the complement drive. The 16 Ru segment is at the top;
switch widths are 4, 10, 10, 10 and 8 um for bits 0 to 4. In mbr_out the pin pulls are
mirrored from one bias branch of long pMOS, so VREF drives nothing but R3.

## Benches

Every AC bench (loop, psrr, supply share) first powers the reference up in the same deck,
then holds VG at the power-up's final value through a 1e12 H inductor for its operating
point, and prints figures only where the operating point's VREF is within 1 mV of the
power-up's and the hold carries under 5 nA.

## Start-up on an internal sense (release 0.4)

The start-up of release 0.3 sensed VREF, the customer's node. VREF lags the loop current
by R3 times the bus capacitance (2.8 us at 10 pF), so the injector stayed on while the loop
current overshot by 42 to 50%, and the forward bias (I/4) RSB overshot with it. Its release
level was also fixed while the working VREF moves with the trim code.

The start-up now senses a copy of the loop current on its own resistor. MSC, a pMOS copy of
M1 (gate VG, source VDD, the same W/L at 8u/6u), feeds RSU, 300 k of rppd to VSS. The node
SU sits at I RSU, about 0.6 V when working, and at 0 V with no loop current whatever the
bus holds. RSU with the gates and wire on SU has a time constant near 0.1 us, so SU
follows the loop current during power-up. SU takes VREF's place at the gates of the release
comparator and of the nudge comparator, and the block's ports are now VDD VSS VG N1.
Because SU scales with the loop current, the injector releases at about three quarters of
the working current at every code and every bus capacitance. A supply dip that stops the
loop takes SU to 0 and engages the injector again. The injector (a switch and 600 k of
rppd from VG) is unchanged.

Three changes depart from the plan, each from design runs on the whole reference:

- MSC is a full copy of M1 into 300 k, where the plan had half of M1 into 600 k (the same
  SU for 1 uA). Drawn as ten rppd units beside RINJ's ten, the resistor bodies held more
  than half of the capacitance that Magic extracts. The block's own extraction drops the
  bodies, because the kit's rppd card carries them, and then failed sign-off's pex check
  with 44% kept. Five units keep 52%, for 1 uA more supply.
- MCA, MCB and MSN have twice their release-0.3 W/L, with the same ratios and so the same
  trip points, so that S1 slews faster and the loop current overshoots less before the
  release.
- The nudge pMOS is 0.15u/7u instead of 0.15u/10u. A stronger nudge lowered the peak
  forward bias at fs, -40 C, 1.32 V and raised it at sf, and 7 um makes the worse of the
  two least. It also brings the hot start forward.

The sense costs 2 uA of supply and about 290 um2 of rppd, and the block grows from 5041 to
7458 um2. VREF no longer carries any start-up gate. MSC's gate current, about 0.2 nA at
ff, 125 C, 1.0 V, now makes most of the start-up's current into VG. The start-up's rows
are:

| Row | Limit | Points |
|---|---|---|
| startup_peak_vsb_codes | peak VS - VBP at most 300 mV | codes 0, 16 and 31, 1 and 10 us ramps, 1.0 and 1.32 V |
| startup_time_codes | the locked start-up time, at most 40 us | codes 0 and 31, 1.0 V, -40 and 125 C |
| dip_settle | VREF back within 1% of its level before the dip, at most 40 us after the supply returns | 1.32 V dipping to 0.5 V for 20 us, 1 us edges |
| dip_peak_vsb | peak VS - VBP at most 300 mV | the same dip |
