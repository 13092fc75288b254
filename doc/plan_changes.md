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
(cap_cmim 66u x 66u, about 7 pF) and Rz (45 k) from VG back to X. Its nMOS sink has 60 k in
its source and takes its gate from VS through a low-pass filter. VS moves only about n VT for
every e-fold of the pair's current, so at DC the sink barely follows the loop current and
needs no bias branch of its own. There is no MOS resistor with its gate at VDD.

The filter is there for the gain margin. The tail's gate is VG, so VS carries a copy of VG
(within 2 to 5 dB of it above 100 kHz), and through the sink that copy came back onto VG in
phase with it, a path of the wrong sign that bypasses Cb. Above the unity-gain frequency
the main path falls at 20 dB a decade while this one stays flat, so the loop's phase
reached -180 deg at 350 to 630 kHz with only 7.1 to 8.4 dB of margin, and more Cb or a
stronger CS stage hardly moved it. Holding the sink's gate at AC ground in a design run
raised the margin to 13.3 dB at ff_hot, 1.0 V.

Rf (180 k, six rppd units) and Mcf (an nMOS of 455 um2 as a capacitor to VSS, about 5 pF)
put the filter's corner near 180 kHz, so the path is cut where the loop's phase nears -180
deg. The time constant is about 1 us, short against the 10 us power-up, so this is not the
slow filter node that release 0.1 had. With the path cut, Cb went from 70u to 66u and Rz
from 30 k to 45 k (30 k and two 30 k units in parallel), which raised the unity-gain
frequency by about 5% and the phase margin by about 3 deg.

The filter moves the power-up. With the start-up of release 0.3, the peak forward bias
VS - VBP during a 10 us power-up at ss_cold, 1.32 V rose from 292 to 310 mV against the
start-up row's 300 mV: while the injector is on, the sink's gate lags VS, VG bounces up and
then falls fast, and VBP lags the faster rise of the loop current. A version with the filter
capacitor (2.5 pF of cmim) to VG instead of VSS damps VG and kept the peak at 276 mV, but it
held the hot start-up in the near-zero state for longer (63.7 us against the row's 40 us at
ss, 125 C, 1.0 V), so it was dropped. With the start-up that senses its own copy of the loop
current, design runs on the schematic (with the well diode) give a peak of 271.6 mV with
this amplifier against 269.2 mV with release 0.3's, at ss_cold, 1.32 V, code 16, and a
settling time of 28.3 us against 27.5 us at ss, 125 C, 1.0 V.

The filter carries no DC current, so the offset is the pair's and the mirrors' as before.
`signoff sim signoff/madbulkref.toml amp --corner tt` on the extracted blocks gives a sigma
of 0.236 mV over 50 samples against 0.220 mV with release 0.3's amplifier. The added devices
take their own mismatch draws, so the samples differ, and the two figures lie within the 10%
that a sigma from 50 samples carries.

With no current in the amplifier, X would float and the CS stage could hold VG at VDD
against the start-up. A copy of the loop current (gate VG) holds a node G at VDD while the
loop runs. With VG near VDD, a long nMOS pulls G low, an inverter raises H, and a long
nMOS on H pulls E down, so the top mirror lifts X to VDD and the CS stage is off.

The pair's tail, in mbr_bulkbias, is 5/4 of M1 (2.5 uA): the pair keeps 2 uA beside MSB's
I/4. Supply current at tt, 1.2 V is about 16 uA in all.

The loop's figures before and after, from `signoff sim signoff/madbulkref.toml loop --corner
tt,ss_cold,ff_hot --samples 0` on the extracted blocks with the pair's well diode (GM is the
gain margin, PM the phase margin, UGF the unity-gain frequency, and the last column the loop
gain at 10 Hz):

| Corner | VREF load | VDD (V) | GM before (dB) | GM after (dB) | PM before (deg) | PM after (deg) | UGF before (kHz) | UGF after (kHz) | Gain at 10 Hz after (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.0 | 7.76 | 12.94 | 68.7 | 71.2 | 122 | 129 | 82.0 |
| tt | 0 | 1.32 | 7.75 | 12.93 | 68.7 | 71.3 | 123 | 130 | 82.3 |
| tt | 10 pF | 1.0 | 7.78 | 12.97 | 68.6 | 71.1 | 122 | 129 | 82.0 |
| tt | 10 pF | 1.32 | 7.76 | 12.96 | 68.6 | 71.1 | 123 | 130 | 82.3 |
| ss_cold | 0 | 1.0 | 8.42 | 12.82 | 67.6 | 71.3 | 139 | 149 | 84.0 |
| ss_cold | 0 | 1.32 | 8.36 | 12.78 | 67.2 | 71.0 | 141 | 151 | 84.3 |
| ss_cold | 10 pF | 1.0 | 8.43 | 12.85 | 67.5 | 71.2 | 139 | 148 | 84.0 |
| ss_cold | 10 pF | 1.32 | 8.38 | 12.81 | 67.1 | 70.9 | 141 | 151 | 84.3 |
| ff_hot | 0 | 1.0 | 7.26 | 12.48 | 67.8 | 70.0 | 95 | 100 | 75.0 |
| ff_hot | 0 | 1.32 | 7.26 | 12.51 | 68.2 | 70.4 | 95 | 100 | 76.4 |
| ff_hot | 10 pF | 1.0 | 7.26 | 12.50 | 67.7 | 70.0 | 95 | 100 | 75.0 |
| ff_hot | 10 pF | 1.32 | 7.27 | 12.53 | 68.1 | 70.4 | 95 | 100 | 76.4 |

The supply rejection at 10 kHz rose by 0.2 to 5.3 dB. The figures are from the share bench,
which prints the same rejection as the psrr bench together with x, the share of the supply
ripple on VSG of M1 to M3, on the extracted blocks: `signoff sim signoff/madbulkref.toml
share --corner NAME --samples 0 --at vdd=1.0` at the three corners, and `signoff sim
sweeps/crossings.toml share --corner NAME --samples 0 --at vdd=V --at temp=T` at each
crossing's own supply and temperature. Before is release 0.3's amplifier on the same
benches.

| Corner or crossing | PSRR before (dB) | PSRR after (dB) | x before (%) | x after (%) |
|---|---|---|---|---|
| tt | 50.45 | 53.11 | 0.192 | 0.197 |
| ss_cold | 47.76 | 48.65 | 0.272 | 0.274 |
| ff_hot | 42.37 | 42.90 | 0.137 | 0.153 |
| ss_bcs_cold_low | 49.43 | 50.52 | 0.280 | 0.281 |
| ff_bcs_hot_low | 42.37 | 42.90 | 0.137 | 0.153 |
| ff_bcs_cold_high | 54.90 | 56.06 | 0.133 | 0.139 |
| sf_cold_low | 46.36 | 47.24 | 0.290 | 0.292 |
| sf_cold_high | 57.72 | 63.01 | 0.115 | 0.122 |
| fs_cold_low | 43.17 | 43.45 | 0.330 | 0.331 |
| fs_cold_high | 55.90 | 57.90 | 0.124 | 0.130 |
| ss_wcs_hot_low | 41.42 | 42.33 | 0.119 | 0.130 |
| ff_bcs_wcsnpn_cold_low | 39.87 | 40.03 | 0.402 | 0.404 |

Where the margin is thin, the rejection is set at DC and not by the loop gain at 10 kHz. At
the fast-cold crossing at 1.0 V (ff MOS, bcs passives, wcs npn, -40 C) the rejection is flat
from 10 Hz to 1 kHz (40.0 dB in a design run on the schematic), and an ideal amplifier
(VG = VDD - 0.45 V - 10^4 (N1 - N2)) in place of mbr_amp, in the same design runs, gives
39.6 dB at 10 kHz against 39.2 dB for the schematic amplifier. A smaller Cb (55 um, 141 kHz
of unity gain at ff_hot) gained only 0.3 dB there. The node A sits at 0.716 V, so M1 and M2 have 0.28 V across them and an output conductance
that the loop must cancel by moving their VSG (x = 0.40%). M3, with 0.40 V across it, takes
the same VSG change but does not need it, and VREF falls with VDD. More rejection there has
to come from the core's headroom or from matching M3's drain voltage to M1's, not from the
amplifier.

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
- The nudge pMOS was 0.15u/5u instead of 0.15u/10u (now 0.15u/1.5u, section "Start-up
  nudges"). With the amplifier's sink gate filter and the well diode, the stronger nudge
  lowered the worst peak forward bias at 1.32 V and -40 C (ss_cold and fs_cold_high, code
  0, 1 us ramp) from about 293 to 286 mV and brought the hot start forward.

The sense costs 2 uA of supply and about 290 um2 of rppd, and the block grew from 5041 to
7369 um2. VREF no longer carries any start-up gate. MSC's gate current, about 0.2 nA at
ff, 125 C, 1.0 V, now makes most of the start-up's current into VG. The start-up's rows
are:

| Row | Limit | Points |
|---|---|---|
| startup_peak_vsb_codes | peak VS - VBP at most 300 mV | codes 0, 16 and 31, 1 and 10 us ramps, 1.0 and 1.32 V |
| startup_time_codes | the locked start-up time, at most 40 us | codes 0 and 31, 1.0 V, -40 and 125 C |
| dip_settle | VREF back within 1% of its level before the dip, at most 40 us after the supply returns | 1.32 V dipping to 0.5 V for 20 us, 1 us edges |
| dip_peak_vsb | peak VS - VBP at most 300 mV | the same dip |

On the extracted blocks, with the pair's well diode, every one of these rows was met at tt,
ss_cold and ff_hot with the nudge at 7 um (`signoff sim signoff/madbulkref.toml subench dip
--corner tt,ss_cold,ff_hot --samples 0`). The three crossings at -40 C and 1.32 V ran as
`make crossings` runs them (`signoff sim sweeps/crossings.toml subench --corner NAME
--samples 0 --at vdd=1.32 --at temp=-40`). With the nudge at 5 um, ss_cold was run again
at 1.32 V (`--at vdd=1.32`, subench and dip), fs_cold_high in full, and sf_cold_high and
ff_bcs_cold_high at their worst point of the 7 um runs (code 0, 1 us ramp).

| Figure | Nudge 7 um | Nudge 5 um | Where |
|---|---|---|---|
| peak VS - VBP, codes 0, 16 and 31, 1 and 10 us ramps | 292.2 mV | 287.3 mV | ss_cold, 1.32 V, code 0 |
| peak VS - VBP at sf_cold_high | 266.9 mV | 265.0 mV | code 0, 1 us |
| peak VS - VBP at ff_bcs_cold_high | 257.9 mV | 256.4 mV | code 0, 1 us |
| peak VS - VBP at fs_cold_high | 293.6 mV | 285.2 mV | code 0, 1 us |
| start-up time, codes 0 and 31 | 28.8 us | | ss_cold, 125 C, code 31 |
| VREF back within 1% after the dip | 13.6 us | 13.6 us | ss_cold |
| peak VS - VBP over the dip | 285.2 mV | 282.2 mV | ss_cold |
| current into VG after release | 0.21 nA | | ff_hot, 1.0 V |
| current into N1 after release | 0.012 nA | | ff_hot, 1.0 V |

The worst case of release 0.3 (ff, bcs passives, -40 C, 1.32 V, code 0, 1 us ramp) now
peaks at 256 to 258 mV against 338.4 mV with the VREF sense (the same bench on release
0.3's extracted blocks, before the well diode). The margin at ss_cold and fs_cold_high is
about 13 mV. There the peak comes after the release, from the amplifier's own overshoot,
which the nudge's strength moves but does not remove.

## Start-up nudges

Below about half of the working current cold, and a fifth hot, the npns barely conduct and
both R2 halves carry the same current, so the core gives the amplifier no signal. The
amplifier then holds N1 - N2 at its own offset, and its CS stage absorbs the injector's
current. Only the nudge into N1 moves the loop on from there. The 0.15u/5u nudge from VG gave
about 3 nA at ss, -40 C, 1.0 V, where VG sits near 0.5 V, and an amplifier offset of 0.25
mV was enough to hold the loop at a quarter of its current (doc/failures.md, item 58). The
start-up now has two nudges, both on while the nudge sense says the loop is below about
half of its current:

- The input nudge from VG is 0.15u/1.5u. It is strong where VG is high, which is at the
  zero-current state and hot, where the pair needs tens of mV to steer its whole tail. It
  also shortens the slow climb out of the low-current state after a short power-down,
  when VS and the pair's well still hold 0.1 to 0.3 V. At 0.6 um it overdrove the loop
  during a 1 us ramp at the crossing sf_cold_high (doc/failures.md, item 60).
- The constant nudge sends about 28 nA from VDD at ss, -40 C, 1.0 V (4.7 mV on R2A2, about
  20 times the amplifier's offset sigma) and 68 nA at 1.32 V. MNL (0.15u/120u) is its
  source, with its gate on an inverter of its own from S1B. MNS (gate S2B) joins it to N1.
  Once released, MPD holds NC at VSS, so MNS is off at VGS = N1 - VDD. The released
  start-up's current into N1 is 0.024 nA at ff_hot, 1.0 V (0.012 nA before), against the
  row's 0.1 nA.

The block grew from 7369 to 13178 um2, nearly all of it MNL's length. The supply current is
unchanged, since MNL is off once released. Two rows hold the fault's cases:

| Row | Limit | Points |
|---|---|---|
| slowramp_mismatch | VREF 200 us after a 1 ms ramp to 1.0 V within 0.570 to 0.630 V | ss_cold, -40 C, each of 24 fixed-seed mismatch samples |
| cycle_settle | VREF within 1% of its level before, at most 40 us after the end of the ramp back | 1.0 V to 0 in 1 us, off for 5, 10 and 20 us, a 10 us ramp back, each corner at -40 and 125 C |

Figures on the extracted blocks, before (the start-up of release 0.4.1) and after. The
before column of the new rows is from `signoff sim signoff/madbulkref.toml slowramp
powercycle` on release 0.4.1's blocks with the two rows added, and that of the other rows
from the README's table of release 0.4.1. The after column is the whole `signoff run
signoff/madbulkref.toml` of commit 287f6b0 on 2026-12-26.

| Row | Before | After | Where (after) |
|---|---|---|---|
| slowramp_mismatch | 6 of 24 stuck at 0.154 to 0.204 V | 0.594 to 0.611 V | ss_cold, 24 samples |
| cycle_settle | over 80 us | 28.4 us | ss_cold, 125 C, 20 us off |
| startup_fast | 27.6 us | 26.2 us | ss_cold, 125 C |
| startup_time_codes | 28.3 us | 26.8 us | ss_cold, 125 C, code 31 |
| startup_peak_vsb_codes | 292.6 mV | 292.3 mV | ss_cold, 1.32 V, code 0, 10 us ramp |
| startup_peak_vsb | 287.0 mV | 285.7 mV | ss_cold, 1.32 V |
| dip_peak_vsb | 287.0 mV | 285.7 mV | ss_cold |
| dip_settle | 13.6 us | 13.6 us | ss_cold |
| startup_leak_n1 | 0.012 nA | 0.024 nA | ff_hot, 1.0 V |
| startup_leak | 0.210 nA | 0.210 nA | ff_hot, 1.0 V |
| idd | 18.448 uA | 18.448 uA | tt |
| psrr | 43.7 dB | 43.8 dB | ff_hot |
| phase_margin | 68.0 deg | 67.9 deg | ss_cold, 10 pF, 1.32 V |

In design runs with an offset source in series with the pair's N1 gate (every block
extracted, ss_cold, 1 ms ramp), the start-up of release 0.4.1 started the loop at 0 mV and
held it at -0.25 mV. This one started the loop with offsets down to -4 mV, where VREF
settles at 0.526 V, far outside its window, and held it at -5 mV.

## Trim pins (release 0.4)

TRIM4 had a pMOS against a mirrored sink instead of an inverter, so that an open TRIM4 on its
weak pull-up would carry no nMOS gate. That stage switched about |Vthp| below VDD, and a
high 0.25 V under the rail read as 0 when hot (17.2 mV of VREF at ff_hot, code 16, in the
trimlevels bench on the release-0.3 extraction). Every pin now has the same CMOS inverter
(pMOS 0.3u/1u, nMOS 0.15u/4u) behind its pull, TRIM4's pull-up and TRIM0 to TRIM3's
pull-downs as before. The open TRIM4 still reads 1: at ff_hot it sits 65 mV under VDD
against the nMOS gate's current (trim bench).

## Trim steps under mismatch (release 0.4)

The binary segments of 16, 8, 4, 2 and 1 pieces of 1 by 7.1 um could not keep every step
under 0.4% once the pieces mismatch: the 15 to 16 carry swapped 16 pieces for 15, with a
sigma near 3% of a step against a margin of under 2%. Each half now holds a string of 30
pieces of 2.5 by 17.95 um with a tap every second piece, and bits 1 to 4 pick one tap
through a tree of nMOS switches (widths 6, 8, 10 and 10 um from the leaves to the root at
N1 or N2). Bit 0 keeps its pair of switches and its piece, now at the top of the string.
No step changes more than three pieces, and R2(code) is still R2c (1 + (code - 15.5) Ru/R2c),
with Ru about 0.39% of R2c. The tree's gates are driven from two inverters a bit in the core,
shared by both halves, so that both switches of a pair see sharp edges. The new row
trim_step_mismatch reads the steps through the drawn core over 50 mismatch samples at tt.
The core grows from 43,917 to 59,095 um2, and the on switches' gate current into each half
at ff_hot from 8.8 to 23.3 nA, still the same at every code within 1.0 nA.

## Bench run times (release 0.4.1)

A later machine may have two cores, and CI stops at 120 minutes, while release 0.4's rows
spent about 18,000 s of simulation. Most of it went on a fixed largest step of 0.05 us
through the settled part of each transient, where nothing moves, so the benches were
changed as follows, with no row, corner, sample, crossing or fault dropped.

- Transients whose figures are settled levels take a largest step of 1 us, and the
  power-ups among them end at 100 us, where the window of their last 20 us starts 69 us
  after the ramp: vref, line, slowramp, the power-ups of tc and model, amp, trimlevels,
  core, bulkbias, bulkcurrent and the power-up of the AC benches (loop, psrr, share).
  ngspice's truncation-error control still sets the steps through the start-up itself,
  and those steps are now most of each run (about 500 of the 590 rows of a vref run).
- Benches that read a peak or a time keep 0.05 us, since 0.1 us stalled the start-up
  block bench once (doc/failures.md, item 57), but end when their window has passed:
  startup at 100 us (was 200 us) and subench 70 us after the ramp (was 120 us). The
  subench rows at code 16 and a 10 us ramp now name that code and ramp, so they share the
  runs of the rows over the codes (16 runs a corner where there were 18).
- tc and model run each power-up as its own ngspice process, one thread each, at most as
  many at once as the cores that the process may use. The figures and their order are as
  before.
- `make sim` runs its seven benches in one `signoff sim`, as many runs at once as cores.

dip, trim, trimcode and trimcore are unchanged. trimcode's steps are set by its 32 code
edges: at 1 us it wrote 7,857 rows where 0.1 us writes 13,036, and its least fall moved by
0.004 mV at tt, so it keeps 0.1 us for now.

The figures before and after come from the whole `signoff run signoff/madbulkref.toml` of
7139a3f (before) and of this change (after), on the extracted blocks, as the two runs'
spec/values.csv give them. The model rows before come from `signoff sim
signoff/madbulkref.toml model` on 7139a3f at the three corners (figures as printed), since
that whole run had no compiled model. Each corner's cell is the row's worst figure there, before / after.
The largest change is over every point of the row (its supplies, temperatures, loads, codes
and samples). Every change is within the tolerance stated beside it.

| Row | Bench | tt | ss_cold | ff_hot | Largest change | Tolerance |
|---|---|---|---|---|---|---|
| vref_typ (V) | vref | 0.600798 / 0.600798 | | | 0 | 0.01 mV |
| vref_corners (V) | vref | 0.600798 / 0.600798 | 0.603476 / 0.603476 | 0.595 / 0.595 | 0 | 0.01 mV |
| vref_cold_high (V) | vref | 0.60056 / 0.60056 | 0.603182 / 0.603182 | 0.598683 / 0.598683 | 0 | 0.01 mV |
| idd (uA) | vref | 18.4483 / 18.4483 | | | 0 | 0.01 uA |
| vref_spread (sigma/mean, 50 samples) | vref | 0.0110969 / 0.0110969 | | | 3.2e-8 | 1e-4 |
| line_reg (mV) | line | 0.708161 / 0.707807 | 1.06134 / 1.06145 | 1.04534 / 1.0456 | 0.00035 mV | 0.01 mV |
| lowv_stretch (%) | line | 0.203665 / 0.203655 | 0.233563 / 0.23354 | 0.236696 / 0.236727 | 0.00006% | 0.001% |
| startup_slow (V) | slowramp | 0.601022 / 0.601022 | 0.603539 / 0.603539 | 0.599397 / 0.599397 | 0 | 0.01 mV |
| startup_fast (us) | startup | 24.5826 / 24.5826 | 27.6294 / 27.6294 | 22.7997 / 22.7997 | 0 | 0.1 us |
| tc_trimmed (ppm/C) | tc | 8.393 / 8.39177 | 8.5253 / 8.52309 | 9.6316 / 9.63364 | 0.0022 | 0.01 ppm/C |
| model_agreement (mV) | model | 0.152723 / 0.152731 | 0.22413 / 0.223944 | 0.12901 / 0.128955 | 0.0002 mV | 0.01 mV |
| model_vref (V) | model | 0.600869 / 0.600869 | 0.60431 / 0.604313 | 0.59827 / 0.598267 | 0.003 mV | 0.01 mV |
| model_tc (ppm/C) | model | 10.7444 / 10.7443 | 11.671 / 11.6666 | 8.9439 / 8.94232 | 0.0044 | 0.01 ppm/C |
| model_tc_excess (ppm/C) | model | 2.16354 / 2.16308 | 3.4154 / 3.41472 | 0 / 0 | 0.0007 | 0.01 ppm/C |
| amp_offset (sigma, mV, 50 samples) | amp | 0.226771 / 0.226774 | | | 3e-6 mV | 0.01 mV |
| trim_pin_levels (mV) | trimlevels | 0 / 0.0001 | 0.0001 / 0 | 0 / 0.0002 | 0.0002 mV | 0.01 mV |
| core_zero_tc_ratio | core | 7.89311 / 7.89311 | 7.79131 / 7.79131 | 7.9586 / 7.9586 | 2.1e-6 | 1e-4 |
| forward_bias (mV) | bulkbias | 245.077 / 245.077 | 249.913 / 249.913 | 220.44 / 220.44 | 0 | 0.01 mV |
| vbp_positive (V) | bulkbias | 0.290994 / 0.290994 | 0.393767 / 0.393767 | 0.158455 / 0.158455 | 0 | 0.01 mV |
| bulk_well_current_hot (nA) | bulkcurrent | 21.3227 / 21.3226 | 21.0272 / 21.0273 | 20.2514 / 20.2514 | 5e-5 nA | 0.001 nA |
| psrr (dB) | psrr | 48.5922 / 48.5922 | 46.1931 / 46.193 | 43.7244 / 43.7244 | 0.0002 dB | 0.01 dB |
| phase_margin (deg) | loop | 68.7925 / 68.7925 | 67.9619 / 67.9619 | 68.0831 / 68.0831 | 0 | 0.01 deg |
| loop_gain (dB) | loop | 81.9501 / 81.9501 | 83.9654 / 83.9654 | 74.9985 / 74.9985 | 0 | 0.01 dB |
| gain_margin (dB) | loop | 14.1098 / 14.1098 | 14.0831 / 14.0831 | 13.3517 / 13.3517 | 0 | 0.01 dB |
| supply_share (%) | share | 0.215793 / 0.215793 | 0.28294 / 0.28294 | 0.196878 / 0.196878 | 0 | 0.001% |
| startup_leak (nA) | subench | 0.0701772 / 0.0701449 | 0.0277528 / 0.027727 | 0.210234 / 0.210235 | 3.2e-5 nA | 0.001 nA |
| startup_leak_n1 (nA) | subench | 3.33158e-5 / 3.3316e-5 | 4.58732e-6 / 4.58769e-6 | 0.0119352 / 0.0119352 | 4e-10 nA | 0.001 nA |
| startup_peak_vsb (mV) | subench | 245.495 / 245.495 | 287.01 / 287.01 | 220.496 / 220.496 | 0 | 0.01 mV |
| startup_peak_vsb_codes (mV) | subench | 255.033 / 255.033 | 292.603 / 292.603 | 227.059 / 227.059 | 0 | 0.01 mV |
| startup_time_codes (us) | subench | 25.1371 / 25.1371 | 28.3227 / 28.3227 | 23.2625 / 23.2625 | 0 | 0.1 us |

The model's start-up lag tau, which no row reads yet, moved with the step by up to 1.8%
(3.816 to 3.776 us at tt, 4.244 to 4.184 us at ss_cold, 3.456 to 3.518 us at ff_hot),
since it is taken from the 1% settling of a power-up now sampled at up to 1 us. Both
planted circuit faults are still caught (the faults check of the run after: 2 of 2). On a
clean clone .ci/run then took 1813 s on 8 cores and 4940 s on two (README, section "Time").
