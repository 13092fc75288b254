#!/usr/bin/env python3
"""Write mbr_core_trim.spice: binary segments 16,8,4,2,1 Ru from BOT up to TOP,
each with an nMOS switch across it. usage: gen_trim.py OUT [W16_um] [finger_um] [lru_um]"""
import sys
out = sys.argv[1]
w16 = float(sys.argv[2]) if len(sys.argv) > 2 else 24.0
wf = float(sys.argv[3]) if len(sys.argv) > 3 else 6.0
lru = sys.argv[4] if len(sys.argv) > 4 else "7.2"
ng16 = max(1, round(w16 / wf))
L = []
L.append("* mbr_core_trim: the binary trim segments of one R2 half (R2A1 or R2B1) of madbulkref")
L.append("* Segments of 16, 8, 4, 2 and 1 Ru sit in series from BOT (the N1 or N2 end) up to TOP.")
L.append("* A segment is in circuit when its bit is 1: its switch gate TGk is then low (off).")
L.append("* TGk high (VDD) turns the switch on and shorts the segment.")
L.append("*")
L.append(f"* Ru: one rppd w=1u l={lru}u b=0, {256.9*float(lru)+70:.0f} ohm at tt (0.39% of R2 centre + r; a step is Ru - r).")
L.append("*   It is 1/16 of the R2 unit (w=1u l=117u, 30.13 k): a step of 0.39% of R2 needs a")
L.append("*   resistor shorter than one unit; same width and material, so Ru/R2 tracks over process")
L.append("*   and temperature but for the two end contacts (70 ohm, 3.6% of Ru, 0.23% of a unit).")
L.append("*   Each segment is n separate Ru instances in series, so the binary ratios hold exactly,")
L.append("*   end contacts included.")
L.append(f"* Switches: sg13_lv_nmos l=0.13u (the least off-leakage per on-conductance of the lengths")
L.append(f"*   tried: 0.13 to 1 um), fingers of {wf:g} um. Switch k has 16/n_k times the fingers of")
L.append("*   the 16 Ru switch, so its on-resistance is n_k r (r = R_on per Ru) and R2 = fixed + 31 r")
L.append("*   + code (Ru - r): every code step is Ru - r, whatever r is at the corner.")
L.append(f"*   16 Ru switch: w={w16:g}u ng={ng16}; its source is BOT at every code (it sits at the BOT end),")
L.append("*   so the largest on-resistance has the least code-dependent Vgs.")
L.append("* Bodies of all switches and resistors at VSS.")
L.append(".subckt mbr_core_trim TOP BOT VSS TG0 TG1 TG2 TG3 TG4")
# nodes from BOT upwards: BOT -seg4- n4 -seg3- n3 -seg2- n2 -seg1- n1 -seg0- TOP
segs = [(4, 16, "BOT", "n4"), (3, 8, "n4", "n3"), (2, 4, "n3", "n2"), (1, 2, "n2", "n1"), (0, 1, "n1", "TOP")]
for k, n, lo, hi in segs:
    L.append(f"* bit {k}: {n} Ru from {lo} up to {hi}")
    nodes = [lo] + [f"s{k}_{i}" for i in range(1, n)] + [hi]
    for i in range(n):
        L.append(f"XR{k}_{i+1:02d} {nodes[i+1]} {nodes[i]} VSS rppd w=1u l={lru}u b=0")
    w = w16 * 16 / n
    ng = ng16 * 16 // n
    L.append(f"XS{k} {hi} TG{k} {lo} VSS sg13_lv_nmos w={w:g}u l=0.13u ng={ng}")
L.append(".ends mbr_core_trim")
open(out, "w").write("\n".join(L) + "\n")
