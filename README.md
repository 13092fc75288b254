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

From `signoff run signoff/madbulkref.toml` on commit 287f6b0 (2026-12-26, 6 cores), copied
from its spec/table.md. Every figure is on the extracted blocks: the
benches simulate the layouts of all five blocks (mbr_core, mbr_amp and mbr_startup on the
project's own extraction, mbr_bulkbias and mbr_out on Magic's, doc/layout.md), with the
pair's well diode and estimated wire loads between the blocks, since the top level is not
drawn. The model rows are the Verilog-A model's figures against, or beside, those
transistors. The corners are tt (1.2 V, 27 C), ss_cold (ss, wcs, 1.0 V, -40 C) and ff_hot
(ff, bcs, 1.32 V, 125 C), with the supplies and temperatures that each row adds. The verdict
was SIGNOFF OPEN: 38 of 39 rows were met and both planted circuit faults were caught; the
row model_tc_excess, the picked code's box TC against the model's best code, missed at tt
and ss_cold and stands in signoff/pending with the fast, cold PSRR crossing and the parts of
release 0.5 not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref, typical corner, 1.2 V, 27 C, code 16 | at least 0.594, at most 0.606 | 0.6008 | V | tt | 0.6008 | 0.6008 | met |
| Vref at each corner's supply and temperature, code 16 | at least 0.57, at most 0.63 | 0.59503 | V | ff_hot | 0.59503 | 0.60348 | met |
| Vref spread before trim, 27 C, 1.2 V, over mismatch: sigma/mean, 5% at 3 sigma | at most 0.016667 | 0.011115 |  | tt, sigma/mean of 50 samples | 0.011115 | 0.011115 | met |
| Supply current, typical corner, 1.2 V, 27 C | at most 40 | 18.448 | uA | tt | 18.448 | 18.448 | met |
| Box TC after trim, 1.2 V, -40 to 125 C | at most 50 | 9.3624 | ppm/C | ff_hot vdd=1.2 | 8.1267 | 9.3624 | met |
| Box TC after trim, 1.2 V, -40 to 125 C (stretch) | at most 25 | 9.3624 | ppm/C | ff_hot vdd=1.2 | 8.1267 | 9.3624 | met (stretch) |
| Vref change from 1.0 to 1.32 V | at most 3 | 1.0693 | mV | ss_cold temp=125 | 0.3865 | 1.0693 | met |
| Vref at 0.95 V against its 1.2 V value (stretch) | at most 1 | 0.23669 | % | ff_hot temp=-40 | 0.10352 | 0.23669 | met (stretch) |
| PSRR at 10 kHz, 1.0 V, 10 pF load | at least 40 | 43.842 | dB | ff_hot vdd=1.0 | 43.842 | 49.183 | met |
| Loop phase margin, 0 and 10 pF on VREF, both supply ends | at least 50 | 67.944 | deg | ss_cold cload=10p vdd=1.32 | 67.944 | 69.007 | met |
| Time from the end of a 10 us ramp to 1.0 V until Vref stays within 1% of its final value | at most 40 | 26.244 | us | ss_cold temp=125 vdd=1.0 | 11.953 | 26.244 | met |
| Vref 200 us after the end of a 1 ms ramp to 1.0 V (never stuck) | at least 0.57, at most 0.63 | 0.59544 | V | ff_hot temp=125 vdd=1.0 | 0.59544 | 0.60356 | met |
| Model against transistors: worst \|Vref difference\| from -40 to 125 C, 1.2 V | at most 1.5 | 0.23531 | mV | ss_cold vdd=1.2 | 0.12093 | 0.23531 | met |
| Vref settled after a power-up to 1.2 and 1.32 V at -40 C, code 16 (the reference once cycled there) | at least 0.57, at most 0.63 | 0.60318 | V | ss_cold temp=-40 vdd=1.2 | 0.59835 | 0.60318 | met |
| Trim: the largest step of R2 between adjacent codes (the specification: steps under 0.4%) | at most 0.4 | 0.39616 | % | ff_hot | 0.39083 | 0.39616 | met |
| Trim: the smallest step of R2 between adjacent codes is positive | at least 0 | 0.38923 | % | ss_cold | 0.38923 | 0.39239 | met |
| Trim: R2 at code 0 against its centre (the specification: the trim covers -6%) | at most -6 | -6.045 | % | ss_cold | -6.1079 | -6.045 | met |
| Trim: R2 at code 31 against its centre (the specification: the trim covers +6%) | at least 6 | 6.0527 | % | ss_cold | 6.0527 | 6.1172 | met |
| Trim: the code read with every TRIM pin open | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met |
| Trim: the least VREF fall between adjacent codes on the whole reference (VREF falls at every code step; nominal 1.2 mV) | at least 0.1 | 0.88451 | mV | ff_hot | 0.88451 | 1.4031 | met |
| Start-up: its current into VG after release, 1.0 V (architecture, section Budgets: at most 1 nA at ff_hot) | at most 1 | 0.21024 | nA | ff_hot code=16 tramp=10u vdd=1.0 | 0.027728 | 0.21024 | met |
| Start-up: its current into N1 after release, 1.0 V (0.1 nA into N1 moves VREF by about 0.2 mV) | at most 0.1 | 0.023869 | nA | ff_hot code=16 tramp=10u vdd=1.0 | 8.7601e-06 | 0.023869 | met |
| Bulk bias: peak forward bias VS - VBP during a 10 us power-up to 1.0 and 1.32 V (the specification: at or below 0.3 V) | at most 300 | 285.66 | mV | ss_cold code=16 tramp=10u vdd=1.32 | 220.45 | 285.66 | met |
| Loop gain at 10 Hz, broken at VG, from the power-up's state, 0 and 10 pF on VREF, both supply ends | at least 70 | 74.999 | dB | ff_hot cload=0 vdd=1.0 | 74.999 | 84.292 | met |
| Share of the supply ripple on VSG of M1 to M3 (VDD - VG against VDD), 10 kHz, 1.0 V, from the power-up's state | at most 2 | 0.28183 | % | ss_cold vdd=1.0 | 0.19353 | 0.28183 | met |
| Core: the R2/R1 that zeroes VREF's slope from -40 to 125 C lies within the trim's reach (8.05 R1 at the centre, plus and minus 6.05%) | at least 7.563, at most 8.537 | 7.7912 |  | ss_cold | 7.7912 | 7.9584 | met |
| Bulk bias: forward bias VS - VBP of the pair's wells after a power-up | at most 300 | 249.91 | mV | ss_cold | 220.45 | 249.91 | met |
| Bulk bias: VBP, the pair's well, above the substrate after a power-up | at least 0 | 0.15845 | V | ff_hot | 0.15845 | 0.39377 | met |
| Amplifier: input offset N1 - N2 at the settled operating point of the whole reference, sigma over mismatch (budget of the spread: 0.3 mV) | at most 0.3 | 0.22678 | mV | tt, sigma of 50 samples | 0.22678 | 0.22678 | met |
| Model: VREF at 27 C, code 16, 1.2 V, with its parameters from the block runs at the corner (the typical row's window) | at least 0.594, at most 0.606 | 0.60432 | V | ss_cold vdd=1.2 | 0.59827 | 0.60432 | met |
| Model: box TC at the picker's code less the least over all 32 codes, -40 to 125 C, 1.2 V | at most 1 | 3.3997 | ppm/C | ss_cold vdd=1.2 | 0 | 3.3997 | missed |
| Model: box TC from -40 to 125 C at the picker's code, 1.2 V | at most 50 | 11.551 | ppm/C | ss_cold vdd=1.2 | 8.8307 | 11.551 | met |
| Bulk bias: the pair's well current into VBP at 125 C (a tenth of MSB's 0.5 uA takes a tenth of the forward bias) | at most 50 | 21.325 | nA | tt temp=125 | 20.254 | 21.325 | met (stretch) |
| Trim pins: VREF with the pins driven 0.25 V inside the rails against the rails, codes 15 and 16 (every pin changes between them) | at most 0.1 | 0.0002 | mV | ff_hot code=16 | 0 | 0.0002 | met |
| Loop gain margin at the least of its -180 deg crossings, broken at VG, 0 and 10 pF on VREF, both supply ends | at least 10 | 13.356 | dB | ff_hot cload=0 vdd=1.0 | 13.356 | 14.159 | met |
| Trim: the largest step of R2 between adjacent codes, either half, read through the drawn core, over mismatch (the specification: steps under 0.4%) | at most 0.4 | 0.39976 | % | tt sample 7 | 0.39348 | 0.39976 | met |
| Start-up: peak forward bias VS - VBP during a 1 and a 10 us power-up to 1.0 and 1.32 V at codes 0, 16 and 31 (the specification: at or below 0.3 V) | at most 300 | 292.27 | mV | ss_cold code=0 tramp=10u vdd=1.32 | 214.98 | 292.27 | met |
| Start-up: time from the end of a 10 us ramp to 1.0 V until VREF stays within 1% of its final value, codes 0 and 31, -40 and 125 C | at most 40 | 26.829 | us | ss_cold code=31 temp=125 vdd=1.0 | 11.923 | 26.829 | met |
| Supply dip from 1.32 to 0.5 V for 20 us: time from the supply's return until VREF stays within 1% of its level before the dip | at most 40 | 13.576 | us | ss_cold vdd=1.32 | 5.1705 | 13.576 | met |
| Supply dip from 1.32 to 0.5 V for 20 us: peak forward bias VS - VBP over the power-up, the dip and the return | at most 300 | 285.66 | mV | ss_cold vdd=1.32 | 245.12 | 285.66 | met |
| Vref 200 us after the end of a 1 ms ramp to 1.0 V at the slow corner, -40 C, every one of 24 mismatch samples (never stuck) | at least 0.57, at most 0.63 | 0.61144 | V | ss_cold temp=-40 vdd=1.0 sample 8 | 0.59396 | 0.61144 | met |
| Start-up after a power-down: VDD from 1.0 V to 0 in 1 us, off for 5, 10 and 20 us, a 10 us ramp back; time from the end of the ramp until VREF stays within 1% of its level before | at most 40 | 28.421 | us | ss_cold temp=125 toff=20u vdd=1.0 | 10.3 | 28.421 | met |

The drawn blocks' own configurations (signoff/mbr_*.toml) ended in SIGNOFF PASS in the same
run: the kit's DRC deck finds no error, LVS matches, one row on each block alone is met,
and the core's planted layout fault is caught. The datasheet (doc/datasheet.md) is still
release 0.3's.

## Commands

The project needs `signoff` (the sign-off command on this machine, which runs KLayout, Magic
and netgen for the layouts), ngspice 45, OpenVAF (`openvaf`), the IHP SG13G2 kit under
$PDK_ROOT, Python 3 with numpy, scipy, pytest and the klayout module, and make. Only a last
line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that
failed is listed in signoff/pending.

Simulate the whole reference at typical and print its figures. The target draws and
extracts the blocks first, then runs the locked benches of the transistors at the tt corner
without mismatch samples, as many runs at once as the machine has cores, and prints one
table of their figures. On a fresh clone it took 151 s on 8 cores and 328 s on 2 (the runs
of section "Time"):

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

.ci/run on a clean clone with an empty HOME, on this machine on 2026-12-26, once on its 8
cores and once on two (`taskset -c 0,1 bash .ci/run`). Each printed its own times. Both
runs gave the same figures.

| Part | 8 cores, c93c74b | 2 cores, 36950c9 |
|---|---|---|
| `make sim` | 151 s | 328 s |
| `make test` | 1659 s | 4610 s |
| of which `signoff run signoff/madbulkref.toml` | 1416 s | 4334 s |
| of which its rows | 1204 s | 3722 s |
| of which its two planted faults | 211 s | 611 s |
| of which signoff/mbr_amp, mbr_bulkbias, mbr_core, mbr_out, mbr_startup | 10, 9, 17, 8, 9 s | 19, 14, 29, 14, 17 s |
| .ci/run in all | 1813 s | 4940 s |

The two commits differ in documents only. A second 8-core run, of 23e3746 (a comment more),
took 1768 s in all, 137 s for `make sim` and 1402 s for the reference's run.

Before release 0.4.1 (commit 7139a3f), .ci/run took 4563 s on 8 cores in a clean clone,
about 45 minutes of it shared with other runs. `make sim` ran its benches one after another
for about 23 minutes, and the rows spent about 18,000 s of simulation.

Time a bench spent, summed over its runs (a run's first to last file time in its run
folder), before (7139a3f, the clean-clone run above) and in the two runs of this release.
tc and model run their power-ups in parallel inside each run, so their figure is the wall
time of their three runs, which understates their simulation time. Runs took longer on 8
cores than on two, trimcode's too, which did not change: on 8 cores tc and model each start
up to eight power-ups beside signoff's own eight runs, so the runs share the cores.

| Bench | Runs | 7139a3f, 8 cores | 8 cores | 2 cores |
|---|---|---|---|---|
| subench | 48 (54 before) | 1,720 s | 2,031 s | 1,572 s |
| vref | 59 | 3,250 s | 1,383 s | 896 s |
| trimcode | 3 | 480 s | 939 s | 706 s |
| amp | 50 | 1,320 s | 829 s | 696 s |
| model | 3 | 2,070 s | 563 s | 836 s |
| tc | 3 | 3,130 s | 555 s | 682 s |
| line | 6 | 970 s | 502 s | 199 s |
| slowramp | 6 | 2,420 s | 394 s | 173 s |
| trimlevels | 6 | 600 s | 384 s | 355 s |
| startup | 6 | 510 s | 381 s | 230 s |
| trimcore | 50 | under 250 s | 357 s | 308 s |
| loop | 12 | 640 s | 326 s | 229 s |
| core, psrr, dip, bulkbias, trim, bulkcurrent, share | 21 | each under 250 s | 762 s | 503 s |
| all | | about 18,000 s | 9,406 s | 7,384 s |

Transients whose figures are settled levels use a largest step of 1 us; those that read a
peak or a time (startup, subench, dip) keep 0.05 us, and trimcode 0.1 us
(doc/plan_changes.md, section "Bench run times").

In the whole run of commit 287f6b0 on 6 cores (`taskset -c 2-7`, 1620 s in all, while a
two-core CI run shared the machine), slowramp's 30 runs, 24 of them the mismatch samples
of the start-up row added after release 0.4.1, took 875 s against 394 s for its 6 runs on
8 cores before, and the added powercycle bench's 18 runs took 963 s. The slow ramp steps at up to 1 us with trtol 1, which stops
ngspice from stepping over the start-up's release edge (doc/failures.md, item 59).
