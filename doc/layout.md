# Layout

Each block is drawn by its own klayout.db script in layout/, with the drawing primitives that they share in layout/drawing.py; `make layout` writes the GDS files to build/gds/, which are never committed, and `make layout-plots` the PNG files beside the scripts.

## Core

The core (mbr_core) is drawn by layout/mbr_core.py, a klayout.db script that places the
kit's PCells (rppd, sg13_lv_nmos, sg13_lv_pmos, ptap1, ntap1) and the kit's npn13G2 cell
from sg13g2_pr.gds, and draws the wiring between them. `make layout` writes
build/gds/mbr_core.gds, which is never committed. layout/mbr_core.png is written from it by
tools/plot_layout.py (`python3 tools/plot_layout.py build/gds/mbr_core.gds
layout/mbr_core.png --size 800`).

![mbr_core](../layout/mbr_core.png)

### Floorplan

The core is three rows. The bottom row holds the npn array, the trim switches of the R2A
half and the M1 to M3 stack. The top row holds the resistor array and the trim pieces of
both halves. The upper row, over the resistor array, holds the trim switches of the R2B half
and the trim's gate inverters. The main channel runs between the bottom and top rows and
holds every connection between blocks as one Metal3 track a net. Pins of the top row come
down to it on Metal2 and pins of the bottom row come up on Metal4, so the two sides never
cross on one layer. The upper row has a channel of its own under it, reached on Metal2 from
both sides. The R2B half's pieces send their pins up to it, and 19 nets that both channels
need (tb, N2, VDD, VSS, TG0 to TG4 and the inverter outputs) run between the two channels as
Metal2 lines at the right of the trim pieces. The ports are labelled on Metal3 at the right
end of their tracks in the main channel.

Both channels put the chain's and the loop's nets on their lowest tracks, then one VSS track,
then the trim's gate lines, VDD and VSS (the channel of layout/drawing.py with quiet nets and a shield), and N2's link
line runs between tb and VSS. The gate lines sit at VDD or VSS through their inverters and
carry the supply's ripple. Left to the plain channel's packing they ran beside taps of the
R2B half more than of the R2A half, and N2's link beside VDD, which took PSRR at 10 kHz from
54 dB on the schematic to 40 dB at tt (doc/failures.md, item 56). The gate lines' coupling
to the two halves now differs by under 5 fF at any bit.

| Block | Contents | Matching |
|---|---|---|
| npn array | 11 by 10 npn13G2 cells at the pitch of their substrate rings (6.3 by 6.71 um) | Q1's 8 units form a cross at the centre of the 9 by 8 active units; the rest are Q2's 64; a ring of 38 dummies |
| resistor array | 36 rppd units of 1 by 117 um at a 2 um pitch | R1 (2), R2A1 and R2B1 (10 each), R2A2 and R2B2 (5 each) interdigitated; 2 dummies at each end |
| trim pieces | 14 columns of six rppd pieces of 2.5 by 17.95 um at a 6.3 um pitch: a dummy column, then the columns of the two halves in turn, then a dummy column | each half has five string columns (30 pieces) and a column with bit 0's piece (18.02 um) under five dummies; pieces of the same rppd as the units, so Ru tracks R2 |
| trim switches | each half's 32 nMOS switches in one row, bit 0's pair first and then the tree in the order of its subtrees, a substrate tie under the row | |
| gate inverters | ten inverters (nMOS 0.5 by 0.13 um, pMOS 1 by 0.13 um), two a bit, after the R2B switches | |
| M1 to M3 | 14 pMOS fingers of 5 by 15 um stacked in one n-well | order D A B C C B A A B C C B A D; sources and well common |

Each group's centroid in the resistor array is the array's centre, except R2A2 and R2B2:
with five units each, one of each must sit beside the centre, so their centroids are 0.2 um
either side of it. Each R2 half's chain alternates between units on the two sides of the
centre, so a gradient along the array moves both halves alike. The dummy resistors and
npn units have every terminal on VSS, which LVS drops as shorted devices. Each npn unit's
base and collector are joined on Metal1 beside its emitter, the emitters of a row share a
Metal2 line to the VSS rails at both sides, and every band of the shared substrate ring
carries contacts to VSS.

The trim's pieces are joined head to head on Metal1 inside a column, and a column's taps
(every second junction) and its ends go to the channel, so that a column of one half is
joined to the next through a track. The switch rows are placed so that no pin of the upper
row lands within a stub's distance of a pin that comes up to the upper channel from below.
Every dummy piece has both heads on one Metal2 line over its column, which goes to VSS.
Because the halves' columns alternate, a gradient across the trim moves both halves alike.

The core measures 61,362 um2 (signoff run signoff/mbr_core.toml), against 183.4 by 239.4 um
(43,917 um2) with the binary trim of 1 by 7.1 um pieces. The tree's 64 switches, the
inverters and the second channel take most of that, and the shield track and grouped tracks
2,267 um2. The whole macro's aim of 0.06 mm2 was already out of
reach with the old core.

R3 stays in mbr_out. VREF is I R3, with I set by dVBE/R1 and VEB/R2, so a gradient between
R3 and the core's array moves VREF as a systematic offset. The trim, which is picked for each
part at test, takes such an offset up. The mismatch of R3's own units adds 0.06% sigma to
VREF (the output stage's row of the spread split, doc/spread.md), which is small beside the
npn units' 0.95%. Moving R3 into the core's array would change the core's ports and the
output stage's netlist for a gain that the trim already gives.

### Trim

Each R2 half holds a string of 30 pieces (Ru each) with a tap every second piece, and one
more piece for bit 0. Bits 1 to 4 pick one of the 16 taps through a tree of nMOS switches
whose root is N1 (N2 for the other half), so code k puts floor(k/2) pairs of pieces in
series, and bit 0 adds its piece through an in and a bypass switch at the top. A step of
the code therefore adds or removes at most three pieces. The binary trim that it replaced
swapped 16 pieces for 15 at the 15 to 16 carry. Bit 0's piece is 0.4% longer than a string
piece, because the tree's on switches hang their gate current on other taps at each code,
which at tt adds about 1% of a step to the steps that take that piece out at the tree's
carries. The gates take TGB and TGD from two inverters a bit, because TG4 from the output
stage falls over about 3 us at ss_cold, and a pair with one switch on TG and one on its
inverse left N1 on R2A2 alone for about a microsecond.

The row trim_step_mismatch holds the steps under mismatch on the drawn core
(benches/blocks/trim_core.sp). A copy of M1 in diode sets VG, the codes are swept in Gray
order, and the steps of V(A)/V(N1) and V(B)/V(N2), which are R2A/R2A2 and R2B/R2B2, are
read against each half's centre. The ratio needs a reltol of 1e-6, because the row's margin
is a hundredth of a step.

### Checks

`signoff run signoff/mbr_core.toml` judges the drawn core: the kit's DRC deck finds no
error, LVS matches the schematic spice/mbr_core.spice, and the row core_dvbe_over_vt runs
on the extracted core alone (benches/blocks/core_alone.sp: a copy of M1 in diode sets VG,
and dVBE/VT is read where N1 = N2). The same configuration holds the planted layout fault
(tests/faults/core_layout_finger_order.patch: one finger of the stack typed B for A), which
LVS must refuse. signoff/madbulkref.toml gives every drawn block its layout key, so every
bench of the whole reference simulates the extracted blocks, with wiring capacitance and no
wire resistance.

Two rules of the kit are measured by our own script as well, `make rules`
(tools/kit_rules.py). The kit's DRC deck stays the check, but it is weaker than the rules as
written in two places. Its wide-metal spacing check does not flag two wide lines facing each
other, only a wide line beside a narrow one, and its LU.b check grows the substrate ties in
octagon steps that reach 21.7 um on a diagonal and passes an N+ area that is only partly
within reach. The script measures both rules as written.

| Figure (make rules, 2026-12-26, drawn core with the tree trim) | Value | Margin |
|---|---|---|
| LU.b, farthest N+ point from a substrate tie | 6.4 um | 13.6 um |
| Metal1, least space beside a wide line | 0.25 um | 0.03 um |
| Metal2, least space beside a wide line | 0.40 um | 0.16 um |
| Metal3, least space beside a wide line | 0.40 um | 0.16 um |
| Metal4, least space beside a wide line | over 2.4 um | over 2.16 um |

No line passes 10 um in width on any layer, and the core has no Metal5 or TopMetal2.

### Extraction

Wiring capacitance of the main nets, from `signoff extract signoff/mbr_core.toml mbr_core`
(2026-12-26, drawn core with the tree trim, capacitance only):

| Net | Wiring capacitance (fF) |
|---|---|
| VG | 130 |
| A | 87 |
| B | 75 |
| C | 121 |
| N1 | 56 |
| N2 | 113 |
| VREF | 19 |

N2 carries 57 fF more than N1, because N2 and tb reach the R2B switches through the upper
channel and a link line. Both are small beside the pair's gate capacitance on each input.

N1 and N2 run inside the core to its edge, so the estimated wire loads of 15 fF on them
at the top level were removed. The loads on VG, VREF, VS and VBP stay until the top level is
drawn, because those nets run between blocks.

The netlist that the benches simulate is not Magic's as it is. `make extract` runs
`signoff extract` for each drawn block and then tools/own_extraction.py, which drops two
things from Magic's netlist. Magic puts each rppd body on a net of its own, tied to ground
only by 1e15 ohm. The kit's rppd card already carries the body's capacitance to the
substrate, and those nets made every transient three times slower, so they are dropped
(a wire's capacitance to a body is kept, to VSS). Devices with every terminal on one net
(the dummies) carry nothing, but a dummy npn13G2 so tied gives the kit's self-heating a NaN
that stalled the loop bench's operating point, so they are dropped too. signoff accepts a
project's own netlist only if it matches the schematic and keeps at least half of Magic's
capacitance. The core keeps 55%, the amplifier 77% and the start-up 59%, so they use it; the
output stage (26%) and the bulk bias (30%), which are mostly resistor bodies, use Magic's.

## Output stage

The output stage (mbr_out) is drawn by layout/mbr_out.py in the same way as the core, from
the kit's rppd, sg13_lv_nmos, sg13_lv_pmos, ptap1 and ntap1 PCells.
`python3 layout/mbr_out.py build/gds/mbr_out.gds` writes the GDS, and layout/mbr_out.png
is plotted from it as the core's is.

![mbr_out](../layout/mbr_out.png)

### Floorplan

The block is a column 34 um wide. From the bottom it holds the nMOS devices, one routing
channel, the pMOS devices in one n-well, and R3's array on top. Pins of the nMOS come up to
the channel on Metal4 and pins of the pMOS and the array come down on Metal2, so the
channel works as the core's does. The ports are labelled on Metal3 at the right end of
their tracks.

| Group | Contents | Notes |
|---|---|---|
| R3 array | 14 columns at a 2 um pitch: 2 dummies, R3's 9 units of 1 by 117 um, the 22.3 um piece, 2 dummies | the chain turns at the heads on Metal1, from VREF at the bottom of the first unit |
| nMOS | the four pull-downs and the bias diode (0.15 by 20 um) as five rows under one gate spine; the five inverter nMOS (0.15 by 4 um) in a row below | a substrate tie runs under the whole group |
| pMOS | the TRIM4 pull-up and the bias chain (ten 0.15 by 20 um rows, serpentine, one gate spine to VSS); the five inverter pMOS in a row below | well ties at both ends of the stacks and at the inverters' source rail |

The short piece sits at the top of the column next to the last unit, over a filler
dummy of 93.54 um, so every unit of R3 has poly of the same pitch on both sides. One
Metal1 line over the filler takes the piece's lower head to VSS and shorts the filler.
Every dummy has its heads on VSS, and LVS drops them as shorted devices. The two
series stacks meet at VDD in the middle of the pMOS group, so their two VDD ends share one
turn and one well tie.

### Checks

`signoff run signoff/mbr_out.toml` judges the drawn block. The row out_r3_units runs on
the extracted block alone (benches/blocks/out_alone.sp). A diode-fed mirror of M1's size
copies one current into VREF, with 10 pF on it, and another into a lone 1 by 117 um
unit. R3/Ru stays the same at every corner while both resistances move, so a missing,
extra or shorted unit moves it by a whole unit. The trim pins are left open, and the TG
outputs carry the gates of both halves' switches and inverters in the core.

| Figure (2026-12-25, extracted mbr_out) | tt | ss_cold | ff_hot |
|---|---|---|---|
| R3/Ru (row 9.1 to 9.3) | 9.1925 | 9.1924 | 9.1925 |
| R3 (kohm) | 276.96 | 301.72 | 254.37 |
| current into VREF (uA) | 2.02 | 1.25 | 2.75 |
| code read with the trim pins open | 16 | 16 | 16 |

DRC finds no error and LVS matches spice/mbr_out.spice. Every TRIM pin has the same CMOS
inverter since release 0.4, so the nMOS row holds five inverters and the pins of the long
rows moved 4.4 um to the right: the block's area went from 4629 to 5181 um2 (signoff run
signoff/mbr_out.toml). `python3 tools/kit_rules.py build/gds/mbr_out.gds mbr_out` measures
the two rules as on the core: the farthest N+ point from a substrate tie is 6.3 um (margin
13.7 um), and the least
space beside a wide line is 0.38 um on Metal1, 0.40 um on Metal3 and over 2.4 um on Metal2
and Metal4.

### Extraction

Wiring capacitance of the ports, from `signoff extract signoff/mbr_out.toml mbr_out`

## Amplifier

The amplifier (mbr_amp) is drawn by layout/mbr_amp.py in the same way as the core: the
kit's PCells one at a time (sg13_lv_pmos, sg13_lv_nmos, rppd, cmim, ntap1, ptap1) and our
own wiring. `python3 layout/mbr_amp.py build/gds/mbr_amp.gds` writes the GDS, and
layout/mbr_amp.png is written from it by tools/plot_layout.py.

![mbr_amp](../layout/mbr_amp.png)

### Floorplan

Every transistor is drawn as single fingers of 5 um width (ng=1) stacked at a 6.3 um pitch,
which LVS merges back into the schematic's devices. Each stack has vertical Metal2 rails
beside it, one a net, and each finger reaches its rails on Metal1: sources and drains at
mid-height, the gate through a contacted poly bar above the finger. Every 5 um finger has its
own well or substrate tie. The bottom row holds the stacks, the top row the resistor array,
the two long pull-downs and Cb, and one channel of Metal3 tracks between the rows joins them,
as in the core. The resistors' top ends meet in a local channel above the array.

| Block | Contents | Matching |
|---|---|---|
| input pair | Mp1, Mp2: 16 fingers of 5 by 10 um in one n-well on VBP, an ntap on VBP beside every finger | order D A B B A A B B A A B B A A B B A D, common-centroid, dummies tied to VBP |
| nMOS loads | Mn1 to Mn4: 32 fingers of 5 by 10 um in two stacks that share the drain rails | each stack A B C D D C B A twice (the right one D C B A A B C D twice), so every device has four fingers in each stack around its centre, and a dummy at each end of each stack |
| pMOS mirror | Mp3, Mp4: 16 fingers of 5 by 10 um in a VDD well | order D P Q Q P (four times) D, common-centroid |
| second stage | Mcs (8 fingers of 5 by 5 um), Mdc and Mhp in a VDD well, with Mc3, Mc4, Ms, the filter capacitor Mcf (7 fingers of 5 by 13 um) and Mhn beside it | Mc3 and Mc4 interleaved E F F E E F F E |
| resistor array | 31 rppd units of 1 by 117 um at a 2 um pitch: Rn1 to Rn4 (3 each), Rp3, Rp4, Rs (2 each), Rz (3), the sink gate filter Rf (6), 2 dummies at each end | Rn units in the order 1 2 3 4 3 4 2 1 4 1 2 3, so Rn1 and Rn4 share a centroid, as do Rn2 and Rn3, and Rp3 and Rp4 as P Q Q P |
| pull-downs | Mdp (0.15 by 100 um) and Mhe (0.15 by 60 um) upright beside the array, a substrate tie strip along both | |
| Cb | one cmim of 66 by 66 um | |

The right load stack sits 1.5 um above the left one. Both stacks bring drain stubs and gate
bars to the shared rails between them, and at equal heights those would meet on Metal1. The
shift moves every load device's centroid alike, because each has half its fingers in each
stack.

The gate rails N1 and N2 run between two VS rails, so both see the same neighbours, and they
leave at the bottom edge of the block, where they are labelled, instead of through the
channel. The first drawing had N1 beside VS and N2 beside VBP, which put 30 fF from N1 to VS
against 3 fF from N2. The other ports are labelled on Metal3 at the right end of the channel.

Cb's top plate (VG) comes down on a TopMetal1 tab to a Metal5 pad below the plate and its
bottom plate (cbz) on a Metal5 tab, and both go down to Metal2 there. Rz is one unit from X
to the local channel above the array and two units in parallel from there down to cbz, so
cbz and X both meet Rz in the main channel. Rf is a chain of six units from VS to SG that
starts and ends at the bottom, and SG runs to the gates of Ms and Mcf in the main channel.

Note that single fingers give each pair device 13.6 um2 of source junction against the
9.1 um2 that the kit's wrapper takes for the schematic's ng=8 device. That junction is the
forward-biased one. On the block bench at ff_hot, VBP on the extraction is within 0.03 mV
of the schematic's.

### Checks

`signoff run signoff/mbr_amp.toml` passes: the kit's DRC deck finds no error, LVS matches 36
devices and 7 ports with spice/mbr_amp.spice, and the row amp_alone_gain holds on the
extraction at the three corners (92.5 dB worst). The area is 36,691 um2 (142.7 by 257.1 um).
Release 0.3's drawing was 33,815 um2 (130.7 by 258.7 um). The sink gate filter's six
resistor units and two units more for Rz widened the array by 16 um, and Cb's smaller plate
gave 4 um back. The filter's capacitor fills the cascode stack up to the pair's height.

The row's bench, benches/blocks/amp_alone.sp, holds the amplifier alone. A copy of M1 in
diode with 2 uA sets VB, the VG at which M1 to M3 carry the loop current, and gates the tail
and the bulk-bias copy. N1 and N2 are fed from dividers of 365 k over 182 k driven by a VEB
of 0.60 V at 27 C falling 1.6 mV/K, and VG drives three copies of M1 into 300 k. A DC
feedback path with a pole near 0.2 pHz holds VG at VB, and the gain is read by an AC run at
0.1 mHz, well below the amplifier's Miller pole near 3 Hz. An earlier bench swept the input in DC instead. On the extraction at tt it took
5.5 minutes and printed 142 dB, because input steps of a few nanovolts lie below the
resolution of the node voltages.

| Figure (signoff sim signoff/mbr_amp.toml ampalone) | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain, N1 - N2 to VG, extracted (dB) | 103.7 | 105.8 | 92.5 |
| gain, schematic (dB) | 103.4 | 105.7 | 91.8 |
| offset N1 - N2 at VG = VB, extracted (mV) | 0.040 | 0.031 | 0.071 |
| tail current (uA) | 2.50 | 2.49 | 2.51 |

N1 is the inverting input (the bench prints inverting = 1). The row asks for 80 dB. VG travels about
0.3 V over the supply range, and 80 dB turns that into under 0.05 mV at the input, the line
regulation's budget for the amplifier.

| Figure (tools/kit_rules.py on the drawn amplifier) | Value | Margin |
|---|---|---|
| LU.b, farthest N+ point from a substrate tie | 15.0 um | 5.0 um |
| Metal1, least space beside a wide line | 0.38 um | 0.16 um |
| Metal2, least space beside a wide line | 0.40 um | 0.16 um |
| Metal3, least space beside a wide line | 0.40 um | 0.16 um |
| Metal4, least space beside a wide line | over 2.4 um | over 2.16 um |
| Metal5, least space beside a wide line | 1.40 um | 1.16 um |

Cb's bottom plate is the one line wider than 10 um, on Metal5, with nothing within 6 um
along a run of 10 um.

### Extraction

Wiring capacitance of the main nets, from `signoff extract signoff/mbr_amp.toml mbr_amp`
(2026-12-25, capacitance only):

| Net | Wiring capacitance (fF) |
|---|---|
| VREF | 8.1 |
| TRIM0 to TRIM3 | 11.3 to 12.3 |
| TRIM4 | 4.2 |
| TG0 to TG4 | 5.4 to 8.3 |
| VDD | 32 |

About 2.5 fF of VREF's total is to the TG0 and TRIM0 tracks beside it in the channel,
which are static. Magic gives each rppd body a floating net of its own, so the resistors'
capacitance to the substrate (about 20 fF a 117 um unit) is not on R3's nodes in the
extracted netlist. The core's extraction shows the same.

## Bulk-bias generator

mbr_bulkbias is drawn by layout/mbr_bulkbias.py in the same way as the core
(`python3 layout/mbr_bulkbias.py build/gds/mbr_bulkbias.gds`). It measures 65.4 by 123.5 um
(8076 um2). RSB's array fills the left side. The tail and copy stack sits at its top right
with the MSB pair below it, and one Metal3 channel above the whole block carries every net.
Every pin comes up to the channel on Metal2, and the ports are labelled at the channel's
right end.

![mbr_bulkbias](../layout/mbr_bulkbias.png)

| Group | Contents | Matching |
|---|---|---|
| RSB | 19 rppd units of 1 by 117 um at a 2 um pitch | 15 units in series, joined head to head on Metal1; 2 dummies at each end |
| tail and copy | 8 pMOS fingers of 5 by 15 um stacked in one n-well | order D T T C T T T D (T for Mt, C for Mcp); sources and well on VDD |
| MSB pair | 6 nMOS fingers of 2 by 20 um between two substrate ties | order D A B B A D (A for Mnd, B for Msb), so both devices share one centroid |

Mnd and Msb are 4 um wide in the schematic and are drawn as two 2 um fingers each, which
LVS merges. The narrower fingers raise the pair's gate voltage by about 10 mV in the
extracted netlist (0.297 V against 0.287 V at tt). Both devices move together, so the
forward bias moves by 0.5 mV. Each dummy resistor is shorted by the Metal2 stub that
runs over its body to the channel and takes both of its heads, so LVS drops it.

`signoff run signoff/mbr_bulkbias.toml` (2026-12-25) ends in SIGNOFF PASS. The kit's DRC
deck finds no error and LVS matches spice/mbr_bulkbias.spice. The row
bulkbias_forward_bias runs on the extracted block alone
(benches/blocks/bulkbias_alone.sp). A copy of M1 in diode fed with 2 uA sets VG, and
the load is the amplifier's pair with its degenerated nMOS diodes, with its gates at N1's
level behind 120 k.

| Corner | VS - VBP, extracted (mV) | Schematic (mV) | VBP (V) | Tail VSD (V) |
|---|---|---|---|---|
| tt | 227.4 | 227.9 | 0.308 | 0.664 |
| ss_cold | 249.2 | 250.0 | 0.396 | 0.355 |
| ff_hot | 196.9 | 197.2 | 0.175 | 0.948 |

The row asks for 150 to 300 mV. Inside the whole reference, with the drawn core, this
block and the start-up extracted, the bulkbias bench at tt gave 245.0 mV against 245.6 mV
with this block as its schematic (`signoff sim` on a copy of the models configuration that
gives both blocks their layout key).

## Start-up

mbr_startup is drawn by layout/mbr_startup.py
(`python3 layout/mbr_startup.py build/gds/mbr_startup.gds`). It measures 294.8 by 44.7 um
(13178 um2). The pMOS row sits above the channel and the nMOS row below it. Under the nMOS
row lie RINJ's ten 0.5 by 115 um rppd units and, below them, RSU's five. Each resistor's
units are joined end to end in a serpentine. RINJ has both ends on the left, where their
stubs pass beside the nMOS row, and RSU has SU on the left and its VSS foot on the right,
whose stub comes up past the right end of the nMOS row. The pMOS stubs come down to the
channel on Metal2, and the nMOS and resistor stubs come up on Metal4. The constant nudge's
source MNL (0.15 by 120 um) sets most of the block's width. MNS and the input nudge, the two
devices on N1, are the last of the pMOS row, beside the port edge, so N1's track is short
and N1 carries 4.7 fF in all, 1.4 fF of it to VDD. Nothing in this block is matched: MSC and
RSU set only the start-up's trip points, and MNL only the nudge's size.

![mbr_startup](../layout/mbr_startup.png)

All fifteen pMOS share one n-well on VDD, with a well tie between every two devices. MPM
and MPMB each get one more tie above the middle of their 40 um gates, and MNL three, 30 um
apart along its 120 um gate, because the kit's LU.a rule wants every part of a P+ area
within 20 um of a tie. The nMOS row has a substrate tie along its whole length.

The block's own extraction drops the rppd bodies, whose capacitance the kit's rppd card
already carries, and sign-off's pex check asks that it keep at least half of Magic's
capacitance. It keeps 345 of 547 fF (63%). With the block's first drawing, before the
nudge's devices, a 600 k RSU of ten units kept 44% and failed that check, so RSU is 300 k.

`signoff run signoff/mbr_startup.toml` (2026-12-26) ends in SIGNOFF PASS, with no DRC
error and an LVS match. The row startup_released_leakage runs on the extracted block alone
(benches/blocks/startup_alone.sp). VG comes from a copy of M1 in diode at 2 uA, and N1 from
its working level behind 120 k. A copy of M3 into 300 k and 10 pF shows that VG sits at
its working level. After a power-up, the bench checks that this VREF has settled at 0.6 V
and reads the current between the released start-up and VG.

| Corner | Leakage into VG, extracted (pA) | Schematic (pA) |
|---|---|---|
| tt | 64.4 | 65.3 |
| ss_cold | 27.7 | 27.9 |
| ff_hot | 172.3 | 174.1 |

The row allows 1000 pA. Most of the current is MSC's gate current (48 um2 of gate on VG).
The schematic figures come from `signoff sim signoff/mbr_startup.toml startalone
--schematic` at the same corners.

## Checks and wiring of the two blocks

Both blocks were measured with `python3 tools/kit_rules.py` (2026-12-25, and mbr_startup again
after its redraw on 2026-12-26, with the same figures).

| Figure | mbr_bulkbias | mbr_startup |
|---|---|---|
| LU.b, farthest N+ point from a substrate tie | 10.6 um | 2.0 um |
| Metal1, least space beside a wide line | 0.91 um | 1.99 um |
| Metal2, least space beside a wide line | 0.40 um | over 2.4 um |
| Metal3, least space beside a wide line | 0.40 um | 0.40 um |

Wiring capacitance of the ports, from `signoff extract` (capacitance only, mbr_bulkbias on
2026-12-25 and mbr_startup on 2026-12-26):

| Net | mbr_bulkbias (fF) | mbr_startup (fF) |
|---|---|---|
| VG | 71 | 84 |
| VS | 33 | |
| VBP | 21 | |
| SU (inside) | | 70 |
| N1 | | 5 |
| VDD | 62 | 114 |

| VG | 106 |
| N1 | 87 |
| N2 | 87 |
| VS | 149 |
| VBP | 164 |
| X | 121 |
| E | 161 |
| cbz | 71 |

N1 and N2 split alike, with 49 and 48 fF to VBP, 16 fF each to VS and 18 fF between them.

## The pair's well diode

The pair's n-well sits on VBP, behind RSB's 452 k, and is the only well not on VDD. The
PSP model has no well terminal and the extraction gives wells no junction, so the netlists
that join the blocks carry the kit's well diode ddnwpsub from VBP to VSS as XDwell_VBP: in
the top (spice/madbulkref.spice) and in the two benches that join the blocks themselves
(benches/loop.sp and benches/blocks/bulkcurrent.sp). The diode is not in mbr_amp's own
netlist because signoff's netlist reader takes no ddnwpsub in a listed cell.

Its area and edge are the drawn well's. tools/well_diode.py follows the VBP label of the
amplifier's GDS through Metal3 down to the ntaps and takes the n-well that they tie, and
`make extract` fails where a netlist's XDwell_VBP differs from it by more than 1%;
`make well-diode` writes the drawing's figures into the three files. For the amplifier as
drawn in release 0.3 the well is one polygon of 1535 um2 with 254 um of edge: 0.11 pF of
bottom and 0.12 pF of sidewall at zero bias from the kit's card, somewhat less
at VBP's 0.2 to 0.4 V.
