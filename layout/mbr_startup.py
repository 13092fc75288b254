"""Layout of mbr_startup: pMOS row, nMOS row, the injector's resistor and the sense resistor."""
import math
import os
import sys

from drawing import Block, METAL_OF, db


# RINJ (ten) and RSU (five) in serpentines of 0.5 by 115 um units
RES_L = 115.0
RES_DY = 1.5

# (name, w, l, drain, gate, source), left to right
# The two devices on N1, an amplifier input, come last, beside the port edge, so that N1's
# track in the channel stays short.
PMOS = [
    ("MSC", 8, 6, "SU", "VG", "VDD"),
    ("MCA", 1, 5, "S1", "VG", "VDD"),
    ("MHS", 0.15, 0.5, "HB", "S2", "VDD"),
    ("MCB", 0.3, 10, "S1", "VG", "HB"),
    ("MPM", 0.15, 40, "S1", "SU", "VDD"),
    ("M2P", 0.3, 1, "S2", "S1", "VDD"),
    ("M3P", 0.15, 1, "S3", "S2", "VDD"),
    ("M4P", 0.15, 1, "Z", "S3", "VDD"),
    ("MCAB", 0.5, 5, "S1B", "VG", "VDD"),
    ("MPMB", 0.15, 40, "S1B", "SU", "VDD"),
    ("MBP", 0.3, 1, "S2B", "S1B", "VDD"),
    ("M5P", 0.3, 1, "S4B", "S1B", "VDD"),
    ("MNL", 0.15, 120, "NC", "S4B", "VDD"),
    ("MNS", 0.15, 1, "N1", "S2B", "NC"),
    ("MNUDGE", 0.15, 1.5, "N1", "S2B", "VG"),
]
NMOS = [
    ("MINJ", 0.3, 1, "VG", "S3", "ri0"),
    ("MSN", 0.6, 20, "S1", "SU", "VSS"),
    ("M2N", 0.15, 20, "S2", "S1", "VSS"),
    ("M3N", 0.15, 1, "S3", "S2", "VSS"),
    ("M4N", 0.15, 2, "Z", "S3", "VSS"),
    ("MSNB", 0.6, 10, "S1B", "SU", "VSS"),
    ("MBN", 0.15, 20, "S2B", "S1B", "VSS"),
    ("M5N", 0.15, 20, "S4B", "S1B", "VSS"),
    ("MPD", 0.15, 1, "NC", "S2B", "VSS"),
]
PORTS = ["VDD", "VSS", "VG", "N1"]


class Startup(Block):
    def __init__(self):
        super().__init__("mbr_startup")

    def extent(self, cell, layer):
        """Merged shapes of one layer of a PCell, as boxes in um, left to right."""
        region = db.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        return sorted((p.bbox().to_dtype(self.ly.dbu) for p in region.each()), key=lambda b: b.left)

    # one channel of Metal3 tracks between the rows, one a net

    # MOS with its pins: source left of the device, drain below its strip, gate right

    def mos(self, kind, w, l, x, y, nets, side):
        """nets = (drain, gate, source); returns the gate pin's x, the gate's centre and its
        Metal1 height."""
        cell = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
        self.place(cell, x, y)
        source_strip, drain_strip = self.extent(cell, "m1")
        gate = self.extent(cell, "poly")[0]
        xs = x + source_strip.center().x
        xd = x + drain_strip.center().x
        strip_bottom, strip_top = y + source_strip.bottom, y + source_strip.top
        drain, gate_net, source = nets

        # source: strip down to a bar, pin left of the device
        self.box("m1", xs - 0.08, y - 0.55, xs + 0.08, strip_bottom + 0.05)
        self.box("m1", x - 0.7, y - 0.55, xs + 0.08, y - 0.25)
        self.via(x - 0.5, y - 0.4, "m1", METAL_OF[side])
        self.pin(source, x - 0.5, y - 0.4, side)

        # drain: strip down to its pin
        self.box("m1", xd - 0.08, y - 0.6, xd + 0.08, strip_bottom + 0.05)
        self.via(xd, y - 0.4, "m1", METAL_OF[side])
        self.pin(drain, xd, y - 0.4, side)

        # gate: a poly bar over the device clear of the strips, one contact, a jog to the pin
        g0, g1, poly_top = x + gate.left, x + gate.right, y + gate.top
        gc = (g0 + g1) / 2
        ym = max(poly_top + 0.22, strip_top + 0.38)
        self.box("poly", min(g0, gc - 0.2), poly_top - 0.08, max(g1, gc + 0.2), ym + 0.22)
        self.box("cont", gc - 0.08, ym - 0.08, gc + 0.08, ym + 0.08)
        xg = xd + 0.78
        self.box("m1", gc - 0.18, ym - 0.18, xg + 0.2, ym + 0.18)
        self.via(xg, ym, "m1", METAL_OF[side])
        self.pin(gate_net, xg, ym, side)
        return xg, gc, ym

    def ntap(self, x, y):
        self.place(self.pcell("ntap1", w="1u", l="1u"), x, y - 0.5)
        self.via(x + 0.5, y, "m1", "m2")
        self.pin("VDD", x + 0.5, y, "top")

    # the rows

    def pmos_row(self, x0, y):
        """Every device between two well ties, all in one well."""
        x = x0
        for _, w, l, drain, gate, source in PMOS:
            self.ntap(x, y)
            xg, gc, ym = self.mos("pmos", w, l, x + 1.9, y, (drain, gate, source), "top")
            x = xg + 0.6

            # A 40 um channel has its middle over 20 um from the ties at its ends, so it
            # gets one more tie above its gate, and a longer one a tie every 30 um.
            if l > 15:
                ties = math.ceil(l / 30) - 1
                for k in range(ties):
                    self.ntap(gc - 0.5 + (k - (ties - 1) / 2) * l / (ties + 1), ym + 1.2)
        self.ntap(x, y)
        self.box("nwell", x0 - 0.5, y - 1.2, x + 1.5, y + 2.9)

    def nmos_row(self, x0, y):
        """A substrate tie runs under the row."""
        x = x0
        for _, w, l, drain, gate, source in NMOS:
            x = self.mos("nmos", w, l, x + 0.7, y, (drain, gate, source), "bottom")[0] + 0.9
        tie = self.pcell("ptap1", w=f"{round(x - x0 + 1.0, 2)}u", l="0.78u")
        self.place(tie, x0 - 1.0, y - 2.2)
        self.via(x0 - 0.61, y - 1.81, "m1", "m4")
        self.pin("VSS", x0 - 0.61, y - 1.81, "bottom")
        return x

    # a resistor: units across the block in a serpentine, its first end on the left

    def serpentine(self, x0, y0, units, first, last, stubs):
        """The first unit's left end on net first, the last unit's free end on net last; their
        stubs come up on Metal4 at the x positions given."""
        unit = self.pcell("rppd", w="0.5u", l=f"{RES_L}u", b="0")
        for k in range(units):
            self.place(unit, x0 + RES_L, y0 + k * RES_DY, rot=90)
        for k in range(units - 1):
            y1, y2 = y0 + k * RES_DY + 0.02, y0 + (k + 1) * RES_DY + 0.48
            x = x0 + RES_L + 0.13 if k % 2 == 0 else x0 - 0.43
            self.box("m1", x, y1, x + 0.3, y2)
        for net, k, xv in ((first, 0, stubs[0]), (last, units - 1, stubs[1])):
            if xv is not None:
                self.end_stub(net, x0 - 0.13 if k == 0 or k % 2 else x0 + RES_L + 0.13,
                              y0 + k * RES_DY + 0.25, xv)
        return y0 + (units - 1) * RES_DY + 0.5

    def end_stub(self, net, end, y, xv):
        """A resistor end taken along Metal1 to a stub at xv."""
        self.hline("m1", min(xv - 0.2, end), max(xv + 0.2, end), y, 0.3)
        self.via(xv, y, "m1", "m4")
        self.pin(net, xv, y, "bottom")


def build(channel_top):
    """RSU at the bottom, RINJ over it, the nMOS row, the channel, the pMOS row. RSU's foot
    comes up right of RINJ and of the nMOS row, and the other three resistor stubs pass left
    of the nMOS row."""
    start = Startup()
    x0 = 4.6
    rsu_top = start.serpentine(x0, 1.0, 5, "SU", "VSS", (x0 - 2.9, None))
    rinj_top = start.serpentine(x0, rsu_top + 1.0, 10, "ri0", "Z", (x0 - 1.3, x0 - 2.1))
    y_nmos = rinj_top + 3.2
    nmos_end = start.nmos_row(x0 + 0.5, y_nmos)
    start.end_stub("VSS", x0 + RES_L + 0.13, rsu_top - 0.25, max(x0 + RES_L + 1.5, nmos_end + 1.0))
    start.pmos_row(1.0, channel_top + 1.8)
    top, _ = start.channel(start.pins, y_nmos + 1.4, PORTS, start.top.dbbox().right + 1.0)
    return start, top


def main(out):
    _, channel_top = build(0.0)
    start, top = build(channel_top)
    assert abs(top - channel_top) < 1e-6
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    start.ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mbr_startup.gds")
