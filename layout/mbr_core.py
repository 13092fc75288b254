"""Layout of mbr_core: npn array, resistor array and trim, M1 to M3."""
import math
import os
import sys

from drawing import Block, KIT, METAL_OF, STUB_SPACE, db


# grids of the three arrays (um)
NPN_DX, NPN_DY = 6.3, 6.71      # the kit cell's substrate rings overlap and are shared
RES_DX = 2.0
RES_L = 117.0
TRIM_W, TRIM_L, TRIM_L0 = 2.5, 17.95, 18.02
TRIM_DY = TRIM_L + 1.16         # heads of 0.43 um and a 0.3 um gap between pieces
TRIM_PITCH = TRIM_W + 0.6 + 4 * STUB_SPACE + 0.6
PM_DY = 6.3

# common-centroid pattern of the resistor array, left half; the right half mirrors it
# and the two centre places are R2A2 and R2B2
RES_HALF = ["A1", "B1", "A2", "B1", "A1", "R1", "A1", "B1", "B2", "A1", "B1", "A2", "B2", "A1", "B1"]
RES_ORDER = ["D", "D"] + RES_HALF + ["A2", "B2"] + RES_HALF[::-1] + ["D", "D"]

# M1, M2 and M3 fingers, 5 um each, centroids on the middle of the stack
PM_ORDER = ["D", "A", "B", "C", "C", "B", "A", "A", "B", "C", "C", "B", "A", "D"]
PM_DRAIN = {"A": "A", "B": "B", "C": "VREF"}

# trim switch widths: bit 0's pair, then the tap tree's levels 1 to 4
TRIM_WIDTHS = {0: 10.0, 1: 6.0, 2: 8.0, 3: 10.0, 4: 10.0}
# nets that the channel above the trim reaches through the top row
LINKS = ["tb", "N2", "VSS", "VDD"] + [f"{g}{k}" for g in ("TG", "tgb", "tgd") for k in range(5)]
PORTS = ["VDD", "VSS", "VG", "N1", "N2", "VREF", "TG0", "TG1", "TG2", "TG3", "TG4"]


class Core(Block):
    def __init__(self):
        super().__init__("mbr_core")
        kit = db.Layout()
        kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.npn = self.ly.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))

    # npn array

    def npn_array(self, x0, y0):
        """Q1's 8 units at the centre of Q2's 64, 9 by 8, in a ring of dummies."""
        cols, rows = 11, 10
        q1 = {(4, 4), (5, 4), (6, 4), (4, 5), (5, 5), (6, 5), (5, 3), (5, 6)}
        left, right = x0 - 3.15, x0 + (cols - 1) * NPN_DX + 3.15
        bottom, top = y0 - 3.13, y0 + (rows - 1) * NPN_DY + 3.58
        rail = 0.6
        xl, xr = left - 0.9, right + 0.9
        for c in range(cols):
            for r in range(rows):
                x, y = x0 + c * NPN_DX, y0 + r * NPN_DY
                self.place(self.npn, x, y)
                if c in (0, cols - 1) or r in (0, rows - 1):
                    # dummy: base and collector to the substrate ring
                    self.box("m1", x + 0.6, y - 3.03, x + 0.9, y + 1.25)
                    continue
                net = "A" if (c, r) in q1 else "C"
                self.box("m1", x + 0.6, y - 1.26, x + 0.9, y + 1.95)
                self.via(x + 0.75, y + 1.72, "m1", "m2")
                xs = x - 2.0 if net == "A" else x + 2.0
                self.hline("m2", x + 0.75, xs, y + 1.72, 0.4)
                self.via(xs, y + 1.72, "m2", "m3")

        # collector-base lines up to the channel, one for each column and net
        for c in range(1, cols - 1):
            x = x0 + c * NPN_DX
            for net, xs in (("A", x - 2.0), ("C", x + 2.0)):
                units = [r for r in range(1, rows - 1) if ((c, r) in q1) == (net == "A")]
                if not units:
                    continue
                ylow = y0 + min(units) * NPN_DY + 1.72
                self.vline("m3", xs, ylow - 0.2, top + 1.0, 0.4)
                self.via(xs, top + 1.0, "m3", "m4")
                self.pin(net, xs, top + 1.0, "bottom")

        # emitters: a Metal2 line along each row, to the rails
        for r in range(rows):
            y = y0 + r * NPN_DY
            self.hline("m2", xl, xr, y - 0.01, 0.6)

        # substrate ring: contacts along every horizontal band, Metal1 to the rails
        bands = [y0 + r * NPN_DY - 2.88 for r in range(rows)] + [y0 + (rows - 1) * NPN_DY + 3.33]
        for yb in bands:
            n = int((right - left - 0.5) / 0.5)
            for i in range(n):
                xc = left + 0.25 + i * 0.5 + 0.08
                self.box("cont", xc - 0.08, yb - 0.08, xc + 0.08, yb + 0.08)
            self.hline("m1", xl - rail / 2, xr + rail / 2, yb, 0.3)
            for xv in (xl, xr):
                self.via(xv, yb, "m1", "m2")
        for xv in (xl, xr):
            self.vline("m2", xv, bottom - 0.5, top + 1.0, rail)
        self.via(xl, top + 1.0, "m2", "m4")
        self.pin("VSS", xl, top + 1.0, "bottom")
        return right + 1.5, top + 1.0


    # resistor array: R1 and the R2 halves interdigitated, dummies at both ends

    def resistor_array(self, x0, y0, local_y0):
        unit = self.pcell("rppd", w="1u", l="117u", b="0")
        chains = {"A1": ("A", "ta"), "B1": ("B", "tb"), "R1": ("B", "C"), "A2": ("N1", "VSS"), "B2": ("N2", "VSS")}
        places = {}
        for i, group in enumerate(RES_ORDER):
            places.setdefault(group, []).append(i)
        ends = {}          # (column, "bottom" or "top") -> net
        for group, (first, last) in chains.items():
            cols = places[group]
            side = "bottom"
            net = first
            for k, col in enumerate(cols):
                ends[(col, side)] = net
                side = "top" if side == "bottom" else "bottom"
                net = last if k == len(cols) - 1 else f"r{group.lower()}_{k + 1}"
                ends[(col, side)] = net
        for col in places["D"]:
            ends[(col, "bottom")] = ends[(col, "top")] = "VSS"

        top_pins = []
        for i in range(len(RES_ORDER)):
            x = x0 + i * RES_DX
            self.place(unit, x, y0)
            self.via(x + 0.5, y0 - 0.28, "m1", "m2")
            self.via(x + 0.5, y0 + RES_L + 0.28, "m1", "m2")
            self.pin(ends[(i, "bottom")], x + 0.5, y0 - 0.28, "top")
            top_pins.append((ends[(i, "top")], x + 0.5, y0 + RES_L + 0.28, "up"))
        xv = x0 - 2.0
        top_pins.append(("VSS", xv, y0 - 0.28, "up"))
        self.pin("VSS", xv, y0 - 0.28, "top")
        top, _ = self.channel(top_pins, local_y0)
        return x0 + len(RES_ORDER) * RES_DX, top

    # trim pieces: columns of six at one pitch, the halves' columns alternating

    def trim_column(self, x, y0, slots, side):
        """slots: (bottom net, top net, length) of each piece from the bottom, None for a
        dummy. A pin is drawn for every net that is not s-something, once a column."""
        pins, dummies = [], []
        for k, slot in enumerate(slots):
            y = y0 + k * TRIM_DY
            length = TRIM_L if slot is None else slot[2]
            self.place(self.pcell("rppd", w=f"{TRIM_W}u", l=f"{length}u", b="0"), x, y)
            if slot is None:
                dummies += [y - 0.28, y + length + 0.28]
                continue
            below = slots[k - 1] if k > 0 else None
            above = slots[k + 1] if k + 1 < len(slots) else None
            if above is not None and above[0] == slot[1]:
                self.box("m1", x + 0.02, y + length + 0.13, x + TRIM_W - 0.02, y + TRIM_DY - 0.13)
            for net, yp, joined in ((slot[0], y - 0.28, below is not None and below[1] == slot[0]),
                                    (slot[1], y + length + 0.28, False)):
                if not joined and "_s" not in net and net not in [n for n, _ in pins]:
                    pins.append((net, yp))
        for j, (net, yp) in enumerate(pins):
            xp = x + TRIM_W + 0.6 + j * STUB_SPACE
            self.hline("m1", x + 0.5, xp + 0.2, yp, 0.3)
            self.via(xp, yp, "m1", "m2")
            self.pin(net, xp, yp, side)

        # dummies: every head on one Metal2 line over the column, down to VSS
        if dummies:
            xc = x + TRIM_W / 2
            for yh in dummies:
                self.via(xc, yh, "m1", "m2")
            self.vline("m2", xc, min(dummies), max(dummies), 0.4)
            self.pin("VSS", xc, min(dummies), "top")

    def trim_pieces(self, x0, y0, halves):
        """halves: (prefix, top net, side) each; five string columns and the bit-0 column a
        half, a dummy column at each end."""
        per_half = []
        for prefix, top_net, side in halves:
            cols = []
            for c in range(5):
                nets = [f"{prefix}t{3 * c}"]
                for j in range(3):
                    nets += [f"{prefix}s{3 * c + j + 1}", f"{prefix}t{3 * c + j + 1}"]
                cols.append(([(nets[k], nets[k + 1], TRIM_L) for k in range(6)], side))
            cols.append(([(top_net, f"{prefix}m0", TRIM_L0)] + [None] * 5, side))
            per_half.append(cols)
        columns = [([None] * 6, "top")]
        for pair in zip(*per_half):
            columns += list(pair)
        columns.append(([None] * 6, "top"))
        for i, (slots, side) in enumerate(columns):
            self.trim_column(x0 + i * TRIM_PITCH, y0, slots, side)
        return x0 + len(columns) * TRIM_PITCH

    # MOS with its pins: source left of the device, drain on its strip, gate right

    def mos(self, kind, w, l, ng, x, y, nets, side):
        """nets = (drain, gate, source); returns the right edge."""
        cell = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.place(cell, x, y)
        wf = w / ng
        pitch = l + 0.38
        strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        drain, gate, source = nets

        # sources: strips joined under the device, pin to the left
        for xs in strips[0::2]:
            self.box("m1", xs - 0.08, y - 0.55, xs + 0.08, y)
        self.box("m1", x - 0.7, y - 0.55, strips[0::2][-1] + 0.08, y - 0.25)
        self.via(x - 0.5, y - 0.4, "m1", METAL_OF[side])
        self.pin(source, x - 0.5, y - 0.4, side)

        # drain: on its strip, or below it on a narrow device
        xd = strips[1]
        yd = y + wf / 2 if wf >= 1.0 else y - 0.4
        if wf < 1.0:
            self.box("m1", xd - 0.08, y - 0.6, xd + 0.08, y)
        self.via(xd, yd, "m1", METAL_OF[side])
        self.pin(drain, xd, yd, side)

        # gates: a poly bar over the device, one contact, a jog to the pin
        g0 = x + 0.34
        g1 = x + 0.34 + (ng - 1) * pitch + l
        gc = (g0 + g1) / 2
        self.box("poly", min(g0, gc - 0.2), y + wf + 0.1, max(g1, gc + 0.2), y + wf + 0.62)
        self.box("cont", gc - 0.08, y + wf + 0.32, gc + 0.08, y + wf + 0.48)
        xg = strips[-1] + 0.78
        self.box("m1", gc - 0.18, y + wf + 0.22, xg + 0.2, y + wf + 0.58)
        self.via(xg, y + wf + 0.4, "m1", METAL_OF[side])
        self.pin(gate, xg, y + wf + 0.4, side)
        return xg + 0.6

    def tap(self, kind, x, y, length, net, side):
        """A substrate (ptap1) or well (ntap1) tie, pin at its left end."""
        if kind == "ptap1":
            cell = self.pcell("ptap1", w=f"{length}u", l="0.78u")
            self.place(cell, x, y)
            self.via(x + 0.39, y + 0.39, "m1", METAL_OF[side])
            self.pin(net, x + 0.39, y + 0.39, side)
        else:
            cell = self.pcell("ntap1", w="1u", l="1u")
            self.place(cell, x, y)
            if net:
                self.via(x + 0.5, y + 0.5, "m1", METAL_OF[side])
                self.pin(net, x + 0.5, y + 0.5, side)

    # trim switches: bit 0's pair and the tap tree in one row, in tree order

    @staticmethod
    def fit(x, offsets, avoid):
        """The first x from x on whose pins keep a stub's distance from every x in avoid."""
        while any(abs(x + o - a) < STUB_SPACE for o in offsets for a in avoid):
            x = round(x + 0.05, 3)
        return x

    def switch(self, w, x, y, nets, side, avoid, kind="nmos", l=0.13):
        ng = max(1, math.ceil(w / 5 - 1e-9))
        pitch = l + 0.38
        x = self.fit(x, (-0.5, 0.15 + pitch, 0.15 + ng * pitch + 0.78), avoid)
        return self.mos(kind, w, l, ng, x, y, nets, side)

    def trim_switches(self, x0, y0, prefix, top_net, bottom_net, side, avoid=()):
        """Bit 0's pair, then the 30 tree switches, each after the subtree below it."""
        def node(k, i):
            if k == 0:
                return f"{prefix}t{i}"
            return bottom_net if k == 4 else f"{prefix}u{k}_{i}"

        def subtree(k, i):
            if k == 0:
                return []
            return subtree(k - 1, 2 * i) + [(k, 2 * i)] + subtree(k - 1, 2 * i + 1) + [(k, 2 * i + 1)]

        x0 = self.fit(x0, (-0.61,), avoid)
        x = x0
        w = TRIM_WIDTHS[0]
        x = self.switch(w, x + 0.9, y0, (f"{prefix}m0", "tgb0", f"{prefix}t0"), side, avoid)
        x = self.switch(w, x + 0.9, y0, (top_net, "tgd0", f"{prefix}t0"), side, avoid)
        for k, j in subtree(4, 0):
            gate = f"tgd{k}" if j % 2 == 0 else f"tgb{k}"
            x = self.switch(TRIM_WIDTHS[k], x + 0.9, y0, (node(k - 1, j), gate, node(k, j // 2)), side, avoid)
        self.tap("ptap1", x0 - 1.0, y0 - 2.2, round(x - x0 + 0.5, 2), "VSS", side)
        return x

    def trim_inverters(self, x0, y0, side, avoid=()):
        """tgbk = NOT TGk and tgdk = NOT tgbk for both halves: nMOS beside the switches, pMOS
        in one well beyond, with a well tie at each end of it."""
        stages = [(f"tgb{bit}", f"TG{bit}") for bit in range(5)] + [(f"tgd{bit}", f"tgb{bit}") for bit in range(5)]
        xt = self.fit(x0, (0.39,), avoid)
        x = xt + 1.0
        for out, gate in stages:
            x = self.switch(0.5, x + 0.9, y0, (out, gate, "VSS"), side, avoid, "nmos", 0.13)
        self.tap("ptap1", xt, y0 - 2.2, round(x - xt, 2), "VSS", side)
        xw = self.fit(x + 1.0, (1.4,), avoid)
        x = xw + 2.4
        for out, gate in stages:
            x = self.switch(1.0, x + 0.9, y0, (out, gate, "VDD"), side, avoid, "pmos", 0.13)
        xn = self.fit(x + 0.5, (0.5,), avoid)
        self.tap("ntap1", xw + 0.9, y0 - 0.35, 1, "VDD", side)
        self.tap("ntap1", xn, y0 - 0.35, 1, "VDD", side)
        self.box("nwell", xw, y0 - 1.2, xn + 1.4, y0 + 1.6)
        return xn + 1.0

    # M1 to M3: single fingers stacked, dummies at both ends

    def mirrors(self, x0, y0):
        finger = self.pcell("pmos", w="5u", l="15u", ng="1")
        rails = {"VG": x0 - 3.0, "VDD": x0 - 1.4, "A": x0 + 16.6, "B": x0 + 17.4, "VREF": x0 + 18.2}
        for j, name in enumerate(PM_ORDER):
            y = y0 + j * PM_DY
            self.place(finger, x0, y)
            self.tap("ntap1", x0 - 1.9, y + 2.0, 1, None, None)
            self.hline("m1", x0 - 1.4, x0 + 0.23, y + 2.5, 0.3)
            self.via(rails["VDD"], y + 2.5, "m1", "m2")

            # gate: poly bar with contacts, Metal1 over them to a rail
            self.box("poly", x0 + 0.34, y + 5.1, x0 + 15.34, y + 5.62)
            for k in range(int(14.4 / 0.5)):
                xc = x0 + 0.6 + k * 0.5
                self.box("cont", xc - 0.08, y + 5.32, xc + 0.08, y + 5.48)
            gate_rail = rails["VDD"] if name == "D" else rails["VG"]
            self.box("m1", gate_rail - 0.2, y + 5.22, x0 + 15.34, y + 5.58)
            self.via(gate_rail, y + 5.4, "m1", "m2")

            if name == "D":
                self.hline("m1", x0 + 0.07, x0 + 15.61, y + 2.5, 0.3)
            else:
                rail = rails[PM_DRAIN[name]]
                self.hline("m1", x0 + 15.45, rail + 0.2, y + 2.5, 0.3)
                self.via(rail, y + 2.5, "m1", "m2")
        top = y0 + (len(PM_ORDER) - 1) * PM_DY + 6.2
        for net, xr in rails.items():
            self.vline("m2", xr, y0 + 2.0, top, 0.4)
            self.via(xr, top, "m2", "m4")
            self.pin(net, xr, top, "bottom")
        self.box("nwell", x0 - 2.3, y0 - 0.5, x0 + 16.1, top - 0.4)
        return x0 + 18.8, top


def quiet_nets(pins):
    """The chain's and the loop's nets: the trim's gate lines, held at VDD or VSS by the
    inverters, carry the supply's ripple, and beside a tap of one half only they put it on
    that half (about 10 dB of PSRR at 10 kHz)."""
    driven = ("TG", "tgb", "tgd", "VDD", "VSS")
    return {net for net, _, _, _ in pins if not net.startswith(driven)}


def build(channel_y, upper_height):
    """Bottom row: npn array, the R2A half's trim switches, M1 to M3. Top row: resistor
    array and the trim pieces. Upper row: the R2B half's switches and the inverters, on a
    channel of their own over the top row. The main channel runs between the bottom and
    top rows."""
    core = Core()
    top_pm = 5.0 + (len(PM_ORDER) - 1) * PM_DY + 6.2
    x, top_npn = core.npn_array(5.0, top_pm - 9 * NPN_DY - 4.58)
    x = core.trim_switches(x + 2.0, top_npn - 4.0, "xta_", "ta", "N1", "bottom")
    x_mirror, _ = core.mirrors(x + 5.0, 5.0)
    bottom_top = core.top.dbbox().top

    y_top = channel_y + 3.0
    x, res_top = core.resistor_array(5.0, y_top + 0.6, y_top + RES_L + 1.6)
    x = core.trim_pieces(x + 1.0, y_top + 0.6, [("xta_", "ta", "top"), ("xtb_", "tb", "up")])

    # links between the two channels, one Metal2 line a net through the top row
    y_link = y_top + RES_L / 2
    for i, net in enumerate(LINKS):
        xl = x + 1.0 + i * STUB_SPACE
        core.box("m2", xl - 0.15, y_link - 0.5, xl + 0.15, y_link + 0.5)
        core.pin(net, xl, y_link, "top")
        core.pin(net, xl, y_link, "up")

    # R2B's switches and the inverters over the upper channel
    upper = [p for p in core.pins if p[3] == "up"]
    core.pins = [p for p in core.pins if p[3] != "up"]
    avoid = [p[1] for p in upper]
    main = core.pins
    core.pins = []
    y_upper = res_top + 0.6
    y_row = y_upper + upper_height + 2.5
    xs = core.trim_switches(6.0, y_row, "xtb_", "tb", "N2", "top", avoid)
    x_end = core.trim_inverters(xs + 0.9, y_row, "top", avoid)
    upper += [(n, xp, yp, "up") for n, xp, yp, _ in core.pins]
    upper_top, _ = core.channel(upper, y_upper, quiet=quiet_nets(upper), shield="VSS")

    core.pins = main
    x_right = max(core.top.dbbox().right + 1.0, x_mirror + 2.0, x_end + 2.0)
    channel_top, _ = core.channel(core.pins, bottom_top + 1.0, PORTS, x_right, quiet=quiet_nets(core.pins), shield="VSS")
    return core, channel_top, upper_top - y_upper


def main(out):
    _, channel_top, upper_height = build(0.0, 0.0)
    core, top, upper = build(channel_top, upper_height)
    assert abs(top - channel_top) < 1e-6 and abs(upper - upper_height) < 1e-6
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core.ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mbr_core.gds")
