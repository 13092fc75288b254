# madbulkref

madbulkref is a sub-1 V current-mode bandgap voltage reference hard macro for IHP SG13G2:
0.600 V on VREF into a 10 pF bus, from a 1.0 to 1.32 V rail, over -40 to 125 C, built only
from the kit's LV MOS (sg13_lv_nmos, sg13_lv_pmos), npn13G2, rppd and cap_cmim. It follows
the Banba current-mode core. Its error amplifier has a pMOS input pair that senses the
divided nodes N1 and N2 of split R2 resistors. The pair's source-well junctions are forward
biased by (I/4) RSB, from the MSB/RSB bulk-bias generator, so the pair works at 1.0 V
without low-threshold devices. The design follows "A Sub-1-V 15-ppm/C CMOS Bandgap Voltage
Reference" (International Journal for Scientific Research & Development, vol. 2, issue 8,
2014), sections II and II.A.

```
 VDD ─┬─────────┬──────────────┬───────────┬──────────────────────────────┐
      M1        M2             M3          tail (mbr_bulkbias)            pMOS CS (mbr_amp)
 VG ──┴─────────┴──────────────┴───────────┴──────────────◄── Cb+Rz ◄─────┤ X
      A         B             VREF ─┬─ R3 ─ VSS     ┌── VS ── RSB ── VBP (pair well)
   Q1 8u  R2A1*  R1   R2B1*    10 pF┴         N1 ─► pair ─ nMOS diodes ─► mirrors ─► X
      │   N1     Q2 64u  N2                   N2 ─►       MSB sinks I/4 from VBP
     VSS  R2A2  VSS   R2B2      start-up: senses a copy of I on its own RSU, pulls VG low (and N1 up)
 mbr_core: M1-M3, Q1:Q2 = 8:64 unit npn13G2, R1, R2 halves, trim segments (*) and switches
 mbr_out: R3, TRIM[4:0] pulls and inverters -> TG[4:0]
```

| Pin | Function |
|---|---|
| VDD | 1.0 to 1.32 V analog rail |
| VSS | ground and substrate |
| VREF | 0.600 V for a 10 pF bus, output resistance about R3 (300 k) |
| TRIM0..TRIM4 | static trim code, TRIM0 the LSB; 16 is untrimmed; an open pin reads code 16 |

Blocks, one subcircuit a file in spice/: mbr_core, mbr_amp, mbr_bulkbias, mbr_startup,
mbr_out, and the top spice/madbulkref.spice with estimated wire loads between the blocks.
Each block is drawn by a klayout.db script in layout/ (doc/layout.md), and every bench
simulates the drawn blocks' extraction. Benches are plain ngspice decks in benches/ (block
benches in benches/blocks/). The tc bench is python/tc_bench.py with the trim picker
python/mbr/picker.py, which also runs on a tester's readings (`python3 -m mbr.picker
readings.csv`, from python/). The AC benches (loop, psrr, supply share) run through
python/ac_bench.py, which powers the reference up and takes its operating point from that
state. Transient figures are measured by python/mbr/post.py. The Verilog-A model is
model/madbulkref.va, with its bench python/model_bench.py (doc/model.md). The design's
changes since its first plan are in doc/plan_changes.md, the review table in
doc/design_review.rst and the design failures met in doc/failures.md.

![mbr_core](layout/mbr_core.png)

## Results

From `signoff run signoff/madbulkref.toml` in .ci/run on a clean clone of commit d7b8c01
(2026-12-25), copied from its spec/table.md. Every figure is on the extracted blocks: the
benches simulate the layouts of all five blocks (mbr_core, mbr_amp and mbr_startup on the
project's own extraction, mbr_bulkbias and mbr_out on Magic's, doc/layout.md), with
estimated wire loads between the blocks, since the top level is not drawn. The model rows
are the Verilog-A model's figures against, or beside, those transistors. The corners are tt
(1.2 V, 27 C), ss_cold (ss, wcs, 1.0 V, -40 C) and ff_hot (ff, bcs, 1.32 V, 125 C), with
the supplies and temperatures that each row adds. The verdict was SIGNOFF PASS: every row
was met, and both planted circuit faults were caught. signoff/pending lists what stands
open outside the sign-off corners (two forward-bias misses at crossings of process and
temperature) and the picker's eta test.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref, typical corner, 1.2 V, 27 C, code 16 | at least 0.594, at most 0.606 | 0.60069 | V | tt | 0.60069 | 0.60069 | met |
| Vref at each corner's supply and temperature, code 16 | at least 0.57, at most 0.63 | 0.59587 | V | ff_hot | 0.59587 | 0.60331 | met |
| Vref spread before trim, 27 C, 1.2 V, over mismatch: sigma/mean, 5% at 3 sigma | at most 0.016667 | 0.01253 |  | tt, sigma/mean of 50 samples | 0.01253 | 0.01253 | met |
| Supply current, typical corner, 1.2 V, 27 C | at most 40 | 16.154 | uA | tt | 16.154 | 16.154 | met |
| Box TC after trim, 1.2 V, -40 to 125 C | at most 50 | 14.762 | ppm/C | tt vdd=1.2 | 11.7 | 14.762 | met |
| Box TC after trim, 1.2 V, -40 to 125 C (stretch) | at most 25 | 14.762 | ppm/C | tt vdd=1.2 | 11.7 | 14.762 | met (stretch) |
| Vref change from 1.0 to 1.32 V | at most 3 | 1.1635 | mV | ss_cold temp=125 | 0.33475 | 1.1635 | met |
| Vref at 0.95 V against its 1.2 V value (stretch) | at most 1 | 0.24317 | % | ss_cold temp=125 | 0.099369 | 0.24317 | met (stretch) |
| PSRR at 10 kHz, 1.0 V, 10 pF load | at least 40 | 42.366 | dB | ff_hot vdd=1.0 | 42.366 | 50.452 | met |
| Loop phase margin, 0 and 10 pF on VREF, both supply ends | at least 50 | 67.206 | deg | ss_cold cload=10p vdd=1.32 | 67.206 | 68.812 | met |
| Time from the end of a 10 us ramp to 1.0 V until Vref stays within 1% of its final value | at most 40 | 30.547 | us | ss_cold temp=125 vdd=1.0 | 12.14 | 30.547 | met |
| Vref 200 us after the end of a 1 ms ramp to 1.0 V (never stuck) | at least 0.57, at most 0.63 | 0.59519 | V | ff_hot temp=125 vdd=1.0 | 0.59519 | 0.60347 | met |
| Model against transistors: worst \|Vref difference\| from -40 to 125 C, 1.2 V | at most 1.5 | 0.2127 | mV | ss_cold vdd=1.2 | 0.13011 | 0.2127 | met |
| Vref settled after a power-up to 1.2 and 1.32 V at -40 C, code 16 (the reference once cycled there) | at least 0.57, at most 0.63 | 0.60304 | V | ss_cold temp=-40 vdd=1.2 | 0.5983 | 0.60304 | met |
| Trim: the largest step of R2 between adjacent codes (the specification: steps under 0.4%) | at most 0.4 | 0.39529 | % | ss_cold | 0.39333 | 0.39529 | met |
| Trim: the smallest step of R2 between adjacent codes is positive | at least 0 | 0.36017 | % | ss_cold | 0.36017 | 0.3899 | met |
| Trim: R2 at code 0 against its centre (the specification: the trim covers -6%) | at most -6 | -6.0604 | % | ss_cold | -6.1022 | -6.0604 | met |
| Trim: R2 at code 31 against its centre (the specification: the trim covers +6%) | at least 6 | 6.0615 | % | ss_cold | 6.0615 | 6.1048 | met |
| Trim: the code read with every TRIM pin open | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met |
| Trim: the least VREF fall between adjacent codes on the whole reference (VREF falls at every code step; nominal 1.2 mV) | at least 0.1 | 0.7624 | mV | ff_hot | 0.7624 | 1.2947 | met |
| Start-up: its current into VG after release, 1.0 V (architecture, section Budgets: at most 1 nA at ff_hot) | at most 1 | 0.022374 | nA | ff_hot vdd=1.0 | 0.0024732 | 0.022374 | met |
| Start-up: its current into N1 after release, 1.0 V (0.1 nA into N1 moves VREF by about 0.2 mV) | at most 0.1 | 0.01194 | nA | ff_hot vdd=1.0 | 4.5889e-06 | 0.01194 | met |
| Bulk bias: peak forward bias VS - VBP during a 10 us power-up to 1.0 and 1.32 V (the specification: at or below 0.3 V) | at most 300 | 286.85 | mV | ss_cold vdd=1.32 | 219.9 | 286.85 | met |
| Loop gain at 10 Hz, broken at VG, from the power-up's state, 0 and 10 pF on VREF, both supply ends | at least 70 | 74.694 | dB | ff_hot cload=0 vdd=1.0 | 74.694 | 83.309 | met |
| Share of the supply ripple on VSG of M1 to M3 (VDD - VG against VDD), 10 kHz, 1.0 V, from the power-up's state | at most 2 | 0.2722 | % | ss_cold vdd=1.0 | 0.13713 | 0.2722 | met |
| Core: the R2/R1 that zeroes VREF's slope from -40 to 125 C lies within the trim's reach (8.05 R1 at the centre, plus and minus 6.05%) | at least 7.563, at most 8.537 | 7.7913 |  | ss_cold | 7.7913 | 7.9587 | met |
| Bulk bias: forward bias VS - VBP of the pair's wells after a power-up | at most 300 | 249.85 | mV | ss_cold | 219.98 | 249.85 | met |
| Bulk bias: VBP, the pair's well, above the substrate after a power-up | at least 0 | 0.15812 | V | ff_hot | 0.15812 | 0.39376 | met |
| Amplifier: input offset N1 - N2 at the settled operating point of the whole reference, sigma over mismatch (budget of the spread: 0.3 mV) | at most 0.3 | 0.22018 | mV | tt, sigma of 50 samples | 0.22018 | 0.22018 | met |
| Model: VREF at 27 C, code 16, 1.2 V, with its parameters from the block runs at the corner (the typical row's window) | at least 0.594, at most 0.606 | 0.60422 | V | ss_cold vdd=1.2 | 0.59822 | 0.60422 | met |
| Model: box TC from -40 to 125 C at the picker's code, 1.2 V | at most 50 | 17.083 | ppm/C | tt vdd=1.2 | 12.998 | 17.083 | met |
| Bulk bias: the pair's well current into VBP at 125 C (a tenth of MSB's 0.5 uA takes a tenth of the forward bias) | at most 50 | 21.121 | nA | tt temp=125 | 20.133 | 21.121 | met (stretch) |

The drawn blocks' own configurations (signoff/mbr_*.toml) ended in SIGNOFF PASS in the same
run: the kit's DRC deck finds no error, LVS matches, one row on each block alone is met,
and the core's planted layout fault is caught. The datasheet (doc/datasheet.md) gives the
blocks' areas and the main curves.

## Commands

The project needs `signoff` (the sign-off command on this machine, which runs KLayout, Magic
and netgen for the layouts), ngspice 45, OpenVAF (`openvaf`), the IHP SG13G2 kit under
$PDK_ROOT, Python 3 with numpy, scipy, pytest and the klayout module, and make. Only a last
line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that
failed is listed in signoff/pending.

Simulate the whole reference at typical and print its figures. The target draws and
extracts the blocks first, then runs one locked bench after another at the tt corner
without mismatch samples (a few minutes on a fresh clone):

    make sim

Pass the tests: the project's pytest tests, the model compiled, the layouts drawn and
extracted (with the pair's well diode checked against the drawn well), LU.b and the
wide-metal spacing measured on each layout, then `signoff run` on each configuration in
signoff/ and the pending list. .ci/run runs `make sim` and then this:

    make test

Longer records, outside CI: `make crossings` (doc/crossings.md), `make spread-split`
(doc/spread.md), `make model-sweeps` (doc/model_sweeps.md), `make layout-plots` (the PNG
files in layout/). Generators whose output is committed: `make kit-curvature` (the picker's
VG0 and curvature from the kit, python/mbr/kit_curvature.py), `make well-diode` (the
well diode's area and edge in the netlists that join the blocks) and tools/gen_trim.py
(the core's trim subcircuit).

## Time

.ci/run took 1089 s on 8 cores (2026-12-25, this machine), of which the whole `signoff run`
of the reference took 631 s for its rows (with 50 mismatch samples each for the spread and
offset rows) and 315 s for its two planted faults; .ci/run prints its own time at its end.
Each transient uses a fixed largest step of 0.05 us, but the trim-code bench uses 0.1 us,
which gave the same steps at ff_hot in 0.6 of the time.
