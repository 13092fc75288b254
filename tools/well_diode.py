"""The n-well of one net in a drawn block, and the kit's well diode that stands for it.

The MOS model has no well terminal and the extraction draws no junction for a well, so the
well on VBP (the pair's) is found here by connectivity from the net's label down to its
n-well. The netlists that join the blocks carry it as a ddnwpsub line, XDwell_VBP, whose
area and edge must be the drawing's: this script checks them, or writes them with --write.
"""
import argparse
import re
import sys

import klayout.db as db

# IHP SG13G2 drawing layers, and the pin text on Metal1 to Metal5
LAYERS = {"nwell": (31, 0), "activ": (1, 0), "psd": (14, 0), "cont": (6, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
          "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)}
STACK = ["cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
TOLERANCE = 0.01


def well_of_net(gds, net_name):
    """Area (m2), perimeter (m) and polygon count of the n-well that the net reaches."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    ntap = (layers["activ"] & layers["nwell"]) - layers["psd"]
    l2n.register(ntap, "ntap")
    for name in ["nwell", *STACK]:
        l2n.connect(layers[name])
    l2n.connect(ntap)
    l2n.connect(layers["nwell"], ntap)
    l2n.connect(ntap, layers["cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, number in TEXTS.items():
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*number), f"{name}_text"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ValueError(f"no circuit {top.name} in the extracted netlist")
    nets = [net for net in circuit.each_net() if net.name == net_name]
    if len(nets) != 1:
        raise ValueError(f"{len(nets)} nets labelled {net_name}, not one")
    well = l2n.shapes_of_net(nets[0], layers["nwell"], True).merged()
    if well.is_empty():
        raise ValueError(f"the net {net_name} reaches no n-well")
    dbu = layout.dbu * 1e-6
    return well.area() * dbu * dbu, well.perimeter() * dbu, well.count()


def diode_pattern(net):
    return re.compile(rf"^(XDwell_{net}\s+\S+\s+\S+\s+ddnwpsub)\s+ab=(\S+)\s+pb=(\S+)\s*$", re.I | re.M)


def follow(text, net, area, perimeter, write=False):
    """The text with its one diode line set to the drawing, or a ValueError where it differs."""
    found = diode_pattern(net).findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} XDwell_{net} lines with ab= and pb=, not one")
    head, ab, pb = found[0]
    if not write:
        for name, given, drawn in (("area", ab, area), ("edge", pb, perimeter)):
            try:
                value = float(given)
            except ValueError:
                raise ValueError(f"the diode's {name} {given!r} is not a number in metres") from None
            if abs(value - drawn) > TOLERANCE * drawn:
                raise ValueError(f"the diode's {name} is {value:.4g}, the drawing's {drawn:.4g}")
        return text
    return diode_pattern(net).sub(f"{head} ab={area:.4g} pb={perimeter:.4g}", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("net")
    parser.add_argument("netlists", nargs="+", help="files that carry the XDwell_NET line")
    parser.add_argument("--write", action="store_true", help="set the lines to the drawing")
    args = parser.parse_args()
    try:
        area, perimeter, count = well_of_net(args.gds, args.net)
        print(f"well of {args.net} in {args.gds}: {count} polygon(s), {area * 1e12:.1f} um2, "
              f"{perimeter * 1e6:.1f} um of edge")
        for path in args.netlists:
            with open(path) as handle:
                text = handle.read()
            try:
                new = follow(text, args.net, area, perimeter, args.write)
            except ValueError as error:
                raise ValueError(f"{path}: {error}") from None
            if new != text:
                with open(path, "w") as handle:
                    handle.write(new)
                print(f"{path}: XDwell_{args.net} set to the drawing")
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"well_diode.py: {error}")


if __name__ == "__main__":
    main()
