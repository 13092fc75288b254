# Crossings of process, passives, supply and temperature

Each block's shortest bench was run once at each of eight crossings by `make crossings`, on
the schematic, on 25 December 2026. The 64 runs took 8 min 53 s, two at a time. Of these, 60
ran and met every row, 2 missed a row and 2 could not run. The sign-off corners stay tt, ss_cold
and ff_hot. The crossings live in sweeps/crossings.toml, which includes the sign-off
configuration and adds one corner for each crossing. It sits outside signoff/, so CI does not
run it.

## How the crossings were chosen

ss_cold and ff_hot move every part of the kit the same way, with the supply and temperature
that are hardest for each. The crossings are the combinations that those two leave out and
that the ranges allow.

| Crossing | MOS | res, cap, hbt | VDD | Temperature | What it crosses |
|---|---|---|---|---|---|
| ss_bcs_cold_low | ss | bcs | 1.0 V | -40 C | slow transistors against fast passives, least headroom |
| ff_bcs_hot_low | ff | bcs | 1.0 V | 125 C | fast and hot at the low supply |
| ff_bcs_cold_high | ff | bcs | 1.32 V | -40 C | fast and cold at the high supply |
| sf_cold_low | sf | typ | 1.0 V | -40 C | nMOS against pMOS skew, cold |
| sf_cold_high | sf | typ | 1.32 V | -40 C | the same at the high supply |
| fs_cold_low | fs | typ | 1.0 V | -40 C | the opposite skew, cold |
| fs_cold_high | fs | typ | 1.32 V | -40 C | the same at the high supply |
| ss_wcs_hot_low | ss | wcs | 1.0 V | 125 C | slow transistors and passives, hot |

## Benches and command

The benches are core, amp, bulkbias, subench (the start-up block), trim, trimcode (the trim
on the whole reference) and share (the supply share, a command bench). mbr_out has no bench of
its own, so vref, the shortest power-up of the whole reference, stands in for it. The core
bench runs its own power-ups at 27, 125 and -40 C, so only its process, passives and supply
are the crossing's.

`make crossings` runs sweeps/crossings.py, which calls for each bench and crossing

    signoff sim sweeps/crossings.toml BENCH --corner NAME --samples 0 --at vdd=VDD --at temp=TEMP -j 1 --out build/crossings/runs/BENCH.NAME

signoff sim runs a row that has `at` at that row's own points. Without `--at` the start-up
bench ran at both 1.0 and 1.32 V at every crossing, and share would have run at 1.0 V only.
So the crossing's supply and temperature are given again. Each printout is kept in
build/crossings/BENCH.NAME.txt, and each run's deck and log under build/crossings/runs. The
target prints a summary at the end and exits non-zero when a run could not run or a row missed.

signoff sim judges every row of a bench at the corner it is given. vref_typ and idd are stated
at tt alone, so the summary prints them as not applied and they are left out of the verdicts
below. amp_offset is a sigma over 50 samples, which `--samples 0` leaves out, so the amp
bench has no row here.

## Results

Figures from `make crossings` on the schematic. A miss is in bold.

| Figure | Row | Limit | ss_bcs_cold_low | ff_bcs_hot_low | ff_bcs_cold_high | sf_cold_low | sf_cold_high | fs_cold_low | fs_cold_high | ss_wcs_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| core.r2r1_zero | core_zero_tc_ratio | 7.563 to 8.537 | 7.957 | 7.960 | 7.959 | 7.899 | 7.898 | 7.890 | 7.889 | 7.791 |
| amp.offset_mv | no row at one sample | none | 0.034 | 0.149 | 0.046 | 0.049 | 0.045 | 0.032 | 0.029 | 0.097 |
| bulkbias.fwd_mv | forward_bias | at most 300 mV | 248.3 | 220.1 | 245.7 | 246.0 | 245.5 | 250.8 | 250.1 | 234.1 |
| bulkbias.vbp_v | vbp_positive | at least 0 V | 0.402 | 0.157 | 0.310 | 0.330 | 0.331 | 0.372 | 0.373 | 0.230 |
| subench.leak_na | startup_leak | at most 1 nA | could not run | 0.0226 | 0.0073 | 0.0058 | 0.0056 | 0.0036 | 0.0035 | 0.0091 |
| subench.leak_n1_na | startup_leak_n1 | at most 0.1 nA | could not run | 0.012 | 0.00018 | 0.000048 | 0.000096 | 0.000013 | 0.000028 | 0.0100 |
| subench.peak_vsb_mv | startup_peak_vsb | at most 300 mV | could not run | 220.1 | **310.1 miss** | 248.9 | **324.4 miss** | 250.9 | 279.0 | 234.1 |
| trim.max_step_pct | trim_step | at most 0.4 % | 0.398 | 0.393 | 0.396 | 0.395 | 0.394 | 0.395 | 0.394 | could not run |
| trim.min_step_pct | trim_monotonic | at least 0 % | 0.355 | 0.388 | 0.394 | 0.365 | 0.391 | 0.376 | 0.392 | could not run |
| trim.r2_code0_pct | trim_range_low | at most -6 % | -6.10 | -6.08 | -6.13 | -6.08 | -6.11 | -6.09 | -6.11 | could not run |
| trim.r2_code31_pct | trim_range_high | at least 6 % | 6.10 | 6.09 | 6.13 | 6.08 | 6.11 | 6.09 | 6.11 | could not run |
| trim.open_code | trim_open_pins | exactly 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | could not run |
| trimcode.least_fall_mv | trim_vref_monotonic | at least 0.1 mV | 1.417 | 0.897 | 1.421 | 1.417 | 1.423 | 1.415 | 1.421 | 0.914 |
| share.x_pct | supply_share | at most 2 % | 0.281 | 0.145 | 0.132 | 0.291 | 0.113 | 0.331 | 0.122 | 0.138 |
| vref.vref_v | vref_corners | 0.57 to 0.63 V | 0.5989 | 0.5952 | 0.5983 | 0.6005 | 0.6001 | 0.6010 | 0.6003 | 0.6035 |
| vref.idd_ua | idd, tt only | none | 18.4 | 16.5 | 18.7 | 16.2 | 16.5 | 17.1 | 17.5 | 13.7 |
| share.psrr_db | no row in this bench | none | 47.91 | 41.11 | 51.92 | 45.38 | 52.69 | 42.73 | 52.12 | 39.95 |

share.psrr_db is the same rejection that the psrr bench measures. It has no row in the share
bench, and it is printed here because it lies under the psrr row's 40 dB at ss_wcs_hot_low
(see below).

## Misses and failures

**startup_peak_vsb at sf_cold_high (324.4 mV) and ff_bcs_cold_high (310.1 mV).** The row
allows at most 300 mV, and the specification keeps the bias at or below 0.3 V. The deck of each run, copied to
a scratch folder and run again with the loop current and the injector saved, gave the same
peaks. While the injector is still on (1.0 to 1.6 uA) the loop current overshoots to 3.28 uA
at sf (50% over its settled 2.19 uA) and 3.43 uA at ff (42% over 2.42 uA). VS - VBP follows it
and stays above 300 mV for 1.6 us (12.4 to 14.1 us) at sf and 0.8 us (11.9 to 12.7 us) at ff.
The injector lets go at VREF of 0.590 V at sf and 0.553 V at ff, while VREF lags on R3 and the
10 pF. VS - VBP then settles at 245.5 mV (sf) and 245.7 mV (ff), and the injector does not
come back. Both crossings are cold at 1.32 V. sf at 1.0 V peaks at 248.9 mV, and fs at 1.32 V
at 279.0 mV. This is a design miss of the start-up block.

**subench at ss_bcs_cold_low could not run.** The transient stopped on "Timestep too small" at
19.83 us at the npn13G2 unit xdut.xcore.xq2_64, after "The temperature limiting function
received NaN" from the npn's self-heating. A copy of the deck saving every node up to that
point shows a smooth power-up. VDD is at 1.0 V, the injector carries 0.66 uA, N1 and N2 are
0.03 mV apart and VREF rises through 0.556 V, with no jump at any node in the last steps. The
same circuit at the same crossing ran through in vref, amp, bulkbias, core, share and
trimcode. Two design runs of the same deck ran through, one with a largest step of 0.04 us
and one with rshunt=1e12. Both gave peak_vsb 248.8 mV, leak at most 0.003 nA, VREF 0.5989 V
and settling in 15.0 us. The stop reads as the simulator's stall in the npn's model, but the
sweep has no figure there.

**trim at ss_wcs_hot_low could not run.** The operating point at code 0 failed. gmin stepping,
source stepping and the transient fallback all failed, with singular-matrix warnings at inner
nodes of the trim segments (xota.s1_1, xta.s2_1, xtb.s2_1). It is a DC bench, so there is no
waveform. Design runs of the same deck at 124 C, and at 125 C with rshunt=1e12, converged and
met every trim row (largest step 0.391%, smallest 0.385%, -6.05% and +6.05% at the ends, open
code 16). The whole reference at the same crossing stepped through all 32 codes in trimcode
(least fall 0.914 mV, every code settled). The stop reads as the bench's operating point,
not the trim, but the sweep has no figure there.

**PSRR at ss_wcs_hot_low, outside the sweep.** share printed 39.95 dB at 10 kHz. signoff sim
psrr at that crossing (`--at vdd=1 --at temp=125`) gave 39.95 dB against the locked row's
40 dB, a miss. At ff_bcs_hot_low it gave 41.11 dB, met.

## Not run

- The amp_offset row (50 mismatch samples), and any mismatch at the crossings.
- The whole-reference benches line, loop, startup, slowramp and tc at the crossings, and psrr
  at any crossing but ss_wcs_hot_low and ff_bcs_hot_low.
- Anything on a layout, which does not exist yet.

## Rerun on the extracted blocks

After every block was drawn, the five cases above that missed or could not run were run
again on 25 December 2026, one `signoff sim sweeps/crossings.toml BENCH --corner NAME
--samples 0 --at vdd=VDD --at temp=TEMP` each, with the extraction of every block (the
configuration now gives each block its layout key).

| Bench | Crossing | Figure | Row | Result |
|---|---|---|---|---|
| subench | sf_cold_high | peak_vsb_mv 325.1 | at most 300 mV | **miss** |
| subench | ff_bcs_cold_high | peak_vsb_mv 311.6 | at most 300 mV | **miss** |
| subench | ss_bcs_cold_low | peak_vsb_mv 248.0, leak_na 0.0029 | startup rows | met (the run went through) |
| trim | ss_wcs_hot_low | max_step_pct 0.391, code 0 -6.05%, code 31 +6.05% | trim rows | met (the operating point converged) |
| psrr | ss_wcs_hot_low | psrr_db 41.42 | at least 40 dB | met |

The two forward-bias misses stand in signoff/pending. The other three no longer fail: the
extracted amplifier raised PSRR by 1.5 to 2 dB here, and the start-up and trim benches ran
through where the schematic runs had stopped.
