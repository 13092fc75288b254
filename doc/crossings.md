# Crossings of process, passives, supply and temperature

Each block's shortest bench was run once at each of nine crossings by `make crossings`, on
the extracted blocks of release 0.4 (commit dc90d0a), on 26 December 2026. The 81 runs took
49.4 minutes, two at a time, beside a CI run on the same machine. Every run ran, and 80 met
every row. One missed: psrr at the fast, cold crossing with a slow npn, 39.33 dB against
40 dB, which stands in signoff/pending. The sign-off corners stay tt, ss_cold and ff_hot. The
crossings live in sweeps/crossings.toml, which includes the sign-off configuration and adds
one corner for each crossing. It sits outside signoff/, so CI does not run it.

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
| ff_bcs_wcsnpn_cold_low | ff | bcs, bcs, wcs | 1.0 V | -40 C | fast MOS and passives against a slow npn, cold |

## Benches and command

The benches are core, amp, bulkbias, subench (the start-up block), trim, trimcode (the trim
on the whole reference), share (the supply share) and psrr (both command benches). subench
runs its rows' own points as well: codes 0, 16 and 31 with 1 and 10 us ramps, and the
start-up time at codes 0 and 31. mbr_out has no bench of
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

Figures from `make crossings` on the extracted blocks (the worst point of each row where a
bench runs several). A miss is in bold. The five start-up rows are from subench run again at
every crossing the same way on commit 287f6b0 (2026-12-26), after the start-up's nudges
changed (doc/plan_changes.md, section "Start-up nudges"). With the input nudge at 0.6 um
that run missed startup_peak_vsb_codes at sf_cold_high (359.2 mV, doc/failures.md, item
60).

| Row | Limit | ss_bcs_cold_low | ff_bcs_hot_low | ff_bcs_cold_high | sf_cold_low | sf_cold_high | fs_cold_low | fs_cold_high | ss_wcs_hot_low | ff_bcs_wcsnpn_cold_low |
|---|---|---|---|---|---|---|---|---|---|---|
| core_zero_tc_ratio | 7.563 to 8.537 | 7.957 | 7.960 | 7.959 | 7.899 | 7.898 | 7.890 | 7.889 | 7.791 | 7.706 |
| forward_bias | at most 300 mV | 247.7 | 220.4 | 245.2 | 245.5 | 244.9 | 250.3 | 249.5 | 234.3 | 248.7 |
| vbp_positive | at least 0 V | 0.403 | 0.157 | 0.311 | 0.331 | 0.332 | 0.373 | 0.374 | 0.229 | 0.310 |
| startup_leak | at most 1 nA | 0.032 | 0.210 | 0.100 | 0.072 | 0.071 | 0.041 | 0.040 | 0.039 | 0.103 |
| startup_leak_n1 | at most 0.1 nA | 8.8e-06 | 0.024 | 0.00023 | 6.3e-05 | 0.00012 | 1.7e-05 | 3.5e-05 | 0.020 | 0.00012 |
| startup_peak_vsb | at most 300 mV | 247.9 | 220.5 | 246.3 | 247.2 | 274.6 | 256.9 | 271.9 | 234.4 | 249.1 |
| startup_peak_vsb_codes | at most 300 mV | 259.0 | 227.0 | 257.4 | 258.2 | 288.1 | 262.1 | 277.9 | 240.6 | 260.5 |
| startup_time_codes | at most 40 us | 14.7 | 19.7 | 10.0 | 14.3 | 11.4 | 14.3 | 11.8 | 26.8 | 11.9 |
| trim_step | at most 0.4 % | 0.392 | 0.393 | 0.394 | 0.391 | 0.394 | 0.392 | 0.394 | 0.393 | 0.393 |
| trim_monotonic | at least 0 % | 0.390 | 0.387 | 0.390 | 0.390 | 0.390 | 0.390 | 0.390 | 0.387 | 0.390 |
| trim_range_low | at most -6 % | -6.05 | -6.07 | -6.09 | -6.05 | -6.07 | -6.06 | -6.08 | -6.05 | -6.07 |
| trim_range_high | at least 6 % | 6.06 | 6.07 | 6.09 | 6.06 | 6.08 | 6.06 | 6.08 | 6.05 | 6.07 |
| trim_open_pins | exactly 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| trim_vref_monotonic | at least 0.1 mV | 1.405 | 0.884 | 1.408 | 1.403 | 1.404 | 1.402 | 1.403 | 0.874 | 1.427 |
| supply_share | at most 2 % | 0.288 | 0.197 | 0.176 | 0.301 | 0.142 | 0.342 | 0.158 | 0.161 | 0.416 |
| psrr | at least 40 dB | 47.99 | 43.72 | 45.92 | 45.27 | 47.14 | 42.32 | 46.45 | 42.29 | **39.33 miss** |
| vref_corners | 0.57 to 0.63 V | 0.5992 | 0.5954 | 0.5984 | 0.6007 | 0.6003 | 0.6013 | 0.6004 | 0.6035 | 0.6058 |

amp_offset has no row at one sample, so the amp bench's figures are not in the table; they
are in build/crossings.

## Misses

**psrr at ff_bcs_wcsnpn_cold_low (39.33 dB).** The rejection at this crossing is flat from
10 Hz to 1 kHz, and an ideal amplifier in place of mbr_amp did no better (39.6 against
39.2 dB, design runs on release 0.3's core). Node A sits at 0.716 V cold, so M1 and M2 keep
0.28 V against M3's 0.40 V and their drain conductance carries the ripple. The tapped trim's
drawing first took the crossing to 38.42 dB; grouped channels brought it to 39.33 dB
(doc/failures.md, item 56). The cure is the core's headroom, which this release leaves as it
is.

## Release 0.3's misses

Release 0.3's run on the schematic missed startup_peak_vsb at sf_cold_high (324.4 mV, 325.1
mV extracted) and ff_bcs_cold_high (310.1 mV, 311.6 mV extracted): the start-up sensed VREF,
which lagged the loop current on R3 and the bus, so the injector stayed on while the loop
current overshot by 42 to 50%. With the start-up that senses its own copy of the loop
current, release 0.4's run gave 245.3 and 261.5 mV at code 16 and 266.7 and 281.9 mV at the
worst code and ramp. The runs that could not run then (subench at ss_bcs_cold_low, trim at
ss_wcs_hot_low) ran through, and psrr at ss_wcs_hot_low (39.95 dB on the schematic) is
42.29 dB.

## Not run

- The amp_offset row (50 mismatch samples), and any mismatch at the crossings.
- The whole-reference benches line, loop, startup, slowramp, tc, dip and trimlevels at the
  crossings.
