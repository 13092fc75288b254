#!/usr/bin/env python3
"""Write the subcircuit mbr_core_trim into the core's SPICE file, in place."""
import argparse
import math
import re
import sys

LEVELS = 4          # tree levels, bits 1 to 4
TAPS = 2 ** LEVELS  # taps of the string, two pieces apart


def fingers(w):
    return max(1, math.ceil(w / 5 - 1e-9))


def switch(name, drain, gate, source, w):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={w:g}u l=0.13u ng={fingers(w)}"


def piece(name, a, b, wru, lru):
    return f"{name} {a} {b} VSS rppd w={wru:g}u l={lru:g}u b=0"


def device_lines(widths, wru, lru, lsb):
    """The least bit's pair, the tapped string and the tap tree of one R2 half."""
    lines = []
    # least bit: a 1 Ru piece in or bypassed, one of the two switches always on
    lines += ["", "* bit 0, 1 Ru"]
    lines.append(switch("XSI0", "m0", "TGB0", "t0", widths[0]))
    lines.append(switch("XSB0", "TOP", "TGD0", "t0", widths[0]))
    lines.append(piece("XR0_01", "TOP", "m0", wru, lsb))

    # string down from bit 0's pair: two pieces between taps, t15 at the far end
    lines += ["", f"* string, {2 * (TAPS - 1)} Ru, a tap every 2 Ru"]
    taps = [f"t{j}" for j in range(TAPS)]
    n = 0
    for j in range(TAPS - 1):
        for a, b in ((taps[j], f"s{j + 1}"), (f"s{j + 1}", taps[j + 1])):
            n += 1
            lines.append(piece(f"XR1_{n:02d}", a, b, wru, lru))

    # tree: level k picks one of two nodes by bit k, TGDk on for 0 and TGBk on for 1
    nodes = taps
    for k in range(1, LEVELS + 1):
        w = widths[k]
        lines += ["", f"* tap tree, bit {k}"]
        upper = [f"u{k}_{i}" for i in range(len(nodes) // 2)] if k < LEVELS else ["BOT"]
        for i, node in enumerate(nodes):
            gate = f"TGD{k}" if i % 2 == 0 else f"TGB{k}"
            lines.append(switch(f"XST{k}_{i:02d}", node, gate, upper[i // 2], w))
        nodes = upper
    return lines


def block(args, command):
    head = [
        "* mbr_core_trim: trim segments of one R2 half, generated (edit the generator) by",
        f"* {command}",
        "* Bits 1 to 4 pick one of 16 taps of a string of 30 Ru through a tree of switches, so",
        "* every step of the code moves R2 by one or two pieces and no carry swaps more than",
        "* three. The tree's output is BOT, so the on path's sources stay at N1 whatever the",
        "* code and its resistance does not move with the code. Bit 0's pair sits at TOP, above",
        "* the string: below the tree it lifted the tree's sources by Ru I and made alternate",
        "* steps 4% apart at ss_cold. XSI0 puts its piece in, XSB0 bypasses it, and one of the",
        "* two is always on. Each tree level has one switch on in every pair at every code, so",
        "* the gate current that the on switches send into the chain does not change with the",
        "* code. The leaves are narrow to keep that gate current low when hot. Ru is a 2.5 um",
        "* wide piece of the R2 unit's rppd, 0.39% of R2 at the centre, wide for its mismatch.",
        "* Bit 0's piece is 0.4% longer: the on switches' gate current falls where the tree",
        "* hangs them on higher taps, which adds about 1% of a step to the steps that take that",
        "* piece out at the tree's carries, and the longer piece moves that back.",
        "* TGBk = NOT TGk and TGDk = NOT TGBk come from mbr_core's inverters, which both",
        "* halves share, so that both switches of a pair see sharp edges.",
        ".subckt mbr_core_trim TOP BOT VSS TGD0 TGD1 TGD2 TGD3 TGD4 TGB0 TGB1 TGB2 TGB3 TGB4",
    ]
    body = device_lines(args.widths, args.ru_width, args.ru, args.ru_lsb)
    return head + body + [".ends mbr_core_trim"]


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("file", help="SPICE file that holds mbr_core_trim (spice/mbr_core.spice)")
    p.add_argument("--widths", default="10,6,8,10,10",
                   help="switch widths of bit 0's pair and of the tree's levels 1 to 4, um")
    p.add_argument("--ru", type=float, default=17.95, help="Ru length, um")
    p.add_argument("--ru-width", type=float, default=2.5, help="Ru width, um")
    p.add_argument("--ru-lsb", type=float, default=18.02, help="bit 0's piece length, um")
    args = p.parse_args()
    given = args.widths
    args.widths = [float(w) for w in given.split(",")]
    if len(args.widths) != 5:
        sys.exit("gen_trim: --widths takes five widths, bit 0 and levels 1 to 4")
    opts = [f"--widths {given}", f"--ru {args.ru:g}", f"--ru-width {args.ru_width:g}",
            f"--ru-lsb {args.ru_lsb:g}"]
    command = "python3 tools/gen_trim.py " + " ".join(opts) + " spice/mbr_core.spice"
    text = open(args.file).read()
    pattern = re.compile(r"^\* mbr_core_trim:.*?^\.ends mbr_core_trim\n", re.S | re.M)
    if len(pattern.findall(text)) != 1:
        sys.exit(f"gen_trim: no single mbr_core_trim block in {args.file}")
    new = "\n".join(block(args, command)) + "\n"
    open(args.file, "w").write(pattern.sub(lambda _: new, text))


if __name__ == "__main__":
    main()
