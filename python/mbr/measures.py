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
