import math

import numpy as np
import pytest

import model_bench as mb
from mbr.picker import KELVIN, thermal_voltage
from tc_bench import BenchError

T0 = 27.0 + KELVIN


def veb_of(temp_c, veb0=0.61, vg0=1.05, xti=3.2):
    T = np.asarray(temp_c, float) + KELVIN
    return vg0 - (vg0 - veb0) * T / T0 - xti * thermal_voltage(T) * np.log(T / T0)


def test_fit_veb_recovers_the_tsividis_parameters():
    veb0, vg0, xti = mb.fit_veb(mb.FIT_TEMPS, veb_of(mb.FIT_TEMPS))
    assert (veb0, vg0, xti) == pytest.approx((0.61, 1.05, 3.2), rel=1e-9)
    # a factor of 2 in xti is seen
    assert mb.fit_veb(mb.FIT_TEMPS, veb_of(mb.FIT_TEMPS, xti=6.4))[2] == pytest.approx(6.4, rel=1e-9)


@pytest.mark.parametrize("temps, values", [((-32, 20, 117), (0.7, 0.6, 0.5)), ((-32, 27), (0.7, 0.6)),
                                           ((-32, 27, 117), (0.7, float("nan"), 0.5))])
def test_fit_veb_refuses(temps, values):
    with pytest.raises(BenchError):
        mb.fit_veb(temps, values)


def test_fit_lnn_known_line():
    temps = np.array(mb.FIT_TEMPS)
    dvbe = thermal_voltage(temps + KELVIN) * (2.1 + 4e-4 * (temps - 27))
    assert mb.fit_lnn(temps, dvbe) == pytest.approx((2.1, 4e-4), rel=1e-9)


def test_solve_ratios_known_answer_in_any_order():
    veb = np.array([0.70, 0.61, 0.47])
    dvbe = np.array([0.043, 0.055, 0.073])
    vref = 0.577 * veb + 4.56 * dvbe
    assert mb.solve_ratios(vref, veb, dvbe) == pytest.approx((0.577, 4.56), rel=1e-9)
    order = [2, 0, 1]
    assert mb.solve_ratios(vref[order], veb[order], dvbe[order]) == pytest.approx((0.577, 4.56), rel=1e-9)


def test_solve_ratios_refuses_a_negative_ratio():
    veb = np.array([0.70, 0.61, 0.47])
    dvbe = np.array([0.043, 0.055, 0.073])
    with pytest.raises(BenchError, match="not both positive"):
        mb.solve_ratios(-0.5 * veb + 4.56 * dvbe, veb, dvbe)


def test_trim_step_known_answer():
    x, veb, s = 0.577, 0.61, 0.0039
    v16 = 0.6
    v0 = v16 + x * veb * (1 / (1 - 16 * s) - 1)
    assert mb.trim_step(v16, v0, veb, x) == pytest.approx(s, rel=1e-9)
    with pytest.raises(BenchError):
        mb.trim_step(v0, v16, veb, x)


def test_startup_tau_of_a_known_lag():
    time = np.linspace(0, 150e-6, 15001)
    vdd = np.minimum(time / 10e-6, 1.0) * 1.2
    on = time[np.nonzero(vdd >= mb.VON)[0][0]]
    vref = np.where(time > on, 0.6 * (1 - np.exp(-(time - on) / 5e-6)), 0.0)
    assert mb.startup_tau(time, vref, vdd) == pytest.approx(5e-6, rel=0.01)


def test_model_line_names_every_parameter():
    params = mb.Params(*range(1, len(mb.Params.__dataclass_fields__) + 1))
    line = params.model_line()
    assert line.startswith(".model mbr madbulkref ")
    for name in mb.Params.__dataclass_fields__:
        assert f" {name}=" in line


def write_probes(path, rows):
    path.write_text(" ".join(mb.COLUMNS) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows) + "\n")


def settled_rows(stop, vref=0.6):
    time = np.linspace(0, stop, int(stop / 0.1e-6) + 1)
    return [(t, vref, 1.2, 1e-5, 0.61, 0.555, 0.19, 0.19) for t in time]


def test_probes_at_reads_a_settled_power_up(tmp_path):
    write_probes(tmp_path / "p.txt", settled_rows(150e-6))
    (values,), _ = mb.probes_at(tmp_path / "p.txt", "test", 150e-6, [150e-6])
    assert values["v(vref)"] == pytest.approx(0.6) and values["v(xdut.xcore.a)"] == pytest.approx(0.61)


@pytest.mark.parametrize("spoil", ["short", "unsettled", "columns"])
def test_probes_at_refuses(tmp_path, spoil):
    rows = settled_rows(150e-6 if spoil != "short" else 120e-6)
    if spoil == "unsettled":
        rows = [(r[0], 0.6 + 0.01 * math.sin(r[0] * 1e6)) + r[2:] for r in rows]
    write_probes(tmp_path / "p.txt", rows)
    if spoil == "columns":
        text = (tmp_path / "p.txt").read_text().replace("v(xdut.n2)", "v(xdut.n3)")
        (tmp_path / "p.txt").write_text(text)
    with pytest.raises(BenchError):
        mb.probes_at(tmp_path / "p.txt", "test", 150e-6, [150e-6])


def test_main_fails_without_signoff_variables(capsys):
    assert mb.main([], env={}) == 1
    assert "not set" in capsys.readouterr().err


def test_tc_excess_against_the_best_code():
    temps = [-40.0, 42.5, 125.0]
    table = np.array([[0.600, 0.6010, 0.602],   # a slope: 2 mV
                      [0.600, 0.6005, 0.600],   # the best: a 0.5 mV bow
                      [0.602, 0.6010, 0.600]])  # the other slope
    excess, best = mb.tc_excess(temps, table, 0)
    assert best == 1
    assert excess == pytest.approx(2e-3 / (0.601 * 165) * 1e6 - 0.5e-3 / (0.6001666667 * 165) * 1e6, rel=1e-6)
    assert mb.tc_excess(temps, table[::-1], 2) == pytest.approx((excess, 1))
    assert mb.tc_excess(temps, table, 1) == (0.0, 1)


def test_codes_deck_has_every_code_and_its_pins(tmp_path):
    setup = type("Setup", (), {"vdd": 1.2})()
    params = mb.Params(*([1.0] * 17))
    text = mb.codes_deck(params, setup, [-40, 27])
    assert text.count(" mbr\n") == 32
    assert "RTB5_0 t5_0 vdd 10k" in text and "RTB5_1 t5_1 0 10k" in text and "RTB5_2 t5_2 vdd 10k" in text
    assert "> codes_m40c.txt" in text and "> codes_27c.txt" in text


def test_blocks_decks_one_power_up_each(bench_files):
    env, top = bench_files
    setup = mb.setup_from(env, top=top)
    decks = mb.blocks_decks(setup)
    assert list(decks) == [(27, 16), (27, 0), (125, 16), (125, 0), (-32.0, 16), (117.0, 16), "line"]
    for key, (name, text, file) in decks.items():
        assert name == file.replace(".txt", ".sp")
        assert text.count("\ntran ") == 1 and text.count("\nwrdata ") == 1 and f"\nwrdata {file} " in text
        stop = mb.LINE_END if key == "line" else mb.tc_bench.POWERUP
        assert f"\ntran 0.1u {stop * 1e6:g}u 0 1u\n" in text
        step = mb.LINE_STEP if key == "line" else 0
        assert f"alter VLINE pwl = [ 0 0 100u 0 101u {step:g} ]" in text
    assert decks["line"][2] == "model_27c_code16_line.txt" and decks[-32.0, 16][2] == "model_m32c_code16.txt"
    assert "ETB4 tb4 0 sup 0 0" in decks[27, 0][1] and "ETB4 tb4 0 sup 0 1" in decks[27, 16][1]
