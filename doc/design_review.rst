Design review
=============

Each finding of the reviews is a row: the case that failed, how bad it was, what was
done about it, and the test or run that now covers it. DR-1 to DR-12 come from the review
of the first plan, SR-1 to SR-3 from the second review of that plan, RV-1 to RV-10 from the
review of the landed release-0.1 schematic, PR-1 to PR-7 from two reviews of the changed
plan (doc/plan_changes.md), held by reviewers who got only the specification and that plan,
RV-11 to RV-28 from the review of releases 0.2 and 0.3, and PR-8 to PR-14 from the review of
release 0.4's start-up plan (doc/plan_changes.md, section "Start-up on an internal sense"),
held the same way. Rows marked open belong to release 0.5 and stand in signoff/pending.
Severity is high where a binding row failed at a corner, medium where a margin was under
20% or a row was at risk, and low otherwise.

Unless a row says otherwise, figures of DR-1 to PR-7 are from ``signoff run
signoff/madbulkref.toml`` on 2026-12-25, on the schematic at tt, ss_cold and ff_hot, and
figures of RV-11 to PR-14 from the whole run of release 0.4 on the extracted blocks named in
the README; every row named is met there.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A ground-referenced second stage put about 90% of the supply ripple on VSG of M1 to
       M3: 5 to 15 dB of PSRR at 10 kHz.
     - high
     - pMOS CS second stage at VDD with Cb and Rz, fed from a VDD-referenced load.
     - Rows psrr (41.1 to 47.4 dB) and supply_share (0.14 to 0.27% of the ripple on VSG).
   * - DR-2
     - 30 dB of loop gain at 10 kHz needed 316 kHz of unity gain, where the N1/N2 pole, the
       VG pole and the zero left 25 to 45 degrees.
     - high
     - Unity gain at 95 to 143 kHz, Rz against the zero, 3.5 uA CS stage.
     - Row phase_margin: 68.9 to 70.3 degrees at all twelve points; row loop_gain.
   * - DR-3
     - Sensing N1 could not tell working from stuck.
     - high
     - The start-up senses VREF.
     - Rows startup_fast (12.1 to 32.4 us), startup_slow, vref_cold_high.
   * - DR-4
     - Settling against "the final value" passed a stuck or ringing reference.
     - high
     - A transient figure only where the last 20 us stay in 0.570 to 0.630 V under 1 mV
       peak to peak.
     - tests/test_measures.py and tests/test_ac_bench.py: stuck and ringing traces give no
       figure (pytest).
   * - DR-5
     - An open trim pin gave crowbar current and a half-on switch.
     - medium
     - Weak pulls, TRIM4 up and TRIM0 to 3 down, mirrored from one bias branch.
     - Row trim_open_pins: code 16 at every corner.
   * - DR-6
     - The forward bias buys about 36 mV of |Vth|, not 70.
     - medium
     - Bias kept at about 0.24 V (under 0.30 V).
     - Bench bulkbias: |Vth| shift 46 to 49 mV measured; row forward_bias (220 to 251 mV).
   * - DR-7
     - Hot junction currents were not in the netlist; the injector could overdrive the bias.
     - medium
     - A pnpMPA and a ddnwpsub beside the block in the bench, as an estimate; a
       resistor-limited injector.
     - Bench bulkbias at ff_hot (pair into VBP 16 to 17 nA, pnp emitter 0.3 nA, well
       2.1 nA, estimates); row startup_peak_vsb (at most 281 mV, both supply ends).
   * - DR-8
     - A 2 uA tail with a 2 uA MSB left the pair no current.
     - high
     - Tail 5/4 of M1 (2.5 uA), MSB I/4.
     - Bench amp: pair current 1.08 uA a side at tt, 0.99 at ss_cold, 1.19 at ff_hot.
   * - DR-9
     - VBP was misstated; MSB may leave saturation at ff_hot.
     - low
     - Figures corrected; losing bias when hot is harmless.
     - Row vbp_positive (0.158 V least, ff_hot); bench bulkbias prints MSB's Vds (0.13 V at
       ff_hot).
   * - DR-10
     - The spread budget undercounted the mirrors.
     - high
     - M1 to M3 at 300 um2; amplifier loads degenerated and 400 um2.
     - Row vref_spread: 1.31% sigma/mean over 50 samples; row amp_offset 0.237 mV sigma.
   * - DR-11
     - R2/R1 = 10 was wrong for npn13G2.
     - high
     - R2 = 8.05 R1 at the trim's centre (Q1's current rises with temperature).
     - Row core_zero_tc_ratio: 7.79 to 7.96, inside the trim's 7.56 to 8.54; row
       tc_trimmed: 11.7 to 14.8 ppm/C.
   * - DR-12
     - The trim did not reach +6%; no CI time budget.
     - medium
     - Ru = 0.39% about the centre; .ci/run prints its time.
     - Rows trim_range_low (-6.06% least), trim_range_high (+6.06% least), trim_step.
   * - SR-1
     - The forward bias could pass 0.3 V with spread, trim and start-up overshoot.
     - medium
     - RSB for 0.24 V; start-up current limited.
     - Row startup_peak_vsb at 1.0 and 1.32 V.
   * - SR-2
     - 100 ohm switches made the 15 to 16 step over 0.4%.
     - medium
     - A switch pair a bit, one always on, so every step is Ru.
     - Row trim_step: 0.393 to 0.395%.
   * - SR-3
     - The line bench checked settling only at 0.95 V.
     - medium
     - Every supply level's last 20 us is checked.
     - tests/test_measures.py (tests/cases/line_osc132.txt gives no figure).
   * - RV-1
     - The reference cycled at -40 C, 1.2 and 1.32 V (0.39 to 0.54 V, 6 us period).
     - high
     - Resistor-limited injector (doc/failures.md, item 12).
     - Row vref_cold_high (0.598 to 0.603 V); design runs at sixteen process, supply and
       temperature points settle once.
   * - RV-2
     - "Timestep too small" at an npn13G2 in 3 of 210 power-ups.
     - medium
     - chgtol=1e-16 in the sign-off options; 0.05 us largest step in every transient.
     - The whole run: no abort in 50 mismatch power-ups or any bench.
   * - RV-3
     - The spread was the amplifier's offset, about 1.2 mV sigma.
     - high
     - 400 um2 degenerated loads, cascoded copies.
     - Row amp_offset (0.237 mV sigma, 50 samples); the split of the vref bench by source
       (doc/spread.md, ``make spread-split``): the amplifier gives 3.83 mV of VREF's 8.16 mV
       sigma, the npn units 5.71 mV.
   * - RV-4
     - Gate current of MOS resistors gated at VDD moved VREF 15 mV at 125 C.
     - high
     - No gate at VDD over a high-impedance node in the amplifier; trim pulls mirrored.
     - Row line_reg: 0.34 to 1.16 mV.
   * - RV-5
     - Loop gain 55 dB at 10 Hz.
     - high
     - Degenerated, cascoded first stage; second-stage sink on VS.
     - Row loop_gain (at least 70 dB, set from the line budget): 74.4 to 83.3 dB.
   * - RV-6
     - The loop bench lost its operating point at ff_hot, 1.0 V and tt, 125 C, 1.32 V.
     - medium
     - Every AC bench powers up first and takes nodesets on every node from that state
       (python/ac_bench.py).
     - Rows phase_margin, loop_gain, psrr, supply_share have figures at every point.
   * - RV-7
     - PSRR 25 to 35 dB; no bench of x.
     - high
     - More loop gain at 10 kHz; bench supply_share.
     - Rows psrr and supply_share.
   * - RV-8
     - Start-up took 42 us at ss, 125 C, 1.0 V.
     - high
     - The amplifier's slow SB node went; the start-up's nudge on N1 (item 23).
     - Row startup_fast: 32.4 us worst (ss_cold, 125 C).
   * - RV-9
     - VREF rose at each LSB step at ff_hot.
     - high
     - A switch pair a bit, one always on; pulls not gated at VREF.
     - Row trim_vref_monotonic: VREF falls 0.91 to 1.42 mV at every step.
   * - RV-10
     - Files opened with paragraphs and pointed at reviews and the specification.
     - low
     - A style pass over spice/, benches/ and python/.
     - Read, not tested.
   * - PR-1
     - Trim switches with sources at 0.40 to 0.49 V would turn off at ss, -40 C, 1.0 V and
       move VREF 26 mV (worked by the reviewer on an assumed core).
     - high
     - None needed: in the core the switches sit at the N1 end, 0.22 to 0.31 V at -40 C, and
       their on-resistance sums to 1.7 kohm at ss_cold.
     - Rows line_reg (1.16 mV worst) and trim_step at ss_cold.
   * - PR-2
     - Injector current 1.5 to 2.5 uA over the rppd corners, not 1.7 to 2.2.
     - low
     - Figures restated; the cold 1.32 V case run.
     - Row vref_cold_high; design runs at ff, -40 C, 1.32 V settle once.
   * - PR-3
     - The cascodes' drain match is 108 mV apart between sf and fs at -40 C.
     - low
     - Claim restated; the copies stay saturated.
     - Design runs at sf and fs, -40 and 125 C: VREF 0.5976 to 0.6005 V.
   * - PR-4
     - The tail budget gave 1.0 uA a side, not 1.1.
     - low
     - Measured figures stated instead.
     - Bench amp (1.08 uA at tt); bench bulkbias (244 mV at tt).
   * - PR-5
     - The first nudge ran 65 to 230 nA at 1.32 V until release and raised the loop's target.
     - medium
     - The nudge has its own sense and stops at VREF of 0.26 to 0.44 V, before the injector's release at 0.53 to 0.57 V (item 24).
     - Row startup_peak_vsb at both supply ends (281 mV worst, tt 1.32 V).
   * - PR-6
     - The release point (0.41 V at ff, -40 C) sits close to the cold resistor-only state
       (0.34 to 0.36 V, on an assumed core).
     - medium
     - None: no run has released in that state.
     - Row vref_cold_high; the crossing ff_bcs_cold_high (ff, bcs passives, -40 C, 1.32 V,
       doc/crossings.md) settles once at 0.5983 V. Its start-up bench misses
       startup_peak_vsb there (310 mV), listed in signoff/pending.
   * - PR-7
     - Near the working point at 1.32 V the injector carries 1.2 to 1.8 uA, not under 1 uA.
     - low
     - Figure restated; the CS stage carries it until release.
     - Rows startup_fast and vref_cold_high.
