"""Box TC and the trim-code picker."""

import math
from dataclasses import dataclass

import numpy as np

from mbr.kit_curvature import CURVATURE as KIT_CURVATURE
from mbr.kit_curvature import VG0 as KIT_VG0

# relative change of R2 a code as VREF sees it: ru / R2c of the model bench's fit on the
# extracted blocks at tt (1862.3 ohm against 482.73 k at code 16, 481.80 k at the centre). The
# resistor chain alone steps by about 0.394% (trim bench), but VEB and the taps follow the
# current that each code sets, and a picker that assumed 0.390% missed the best code by one
# in half the cores of its test.
TRIM_STEP = 0.003865
TRIM_CENTRE = 15.5  # R2(code) = R2c at this code
CODES = tuple(range(32))
GRID_C = tuple(float(t) for t in range(-40, 126, 5))  # the row's range, on a 5 C grid

KELVIN = 273.15
BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C

class PickerError(ValueError):
    """Readings or a curve that can't be used."""


def thermal_voltage(temp_k):
    return BOLTZMANN * np.asarray(temp_k, float) / CHARGE


def trim_gain(code):
    """g(code) = R2c / R2(code)."""
    return 1.0 / (1.0 + (np.asarray(code, float) - TRIM_CENTRE) * TRIM_STEP)


def box_tc_ppm(temps_c, vrefs):
    """(Vmax - Vmin) / (Vmean (Tmax - Tmin)) * 1e6, in ppm/C. Temperatures strictly increasing,
    three points or more, all finite."""
    temps, values = np.asarray(temps_c, float), np.asarray(vrefs, float)
    if temps.ndim != 1 or temps.shape != values.shape:
        raise PickerError(f"{temps.size} temperatures against {values.size} values")
    if temps.size < 3:
        raise PickerError(f"{temps.size} points; box TC needs three or more")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise PickerError("a temperature or value is NaN or infinite")
    if np.any(np.diff(temps) <= 0):
        raise PickerError("the temperatures are not strictly increasing (unsorted or repeated)")
    mean = values.mean()
    if mean <= 0:
        raise PickerError(f"the mean value {mean:g} is not positive")
    return float((values.max() - values.min()) / (mean * (temps[-1] - temps[0])) * 1e6)


@dataclass(frozen=True)
class Pick:
    code: int
    tc_ppm: float  # predicted box TC at that code
    temps_c: np.ndarray  # the grid
    predicted: np.ndarray  # Vref, shape (32 codes, grid)
    tc_by_code: np.ndarray  # predicted box TC of each code
    a: float  # the Tsividis fit of A
    veb0: float  # VEB at the lower reading temperature, as the fit sees it
    n0: float  # B / VT at the lower reading temperature
    n1: float  # its change a kelvin

    def curve(self, code):
        return self.predicted[code]


def _readings(readings):
    """{(temp_c, code): volts} from a mapping or from (temp_c, code, volts) triples, checked."""
    items = readings.items() if hasattr(readings, "items") else (((t, c), v) for t, c, v in readings)
    table = {}
    for (temp, code), volts in items:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
            raise PickerError(f"code {code!r} is not an integer from 0 to 31")
        temp, volts = float(temp), float(volts)
        if not (math.isfinite(temp) and math.isfinite(volts)):
            raise PickerError(f"the reading at {temp} C, code {code} is NaN or infinite")
        if volts <= 0:
            raise PickerError(f"the reading at {temp:g} C, code {code} is {volts:g} V, not positive")
        if (temp, int(code)) in table:
            raise PickerError(f"two readings at {temp:g} C, code {code}")
        table[temp, int(code)] = volts
    temps = sorted({temp for temp, _ in table})
    codes = sorted({code for _, code in table})
    if len(temps) != 2 or len(codes) != 2 or len(table) != 4:
        raise PickerError(f"{len(table)} readings at {len(temps)} temperatures and {len(codes)} codes; "
                          "the picker needs two temperatures by two distinct codes")
    return table, temps, codes


def solve_ab(v_first, v_second, code_first, code_second):
    """A and B at one temperature from V = A g(code) + B at two codes."""
    g1, g2 = trim_gain(code_first), trim_gain(code_second)
    a_value = (v_first - v_second) / (g1 - g2)
    return float(a_value), float(v_first - a_value * g1)


# The model behind the pick. The core gives
#     Vref(T, code) = A(T) g(code) + B(T),   A = (R3 / R2c) VEB,   B = (R3 / R1) dVBE,
# with g(code) = R2c / R2(code). Readings at two temperatures and two codes give A and B at
# both temperatures (a 2 x 2 solve at each). A is carried over the range in the Tsividis form
#     A(T) = a [VG0 - (VG0 - VEB0) T / T0 - k VT ln(T / T0)],
# with VG0 and k from the kit's cards (python/mbr/kit_curvature.py). B is carried as
#     B(T) = VT (n0 + n1 (T - T0)),
# because the npn's ideality rises with temperature, so B / VT, not B, is a line. The code
# with the least predicted box TC on the grid wins.
def pick(readings, vg0=KIT_VG0, curvature=KIT_CURVATURE, grid_c=GRID_C):
    """The code with the least predicted box TC over grid_c, from four readings
    {(temp_c, code): vref} at two temperatures and two distinct codes (27 and 125 C, codes 16
    and 0 in the bench). Raises PickerError on readings that can't be used."""
    table, (t_low, t_high), (c1, c2) = _readings(readings)
    a0, b0 = solve_ab(table[t_low, c1], table[t_low, c2], c1, c2)
    a1, b1 = solve_ab(table[t_high, c1], table[t_high, c2], c1, c2)
    if a0 <= 0 or a1 <= 0:
        raise PickerError(f"A = (R3/R2c) VEB comes out {a0:g} V at {t_low:g} C and {a1:g} V at {t_high:g} C; "
                          "it must be positive: the readings don't follow the trim")
    if b0 <= 0 or b1 <= 0:
        raise PickerError(f"B = (R3/R1) dVBE comes out {b0:g} V at {t_low:g} C and {b1:g} V at {t_high:g} C; "
                          "it must be positive")

    # A(T0) = a VEB0 and A(T1) = a [VG0 (1 - T1/T0) - k VT1 ln(T1/T0)] + A(T0) T1/T0
    T0, T1 = t_low + KELVIN, t_high + KELVIN
    shape = vg0 * (1 - T1 / T0) - curvature * thermal_voltage(T1) * math.log(T1 / T0)
    a = (a1 - a0 * T1 / T0) / shape
    if a <= 0:
        raise PickerError(f"the Tsividis fit of A gives a = {a:g}: the readings' slope is not a bipolar's")
    veb0 = a0 / a
    n0 = b0 / thermal_voltage(T0)
    n1 = (b1 / thermal_voltage(T1) - n0) / (T1 - T0)

    T = np.asarray(grid_c, float) + KELVIN
    A = a * (vg0 - (vg0 - veb0) * T / T0 - curvature * thermal_voltage(T) * np.log(T / T0))
    B = thermal_voltage(T) * (n0 + n1 * (T - T0))
    predicted = trim_gain(np.array(CODES))[:, None] * A[None, :] + B[None, :]
    tc = np.array([box_tc_ppm(grid_c, curve) for curve in predicted])
    best = int(np.argmin(tc))
    return Pick(best, float(tc[best]), np.asarray(grid_c, float), predicted, tc, float(a), float(veb0), float(n0),
                float(n1))


# ----------------------------------------------------------------------------- command line

# A tester's reading outside these is a contact or range fault, not a part to trim.
VREF_RANGE_V = (0.3, 0.9)
TEMP_RANGE_C = (-40.0, 125.0)
COLUMNS = ("temp_c", "code", "vref_v")


def read_csv(path):
    """(temp_c, code, volts) triples from a CSV with the header temp_c,code,vref_v."""
    import csv

    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PickerError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error):
        raise PickerError(f"{path}: not a text file of readings") from None
    rows = [(number, row) for number, row in enumerate(rows, 1) if any(cell.strip() for cell in row)]
    if not rows:
        raise PickerError(f"{path}: empty, no header temp_c,code,vref_v")
    number, header = rows[0]
    if tuple(cell.strip() for cell in header) != COLUMNS:
        raise PickerError(f"{path}, line {number}: the header must be temp_c,code,vref_v")

    triples = []
    for number, row in rows[1:]:
        if len(row) != 3:
            raise PickerError(f"{path}, line {number}: {len(row)} fields, not 3")
        try:
            temp, volts = float(row[0]), float(row[2])
            code = int(row[1].strip())
        except ValueError:
            raise PickerError(f"{path}, line {number}: not a number in {','.join(row)!r}") from None
        if not (math.isfinite(temp) and math.isfinite(volts)):
            raise PickerError(f"{path}, line {number}: NaN or infinite reading")
        if not TEMP_RANGE_C[0] <= temp <= TEMP_RANGE_C[1]:
            raise PickerError(f"{path}, line {number}: {temp:g} C is outside -40 to 125 C")
        if not VREF_RANGE_V[0] <= volts <= VREF_RANGE_V[1]:
            raise PickerError(f"{path}, line {number}: {volts:g} V is outside {VREF_RANGE_V[0]:g} to "
                              f"{VREF_RANGE_V[1]:g} V")
        if not 0 <= code <= 31:
            raise PickerError(f"{path}, line {number}: code {code} is not from 0 to 31")
        triples.append((temp, code, volts))
    return triples


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(
        prog="python3 -m mbr.picker",
        description="The trim code with the least predicted box TC from -40 to 125 C, from VREF "
                    "read at two temperatures and two codes (CSV header: temp_c,code,vref_v).")
    parser.add_argument("readings", help="CSV of the four readings")
    args = parser.parse_args(argv)
    try:
        result = pick(read_csv(args.readings))
    except PickerError as error:
        print(f"mbr.picker: {error}", file=sys.stderr)
        return 2
    curve = result.curve(result.code)
    print(f"code = {result.code}")
    print(f"predicted_tc_ppm = {result.tc_ppm:.3f}")
    print(f"predicted_vref_min_v = {curve.min():.5f}")
    print(f"predicted_vref_max_v = {curve.max():.5f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
