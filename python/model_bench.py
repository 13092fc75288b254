"""The model bench: block runs at the corner, the model's parameters, the model against the transistors."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tc_bench  # noqa: E402
from tc_bench import BenchError, checked_powerup, run_ngspice, setup_from, simulate, simulate_each  # noqa: E402
from mbr.measures import MeasureError, check_window, read_table  # noqa: E402
from mbr.picker import CODES, KELVIN, PickerError, box_tc_ppm, pick, thermal_voltage  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "madbulkref.osdi"

T0_C = 27.0
VON = 0.9  # V: the model comes up here, under the specification's least supply of 1.0 V
# C: VEB, dVBE and the resistor ratios at code 16, off the compared curve's 15 C grid
FIT_TEMPS = (-32.0, 27.0, 117.0)
CAL_CODES = (16, 0)  # the picker's readings; code 0 at 27 C also gives the trim step
LINE_STEP = 0.12  # V: the supply step after the 27 C power-up at code 16
LINE_END = tc_bench.POWERUP + 70e-6  # s: that power-up runs on this long
SWEEP_GRID = tuple(range(-40, 126, 5))  # C: the model's own box TC

# R3 in rppd units of 1 by 117 um and a 22.3 um piece, for the output's impedance alone
RPPD_SHEET, RPPD_HEAD, RPPD_DW = 260.0, 35e-6, 0.006e-6
R3_UNITS, UNIT_L, R3_PIECE_L, WIDTH = 9, 117e-6, 22.3e-6, 1e-6


@dataclass(frozen=True)
class Params:
    """The model's parameters, named as in model/madbulkref.va."""
    t0: float
    veb0: float
    vg0: float
    xti: float
    lnn0: float
    lnn1: float
    r1: float
    r2c: float
    ru: float
    r3: float
    vos0: float
    vos1: float
    alpha: float
    kline: float
    vdd0: float
    von: float
    tau: float

    def model_line(self):
        return ".model mbr madbulkref " + " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())


def rppd(length):
    """Resistance of an rppd piece 1 um wide at the sheet's typical value."""
    width = WIDTH + RPPD_DW
    return RPPD_SHEET * length / width + 2 * RPPD_HEAD / width


def fit_veb(temps_c, veb):
    """veb0, vg0, xti of VEB(T) = vg0 - (vg0 - veb0) T/t0 - xti VT ln(T/t0), through three
    points, t0 at the middle one."""
    temps, values = np.asarray(temps_c, float), np.asarray(veb, float)
    if temps.shape != (3,) or values.shape != (3,) or not np.all(np.isfinite(values)):
        raise BenchError("the VEB fit needs three finite points")
    if temps[1] != T0_C:
        raise BenchError(f"the VEB fit's middle point must be at {T0_C:g} C")
    t0 = T0_C + KELVIN
    veb0 = float(values[1])
    rows, rhs = [], []
    for temp, value in ((temps[0], values[0]), (temps[2], values[2])):
        T = temp + KELVIN
        rows.append([1 - T / t0, -float(thermal_voltage(T)) * math.log(T / t0)])
        rhs.append(value - veb0 * T / t0)
    vg0, xti = np.linalg.solve(np.array(rows), np.array(rhs))
    return veb0, float(vg0), float(xti)


def fit_lnn(temps_c, dvbe):
    """lnn0, lnn1 of dVBE = VT (lnn0 + lnn1 (T - t0)), least squares."""
    temps, values = np.asarray(temps_c, float), np.asarray(dvbe, float)
    if temps.size < 2 or temps.shape != values.shape or not np.all(np.isfinite(values)):
        raise BenchError("the dVBE fit needs two finite points or more")
    ratio = values / thermal_voltage(temps + KELVIN)
    lnn1, lnn0 = np.polyfit(temps - T0_C, ratio, 1)
    return float(lnn0), float(lnn1)


def solve_ratios(vref, veb, dvbe):
    """R3/R2 and R3/R1 from VREF = x VEB + b dVBE at three temperatures or more, least squares."""
    matrix = np.column_stack([np.asarray(veb, float), np.asarray(dvbe, float)])
    values = np.asarray(vref, float)
    if matrix.shape[0] < 2 or values.shape != (matrix.shape[0],) or not np.all(np.isfinite(matrix)):
        raise BenchError("the ratios need two finite readings or more")
    (x, b), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    if x <= 0 or b <= 0:
        raise BenchError(f"R3/R2 = {x:g} and R3/R1 = {b:g}: not both positive")
    return float(x), float(b)


def trim_step(vref16, vref0, veb, x):
    """Ru / R2 at code 16 from VREF at codes 16 and 0 at one temperature:
    VREF0 - VREF16 = x VEB (1 / (1 - 16 s) - 1)."""
    ratio = 1 + (vref0 - vref16) / (x * veb)
    if not ratio > 1:
        raise BenchError(f"VREF at code 0 ({vref0:g} V) is not above code 16's ({vref16:g} V)")
    return (1 - 1 / ratio) / 16


def startup_tau(time, vref, vdd):
    """The lag that settles the model within 1% as late as the power-up did: from the supply's
    crossing of VON to VREF's last exit from 1% of its end, over ln 100."""
    end = vref[-1]
    crossing = np.nonzero(vdd >= VON)[0]
    outside = np.nonzero(np.abs(vref - end) > 0.01 * end)[0]
    if end <= 0 or crossing.size == 0 or outside.size == 0:
        raise BenchError("the power-up never crossed the start-up's supply or never rose")
    settle = time[min(outside[-1] + 1, time.size - 1)]
    return max(float(settle - time[crossing[0]]), 1e-7) / math.log(100)


def core_probe(temp, code, file, line=False):
    """Control lines for a power-up that also writes the core's and the taps' nodes."""
    stop = tc_bench.POWERUP if not line else LINE_END
    return [f"* power-up at {temp:g} C, code {code}" + (", then the supply step" if line else ""),
            f"option temp={temp:g}", *tc_bench.set_code(code),
            f"alter VLINE pwl = [ 0 0 {tc_bench.POWERUP * 1e6:g}u 0 {tc_bench.POWERUP * 1e6 + 1:g}u "
            f"{LINE_STEP if line else 0:g} ]",
            f"tran {tc_bench.TSTEP * 1e6:g}u {stop * 1e6:g}u 0 {tc_bench.TMAX * 1e6:g}u",
            "let idd = -i(VSUP)",
            f"wrdata {file} v(vref) v(vdd) idd v(xdut.xcore.a) v(xdut.xcore.c) v(xdut.n1) v(xdut.n2)",
            "destroy all"]


def circuit(setup, code):
    """tc_bench's circuit with a step source in series with the supply."""
    lines = tc_bench.circuit(setup, code)
    index = next(i for i, line in enumerate(lines) if line.startswith("RSUP"))
    lines[index] = f"RSUP supl vdd {tc_bench.SUPPLY_R:g}"
    lines.insert(index, "VLINE supl sup PWL(0 0 1 0)")
    return lines


def blocks_decks(setup):
    """The block runs, a power-up a deck: {key: (deck name, text, trace file)}."""
    runs = {(temp, code): False for temp in tc_bench.READING_TEMPS for code in CAL_CODES}
    runs.update({(FIT_TEMPS[0], 16): False, (FIT_TEMPS[2], 16): False, "line": True})
    decks = {}
    for key, line in runs.items():
        temp, code = (27, 16) if line else key
        file = "model_27c_code16_line.txt" if line else f"model_{'m' if temp < 0 else ''}{abs(temp):g}c_code{code}.txt"
        body = ["* madbulkref model bench, a block run: a power-up with the core's nodes",
                *circuit(setup, code), "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                *core_probe(temp, code, file, line=line), ".endc", ".end"]
        decks[key] = (file.replace(".txt", ".sp"), "\n".join(body) + "\n", file)
    return decks


COLUMNS = ("time", "v(vref)", "v(vdd)", "idd", "v(xdut.xcore.a)", "v(xdut.xcore.c)", "v(xdut.n1)", "v(xdut.n2)")


def probes_at(path, what, stop, ends):
    """{column: value} at each of ends, from a power-up whose VREF window before each end passed."""
    try:
        table = read_table(path, columns=len(COLUMNS))
        names = tuple(name.lower() for name in table.names)
        if names != COLUMNS:
            raise MeasureError(f"{path}: columns {' '.join(names)}, not {' '.join(COLUMNS)}")
        time = table.column(0)
        if abs(time[-1] - stop) > 1e-3 * stop:
            raise MeasureError(f"the transient stops at {time[-1] * 1e6:g} us, not {stop * 1e6:g} us")
        values = []
        for end in ends:
            window = check_window(time, table.column(1), end=end, lo=tc_bench.VREF_MIN, hi=tc_bench.VREF_MAX)
            if not window.ok:
                raise MeasureError(window.why())
            at = int(np.searchsorted(time, end, side="right") - 1)
            values.append({name: float(table.column(i)[at]) for i, name in enumerate(COLUMNS)})
    except MeasureError as error:
        raise BenchError(f"{what}: {error}") from None
    return values, {name: table.column(i) for i, name in enumerate(COLUMNS)}


def fit(setup, files, out):
    """Parameters from the block runs; returns (Params, readings for the picker)."""
    probes, readings = {}, {}
    for key, file in files.items():
        if key == "line":
            continue
        temp, code = key
        (probes[key],), table = probes_at(setup.folder / file, f"the power-up at {temp:g} C, code {code}",
                                          tc_bench.POWERUP, [tc_bench.POWERUP])
        if temp in tc_bench.READING_TEMPS:
            readings[temp, code] = probes[key]["v(vref)"]
        if key == (27, 16):
            start = table
    (before, after), _ = probes_at(setup.folder / files["line"], "the supply step at 27 C, code 16", LINE_END,
                                   [tc_bench.POWERUP, LINE_END])

    veb = [probes[t, 16]["v(xdut.xcore.a)"] for t in FIT_TEMPS]
    dvbe = [probes[t, 16]["v(xdut.xcore.a)"] - probes[t, 16]["v(xdut.xcore.c)"] for t in FIT_TEMPS]
    veb0, vg0, xti = fit_veb(FIT_TEMPS, veb)
    lnn0, lnn1 = fit_lnn(FIT_TEMPS, dvbe)

    # offset at the taps, a line in temperature, and N1's share of VA at 27 C
    p27 = probes[27, 16]
    offsets = [probes[t, 16]["v(xdut.n1)"] - probes[t, 16]["v(xdut.n2)"] for t in FIT_TEMPS]
    vos1, vos0 = np.polyfit(np.array(FIT_TEMPS) - T0_C, offsets, 1)
    alpha = p27["v(xdut.n1)"] / p27["v(xdut.xcore.a)"]

    # R3/R2 and R3/R1 against dVBE less the offset's share, then the trim step
    less = [dvbe[i] - offsets[i] / alpha for i in range(len(FIT_TEMPS))]
    x, b = solve_ratios([probes[t, 16]["v(vref)"] for t in FIT_TEMPS], veb, less)
    step = trim_step(p27["v(vref)"], probes[27, 0]["v(vref)"], probes[27, 0]["v(xdut.xcore.a)"], x)
    r3 = R3_UNITS * rppd(UNIT_L) + rppd(R3_PIECE_L)
    r2c, r1 = r3 / x, r3 / b

    kline = (after["v(vref)"] - before["v(vref)"]) / (LINE_STEP * before["v(vref)"])
    tau = startup_tau(start["time"], start["v(vref)"], start["v(vdd)"])
    params = Params(T0_C + KELVIN, veb0, vg0, xti, lnn0, lnn1, r1, r2c, step * r2c, r3, float(vos0), float(vos1), alpha, kline,
                    setup.vdd, VON, tau)
    print(f"model_bench: {params.model_line()}", file=out)
    return params, readings


def model_deck(params, setup, code, temps):
    bits = tc_bench.trim_bits(code)
    v = f"{setup.vdd:g}"
    lines = ["* madbulkref model bench, the compiled model at one code", params.model_line(),
             f"VSUP vdd 0 DC {v}"]
    for bit, value in enumerate(bits):
        lines.append(f"RTB{bit} trim{bit} {'vdd' if value else '0'} 10k")
    lines += ["NMODEL vdd 0 vref trim0 trim1 trim2 trim3 trim4 mbr", "CLOAD vref 0 10p", "",
              ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temp in temps:
        lines += [f"option temp={temp:g}", "op", f"print v(vref) > model_{'m' if temp < 0 else ''}{abs(temp):g}c.txt",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def codes_deck(params, setup, temps):
    """Every code at once: 32 model instances, each with its own pins, on one supply."""
    v = f"{setup.vdd:g}"
    lines = ["* madbulkref model bench, the compiled model at every code", params.model_line(),
             f"VSUP vdd 0 DC {v}"]
    for code in CODES:
        for bit, value in enumerate(tc_bench.trim_bits(code)):
            lines.append(f"RTB{code}_{bit} t{code}_{bit} {'vdd' if value else '0'} 10k")
        pins = " ".join(f"t{code}_{bit}" for bit in range(5))
        lines += [f"NMODEL{code} vdd 0 vref{code} {pins} mbr", f"CLOAD{code} vref{code} 0 10p"]
    lines += ["", ".control", f"pre_osdi {OSDI}", "set num_threads=1"]
    vrefs = " ".join(f"v(vref{code})" for code in CODES)
    for temp in temps:
        lines += [f"option temp={temp:g}", "op", f"print {vrefs} > codes_{'m' if temp < 0 else ''}{abs(temp):g}c.txt",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_codes(setup, params, temps, runner):
    """VREF of the model at every code and temperature, shape (32, temps)."""
    files = [f"codes_{'m' if temp < 0 else ''}{abs(temp):g}c.txt" for temp in temps]
    simulate(setup, "model_codes.sp", codes_deck(params, setup, temps), files, runner)
    table = np.empty((len(CODES), len(temps)))
    for column, (temp, file) in enumerate(zip(temps, files)):
        try:
            text = (setup.folder / file).read_text()
        except OSError:
            raise BenchError(f"the model at every code, {temp:g} C, wrote no {file}") from None
        for code in CODES:
            found = [line.split("=")[1] for line in text.splitlines()
                     if line.strip().startswith(f"v(vref{code})") and "=" in line]
            if len(found) != 1:
                raise BenchError(f"the model at {temp:g} C: no single v(vref{code}) in {file}")
            table[code, column] = float(found[0])
    return table


def tc_excess(temps, table, code):
    """The box TC at code less the least over every code (ppm/C), and the code of that least."""
    tcs = [box_tc_ppm(temps, curve) for curve in table]
    best = int(np.argmin(tcs))
    return tcs[code] - tcs[best], best


def model_curve(setup, params, code, temps, runner):
    files = [f"model_{'m' if temp < 0 else ''}{abs(temp):g}c.txt" for temp in temps]
    simulate(setup, "model_curve.sp", model_deck(params, setup, code, temps), files, runner)
    values = []
    for temp, file in zip(temps, files):
        path = setup.folder / file
        try:
            text = path.read_text()
        except OSError:
            raise BenchError(f"the model at {temp:g} C wrote no {file}") from None
        found = [line.split("=")[1] for line in text.splitlines() if line.strip().startswith("v(vref)")]
        if len(found) != 1:
            raise BenchError(f"the model at {temp:g} C: no single v(vref) in {file}")
        values.append(float(found[0]))
    return np.array(values)


def run(setup, runner=run_ngspice, out=sys.stdout):
    """Returns the figures {name: value}; raises BenchError."""
    if not OSDI.is_file():
        raise BenchError(f"no compiled model {OSDI} (make model)")
    decks = blocks_decks(setup)
    simulate_each(setup, decks.values(), runner)
    params, readings = fit(setup, {key: file for key, (_, _, file) in decks.items()}, out)
    try:
        code = pick(readings).code
    except PickerError as error:
        raise BenchError(f"the picker: {error}") from None

    decks = tc_bench.curve_decks(setup, code)
    simulate_each(setup, decks.values(), runner)
    temps = sorted(decks)
    transistors = np.array([checked_powerup(setup.folder / decks[t][2], f"the power-up at {t:g} C, code {code}")
                            for t in temps])
    model = model_curve(setup, params, code, temps, runner)
    grid = model_curve(setup, params, code, SWEEP_GRID, runner)
    typical = model_curve(setup, params, 16, (T0_C,), runner)
    excess, best = tc_excess(SWEEP_GRID, model_codes(setup, params, SWEEP_GRID, runner), code)
    for temp, m, t in zip(temps, model, transistors):
        print(f"model_bench: {temp:g} C, code {code}: model {m:.6f} V, transistors {t:.6f} V", file=out)
    print(f"model_bench: the model's least box TC is at code {best}", file=out)
    return {"code": code,
            "err_mv": float(np.max(np.abs(model - transistors)) * 1e3),
            "vref_v": float(typical[0]),
            "tc_ppm": box_tc_ppm(SWEEP_GRID, grid),
            "tc_excess_ppm": float(excess)}


def main(argv=None, env=None, runner=run_ngspice, out=None):
    out = out or sys.stdout
    argparse.ArgumentParser(prog="model_bench.py", description="madbulkref's model bench at one corner").parse_args(argv)
    try:
        setup = setup_from(os.environ if env is None else env)
        figures = run(setup, runner, out)
    except (BenchError, PickerError) as error:
        print(f"model_bench: failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {figures['code']}", file=out)
    for name in ("err_mv", "vref_v", "tc_ppm", "tc_excess_ppm"):
        print(f"{name} = {figures[name]:.6g}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
