# Layout of the core

The core (mbr_core) is drawn by layout/mbr_core.py, a klayout.db script that places the
kit's PCells (rppd, sg13_lv_nmos, sg13_lv_pmos, ptap1, ntap1) and the kit's npn13G2 cell
from sg13g2_pr.gds, and draws the wiring between them. `make layout` writes
build/gds/mbr_core.gds, which is never committed. layout/mbr_core.png is written from it by
tools/plot_layout.py (`python3 tools/plot_layout.py build/gds/mbr_core.gds
layout/mbr_core.png --size 800`).

![mbr_core](../layout/mbr_core.png)

## Floorplan

The core is two rows with one routing channel between them. The bottom row holds the npn
array, the trim switches of the R2A half and the M1 to M3 stack. The top row holds the
resistor array, the trim segments of both halves and the trim switches of the R2B half.
Every connection between blocks is a Metal3 track in the channel, one track a net. Pins of
the top row come down to it on Metal2 and pins of the bottom row come up on Metal4, so the
two sides never cross on one layer. The ports are labelled on Metal3 at the right end of
their tracks.

| Block | Contents | Matching |
|---|---|---|
| npn array | 11 by 10 npn13G2 cells at the pitch of their substrate rings (6.3 by 6.71 um) | Q1's 8 units form a cross at the centre of the 9 by 8 active units; the rest are Q2's 64; a ring of 38 dummies |
| resistor array | 36 rppd units of 1 by 117 um at a 2 um pitch | R1 (2), R2A1 and R2B1 (10 each), R2A2 and R2B2 (5 each) interdigitated; 2 dummies at each end |
| trim segments | 31 pieces of 1 by 7.1 um for each half, in four columns | pieces of the same rppd as the units, so Ru tracks R2 |
| M1 to M3 | 14 pMOS fingers of 5 by 15 um stacked in one n-well | order D A B C C B A A B C C B A D; sources and well common |

Each group's centroid in the resistor array is the array's centre, except R2A2 and R2B2:
with five units each, one of each must sit beside the centre, so their centroids are 0.2 um
either side of it. Each R2 half's chain alternates between units on the two sides of the
centre, so a gradient along the array moves both halves alike. The dummy resistors and
npn units have every terminal on VSS, which LVS drops as shorted devices. Each npn unit's
base and collector are joined on Metal1 beside its emitter, the emitters of a row share a
Metal2 line to the VSS rails at both sides, and every band of the shared substrate ring
carries contacts to VSS.

R3 stays in mbr_out. VREF is I R3, with I set by dVBE/R1 and VEB/R2, so a gradient between
R3 and the core's array moves VREF as a systematic offset. The trim, which is picked for each
part at test, takes such an offset up. The mismatch of R3's own units adds 0.06% sigma to
VREF (the output stage's row of the spread split, doc/spread.md), which is small beside the
npn units' 0.95%. Moving R3 into the core's array would change the core's ports and the
output stage's netlist for a gain that the trim already gives.

## Checks

`signoff run signoff/mbr_core.toml` judges the drawn core: the kit's DRC deck finds no
error, LVS matches the schematic spice/mbr_core.spice, and the row core_dvbe_over_vt runs
on the extracted core alone (benches/blocks/core_alone.sp: a copy of M1 in diode sets VG,
and dVBE/VT is read where N1 = N2). The same configuration holds the planted layout fault
(tests/faults/core_layout_finger_order.patch: one finger of the stack typed B for A), which
LVS must refuse. signoff/madbulkref.toml gives mbr_core its layout key, so every bench of
the whole reference simulates the extracted core, with wiring capacitance and no wire
resistance.

Two rules of the kit are measured by our own script as well, `make rules`
(tools/kit_rules.py). The kit's DRC deck stays the check, but it is weaker than the rules as
written in two places. Its wide-metal spacing check does not flag two wide lines facing each
other, only a wide line beside a narrow one, and its LU.b check grows the substrate ties in
octagon steps that reach 21.7 um on a diagonal and passes an N+ area that is only partly
within reach. The script measures both rules as written.

| Figure (make rules, 2026-12-25, drawn core) | Value | Margin |
|---|---|---|
| LU.b, farthest N+ point from a substrate tie | 16.8 um | 3.2 um |
| Metal1, least space beside a wide line | 0.25 um | 0.03 um |
| Metal2, least space beside a wide line | 0.40 um | 0.16 um |
| Metal3, least space beside a wide line | 0.40 um | 0.16 um |
| Metal4, least space beside a wide line | over 2.4 um | over 2.16 um |

No line passes 10 um in width on any layer, and the core has no Metal5 or TopMetal2.

## Extraction

Wiring capacitance of the main nets, from `signoff extract signoff/mbr_core.toml mbr_core`
(2026-12-25, capacitance only):

| Net | Wiring capacitance (fF) |
|---|---|
| VG | 130 |
| A | 77 |
| B | 66 |
| C | 121 |
| N1 | 46 |
| N2 | 46 |
| VREF | 20 |

N1 and N2 run inside the core to its edge, so the estimated wire loads of 15 fF on them
at the top level were removed. The loads on VG, VREF, VS and VBP stay until the top level is
drawn, because those nets run between blocks.

## Output stage

The output stage (mbr_out) is drawn by layout/mbr_out.py in the same way as the core, from
the kit's rppd, sg13_lv_nmos, sg13_lv_pmos, ptap1 and ntap1 PCells.
`python3 layout/mbr_out.py build/gds/mbr_out.gds` writes the GDS, and layout/mbr_out.png
is plotted from it as the core's is.

![mbr_out](../layout/mbr_out.png)

### Floorplan

The block is a column 30 um wide. From the bottom it holds the nMOS devices, one routing
channel, the pMOS devices in one n-well, and R3's array on top. Pins of the nMOS come up to
the channel on Metal4 and pins of the pMOS and the array come down on Metal2, so the
channel works as the core's does. The ports are labelled on Metal3 at the right end of
their tracks.

| Group | Contents | Notes |
|---|---|---|
| R3 array | 14 columns at a 2 um pitch: 2 dummies, R3's 9 units of 1 by 117 um, the 22.3 um piece, 2 dummies | the chain turns at the heads on Metal1, from VREF at the bottom of the first unit |
| nMOS | the four pull-downs, TG4's sink and the bias diode (0.15 by 20 um) as six rows under one gate spine; the four inverter nMOS in a row below | a substrate tie runs under the whole group |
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

DRC finds no error and LVS matches spice/mbr_out.spice. The block's area is 4629 um2.
`python3 tools/kit_rules.py build/gds/mbr_out.gds mbr_out` measures the two rules as on the
core: the farthest N+ point from a substrate tie is 7.3 um (margin 12.7 um), and the least
space beside a wide line is 0.38 um on Metal1, 0.40 um on Metal3 and over 2.4 um on Metal2
and Metal4.

### Extraction

Wiring capacitance of the ports, from `signoff extract signoff/mbr_out.toml mbr_out`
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
