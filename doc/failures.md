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

## Release 0.4

36. **TRIM4 read a high from another domain as 0 when hot.** Bench trimlevels (signoff sim
   trimlevels --corner ff_hot, release-0.3 extraction): with every pin driven 0.25 V inside
   the rails, VREF sat 17.25 mV above its value with the pins at the rails at code 16, and
   0.0009 mV at code 15. Cause: TRIM4 drove a small pMOS against a mirrored sink, which
   switched about |Vthp| under VDD. Fix: the same CMOS inverter on every pin; 0.026 mV worst
   after.

37. **Output stage: M1.b notch at the VSS bar.** signoff run signoff/mbr_out.toml, drc, after
   the fifth inverter moved the pins of the long rows: a 10 nm gap between the VSS pin's pad
   and the bar above it, left of the substrate tie's Metal1. Fix: the bar starts at the pad's
   lower edge.

38. **The kit's well diode is not a device that signoff reads in a listed cell.** signoff sim
   bulkbias with XDwell_VBP added to the amplifier's extraction: "ddnwpsub is not defined".
   Fix: the diode sits in the netlists that join the blocks (the top, the loop and
   bulk-current benches), and make extract checks its area and edge against the GDS.

39. **A temperature sweep of the npn scattered by 50 uV a step.** tools/kit_curvature.py's
   first table of VEB, dc temp from -40 to 125 C in 1 C steps: the step-to-step change of VEB
   scattered by about 50 uV, far over the curvature between steps. One operating point a
   temperature instead failed at an npn ("timestep too small", 9 minutes). Fix: the picker
   takes VG0 and k of a least-squares Tsividis fit over the 166 points, which agrees with the
   model bench's fit on the extracted blocks at tt within 0.5 mV and 0.01.

40. **The picker missed the best code on half the cores of its own test.** tests/test_picker.py,
   a core typed in from the model's tt parameters with R1 spread from -6 to +6%: with a trim
   step of 0.390% a code, 6 of 13 cores were picked one code off, up to 3.6 ppm/C above the
   best. Cause: VREF sees a step of 0.387% to 0.388%, not the resistor chain's 0.394%.
   Fix: the step as the model bench fits it at tt; every core then picked its best code.

41. **Gain margin 7.3 to 8.4 dB.** Loop bench with its new figures, release-0.3 amplifier, all
   twelve points. Cause: the sink's gate sat on VS, which carries a copy of VG through the
   tail, so the sink fed VG back onto itself past Cb. Fix: a filter of 180 k and a 455 um2
   nMOS capacitor on the sink's gate, Cb 66 um and Rz 45 k: 12.5 to 13.0 dB.

42. **No psrr or share figure at ss_wcs_hot_low.** signoff sim sweeps/crossings.toml psrr: the
   operating point from the nodesets diverged (a NaN in an rppd's self-heating) and ngspice
   fell back to a state with no supply, which the bench's own VREF check refused. Small
   netlist changes flipped it either way. Fix: rshunt of 1e13 ohm in the AC decks only;
   tt moved under 0.001 dB.

43. **A filter capacitor to VG slowed the hot start-up.** Design run of the sink gate filter
   with its capacitor (2.5 pF cmim) to VG: gain margin 14.6 to 15.9 dB, but startup_fast went
   to 63.7 us at ss_cold, 125 C (extracted). Fix: the capacitor to VSS.

44. **The amplifier's filter raised the forward-bias peak with the old start-up.** signoff sim
   subench, ss_cold, 1.32 V: 309.5 mV against 292.4 mV. While the injector was on, the sink's
   gate lagged VS, VG bounced and VBP lagged the faster current. Fix: the start-up that senses
   its own copy of the loop current; 287 mV after.

45. **The start-up's sense copy leaked into VG when hot.** Design run of the plan's MSC
   (10u/15u): startup_leak went from 0.022 to 0.58 nA at ff_hot, from MSC's gate current. Fix:
   MSC 8u/6u, the same W/L as M1 at a third of its gate area; 0.21 nA.

46. **The plan's RSU lost the pex check.** signoff run signoff/mbr_startup.toml with RSU of
   600 k in ten units: the own extraction kept 44% of Magic's capacitance, under the half that
   signoff asks. Fix: a full copy of the loop current into 300 k in five units (52% kept),
   1 uA more supply current.

47. **No settle time at code 0 at ss_cold.** signoff sim subench at code 0: VREF settled at
   0.63006 V, outside the fixed window of 0.570 to 0.630 V. Fix: the block bench's window
   moves with the code by 0.23% a step; it is unchanged at code 16.

48. **The release came late at ss_cold, 1.32 V, 1 us ramp.** signoff sim subench: the injector
   let go at about 120% of the working current, because S1 slewed slowly. Fix: MCA, MCB and
   MSN at twice their W/L; peak 281 to 273 mV on the schematic.

49. **The nudge's length set the cold overshoot.** signoff sim subench and the crossings at
   -40 C, 1.32 V: the nudge at L = 20 um and at 2.5 um raised the peak; 5 um raised
   sf_cold_high to 291 mV with release 0.3's amplifier. Fix: 7 um, then 5 um once the
   amplifier's filter and the well diode were in (the worst cold peak least).

50. **MSC was drawn as one finger where the netlist said two.** LVS did not flag it. Fix: the
   netlist says ng=1.

51. **Steps alternated at ss_cold with the tapped trim.** Trim bench, schematic, bit 0's pair
   below the tree: steps alternated 0.376 and 0.392%. Cause: the pair lifted the tree's
   sources by Ru I and added 33 ohm of tree resistance at every other code. Fix: the pair at
   the top of the string.

52. **One-code blips in the trimcore bench.** At the sign-off reltol of 1e-4 single steps
   jumped by about 0.011% of R2. Fix: reltol 1e-6 in the bench, codes swept in Gray order
   with the flipping bit ramped over 0.4 of a step (at 1e-6 multi-bit changes stalled in
   gmin stepping).

53. **One sample read a 525% step.** trimcore, sample 1: chained behavioural sources left one
   code's TG stale, so code 20 was never reached. Fix: each TG source is a direct function of
   the sweep, and the bench fails when a code is missed.

54. **Core redraw: DRC and LVS.** signoff run signoff/mbr_core.toml: 36 M2.b notches between
   the dummy heads' via pads and a 0.3 um line (fix: a 0.4 um line); LU.b on the inverter
   nMOS, which had no substrate tie, and LU.a in their well (fix: their own ties); a 12 um
   switch in three fingers broke LVS, because the drawing helper joins drains for two
   fingers at most (fix: switches of 10 um or less).

55. **VREF dipped 25 mV at the 15 to 16 code.** trimcode at ss_cold and ff_hot: no figure, since
   VREF had not settled within 1 mV at code 16. Cause: TG4 fell over about 3 us at ss_cold,
   and with the root pair on TG4 and its complement both switches were off for about 1 us,
   leaving N1 on R2A2 alone. Fix: the tree's gates take TGB and TGD from two inverters a bit,
   which give edges of nanoseconds.

56. **PSRR fell to 40 dB with the tapped trim's drawing.** Whole run, row psrr: 39.98 to 40.98
   dB at the three corners, against 54.1 dB at tt on the schematic. Design runs on copies of
   the psrr deck with capacitors taken out of the core's extraction: without those between
   the trim's gate lines and the chain, 50.0 dB. The gate lines sit at VDD or VSS through
   their inverters and carry the supply's ripple, and in the channels they ran beside taps
   of the R2B half more than of the R2A half (N2's link line also ran beside VDD, 19 fF), so
   the ripple reached one input of the amplifier. Fix: N2's link line between tb and VSS, and
   the core's two channels put the chain's nets on their lowest tracks, a VSS track, then
   the gate lines: 43.7 to 48.6 dB. The fast, cold crossing with a slow npn stays at 39.33 dB
   (38.42 dB after the first change alone), listed in signoff/pending.

57. **A 0.1 us step stalled the start-up block bench.** subench at tt, 1.0 V, code 16, 10 us
   ramp, with its largest step raised from 0.05 to 0.1 us to save time: ngspice warned of a
   singular matrix at two nodes of the bench's start-up twin, the npn's self-heating read a
   NaN, and the run stopped at 15.2 us with "timestep too small" at a core npn, 4 us after
   the ramp. Up to the stop its trace follows the 0.05 us run within 0.3 mV on VREF, VS and
   VBP (VREF rising through 0.24 V with the injector on), so the circuit was not at fault.
   Fix: the benches that read a peak or a time (subench, startup, dip) keep 0.05 us, and
   only those whose figures are settled levels take 1 us, which ran without a stall in the
   runs of doc/plan_changes.md, section "Bench run times".

58. **Slow, cold parts stayed in a low-current state.** slowramp at ss_cold, -40 C, 1.0 V over
   24 mismatch samples, extracted: 6 held VREF at 0.154 to 0.204 V 200 us after a 1 ms ramp,
   with the start-up fully on. The powercycle bench (1.0 V to 0, off for 5 to 20 us, a 10 us
   ramp back) took 70.8 and 61.6 us at ss_cold, -40 C after 10 and 20 us off, over 80 us
   after 5 us off, and 38.6 us at 125 C after 20 us off. Cause: below about half of the
   working current cold the npns barely conduct and the core gives the amplifier no signal,
   so the amplifier holds N1 - N2 at its own offset and its CS stage absorbs the injector's
   current. The nudge from VG gave about 3 nA there, where VG sits near 0.5 V. Design runs
   with an offset source in series with the pair's N1 gate (every block extracted) started
   the nominal circuit at 0 mV and held it at -0.25 mV. After a short power-down VS and the
   pair's well still hold 0.1 to 0.3 V, and the loop crawled in the same state. Fix: a
   constant nudge of about 28 nA from VDD into N1 while the nudge is on, and the input nudge
   at 0.15u/1.5u instead of 0.15u/5u (doc/plan_changes.md, section "Start-up nudges"). Tried
   first, in design runs with the start-up as its schematic and the other blocks extracted:
   the input nudge alone at two to eight times its strength still held the loop at -1 mV,
   or at -2 mV with eight times its width; MNL's gate on S2B slowed the nudge's release and
   raised the peak forward bias at ss_cold, 1.32 V, code 0 from 288.5 to 298 mV; an nMOS
   switch from a loop-current copy into N1 leaked 0.36 nA into N1 at ff, 125 C, 1.0 V,
   where the narrow nMOS's threshold is 0.08 V.

59. **The slow ramp stopped at the start-up's release.** slowramp with its 1 us largest
   step, 24 mismatch samples at ss_cold: five stopped with "timestep too small" at a core npn
   at 0.61 to 0.74 ms, as the start-up released. With the nudges of item 58, 0.2 us and
   0.1 us steps stopped as well, always at the release edge. Run again at 0.05 us, one such
   run passes the edge smoothly and matches the stopped run on VREF within 0.1 mV up to its
   stop. Fix: trtol 1 in the slow-ramp deck (the default is 7), which shortens the step ahead
   of the edge, with the 1 us largest step kept. The four stopped runs tried then ran
   through, three of them within 0.3 uV of VREF from their runs at 0.1 us, which got
   through with the default trtol.

60. **The input nudge at 0.6 um overdrove a fast cold start.** subench at the crossing
   sf_cold_high (slow nMOS, fast pMOS, -40 C, 1.32 V), extracted, with the nudges of item 58
   and the input nudge at 0.15u/0.6u: the peak forward bias reached 359.2 mV after a 1 us
   ramp, at codes 0, 16 and 31, against 300 mV. Cause: at the zero-current state VG is at
   VDD, and the short nudge drew about 5 uA from VG into N1 (the injector's twin read 7.8 uA
   against 2.9 uA after a 10 us ramp), the start-up's current from VG stopped only 3.2 us
   after the ramp, and the amplifier drove the loop current far over. The same design run with the
   schematic start-up gave 334.6 mV, so only the extracted block showed the size of it.
   Fix: the input nudge at 0.15u/1.5u, chosen from design runs of the extracted start-up at
   0.6, 1.2, 1.5, 2 and 3 um (peak 288.1 mV at this crossing, 292.3 mV at ss_cold, 1.32 V,
   code 0, 10 us ramp, and 28.4 us for the restart at ss, 125 C after 20 us off).
