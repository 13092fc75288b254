"""Layout of mbr_amp: input pair, nMOS loads, pMOS mirror, second stage, resistors and Cb."""
import os
import sys

from drawing import Block


PITCH = 6.3                     # 5 um fingers with the gate bar above
NARROW_PITCH = 2.0
RAIL = 0.8                      # rail pitch beside a stack
LOADS_SHIFT = 1.5               # the right load stack against the left one
RES_DX = 2.0
RES_L = 117.0
CB_SIDE = 66.0

# fingers: (kind, w, l, left strip, gate, right strip)
PAIR = {
    "A": ("pmos", 5, 10, "VS", "N1", "D1"),
    "B": ("pmos", 5, 10, "VS", "N2", "D2"),
    "D": ("pmos", 5, 10, "VBP", "VBP", "VBP"),
}
LOADS_LEFT = {
    "A": ("nmos", 5, 10, "S1", "D1", "D1"),
    "B": ("nmos", 5, 10, "S2", "D2", "D2"),
    "C": ("nmos", 5, 10, "S3", "D2", "C3"),
    "D": ("nmos", 5, 10, "S4", "D1", "C4"),
    "X": ("nmos", 5, 10, "VSS", "VSS", "VSS"),
}
LOADS_RIGHT = {k: (kind, w, l, right, gate, left) for k, (kind, w, l, left, gate, right) in LOADS_LEFT.items()}
MIRROR = {
    "P": ("pmos", 5, 10, "T3", "E", "E"),
    "Q": ("pmos", 5, 10, "T4", "E", "X"),
    "D": ("pmos", 5, 10, "VDD", "VDD", "VDD"),
}
SECOND = {
    "C": ("pmos", 5, 5, "VDD", "X", "VG"),
    "K": ("pmos", 5, 15, "VDD", "VG", "G"),
    "H": ("pmos", 0.15, 1, "VDD", "G", "H"),
}
CASCODES = {
    "E": ("nmos", 5, 2, "C3", "VS", "E"),
    "F": ("nmos", 5, 2, "C4", "VS", "X"),
    "S": ("nmos", 5, 8, "SK", "SG", "VG"),
    "M": ("nmos", 5, 13, "VSS", "SG", "VSS"),
    "H": ("nmos", 0.15, 1, "VSS", "G", "H"),
}

# finger orders, bottom to top; the pair and each mirror group common-centroid with
# dummies at both ends, and the two load stacks cross-coupled
PAIR_ORDER = "D" + "ABBA" * 4 + "D"
LOADS_LEFT_ORDER = "X" + "ABCDDCBA" * 2 + "X"
LOADS_RIGHT_ORDER = "X" + "DCBAABCD" * 2 + "X"
MIRROR_ORDER = "D" + "PQQP" * 4 + "D"
SECOND_ORDER = "C" * 8 + "KK" + "H"
CASCODES_ORDER = "EFFEEFFE" + "SS" + "M" * 7 + "H"

# resistor array: the degeneration units with equal centroids for Rn1 and Rn4 and for
# Rn2 and Rn3, then Rp3 and Rp4, Rs, Rz, the sink gate filter Rf, two dummies at each end
RES_ORDER = (["D", "D"] + [f"n{c}" for c in "123434214123"] + ["p3", "p4", "p4", "p3", "s", "s", "z", "za", "zb"]
             + ["f"] * 6 + ["D", "D"])
RES_CHAINS = {
    "n1": ("S1", "VSS"), "n2": ("S2", "VSS"), "n3": ("S3", "VSS"), "n4": ("S4", "VSS"),
    "p3": ("VDD", "T3"), "p4": ("VDD", "T4"), "s": ("SK", "VSS"),
    "z": ("X", "rzm"), "za": ("cbz", "rzm"), "zb": ("cbz", "rzm"), "f": ("VS", "SG"),
}
PORTS = ["VDD", "VSS", "VG", "VS", "VBP"]    # N1 and N2 leave at the bottom edge


class Amp(Block):
    def __init__(self):
        super().__init__("mbr_amp")

    # stacks of single fingers with vertical Metal2 rails beside them

    def stub(self, x, rail, y):
        """A Metal1 stub from a strip or tie at x to its rail, and the via onto the rail."""
        inward = 0.08 if rail < x else -0.08
        self.hline("m1", min(x + inward, rail - 0.2), max(x + inward, rail + 0.2), y, 0.3)
        self.via(rail, y, "m1", "m2")

    def finger(self, x, y, spec, left, right, tie):
        """One finger; left and right map each net to its rail. Returns the finger's height."""
        kind, w, l, left_net, gate_net, right_net = spec
        self.place(self.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1"), x, y)
        narrow = w < 0.3
        height = 0.3 if narrow else w
        start = 0.37 if narrow else 0.34
        xl, xr = x + 0.15, x + l + (0.59 if narrow else 0.53)
        ys = y + height / 2

        # source and drain: each to a rail on its side, or a dummy's joined across
        joined = left_net == right_net
        if joined:
            self.hline("m1", xl - 0.08, xr + 0.08, ys, 0.3)
        for xs, net, rails in ((xl, left_net, left), (xr, right_net, right)):
            if net in rails:
                self.stub(xs, rails[net], ys)
            elif not joined:
                raise SystemExit(f"mbr_amp.py: no rail for {net} beside the finger at y = {y:.2f}")

        # gate: a poly bar over the finger with contacts along it, Metal1 to the rail
        bar = y + (0.38 if narrow else height + 0.1)
        yg = bar + (0.48 if narrow else 0.3)
        self.box("poly", x + start, bar, x + start + l, bar + (0.72 if narrow else 0.52))
        xc = x + start + 0.26
        while xc + 0.08 <= x + start + l - 0.07 + 1e-9:
            self.box("cont", xc - 0.08, yg - 0.08, xc + 0.08, yg + 0.08)
            xc += 0.5
        rail = right[gate_net] if gate_net in right and gate_net not in left else left[gate_net]
        self.box("m1", min(x + start, rail - 0.2), yg - 0.18, max(x + start + l, rail + 0.2), yg + 0.18)
        self.via(rail, yg, "m1", "m2")

        # a well or substrate tie beside every wide finger
        if tie and not narrow:
            side, kind, net = tie
            xt = x - 1.9 if side == "left" else x + l + 1.58
            self.place(self.pcell(kind, w="1u", l="1u"), xt, y + 0.5)
            self.stub(xt + 0.5, (left if side == "left" else right)[net], y + 1.0)
        return NARROW_PITCH if narrow else PITCH

    def stack(self, x, y0, order, specs, left, right, tie, well=False):
        """Fingers bottom to top at x, their stubs to the nearest rail of each net; returns
        the top of the last gate bar."""
        left, right = dict(reversed(left)), dict(reversed(right))
        y = y0
        for name in order:
            y += self.finger(x, y, specs[name], left, right, tie)
        top = y - (NARROW_PITCH - 1.1 if specs[order[-1]][1] < 0.3 else PITCH - 5.62)
        if well:
            longest = max(spec[2] for spec in specs.values())
            xl = x - 2.3 if tie[0] == "left" else x - 0.6
            xr = x + longest + (3.0 if tie[0] == "right" else 1.2)
            self.box("nwell", xl, y0 - 0.5, xr, top + 0.5)
        return top

    @staticmethod
    def rails_at(x, nets, step):
        """Rail positions from x outwards, nearest first. A net named twice gets a second
        rail that only shields."""
        return [(net, x + k * step) for k, net in enumerate(nets)]

    def rails(self, rails, y0, top, exits=()):
        """Rails up to the channel, or for the nets in exits down to a labelled port."""
        for net, x in rails:
            if net in exits:
                self.vline("m2", x, y0 - 1.5, top, 0.4)
                self.via(x, y0 - 1.3, "m2", "m3")
                self.label(net, x, y0 - 1.3)
                continue
            self.vline("m2", x, y0 - 0.2, top, 0.4)
            self.via(x, top, "m2", "m4")
            self.pin(net, x, top, "bottom")

    def column(self, x0, y0, top, order, specs, left_nets, right_nets, tie, well=False, exits=()):
        """A stack with its own rails, starting at x0 (left edge of its leftmost rail);
        returns the right edge of its rightmost rail."""
        longest = max(spec[2] for spec in specs.values())
        near_left = 2.6 if tie[0] == "left" else 0.9
        near_right = 2.6 if tie[0] == "right" else 0.9
        x = x0 + 0.2 + (len(left_nets) - 1) * RAIL + near_left
        left = self.rails_at(x - near_left, left_nets, -RAIL)
        right = self.rails_at(x + longest + 0.68 + near_right, right_nets, RAIL)
        self.stack(x, y0, order, specs, left, right, tie, well)
        self.rails(left, y0, top, exits)
        self.rails(right, y0, top, exits)
        return right[-1][1] + 0.2

    # bottom row: the pair, the loads, the mirror and the second stage

    def bottom_row(self, x0, y0):
        top = y0 + (len(PAIR_ORDER) - 1) * PITCH + 5.62 + LOADS_SHIFT + 1.0

        # The pair's gate rails lie between two VS rails, so N1 and N2 see the same
        # neighbours, and leave at the bottom edge rather than through the channel.
        x = self.column(x0, y0, top, PAIR_ORDER, PAIR, ["VS", "N1", "N2", "VS", "VBP"], ["D1", "D2"],
                        ("left", "ntap1", "VBP"), well=True, exits=("N1", "N2"))

        # The two load stacks share the drain rails between them. The right one sits
        # higher by LOADS_SHIFT so that the stubs coming to those rails from both sides
        # never meet; each device has half its fingers in each stack, so every centroid
        # moves alike.
        sources = ["S1", "S2", "S3", "S4", "VSS"]
        xa = x + 2.0 + 0.2 + (len(sources) - 1) * RAIL + 2.6
        left = self.rails_at(xa - 2.6, sources, -RAIL)
        middle = self.rails_at(xa + 10.68 + 0.9, ["D1", "D2", "C3", "C4"], RAIL)
        xb = middle[-1][1] + 0.9
        right = self.rails_at(xb + 10.68 + 2.6, sources, RAIL)
        self.stack(xa, y0, LOADS_LEFT_ORDER, LOADS_LEFT, left, middle, ("left", "ptap1", "VSS"))
        self.stack(xb, y0 + LOADS_SHIFT, LOADS_RIGHT_ORDER, LOADS_RIGHT, middle, right, ("right", "ptap1", "VSS"))
        for rails in (left, middle, right):
            self.rails(rails, y0, top)
        x = right[-1][1] + 0.2

        x = self.column(x + 2.0, y0, top, MIRROR_ORDER, MIRROR, ["T3", "T4", "VDD"], ["E", "X"],
                        ("left", "ntap1", "VDD"), well=True)
        x = self.column(x + 2.0, y0, top, SECOND_ORDER, SECOND, ["VDD", "X"], ["VG", "G", "H"],
                        ("left", "ntap1", "VDD"), well=True)
        x = self.column(x + 2.0, y0, top, CASCODES_ORDER, CASCODES, ["C3", "C4", "SK", "VSS", "VS", "G"],
                        ["E", "X", "VG", "SG", "H"], ("left", "ptap1", "VSS"))
        return x, top

    # top row: the resistor array, the two long pull-downs and Cb

    def resistor_array(self, x0, y0, local_y0):
        """Bottom ends come down to the main channel, top ends go up to a local one."""
        unit = self.pcell("rppd", w="1u", l=f"{RES_L:g}u", b="0")
        places = {}
        for i, group in enumerate(RES_ORDER):
            places.setdefault(group, []).append(i)
        ends = {}          # (column, "bottom" or "top") -> net
        for group, (first, last) in RES_CHAINS.items():
            side, net = "bottom", first
            for k, col in enumerate(places[group]):
                ends[(col, side)] = net
                side = "top" if side == "bottom" else "bottom"
                net = last if k == len(places[group]) - 1 else f"r{group}_{k + 1}"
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

        # VSS runs down beside the array to the main channel
        x_end = x0 + len(RES_ORDER) * RES_DX
        top_pins.append(("VSS", x0 - 2.0, y0 - 0.28, "up"))
        self.pin("VSS", x0 - 2.0, y0 - 0.28, "top")
        self.channel(top_pins, local_y0)
        return x_end + 0.2

    def long_nmos(self, x, y, l, drain, gate, x_tie):
        """A narrow nMOS of length l standing upright: drain and gate to the main channel,
        source at the top end across to the substrate tie at x_tie."""
        self.place(self.pcell("nmos", w="0.15u", l=f"{l}u", ng="1"), x, y, rot=90)
        self.via(x - 0.15, y + 0.15, "m1", "m2")
        self.pin(drain, x - 0.15, y + 0.15, "top")
        self.box("poly", x, y + 1.0, x + 0.62, y + 1.52)
        self.box("cont", x + 0.38, y + 1.18, x + 0.54, y + 1.34)
        self.box("m1", x + 0.28, y + 1.08, x + 1.4, y + 1.44)
        self.via(x + 1.2, y + 1.26, "m1", "m2")
        self.pin(gate, x + 1.2, y + 1.26, "top")
        self.hline("m1", x - 0.28, x_tie, y + l + 0.59, 0.3)

    def capacitor(self, x, y):
        """Cb with its top plate (VG) on a TopMetal1 tab down to a Metal5 pad, and its
        bottom plate (cbz) on a Metal5 tab, both taken down to Metal2 below the plate."""
        self.place(self.pcell("cmim", w=f"{CB_SIDE:g}u", l=f"{CB_SIDE:g}u"), x, y)
        self.box("tm1", x + 10.0, y - 3.2, x + 12.0, y + 1.0)
        self.box("m5", x + 10.2, y - 3.0, x + 11.8, y - 2.0)
        self.box("tv1", x + 10.5, y - 2.71, x + 10.92, y - 2.29)
        self.via(x + 11.4, y - 2.5, "m2", "m5")
        self.pin("VG", x + 11.4, y - 2.5, "top")
        self.box("m5", x + 30.0, y - 3.0, x + 31.0, y - 0.5)
        self.via(x + 30.5, y - 2.5, "m2", "m5")
        self.pin("cbz", x + 30.5, y - 2.5, "top")
        return x + CB_SIDE + 0.6

    def top_row(self, x0, y0):
        x = self.resistor_array(x0, y0, y0 + RES_L + 1.0)

        # Mdp and Mhe upright beside the array, a substrate tie along both
        x_tie = x + 6.5
        self.place(self.pcell("ptap1", w="0.78u", l="102.5u"), x_tie, y0 - 0.5)
        self.via(x_tie + 0.39, y0 - 0.1, "m1", "m2")
        self.pin("VSS", x_tie + 0.39, y0 - 0.1, "top")
        self.long_nmos(x + 1.5, y0, 100, "G", "VDD", x_tie + 0.39)
        self.long_nmos(x + 4.0, y0, 60, "E", "H", x_tie + 0.39)
        return self.capacitor(x_tie + 4.0, y0 + 4.0)


def build(channel_y):
    """Bottom row: the transistor stacks. Top row: resistors, pull-downs and Cb. One
    channel between the rows."""
    amp = Amp()
    x_bottom, bottom_top = amp.bottom_row(5.0, 5.0)
    x_top = amp.top_row(7.0, channel_y + 3.6)
    x_right = max(x_bottom, x_top) + 1.0
    channel_top, _ = amp.channel(amp.pins, bottom_top + 1.0, PORTS, x_right)
    return amp, channel_top


def main(out):
    _, channel_top = build(0.0)
    amp, top = build(channel_top)
    assert abs(top - channel_top) < 1e-6
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    amp.ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mbr_amp.gds")
