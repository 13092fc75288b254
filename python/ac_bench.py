"""AC benches from the state a power-up reaches: power-up, nodesets from it, then the deck's own analysis."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mbr.measures import LOOP_FILE, CheckFailed, MeasureError, check_window, loop_figures, read_loop, read_table  # noqa: E402
from tc_bench import BenchError, run_ngspice, setup_from  # noqa: E402

TOP_INCLUDE = re.compile(r"(?i)^\.include\s+\S*spice/madbulkref\.spice\s*$")
IC_LINE = re.compile(r"(?i)^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")
# The power-up gives a settled state, so its largest step is 1 us.
POWERUP = ["save v(vref)", "tran 0.1u 100u 0 1u", "wrdata powerup.txt v(vref)", "wrnodev powerup.ic"]

# The operating point from the nodesets once diverged (ss, wcs, 125 C, 1.0 V: NaN in an rppd's
# self-heating, then gmin and source stepping failed on the extraction's floating nodes), and
# ngspice fell back to its zero-supply state. 1e13 ohm from every node keeps the matrix
# regular; it carries 0.06 pA at 0.6 V.
AC_OPTIONS = ".option rshunt=1e13"


def split_deck(text):
    """The deck's title, its circuit lines and its control lines."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    lower = [line.strip().lower() for line in lines]
    if lower.count(".control") != 1 or lower.count(".endc") != 1:
        raise BenchError("the deck needs exactly one .control section")
    start, end = lower.index(".control"), lower.index(".endc")
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    if sum(bool(TOP_INCLUDE.match(line.strip())) for line in circuit) != 1:
        raise BenchError("the deck must include spice/madbulkref.spice once")
    return lines[0], circuit, lines[start + 1:end]


def assemble(setup, title, circuit, control):
    head = [f'.include "{setup.header}"', f'.include "{setup.netlist}"', f'.include "{setup.top}"']
    body = []
    for line in circuit:
        body += head if TOP_INCLUDE.match(line.strip()) else [line]
    return "\n".join([title, *body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", ".end"]) + "\n"


def nodesets(ic_text):
    """The .ic lines of wrnodev as .nodeset lines, the circuit's own nodes only."""
    lines = []
    for line in ic_text.splitlines():
        found = IC_LINE.match(line.strip())
        if found and "#" not in found.group(1):
            lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if not lines:
        raise BenchError("the power-up wrote no node voltages")
    return lines


def run(setup, deck_text, name, runner=run_ngspice, out=sys.stdout, loop=False):
    """Returns True where the deck's analysis ran from a checked power-up. With loop, the
    deck writes the loop gain to loopgain.txt and the loop's figures are measured here."""
    title, circuit, control = split_deck(deck_text)
    first = setup.folder / f"{name}_powerup.sp"
    first.write_text(assemble(setup, title, circuit, POWERUP))
    for stale in ("powerup.txt", "powerup.ic"):
        (setup.folder / stale).unlink(missing_ok=True)
    runner(first)

    try:
        table = read_table(setup.folder / "powerup.txt", columns=2)
    except MeasureError as error:
        raise BenchError(f"the power-up: {error}") from None
    time, vref = table.column(0), table.column(1)
    if abs(time[-1] - 100e-6) > 1e-9:
        raise BenchError(f"the power-up stops at {time[-1] * 1e6:g} us, not 100 us")
    window = check_window(time, vref)
    if not window.ok:
        print(f"{name}: no figures: the power-up's {window.why()}", file=out)
        return False

    ic_path = setup.folder / "powerup.ic"
    if not ic_path.is_file():
        raise BenchError("the power-up wrote no powerup.ic")
    second = setup.folder / f"{name}_ac.sp"
    text = assemble(setup, title, [*circuit, AC_OPTIONS, *nodesets(ic_path.read_text())],
                    [f"let vref_up = {vref[-1]:.9g}", *control])
    second.write_text(text)
    (setup.folder / LOOP_FILE).unlink(missing_ok=True)
    log = runner(second)
    out.write("".join(line + "\n" for line in log.splitlines() if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line)
                      or "no figures" in line))
    if not loop:
        return True
    if "no figures" in log:
        return False
    return loop_printout(setup.folder / LOOP_FILE, name, out)


def loop_printout(path, name, out):
    """The loop's figures from the deck's loop gain file; none where its sign is wrong."""
    try:
        figures = loop_figures(*read_loop(path))
    except MeasureError as error:
        raise BenchError(f"the loop gain: {error}") from None
    except CheckFailed as failed:
        print(f"{name}: no figures: {failed.reason}", file=out)
        return False
    out.write("".join(line + "\n" for line in figures.lines()))
    return True


def main(argv=None, env=None, runner=run_ngspice, out=None):
    import os
    parser = argparse.ArgumentParser(prog="ac_bench.py", description=__doc__)
    parser.add_argument("deck", help="the bench's deck: its circuit and its AC control section")
    parser.add_argument("--loop", action="store_true", help="measure the loop gain that the deck writes to " + LOOP_FILE)
    args = parser.parse_args(argv)
    out = out or sys.stdout
    try:
        setup = setup_from(os.environ if env is None else env)
        deck = Path(args.deck)
        if not deck.is_file():
            raise BenchError(f"no such deck: {deck}")
        run(setup, deck.read_text(), deck.stem, runner, out, args.loop)
    except BenchError as error:
        print(f"ac_bench: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
