# Review table

Each finding of the design review of the plan ("Design review of the plan", DR-1 to
DR-12) and each case of the second review of the plan (SR-1 to SR-3), with the test or run
that answers it and its state. "Bench" names a [[bench]] of signoff/madbulkref.toml; its
rows are the locked ones of the specification or the project's own. States: **met** (the
run shows it at the corners named), **open** (built, not met or not yet shown at every
corner; in signoff/pending), **not built**.

| Finding | What answers it | State |
|---|---|---|
| DR-1 PSRR: ground-referenced second stage | mbr_amp has a pMOS CS second stage with its source at VDD, driven from X, a node one pMOS VSG below VDD, with Cb + Rz from VG to X; bench psrr (row psrr, 40 dB at 10 kHz, 1.0 V, every corner): 25.2 to 35.5 dB in the whole run. The block bench printing the share x of supply ripple on VSG of M1 to M3 is not built. | open |
| DR-2 phase margin against bandwidth | bench loop: Middlebrook double injection at the amplifier's VG port, 0 and 10 pF, 1.0 and 1.32 V, every corner (row phase_margin): least 54.4 degrees where measured; 2 of 12 runs (ff_hot, 1.0 V) fail their operating point | open |
| DR-3 start-up sensed N1 | mbr_startup senses VREF; bench startup and slowramp (rows startup_fast, startup_slow) at both temperature ends; bench subench (start-up block: release_v, leak_na, peak_vsb_mv; rows startup_leak, startup_peak_vsb met at every corner); startup_slow met; startup_fast 42.3 us at ss_cold, 125 C | open |
| DR-4 transient figures passed a stuck or ringing reference | python/mbr/post.py prints a transient figure only where the last 20 us stay in 0.570 to 0.630 V with under 1 mV peak to peak; tests/test_measures.py feeds tests/cases/stuck_tran.txt and osc_tran.txt, which must give no figure | met (pytest) |
| DR-5 floating trim pin | mbr_out: weak pulls (TRIM4 up, TRIM0 to 3 down), long-L inverters; bench trim prints open_code with every pin held by its pull alone (row trim_open_pins) | met at tt (signoff sim trim); other corners in the whole run |
| DR-6 forward bias buys half | RSB sized for 0.24 V; the bulk-bias block bench printing the |Vth| shift at every corner is not built | open |
| DR-7 hot junction currents not in the netlist | the pnpMPA and ddnwpsub estimate beside the bulk-bias block at 125 C is not built | not built |
| DR-8 the tail fed RSB as well as the pair | the tail (in mbr_bulkbias) is 3/4 of M1 = I_pair + I/4; the amplifier block bench printing the pair's current is not built | open |
| DR-9 VBP misstated | VBP at tt in the design runs: 0.26 V; the block bench printing VBP and MSB's Vds at ff_hot is not built | open |
| DR-10 spread budget undercounted the mirrors | M1 to M3 at 300 um2 each, gm/I 9.5 /V at tt; bench vref, 50 fixed-seed samples (row vref_spread): 3.06% sigma/mean, against 1.667%; the block bench splitting it by source is not built | open |
| DR-11 R2/R1 wrong for npn13G2 | R1 = 2 units; R2 = 9.06 R1 left the core PTAT-heavy (108 ppm/C at code 0, tt), so R2 = 15 units + 15.5 Ru (8.05 R1); bench tc: 17.3 ppm/C at code 9 at ss_cold, no figure at tt and ff_hot yet (ngspice stops on one power-up) | open |
| DR-12 trim did not cover +6%; no CI time budget | bench trim prints R2 at codes 0, 16, 31 (rows trim_range_low, trim_range_high); .ci/run prints its time | open |
| SR-1 forward bias may pass 0.3 V (overshoot, spread, trim) | RSB lowered to 482 k for 0.24 V at tt (0.24 x 1.05 x 1.036 = 0.26 V for a 5% high part at code 0); the start-up block bench prints the peak of VS - VBP (row startup_peak_vsb, 300 mV): 219 to 266 mV over the corners | met on a 10 us ramp; 1 ms ramps cold not shown |
| SR-2 100 ohm switches make the 15 to 16 step over 0.4% | switch on-resistance scaled with its segment (tools/gen_trim.py), so every step is Ru - r; bench trim prints the largest step (row trim_step) | open: 0.41% at tt |
| SR-3 line bench checked settling only at 0.95 V | post.py line checks the last 20 us of every supply level; dvref_mv is max minus min of the levels from 1.0 to 1.32 V; the 0.95 V level gates only dev095_pct; tests/cases/line_osc132.txt (ringing at 1.32 V only) gives no dvref_mv | met (pytest) |
