"""Layout of mbr_out: R3's array, the trim pin pulls and inverters, M1 to M4."""
import os
import sys

from drawing import Block, METAL_OF, STUB_SPACE


# resistor array: the core's R2 unit at the core's pitch, and R3's short piece
RES_DX = 2.0
RES_L = 117.0
PIECE_L = 22.3
FILL_L = RES_L - PIECE_L - 1.16     # heads of 0.43 um and a 0.3 um gap between pieces
RES_ORDER = ["D", "D", "U", "U", "U", "U", "U", "U", "U", "U", "U", "S", "D", "D"]

# long devices (0.15 by 20 um) in stacks, one row a device
LONG_L = 20.0
LONG_END = 20.59                    # centre of the far contact
ROW_DY = 1.0

# nMOS stack from the bottom: drain net of each row, the last row the bias diode
N_ROWS = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "vbn"]
N_SPINE = 12.0
N_PIN_X = 28.4

# pMOS stack from the bottom: the TRIM4 pull-up upwards from its pin, then the bias chain
# from VDD; each row is (left net, right net) and the two chains meet at VDD
P_ROWS = [("pu4_1", "TRIM4"), ("pu4_1", "pu4_2"), ("pu4_3", "pu4_2"), ("pu4_3", "pu4_4"), ("VDD", "pu4_4"),
          ("VDD", "pb1"), ("pb2", "pb1"), ("pb2", "pb3"), ("pb4", "pb3"), ("pb4", "vbn")]
P_SPINE = 2.5

# the kit's narrow devices: where the gate starts, and the drain contact's centre past it
GATE_START = {"nmos": 0.37, "pmos": 0.34}
DRAIN_PAST_GATE = {"nmos": 0.22, "pmos": 0.19}

INV_N_X0, INV_N_DX = 0.0, 5.6
INV_P_X0, INV_P_DX = 6.0, 2.6
PORTS = ["VDD", "VSS", "VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TG0", "TG1", "TG2", "TG3", "TG4"]
X_RIGHT = 31.4


class Out(Block):
    def __init__(self):
        super().__init__("mbr_out")

    def pin(self, net, x, y, side):
        self.via(x, y, "m1", METAL_OF[side])
        self.pins.append((net, x, y, side))

    # R3: nine units and the short piece in series, dummies at both ends

    def resistor_array(self, x0, y0):
        """The chain runs left to right, turning at the heads; the short piece sits at the
        top of its column over a filler dummy."""
        unit = self.pcell("rppd", w="1u", l=f"{RES_L}u", b="0")
        piece = self.pcell("rppd", w="1u", l=f"{PIECE_L}u", b="0")
        filler = self.pcell("rppd", w="1u", l=f"{FILL_L:.2f}u", b="0")
        bottom, top = y0 - 0.28, y0 + RES_L + 0.28
        ptap_y = y0 - 1.5
        width = len(RES_ORDER) * RES_DX - 0.6
        self.place(self.pcell("ptap1", w=f"{width:.2f}u", l="0.78u"), x0 - 0.2, ptap_y)
        # pSD from the tie to the heads, whose own pSD ends 0.08 um short of the tie's
        self.box("psd", x0 - 0.23, ptap_y + 0.4, x0 + width - 0.17, y0 - 0.4)

        # units and the turns between them
        units = [i for i, kind in enumerate(RES_ORDER) if kind == "U"]
        for k, i in enumerate(units):
            x = x0 + i * RES_DX
            self.place(unit, x, y0)
            y_turn = top if k % 2 == 0 else bottom
            self.hline("m1", x + 0.02, x + RES_DX + 0.98, y_turn, 0.3)
        self.pin("VREF", x0 + units[0] * RES_DX + 0.5, bottom, "top")

        # the short piece to VSS over the filler, which is shorted by the same line
        x = x0 + RES_ORDER.index("S") * RES_DX
        self.place(piece, x, y0 + RES_L - PIECE_L)
        self.place(filler, x, y0)
        self.vline("m1", x + 0.5, bottom - 0.15, y0 + RES_L - PIECE_L - 0.13, 0.3)
        self.vline("m1", x + 0.5, ptap_y + 0.6, bottom, 0.3)

        # dummies: both heads to the substrate tie
        for i, kind in enumerate(RES_ORDER):
            if kind == "D":
                x = x0 + i * RES_DX
                self.place(unit, x, y0)
                self.vline("m1", x + 0.5, ptap_y + 0.6, top + 0.15, 0.3)
        self.pin("VSS", x0 + width - 0.6, ptap_y + 0.39, "top")
        return y0 + RES_L + 0.61

    # narrow MOS: source to a rail below, gate contact above the channel, drain pin

    def narrow(self, kind, l, x, y, drain, gate, rail_y):
        """The source joins Metal1 at rail_y below; nMOS pins go down to the channel's
        lower side, pMOS pins up to its upper side."""
        w = "0.3u" if kind == "pmos" else "0.15u"
        self.place(self.pcell(kind, w=w, l=f"{l}u", ng="1"), x, y)
        self.box("m1", x + 0.07, rail_y, x + 0.23, y + 0.28)
        gate_x = x + GATE_START[kind] + l / 2
        self.box("poly", gate_x - l / 2, y + 0.3, gate_x + l / 2, y + 0.92)
        self.box("cont", gate_x - 0.08, y + 0.53, gate_x + 0.08, y + 0.69)
        side = "bottom" if kind == "nmos" else "top"
        self.pin(gate, gate_x, y + 0.61, side)
        self.pin(drain, x + GATE_START[kind] + l + DRAIN_PAST_GATE[kind], y + 0.15, side)

    # stack of long devices with one gate spine

    def spine(self, x, y_low, y_high, contact_y):
        self.box("poly", x - 0.25, min(y_low, contact_y - 0.25), x + 0.25, max(y_high, contact_y + 0.25))
        self.box("cont", x - 0.08, contact_y - 0.08, x + 0.08, contact_y + 0.08)

    # nMOS region: substrate tie, inverter nMOS, the pull-down and bias stack

    def nmos_region(self, y0):
        """Returns the top of the region."""
        width = N_PIN_X + 4 * STUB_SPACE + 0.9
        self.place(self.pcell("ptap1", w=f"{width:.2f}u", l="0.78u"), -0.6, y0)
        rail = y0 + 0.6
        self.pin("VSS", -0.2, y0 + 0.39, "bottom")

        # inverters of bits 0 to 4
        y_inv = y0 + 1.2
        for bit in range(5):
            x = INV_N_X0 + bit * INV_N_DX
            self.narrow("nmos", 4.0, x, y_inv, f"TG{bit}", f"TRIM{bit}", rail)

        # pull-downs and the bias diode: sources on a bar at the left
        long_n = self.pcell("nmos", w="0.15u", l=f"{LONG_L}u", ng="1")
        y_rows = [y_inv + 1.6 + k * ROW_DY for k in range(len(N_ROWS))]
        for k, (y, net) in enumerate(zip(y_rows, N_ROWS)):
            self.place(long_n, 0.0, y)
            if net != "vbn":
                xp = N_PIN_X + k * STUB_SPACE
                self.box("m1", LONG_END - 0.08, y + 0.02, xp, y + 0.28)
                self.pin(net, xp, y + 0.15, "bottom")
        self.box("m1", -0.5, y0 + 0.19, 0.23, y_rows[-1] + 0.28)

        # bias diode: gate spine to the last row's drain
        contact_y = y_rows[-1] + 0.75
        self.spine(N_SPINE, y_rows[0], y_rows[-1], contact_y)
        self.box("m1", N_SPINE - 0.2, contact_y - 0.15, LONG_END + 0.08, contact_y + 0.15)
        self.box("m1", LONG_END - 0.08, y_rows[-1] + 0.02, LONG_END + 0.08, contact_y + 0.15)
        self.pin("vbn", N_SPINE, contact_y, "bottom")
        return contact_y + 0.2

    # pMOS region: inverter pMOS, the two pull stacks, well ties

    def pmos_region(self, y0):
        """y0 is the lowest pin; returns the top of the well."""
        y_inv = y0 + 0.7
        rail = y_inv - 0.55
        ntap = self.pcell("ntap1", w="1u", l="1u")

        # inverters: sources on a rail from a well tie at the left
        self.place(ntap, 0.0, y_inv - 1.2)
        self.pin("VDD", 0.5, y0, "top")
        x_last = INV_P_X0 + 4 * INV_P_DX
        self.box("m1", 0.5, rail - 0.15, x_last + 0.23, rail + 0.15)
        for bit in range(5):
            x = INV_P_X0 + bit * INV_P_DX
            self.narrow("pmos", 1.0, x, y_inv, f"TG{bit}", f"TRIM{bit}", rail - 0.15)

        # the stacks, turning at alternate ends, with one gate spine to VSS
        long_p = self.pcell("pmos", w="0.15u", l=f"{LONG_L}u", ng="1")
        y_rows = [y_inv + 2.0 + k * ROW_DY for k in range(len(P_ROWS))]
        for y in y_rows:
            self.place(long_p, 0.0, y)
        for k in range(len(P_ROWS) - 1):
            for side, xc in ((0, 0.15), (1, LONG_END)):
                if P_ROWS[k][side] == P_ROWS[k + 1][side]:
                    self.box("m1", xc - 0.08, y_rows[k] + 0.02, xc + 0.08, y_rows[k + 1] + 0.28)
        contact_y = y_rows[0] - 0.6
        self.spine(P_SPINE, y_rows[0], y_rows[-1], contact_y)
        self.pin("VSS", P_SPINE, contact_y, "top")

        # one pSD over the stack: the rows' own leave gaps of 0.25 um
        self.box("psd", -0.18, y_rows[0] - 0.225, LONG_L + 0.92, y_rows[-1] + 0.525)

        # stack ends at the right
        for k, xp in ((0, 21.4), (len(P_ROWS) - 1, 22.2)):
            y = y_rows[k]
            self.box("m1", LONG_END - 0.08, y + 0.02, xp, y + 0.28)
            self.pin(P_ROWS[k][1], xp, y + 0.15, "top")

        # well ties at both ends of the stacks, beside the rows that meet at VDD
        k = [i for i, row in enumerate(P_ROWS) if row[0] == "VDD"][0]
        y_tie = y_rows[k] + 0.15
        self.place(ntap, -1.6, y_tie)
        self.box("m1", -0.68, y_tie + 0.35, 0.23, y_tie + 0.65)
        self.pin("VDD", -1.1, y_tie + 0.5, "top")
        self.place(ntap, 23.0, y_tie)
        self.pin("VDD", 23.5, y_tie + 0.5, "top")

        top = y_rows[-1] + 0.9
        self.box("nwell", -2.2, y_inv - 1.6, 24.6, top)
        return top


def build(channel_top):
    """nMOS region, channel, pMOS region, then the resistor array on top."""
    out = Out()
    n_top = out.nmos_region(0.0)
    p_top = out.pmos_region(channel_top + 0.2)
    out.resistor_array(0.0, p_top + 2.6)
    top, _ = out.channel(out.pins, n_top + 0.5, PORTS, X_RIGHT)
    return out, top


def main(path):
    _, channel_top = build(0.0)
    out, top = build(channel_top)
    assert abs(top - channel_top) < 1e-6
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    out.ly.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mbr_out.gds")
