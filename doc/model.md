# Behavioural model

model/madbulkref.va is a Verilog-A model of the macro with its own pins (VDD, VSS, VREF,
TRIM0 to TRIM4). `make model` compiles it with OpenVAF to build/model/madbulkref.osdi, which
ngspice loads with `pre_osdi`. It uses continuous forms only, so the trim code, the supply
detection and the start-up lag are written with tanh and one internal node.

## Equations

The core's current is written as the designed Banba relation, and the output is that current
into R3 with the 10 pF bus on VREF:

    VEB(T)  = vg0 - (vg0 - veb0) T/t0 - xti VT ln(T/t0)          (Tsividis)
    dVBE(T) = VT (lnn0 + lnn1 (T - t0))                             (ln 8 for ideal units)
    vos(T)  = vos0 + vos1 (T - t0)                                  (the amplifier at N1 - N2)
    R2      = r2c + (code - 16) ru
    VREF    = [ (r3/R2) VEB + (r3/r1) (dVBE - vos/alpha) ] (1 + kline (VDD - vdd0))

The offset enters through alpha, N1's share of VA: with N1 - N2 = vos the loop holds VA
above VB by vos/alpha, and that much less of dVBE falls across R1. The macro's output is
a current source of VREF/r3 in parallel with r3, switched on by the supply's crossing of von
through a first-order lag tau.

## Parameters

The model bench (python/model_bench.py, bench `model` in signoff/madbulkref.toml) runs the
whole reference's transistors at the corner and fits the parameters from block readings:

| Parameters | From |
|---|---|
| veb0, vg0, xti | VA (Q1's VEB at the loop's own current) at -32, 27 and 117 C, code 16, through three points |
| lnn0, lnn1 | VA - VC at the same three points, least squares |
| vos0, vos1, alpha | N1 - N2 and N1/VA at the same three points |
| r3/r2c, r3/r1 | VREF against VA and dVBE less the offset's share at the same three points, least squares |
| ru | VREF at codes 16 and 0 at 27 C |
| kline | a supply step from 1.2 to 1.32 V after the 27 C power-up |
| tau | the 27 C power-up's settling to 1% after the supply passes von (0.9 V, fixed) |
| r3 | the drawn units of R3, for the output impedance alone |

The fit temperatures lie off the 15 C grid of the curve that the model is compared with, and
that curve is a separate run at the code that the picker chose from its own readings at 27
and 125 C. The bench then simulates the compiled model at the same code and prints
model.err_mv (the locked row model_agreement), model.vref_v (27 C, code 16) and
model.tc_ppm (the model's box TC on a 5 C grid).

The resistor ratios are fitted, not taken from the unit counts. The counts give R3/R2 and
R3/R1 0.45% and 0.8% away from the fitted values (a run at tt on the extracted core), and
that alone moved the model's curve by up to about 1.5 mV, the whole of the row.

## Trim picker

The picker (python/mbr/picker.py, also `python3 -m mbr.picker readings.csv` on a tester's
readings) takes VREF at 27 and 125 C at codes 16 and 0 and writes each reading as
A(T) g(code) + B(T), with g(code) = R2c/R2(code). The two codes give A and B at each
temperature. Between and beyond the readings it carries

    A(T) = a [VG0 - (VG0 - VEB0) T/T0 - k VT ln(T/T0)]
    B(T) = VT (n0 + n1 (T - T0))

and picks the code with the least predicted box TC on a 5 C grid. a and VEB0 come from the
two values of A, n0 and n1 from the two values of B. B is carried over VT because the npn's
ideality rises with temperature, so B/VT, not B, is close to a line. VG0 and k are not
fitted to the readings. tools/kit_curvature.py (`make kit-curvature`) takes them from the
kit's cards at tt, with Q1 and Q2 in the core's own bias, and writes
python/mbr/kit_curvature.py: VG0 = 0.979 V and k = 3.31, against vg0 = 0.979 V and
xti = 3.30 that the model bench fits to the extracted blocks at tt. The trim step in g(code)
is the one that VREF sees, 0.387% of R2 a code (the model bench's ru at tt), which is a
little under the 0.394% of the resistor chain alone.

The model bench also runs the compiled model at all 32 codes on the 5 C grid and prints
model.tc_excess_ppm, the box TC at the picked code less the least over all codes (row
model_tc_excess, at most 1 ppm/C).

## Results

`make model-sweeps` runs the model bench at tt and then the compiled model at all 32 codes,
against temperature and against the supply. Its table is doc/model_sweeps.md.

The line term is linear, from a step of 1.2 to 1.32 V at 27 C. The transistors move more
near 1.0 V (the line row gives 0.33 to 1.16 mV from 1.0 to 1.32 V over the corners), so the
table's line column, about 0.19 mV at every code, understates the change at the low end of
the supply.
