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
     VSS  R2A2  VSS   R2B2      start-up: senses VREF, pulls VG low until VREF is up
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
mbr_out, and the top spice/madbulkref.spice with estimated wire loads. Benches are plain
ngspice decks in benches/ (block benches in benches/blocks/); the tc bench is
python/tc_bench.py with the trim picker python/mbr/picker.py; transient figures are
measured by python/mbr/post.py.

## Results

RESULTS_TABLE

## Commands

The project needs `signoff` (the sign-off command on this machine), ngspice 45, the IHP
SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest, and make. Only a last
line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that
failed is listed in signoff/pending.

Simulate the whole reference at typical and print its figures (one bench after another at
the tt corner, on the schematic):

    make sim

Pass the tests (the project's pytest tests, then `signoff run` on each configuration in
signoff/, whole, then the pending list); this is what .ci/run runs:

    make test

## Time

CI_TIME
