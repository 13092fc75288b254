import io
import math

import numpy as np
import pytest

import ac_bench
import tc_bench
from mbr.measures import CheckFailed, MeasureError, loop_figures, read_loop

FREQ = np.logspace(0, 8, 321)  # 1 Hz to 100 MHz, 40 points a decade, as the loop deck sweeps


def poles(gain, *corners, zeros=(), sign=1, f=FREQ):
    """T(f) = sign * gain * prod(1 + s/z) / prod(1 + s/p), corners in Hz."""
    s = 1j * f
    value = sign * gain * np.ones_like(s)
    for p in corners:
        value = value / (1 + s / p)
    for z in zeros:
        value = value * (1 + s / z)
    return value


def exact(gain, corners):
    """Unity-gain frequency, phase margin, -180 deg frequency and gain margin of a pole loop, by bisection."""
    def magnitude(f):
        return abs(poles(gain, *corners, f=np.array([f]))[0])

    def phase(f):
        return -sum(math.degrees(math.atan(f / p)) for p in corners)

    def solve(function, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if function(middle) > 0 else (low, middle)
        return low

    ugf = solve(lambda f: magnitude(f) - 1, 1, 1e8)
    w180 = solve(lambda f: phase(f) + 180, 1, 1e8)
    return ugf, 180 + phase(ugf), w180, -20 * math.log10(magnitude(w180))


LOOP_THREE = (10 ** (80 / 20), (10.0, 400e3, 1.2e6))


def test_three_pole_loop_margins():
    gain, corners = LOOP_THREE
    found = loop_figures(FREQ, poles(gain, *corners))
    ugf, pm, w180, gm = exact(gain, corners)
    assert found.pm_deg == pytest.approx(pm, abs=0.3)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert found.gm_db == pytest.approx(gm, abs=0.1)
    assert found.gm_hz == pytest.approx(w180, rel=0.01)
    assert found.gain_db == pytest.approx(20 * math.log10(abs(poles(gain, *corners, f=np.array([10.0]))[0])), abs=0.01)
    assert len(found.crossings) == 1 and not found.missing


def test_three_pole_margins_catch_a_factor_of_two():
    gain, corners = LOOP_THREE
    base = loop_figures(FREQ, poles(gain, *corners))
    doubled = loop_figures(FREQ, poles(2 * gain, *corners))
    assert base.gm_db - doubled.gm_db == pytest.approx(20 * math.log10(2), abs=0.1)
    assert base.pm_deg - doubled.pm_deg > 10


def test_two_pole_loop_has_no_gain_margin():
    gain, corners = 10 ** (60 / 20), (100.0, 300e3)
    found = loop_figures(FREQ, poles(gain, *corners))
    ugf, pm, _, _ = exact(gain, corners)
    assert found.pm_deg == pytest.approx(pm, abs=0.3)
    assert found.gm_db is None and found.gm_hz is None
    assert "no -180 deg crossing in the band: no gain margin" in found.missing
    assert "pm_deg" in "".join(found.lines()) and "gm_db" not in "".join(found.lines())


@pytest.mark.parametrize("start", [180.0, -170.0, 150.0])
def test_wrong_sign_gives_no_figure(start):
    gain, corners = LOOP_THREE
    loop = poles(gain, *corners) * np.exp(1j * math.radians(start))
    with pytest.raises(CheckFailed, match="wrong sign"):
        loop_figures(FREQ, loop)


def test_sign_limit_is_45_degrees():
    gain, corners = LOOP_THREE
    loop = poles(gain, *corners)
    assert loop_figures(FREQ, loop * np.exp(1j * math.radians(35))).pm_deg is not None
    with pytest.raises(CheckFailed):
        loop_figures(FREQ, loop * np.exp(1j * math.radians(60)))


def two_crossings(low_first):
    """A loop given by its gain and phase, piecewise linear on log f: it falls through 0 dB
    at 1 kHz, rises back over it at 4.47 kHz on a bump and falls again at 14.1 kHz. low_first
    puts the least phase margin (20 deg) at the first fall, else at the second."""
    decade = np.log10(FREQ)
    gain = np.interp(decade, [0, 3.3, 4, 8], [60, -6, 6, -154])
    phase = [-5, -160, -130, -100, -260] if low_first else [-5, -100, -130, -160, -260]
    phase = np.interp(decade, [0, 3, 3.65, 4.15, 8], phase)
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("low_first", [True, False])
def test_two_crossings_least_margin_is_picked(low_first):
    found = loop_figures(FREQ, two_crossings(low_first))
    assert [round(f) for f, _ in found.crossings] == [1000, 4467, 14125]
    assert found.pm_deg == pytest.approx(20, abs=0.5)
    assert found.ugf_hz == pytest.approx(1000 if low_first else 14125, rel=0.01)
    assert max(margin for _, margin in found.crossings) == pytest.approx(80, abs=0.5)


def write_loop(path, freq, loop, names="frequency loop_re loop_im"):
    rows = "".join(f" {f:.8e} {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(freq, loop))
    path.write_text(f" {names}\n" + rows)
    return path


def test_reads_the_deck_file(tmp_path):
    gain, corners = LOOP_THREE
    freq, loop = read_loop(write_loop(tmp_path / "loopgain.txt", FREQ, poles(gain, *corners)))
    assert loop_figures(freq, loop).gm_db == pytest.approx(exact(gain, corners)[3], abs=0.1)


@pytest.mark.parametrize("text", ["", " frequency loop_re loop_im\n 1 0.5 abc\n" * 10,
                                  " frequency loop_re\n" + " 1 2\n" * 20,
                                  " frequency mag ph\n" + "".join(f" {f} 1 0\n" for f in range(1, 20)),
                                  " frequency loop_re loop_im\n" + " 1 1 0\n" * 20])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "loopgain.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_loop(tmp_path / "loopgain.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_loop(tmp_path / "loopgain.txt")


def test_sweep_must_start_near_1_hz():
    gain, corners = LOOP_THREE
    with pytest.raises(MeasureError):
        loop_figures(FREQ[40:], poles(gain, *corners, f=FREQ[40:]))


# the bench: the figures come from the file that this run wrote, never from an older one

DECK = """* loop: a test deck
.include ../spice/madbulkref.spice
Vi VGA VG DC 0 AC 1
.control
op
wrdata loopgain.txt loop_re loop_im
.endc
.end
"""


class FakeLoop:
    """Writes the power-up's files, then the loop file (or none) for the AC pass."""

    def __init__(self, loop=None, log="op_vref_v = 6.01e-01\n"):
        self.loop, self.log = loop, log

    def __call__(self, path):
        if path.name.endswith("_powerup.sp"):
            time = np.linspace(0, 100e-6, 2001)
            vref = 0.6 * (1 - np.exp(-time / 5e-6))
            (path.parent / "powerup.txt").write_text("time v(vref)\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, vref)))
            (path.parent / "powerup.ic").write_text(".ic v(vref) = 0.6\n")
            return ""
        if self.loop is not None:
            write_loop(path.parent / "loopgain.txt", FREQ, self.loop)
        return self.log


@pytest.fixture
def setup(bench_files):
    env, top = bench_files
    return tc_bench.setup_from(env, top)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


def test_bench_prints_the_figures(setup):
    gain, corners = LOOP_THREE
    out = io.StringIO()
    assert ac_bench.run(setup, DECK, "loop", FakeLoop(poles(gain, *corners)), out, loop=True)
    printed = figures(out.getvalue())
    _, pm, _, gm = exact(gain, corners)
    assert printed["pm_deg"] == pytest.approx(pm, abs=0.3) and printed["gm_db"] == pytest.approx(gm, abs=0.1)
    assert printed["crossings"] == 1


def test_bench_wrong_sign_prints_no_figure(setup):
    gain, corners = LOOP_THREE
    out = io.StringIO()
    assert not ac_bench.run(setup, DECK, "loop", FakeLoop(poles(gain, *corners, sign=-1)), out, loop=True)
    assert "no figures" in out.getvalue() and "pm_deg" not in out.getvalue() and "gm_db" not in out.getvalue()


def test_bench_stale_file_is_not_read(setup):
    gain, corners = LOOP_THREE
    write_loop(setup.folder / "loopgain.txt", FREQ, poles(gain, *corners))
    with pytest.raises(tc_bench.BenchError):
        ac_bench.run(setup, DECK, "loop", FakeLoop(None), io.StringIO(), loop=True)


def test_bench_failed_operating_point_gives_none(setup):
    out = io.StringIO()
    fake = FakeLoop(None, log="loop: the operating point failed: no figures\n")
    assert not ac_bench.run(setup, DECK, "loop", fake, out, loop=True)
    assert "pm_deg" not in out.getvalue()


def test_bench_ac_deck_has_the_shunts_and_the_power_up_not(setup):
    gain, corners = LOOP_THREE
    fake = FakeLoop(poles(gain, *corners))
    decks = []
    original = fake.__call__

    def record(path):
        decks.append(path.read_text())
        return original(path)

    ac_bench.run(setup, DECK, "loop", record, io.StringIO(), loop=True)
    powerup, ac = decks
    assert ac_bench.AC_OPTIONS not in powerup
    assert ac.index(ac_bench.AC_OPTIONS) < ac.index(".nodeset")
