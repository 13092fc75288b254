#!/usr/bin/env python3
"""Split the vref bench's mismatch spread at tt by the group of devices that draws it."""
import argparse
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

CELLS = ("mbr_core", "mbr_amp", "mbr_bulkbias", "mbr_startup", "mbr_out")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "cap_cmim")
CONFIG = "sweeps/spread.toml"

# the instances of each subcircuit that keep their draw, by group
GROUPS = {
    "core_npn": {"mbr_core": r"XQ[12]_\d+"},
    "core_resistors": {"mbr_core": r"XR(1|2A1|2A2|2B1|2B2)_\d+", "mbr_core_trim": r"XR\d_\d+"},
    "mirrors_trim": {"mbr_core": r"X(M[1-3]|IP\d|IN\d|DP\d|DN\d)", "mbr_core_trim": r"X(SI\d|SB\d|ST\d_\d+)"},
    "amplifier": {"mbr_amp": r"X\w+"},
    "bulk_bias": {"mbr_bulkbias": r"X\w+"},
    "output": {"mbr_out": r"X\w+"},
    "startup": {"mbr_startup": r"X\w+"},
}


class SplitError(Exception):
    pass


def group_of(cell, instance):
    """The one group that holds a kit device."""
    found = [name for name, table in GROUPS.items() if re.fullmatch(table.get(cell, r"(?!)"), instance)]
    if len(found) != 1:
        raise SplitError(f"{cell}: {instance} is in {len(found)} groups")
    return found[0]


def copy_netlist(text, keep, where="netlist"):
    """The netlist with mm_ok=0 on every kit device outside group keep (None: on every device).

    Any line that is not a comment, a subcircuit's bounds or an instance of a kit device or
    of a subcircuit defined here raises SplitError.
    """
    own = {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt ")}
    cell, lines = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        fail = f"{where}:{number}: can't classify '{line.strip()}'"
        if not words or words[0].startswith("*"):
            pass
        elif words[0].lower() == ".subckt" and cell is None and len(words) > 1:
            cell = words[1]
        elif words[0].lower() == ".ends" and cell is not None:
            cell = None
        elif words[0][0] in "xX" and cell is not None:
            model = next((word for word in reversed(words) if "=" not in word), "")
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise SplitError(fail + " (it sets mm_ok already)")
            if model in KIT_DEVICES:
                if group_of(cell, words[0]) != keep:
                    line += " mm_ok=0"
            elif model not in own:
                raise SplitError(fail)
        else:
            raise SplitError(fail)
        lines.append(line)
    if cell is not None:
        raise SplitError(f"{where}: subcircuit {cell} has no .ends")
    return "\n".join(lines) + "\n"


def write_copies(source, out):
    """build/spread/GROUP/CELL.spice for every group."""
    for group in GROUPS:
        folder = out / group
        folder.mkdir(parents=True, exist_ok=True)
        for cell in CELLS:
            path = source / f"{cell}.spice"
            (folder / path.name).write_text(copy_netlist(path.read_text(), group, str(path)))


def run_group(schematics, out, samples, jobs):
    """signoff's samples of the vref bench at tt on one set of netlists: the VREF of each."""
    command = ["signoff", "sim", CONFIG, "vref", "--corner", "tt", "--samples", str(samples),
               "-j", str(jobs), "-D", f"schematics={schematics}", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(out.glob("spec/vref/tt_sample_*/post.log"))
    values = [float(match[1]) for log in logs for match in re.finditer(r"(?m)^vref_v = (\S+)$", log.read_text())]
    if done.returncode != 0 or len(values) != samples:
        raise SplitError(f"{' '.join(command)}: exit {done.returncode}, {len(values)} of {samples} samples\n{done.stdout[-2000:]}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, default=Path("spice"))
    parser.add_argument("--out", type=Path, default=Path("build/spread"))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only-copies", action="store_true", help="write the netlist copies and stop")
    args = parser.parse_args(argv)
    try:
        write_copies(args.spice, args.out)
        if args.only_copies:
            return 0

        # the whole first, then each group against it
        start, sigmas = time.time(), {}
        print(f"{'group':16} {'sigma mV':>9} {'sigma/mean %':>13} {'share %':>8}")
        for group in ("all", *GROUPS):
            schematics = args.spice if group == "all" else args.out / group
            values = run_group(schematics, Path("build/signoff/spread") / group, args.samples, args.jobs)
            sigma, mean = statistics.stdev(values), statistics.mean(values)
            sigmas[group] = sigma
            share = 100 * sigma**2 / sigmas["all"] ** 2
            print(f"{group:16} {1e3 * sigma:9.3f} {100 * sigma / mean:13.3f} {share:8.1f}", flush=True)
        total = sum(sigmas[group] ** 2 for group in GROUPS) ** 0.5
        print(f"{'root sum sq':16} {1e3 * total:9.3f} {'':13} {100 * total**2 / sigmas['all'] ** 2:8.1f}")
        print(f"{args.samples} samples a group at tt, {len(GROUPS) + 1} groups, {(time.time() - start) / 60:.1f} min")
    except SplitError as error:
        print(f"spread_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
