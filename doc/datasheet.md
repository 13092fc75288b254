# madbulkref datasheet

madbulkref is a bandgap voltage reference hard macro for IHP SG13G2. It gives 0.600 V on
VREF for a 10 pF bus from a 1.0 to 1.32 V rail, over -40 to 125 C, and is built only from
the kit's sg13_lv_nmos, sg13_lv_pmos, npn13G2, rppd and cap_cmim. The core is a
current-mode (Banba) bandgap. Q1 and Q2 are 8 and 64 unit npn13G2 with R1 and split R2
resistors, and M3 copies the loop current into R3. A two-stage pMOS-input amplifier senses
the divided nodes N1 and N2, which sit at 0.13 to 0.25 V, so it works at a 1.0 V supply
without low-threshold devices. The pair's source-well junctions are forward biased by 0.22
to 0.25 V from the MSB/RSB bulk-bias generator, which lowers the pair's threshold. A
start-up pulls VG low and nudges the amplifier's input until a copy of the loop current
shows the loop running, and then lets go. A 5-bit trim on R2A1 and R2B1
sets the temperature coefficient. The macro has no logic and no clock.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | analog rail, 1.0 to 1.32 V |
| VSS | ground | ground and substrate |
| VREF | output | 0.600 V at code 16, output resistance R3 |
| TRIM0 to TRIM4 | input | static trim code, TRIM0 the least significant bit |

An open trim pin reads as code 16, since TRIM0 to TRIM3 are pulled to VSS and TRIM4 to
VDD. A pin driven against its pull draws at most 73 nA at the three sign-off corners, and
more at 1.32 V when cold.

## Operating conditions

| Quantity | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| VDD | 1.0 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Capacitance on VREF | 0 | 10 | 10 | pF |
| DC load on VREF | | none | | |
| TRIM pin levels | VSS | | VDD | |

VREF is a current into R3 (277 k at tt, 254 k at ff_hot and 302 k at ss_cold, from the
output stage's own bench in "Layout of the core", section "Output stage"), so any DC load
on it moves VREF. It is meant for the high-impedance reference input of the column ADCs.
The trim code is set once at test and held static.

## Electrical characteristics

Each figure is measured at the three corners: tt (tt, 1.2 V, 27 C), ss_cold (ss MOS with
wcs passives, 1.0 V, -40 C) and ff_hot (ff MOS with bcs passives, 1.32 V, 125 C). A row
that names other supplies or temperatures runs them at each corner. Least and greatest are
over every corner and point of the row. Typical is tt, and where tt has several points it
is the worst of them. The 3 sigma column is over 50 fixed-seed mismatch samples at tt, 1.2
V, 27 C. The runs R1 to R6 are listed below the table.

"Extracted" means that the run simulated mbr_core, mbr_startup, mbr_bulkbias and mbr_out
from their layouts' extractions. mbr_amp was drawn after these runs, so in every one of
them the amplifier is its schematic, and signoff printed the figures as "on the
schematic". The whole sign-off run with every block extracted, the amplifier too, is the
table in the README.

| Parameter | Conditions | Least | Typical | Greatest | 3 sigma | Unit | Run | View |
|---|---|---|---|---|---|---|---|---|
| VREF, untrimmed | code 16, each corner's supply and temperature | 0.5958 | 0.6007 | 0.6033 | 0.0239 | V | R1, R2 | extracted |
| Supply current | code 16, settled | 15.28 | 16.15 | 18.71 | 0.52 | uA | R1, R2 | extracted |
| Box TC after trim | 1.2 V, -40 to 125 C, picked code | 11.7 | 14.8 | 14.8 | | ppm/C | R2 | extracted |
| Picked trim code | readings at 27 and 125 C, 1.2 V | 12 | 15 | 19 | | | R2 | extracted |
| VREF change from 1.0 to 1.32 V | -40 and 125 C | 0.33 | 1.03 | 1.16 | | mV | R2 | extracted |
| VREF at 0.95 V against 1.2 V | -40 and 125 C | 0.10 | 0.23 | 0.24 | | % | R2 | extracted |
| PSRR at 10 kHz | 1.0 V, 10 pF | 40.3 | 44.9 | 44.9 | | dB | R2 | extracted |
| Loop phase margin | 0 and 10 pF, 1.0 and 1.32 V | 67.9 | 69.4 | 69.5 | | deg | R2 | extracted |
| Loop gain at 10 Hz | 0 and 10 pF, 1.0 and 1.32 V | 74.4 | 81.1 | 83.3 | | dB | R2 | extracted |
| Loop unity-gain frequency | 0 and 10 pF, 1.0 and 1.32 V | 94.7 | 121.4 | 140.8 | | kHz | R2 | extracted |
| Start-up, 1% settling after a 10 us ramp | 1.0 V, -40 and 125 C | 12.0 | 22.1 | 26.2 | | us | R7 | extracted |
| Restart, 1% settling after VDD is off for 5 to 20 us and ramps back in 10 us | 1.0 V, -40 and 125 C | 10.3 | 22.0 | 28.4 | | us | R7 | extracted |
| VREF 200 us after a 1 ms ramp | 1.0 V, -40 and 125 C | 0.5954 | 0.5989 | 0.6036 | | V | R7 | extracted |
| VREF 200 us after a 1 ms ramp, over mismatch | ss_cold, -40 C, 24 samples | 0.5940 | | 0.6114 | | V | R7 | extracted |
| R2 at code 0 against its centre | corner's supply and temperature | -6.10 | -6.09 | -6.06 | | % | R2 | schematic |
| R2 at code 31 against its centre | corner's supply and temperature | 6.06 | 6.09 | 6.10 | | % | R2 | schematic |
| Largest R2 step between adjacent codes | all 31 steps | 0.393 | 0.393 | 0.395 | | % | R2 | schematic |
| VREF at code 0 against code 16 | corner's supply and temperature | 2.85 | 3.83 | 4.48 | | % | R2 | extracted |
| VREF at code 31 against code 16 | corner's supply and temperature | -3.67 | -3.23 | -2.44 | | % | R2 | extracted |
| VREF fall between adjacent codes | all 31 steps | 0.77 | 1.20 | 1.78 | | mV | R2 | extracted |
| Trim pin pull current | pin driven against its pull | 36.5 | 60.5 | 73.4 | | nA | R2 | extracted |
| Forward bias VS - VBP at 125 C | each corner's supply | 220.0 | 229.2 | 233.6 | | mV | R3 | extracted |
| Pair's well current into VBP at 125 C | each corner's supply | 20.0 | 21.0 | 21.0 | | nA | R3 | extracted |
| Vertical pnp substrate current at 125 C | each corner's supply, estimate | 0.27 | 0.31 | 0.31 | | nA | R3 | estimate |
| Model against transistors, worst VREF difference | 1.2 V, -40 to 125 C, picked code | 0.13 | 0.15 | 0.21 | | mV | R2 | model |

The 3 sigma of VREF is 3.99% of its mean, against the specification's 5%, which is stated
at tt. R6 drew the same 50 seeds at the other corners too, and gave 3.62% at ss_cold and
4.76% at ff_hot. PSRR has the least margin of the binding rows, 40.3 dB at ff_hot against
40 dB. The trim moves R2 by 6% either way but VREF by only 2.4 to 4.5%, because R2 scales
the VEB share of the core's current and not the VT ln 8 share. The trim is there to null
the temperature coefficient, and the tc bench picks its code from readings at 27 and 125
C. The R2 rows come from the trim bench, whose trim segments are the schematic's. The
model row compares the Verilog-A model, fitted from block runs at the same corner, with
the extracted transistors.

| Run | Command (2026-12-25, from commit 8405bca with the bulk-current bench added) |
|---|---|
| R1 | `signoff sim signoff/madbulkref.toml vref --corner tt` (50 mismatch samples, and -40 C at 1.2 and 1.32 V) |
| R2 | `signoff sim signoff/madbulkref.toml vref line psrr loop startup slowramp trim trimcode model tc --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/runs` |
| R3 | `signoff sim signoff/madbulkref.toml bulkcurrent --corner tt,ss_cold,ff_hot --out build/datasheet/bulkcurrent` (125 C at each corner) |
| R4 | `signoff run signoff/CELL.toml --only lvs` for each drawn block |
| R5 | `signoff sim signoff/madbulkref.toml bulkbias --corner ff_hot` |
| R6 | `signoff sim signoff/madbulkref.toml vref tc startup psrr loop --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/runs`, then `python3 python/datasheet_plots.py`, which reads those runs and runs our own AC and supply decks on their netlists |
| R7 | `signoff run signoff/madbulkref.toml` on commit 287f6b0 (2026-12-26), with every block extracted, the amplifier too |

The next whole `signoff run signoff/madbulkref.toml` writes the same figures to its
spec/table.md and spec/values.csv, with the amplifier's offset over 50 samples, which was
not run for this sheet.

## Bulk forward-bias current at 125 C

The forward-biased pair passes a junction current from its sources into its wells, and
that current flows into VBP. The p+ source, the n-well on VBP and the p-substrate also
form a vertical pnp, whose collector current goes to the substrate. The bulkcurrent bench
(benches/blocks/bulkcurrent.sp) powers the whole reference up at 125 C and reads the
pair's whole well current through a 0 V source between the amplifier's VBP port and the
bulk-bias block. At ss_cold the corner's ss MOS, wcs passives and 1.0 V are kept and only
the temperature is 125 C.

The kit's sg13_lv_pmos is a four-terminal PSP model. Its JUNCAP2 part models the source-
and drain-well junctions, so the well current above is the model's own. It has no
substrate terminal, so it models neither the vertical pnp nor the well-substrate diode.
The pnp is therefore estimated beside the circuit with the kit's pnpMPA card, a drawn
vertical pnp with its own measured parameters. Its emitter is the area and perimeter of
the two pair sources as the wrapper draws them at ng=8 (2 x 9.1 um2, 2 x 53.6 um), and its
collector junction a well of 8 by 172 um. Followers of VS and VBP drive it, so it loads
nothing. A second copy with no forward bias gives the card's own collector leakage, which
is taken off.

| Figure at 125 C (R3) | tt, 1.2 V | ss, wcs, 1.0 V | ff, bcs, 1.32 V |
|---|---|---|---|
| VS - VBP (mV) | 229.2 | 233.6 | 220.0 |
| VBP (V) | 0.191 | 0.230 | 0.158 |
| pair's drains against the well (mV, forward) | 22.7 | 8.0 | 34.5 |
| pair's well current into VBP (nA) | 21.0 | 20.6 | 20.0 |
| pnp emitter current, estimate (nA) | 0.45 | 0.49 | 0.37 |
| pnp substrate current from the forward bias, estimate (nA) | 0.31 | 0.30 | 0.27 |
| pnp collector leakage with no forward bias (nA) | 25.6 | 22.4 | 28.8 |

The well current is 20 to 21 nA at each corner, about 4% of MSB's current, so it takes 8
to 10 mV off the forward bias through RSB. It leaves the pair's channel current alone,
since MSB sinks the same current from VBP whether it comes through RSB or through the
wells. The drains are only 8 to 35 mV above the well, so nearly all of it is the source
junctions'. The stretch row bulk_well_current_hot holds it under 50 nA at 125 C.

The pnpMPA card puts the substrate current that the forward bias adds at 0.27 to 0.31 nA.
The PSP junction current is 40 to 55 times the pnpMPA emitter's at the same bias, because
most of it is recombination in the depletion layer. A design run of one pair device at ff,
125 C, with its channel off needed 148 mV more forward bias for each decade of that
current between 0.20 and 0.30 V, where an ideal junction needs 79 mV. Recombination
injects no holes into the well, so it sends nothing to the substrate. As an upper bound,
if the whole 20 nA were injected holes, the card's ratio of collector to emitter current
(0.62 to 0.71) would send 12 to 14 nA to the substrate. Either way the pnp takes under 1%
of the pair's current, and the well stays 0.158 V or more above the substrate.

The pnpMPA card also gives its collector junction 22 to 29 nA of reverse leakage with no
forward bias at all. That is the well-substrate junction of any n-well this size at 125 C.
The kit's ddnwpsub diode card gives the same junction 2.1 nA at ff_hot (R5), so the two
cards differ by a factor of 14 there. The PSP model leaves this current out. It flows from
VBP into the substrate beside MSB, so RSB carries it too, and the forward bias in silicon
would be 1 to 12 mV higher than simulated.

## Area

signoff's LVS check prints CELL.area_um2 for each drawn block (R4, and `signoff run
signoff/mbr_amp.toml` for the amplifier). The top level is not drawn, so the blocks' sum
leaves out the wiring between them.

| Block | Area (um2) |
|---|---|
| mbr_core | 43,917 |
| mbr_bulkbias | 8,076 |
| mbr_startup | 5,041 |
| mbr_out | 4,629 |
| mbr_amp | 33,815 |
| the five blocks together | 95,478 |

![mbr_core](../layout/mbr_core.png)

![mbr_bulkbias](../layout/mbr_bulkbias.png)

![mbr_startup](../layout/mbr_startup.png)

![mbr_amp](../layout/mbr_amp.png)

![mbr_out](../layout/mbr_out.png)

![mbr_out](../layout/mbr_out.png)

## Plots

`make datasheet` runs the benches that the plots need (vref with 50 samples at tt, and
tc, startup, psrr and loop at the three corners) and then python/datasheet_plots.py, which
writes doc/plots/*.png. It takes about half an hour with two simulations at a time. The
plots here came from R6, with the drawn blocks extracted and the amplifier as its
schematic.

![VREF against temperature](plots/vref_temperature.png)

VREF from -40 to 125 C at the code that the tc bench picked at each corner, at 1.2 V. Each
point is a checked power-up.

![VREF against VDD](plots/vref_supply.png)

VREF against VDD at code 16, with the supply falling from 1.32 to 0.8 V in 400 us after a
power-up. The grey band is the operating range. Below about 0.9 V VREF rises when cold and
falls when hot. The legend gives the least supply down to which VREF stays within 1% of
its 1.2 V value.

![PSRR against frequency](plots/psrr.png)

Supply rejection from the source to VREF at 1.0 V with 10 pF, from the psrr bench's
checked operating point with its sweep widened to 10 Hz to 10 MHz. The rejection is least,
31 to 34 dB, near 100 kHz, where the loop gain runs out, and rises again above 1 MHz as
the 10 pF shunts VREF.

![Loop gain and phase](plots/loop.png)

Loop gain broken at VG at 1.0 V with 10 pF, from the loop bench's deck. The legend gives
the unity-gain frequency and the phase margin.

![Start-up](plots/startup.png)

Start-up after a 10 us ramp to 1.0 V at -40 and 125 C. When hot, VREF rises more slowly
through its first 0.3 V and settles 10 to 13 us later than when cold.

![Spread of VREF](plots/spread.png)

VREF over 50 fixed-seed mismatch samples before trim at tt. Half of the variance comes
from the npn units' area errors ("Spread of VREF by source").

## Not run

The amplifier's offset over mismatch, the crossings and the whole sign-off run were not
run for this sheet. Its runs had the amplifier as its schematic, so no figure here has the
whole macro extracted; the README's table from the whole sign-off run has.
