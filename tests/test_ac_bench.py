import io

import numpy as np
import pytest

import ac_bench
import tc_bench

DECK = """* psrr: a test deck
.include ../spice/madbulkref.spice
Vsup vsup 0 DC {vdd} AC 1 PWL(0 0 1u 0 11u {vdd})
Xdut VDD 0 VREF T0 T1 T2 T3 T4 madbulkref
.control
op
meas ac psrr_db find rej at=10k
.endc
.end
"""


@pytest.fixture
def setup(bench_files):
    env, top = bench_files
    return tc_bench.setup_from({**env, "SIGNOFF_VDD": "1.0", "SIGNOFF_CORNER": "ff_hot"}, top)


def powerup_trace(final, ripple=0.0, stop=100e-6):
    time = np.linspace(0, stop, 2001)
    vref = final * (1 - np.exp(-time / 10e-6)) + ripple * np.sin(2 * np.pi * time / 3e-6)
    return "time v(vref)\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, vref))


IC = """* Intermediate Transient Solution
.ic v(vref) = 0.6012
.ic v(xdut.vg) = 0.4630
.ic v(n.xdut.xcore.xr1_1.nr1#i1) = 0.21
"""


class FakeNgspice:
    """Writes what the two passes would write, and answers the second with a log."""

    def __init__(self, trace, ic=IC, log="psrr_db             =  4.14152e+01\n"):
        self.trace, self.ic, self.log, self.decks = trace, ic, log, []

    def __call__(self, path):
        self.decks.append(path.read_text())
        if path.name.endswith("_powerup.sp"):
            (path.parent / "powerup.txt").write_text(self.trace)
            if self.ic is not None:
                (path.parent / "powerup.ic").write_text(self.ic)
            return "No. of Data Rows : 2001\n"
        return "Circuit: test\nop_vref_v = 6.012e-01\n" + self.log


def test_split_deck_parts():
    title, circuit, control = ac_bench.split_deck(DECK)
    assert title == "* psrr: a test deck"
    assert circuit[0] == ".include ../spice/madbulkref.spice" and ".end" not in circuit
    assert control == ["op", "meas ac psrr_db find rej at=10k"]


@pytest.mark.parametrize("text", [DECK.replace("* psrr: a test deck\n", ""), DECK.replace(".control\n", ""),
                                  DECK.replace(".include ../spice/madbulkref.spice\n", ""),
                                  DECK.replace(".endc\n", ".endc\n.control\n.endc\n")])
def test_split_deck_refuses(text):
    with pytest.raises(tc_bench.BenchError):
        ac_bench.split_deck(text)


def test_nodesets_keep_circuit_nodes_only():
    assert ac_bench.nodesets(IC) == [".nodeset v(vref)=0.6012", ".nodeset v(xdut.vg)=0.4630"]


def test_nodesets_refuse_an_empty_file():
    with pytest.raises(tc_bench.BenchError):
        ac_bench.nodesets("* Intermediate Transient Solution\n")


def test_checked_powerup_gives_figures(setup):
    fake, out = FakeNgspice(powerup_trace(0.6012)), io.StringIO()
    assert ac_bench.run(setup, DECK, "psrr", fake, out)
    first, second = fake.decks
    assert f'.include "{setup.header}"' in first and "wrnodev powerup.ic" in first and "tran 0.1u 100u 0 1u" in first
    last = 0.6012 * (1 - np.exp(-10))
    assert ".nodeset v(xdut.vg)=0.4630" in second and f"let vref_up = {last:.9g}" in second
    assert second.index("let vref_up") < second.index("\nop\n")
    assert out.getvalue().splitlines() == ["op_vref_v = 6.012e-01", "psrr_db             =  4.14152e+01"]


@pytest.mark.parametrize("trace", [powerup_trace(0.0), powerup_trace(0.45), powerup_trace(0.6012, ripple=0.005)])
def test_stuck_or_ringing_powerup_gives_none(setup, trace):
    fake, out = FakeNgspice(trace), io.StringIO()
    assert not ac_bench.run(setup, DECK, "psrr", fake, out)
    assert len(fake.decks) == 1
    assert "=" not in out.getvalue() and "no figures" in out.getvalue()


def test_short_powerup_fails(setup):
    with pytest.raises(tc_bench.BenchError):
        ac_bench.run(setup, DECK, "psrr", FakeNgspice(powerup_trace(0.6012, stop=50e-6)), io.StringIO())


def test_missing_node_file_fails(setup):
    with pytest.raises(tc_bench.BenchError):
        ac_bench.run(setup, DECK, "psrr", FakeNgspice(powerup_trace(0.6012), ic=None), io.StringIO())


def test_garbled_trace_fails(setup):
    with pytest.raises(tc_bench.BenchError):
        ac_bench.run(setup, DECK, "psrr", FakeNgspice("time v(vref)\n0 0\n1e-6 abc\n"), io.StringIO())
