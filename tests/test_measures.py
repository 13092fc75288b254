"""Tests of the transient measures and the post scripts, on made-up traces with known answers."""

import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbr import measures, post
from mbr.measures import CheckFailed, MeasureError, check_window, level_windows, read_tran, settle_time

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+")
HEADER = " time v(vref) v(vdd) idd"
LINE_ARGS = ["--levels", "1.32,1.2,1.1,1.0,0.95", "--ends", "130u,180u,230u,280u,330u"]


def write(path, time, vref, vdd=None, idd=None, header=HEADER):
    time = np.asarray(time, float)
    vdd = np.full_like(time, 1.2) if vdd is None else vdd
    idd = np.full_like(time, 14e-6) if idd is None else idd
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack((time, vref, vdd, idd))]
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")
    return Path(path)


def run_post(argv):
    out = io.StringIO()
    code = post.main(argv, out=out)
    return code, out.getvalue()


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def flat(value=0.600, end=200e-6, step=0.1e-6):
    time = np.arange(0, end + step / 2, step)
    return time, np.full_like(time, value)


# ----------------------------------------------------------------------------- reading


def test_reads_a_trace(tmp_path):
    time, vref = flat()
    trace = read_tran(write(tmp_path / "tran.txt", time, vref, idd=np.full_like(time, 13e-6)))
    assert trace.time[-1] == pytest.approx(200e-6)
    assert trace.vref[5] == pytest.approx(0.6) and trace.vdd[5] == pytest.approx(1.2) and trace.idd[5] == pytest.approx(13e-6)


def test_reads_the_generated_cases_with_their_comment_line():
    trace = read_tran(CASES / "osc_tran.txt")
    assert trace.time[0] == 0 and len(trace.time) > 100


@pytest.mark.parametrize("garble, message", [
    (lambda lines: [" time v(vref) v(vdd)"] + [" ".join(line.split()[:3]) for line in lines[1:]], "columns"),
    (lambda lines: lines[:50] + [" ".join(lines[50].split()[:3])] + lines[51:], "fields"),
    (lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[1], "0.6x", 1)] + lines[51:], "not a number"),
    (lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[1], "nan", 1)] + lines[51:], "NaN"),
    (lambda lines: lines[:50] + [lines[51], lines[50]] + lines[52:], "does not increase"),
    (lambda lines: lines[:50] + [lines[50], lines[50]] + lines[51:], "does not increase"),
    (lambda lines: lines[:6], "fewer than"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: [" temp-sweep v(vref) v(vdd) idd"] + lines[1:], "not time"),
    (lambda lines: [], "empty"),
])
def test_garbled_input_fails(tmp_path, garble, message):
    time, vref = flat()
    good = write(tmp_path / "good.txt", time, vref).read_text().splitlines()
    bad = tmp_path / "tran.txt"
    bad.write_text("\n".join(garble(good)) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_tran(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_tran(tmp_path / "tran.txt")


def test_trace_path_follows_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measures.tran_path() == tmp_path / "tran.txt"
    assert measures.tran_path("x.txt") == Path("x.txt")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measures.tran_path() == Path("tran.txt")


# ----------------------------------------------------------------------------- window


def test_window_mean_is_time_weighted():
    # a slope through the last 20 us, sampled densely in its first half and sparsely in its
    # second: the time-weighted mean is the midpoint value; a plain sample mean is not
    time = np.concatenate((np.arange(0, 190e-6, 0.1e-6), np.arange(190e-6, 200e-6 + 1e-9, 1e-6)))
    vref = 0.600 + 20.0 * (time - 190e-6)  # 0.4 mV over the window, 0.6 V at its middle
    window = check_window(time, vref)
    assert window.ok
    assert window.mean == pytest.approx(0.600, abs=1e-9)
    assert window.vmin == pytest.approx(0.5998, abs=1e-9) and window.vmax == pytest.approx(0.6002, abs=1e-9)
    assert abs(np.mean(vref[time >= 180e-6]) - 0.600) > 2e-5  # the unweighted mean would miss


@pytest.mark.parametrize("value, ok", [(0.5690, False), (0.5710, True), (0.6290, True), (0.6310, False), (0.0, False)])
def test_window_range(value, ok):
    time, vref = flat(value)
    window = check_window(time, vref)
    assert window.ok is ok and window.in_range is ok
    assert ("outside" in window.why()) is not ok


@pytest.mark.parametrize("level, spike", [(0.6296, +0.8e-3), (0.5704, -0.8e-3)])
def test_window_range_holds_every_sample_not_the_mean(level, spike):
    # quiet (0.8 mV), mean inside, one sample across the edge: the window fails
    time, vref = flat(level)
    vref[np.argmin(abs(time - 190e-6))] += spike
    window = check_window(time, vref)
    assert window.quiet and VREF_MIN_MAX[0] < window.mean < VREF_MIN_MAX[1]
    assert not window.ok and "outside" in window.why()


VREF_MIN_MAX = (measures.VREF_MIN, measures.VREF_MAX)


@pytest.mark.parametrize("spike", [+0.9e-3, -0.9e-3, +1.1e-3, -1.1e-3])
@pytest.mark.parametrize("at", [185e-6, 199e-6])
def test_window_ripple_both_signs_and_places(spike, at):
    time, vref = flat()
    vref[np.argmin(abs(time - at))] += spike
    window = check_window(time, vref)
    assert window.pp == pytest.approx(abs(spike), rel=1e-6)
    assert window.quiet is (abs(spike) < 1e-3)
    assert ("peak to peak" in window.why()) is (abs(spike) >= 1e-3)


@pytest.mark.parametrize("at, counted", [(179e-6, False), (181e-6, True)])
def test_window_is_the_last_20_us(at, counted):
    time, vref = flat()
    vref[np.argmin(abs(time - at))] = 0.7
    assert check_window(time, vref).ok is not counted


def test_window_needs_enough_samples():
    time = np.linspace(0, 200e-6, 50)  # 4 us steps: 5 samples in the window
    with pytest.raises(MeasureError, match="too coarse"):
        check_window(time, np.full_like(time, 0.6))


def test_window_outside_the_trace_fails():
    time, vref = flat(end=15e-6)
    with pytest.raises(MeasureError, match="starts"):
        check_window(time, vref)
    time, vref = flat()
    with pytest.raises(MeasureError, match="after the trace"):
        check_window(time, vref, end=250e-6)


# ----------------------------------------------------------------------------- settling

TAU = 5e-6
RAMP_END = 10e-6


def exponential(sign=-1, tau=TAU, step=0.1e-6):
    """0.6 V approached from below (sign -1) or above (+1) with time constant tau after RAMP_END."""
    time = np.arange(0, 200e-6 + step / 2, step)
    vref = 0.600 * (1 + sign * np.exp(-np.clip(time - RAMP_END, 0, None) / tau))
    return time, vref


@pytest.mark.parametrize("sign", [-1, +1])
def test_settle_of_an_exponential(sign):
    # |v - final| = 0.6 exp(-t/tau) meets 1% of 0.6 at t = tau ln 100 = 23.03 us
    time, vref = exponential(sign)
    final = measures.require(check_window(time, vref))
    assert settle_time(time, vref, RAMP_END, final) == pytest.approx(TAU * math.log(100), abs=0.02e-6)
    assert measures.settle_after(measures.Trace(None, time, vref, vref, vref), RAMP_END) == pytest.approx(
        TAU * math.log(100), abs=0.02e-6)


def test_settle_counts_from_the_ramp_end():
    time, vref = exponential()
    final = 0.6
    assert settle_time(time, vref, 5e-6, final) == pytest.approx(5e-6 + TAU * math.log(100), abs=0.02e-6)
    assert settle_time(time, vref, 20e-6, final) == pytest.approx(TAU * math.log(100) - 10e-6, abs=0.02e-6)


def test_settled_at_the_ramp_end_is_zero():
    time, vref = exponential()
    assert settle_time(time, vref, 60e-6, 0.6) == 0.0


def test_settle_takes_the_last_exit_of_a_ringing_approach():
    # ringing about 0.6 V: the answer is the last time |v - 0.6| leaves 6 mV, found here on a
    # 1 ns grid of the same function, against the measure's 0.1 us samples
    def ring(t):
        t = np.clip(t - RAMP_END, 0, None)
        return 0.600 + 0.1 * np.exp(-t / 8e-6) * np.cos(2 * np.pi * 200e3 * t)
    fine = np.arange(RAMP_END, 150e-6, 1e-9)
    expected = fine[np.flatnonzero(abs(ring(fine) - 0.6) > 0.006)[-1]] - RAMP_END
    time = np.arange(0, 200e-6 + 0.05e-6, 0.1e-6)
    measured = settle_time(time, ring(time), RAMP_END, 0.600)
    assert measured == pytest.approx(expected, abs=0.05e-6)
    first_entry = fine[np.flatnonzero(abs(ring(fine) - 0.6) <= 0.006)[0]] - RAMP_END
    assert first_entry < 2e-6 and expected > 20e-6  # the last exit, far from the first entry


def test_settle_needs_a_settled_end():
    time, vref = exponential(tau=100e-6)
    with pytest.raises(CheckFailed, match="outside 1%"):
        settle_time(time, vref, RAMP_END, 0.600)


def test_settle_of_a_stuck_reference_fails():
    trace = read_tran(CASES / "stuck_tran.txt")
    with pytest.raises(CheckFailed, match="outside 0.570 to 0.630"):
        measures.settle_after(trace, RAMP_END)


# ----------------------------------------------------------------------------- post scripts


def test_post_vref(tmp_path):
    time, vref = flat(0.6012)
    idd = 12e-6 + 4e-6 * (time > 100e-6)  # 16 uA over the window
    write(tmp_path / "tran.txt", time, vref, idd=idd)
    code, out = run_post(["vref", "--file", str(tmp_path / "tran.txt")])
    assert code == 0
    assert figures(out) == pytest.approx({"vref_v": 0.6012, "idd_ua": 16.0})


def test_post_vref_refuses_a_negative_supply_current(tmp_path):
    time, vref = flat()
    write(tmp_path / "tran.txt", time, vref, idd=np.full_like(time, -14e-6))
    assert run_post(["vref", "--file", str(tmp_path / "tran.txt")])[0] == 2


def test_post_startup(tmp_path):
    time, vref = exponential()
    write(tmp_path / "tran.txt", time, vref)
    code, out = run_post(["startup", "--ramp-end", "10u", "--file", str(tmp_path / "tran.txt")])
    assert code == 0
    assert figures(out)["settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=0.02)


def test_post_slowramp_prints_the_last_sample(tmp_path):
    time, vref = flat()
    vref = vref + 25.0 * (time - 200e-6)  # rising 0.5 mV over the window: mean 0.59975, last 0.6
    write(tmp_path / "tran.txt", time, vref)
    code, out = run_post(["slowramp", "--file", str(tmp_path / "tran.txt")])
    assert code == 0 and figures(out) == pytest.approx({"vref_v": 0.600}, abs=1e-9)


@pytest.mark.parametrize("case", ["stuck_tran.txt", "osc_tran.txt"])
@pytest.mark.parametrize("bench", [["vref"], ["startup", "--ramp-end", "10u"], ["slowramp"]])
def test_dr4_stuck_and_oscillating_traces_print_no_figure(case, bench):
    code, out = run_post(bench + ["--file", str(CASES / case)])
    assert code == 0
    assert not [line for line in out.splitlines() if FIGURE.match(line)]
    assert "not printed" in out
    assert ("outside 0.570 to 0.630" in out) is (case == "stuck_tran.txt")
    assert ("peak to peak" in out) is (case == "osc_tran.txt")


def test_oscillating_trace_has_an_in_range_mean():
    # the oscillating case is the one a 20 us average would pass
    trace = read_tran(CASES / "osc_tran.txt")
    window = check_window(trace.time, trace.vref)
    assert window.in_range and not window.quiet
    assert window.mean == pytest.approx(0.600, abs=1e-3)


def level_trace(path, means, ripple=None, levels=(1.32, 1.2, 1.1, 1.0, 0.95)):
    """Levels of 50 us after an 80 us start, VREF flat at each level's mean; ripple {index: volts}."""
    ends = [80e-6 + 50e-6 * (i + 1) for i in range(len(levels))]
    time = np.arange(0, ends[-1] + 0.05e-6, 0.1e-6)
    vref, vdd = np.full_like(time, means[0]), np.full_like(time, levels[0])
    for index, (start, end) in enumerate(zip([80e-6] + ends[:-1], ends)):
        inside = (time > start + 1e-12) & (time <= end + 1e-12)
        vref[inside], vdd[inside] = means[index], levels[index]
        if ripple and index in ripple:
            vref[inside] += ripple[index] * np.sin(2 * np.pi * 100e3 * time[inside])
    write(path, time, vref, vdd=vdd)
    return ["--levels", ",".join(f"{v:g}" for v in levels), "--ends", ",".join(f"{e * 1e6:g}u" for e in ends),
            "--file", str(path)]


@pytest.mark.parametrize("means, dvref", [
    ((0.6012, 0.6005, 0.6000, 0.5990, 0.5950), 2.2),  # falling with the supply
    ((0.5990, 0.6000, 0.6005, 0.6012, 0.6050), 2.2),  # rising: the same span the other way
    ((0.6000, 0.6015, 0.5995, 0.6003, 0.5950), 2.0),  # extremes inside the range, not at its ends
])
def test_post_line(tmp_path, means, dvref):
    code, out = run_post(["line"] + level_trace(tmp_path / "tran.txt", means))
    assert code == 0
    got = figures(out)
    assert got["dvref_mv"] == pytest.approx(dvref, abs=1e-6)  # the 0.95 V level is left out
    assert got["dev095_pct"] == pytest.approx(100 * abs(means[4] - means[1]) / means[1], rel=1e-5)


def test_line_ringing_at_132_quiet_at_095():
    # the bench's last 20 us are at 0.95 V and quiet; the 1.32 V level rings
    code, out = run_post(["line", "--file", str(CASES / "line_osc132.txt")] + LINE_ARGS)
    assert code == 0
    got = figures(out)
    assert "dvref_mv" not in got and "dvref_mv: not printed" in out and "1.32 V level" in out
    assert got["dev095_pct"] == pytest.approx(100 * (0.6006 - 0.5985) / 0.6006, rel=1e-5)


def test_line_095_level_gates_only_dev095(tmp_path):
    code, out = run_post(["line"] + level_trace(tmp_path / "tran.txt", (0.6, 0.6, 0.6, 0.6, 0.6), ripple={4: 2e-3}))
    got = figures(out)
    assert code == 0 and got == pytest.approx({"dvref_mv": 0.0}) and "dev095_pct: not printed" in out


def test_line_12_level_gates_both(tmp_path):
    code, out = run_post(["line"] + level_trace(tmp_path / "tran.txt", (0.6, 0.6, 0.6, 0.6, 0.6), ripple={1: 2e-3}))
    assert code == 0 and figures(out) == {} and out.count("not printed") == 2


def test_line_out_of_range_level(tmp_path):
    code, out = run_post(["line"] + level_trace(tmp_path / "tran.txt", (0.6, 0.6, 0.6, 0.52, 0.6)))
    assert code == 0 and "dvref_mv" not in figures(out) and "outside 0.570" in out
    assert "dev095_pct" in figures(out)


@pytest.mark.parametrize("argv", [
    ["--levels", "1.32,1.2,1.1,1.0", "--ends", "130u,180u,230u,280u"],  # no 0.95 V level
    ["--levels", "1.32,1.1,1.0,0.95", "--ends", "130u,180u,230u,280u"],  # no 1.2 V level
    ["--levels", "1.32,1.2,1.1,1.0,0.95", "--ends", "130u,180u,230u,280u"],  # one end short
    ["--levels", "1.32,1.2,1.1,1.0,0.95", "--ends", "130u,180u,230u,280u,400u"],  # past the trace
    ["--levels", "1.32,1.2,1.1,1.0,0.95", "--ends", "130u,180u,190u,280u,330u"],  # a 10 us level
    ["--levels", "1.32,1.2,1.1,1.0,0.95", "--ends", "130u,180u,170u,280u,330u"],  # not increasing
    ["--levels", "1.5,1.2,0.9,0.8,0.95", "--ends", "130u,180u,230u,280u,330u"],  # one level in 1.0..1.32
])
def test_line_arguments_that_cant_be_measured_fail(argv):
    code, _ = run_post(["line", "--file", str(CASES / "line_osc132.txt")] + argv)
    assert code == 2


def test_level_windows_label_each_level():
    trace = read_tran(CASES / "line_osc132.txt")
    windows = level_windows(trace.time, trace.vref, [1.32, 1.2, 1.1, 1.0, 0.95], [130e-6, 180e-6, 230e-6, 280e-6, 330e-6])
    assert [w.ok for w in windows] == [False, True, True, True, True]
    assert windows[0].start == pytest.approx(110e-6) and windows[4].end == pytest.approx(330e-6)
    assert [round(w.mean, 4) for w in windows[1:]] == [0.6006, 0.6003, 0.6000, 0.5985]


@pytest.mark.parametrize("bench", [["vref"], ["startup", "--ramp-end", "10u"], ["slowramp"], ["line"] + LINE_ARGS])
def test_missing_or_garbled_input_exits_non_zero(tmp_path, bench):
    assert run_post(bench + ["--file", str(tmp_path / "none.txt")])[0] == 2
    garbled = tmp_path / "tran.txt"
    garbled.write_text(HEADER + "\n" + "0 0.6 1.2 1e-5\n" * 3 + "oops\n")
    assert run_post(bench + ["--file", str(garbled)])[0] == 2


@pytest.mark.parametrize("text, seconds", [("10u", 10e-6), ("1e-5", 1e-5), ("10us", 10e-6), ("0.2m", 2e-4), ("5n", 5e-9)])
def test_times_on_the_command_line(text, seconds):
    assert post.seconds(text) == pytest.approx(seconds)


def test_post_as_signoff_runs_it(tmp_path):
    # as a script from the project's root, reading $SIGNOFF_DIR/tran.txt
    time, vref = flat(0.5987)
    write(tmp_path / "tran.txt", time, vref)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "python/mbr/post.py", "vref"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"vref_v": 0.5987, "idd_ua": 14.0})
    (tmp_path / "tran.txt").unlink()
    done = subprocess.run([sys.executable, "python/mbr/post.py", "vref"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr and not figures(done.stdout)


def test_cases_match_their_generator(tmp_path):
    sys.path.insert(0, str(CASES))
    try:
        import make_cases
    finally:
        sys.path.remove(str(CASES))
    make_cases.main(tmp_path)
    for name in make_cases.CASES:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} is stale: rerun make_cases.py"
        assert (CASES / name).read_text().startswith("# generated by tests/cases/make_cases.py")
