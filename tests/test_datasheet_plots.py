"""Tests of the datasheet plots' measures, on made-up runs with known answers."""

import numpy as np
import pytest

import datasheet_plots as plots
from datasheet_plots import DatasheetError, dropout, margin, spread, temp_curve
from mbr.measures import MeasureError

HEADER = " time v(vref) v(vdd) idd"


def write_trace(path, time, vref, vdd=1.2):
    vdd = np.broadcast_to(vdd, np.shape(time))
    rows = [f"{t:.12e} {v:.12e} {s:.12e} 1.4e-05" for t, v, s in zip(time, vref, vdd)]
    path.write_text(HEADER + "\n" + "\n".join(rows) + "\n")
    return path


def flat(value, end=100e-6, step=0.1e-6):
    time = np.arange(0, end + step / 2, step)
    return time, np.full_like(time, value)


# ----------------------------------------------------------------------------- loop margin


def two_pole(freq, dc_gain=1e4, pole1=10.0, pole2=300e3):
    loop = dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_margin_of_a_two_pole_loop():
    freq = np.logspace(0, 8, 321)
    gain, phase = two_pole(freq)
    # |T| = 1 where f^2 (1 + f^2/p2^2) = (A0 p1)^2: a quadratic in f^2
    a0p1, p2 = 1e4 * 10.0, 300e3
    f2 = (-1 + np.sqrt(1 + 4 * a0p1**2 / p2**2)) / (2 / p2**2)
    ugf = np.sqrt(f2)
    pm = 180 - np.degrees(np.arctan(ugf / 10.0) + np.arctan(ugf / p2))
    found = margin(freq, gain, phase)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert found.pm_deg == pytest.approx(pm, abs=0.5)
    assert found.gain_db == pytest.approx(80 - 10 * np.log10(1.01), abs=1e-6)


def test_margin_takes_the_first_crossing_and_reads_the_phase_sign():
    freq = np.logspace(0, 8, 321)
    gain, phase = two_pole(freq, pole2=30e3)
    low = margin(freq, gain, phase)
    assert 20 < low.pm_deg < 40  # a wrong sign of the phase would give over 140
    gain_high, phase_high = two_pole(freq, pole2=3e6)
    assert margin(freq, gain_high, phase_high).pm_deg > low.pm_deg + 40


def test_margin_takes_the_first_of_two_crossings():
    freq = np.logspace(0, 6, 7)
    gain = np.array([40.0, 20.0, -5.0, 5.0, -10.0, -20.0, -30.0])
    phase = np.array([-90.0, -90.0, -100.0, -120.0, -150.0, -170.0, -180.0])
    found = margin(freq, gain, phase)
    assert found.ugf_hz == pytest.approx(10 ** (1 + 20 / 25))
    assert found.pm_deg == pytest.approx(180 - 90 - 10 * 20 / 25)


@pytest.mark.parametrize("case", ["short", "falling", "never", "below"])
def test_margin_refuses_bad_input(case):
    freq = np.logspace(0, 8, 321)
    gain, phase = two_pole(freq)
    if case == "short":
        freq = freq[:-1]
    elif case == "falling":
        freq = freq[::-1]
    elif case == "never":
        gain = np.full_like(freq, 20.0)
    elif case == "below":
        gain = gain - 200
    with pytest.raises(DatasheetError):
        margin(freq, gain, phase)


# ----------------------------------------------------------------------------- supply dropout


def knee(sign, corner=0.9, slope=0.5):
    vdd = np.linspace(1.32, 0.8, 521)
    vref = 0.6 + sign * slope * np.clip(corner - vdd, 0, None)
    return vdd, vref


@pytest.mark.parametrize("sign", [-1, 1])
def test_dropout_finds_the_knee_either_way(sign):
    vdd, vref = knee(sign)
    # 1% of 0.6 V is 6 mV, reached 12 mV under the knee at 0.5 V/V
    assert dropout(vdd, vref) == pytest.approx(0.888, abs=1e-3)


def test_dropout_is_none_within_the_band():
    vdd = np.linspace(1.32, 0.8, 100)
    assert dropout(vdd, 0.6 + 0.002 * (vdd - 1.2)) is None


@pytest.mark.parametrize("case", ["rising", "above", "short"])
def test_dropout_refuses_bad_input(case):
    vdd, vref = knee(-1)
    if case == "rising":
        vdd, vref = vdd[::-1], vref[::-1]
    elif case == "above":
        vdd, vref = vdd[:50], vref[:50]
    elif case == "short":
        vref = vref[:-1]
    with pytest.raises(DatasheetError):
        dropout(vdd, vref)


# ----------------------------------------------------------------------------- spread


def samples(tmp_path, values):
    folders = []
    for index, value in enumerate(values, start=1):
        folder = tmp_path / "vref" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        write_trace(folder / "tran.txt", *flat(value))
        folders.append(folder)
    return folders


def test_spread_reads_each_window(tmp_path):
    values = 0.6 + 0.004 * np.sin(np.arange(12))
    samples(tmp_path, values)
    found = spread(plots.sample_folders(tmp_path))
    assert found == pytest.approx(values, abs=1e-9)


def test_sample_folders_sort_by_number(tmp_path):
    samples(tmp_path, [0.6 + 0.001 * i for i in range(11)])
    names = [folder.name for folder in plots.sample_folders(tmp_path)]
    assert names[:3] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"] and names[-1] == "tt_sample_11"


def test_spread_refuses_a_stuck_sample(tmp_path):
    folders = samples(tmp_path, [0.6] * 11 + [0.2])
    with pytest.raises(DatasheetError, match="tt_sample_12"):
        spread(folders)


def test_spread_refuses_missing_and_few_samples(tmp_path):
    folders = samples(tmp_path, [0.6] * 10)
    (folders[3] / "tran.txt").unlink()
    with pytest.raises(MeasureError):
        spread(folders)
    with pytest.raises(DatasheetError):
        spread(folders[4:])
    with pytest.raises(DatasheetError):
        plots.sample_folders(tmp_path / "none")


# ----------------------------------------------------------------------------- temperature curve


def tc_folder(tmp_path, points, code=15, log="code = 15\ntc_ppm = 14.8\n"):
    folder = tmp_path / "tt_vdd_1.2"
    folder.mkdir()
    (folder / "command.log").write_text("tc_bench: the picker predicts 14.2 ppm/C at code 15\n" + log)
    for temp, value in points.items():
        name = f"powerup_{'m' if temp < 0 else ''}{abs(temp)}c_code{code}.txt"
        write_trace(folder / name, *flat(value))
    write_trace(folder / "powerup_27c_code16.txt", *flat(0.58))
    return folder


def test_temp_curve_sorts_the_points_and_signs_the_cold_ones(tmp_path):
    points = {125: 0.6005, -40: 0.6019, 27: 0.6021, -25: 0.6020}
    curve = temp_curve(tc_folder(tmp_path, points))
    assert curve.code == 15 and curve.tc_ppm == pytest.approx(14.8)
    assert list(curve.temps) == [-40, -25, 27, 125]
    assert curve.vref == pytest.approx([0.6019, 0.6020, 0.6021, 0.6005])


@pytest.mark.parametrize("case", ["no_code", "few", "unsettled"])
def test_temp_curve_refuses_bad_runs(tmp_path, case):
    points = {-40: 0.6019, 27: 0.6021, 125: 0.6005}
    log = "code = 15\ntc_ppm = 14.8\n"
    if case == "no_code":
        log = "tc_ppm = 14.8\n"
    elif case == "few":
        del points[27]
    elif case == "unsettled":
        points[27] = 0.4
    with pytest.raises(DatasheetError):
        temp_curve(tc_folder(tmp_path, points, log=log))


# ----------------------------------------------------------------------------- own decks


def test_psrr_control_widens_the_one_sweep():
    control = ["op", "ac dec 20 1k 100k", "let rej = -db(v(VREF)/v(vsup))"]
    edited = plots.psrr_control(control)
    assert edited[1] == plots.PSRR_SWEEP and edited[-1].startswith("wrdata psrr_ac.txt")
    with pytest.raises(DatasheetError):
        plots.psrr_control(["op", "let rej = 1"])
    with pytest.raises(DatasheetError):
        plots.psrr_control(control + ["ac dec 10 1 10"])


def test_supply_deck_falls_after_the_hold_at_code_16(tmp_path):
    setup = plots.Setup(tmp_path / "h", tmp_path / "c", tmp_path / "t", tmp_path, 1.32, "tt")
    text = plots.supply_deck(setup, -40)
    assert "PWL(0 0 10u 1.32 100u 1.32 500u 0.8)" in text
    assert "RTB4 trim4 vdd 10k" in text and "RTB0 trim0 0 10k" in text
    assert "option temp=-40" in text


def test_main_fails_without_runs(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1
    assert "no such folder" in capsys.readouterr().err
