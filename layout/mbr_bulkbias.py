"""Layout of mbr_bulkbias: RSB array, tail and copy stack, MSB pair."""
import os
import sys

from drawing import Block


# grids of the three groups (um)
RES_DX = 2.0
RES_L = 117.0
PM_DY = 6.3
NM_DY = 3.6

# RSB's 15 units in series, two dummies at each end
RES_ORDER = ["D", "D"] + ["R"] * 15 + ["D", "D"]

# tail fingers T and the copy C, 5 by 15 um each, in one well
PM_ORDER = ["D", "T", "T", "C", "T", "T", "T", "D"]
PM_DRAIN = {"T": "VS", "C": "nd"}

# MSB's diode A and sink B, two fingers of 2 by 20 um each, common centroid
NM_ORDER = ["D", "A", "B", "B", "A", "D"]
NM_DRAIN = {"A": "nd", "B": "VBP"}

PORTS = ["VDD", "VSS", "VG", "VS", "VBP"]


class BulkBias(Block):
    def __init__(self):
        super().__init__("mbr_bulkbias")

    # RSB: units in a serpentine, dummies tied to VSS over their own bodies

    def resistor_array(self, x0, y0):
        """VS at the first unit's foot, VBP at the last unit's head; each dummy's Metal2
        stub runs over its body and takes both of its ends."""
        unit = self.pcell("rppd", w="1u", l=f"{RES_L}u", b="0")
        bottom, top = y0 - 0.28, y0 + RES_L + 0.28
        k = 0
        for i, group in enumerate(RES_ORDER):
            x = x0 + i * RES_DX
            self.place(unit, x, y0)
            if group == "D":
                self.via(x + 0.5, bottom, "m1", "m2")
                self.via(x + 0.5, top, "m1", "m2")
                self.pins.append(("VSS", x + 0.5, bottom, "up"))
                continue
            k += 1
            if k == 1:
                self.via(x + 0.5, bottom, "m1", "m2")
                self.pins.append(("VS", x + 0.5, bottom, "up"))
            if k == 15:
                self.via(x + 0.5, top, "m1", "m2")
                self.pins.append(("VBP", x + 0.5, top, "up"))
                continue
            y = top if k % 2 else bottom
            self.box("m1", x + 0.02, y - 0.15, x + RES_DX + 0.98, y + 0.15)
        return x0 + len(RES_ORDER) * RES_DX, top

    # tail and copy: single fingers stacked, as the core's mirrors

    def tail_stack(self, x0, y0):
        finger = self.pcell("pmos", w="5u", l="15u", ng="1")
        rails = {"VG": x0 - 3.0, "VDD": x0 - 1.4, "VS": x0 + 16.6, "nd": x0 + 17.4}
        for j, name in enumerate(PM_ORDER):
            y = y0 + j * PM_DY
            self.place(finger, x0, y)
            self.place(self.pcell("ntap1", w="1u", l="1u"), x0 - 1.9, y + 2.0)
            self.hline("m1", x0 - 1.4, x0 + 0.23, y + 2.5, 0.3)
            self.via(rails["VDD"], y + 2.5, "m1", "m2")

            # gate: poly bar with contacts, Metal1 over them to a rail
            self.box("poly", x0 + 0.34, y + 5.1, x0 + 15.34, y + 5.62)
            for c in range(int(14.4 / 0.5)):
                xc = x0 + 0.6 + c * 0.5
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
            self.pins.append((net, xr, top, "up"))
        self.box("nwell", x0 - 2.3, y0 - 0.5, x0 + 16.1, top - 0.4)
        return top

    # MSB pair: fingers stacked between two substrate ties, rails up past the tail stack

    def msb_pair(self, x0, y0, rail_top):
        finger = self.pcell("nmos", w="2u", l="20u", ng="1")
        rails = {"VSS": x0 - 1.4, "nd": x0 + 21.6, "VBP": x0 + 22.4}
        for j, name in enumerate(NM_ORDER):
            y = y0 + j * NM_DY
            self.place(finger, x0, y)
            self.hline("m1", x0 - 1.6, x0 + 0.23, y + 1.0, 0.3)
            self.via(rails["VSS"], y + 1.0, "m1", "m2")

            self.box("poly", x0 + 0.34, y + 2.1, x0 + 20.34, y + 2.62)
            for c in range(int(19.4 / 0.5)):
                xc = x0 + 0.6 + c * 0.5
                self.box("cont", xc - 0.08, y + 2.32, xc + 0.08, y + 2.48)
            gate_rail = rails["VSS"] if name == "D" else rails["nd"]
            self.box("m1", min(gate_rail - 0.2, x0 + 0.34), y + 2.22, max(gate_rail + 0.2, x0 + 20.34), y + 2.58)
            self.via(gate_rail, y + 2.4, "m1", "m2")

            if name == "D":
                self.hline("m1", x0 + 0.07, x0 + 20.61, y + 1.0, 0.3)
            else:
                rail = rails[NM_DRAIN[name]]
                self.hline("m1", x0 + 20.45, rail + 0.2, y + 1.0, 0.3)
                self.via(rail, y + 1.0, "m1", "m2")

        # substrate ties below and above the stack, within reach of every drain
        tie = self.pcell("ptap1", w="22.48u", l="0.78u")
        for yt in (y0 - 1.8, y0 + (len(NM_ORDER) - 1) * NM_DY + 3.4):
            self.place(tie, x0 - 1.8, yt)
            self.via(rails["VSS"], yt + 0.39, "m1", "m2")
        for net, xr in rails.items():
            self.vline("m2", xr, y0 - 1.41, rail_top, 0.4)
            self.pins.append((net, xr, rail_top, "up"))
        return x0 + 22.6


def build():
    """RSB's array on the left; the tail stack and the MSB pair below it on the right.
    One channel above them all."""
    bias = BulkBias()
    x_res, res_top = bias.resistor_array(1.0, 1.0)

    # the tail stack level with the array's top
    y_tail = res_top + 0.2 - (len(PM_ORDER) - 1) * PM_DY - 6.2
    x_tail = x_res + 6.0
    tail_top = bias.tail_stack(x_tail, y_tail)

    # The pair sits 2.6 um left of the tail stack, so that its VSS rail passes left of the
    # tail's VG rail and its drain rails right of the tail's.
    pair_height = (len(NM_ORDER) - 1) * NM_DY + 4.2
    x_right = bias.msb_pair(x_tail - 2.6, y_tail - 2.0 - pair_height, tail_top) + 1.0
    bias.channel(bias.pins, tail_top + 0.4, PORTS, x_right)
    return bias


def main(out):
    bias = build()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    bias.ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mbr_bulkbias.gds")
