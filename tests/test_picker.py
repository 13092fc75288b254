"""Tests of box TC, the trim picker and the tc bench's driver (its decks and parsing; no simulation)."""

import io
import re
import stat
import threading

import numpy as np
import pytest

import tc_bench
from mbr import picker
from mbr.picker import PickerError, box_tc_ppm, pick, trim_gain

T0 = 27.0 + picker.KELVIN


def truth(temp_c, code, n0, n1=0.0, a=0.53, veb0=0.70, vg0=picker.KIT_VG0, k=picker.KIT_CURVATURE):
    """A made-up core in the picker's own form: A(T) in the Tsividis form, B = VT (n0 + n1 (T - T0))."""
    T = np.asarray(temp_c, float) + picker.KELVIN
    vt = picker.thermal_voltage(T)
    A = a * (vg0 - (vg0 - veb0) * T / T0 - k * vt * np.log(T / T0))
    return A * trim_gain(code) + vt * (n0 + n1 * (T - T0))


def b_for(code, n1=0.0, **kwargs):
    """The n0 that puts the curve's two ends level at this code, which makes it the best code
    for a curve that bows up between them."""
    ends = np.array([-40.0, 125.0])
    A = truth(ends, picker.TRIM_CENTRE, 0.0, **kwargs) * float(trim_gain(code))
    vt = picker.thermal_voltage(ends + picker.KELVIN)
    d = ends + picker.KELVIN - T0
    return float((A[1] - A[0] + n1 * (vt[1] * d[1] - vt[0] * d[0])) / (vt[0] - vt[1]))


def readings(b, codes=(16, 0), temps=(27, 125), **kwargs):
    return {(t, c): float(truth(t, c, b, **kwargs)) for t in temps for c in codes}


def best_code(b, **kwargs):
    tcs = [box_tc_ppm(picker.GRID_C, truth(picker.GRID_C, code, b, **kwargs)) for code in range(32)]
    return int(np.argmin(tcs)), tcs


# ----------------------------------------------------------------------------- box TC and trim


def test_box_tc_of_a_line():
    temps = np.arange(-40.0, 126.0, 5.0)
    values = 0.6 + 1e-5 * temps  # 1.65 mV over 165 C about a mean of 0.600425 V
    expected = 1.65e-3 / (0.600425 * 165) * 1e6
    assert box_tc_ppm(temps, values) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps, values[::-1]) == pytest.approx(expected, rel=1e-9)  # falling: the same


def test_box_tc_of_a_bow():
    temps = np.array([-40.0, 42.5, 125.0])
    assert box_tc_ppm(temps, [0.600, 0.601, 0.600]) == pytest.approx(1e-3 / (0.600333333 * 165) * 1e6, rel=1e-6)
    assert box_tc_ppm(temps, [0.601, 0.600, 0.601]) == pytest.approx(1e-3 / (0.600666667 * 165) * 1e6, rel=1e-6)


@pytest.mark.parametrize("temps, values", [
    ([27, 125], [0.6, 0.601]),  # two points
    ([125, 27, -40], [0.6, 0.6, 0.601]),  # unsorted
    ([-40, 27, 27, 125], [0.6, 0.6, 0.6, 0.601]),  # repeated
    ([-40, 27, 125], [0.6, float("nan"), 0.601]),  # NaN
    ([-40, float("nan"), 125], [0.6, 0.6, 0.601]),
    ([-40, 27, 125], [0.6, 0.601]),  # lengths differ
])
def test_box_tc_refuses(temps, values):
    with pytest.raises(PickerError):
        box_tc_ppm(temps, values)


def test_trim_gain():
    assert trim_gain(15.5) == pytest.approx(1.0)
    assert trim_gain(0) == pytest.approx(1 / (1 - 15.5 * 0.003865))
    assert trim_gain(31) == pytest.approx(1 / (1 + 15.5 * 0.003865))
    assert trim_gain(16) == pytest.approx(1 / (1 + 0.5 * 0.003865))  # code 16: R2 0.2% over the centre


# ----------------------------------------------------------------------------- the picker


@pytest.mark.parametrize("target", [9, 24, 3])
@pytest.mark.parametrize("codes", [(16, 0), (0, 16), (31, 5), (20, 21)])
@pytest.mark.parametrize("n1", [0.0, 2e-4])
def test_picks_the_known_best_code(target, codes, n1):
    b = b_for(target, n1=n1)
    best, tcs = best_code(b, n1=n1)
    assert best == target  # the made-up core's own best code, by brute force over its true curves
    assert sorted(tcs)[1] > tcs[best] + 0.3  # and a clear one
    result = pick(readings(b, codes, n1=n1))
    assert result.code == target
    assert result.tc_ppm == pytest.approx(tcs[target], rel=1e-6)
    # the same form as the made-up core, so the predicted curves are the true ones
    assert result.curve(target) == pytest.approx(truth(picker.GRID_C, target, b, n1=n1), abs=1e-9)
    assert result.veb0 == pytest.approx(0.70, rel=1e-9) and result.a == pytest.approx(0.53, rel=1e-9)
    assert result.n0 == pytest.approx(b, rel=1e-9) and result.n1 == pytest.approx(n1, abs=1e-12)


def test_readings_as_triples_in_any_order():
    b = b_for(9)
    triples = [(t, c, v) for (t, c), v in readings(b).items()][::-1]
    assert pick(triples).code == 9


def test_a_b_straight_in_volts_is_not_straight_over_vt():
    # B = VT (n0 + n1 (T - T0)) with n1 > 0, as the npn's rising ideality gives: a picker that
    # drew B as a line through its two readings would sit below it in between and pick low
    b, n1 = b_for(17, n1=4e-4), 4e-4
    assert pick(readings(b, n1=n1)).code == best_code(b, n1=n1)[0] == 17


# The model's parameters at tt, 1.2 V (signoff sim signoff/madbulkref.toml model --corner tt on the
# extracted blocks with the tapped trim), in the model's own form: R2 = r2c + (code - 16) ru, VEB
# and dVBE as in model/madbulkref.va, and the amplifier's offset referred through alpha.
MODEL_TT = dict(veb0=0.607792596, vg0=0.979407247, xti=3.3002053, lnn0=2.12824632, lnn1=0.000369617467,
                r1=61132.9152, r2c=482727.36, ru=1862.34269, r3=278606.362, vos0=5.68202977e-05,
                vos1=3.57171838e-07, alpha=0.312345435)


def model_core(temp_c, code, p=MODEL_TT):
    T = np.asarray(temp_c, float) + picker.KELVIN
    vt = picker.thermal_voltage(T)
    veb = p["vg0"] - (p["vg0"] - p["veb0"]) * T / T0 - p["xti"] * vt * np.log(T / T0)
    dvbe = vt * (p["lnn0"] + p["lnn1"] * (T - T0))
    vos = p["vos0"] + p["vos1"] * (T - T0)
    r2 = p["r2c"] + (code - 16) * p["ru"]
    return p["r3"] / r2 * veb + p["r3"] / p["r1"] * (dvbe - vos / p["alpha"])


@pytest.mark.parametrize("shift", [-0.06, -0.04, -0.02, -0.01, 0.0, 0.01, 0.02, 0.04, 0.06])
def test_picks_within_half_a_ppm_on_the_models_core(shift):
    # R2/R1 moved by shift (a process spread of R1) to move the best code about the range
    p = dict(MODEL_TT, r1=MODEL_TT["r1"] * (1 + shift))
    tcs = [box_tc_ppm(picker.GRID_C, model_core(picker.GRID_C, code, p)) for code in range(32)]
    values = {(t, c): float(model_core(t, c, p)) for t in (27, 125) for c in (16, 0)}
    picked = pick(values).code
    assert tcs[picked] - min(tcs) <= 0.5, (picked, int(np.argmin(tcs)), tcs[picked], min(tcs))


def test_the_curvature_is_the_kits():
    # the generated constants against the model's own fit of Q1's VEB on transistors at tt
    assert picker.KIT_VG0 == pytest.approx(MODEL_TT["vg0"], abs=0.005)
    assert picker.KIT_CURVATURE == pytest.approx(MODEL_TT["xti"], abs=0.05)


@pytest.mark.parametrize("garble", [
    lambda r: {**r, (27, 16): float("nan")},
    lambda r: {**r, (27, 16): float("inf")},
    lambda r: {**r, (27, 16): 0.0},
    lambda r: {k: v for k, v in r.items() if k != (125, 0)},  # three readings
    lambda r: {**r, (85, 16): 0.6},  # a third temperature
    lambda r: {**r, (27, 5): 0.6},  # a third code
    lambda r: {(t, 32 if c == 0 else c): v for (t, c), v in r.items()},  # code out of range
    lambda r: {(t, -1 if c == 0 else c): v for (t, c), v in r.items()},
    lambda r: {(t, 16.0 if c == 16 else c): v for (t, c), v in r.items()},  # not an integer
    lambda r: {(t, True if c == 0 else c): v for (t, c), v in r.items()},
    lambda r: {(t, 16 if c == 0 else 0): v for (t, c), v in r.items()},  # codes swapped: A comes out negative
    lambda r: {(t, c): v for (t, c), v in zip([(27, 16), (27, 0), (125, 0), (125, 16)], r.values())},  # mixed at 125
])
def test_garbled_readings_fail(garble):
    with pytest.raises(PickerError):
        pick(garble(readings(b_for(9))))


def test_two_readings_at_one_point_fail():
    triples = [(t, c, v) for (t, c), v in readings(b_for(9)).items()]
    with pytest.raises(PickerError, match="two readings"):
        pick(triples[:3] + [triples[0]])


# ----------------------------------------------------------------------------- the tc bench's driver


@pytest.fixture
def setup(bench_files):
    return bench_files


@pytest.mark.parametrize("code, bits", [(16, [0, 0, 0, 0, 1]), (0, [0] * 5), (1, [1, 0, 0, 0, 0]), (5, [1, 0, 1, 0, 0]),
                                        (31, [1] * 5), (22, [0, 1, 1, 0, 1])])
def test_trim_bits_lsb_first(code, bits):
    assert tc_bench.trim_bits(code) == bits


@pytest.mark.parametrize("code", [32, -1, 16.0, True])
def test_trim_bits_refuse(code):
    with pytest.raises(tc_bench.BenchError):
        tc_bench.trim_bits(code)


def powerup_blocks(text):
    """The control lines of each power-up in a deck, from its option temp= line to its wrdata line."""
    control = text.splitlines()
    control = control[control.index(".control"):]
    starts = [i for i, line in enumerate(control) if line.startswith("option temp=")]
    return [control[i:i + 9] for i in starts]


def test_readings_decks(setup):
    env, top = setup
    s = tc_bench.setup_from(env, top)
    decks = tc_bench.readings_decks(s, [16, 0])
    assert list(decks) == [(27, 16), (27, 0), (125, 16), (125, 0)]
    for (temp, code), (name, text, file) in decks.items():
        assert file == f"powerup_{temp}c_code{code}.txt" and name == f"reading_powerup_{temp}c_code{code}.sp"
        lines = text.splitlines()
        assert lines[0] == f"* madbulkref tc bench, reading power-up at {temp} C, code {code}"
        includes = [line for line in lines if line.startswith(".include")]
        assert includes == [f'.include "{s.header}"', f'.include "{s.netlist}"', f'.include "{s.top}"']
        assert "VSUP sup 0 DC 1.2 PWL(0 0 10u 1.2)" in lines and "RSUP sup vdd 10" in lines
        assert "XDUT vdd 0 vref trim0 trim1 trim2 trim3 trim4 madbulkref" in lines and "CLOAD vref 0 10p" in lines
        bits = tc_bench.trim_bits(code)
        assert [line for line in lines if line.startswith("ETB")] == [f"ETB{n} tb{n} 0 sup 0 {b}" for n, b in enumerate(bits)]
        assert all(f"RTB{n} tb{n} trim{n} 10k" in lines for n in range(5))
        control = lines[lines.index(".control"):]
        assert "set num_threads=1" in control and "set wr_singlescale" in control and "set wr_vecnames" in control
        # one power-up: temperature, code, transient, trace
        (block,) = powerup_blocks(text)
        assert block[0] == f"option temp={temp}"
        assert block[1:6] == [f"alter ETB{n} gain={b}" for n, b in enumerate(bits)]
        assert block[6] == "tran 0.1u 100u 0 1u" and block[7] == "let idd = -i(VSUP)"
        assert block[8] == f"wrdata {file} v(vref) v(vdd) idd"
        assert control.count("destroy all") == 1 and lines[-1] == ".end"


CURVE = [-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125]  # C: the curve's power-ups


def test_curve_decks(setup):
    env, top = setup
    decks = tc_bench.curve_decks(tc_bench.setup_from(env, top), 9)
    assert list(tc_bench.CURVE_TEMPS) == CURVE and list(decks) == CURVE
    assert {t: file for t, (_, _, file) in decks.items()} == {t: f"powerup_{'m' if t < 0 else ''}{abs(t)}c_code9.txt" for t in CURVE}
    assert decks[-40][2] == "powerup_m40c_code9.txt" and decks[5][2] == "powerup_5c_code9.txt"
    # one power-up a deck, each at code 9 with its own transient and trace; no DC analysis
    for temp, (name, text, file) in decks.items():
        lines = text.splitlines()
        assert name == "curve_" + file.replace(".txt", ".sp")
        (block,) = powerup_blocks(text)
        assert block[0] == f"option temp={temp}"
        assert block[1:6] == [f"alter ETB{n} gain={b}" for n, b in enumerate([1, 0, 0, 1, 0])]
        assert block[6] == "tran 0.1u 100u 0 1u" and block[7] == "let idd = -i(VSUP)"
        assert block[8] == f"wrdata {file} v(vref) v(vdd) idd"
        assert sum(line.startswith("tran ") for line in lines) == 1
        assert not any(re.match(r"\.?(dc|op)\b", line) for line in lines)
        assert [line for line in lines if line.startswith("ETB")] == [f"ETB{n} tb{n} 0 sup 0 {b}" for n, b in enumerate([1, 0, 0, 1, 0])]


@pytest.mark.parametrize("change", [
    lambda env: env.pop("SIGNOFF_HEADER"), lambda env: env.pop("SIGNOFF_DIR"), lambda env: env.pop("SIGNOFF_VDD"),
    lambda env: env.update(SIGNOFF_VDD="1.2V"), lambda env: env.update(SIGNOFF_VDD="12"),
    lambda env: env.update(SIGNOFF_NETLIST="/nonexistent/cells.spice"),
])
def test_setup_refuses(setup, change):
    env, top = setup
    change(env)
    with pytest.raises(tc_bench.BenchError):
        tc_bench.setup_from(env, top)


def test_setup_refuses_a_missing_top(setup, tmp_path):
    env, _ = setup
    with pytest.raises(tc_bench.BenchError, match="no such file"):
        tc_bench.setup_from(env, tmp_path / "spice" / "madbulkref.spice")


class FakeNgspice:
    """Stands in for ngspice: follows the deck's control lines and writes the traces that a
    made-up core would give. spoil(temp, code, time, vref) may change a power-up's trace.
    It knows no DC analysis: a deck that asks for one gets no trace of it. The bench calls it
    from several threads: each call is logged under a lock, with the most calls under way at once."""

    def __init__(self, b, spoil=None):
        self.b, self.spoil, self.decks, self.powerups = b, spoil, [], []
        self.lock, self.running, self.most = threading.Lock(), 0, 0

    def __call__(self, deck_path):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        try:
            self.follow(deck_path)
        finally:
            with self.lock:
                self.running -= 1

    def follow(self, deck_path):
        text = deck_path.read_text()
        with self.lock:
            self.decks.append(text)
        temp, bits = None, {}
        for line in text.splitlines():
            if match := re.fullmatch(r"option temp=(\S+)", line):
                temp = float(match[1])
            elif match := re.fullmatch(r"alter ETB(\d) gain=(\d)", line):
                bits[int(match[1])] = int(match[2])
            elif match := re.fullmatch(r"wrdata (\S+) v\(vref\) v\(vdd\) idd", line):
                self.powerup(deck_path.parent / match[1], temp, sum(b << n for n, b in bits.items()))

    def powerup(self, path, temp, code):
        threading.Event().wait(0.01)  # so that the power-ups overlap when they run in parallel
        with self.lock:
            self.powerups.append((temp, code))
        time = np.arange(0, 100e-6 + 0.05e-6, 0.2e-6)
        final = float(truth(temp, code, self.b))
        vref = final * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 3e-6))
        if self.spoil:
            vref = self.spoil(temp, code, time, vref)
        vdd = 1.2 * np.clip(time / 10e-6, 0, 1)
        rows = [f"{t:.6e} {v:.10e} {d:.6e} {14e-6:.6e}" for t, v, d in zip(time, vref, vdd)]
        path.write_text(" time v(vref) v(vdd) idd\n" + "\n".join(rows) + "\n")


def run_bench(setup, fake, argv=()):
    env, top = setup
    out = io.StringIO()
    code = tc_bench.main([*argv, "--top", str(top)], env=env, runner=fake, out=out)
    return code, out.getvalue()


@pytest.mark.parametrize("argv", [(), ("--codes", "0,16"), ("--codes", "31,5")])
def test_bench_with_a_made_up_core(setup, argv):
    b = b_for(9)
    fake = FakeNgspice(b)
    code, out = run_bench(setup, fake, argv)
    assert code == 0, out
    assert re.search(r"(?m)^code = 9$", out)
    tc = float(re.search(r"(?m)^tc_ppm = (\S+)$", out)[1])
    # the box TC of the made-up core's curve at code 9, on the 12 power-ups' temperatures
    assert tc == pytest.approx(box_tc_ppm(CURVE, truth(CURVE, 9, b)), rel=1e-5)
    # one ngspice run a power-up: the 4 readings, then the 12 of the curve at the picked code
    readings = {(t, c) for t in (27, 125) for c in ({16, 0} if not argv else set(map(int, argv[1].split(","))))}
    assert len(fake.decks) == 16 and len(fake.powerups) == 16
    assert set(fake.powerups[:4]) == readings
    assert sorted(fake.powerups[4:]) == [(t, 9) for t in CURVE]
    assert 1 < fake.most <= tc_bench.cores() or tc_bench.cores() == 1
    assert [line for line in out.splitlines() if "=" in line] == ["code = 9", out.splitlines()[-1]]


@pytest.mark.parametrize("spoil", [
    lambda temp, code, time, vref: vref * 0 if (temp, code) == (125, 0) else vref,  # stuck
    lambda temp, code, time, vref: vref + 3e-3 * np.sin(2e5 * np.pi * time) if temp == 27 else vref,  # ringing
    lambda temp, code, time, vref: vref + 0.1 if temp == -40 else vref,  # out of the widened range in the curve
    lambda temp, code, time, vref: vref * 0.93 if (temp, code) == (27, 16) else vref,  # readings off the trim
])
def test_bench_fails_on_a_bad_powerup(setup, spoil):
    code, out = run_bench(setup, FakeNgspice(b_for(9), spoil=spoil))
    assert code == 1 and "code =" not in out and "tc_ppm" not in out


@pytest.mark.parametrize("temp", CURVE)
@pytest.mark.parametrize("how", ["stuck high", "stuck low", "ringing"])
def test_bench_fails_on_a_failed_powerup_at_any_curve_temperature(setup, temp, how):
    # at code 9, only in the curve's run (27 and 125 C are readings too, at codes 16 and 0)
    def spoil(t, code, time, vref):
        if (t, code) != (temp, 9):
            return vref
        if how == "stuck high":  # the wrong state near 1.1 V
            return np.where(time > 10e-6, 1.1, vref)
        if how == "stuck low":
            return vref * 0
        return vref + 3e-3 * np.sin(2e5 * np.pi * time)
    code, out = run_bench(setup, FakeNgspice(b_for(9), spoil=spoil))
    assert code == 1 and "code =" not in out and "tc_ppm" not in out


def test_box_tc_from_the_checked_values(setup):
    # a power-up that settles 1 mV high at 65 C, still within its window, moves the box TC
    # to that of the values read, not of the made-up core's own curve
    b = b_for(9)
    lift = 1e-3

    def spoil(t, code, time, vref):
        return vref + lift * np.clip((time - 10e-6) / 10e-6, 0, 1) if (t, code) == (65, 9) else vref
    code, out = run_bench(setup, FakeNgspice(b, spoil=spoil))
    assert code == 0, out
    values = truth(CURVE, 9, b) + lift * (np.array(CURVE) == 65)
    tc = float(re.search(r"(?m)^tc_ppm = (\S+)$", out)[1])
    assert tc == pytest.approx(box_tc_ppm(CURVE, values), rel=1e-5)
    assert tc != pytest.approx(box_tc_ppm(CURVE, truth(CURVE, 9, b)), rel=1e-3)


def test_bench_fails_when_a_trace_is_missing(setup):
    code, out = run_bench(setup, lambda path: None)
    assert code == 1 and "tc_ppm" not in out


def test_bench_fails_on_a_stale_trace(setup):
    # a trace left over from an earlier run is removed before ngspice runs, so it can't be read as new
    fake = FakeNgspice(b_for(9))
    assert run_bench(setup, fake)[0] == 0
    code, _ = run_bench(setup, lambda path: None)
    assert code == 1


def test_bench_fails_when_ngspice_fails(setup):
    def failing(path):
        raise tc_bench.BenchError("ngspice: Error: no such vector vref")
    assert run_bench(setup, failing)[0] == 1


@pytest.mark.parametrize("log, bad", [
    ("Circuit: * test\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 73\n", False),
    ("Note: No compatibility mode selected!\nNote: Simulation executed from .control section\n", False),
    ("Error: no such vector a\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-20\n", True),
    ("run simulation(s) aborted\n", True),
    ("Unable to open input file\n", True),
])
def test_ngspice_log_errors(tmp_path, monkeypatch, log, bad):
    # a stand-in ngspice on the PATH that prints a log and exits 0, as ngspice does after most failures
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    (tmp_path / "log.txt").write_text(log)
    fake.write_text(f"#!/bin/sh\ncat {tmp_path / 'log.txt'}\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    if bad:
        with pytest.raises(tc_bench.BenchError):
            tc_bench.run_ngspice(deck)
    else:
        assert tc_bench.run_ngspice(deck) == log


def test_ngspice_exit_code(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(tc_bench.BenchError, match="exit code 1"):
        tc_bench.run_ngspice(tmp_path / "deck.sp")


def test_simulate_each_runs_at_most_jobs_at_once(setup):
    env, top = setup
    s = tc_bench.setup_from(env, top)
    lock, state = threading.Lock(), {"running": 0, "most": 0, "ran": []}

    def runner(path):
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
        threading.Event().wait(0.02)
        with lock:
            state["running"] -= 1
            state["ran"].append(path.name)
    decks = [(f"d{i}.sp", f"* deck {i}\n", f"d{i}.txt") for i in range(7)]
    tc_bench.simulate_each(s, decks, runner, jobs=3)
    assert state["most"] == 3 and sorted(state["ran"]) == [f"d{i}.sp" for i in range(7)]
    assert (s.folder / "d4.sp").read_text() == "* deck 4\n"
    state["most"] = 0
    tc_bench.simulate_each(s, decks, runner, jobs=1)
    assert state["most"] == 1


def test_simulate_each_runs_every_deck_and_raises_the_first_failure(setup):
    env, top = setup
    s = tc_bench.setup_from(env, top)
    ran = []

    def runner(path):
        ran.append(path.name)
        if path.name in ("d2.sp", "d5.sp"):
            raise tc_bench.BenchError(f"ngspice on {path.name}: Timestep too small")
    (s.folder / "d3.txt").write_text("stale")
    decks = [(f"d{i}.sp", "* deck\n", f"d{i}.txt") for i in range(6)]
    with pytest.raises(tc_bench.BenchError, match=r"^ngspice on d2\.sp: Timestep too small \(and 1 more\)$"):
        tc_bench.simulate_each(s, decks, runner, jobs=2)
    assert sorted(ran) == [f"d{i}.sp" for i in range(6)]
    assert not (s.folder / "d3.txt").exists()  # a stale trace is gone before the run


def test_cores_follow_the_affinity(monkeypatch):
    monkeypatch.setattr(tc_bench.os, "sched_getaffinity", lambda pid: {0, 1})
    assert tc_bench.cores() == 2
    monkeypatch.setattr(tc_bench.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert tc_bench.cores() == 8


def test_codes_argument():
    assert tc_bench.codes_argument("16,0") == [16, 0]
    for text in ("16", "16,16", "16,32", "a,b", "1,2,3"):
        with pytest.raises(Exception):
            tc_bench.codes_argument(text)


# ----------------------------------------------------------------------------- command line


def write_csv(path, rows, header="temp_c,code,vref_v"):
    path.write_text("\n".join([header] + [",".join(str(x) for x in row) for row in rows]) + "\n")
    return path


def core_rows(target, codes=(16, 0), temps=(27, 125)):
    b = b_for(target)
    return [(t, c, f"{float(truth(t, c, b)):.9f}") for t in temps for c in codes]


@pytest.mark.parametrize("target", [9, 24])
@pytest.mark.parametrize("order", [1, -1])
def test_cli_picks_the_known_code(tmp_path, capsys, target, order):
    rows = core_rows(target)[::order]
    assert picker.main([str(write_csv(tmp_path / "r.csv", rows))]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(out["code"]) == target
    assert float(out["predicted_tc_ppm"]) == pytest.approx(best_code(b_for(target))[1][target], abs=1e-3)


def test_cli_unequal_readings_in_both_orders(tmp_path, capsys):
    # the two codes swapped in the file give the same answer
    rows = core_rows(24, codes=(0, 16))
    swapped = [rows[1], rows[0], rows[3], rows[2]]
    answers = []
    for name, table in (("a.csv", rows), ("b.csv", swapped)):
        assert picker.main([str(write_csv(tmp_path / name, table))]) == 0
        answers.append(capsys.readouterr().out)
    assert answers[0] == answers[1] and "code = 24" in answers[0]


@pytest.mark.parametrize("spoil, message", [
    (lambda rows: rows[:3], "3 readings"),
    (lambda rows: rows + [rows[0]], "two readings at"),
    (lambda rows: [(rows[0][0], rows[0][1], "0.6x")] + rows[1:], "not a number"),
    (lambda rows: [(rows[0][0], rows[0][1])] + rows[1:], "2 fields"),
    (lambda rows: [(rows[0][0], 32, rows[0][2])] + rows[1:], "code 32"),
    (lambda rows: [(rows[0][0], rows[0][1], "1.2")] + rows[1:], "outside 0.3 to 0.9 V"),
    (lambda rows: [(150, rows[0][1], rows[0][2])] + rows[1:], "outside -40 to 125 C"),
    (lambda rows: [(rows[0][0], rows[0][1], "nan")] + rows[1:], "NaN"),
])
def test_cli_bad_readings_fail_with_a_message(tmp_path, capsys, spoil, message):
    path = write_csv(tmp_path / "r.csv", spoil(core_rows(9)))
    assert picker.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert message in captured.err and captured.out == ""


def test_cli_missing_file_and_header(tmp_path, capsys):
    assert picker.main([str(tmp_path / "none.csv")]) == 2
    assert "No such file" in capsys.readouterr().err
    assert picker.main([str(write_csv(tmp_path / "h.csv", core_rows(9), header="t,c,v"))]) == 2
    assert "header" in capsys.readouterr().err
    (tmp_path / "e.csv").write_text("")
    assert picker.main([str(tmp_path / "e.csv")]) == 2
    assert "empty" in capsys.readouterr().err


def test_cli_as_a_module(tmp_path):
    import subprocess
    import sys

    path = write_csv(tmp_path / "r.csv", core_rows(9))
    done = subprocess.run([sys.executable, "-m", "mbr.picker", str(path)], capture_output=True, text=True,
                          cwd=str(picker.__file__).rsplit("/mbr/", 1)[0])
    assert done.returncode == 0 and "code = 9" in done.stdout
    done = subprocess.run([sys.executable, "-m", "mbr.picker", str(tmp_path / "none.csv")], capture_output=True,
                          text=True, cwd=str(picker.__file__).rsplit("/mbr/", 1)[0])
    assert done.returncode == 2 and "mbr.picker:" in done.stderr


def test_cli_a_binary_file_fails_with_a_message(tmp_path, capsys):
    path = tmp_path / "r.csv"
    path.write_bytes(np.random.default_rng(27).integers(0, 256, 300, dtype=np.uint8).tobytes())
    assert picker.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.err.strip() == f"mbr.picker: {path}: not a text file of readings" and captured.out == ""
    path.write_bytes(b"temp_c,code,vref_v\n27,16,0.6\x00\n")
    assert picker.main([str(path)]) == 2
    assert capsys.readouterr().err.count("\n") == 1


def test_a_curve_point_at_a_reading_keeps_the_reading_deck(setup):
    env, top = setup
    s = tc_bench.setup_from(env, top)
    reading = tc_bench.readings_decks(s, [16, 0])[125, 16]
    curve = tc_bench.curve_decks(s, 16)[125]
    assert reading[2] == curve[2] and reading[0] != curve[0]
