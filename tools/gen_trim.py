#!/usr/bin/env python3
"""Write the subcircuit mbr_core_trim into the core's SPICE file, in place."""
import argparse
import math
import re
import sys

BITS = (4, 3, 2, 1, 0)


def device_lines(widths, lru, msb_top):
    """Segments, switches and gate inverters of one R2 half, BOT up to TOP."""
    order = tuple(reversed(BITS)) if msb_top else BITS
    nodes = ["BOT"] + [f"b{k}" for k in order[:-1]] + ["TOP"]
    lines = []
    for i, k in enumerate(order):
        n = 2 ** k
        lo, hi = nodes[i], nodes[i + 1]
        w = widths[k]
        ng = max(1, math.ceil(w / 5 - 1e-9))
        lines.append("")
        lines.append(f"* bit {k}, {n} Ru")
        lines.append(f"XIP{k} TGB{k} TG{k} VDD VDD sg13_lv_pmos w=0.3u l=0.5u")
        lines.append(f"XIN{k} TGB{k} TG{k} VSS VSS sg13_lv_nmos w=0.3u l=0.5u")
        lines.append(f"XSI{k} m{k} TGB{k} {lo} VSS sg13_lv_nmos w={w:g}u l=0.13u ng={ng}")
        lines.append(f"XSB{k} {hi} TG{k} {lo} VSS sg13_lv_nmos w={w:g}u l=0.13u ng={ng}")
        seg = [f"m{k}"] + [f"s{k}_{j}" for j in range(1, n)] + [hi]
        for j in range(n):
            lines.append(f"XR{k}_{j + 1:02d} {seg[j]} {seg[j + 1]} VSS rppd w=1u l={lru:g}u b=0")
    return lines


def block(args, command):
    head = [
        "* mbr_core_trim: trim segments of one R2 half, generated (edit the generator) by",
        f"* {command}",
        "* Each bit has two equal switches with their sources on the bit's lower node: XSI puts",
        "* the segment in circuit (bit 1), XSB bypasses it (bit 0). One of the two is always on,",
        "* so R2 = fixed + sum of r + code Ru whatever r is, and the gate current of the on",
        "* switches enters the chain at the same node at every code.",
        "* Switch widths are not binary. A switch's on-resistance moves with its source, which",
        "* the segments below lift by up to 31 Ru I, so the switches above wide segments are wide;",
        "* the LSB's source never moves. Bit 4's pair is narrower: off, across 16 Ru, it leaks",
        "* 0.03% of the segment's current at ff_hot. l=0.13u has the least gate current for its",
        "* on-resistance. Ru, 0.393% of R2 at the centre, is a short piece of the R2 unit's rppd.",
        ".subckt mbr_core_trim TOP BOT VDD VSS TG0 TG1 TG2 TG3 TG4",
    ]
    body = device_lines(args.widths, args.ru, not args.msb_bottom)
    return head + body + [".ends mbr_core_trim"]


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("file", help="SPICE file that holds mbr_core_trim (spice/mbr_core.spice)")
    p.add_argument("--widths", default="4,10,10,10,8",
                   help="switch widths of bits 0 to 4, um, comma separated")
    p.add_argument("--ru", type=float, default=7.1, help="Ru length, um (rppd w=1u)")
    p.add_argument("--msb-bottom", action="store_true", help="16 Ru segment at BOT, not at TOP")
    args = p.parse_args()
    given = args.widths
    args.widths = [float(w) for w in given.split(",")]
    if len(args.widths) != 5:
        sys.exit("gen_trim: --widths takes five widths, bits 0 to 4")
    opts = [f"--widths {given}", f"--ru {args.ru:g}"]
    if args.msb_bottom:
        opts.append("--msb-bottom")
    command = "python3 tools/gen_trim.py " + " ".join(opts) + " spice/mbr_core.spice"
    text = open(args.file).read()
    pattern = re.compile(r"^\* mbr_core_trim:.*?^\.ends mbr_core_trim\n", re.S | re.M)
    if len(pattern.findall(text)) != 1:
        sys.exit(f"gen_trim: no single mbr_core_trim block in {args.file}")
    new = "\n".join(block(args, command)) + "\n"
    open(args.file, "w").write(pattern.sub(lambda _: new, text))


if __name__ == "__main__":
    main()
