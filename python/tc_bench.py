"""The tc bench: readings at 27 and 125 C, the picker's code, then checked power-ups from -40 to 125 C."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mbr.measures import MeasureError, check_window, read_tran  # noqa: E402
from mbr.picker import PickerError, box_tc_ppm, pick  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "madbulkref.spice"

READING_TEMPS = (27, 125)  # C: where the picker's readings are taken
CURVE_TEMPS = tuple(range(-40, 126, 15))  # C: the row's range in 15 C steps, one power-up each (12)
RAMP = 10e-6  # s: the supply's power-up ramp
POWERUP = 100e-6  # s: a power-up, settled 40 us after its 10 us ramp (the start-up row), then its 20 us window
# The readings are settled levels, so the largest step is 1 us: the box TC moved by at most
# 0.002 ppm/C from that of a 0.05 us step at the three corners.
TSTEP, TMAX = 0.1e-6, 1e-6  # s: print step and largest step
SUPPLY_R = 10.0  # ohm: the supply's source resistance
TRIM_R = 10e3  # ohm: each trim pin's drive
CLOAD = 10e-12  # F: the VREF bus
# A trim code moves R2 by up to 6.05% from its centre (the architecture, section
# How it works, Trim), so a reading or a curve point at another code is checked against the
# code-16 window widened a little more than that: 0.570 x (1 - 0.0605) to 0.630 x (1 + 0.0645).
VREF_MIN, VREF_MAX = 0.535, 0.671

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|iteration limit reached|can't find")


class BenchError(Exception):
    """A simulation or a check failed: the bench prints no figure and exits non-zero."""


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    top: Path
    folder: Path
    vdd: float
    corner: str


def setup_from(env, top=TOP):
    """The run's files and supply, from signoff's variables."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not env.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None
    if not 0.5 <= vdd <= 2.0:
        raise BenchError(f"SIGNOFF_VDD = {vdd:g} V is no supply for this macro")
    setup = Setup(Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve(), Path(top).resolve(),
                  Path(env["SIGNOFF_DIR"]).resolve(), vdd, env.get("SIGNOFF_CORNER", ""))
    for path in (setup.header, setup.netlist, setup.top):
        if not path.is_file():
            raise BenchError(f"no such file: {path}")
    if not setup.folder.is_dir():
        raise BenchError(f"no such folder: {setup.folder}")
    return setup


def trim_bits(code):
    """TRIM0..TRIM4 of a code, TRIM0 the least significant bit."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise BenchError(f"code {code!r} is not an integer from 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def circuit(setup, code):
    """The bench around the macro, trimmed to code (changed later by alter)."""
    v = f"{setup.vdd:g}"
    lines = [f'.include "{setup.header}"', f'.include "{setup.netlist}"', f'.include "{setup.top}"', "",
             f"* supply: {v} V through {SUPPLY_R:g} ohm, ramped from 0 V for each power-up",
             f"VSUP sup 0 DC {v} PWL(0 0 {RAMP * 1e6:g}u {v})",
             f"RSUP sup vdd {SUPPLY_R:g}",
             f"* trim pins: {TRIM_R / 1e3:g} kohm from 0 V or the supply; ETBn's gain is bit n of the code (0 or 1)"]
    for bit, value in enumerate(trim_bits(code)):
        lines += [f"ETB{bit} tb{bit} 0 sup 0 {value}", f"RTB{bit} tb{bit} trim{bit} {TRIM_R / 1e3:g}k"]
    lines += ["XDUT vdd 0 vref trim0 trim1 trim2 trim3 trim4 madbulkref",
              f"CLOAD vref 0 {CLOAD * 1e12:g}p"]
    return lines


def set_code(code):
    return [f"alter ETB{bit} gain={value}" for bit, value in enumerate(trim_bits(code))]


def powerup(temp, code, file):
    """Control lines: a power-up at temp and code, its trace written to file (time, vref, vdd, idd)."""
    return [f"* power-up at {temp:g} C, code {code}", f"option temp={temp:g}", *set_code(code),
            f"tran {TSTEP * 1e6:g}u {POWERUP * 1e6:g}u 0 {TMAX * 1e6:g}u",
            "let idd = -i(VSUP)",
            f"wrdata {file} v(vref) v(vdd) idd",
            "destroy all"]  # so that a later failed analysis can't leave this plot to be written again


def deck(setup, title, code, control):
    body = [f"* {title}", *circuit(setup, code), "", ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(body) + "\n"


def powerup_file(temp, code):
    return f"powerup_{'m' if temp < 0 else ''}{abs(temp):g}c_code{code}.txt"


def powerup_deck(setup, kind, temp, code):
    """One power-up as its own deck: (deck name, text, trace file). The deck's name starts
    with its kind, so that a curve point at a reading's code keeps the reading's deck and log."""
    file = powerup_file(temp, code)
    title = f"madbulkref tc bench, {kind} power-up at {temp:g} C, code {code}"
    return f"{kind}_{file.replace('.txt', '.sp')}", deck(setup, title, code, powerup(temp, code, file)), file


def readings_decks(setup, codes):
    """The readings: a power-up at both reading temperatures and both codes."""
    return {(temp, code): powerup_deck(setup, "reading", temp, code) for temp in READING_TEMPS for code in codes}


def curve_decks(setup, code):
    """The curve: a power-up at each of CURVE_TEMPS, all at the picked code."""
    return {temp: powerup_deck(setup, "curve", temp, code) for temp in CURVE_TEMPS}


def run_ngspice(deck_path):
    """ngspice -b on one thread, in the deck's folder; the log is returned. A non-zero exit
    or an error in the log raises BenchError (ngspice exits 0 after many failures)."""
    log = deck_path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if done.returncode or found:
        raise BenchError(f"ngspice on {deck_path.name} ({log}): " + ("; ".join(found[:3]) or f"exit code {done.returncode}"))
    return text


def cores():
    """How many simulations run at once: the cores that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def simulate(setup, name, text, files, runner):
    """Write the deck, clear the outputs it will write, and run it."""
    for file in files:
        (setup.folder / file).unlink(missing_ok=True)
    path = setup.folder / name
    path.write_text(text)
    runner(path)


def simulate_each(setup, decks, runner, jobs=None):
    """Run each (name, text, file) deck as its own ngspice process, at most jobs at once
    (default: cores()). Every deck runs to its end; then the first failure in the list's
    order is raised."""
    paths = []
    for name, text, file in decks:
        (setup.folder / file).unlink(missing_ok=True)
        path = setup.folder / name
        path.write_text(text)
        paths.append(path)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs or cores(), len(paths)))) as pool:
        futures = [pool.submit(runner, path) for path in paths]
    failed = []
    for future in futures:
        try:
            future.result()
        except BenchError as error:
            failed.append(str(error))
    if failed:
        more = f" (and {len(failed) - 1} more)" if len(failed) > 1 else ""
        raise BenchError(failed[0] + more)


def checked_powerup(path, what):
    """VREF's last sample of a power-up whose window check passed."""
    try:
        trace = read_tran(path)
        if abs(trace.time[-1] - POWERUP) > 1e-3 * POWERUP:
            raise BenchError(f"{what}: the transient stops at {trace.time[-1] * 1e6:g} us, not {POWERUP * 1e6:g} us")
        window = check_window(trace.time, trace.vref, lo=VREF_MIN, hi=VREF_MAX)
    except MeasureError as error:
        raise BenchError(f"{what}: {error}") from None
    if not window.ok:
        raise BenchError(f"{what}: {window.why()}")
    return float(trace.vref[-1])


def codes_argument(text):
    try:
        codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not two codes: {text!r}") from None
    if len(codes) != 2 or codes[0] == codes[1] or not all(0 <= code <= 31 for code in codes):
        raise argparse.ArgumentTypeError(f"two distinct codes from 0 to 31, not {text!r}")
    return codes


def arguments(argv):
    parser = argparse.ArgumentParser(prog="tc_bench.py", description="madbulkref's tc bench at one corner")
    parser.add_argument("--codes", type=codes_argument, default=[16, 0], help="the two reading codes (16,0)")
    parser.add_argument("--top", default=str(TOP), help="the top subcircuit's file")
    return parser.parse_args(argv)


def run(setup, codes, runner=run_ngspice, out=sys.stdout):
    """The whole bench. Returns (code, tc_ppm); raises BenchError."""
    decks = readings_decks(setup, codes)
    simulate_each(setup, decks.values(), runner)
    readings = {}
    for (temp, code), (_, _, file) in decks.items():
        readings[temp, code] = checked_powerup(setup.folder / file, f"the power-up at {temp:g} C, code {code}")
        print(f"tc_bench: reading at {temp:g} C, code {code}: VREF {readings[temp, code]:.6f} V", file=out)
    try:
        picked = pick(readings)
    except PickerError as error:
        raise BenchError(f"the picker: {error}") from None
    print(f"tc_bench: the picker predicts {picked.tc_ppm:.2f} ppm/C at code {picked.code}", file=out)

    decks = curve_decks(setup, picked.code)
    simulate_each(setup, decks.values(), runner)
    temps = sorted(decks)
    vref = [checked_powerup(setup.folder / decks[temp][2], f"the power-up at {temp:g} C, code {picked.code}")
            for temp in temps]
    for temp, volts in zip(temps, vref):
        print(f"tc_bench: curve at {temp:g} C, code {picked.code}: VREF {volts:.6f} V", file=out)
    try:
        return picked.code, box_tc_ppm(temps, vref)
    except PickerError as error:
        raise BenchError(f"the curve: {error}") from None


def main(argv=None, env=None, runner=run_ngspice, out=None):
    out = out or sys.stdout
    args = arguments(argv)
    try:
        setup = setup_from(os.environ if env is None else env, top=args.top)
        code, tc = run(setup, args.codes, runner, out=out)
    except BenchError as error:
        print(f"tc_bench: failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}", file=out)
    print(f"tc_ppm = {tc:.6g}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
