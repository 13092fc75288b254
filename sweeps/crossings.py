"""Each block's shortest bench once at each crossing of sweeps/crossings.toml, with a summary."""

import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
OUT = ROOT / "build" / "crossings"

# shortest bench of each block, and psrr for its row at every crossing
# mbr_out has no bench of its own, so the vref power-up stands in for it.
BENCHES = ["core", "amp", "bulkbias", "subench", "trim", "trimcode", "share", "psrr", "vref"]

# two runs at once, one ngspice each
WORKERS = 2

GROUP_LINE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w[\w.+-]*), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
FIGURE = re.compile(r"^\w+=\S+$")


def read_config(path, seen=()):
    """The [[corner]] and [[spec]] tables of a configuration and the files it includes."""
    text = tomllib.loads((ROOT / path).read_text())
    included = text.get("include", [])
    corners, rows = [], []
    for other in [included] if isinstance(included, str) else included:
        if other not in seen:
            more = read_config(other, (*seen, path))
            corners += more[0]
            rows += more[1]
    return corners + text.get("corner", []), rows + text.get("spec", [])


def crossings():
    """The corners that this configuration adds, in its order."""
    own = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    return [(entry["name"], entry["vdd"], entry["temp"]) for entry in own]


def run(bench, corner, vdd, temp):
    """One signoff sim at the crossing's own supply and temperature; its printout is kept."""
    folder = OUT / "runs" / f"{bench}.{corner}"
    # Rows with `at` would move the run to their own supply or temperature, so the
    # crossing's are given again here to keep every run at the crossing.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    printout = done.stdout + done.stderr
    (OUT / f"{bench}.{corner}.txt").write_text(f"$ {' '.join(command)}\n{printout}exit {done.returncode}, {seconds:.0f} s\n")
    return judge(bench, corner, printout, done.returncode, seconds)


def judge(bench, corner, printout, code, seconds):
    """Whether the run ran, and its rows' verdicts."""
    local = set(tt_only_rows())
    figures, fault, rows = False, "", []
    for line in printout.splitlines():
        group = GROUP_LINE.match(line)
        found = ROW_LINE.match(line)
        if found:
            name, status, text = found.groups()
            rows.append((name, "not applied (tt only)" if name in local else status, text))
        elif group and group[1] == bench and group[2] == corner:
            words = re.sub(r" and \d+ more$", "", group[3]).split(", ")
            if all(FIGURE.match(word) for word in words):
                figures = True
            else:
                fault = group[3]
    if not figures and not fault:
        fault = printout.strip().splitlines()[-1] if printout.strip() else f"signoff exited {code} with no printout"
    return {"bench": bench, "corner": corner, "ran": figures and not fault, "fault": fault, "rows": rows, "seconds": seconds}


def tt_only_rows():
    """Rows that the specification states at the typical corner alone."""
    return [row["name"] for row in read_config(CONFIG)[1] if row.get("corners") == ["tt"]]


def summary(results, seconds):
    """One line a run, then the counts."""
    lines = []
    for result in results:
        head = f"{result['bench']:9} {result['corner']:17}"
        if not result["ran"]:
            lines.append(f"{head} COULD NOT RUN: {result['fault']}")
            continue
        missed = [name for name, status, _ in result["rows"] if status in ("missed", "not measured")]
        verdict = "MISSED " + ", ".join(missed) if missed else "rows met" if result["rows"] else "ran, no row at one sample"
        lines.append(f"{head} {verdict}")
    broken = sum(not result["ran"] for result in results)
    missed = sum(result["ran"] and any(status in ("missed", "not measured") for _, status, _ in result["rows"])
                 for result in results)
    lines.append(f"{len(results)} runs in {seconds / 60:.1f} min: {broken} could not run, {missed} missed a row")
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    pairs = [(bench, *crossing) for bench in BENCHES for crossing in crossings()]
    start = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda pair: run(*pair), pairs))
    text = summary(results, time.monotonic() - start)
    (OUT / "summary.txt").write_text(text)
    print("== crossings: bench, crossing, verdict (printouts in build/crossings)")
    print(text, end="")
    missed = any(status in ("missed", "not measured") for result in results for _, status, _ in result["rows"])
    return 1 if not all(result["ran"] for result in results) or missed else 0


if __name__ == "__main__":
    sys.exit(main())
