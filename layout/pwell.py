#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "lib"))
from sky130_gds import DRAWN, LABEL_DATATYPES, LABELLED, place

GDS_HEADER = b"\x00\x06\x00\x02"    # HEADER record, the first of every GDS stream
PWELL_NET = "in"                    # MN2's body is its source


class Failure(Exception):
    def __init__(self, problems):
        super().__init__("; ".join(problems))
        self.problems = problems


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure([message])


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise Failure([f"{path}: no such file"])
    try:
        with open(path, "rb") as channel:
            header = channel.read(len(GDS_HEADER))
    except OSError as error:
        raise Failure([f"{path}: cannot be opened ({error.strerror})"])
    if not header:
        raise Failure([f"{path}: is empty"])
    if header != GDS_HEADER:
        raise Failure([f"{path}: is not a GDS stream"])

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure([f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})"])
    if top_name:
        if not layout.has_cell(top_name):
            raise Failure([f"{path}: holds no cell {top_name}"])
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise Failure([f"{path}: holds no cell"])
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Failure([f"{path}: has {len(tops)} top cells ({names}), give --top"])
    return layout, tops[0]


def inner_point(polygon):
    """A point inside the polygon, for probing its net."""
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


class Nets:
    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        get = {}
        for name, (layer, datatype) in DRAWN.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                index = layout.layer(layer, datatype)
            get[name] = self.l2n.make_layer(index, name)

        # DERIVED LAYERS
        # The MIM top plate contact is drawn on via3 over capm, where it joins capm, not met3.
        derived = {
            "sd": get["diff"] - get["poly"],
            "ptap": get["tap"] & get["psdm"],
            "ntap": get["tap"] & get["nsdm"],
            "pwell": get["dnwell"] - get["nwell"],
            "via3_plate": get["via3"] & get["capm"],
            "via3_metal": get["via3"] - get["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            get[name] = region
        self.layers = get

        # CONNECTIVITY
        for name in ["sd", "ptap", "ntap", "poly", "li1", "met1", "met2", "met3", "met4",
                     "met5", "capm", "pwell", "nwell", "dnwell"]:
            self.l2n.connect(get[name])
        for lower, cut, upper in [
            ("sd", "licon", "li1"), ("ptap", "licon", "li1"), ("ntap", "licon", "li1"),
            ("poly", "licon", "li1"), ("li1", "mcon", "met1"), ("met1", "via1", "met2"),
            ("met2", "via2", "met3"), ("met3", "via3_metal", "met4"),
            ("capm", "via3_plate", "met4"), ("met4", "via4", "met5"),
        ]:
            self.l2n.connect(get[cut])
            self.l2n.connect(get[lower], get[cut])
            self.l2n.connect(get[cut], get[upper])
        for well, tap in [("pwell", "ptap"), ("nwell", "ntap"), ("dnwell", "nwell")]:
            self.l2n.connect(get[well], get[tap])

        # LABELS
        texts = []
        for name in LABELLED:
            for datatype in LABEL_DATATYPES:
                index = layout.find_layer(DRAWN[name][0], datatype)
                if index is None:
                    continue
                layer = self.l2n.make_text_layer(index, f"{name}_{datatype}")
                self.l2n.connect(get[name], layer)
                texts += [(text.string, name, text.position()) for text in layer.each()]
        self.l2n.extract_netlist()

        self.names = {}
        for string, layer, point in texts:
            net = self.l2n.probe_net(get[layer], point)
            if net is not None:
                self.names.setdefault(net.cluster_id, set()).add(string)

    def labels(self, layer, polygon):
        """The net under the polygon and the label names on it."""
        net = self.l2n.probe_net(self.layers[layer], inner_point(polygon))
        if net is None:
            return None, set()
        return net, self.names.get(net.cluster_id, set())


def flat_region(layout, top, name):
    index = layout.find_layer(*DRAWN[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def islands_of(dnwell, nwell):
    """The p-well pieces of the deep n-well that n-well closes in on every side."""
    pieces = (db.Region(dnwell) - nwell).merged().each()
    outside = db.Region(dnwell.bbox().enlarged(1, 1)) - db.Region(dnwell)
    return [piece for piece in pieces if db.Region(piece).interacting(outside).is_empty()]


def measure(path, top_name):
    layout, top = read_layout(path, top_name)
    top.flatten(True)
    dbu = layout.dbu
    problems = []

    # ISLANDS
    dnwells = list(flat_region(layout, top, "dnwell").merged().each())
    if not dnwells:
        raise Failure([f"{path}: holds no deep n-well ({DRAWN['dnwell'][0]}/"
                       f"{DRAWN['dnwell'][1]})"])
    nwell = flat_region(layout, top, "nwell")
    found = []
    for dnwell in dnwells:
        closed = islands_of(dnwell, nwell)
        if not closed:
            problems.append(f"the deep n-well at {place(dnwell.bbox(), dbu)} holds no p-well "
                            "closed in by n-well")
        found += [(island, dnwell) for island in closed]
    if len(found) > 1:
        places = " and ".join(place(island.bbox(), dbu) for island, _ in found)
        problems.append(f"holds {len(found)} isolated p-wells, at {places}, where the design "
                        "has one")

    # NETS
    nets = Nets(layout, top)
    tie = None
    checked = []
    for island, dnwell in found:
        where = place(island.bbox(), dbu)
        net, names = nets.labels("pwell", island)
        if not names:
            problems.append(f"the p-well at {where} is on no labelled net")
        elif names != {PWELL_NET}:
            problems.append(f"the p-well at {where} is on the net labelled "
                            f"{' and '.join(sorted(names))}, not {PWELL_NET}")

        if dnwell in checked:
            continue
        checked.append(dnwell)
        where = place(dnwell.bbox(), dbu)
        tie_net, tie_names = nets.labels("dnwell", dnwell)
        if net is not None and tie_net is not None and net.cluster_id == tie_net.cluster_id:
            problems.append(f"the deep n-well at {where} is on the p-well's own net")
        elif PWELL_NET in tie_names:
            problems.append(f"the deep n-well at {where} is tied to {PWELL_NET}, the p-well's "
                            "net")
        elif not tie_names:
            problems.append(f"the deep n-well at {where} is tied to no labelled net")
        elif len(tie_names) > 1:
            problems.append(f"the deep n-well at {where} is tied to one net labelled "
                            f"{' and '.join(sorted(tie_names))}")
        else:
            tie = next(iter(tie_names))

    if problems:
        raise Failure([f"{path}: {problem}" for problem in problems])
    island = found[0][0]
    return tie, island.area() * dbu * dbu, island.perimeter() * dbu


def write(path, gds, tie, area, edge):
    text = (f"* MN2's isolated p-well to its deep n-well, measured from {os.path.basename(gds)} "
            "by layout/pwell.py\n"
            f"* p-well net {PWELL_NET}, deep n-well tied to {tie}, area {area:.3f} um2, "
            f"edge {edge:.3f} um\n"
            f"xpw2dn xdut.{PWELL_NET} {tie} pw2dn area={area:.3f} perim={edge:.3f} "
            "leak={pw2dn_leak}\n")
    try:
        with open(path, "w") as channel:
            channel.write(text)
    except OSError as error:
        if os.path.isfile(path):
            os.remove(path)
        raise Failure([f"{path}: cannot be written ({error.strerror})"])


def main():
    parser = Parser(prog="pwell.py")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--top")
    options = parser.parse_args()

    # A stale include would let testbenches run on an old measurement.
    if os.path.isdir(options.out):
        raise Failure([f"{options.out}: is a folder, not a file"])
    if os.path.lexists(options.out):
        os.remove(options.out)

    tie, area, edge = measure(options.gds, options.top)
    write(options.out, options.gds, tie, area, edge)
    print(f"pwell: {options.gds}: p-well net {PWELL_NET}, deep n-well tied to {tie}, "
          f"area {area:.3f} um2, edge {edge:.3f} um, written to {options.out}")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        for problem in failure.problems:
            print(f"pwell: {problem}")
        sys.exit(1)
    except Exception as error:
        # KLayout raises RuntimeError and others on odd input, and those must fail in one line too.
        print(f"pwell: the measurement stopped ({' '.join(str(error).split())})")
        sys.exit(1)
