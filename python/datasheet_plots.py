"""The datasheet's plots, from the benches' run folders."""

import argparse
import io
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ac_bench  # noqa: E402
from mbr.measures import CheckFailed, MeasureError, check_window, read_table, read_tran, settle_after  # noqa: E402
from tc_bench import BenchError, Setup, checked_powerup, run_ngspice, trim_bits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "datasheet" / "runs" / "spec"
WORK = ROOT / "build" / "datasheet" / "plots"
PLOTS = ROOT / "doc" / "plots"
TOP = ROOT / "spice" / "madbulkref.spice"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2e8b57", "ff_hot": "#c0392b"}
# labels where a plot sets its own supply and temperature
PROCESS = {"tt": "tt", "ss_cold": "ss, wcs passives", "ff_hot": "ff, bcs passives"}
RAMP_END = 11e-6  # s: the start-up bench's ramp ends here
PSRR_SWEEP = "ac dec 20 10 10meg"
SUPPLY_TOP, SUPPLY_BOTTOM = 1.32, 0.80  # V: the supply sweep's ends
SUPPLY_HOLD, SUPPLY_FALL = 100e-6, 400e-6  # s: power-up and hold, then the fall to the bottom
SUPPLY_POINTS = (("tt", -40), ("tt", 27), ("tt", 125), ("ss_cold", -40), ("ff_hot", 125))
DROPOUT_BAND = 0.01  # VREF within 1% of its 1.2 V value
FIGURE_LINE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    """A run folder or a trace that can't make its plot."""


# ----------------------------------------------------------------------------- run folders


def point(runs, bench, name):
    """The folder of one run of a bench, as signoff names it (tt_vdd_1.2, ss_cold_temp_125_vdd_1.0)."""
    folder = Path(runs) / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    return folder


def figures(text):
    """The name = number lines of a log."""
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def setup_of(folder, work, vdd):
    """A Setup for our own decks on the run's header and cells, working in work."""
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise DatasheetError(f"no such file: {path}")
    work.mkdir(parents=True, exist_ok=True)
    return Setup(header.resolve(), cells.resolve(), TOP, work.resolve(), vdd, folder.name)


# ----------------------------------------------------------------------------- temperature


@dataclass(frozen=True)
class TempCurve:
    code: int
    tc_ppm: float
    temps: np.ndarray
    vref: np.ndarray


POWERUP_FILE = re.compile(r"^powerup_(m?)(\d+)c_code(\d+)\.txt$")


def temp_curve(folder):
    """The tc bench's curve at its picked code: the code and box TC it printed, and each
    power-up's last VREF where its window passes."""
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"no such file: {log}")
    printed = figures(log.read_text(errors="replace"))
    if "code" not in printed or "tc_ppm" not in printed:
        raise DatasheetError(f"{log}: no code and tc_ppm printed")
    code = int(printed["code"])
    points = {}
    for path in folder.iterdir():
        found = POWERUP_FILE.match(path.name)
        if found and int(found[3]) == code:
            temp = -int(found[2]) if found[1] else int(found[2])
            try:
                points[temp] = checked_powerup(path, path.name)
            except BenchError as error:
                raise DatasheetError(f"{folder}: {error}") from None
    if len(points) < 3:
        raise DatasheetError(f"{folder}: {len(points)} power-ups at code {code}, fewer than 3")
    temps = np.array(sorted(points), float)
    return TempCurve(code, printed["tc_ppm"], temps, np.array([points[t] for t in sorted(points)]))


# ----------------------------------------------------------------------------- spread


def spread(folders):
    """VREF of each mismatch sample: the mean of its checked window. A sample that fails
    its window stops the plot, since leaving it out would narrow the spread."""
    values = []
    for folder in folders:
        trace = read_tran(folder / "tran.txt")
        window = check_window(trace.time, trace.vref)
        if not window.ok:
            raise DatasheetError(f"{folder}: {window.why()}")
        values.append(window.mean)
    if len(values) < 10:
        raise DatasheetError(f"{len(values)} samples, fewer than 10")
    return np.array(values)


def sample_folders(runs):
    folders = sorted((Path(runs) / "vref").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"no mismatch samples under {Path(runs) / 'vref'}")
    return folders


# ----------------------------------------------------------------------------- loop and supply


@dataclass(frozen=True)
class Margin:
    ugf_hz: float
    pm_deg: float
    gain_db: float


def margin(freq, gain_db, phase_deg):
    """Unity-gain frequency (first fall through 0 dB, interpolated on log f), phase margin
    there (180 + phase), and the gain at the lowest frequency."""
    freq, gain_db, phase_deg = (np.asarray(a, float) for a in (freq, gain_db, phase_deg))
    if not (freq.shape == gain_db.shape == phase_deg.shape) or freq.size < 2:
        raise DatasheetError("frequency, gain and phase differ in length or hold under two points")
    if np.any(np.diff(freq) <= 0):
        raise DatasheetError("the frequencies do not increase")
    falls = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if gain_db[0] <= 0 or falls.size == 0:
        raise DatasheetError("the gain does not fall through 0 dB within the sweep")
    i = int(falls[0])
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    log_f = np.log10(freq[i]) + share * (np.log10(freq[i + 1]) - np.log10(freq[i]))
    phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
    return Margin(float(10 ** log_f), float(180 + phase), float(gain_db[0]))


def dropout(vdd, vref, nominal=1.2, band=DROPOUT_BAND):
    """The least supply down to which VREF stays within band of its value at nominal, on a
    falling supply sweep. None where it stays within band to the sweep's lowest supply."""
    vdd, vref = np.asarray(vdd, float), np.asarray(vref, float)
    if vdd.shape != vref.shape or vdd.size < 3:
        raise DatasheetError("supply and VREF differ in length or hold under three points")
    if np.any(np.diff(vdd) > 0):
        raise DatasheetError("the supply does not fall along the sweep")
    if not vdd[-1] < nominal < vdd[0]:
        raise DatasheetError(f"the sweep from {vdd[0]:g} to {vdd[-1]:g} V does not pass {nominal:g} V")
    reference = float(np.interp(nominal, vdd[::-1], vref[::-1]))
    below = vdd <= nominal
    outside = np.flatnonzero(below & (np.abs(vref - reference) > band * reference))
    if outside.size == 0:
        return None
    i = int(outside[0])
    edge = reference + np.copysign(band * reference, vref[i] - reference)
    share = (edge - vref[i - 1]) / (vref[i] - vref[i - 1])
    return float(vdd[i - 1] + share * (vdd[i] - vdd[i - 1]))


# ----------------------------------------------------------------------------- own runs


def use_runs_init(runs):
    """ngspice's start-up file of the runs (the kit's OSDI models, one thread)."""
    init = Path(runs).parent / "spice"
    if not (init / ".spiceinit").is_file():
        raise DatasheetError(f"no .spiceinit in {init}")
    os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())


def ac_run(folder, work, deck, name, control_edit, data_file, vdd):
    """The bench's own AC deck, from a checked power-up on the run's header and cells, with
    its control section edited to write data_file. Returns the data's table."""
    setup = setup_of(folder, work, vdd)
    title, circuit, control = ac_bench.split_deck(Path(deck).read_text())
    text = "\n".join([title, *circuit, ".control", *control_edit(control), ".endc", ".end"]) + "\n"
    (work / data_file).unlink(missing_ok=True)
    printed = io.StringIO()
    try:
        if not ac_bench.run(setup, text, name, run_ngspice, printed):
            raise DatasheetError(f"{folder.name} {name}: {printed.getvalue().strip()}")
    except BenchError as error:
        raise DatasheetError(f"{folder.name} {name}: {error}") from None
    return read_table(work / data_file), figures(printed.getvalue())


def psrr_control(control):
    sweeps = [i for i, line in enumerate(control) if line.strip().startswith("ac ")]
    if len(sweeps) != 1:
        raise DatasheetError(f"the psrr deck has {len(sweeps)} ac lines, not one")
    edited = list(control)
    edited[sweeps[0]] = PSRR_SWEEP
    return edited + ["wrdata psrr_ac.txt rej"]


def loop_control(control):
    return list(control) + ["let mag = db(tt)", "let ph = 180/pi*unwrap(cph(tt))", "wrdata loop_ac.txt mag ph"]


def supply_deck(setup, temp):
    """Power-up to the top of the range at code 16, hold, then a slow fall to the bottom."""
    top, bottom = f"{SUPPLY_TOP:g}", f"{SUPPLY_BOTTOM:g}"
    end = (SUPPLY_HOLD + SUPPLY_FALL) * 1e6
    lines = [f"* madbulkref supply sweep, {top} to {bottom} V, {temp:g} C, code 16",
             f'.include "{setup.header}"', f'.include "{setup.netlist}"', f'.include "{setup.top}"',
             f"VSUP sup 0 PWL(0 0 10u {top} {SUPPLY_HOLD * 1e6:g}u {top} {end:g}u {bottom})",
             "RSUP sup vdd 10"]
    for bit, value in enumerate(trim_bits(16)):
        lines += [f"RTB{bit} trim{bit} {'vdd' if value else '0'} 10k"]
    lines += ["XDUT vdd 0 vref trim0 trim1 trim2 trim3 trim4 madbulkref", "CLOAD vref 0 10p",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option temp={temp:g}",
              f"tran 0.5u {end:g}u 0 0.05u", "let idd = -i(VSUP)", "wrdata supply.txt v(vref) v(vdd) idd",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_sweep(folder, work, temp):
    """VDD and VREF along the fall, after the window at the top passed."""
    setup = setup_of(folder, work, SUPPLY_TOP)
    deck = work / "supply.sp"
    deck.write_text(supply_deck(setup, temp))
    (work / "supply.txt").unlink(missing_ok=True)
    try:
        run_ngspice(deck)
    except BenchError as error:
        raise DatasheetError(f"{folder.name} at {temp:g} C: {error}") from None
    trace = read_tran(work / "supply.txt")
    window = check_window(trace.time, trace.vref, end=SUPPLY_HOLD)
    if not window.ok:
        raise DatasheetError(f"{folder.name} at {temp:g} C: {window.why()}")
    fall = trace.time >= SUPPLY_HOLD
    return trace.vdd[fall], trace.vref[fall]


# ----------------------------------------------------------------------------- plots


def figure(width=6.0, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt, plt.figure(figsize=(width, height), dpi=100)


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size / 1e3:.0f} kB)")


def plot_temp(runs, out):
    plt, fig = figure()
    axes = fig.add_subplot()
    for corner in CORNERS:
        curve = temp_curve(point(runs, "tc", f"{corner}_vdd_1.2"))
        axes.plot(curve.temps, curve.vref * 1e3, "o-", markersize=3, color=COLOURS[corner],
                  label=f"{PROCESS[corner]}, code {curve.code}, {curve.tc_ppm:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature at the picked code, 1.2 V")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=3, fontsize=7)
    save(plt, fig, out / "vref_temperature.png")


def plot_supply(runs, work, out):
    plt, fig = figure()
    axes = fig.add_subplot()
    styles = {-40: ":", 27: "-", 125: "--"}
    for corner, temp in SUPPLY_POINTS:
        vdd, vref = supply_sweep(point(runs, "tc", f"{corner}_vdd_1.2"), work / f"supply_{corner}_{temp}", temp)
        low = dropout(vdd, vref)
        note = f"within 1% down to {low:.3f} V" if low else f"within 1% down to {SUPPLY_BOTTOM:g} V"
        axes.plot(vdd, vref * 1e3, styles[temp], color=COLOURS[corner], label=f"{PROCESS[corner]}, {temp} C, {note}")
    axes.axvspan(1.0, 1.32, color="#dddddd", alpha=0.5, lw=0)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against VDD, code 16, supply falling at 1.3 mV/us")
    axes.legend()
    save(plt, fig, out / "vref_supply.png")


def plot_psrr(runs, work, out):
    plt, fig = figure()
    axes = fig.add_subplot()
    for corner in CORNERS:
        table, printed = ac_run(point(runs, "psrr", f"{corner}_vdd_1.0"), work / f"psrr_{corner}",
                                ROOT / "benches" / "psrr.sp", "psrr", psrr_control, "psrr_ac.txt", 1.0)
        at = printed.get("psrr_db")
        axes.semilogx(table.column(0), table.column(1), color=COLOURS[corner],
                      label=f"{corner}, {at:.1f} dB at 10 kHz" if at is not None else corner)
    axes.axvline(10e3, color="grey", lw=0.8)
    axes.axhline(40, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at 1.0 V, 10 pF on VREF")
    axes.legend()
    save(plt, fig, out / "psrr.png")


def plot_loop(runs, work, out):
    plt, fig = figure(height=4.4)
    gain, phase = fig.add_subplot(2, 1, 1), fig.add_subplot(2, 1, 2)
    for corner in CORNERS:
        table, _ = ac_run(point(runs, "loop", f"{corner}_cload_10p_vdd_1.0"), work / f"loop_{corner}",
                          ROOT / "benches" / "loop.sp", "loop", loop_control, "loop_ac.txt", 1.0)
        freq, mag, ph = table.column(0), table.column(1), table.column(2)
        found = margin(freq, mag, ph)
        label = f"{corner}, {found.ugf_hz / 1e3:.0f} kHz, {found.pm_deg:.0f} deg"
        gain.semilogx(freq, mag, color=COLOURS[corner], label=label)
        phase.semilogx(freq, ph, color=COLOURS[corner])
    gain.axhline(0, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 100)
    gain.set_title("Loop gain broken at VG, 1.0 V, 10 pF on VREF")
    gain.legend()
    phase.axhline(-180, color="grey", lw=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(plt, fig, out / "loop.png")


def plot_startup(runs, out):
    plt, fig = figure(height=4.4)
    for index, temp in enumerate((-40, 125)):
        axes = fig.add_subplot(2, 1, index + 1)
        for corner in CORNERS:
            trace = read_tran(point(runs, "startup", f"{corner}_temp_{temp}_vdd_1.0") / "tran.txt")
            try:
                label = f"{PROCESS[corner]}, settled {settle_after(trace, RAMP_END) * 1e6:.1f} us after the ramp"
            except CheckFailed as failed:
                raise DatasheetError(f"start-up at {corner}, {temp} C: {failed.reason}") from None
            axes.plot(trace.time * 1e6, trace.vref, color=COLOURS[corner], label=label)
            if corner == "tt":
                axes.plot(trace.time * 1e6, trace.vdd, color="grey", lw=0.8, label="VDD")
        axes.set_xlim(0, 60)
        axes.set_ylabel("V")
        axes.set_title(f"Start-up, 10 us ramp to 1.0 V, {temp} C", fontsize=8)
        axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("time (us)")
    save(plt, fig, out / "startup.png")


def plot_spread(runs, out):
    values = spread(sample_folders(runs)) * 1e3
    mean, sigma = values.mean(), values.std(ddof=1)
    plt, fig = figure()
    axes = fig.add_subplot()
    axes.hist(values, bins=12, color=COLOURS["tt"], alpha=0.8)
    for k in (-3, 3):
        axes.axvline(mean + k * sigma, color="grey", ls="--", lw=0.8, label="mean and 3 sigma" if k < 0 else None)
    axes.axvline(mean, color="grey", lw=0.8)
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"VREF before trim over mismatch, tt, 1.2 V, 27 C, code 16\n{values.size} samples, "
                   f"mean {mean:.1f} mV, sigma {sigma:.2f} mV ({100 * sigma / mean:.2f}%)")
    axes.legend()
    save(plt, fig, out / "spread.png")


PLOTS_BY_NAME = {
    "temperature": lambda args: plot_temp(args.runs, args.out),
    "supply": lambda args: plot_supply(args.runs, args.work, args.out),
    "psrr": lambda args: plot_psrr(args.runs, args.work, args.out),
    "loop": lambda args: plot_loop(args.runs, args.work, args.out),
    "startup": lambda args: plot_startup(args.runs, args.out),
    "spread": lambda args: plot_spread(args.spread or args.runs, args.out),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="the runs' spec folder (signoff sim or run --out)")
    parser.add_argument("--spread", type=Path, help="the spec folder of the vref run with mismatch (default: --runs)")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for our own decks")
    parser.add_argument("--out", type=Path, default=PLOTS)
    parser.add_argument("plots", nargs="*", help=f"some plots only: {', '.join(PLOTS_BY_NAME)}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS_BY_NAME]
    if unknown:
        parser.error(f"no such plot: {', '.join(unknown)}")
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        if not args.runs.is_dir():
            raise DatasheetError(f"no such folder: {args.runs}")
        use_runs_init(args.runs)
        for name in args.plots or PLOTS_BY_NAME:
            PLOTS_BY_NAME[name](args)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet_plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
