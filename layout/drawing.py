"""Drawing primitives shared by the block scripts: boxes, vias, PCells, pins and a channel."""
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two scripts started together would remove each other's: give each its own.
_private = tempfile.mkdtemp(prefix="mbr_layout_")
tempfile.tempdir = _private
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    tempfile.tempdir = None
    shutil.rmtree(_private, ignore_errors=True)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["v1", "v2", "v3", "v4"]
METAL_OF = {"top": "m2", "bottom": "m4"}
TRACK = 0.8                     # channel track pitch on Metal3
STUB_SPACE = 0.65               # least distance between two stubs of one side


class Block:
    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.lib = db.Library.library_by_name("SG13_dev")
        self.layer = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}
        self.pins = []          # (net, x, y, side): side "top" comes down on Metal2, "bottom" up on Metal4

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

    def place(self, cell, x, y, rot=0, mirror=False):
        t = db.DCplxTrans(1.0, rot, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), t))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.ly.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def pin(self, net, x, y, side):
        self.pins.append((net, x, y, side))

    def label(self, net, x, y):
        self.top.shapes(self.ly.layer(30, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        self.top.shapes(self.ly.layer(30, 2)).insert(db.DBox(x - 0.2, y - 0.15, x + 0.2, y + 0.15))

    # a channel of Metal3 tracks, one a net, under the stubs that come to it

    def channel(self, pins, y0, ports=(), x_right=None, quiet=None, shield=None):
        """Stubs on Metal2 come down from above, on Metal4 up from below (Metal2 for a local
        channel over the resistors); returns the channel's top edge and the tracks. With
        quiet and shield, the quiet nets take the lowest tracks, then one track of the shield
        net across the whole channel, then every other net, so no quiet track lies beside a
        driven one."""
        for i, (n1, x1, _, s1) in enumerate(pins):
            for n2, x2, _, s2 in pins[i + 1:]:
                if s1 == s2 and n1 != n2 and abs(x1 - x2) < STUB_SPACE - 1e-6:
                    raise SystemExit(f"{self.name}: stubs of {n1} and {n2} too close at x = {x1:.2f}")
        spans = {}
        for net, x, _, _ in pins:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net in ports:
            spans[net] = (spans[net][0], x_right)
        if quiet is None:
            groups = [list(spans)]
        else:
            left = min(lo for lo, _ in spans.values())
            right = max(hi for _, hi in spans.values())
            lo, hi = spans.get(shield, (left, right))
            spans[shield] = (min(left, lo), max(right, hi))
            groups = [[n for n in spans if n in quiet], [shield],
                      [n for n in spans if n not in quiet and n != shield]]
        track, count = {}, 0
        for group in groups:
            ends = []
            for net in sorted(group, key=lambda n: (spans[n][0], n)):
                for i, end in enumerate(ends):
                    if spans[net][0] > end + 1.0:
                        break
                else:
                    ends.append(None)
                    i = len(ends) - 1
                ends[i] = spans[net][1]
                track[net] = y0 + (count + i + 1) * TRACK
            count += len(ends)
        for net, (x1, x2) in spans.items():
            self.hline("m3", x1 - 0.2, x2 + 0.2, track[net], 0.4)
        for net, x, y, side in pins:
            layer = {"top": "m2", "bottom": "m4", "up": "m2"}[side]
            self.vline(layer, x, min(y, track[net]), max(y, track[net]), 0.3)
            self.via(x, track[net], "m2" if layer == "m2" else "m3", "m3" if layer == "m2" else "m4")
        for net in ports:
            self.label(net, x_right, track[net])
        return y0 + (count + 1) * TRACK, track

    def write(self, out):
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.ly.write(out)

