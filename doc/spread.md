# Spread of VREF by source

The spread of VREF before trim at tt, split by the devices that draw it. All figures are
from `make spread-split` on 2026-12-25, on the schematic (spice/ as of commit 9dc8ce0, no
block drawn yet). The run took 18 minutes with two simulations at a time.

## How it is split

tools/spread_split.py writes a copy of the five blocks' netlists for each group into
build/spread. In a copy every kit device outside the group carries the kit's own instance
parameter `mm_ok=0`, so it takes no mismatch draw. The script stops at any netlist line it
cannot place, and at any device that falls in no group or in two. sweeps/spread.toml points
the vref bench at one copy at a time, and `signoff sim` runs 30 fixed-seed samples (seeds 1
to 30) of the power-up at tt, 1.2 V, 27 C, code 16. The row "all" is the same on the
netlists in spice/, with every device drawing.

`mm_ok=0` was checked before the run, with seeds 1 and 2. Single devices first: of two
equal sg13_lv_nmos, sg13_lv_pmos, npn13G2 or rppd, the one without `mm_ok=0` changed its
current with the seed and the one with it did not. Then the whole vref deck on the
core_npn, amplifier and core_resistors copies: the drawn parameters (npn area, MOS delvto,
rppd nsmm_rsh) of the group's devices moved with the seed, and every other device's stayed
at the centre of its draw. With `mm_ok=0` on every device both seeds gave the same VREF,
0.600637 V. That is 0.05 mV under the run without mismatch models, since the kit centres
an rppd's draw a little off its typical card.

## Results

| Group | Devices | Sigma of VREF (mV) | Sigma/mean | Share of the whole variance |
|---|---|---|---|---|
| core npn | Q1 (8 units), Q2 (64 units) | 5.71 | 0.95% | 49% |
| amplifier | all of mbr_amp | 3.83 | 0.64% | 22% |
| core resistors | R1, both R2 halves, the trim segments' rppd | 2.65 | 0.44% | 10.5% |
| mirrors and trim switches | M1 to M3, the trim switches and inverters | 1.32 | 0.22% | 2.6% |
| output stage | R3, the trim pin pulls and inverters | 0.37 | 0.06% | 0.2% |
| bulk bias | all of mbr_bulkbias | 0.004 | 0.001% | 0.0% |
| start-up | all of mbr_startup | 0.001 | 0.000% | 0.0% |
| root sum of squares | | 7.49 | 1.25% | 84% |
| all | every device drawing | 8.16 | 1.37% | 100% |

The whole on 50 samples, in the last whole sign-off run, was 1.31% against the row's
1.667%. The groups' sum of squares is 84% of the whole's variance. A variance from 30
samples is uncertain by about 26% (one sigma), and each copy draws its own numbers, since
a device with `mm_ok=0` takes none from the seed's sequence. The gap is within that, so
the groups account for the whole and no interaction between them shows.

## What dominates

The npn area is half the variance. The kit draws a 10% area error on every npn13G2
instance whatever its Nx, and only separate instances average it, so Q1 and Q2 are 8 and
64 unit instances. Their area errors set dVBE, which reaches VREF through R3/R1 = 4.6, and Q1's
also moves VEB1. The estimate from the kit's constants is 0.82%, and 0.95% was measured.
A layout cannot average a random per-instance draw, so only more units lower it, as the
square root of their number. The trim takes up the rest, with its plus and minus 6%
against about 4% at 3 sigma.

The amplifier is a fifth. Its offset at N1 and N2 reaches VREF with a gain of about 14.7,
(R3/R1)(R2/R2A2) = 4.6 x 3.2, so its 3.83 mV at VREF is about 0.26 mV at the input. That
agrees with the amplifier's own block bench, whose row amp_offset measured 0.237 mV sigma
over 50 samples against 0.3 mV. The pair is 400 um2 a device, the nMOS loads are as large
and degenerated so that each counts about 0.7 of a pair device, and the pMOS mirror is
degenerated too.

The core resistors come third. R1, R2 and R3 are made of one 30.13 k unit so that their
ratios track. One unit draws 0.157% sigma (200 single units, seed 11). Estimated from
that, most of what is left (about 0.39%) is the ratio of each R2 half's tap, which acts
like an offset at N1 and N2 and sees the same gain of about 15. R1's own error gives
about 0.05%. The R2A and R2B units are to be interdigitated with end dummies, which
removes gradients but not this random part. The mirrors at 300 um2 each and the output
stage are small, and the bulk bias and the start-up add nothing at a settled working
point.

## Not run

No other corner, temperature or supply. Only 30 samples a group, and no split of the
50-sample whole. No split of the amplifier into its own parts.
