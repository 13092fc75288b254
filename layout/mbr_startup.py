"""Layout of mbr_startup: pMOS row, nMOS row and the injector's resistor."""
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0),
}
METALS = ["m1", "m2", "m3", "m4"]
CUTS = ["v1", "v2", "v3"]
METAL_OF = {"top": "m2", "bottom": "m4"}

RINJ_L = 115.0
RINJ_DY = 1.5
RINJ_UNITS = 10
TRACK = 0.8                     # channel track pitch on Metal3
STUB_SPACE = 0.65               # least distance between two stubs of one side

# (name, w, l, drain, gate, source), left to right
PMOS = [
    ("MCA", 0.5, 5, "S1", "VG", "VDD"),
    ("MHS", 0.15, 0.5, "HB", "S2", "VDD"),
    ("MCB", 0.15, 10, "S1", "VG", "HB"),
    ("MPM", 0.15, 40, "S1", "VREF", "VDD"),
    ("M2P", 0.3, 1, "S2", "S1", "VDD"),
    ("M3P", 0.15, 1, "S3", "S2", "VDD"),
    ("M4P", 0.15, 1, "Z", "S3", "VDD"),
    ("MCAB", 0.5, 5, "S1B", "VG", "VDD"),
    ("MPMB", 0.15, 40, "S1B", "VREF", "VDD"),
    ("MBP", 0.3, 1, "S2B", "S1B", "VDD"),
    ("MNUDGE", 0.15, 10, "N1", "S2B", "VG"),
]
NMOS = [
    ("MINJ", 0.3, 1, "VG", "S3", "ri0"),
    ("MSN", 0.3, 20, "S1", "VREF", "VSS"),
    ("M2N", 0.15, 20, "S2", "S1", "VSS"),
    ("M3N", 0.15, 1, "S3", "S2", "VSS"),
    ("M4N", 0.15, 2, "Z", "S3", "VSS"),
    ("MSNB", 0.6, 10, "S1B", "VREF", "VSS"),
    ("MBN", 0.15, 20, "S2B", "S1B", "VSS"),
]
PORTS = ["VDD", "VSS", "VG", "VREF", "N1"]


class Startup:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("mbr_startup")
        self.layer = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}
        self.pins = []          # (net, x, y, side): side "top" comes down on Metal2, "bottom" up on Metal4

    # drawing primitives

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, w):
        self.box(layer, x1, y - w / 2, x2, y + w / 2)

    def vline(self, layer, x, y1, y2, w):
        self.box(layer, x - w / 2, y1, x + w / 2, y2)

    def via(self, x, y, lo, hi):
        """Cuts from metal lo up to metal hi, with 0.4 um pads on every metal between."""
        for i in range(METALS.index(lo), METALS.index(hi)):
            self.box(CUTS[i], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for m in (METALS[i], METALS[i + 1]):
                self.box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, cell, x, y, rot=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, rot, False, x, y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.ly.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def extent(self, cell, layer):
        """Merged shapes of one layer of a PCell, as boxes in um, left to right."""
        region = db.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        return sorted((p.bbox().to_dtype(self.ly.dbu) for p in region.each()), key=lambda b: b.left)

    def pin(self, net, x, y, side):
        self.pins.append((net, x, y, side))

    def label(self, net, x, y):
        self.top.shapes(self.ly.layer(30, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        self.top.shapes(self.ly.layer(30, 2)).insert(db.DBox(x - 0.2, y - 0.15, x + 0.2, y + 0.15))

    # one channel of Metal3 tracks between the rows, one a net

    def channel(self, y0, x_right):
        """Returns the channel's top edge."""
        for i, (n1, x1, _, s1) in enumerate(self.pins):
            for n2, x2, _, s2 in self.pins[i + 1:]:
                if s1 == s2 and n1 != n2 and abs(x1 - x2) < STUB_SPACE - 1e-6:
                    raise SystemExit(f"mbr_startup.py: stubs of {n1} and {n2} too close at x = {x1:.2f}")
        spans = {}
        for net, x, _, _ in self.pins:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net in PORTS:
            spans[net] = (spans[net][0], x_right)
        ends, track = [], {}
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            for i, end in enumerate(ends):
                if spans[net][0] > end + 1.0:
                    break
            else:
                ends.append(None)
                i = len(ends) - 1
            ends[i] = spans[net][1]
            track[net] = y0 + (i + 1) * TRACK
        for net, (x1, x2) in spans.items():
            self.hline("m3", x1 - 0.2, x2 + 0.2, track[net], 0.4)
        for net, x, y, side in self.pins:
            layer = METAL_OF[side]
            self.vline(layer, x, min(y, track[net]), max(y, track[net]), 0.3)
            self.via(x, track[net], "m2" if layer == "m2" else "m3", "m3" if layer == "m2" else "m4")
        for net in PORTS:
            self.label(net, x_right, track[net])
        return y0 + (len(ends) + 1) * TRACK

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
            # gets one more tie above its gate.
            if l > 15:
                self.ntap(gc - 0.5, ym + 1.2)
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

    # RINJ: units across the block in a serpentine, both ends on the left

    def injector_resistor(self, x0, y0):
        unit = self.pcell("rppd", w="0.5u", l=f"{RINJ_L}u", b="0")
        for k in range(RINJ_UNITS):
            self.place(unit, x0 + RINJ_L, y0 + k * RINJ_DY, rot=90)
        for k in range(RINJ_UNITS - 1):
            y1, y2 = y0 + k * RINJ_DY + 0.02, y0 + (k + 1) * RINJ_DY + 0.48
            x = x0 + RINJ_L + 0.13 if k % 2 == 0 else x0 - 0.43
            self.box("m1", x, y1, x + 0.3, y2)
        for net, k, xv in (("ri0", 0, x0 - 1.3), ("Z", RINJ_UNITS - 1, x0 - 2.1)):
            yk = y0 + k * RINJ_DY + 0.25
            self.hline("m1", xv - 0.2, x0 - 0.13, yk, 0.3)
            self.via(xv, yk, "m1", "m4")
            self.pin(net, xv, yk, "bottom")
        return y0 + (RINJ_UNITS - 1) * RINJ_DY + 0.5


def build(channel_top):
    """Injector resistor at the bottom, the nMOS row over it, the channel, the pMOS row."""
    start = Startup()
    y_nmos = start.injector_resistor(3.0, 1.0) + 3.2
    start.nmos_row(3.5, y_nmos)
    start.pmos_row(1.0, channel_top + 1.8)
    top = start.channel(y_nmos + 1.4, start.top.dbbox().right + 1.0)
    return start, top


def main(out):
    _, channel_top = build(0.0)
    start, top = build(channel_top)
    assert abs(top - channel_top) < 1e-6
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    start.ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mbr_startup.gds")
