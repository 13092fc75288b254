"""Transient measures and the window check of the benches."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

VREF_MIN = 0.570  # V, the window's range (architecture, section "Benches")
VREF_MAX = 0.630  # V
RIPPLE_MAX = 1e-3  # V peak to peak, strictly under
WINDOW_S = 20e-6  # s, the checked window at the end of a trace or of a supply level
SETTLE_BAND = 0.01  # settling: within 1% of the final value (the specification's start-up row)

MIN_POINTS = 8  # rows a trace needs at all
MIN_WINDOW_POINTS = 10  # samples a 20 us window needs before its ripple means anything

TRAN_FILE = "tran.txt"
TRAN_COLUMNS = ("time", "vref", "vdd", "idd")


class MeasureError(Exception):
    """The input can't be measured: missing, garbled, too short, or outside what was asked."""


class CheckFailed(Exception):
    """The window check failed, so the figure that rests on it is not printed."""

    def __init__(self, reason, window=None):
        super().__init__(reason)
        self.reason = reason
        self.window = window


@dataclass(frozen=True)
class Table:
    """A wrdata file: the vector names and the numbers, one column a vector, first the scale."""

    path: Path
    names: tuple
    data: np.ndarray  # shape (rows, columns)

    def column(self, index):
        return self.data[:, index]


@dataclass(frozen=True)
class Trace:
    """A transient trace under the project's column contract."""

    path: Path
    time: np.ndarray
    vref: np.ndarray
    vdd: np.ndarray
    idd: np.ndarray


def read_table(path, columns=None, min_points=MIN_POINTS):
    """Read a wrdata file written with wr_singlescale and wr_vecnames. Raise MeasureError on
    a missing file, a missing header, a wrong column count, a non-numeric or non-finite
    field, a scale that does not strictly increase, or fewer than min_points rows.

    Lines starting with '#' before the header are skipped: the project's generated test
    inputs say there what made them. ngspice writes none.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read: {error}") from None
    first = 0
    while first < len(lines) and (lines[first].startswith("#") or not lines[first].strip()):
        first += 1
    if first == len(lines):
        raise MeasureError(f"{path}: empty")
    names = tuple(lines[first].split())
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    if columns is not None and len(names) != columns:
        raise MeasureError(f"{path}: {len(names)} columns ({' '.join(names)}), not {columns}")
    rows = []
    for number, line in enumerate(lines[first + 1:], start=first + 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a field is not a number: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < min_points:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {min_points}")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: the scale ({names[0]}) does not increase after row {bad + 1} "
                           f"({data[bad, 0]:g} then {data[bad + 1, 0]:g})")
    return Table(path, names, data)


def read_tran(path):
    """Read a transient trace under the project's contract (time, vref, vdd, idd)."""
    table = read_table(path, columns=len(TRAN_COLUMNS))
    if table.names[0].lower() != "time":
        raise MeasureError(f"{table.path}: the first column is {table.names[0]}, not time")
    return Trace(table.path, *(table.column(index) for index in range(len(TRAN_COLUMNS))))


def tran_path(file=None):
    """The trace to read: the given file, else tran.txt in $SIGNOFF_DIR, else in the current folder."""
    if file:
        return Path(file)
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / TRAN_FILE


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------- windows


@dataclass(frozen=True)
class Window:
    """VREF over [start, end]: time-weighted mean, least and greatest value."""

    start: float
    end: float
    mean: float
    vmin: float
    vmax: float
    samples: int
    label: str
    lo: float = VREF_MIN
    hi: float = VREF_MAX

    @property
    def pp(self):
        return self.vmax - self.vmin

    @property
    def in_range(self):
        return self.lo <= self.vmin and self.vmax <= self.hi

    @property
    def quiet(self):
        return self.pp < RIPPLE_MAX

    @property
    def ok(self):
        return self.in_range and self.quiet

    def why(self):
        """What failed, in plain words; empty where the window passes."""
        span = f"{self.label} span {self.vmin:.4f} to {self.vmax:.4f} V"
        parts = []
        if not self.in_range:
            parts.append(f"outside {self.lo:.3f} to {self.hi:.3f} V")
        if not self.quiet:
            parts.append(f"{self.pp * 1e3:.2f} mV peak to peak, not under {RIPPLE_MAX * 1e3:g} mV")
        return f"{span}, {' and '.join(parts)}" if parts else ""


def _piece(time, values, start, end):
    """The samples in [start, end], with the values at start and end interpolated."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return t, v


def time_mean(time, values, start, end):
    """Time-weighted (trapezoidal) mean of values over [start, end]."""
    t, v = _piece(time, values, start, end)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def check_window(time, vref, end=None, length=WINDOW_S, label=None, lo=VREF_MIN, hi=VREF_MAX):
    """VREF over [end - length, end] (end defaults to the trace's end). Returns a Window whose
    ok says whether the check passed; raises MeasureError where the trace does not cover the
    window or holds too few samples in it."""
    time, vref = np.asarray(time, float), np.asarray(vref, float)
    span = time[-1] - time[0]
    end = time[-1] if end is None else float(end)
    start = end - length
    if end > time[-1] + 1e-9 * span:
        raise MeasureError(f"the window ending at {end * 1e6:g} us ends after the trace ({time[-1] * 1e6:g} us)")
    end = min(end, time[-1])
    if start < time[0]:
        raise MeasureError(f"the trace starts at {time[0] * 1e6:g} us, after the window's start at {start * 1e6:g} us")
    samples = int(np.count_nonzero((time >= start) & (time <= end)))
    if samples < MIN_WINDOW_POINTS:
        raise MeasureError(f"{samples} samples in the window from {start * 1e6:g} to {end * 1e6:g} us, "
                           f"fewer than {MIN_WINDOW_POINTS}: the trace is too coarse to show ripple")
    t, v = _piece(time, vref, start, end)
    label = label or f"VREF's last {length * 1e6:g} us"
    return Window(start, end, time_mean(time, vref, start, end), float(v.min()), float(v.max()), samples, label, lo, hi)


def require(window):
    """The window's mean where the check passed; else raise CheckFailed with the reason."""
    if not window.ok:
        raise CheckFailed(window.why(), window)
    return window.mean


# ----------------------------------------------------------------------------- settling


def settle_time(time, vref, ramp_end, final, band=SETTLE_BAND):
    """Time from ramp_end until VREF stays within band * |final| of final, with the last
    crossing into the band interpolated linearly. 0 if VREF is already inside at ramp_end.
    Raises CheckFailed if VREF is outside the band at the trace's end."""
    time, vref = np.asarray(time, float), np.asarray(vref, float)
    if not time[0] <= ramp_end < time[-1]:
        raise MeasureError(f"the ramp's end, {ramp_end * 1e6:g} us, is outside the trace "
                           f"({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)")
    tolerance = band * abs(final)
    after = time > ramp_end
    t = np.concatenate(([ramp_end], time[after]))
    v = np.concatenate(([np.interp(ramp_end, time, vref)], vref[after]))
    outside = np.abs(v - final) > tolerance
    if outside[-1]:
        raise CheckFailed(f"VREF ends at {v[-1]:.4f} V, outside {band:.0%} of its final value {final:.4f} V")
    if not outside.any():
        return 0.0
    i = int(np.flatnonzero(outside)[-1])  # the last sample outside; i + 1 is inside
    edge = final + math.copysign(tolerance, v[i] - final)
    crossing = t[i] + (edge - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return float(crossing - ramp_end)


def settle_after(trace, ramp_end):
    """Settling time from ramp_end against the checked window at the trace's end. Raises
    CheckFailed where the window fails: a stuck reference has no final value to settle to."""
    final = require(check_window(trace.time, trace.vref))
    return settle_time(trace.time, trace.vref, ramp_end, final)


# ----------------------------------------------------------------------------- supply levels


def level_windows(time, vref, levels, ends, length=WINDOW_S):
    """One checked window a supply level: the last `length` before each level's end.
    levels are the supply values (V), ends the times (s) at which each level ends, in the
    order of the trace. Raises MeasureError where a level is shorter than its window or ends
    outside the trace."""
    levels, ends = [float(level) for level in levels], [float(end) for end in ends]
    if not levels or len(levels) != len(ends):
        raise MeasureError(f"{len(levels)} supply levels against {len(ends)} end times")
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise MeasureError("the levels' end times do not increase")
    windows = []
    for index, (level, end) in enumerate(zip(levels, ends)):
        if index and end - length < ends[index - 1]:
            raise MeasureError(f"the {level:g} V level lasts {(end - ends[index - 1]) * 1e6:g} us, "
                               f"shorter than its {length * 1e6:g} us window")
        label = f"VREF's last {length * 1e6:g} us at the {level:g} V level (to {end * 1e6:g} us)"
        windows.append(check_window(time, vref, end=end, length=length, label=label))
    return windows


# ----------------------------------------------------------------------------- loop gain

LOOP_FILE = "loopgain.txt"
LOOP_COLUMNS = ("frequency", "loop_re", "loop_im")
SIGN_PHASE_DEG = 45.0  # the loop's phase at the sweep's start must lie this close to 0
START_HZ = 1.5  # the sweep must start at or below this frequency
GAIN_AT_HZ = 10.0  # the low-frequency loop gain is read here


@dataclass(frozen=True)
class LoopFigures:
    """A loop gain's figures. pm_deg is the least margin over every 0 dB crossing, gm_db the
    least over every crossing of -180 deg (or another odd multiple of 180); either is None
    where the band has no such crossing, and `missing` says why."""

    start_phase_deg: float
    gain_db: float
    crossings: tuple  # (frequency in Hz, phase margin in deg), one a 0 dB crossing
    phase_crossings: tuple  # (frequency in Hz, gain margin in dB), one a -180 deg crossing
    pm_deg: float | None
    ugf_hz: float | None
    gm_db: float | None
    gm_hz: float | None
    missing: tuple

    def lines(self):
        """The bench's printout: name = value, then what could not be measured."""
        out = [f"phase_1hz_deg = {self.start_phase_deg:.4g}", f"gain_db = {self.gain_db:.6g}",
               f"crossings = {len(self.crossings)}"]
        if self.pm_deg is not None:
            out += [f"pm_deg = {self.pm_deg:.6g}", f"ugf_khz = {self.ugf_hz / 1e3:.6g}"]
        if self.gm_db is not None:
            out += [f"gm_db = {self.gm_db:.6g}", f"gm_khz = {self.gm_hz / 1e3:.6g}"]
        return out + [f"loop: {why}" for why in self.missing]


def read_loop(path):
    """Frequency and complex loop gain from the loop bench's wrdata file."""
    table = read_table(path, columns=len(LOOP_COLUMNS))
    if tuple(name.lower() for name in table.names) != LOOP_COLUMNS:
        raise MeasureError(f"{table.path}: columns {' '.join(table.names)}, not {' '.join(LOOP_COLUMNS)}")
    return table.column(0), table.column(1) + 1j * table.column(2)


def _between(x0, x1, y0, y1, y):
    """Where a line from (x0, y0) to (x1, y1) takes the value y."""
    return x0 + (y - y0) * (x1 - x0) / (y1 - y0)


def loop_figures(frequency, loop):
    """The figures of a loop gain T(f) = -(return ratio), so a stable negative-feedback loop
    starts near 0 deg. Raises CheckFailed where its phase at the sweep's start is more than
    45 deg from 0 (a loop of the wrong sign starts near 180 deg), and MeasureError where the
    sweep does not start near 1 Hz or T is zero somewhere."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency[0] <= 0 or frequency[0] > START_HZ or frequency[-1] < GAIN_AT_HZ:
        raise MeasureError(f"the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz: it must start at or "
                           f"below {START_HZ:g} Hz and pass {GAIN_AT_HZ:g} Hz")
    if np.any(np.abs(loop) == 0):
        raise MeasureError("the loop gain is zero at some frequency")

    start = math.degrees(float(np.angle(loop[0])))
    if abs(start) > SIGN_PHASE_DEG:
        raise CheckFailed(f"the loop's phase at {frequency[0]:g} Hz is {start:.1f} deg, more than "
                          f"{SIGN_PHASE_DEG:g} deg from 0: the loop has the wrong sign")

    # Phase unwrapped from its principal value at the start, so it reads 0 to -360 and on.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase += start - phase[0]
    gain = 20 * np.log10(np.abs(loop))
    decade = np.log10(frequency)

    crossings = []
    for i in np.flatnonzero((gain[:-1] > 0) != (gain[1:] > 0)):
        at = _between(decade[i], decade[i + 1], gain[i], gain[i + 1], 0.0)
        crossings.append((10 ** at, 180 + float(np.interp(at, decade[i:i + 2], phase[i:i + 2]))))

    # odd multiples of 180 deg: turn = floor((phase + 180)/360) steps where one is crossed
    phase_crossings = []
    turn = np.floor((phase + 180) / 360)
    for i in np.flatnonzero(turn[:-1] != turn[1:]):
        for k in range(int(min(turn[i], turn[i + 1])) + 1, int(max(turn[i], turn[i + 1])) + 1):
            edge = 360 * k - 180
            at = _between(decade[i], decade[i + 1], phase[i], phase[i + 1], edge)
            phase_crossings.append((10 ** at, -float(np.interp(at, decade[i:i + 2], gain[i:i + 2]))))

    missing = []
    pm = gm = None
    if crossings:
        pm = min(crossings, key=lambda crossing: crossing[1])
    else:
        missing.append("no 0 dB crossing in the band: no phase margin")
    if phase_crossings:
        gm = min(phase_crossings, key=lambda crossing: crossing[1])
    else:
        missing.append("no -180 deg crossing in the band: no gain margin")
    return LoopFigures(start, float(np.interp(math.log10(GAIN_AT_HZ), decade, gain)), tuple(crossings),
                       tuple(phase_crossings), pm and pm[1], pm and pm[0], gm and gm[1], gm and gm[0],
                       tuple(missing))
