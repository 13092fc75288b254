"""Post scripts of the transient benches: figures from tran.txt, printed as name = number."""

import argparse
import re
import sys
from pathlib import Path

if __package__ in (None, ""):  # run as a script: python3 python/mbr/post.py
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mbr.measures import (CheckFailed, MeasureError, check_window, level_windows, read_tran, require,
                          settle_after, time_mean, tran_path)

LINE_LOW, LINE_HIGH = 1.0, 1.32  # V: the line-regulation row's supply range
LOW_LEVEL, NOMINAL_LEVEL = 0.95, 1.2  # V: dev095_pct compares these two levels
LEVEL_MATCH = 1e-6  # V: a level given on the command line equals one of these within this

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    """A time as a bench writes it: 1e-5, 10u, 10us, 0.2m."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)s?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return float(match[1]) * _SCALE[match[2]]


def _numbers(kind):
    def parse(text):
        try:
            return [kind(part) for part in text.split(",")]
        except (ValueError, argparse.ArgumentTypeError):
            raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None
    return parse


def figure(out, name, value):
    print(f"{name} = {value:.6g}", file=out)


def not_printed(out, name, reason):
    print(f"{name}: not printed: {reason}", file=out)


def bench_vref(trace, args, out):
    """vref_v: the window's mean; idd_ua: the mean supply current over the same window."""
    window = check_window(trace.time, trace.vref)
    idd = time_mean(trace.time, trace.idd, window.start, window.end)
    if idd <= 0:
        raise MeasureError(f"the mean supply current over the window is {idd * 1e6:.4g} uA, not positive: "
                           "the idd column must be the current into the macro")
    if not window.ok:
        for name in ("vref_v", "idd_ua"):
            not_printed(out, name, window.why())
        return
    figure(out, "vref_v", window.mean)
    figure(out, "idd_ua", idd * 1e6)


def bench_startup(trace, args, out):
    """settle_us: from the ramp's end until VREF stays within 1% of the checked window's mean."""
    try:
        figure(out, "settle_us", settle_after(trace, args.ramp_end) * 1e6)
    except CheckFailed as failed:
        not_printed(out, "settle_us", failed.reason)


def bench_slowramp(trace, args, out):
    """vref_v: the last sample, where the window at the trace's end passes."""
    window = check_window(trace.time, trace.vref)
    if window.ok:
        figure(out, "vref_v", float(trace.vref[-1]))
    else:
        not_printed(out, "vref_v", window.why())


def _level(levels, value):
    found = [index for index, level in enumerate(levels) if abs(level - value) <= LEVEL_MATCH]
    if len(found) != 1:
        raise MeasureError(f"the levels {levels} hold {len(found)} of {value:g} V, not one")
    return found[0]


def bench_line(trace, args, out):
    """dvref_mv over the levels from 1.0 to 1.32 V, all of whose windows must pass; dev095_pct
    from the 0.95 V and 1.2 V levels, gated by those two windows alone."""
    levels = args.levels
    windows = level_windows(trace.time, trace.vref, levels, args.ends)
    band = [i for i, level in enumerate(levels) if LINE_LOW - LEVEL_MATCH <= level <= LINE_HIGH + LEVEL_MATCH]
    if len(band) < 2:
        raise MeasureError(f"dvref_mv needs two levels or more from {LINE_LOW:g} to {LINE_HIGH:g} V; given {levels}")
    low, nominal = _level(levels, LOW_LEVEL), _level(levels, NOMINAL_LEVEL)

    failed = [windows[i].why() for i in band if not windows[i].ok]
    if failed:
        not_printed(out, "dvref_mv", "; ".join(failed))
    else:
        means = [windows[i].mean for i in band]
        figure(out, "dvref_mv", (max(means) - min(means)) * 1e3)

    failed = [windows[i].why() for i in (low, nominal) if not windows[i].ok]
    if failed:
        not_printed(out, "dev095_pct", "; ".join(failed))
    else:
        v_low, v_nominal = require(windows[low]), require(windows[nominal])
        figure(out, "dev095_pct", 100 * abs(v_low - v_nominal) / v_nominal)


BENCHES = {"vref": bench_vref, "startup": bench_startup, "slowramp": bench_slowramp, "line": bench_line}


def parser():
    top = argparse.ArgumentParser(prog="post.py", description=__doc__.split("\n\n")[0])
    benches = top.add_subparsers(dest="bench", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--file", help="the trace to read (default: $SIGNOFF_DIR/tran.txt)")
    benches.add_parser("vref", parents=[common], help="vref_v and idd_ua from the window at the end")
    startup = benches.add_parser("startup", parents=[common], help="settle_us from the ramp's end")
    startup.add_argument("--ramp-end", type=seconds, required=True, help="the end of the supply ramp (10u)")
    benches.add_parser("slowramp", parents=[common], help="vref_v, the last sample, where the window passes")
    line = benches.add_parser("line", parents=[common], help="dvref_mv and dev095_pct from supply levels")
    line.add_argument("--levels", type=_numbers(float), required=True, help="supply levels in V, in trace order")
    line.add_argument("--ends", type=_numbers(seconds), required=True, help="each level's end time")
    return top


def main(argv=None, out=None):
    out = out or sys.stdout
    args = parser().parse_args(argv)
    try:
        BENCHES[args.bench](read_tran(tran_path(args.file)), args, out)
    except MeasureError as error:
        print(f"post {args.bench}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
