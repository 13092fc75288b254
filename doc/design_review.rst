Design review
=============

Each finding of the reviews is a row: the case that failed, how bad it was, what was
done about it, and the test or run that now covers it. DR-1 to DR-12 come from the review
of the first plan, SR-1 to SR-3 from the second review of that plan, RV-1 to RV-10 from the
review of the landed release-0.1 schematic, PR-1 to PR-7 from two reviews of the changed
plan (doc/plan_changes.md), held by reviewers who got only the specification and that plan,
RV-11 to RV-28 from the review of releases 0.2 and 0.3, and PR-8 to PR-14 from the review of
release 0.4's start-up plan (doc/plan_changes.md, section "Start-up on an internal sense"),
held the same way. RV-38 and PR4-5 come from the review of release 0.4's first landing and
from the plan review of releases 0.4.1, 0.6 and 0.7; only their run-time parts are answered
here, and the rest of that review belongs to releases 0.6 and 0.7. Rows marked open belong
to release 0.5 and stand in signoff/pending.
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
     - The forward bias buys about 36 mV of \|Vth|, not 70.
     - medium
     - Bias kept at about 0.24 V (under 0.30 V).
     - Bench bulkbias: \|Vth| shift 46 to 49 mV measured; row forward_bias (220 to 251 mV).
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
   * - RV-11
     - The picker under-trimmed at every corner: it drew B as a line in volts and used a
       typed-in eta, so the hot end sat 0.9 to 1.3 mV under the cold end (tt: code 15,
       14.75 ppm/C, where the model's table is least at code 17).
     - medium
     - B carried as VT (n0 + n1 (T - T0)); A's curvature (VG0 = 0.979 V, k = 3.31) fitted to
       the kit's cards by tools/kit_curvature.py; the trim step as VREF sees it (0.388%).
       The listed eta test passes: the card's xis of 2.30 is not the curvature of VEB in the
       core's bias, which the kit's own curve gives.
     - tests/test_picker.py (a core typed in from the model's tt parameters, picked within
       0.5 ppm/C at nine spreads of R1); row model_tc_excess; row tc_trimmed, tt 14.75 to
       7.13, ss_cold 11.69 to 7.83, ff_hot 12.94 to 9.58 ppm/C (signoff sim tc).
   * - RV-12
     - The code that computes model_agreement has no test.
     - medium
     - Open: release 0.5 completes the model.
     - None yet; listed in signoff/pending.
   * - RV-13
     - The model's start-up counts the output pole twice and holds one point.
     - medium
     - Open: release 0.5 completes the model.
     - None yet; listed in signoff/pending.
   * - RV-14
     - The model's line term comes from a 1.2 to 1.32 V step only.
     - medium
     - Open: release 0.5 completes the model.
     - None yet; listed in signoff/pending.
   * - RV-15
     - The start-up sensed VREF, which lags the loop current by R3 times the bus: the forward
       bias overshot to 325 and 312 mV at two cold crossings at 1.32 V and to 338 mV at ff,
       bcs, -40 C, 1.32 V, code 0, 1 us ramp.
     - high
     - The start-up senses its own copy of the loop current (MSC, the W/L of M1, into 300 k
       of rppd); VREF drives no start-up gate.
     - Rows startup_peak_vsb_codes (codes 0, 16, 31, 1 and 10 us ramps, both supply ends),
       startup_time_codes, dip_settle and dip_peak_vsb; 292.6 mV worst, ss_cold code=0 tramp=10u vdd=1.32
   * - RV-16
     - The trim's steps had 1.8% of a step to spare under 0.4%, and the 15 to 16 carry
       swapped 31 pieces.
     - high
     - Bits 1 to 4 pick a tap of a string of 30 pieces of 2.5 by 17.95 um through a tree of
       switches, bit 0 a pair at the top: no step changes more than three pieces.
     - Row trim_step_mismatch on the extracted core, 50 samples at tt: 0.3998 % worst, tt sample 7; rows
       trim_step, trim_monotonic, trim_range_low and trim_range_high at every corner.
   * - RV-17
     - The loop's figure could not see a wrong sign or a second crossing, and the gain
       margin was 7.3 to 8.4 dB.
     - medium
     - The loop bench writes the loop gain, refuses a phase more than 45 deg from 0 at 1 Hz,
       takes the least margin over every 0 dB crossing and the gain margin at every -180 deg
       crossing; the sink's gate filtered from VS (the cause, doc/failures.md item 41).
     - tests/test_loop_figures.py; rows gain_margin (13.4 to 14.2 dB) and phase_margin (68.0 to 69.0 deg) at
       the twelve points.
   * - RV-18
     - TRIM4 switched about \|Vthp| under VDD: a high 0.25 V under the rail read as 0 when
       hot, 17.25 mV of VREF at ff_hot, code 16 (bench trimlevels on the release-0.3
       extraction).
     - high
     - The same CMOS inverter on all five pins behind their pulls; the output stage redrawn.
     - Row trim_pin_levels (0.026 mV worst, ff_hot, code 16); row trim_open_pins.
   * - RV-19
     - VREF is a 280 k node: a load current moves it 0.28 mV/nA.
     - medium
     - Open: release 0.5 adds the load bench and the datasheet's limit.
     - None yet; listed in signoff/pending.
   * - RV-20
     - The macro is not drawn whole.
     - high
     - Open: release 0.5 draws the top level.
     - None yet; listed in signoff/pending.
   * - RV-21
     - The pair's n-well on VBP to the substrate was simulated nowhere.
     - medium
     - The kit's ddnwpsub from VBP to VSS, with the drawn well's area and edge, in the
       netlists that join the blocks; make extract checks it against the GDS.
     - tests/test_well_diode.py; rows forward_bias, startup_peak_vsb and
       bulk_well_current_hot rerun with it.
   * - RV-22
     - The blocks take 0.095 mm2, a quarter of it empty.
     - medium
     - Open: release 0.5 fits the blocks to one macro.
     - None yet; listed in signoff/pending.
   * - RV-23
     - The datasheet's table is from an earlier run and lacks noise, model and load figures.
     - low
     - Open: release 0.5 regenerates it from the whole macro's run.
     - None yet; listed in signoff/pending.
   * - RV-24
     - doc/failures.md and doc/layout.md describe circuits that are gone.
     - low
     - Open: release 0.5 brings them to the macro as it stands.
     - None yet; listed in signoff/pending.
   * - RV-25
     - Output noise is high for a column-ADC reference and no figure is kept.
     - medium
     - Open: release 0.5 adds the noise bench and its rows.
     - None yet; listed in signoff/pending.
   * - RV-26
     - `make sim` on a fresh clone stopped at its first bench: the extracted blocks were
       not built.
     - medium
     - The sim target builds and extracts the blocks and runs tt without mismatch samples.
     - .ci/run runs `make sim` from its clean clone before the tests.
   * - RV-27
     - A binary file made `python3 -m mbr.picker` print a traceback.
     - low
     - A file that is not text fails with a one-line message and exit 2.
     - tests/test_picker.py (300 random bytes, and a NUL in a line).
   * - RV-28
     - PSRR 39.87 dB at 1.0 V, ff MOS with bcs passives and a wcs npn, -40 C.
     - high
     - The crossing ff_bcs_wcsnpn_cold_low added; the sink gate filter adds 0.2 to 5 dB.
       The 50 dB aim is not reached at ff_hot and ss_cold: the rejection there is flat to
       1 kHz and an ideal amplifier in place of mbr_amp does no better (39.6 against 39.2 dB
       in design runs at the crossing), because node A sits at 0.716 V cold and leaves M1 and
       M2 0.28 V against M3's 0.40 V. That is the core's headroom, left for a later release.
     - Row psrr (43.72 to 48.59 dB at the three corners); make crossings, doc/crossings.md (40.03 dB at the new crossing).
   * - PR-8
     - After release the CS stage sheds the injector's current within about 0.15 us, the
       loop current dips 13 to 42%, and the fast sense could see it under the 15%
       hysteresis and re-engage (worked by the reviewer at ss and sf, -40 C, code 31).
     - high
     - None needed: no run re-engaged. The release comparator was doubled in W/L so that it
       releases earlier, at about 70 to 80% of the working current.
     - Rows startup_time_codes and vref_cold_high at every corner, the start-up rows at the
       crossings at codes 0, 16 and 31 (make crossings): each power-up settles once.
   * - PR-9
     - The nudge's sense on SU, an nMOS threshold, trips at 0.12 to 0.15 V of SU at ff,
       125 C, inside the resistor-only state, where the hold once took 74 us.
     - high
     - The nudge's length set by runs (5 um); no hold was seen.
     - Rows startup_fast and startup_time_codes at 125 C (start-up time at most 28.3 us); the crossing
       ss_wcs_hot_low.
   * - PR-10
     - The release trip spreads from 0.33 to 0.54 V over corners; at ss with bcs passives,
       -40 C, code 31 it sits 4 to 9% under the working SU, and the code moves SU as it
       moved VREF.
     - medium
     - None needed where runs release at every code; the trip stays an nMOS threshold.
     - Row startup_time_codes (codes 0 and 31) at the corners and at the crossing
       ss_bcs_cold_low (make crossings).
   * - PR-11
     - With VG at VDD the hot leakage of the sense nMOS (0.5 to 2.9 nA) can outweigh the
       loop-current copy, so the zero-current state may read as running on a slow ramp.
     - medium
     - None needed: the 1 ms ramp starts at every corner at 125 C.
     - Row startup_slow at -40 and 125 C.
   * - PR-12
     - A dip to 0.5 V does not stop the loop when hot, and its return could drive the
       forward bias to 0.45 to 0.58 V (estimate, with VG near 0 during the dip).
     - medium
     - None needed: the runs show the bias held.
     - Rows dip_peak_vsb and dip_settle at the three corners (settled within 13.6 us, peak 287.0 mV).
   * - PR-13
     - The forward bias at code 0 is 0.248 V working, 0.261 V at +3 sigma, leaving 13% for
       the start-up's overshoot under a 280 mV budget.
     - medium
     - None: RSB is unchanged; the peak is a measured row at every code.
     - Row startup_peak_vsb_codes (292.6 mV worst, ss_cold code=0 tramp=10u vdd=1.32).
   * - PR-14
     - MSC adds about 1.3 pF of gate to VG, about 1.3 deg of phase margin.
     - low
     - MSC drawn at a third of M1's gate area (8u/6u).
     - Rows phase_margin and gain_margin rerun with it.
   * - RV-38
     - ``make sim`` ran its seven benches one after another for about 23 minutes on a
       fresh clone, and .ci/run took 4563 s on 8 cores, with about 18,000 s of simulation
       in the rows: over CI's 120 minutes on two cores. The figures in the documents that
       trail the runs are release 0.7's part of this finding.
     - high
     - ``make sim`` runs its benches in one parallel ``signoff sim``; tc and model run
       their power-ups in parallel by count; transients end when their window has passed,
       and those of settled levels step at up to 1 us (doc/plan_changes.md, section "Bench
       run times").
     - The clean-clone .ci/run on 8 and on 2 cores named in the README, section "Time"
       (``make sim`` 151 and 328 s, the whole run 1813 and 4940 s); the before and after
       table of doc/plan_changes.md.
   * - PR4-5
     - Parallel runs shorten CI only on 8 cores; on two the floor is the whole simulation
       time over two, about 150 minutes for the 18,000 s measured.
     - high
     - The simulation time cut with nothing dropped (same section); the two-core run
       measured with ``taskset -c 0,1 bash .ci/run``.
     - The two-core run in the README, section "Time": 4940 s, with 7,384 s of simulation
       in the rows.
   * - ST-1
     - At ss_cold 6 of 24 mismatch samples stuck after a 1 ms ramp, and restarts after a
       short power-down took over 60 us.
     - high
     - A constant 28 nA nudge into N1, and a stronger input nudge.
     - Rows slowramp_mismatch and cycle_settle.
