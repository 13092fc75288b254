# Design failures met, with cause and fix

Each entry names the run that showed it. "Design run" means a plain ngspice deck in a
scratch folder on the schematic, at the corner named; "signoff sim" means
`signoff sim signoff/madbulkref.toml BENCH --corner tt` on the schematic.

1. **Wide single MOS fingers simulate wrong.** Design run, tt: a pMOS of 80 um in one
   finger carried less current (1.3 uA) than one of 10 um (2.3 uA) at the same bias, and an
   nMOS's current per um grew 2.3 times from 1 um to 40 um. Every first-cut ratio (mirror
   copies, the CS stage against its diode) was off by up to 60%, which upset the
   amplifier's balance. Cause: the kit's model card is not meant for such widths in one
   finger. Fix: every MOS wider than 5 um is drawn in 5 um fingers (ng = w/5), and ratioed
   devices are whole numbers of the same finger; currents then scale exactly with ng.

2. **The reference stayed off with the first start-up.** Design run, tt power-up: VG stayed
   at 1.18 V and VREF at 8 uV while the injector was on. Cause: with no current in the
   amplifier, its first-stage output X floated at about 0.6 V, so the CS stage was fully on
   and held VG at VDD against the injector. Fix: a long pMOS (0.15u/100u, gate at VSS) from
   X to the mirror diode E; at balance X = E, so it carries almost nothing working, and with
   no current it holds X near VDD and the CS stage off.

3. **The first sense threshold released in the resistor-only state.** Design run, tt: VREF
   settled at 0.22 V, N1 = N2 = 0.14 V, with the npn barely conducting, and the start-up had
   released. Cause: the sense nMOS (2u/2u) turned on at about 0.2 V. Fix: a weaker sense and
   a stronger pull-up as a stop-gap, then the start-up block designed against DR-3 (release
   near 0.42 V at every corner); see the start-up block's file.

4. **The loop measurement showed the amplifier with the wrong sign.** Design run, tt, loop
   broken at the amplifier's port with an inductor: the amplifier's gain came out negative
   (-1130) while the core's was the expected -0.31. Cause: the tail's gate was inside the
   amplifier on its own output VG, so the amplifier held a local common-mode loop (VG, tail,
   pair current, sinks, VG) that was regenerative on its own, and the break did not open it.
   Fix: the tail moved to mbr_bulkbias (which it feeds anyway: I_tail = I_pair + I/4), so the
   amplifier's VG port is only the CS output, and the loop bench breaks every path there.

5. **Negative phase margin: the loop gain flattened near the unity-gain frequency.** Design
   run, tt: phase -192 degrees at 107 kHz, then -225 degrees at 443 kHz with smaller nMOS.
   Cause: the same common-mode path, now around the whole loop: above the dominant pole the
   CS stage looks like a diode (through Cb), and the sinks' current, which followed the pair's
   common-mode current, fed back about half of VG's change with the wrong sign; the 1600 um2
   sinks on the diode nodes also put a pole near 33 kHz. Fix: the sinks' gates on SB, fed
   from D1 and D2 through two long nMOS resistors and held by a 2.4 pF MIM capacitor, so
   the sink follows the pair only below a few kHz; nMOS mirrors at L = 10 um. Result
   (design run, tt, 1.2 V, 10 pF, start-up left out): 56 dB at 10 Hz, 108 kHz, 72 degrees.

6. **Trim switches leak through their gates when hot.** Trim design runs, ff_hot: the largest
   code step was 6.4% of R2 with switches sized for 100 ohm, and R2 was not monotonic.
   Cause: the kit's thin oxide leaks about 1.3 nA/um2 at 125 C and 1.32 V, and an on switch
   sends that current into the R2 chain at N1; the gate area that is on changes with the
   code. Fix so far: switches 14 times smaller (the 16 Ru switch 2 um wide), which cuts the
   leakage and leaves the step larger than 0.4% at some corners; the step row stays open in
   signoff/pending.

7. **The temperature sweep of the tc bench found a wrong solution.** signoff sim tc, tt: the
   `.dc temp` sweep gave 1.11 V at -40 C. Cause: a DC sweep starts from its own operating
   point, and this self-biased loop has more than one. Fix: the curve is made of checked
   power-up transients, one a temperature.

8. **A trim reading at code 0 failed the code-16 window.** signoff sim tc, tt: VREF at code 0
   was 0.638 V, outside 0.570 to 0.630 V. Cause: the window is the code-16 range; a code moves
   Vref by up to 6%. Fix: the tc bench checks its power-ups against the window widened by the
   trim's range (0.535 to 0.671 V).

9. **The loop cycled after start-up at -40 C.** Start-up design runs, ss_cold and tt at
   -40 C, 1.0 V: VREF cycled between 0.35 and 0.54 V after release until ngspice stopped.
   Cause: the gates of the amplifier's SB filter resistors had been moved from VDD to E
   (to cut their gate leakage when hot), which made them far more resistive cold and SB
   far too slow. Fix: the gates back on VDD; signoff sim startup at ss_cold then gave
   17.8 us at -40 C.

10. **ngspice stopped on "timestep too small" at an npn13G2 when cold.** signoff run, every
   -40 C transient with a 0.2 us largest step. Cause: not found; the kit's note on HBT
   self-heating points that way, and selft=0 on the units did not cure it. Fix so far: a
   fixed largest step of 0.05 us, which cured the start-up bench at tt, -40 C; the line
   bench at -40 C, one tc power-up at tt and ff_hot, and the trim and loop benches' operating
   points at ff_hot still stop (listed in signoff/pending).

11. **The trim no longer reached zero TC; the core was PTAT-heavy.** signoff sim tc, tt,
   with R2 = 9.06 R1: the picker chose code 0 and the curve gave 108 ppm/C. Cause: DR-11's
   ratio takes VBE's slope at constant current; here the collector current rises with
   temperature, so VEB falls more slowly. Fix: R2 = 15 units + the trim (8.05 R1), R3 277 k;
   the whole run then gave 17.3 ppm/C at code 9 at ss_cold.

12. **The reference cycled after start-up at -40 C and 1.2 or 1.32 V.** signoff sim vref at
   tt, -40 C, 1.2 V, and design runs at tt, ff, sf, fs and ss at -40 C and 1.2 to 1.32 V:
   VREF swung between 0.42 and 0.55 V with a period of about 6 us, and the start-up
   re-engaged every cycle (sf at -40 C stopped on "timestep too small"). With the start-up
   replaced by a 2 uA pulse into VG the same loop settled at 0.600 V, so the loop itself was
   stable. Cause: the injector, an nMOS with Vgs = VDD, sank about 3 uA cold at 1.32 V and
   drove the loop current past its working point before VREF (lagging by R3 times 10 pF)
   reached the release point. The amplifier pushed VG up against it, and at release VG
   jumped by 50 to 90 mV, so the loop current fell into the resistor-only state, where the
   core gives the amplifier no signal. Fix: the injector's current set by a 600 k rppd in
   series with its switch, about VG/600 k at every corner. Design runs then settled once at
   all twelve supply, temperature and process points tried, and the project row
   vref_cold_high holds the case.

13. **The trim pull-downs loaded VREF with a code-dependent gate current.** signoff sim
   trimcode at ff_hot: the TRIM0 to TRIM3 pull-downs had their gates on VREF, and a pin at
   0 V drew about 2.6 nA more gate current from VREF than one at VDD, which moved VREF by
   about 0.7 mV a pin, more than half a trim step (the step from code 0 to 1 was only
   -0.31 mV). Fix: the pull-downs mirror one bias branch of long pMOS, so VREF drives only R3.

14. **The on switches' gate current depended on the code (VREF rose at each LSB step when
   hot).** Whole sign-off run at ff_hot and design runs of the trim block: an on switch
   passes its gate current into the R2 chain, and the gate area that was on changed with
   the code. Fix: two equal switches a bit, sources on the bit's lower node, one putting
   the segment in circuit and one bypassing it, so one of them is always on. The injected
   current then varies by 0.66 nA over the codes at ff_hot (8.8 nA in all), and signoff sim
   trimcode gives a VREF fall of 0.82 to 1.07 mV at every step there.

15. **A switch's on-resistance followed its source, which the lower segments lift.** signoff
   sim trim at ss_cold with the 16 Ru segment at the N1 end and binary switch widths: the
   largest step was 0.487% of R2. Fix: the 16 Ru segment at the top, and widths of 4, 10,
   10, 10 and 8 um for bits 0 to 4, so the switches whose sources move most are wide:
   0.395% there.

16. **A wide bypass switch leaked across the 16 Ru segment when hot.** Design run at ff_hot:
   a 20 um off switch leaked 0.12% of the segment's current and shrank the step from code
   15 to 16. Fix: 8 um for bit 4, which leaks 0.034%.

17. **The AC benches lost their operating point.** Whole sign-off run: the loop bench's op
   failed at ff_hot, 1.0 V and at tt, 125 C, 1.32 V, so phase_margin had holes. Nodesets on
   the nine named nodes still fell through to ngspice's transient fallback after a NaN in
   the npn's self-heating model. Fix: each AC bench first powers the reference up in the same
   deck, then holds VG at the power-up's final value through a 1e12 H inductor (a short at
   DC, open at 1 Hz and above) for the op, and prints only where the op's VREF is within
   1 mV of the power-up's and the hold carries under 5 nA. A value passed on with `$&` keeps
   six digits, which left the hold 0.5 uV off and carrying 0.28 nA, so it is passed as a
   coarse part plus a part in nV. signoff sim loop then gave a figure at all twelve points.

18. **A second-stage sink that followed the pair's current latched the loop.** Design run,
   ss_cold, with the sink's gate on the first stage's diode nodes: VG went to 0.13 V with
   6 uA in each side of the pair, and the pair in triode. At high current the degenerated
   diodes lifted the pair's drains until it left saturation, and the common-mode positive
   feedback through the tail (gate VG) held that state. Fix: the sink's gate on VS, which
   moves only about n VT for every e-fold of the pair's current.

19. **A folded-cascode first stage latched at high current.** Design run while powering up:
   the pair's current exceeded the folding sinks, whose bias node was slow, the folding nodes
   rose and the pair went into triode. The topology was dropped for cascoded copies of the
   diode loads.

20. **The off-state detector was too weak.** Design runs, tt: its node G sat at 0.37 to
   0.73 V while the loop ran, so the hold fed 0.14 to 1.9 uA into X and VREF oscillated
   between 0.696 and 0.734 V. Fix: a stronger loop-current copy (Mdc) and a longer
   pull-down (Mdp).

21. **A hold device on X cost 15 dB of loop gain when hot.** signoff sim loop at ff_hot:
   63.8 dB at 10 Hz, 1.32 V. Open-loop design runs showed X at 2.9 Mohm with the device and
   16.9 Mohm without it, from its leakage 46 mV below VDD. Fix: the hold acts on the diode
   node E through an inverter: 75.7 dB.

22. **The hold device on E moved VREF when hot.** Design run at ff, 125 C, 1.32 V: at
   l = 20u the device passed 2.3 nA into E and moved VREF by +1.6 mV. Fix: l = 60u, 0.93 nA.

23. **The loop sat in the resistor-only state for 60 us when hot.** Whole sign-off run,
   startup at ff_hot, 125 C, 1.0 V: 74 us from the end of the ramp, and 52 us at sf, 125 C
   in design runs. With the injector on, VG stayed near 0.73 V and crept down. Cause: with
   Q1 off the core gives the amplifier under 0.2 mV of signal, so the amplifier regulates
   N1 - N2 to its own offset and its CS stage carries whatever the injector sinks; a
   stronger injector only made it slower. Fix: the start-up nudges N1 up by a few mV while
   VREF is low, so the amplifier itself drives VG down: 26.8 us there, 32.6 us at ss, 125 C.

24. **The first nudge raised the peak forward bias cold at 1.32 V.** signoff sim subench
   at ss_cold and tt with vdd 1.32 V: 334 mV with the nudge from VDD, 292 mV with it from
   VG, against 300 mV, because it stayed on until release and moved the loop's target up.
   The design review of the change worked the same case by hand. Fix: the nudge has its own
   sense and stops at VREF of 0.26 to 0.44 V (design runs): 279 to 281 mV, and the row startup_peak_vsb now runs
   at both supply ends.

25. **The start-up block bench stopped on "timestep too small" at ss_cold, 1.32 V.** signoff
   sim subench, and the planted start-up fault at ss_cold, 1.0 V, which then counted as not
   caught. Cause: its largest step was 0.1 us, where the other transient benches use 0.05 us
   against the same npn stall. Fix: 0.05 us; the same case then runs through.

26. **Two Metal3 pads of one net left a notch in the channel.** signoff run
   signoff/mbr_core.toml, drc, on the first drawing of the core: four M3.b errors (space or
   notch under 0.21 um). Cause: the channel's tracks were 0.3 um wide under 0.4 um via pads,
   and two pins of one net 0.3 um apart left a 0.05 um step between their pads. Fix: the
   tracks are as wide as the pads; DRC then found nothing.

27. **The core-alone bench had no operating point at ff_hot.** signoff run
   signoff/mbr_core.toml, row core_dvbe_over_vt: the DC sweep's first point (0.5 uA) failed
   gmin and source stepping, and the transient fallback stalled for 9 minutes at an npn with
   a NaN in its self-heating. Cause: the sweep started where the mirrors are nearly off.
   Fix: the sweep runs down from 4 uA; the same deck then ran in 9 s and gave 2.167.

28. **The loop bench found no operating point on the extracted core at tt, 1.32 V.** Whole
   sign-off run, rows loop_gain and phase_margin: 2 of 12 runs gave no figure ("the operating
   point is not the power-up's state"). The log showed a NaN in the npn self-heating and
   failed gmin and source stepping. Cause: Magic's extraction keeps the 38 dummy npn13G2
   units with every terminal on VSS, and the kit's card gives a unit so tied a NaN. Fix: the
   project's own extraction (tools/own_extraction.py, `make extract`) drops devices with
   every terminal on one net, which carry nothing; the same run then gave 81.4 dB in 15 s.

29. **Every transient ran three times slower on the extracted core.** A vref power-up at tt
   took 30 s against 8.4 s on the schematic. Cause: Magic puts each rppd body on a net of its
   own, tied to ground by 1e15 ohm, which the solver handles badly (14 s with those nets
   grounded, 10.7 s without them). The kit's rppd card already carries the body's
   capacitance. Fix: the own extraction drops the floating bodies where it still keeps at
   least half of Magic's capacitance (core, amplifier, start-up); the output stage and the
   bulk bias, which are mostly resistor bodies, keep Magic's netlist.

30. **The first model missed the transistors by 29 mV.** signoff sim model at tt: the model
   sat 28 mV low and rose 4 mV over temperature where the transistors fell 1.3 mV. Causes:
   the supply detection's tanh left the output at 96% at 1.2 V, because von was taken from
   the power-up's late rise (1.17 V); and R3/R2 and R3/R1 were solved from the readings at
   codes 16 and 0, a 2 by 2 system whose only difference is 6% in one term. Fix: von is
   0.9 V with a narrower edge, and the ratios come from three temperatures at code 16;
   the model then agreed within 0.15 mV at tt and 0.21 mV at ss_cold.

31. **Output stage: pSD.b at the array's substrate tie.** signoff run
   signoff/mbr_out.toml, drc: the pSD of the rppd heads ended 0.08 um short of the tie's pSD,
   under the 0.31 um space. Fix: one pSD box fills the strip from the tie to the heads.

32. **Start-up: LU.a on the 40 um pMOS gates.** signoff run signoff/mbr_startup.toml, drc:
   with well ties only at their ends, the middle of MPM's and MPMB's P+ area was 20.4 um
   from a tie. Fix: a 1 um ntap above the middle of every gate longer than 15 um.

33. **Amplifier: the shared load rails shorted two drains.** signoff run
   signoff/mbr_amp.toml, lvs: 21 nets against 23. The two load stacks brought their drain
   stubs to the shared middle rails at the same heights. Fix: the right stack sits 1.5 um
   higher; each device keeps half its fingers in each stack.

34. **Amplifier: N1 and N2 saw unequal wiring capacitance.** signoff extract: N1 had 30 fF to
   VS against N2's 3 fF, and N2 75 fF to VBP against N1's 49 fF. Fix: a second VS rail
   outside N2, and N1 and N2 leave at the bottom edge; both then show 87 fF with the same
   split.

35. **Amplifier: the first block-alone gain bench printed 142 dB.** Its DC sweep of the input
   moved in steps of a few nanovolts, under the solver's resolution, and took 5.5 minutes.
   Fix: a DC feedback loop with a very slow pole holds VG at its working level and the gain
   is read by AC at 0.1 mHz, in 0.4 to 1.6 s.
