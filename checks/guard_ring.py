#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "lib"))
from sky130_gds import DRAWN, LABEL_DATATYPES, LABELLED, place

DESCRIPTION = """\
Holds the guard ring of a PFGA layout. Net in is found from its labels: every text 'in' on a
metal or li1 label layer, in any cell, is probed on that layer after a flat connectivity
extraction of the GDS, and all of them must land on one net. Every shape of that net (diffusion,
poly, the isolated p-well of MN2, li1, metals, the MIM top plate) must lie in the hole of one
closed loop of p+ tap, and li1 and met1 must each close a loop on that tap, all on one net with
the labels 'vss'. Prints one line per finding and exits 1 on any finding or unreadable input."""

SHOWN = {"ptap": "p+ tap", "li1": "li1", "met1": "met1"}


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(f"guard_ring: {message}")


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise Failure(f"guard_ring: {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"guard_ring: {path}: cannot be read as GDS ({str(error).splitlines()[0]})")
    if top_name:
        if not layout.has_cell(top_name):
            raise Failure(f"guard_ring: {path}: holds no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"guard_ring: {path}: has {len(tops)} top cells, give --top")
    return layout, tops[0]


def holes(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


class Extraction:
    def __init__(self, layout, top):
        self.layout = layout
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name, (layer, datatype) in DRAWN.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                index = layout.layer(layer, datatype)
            self.layers[name] = self.l2n.make_layer(index, name)

        # DERIVED LAYERS
        # The MIM top plate contact is drawn on via3 over capm, where it joins capm, not met3.
        get = self.layers
        derived = {
            "sd": get["diff"] - get["poly"],
            "ptap": get["tap"] & get["psdm"],
            "pwell_island": get["dnwell"] - get["nwell"],
            "via3_plate": get["via3"] & get["capm"],
            "via3_metal": get["via3"] - get["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.layers[name] = region

        # CONNECTIVITY
        for name in ["sd", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "met5",
                     "capm", "pwell_island"]:
            self.l2n.connect(get[name])
        for lower, cut, upper in [
            ("sd", "licon", "li1"), ("tap", "licon", "li1"), ("poly", "licon", "li1"),
            ("li1", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"),
            ("met3", "via3_metal", "met4"), ("capm", "via3_plate", "met4"),
            ("met4", "via4", "met5"),
        ]:
            self.l2n.connect(get[cut])
            self.l2n.connect(get[lower], get[cut])
            self.l2n.connect(get[cut], get[upper])
        # The tap in MN2's island is the island's contact, so the p-well is net in.
        self.l2n.connect(get["ptap"])
        self.l2n.connect(get["tap"], get["ptap"])
        self.l2n.connect(get["ptap"], get["pwell_island"])

        self.labels = []
        for name in LABELLED:
            layer = DRAWN[name][0]
            for purpose in LABEL_DATATYPES:
                index = layout.find_layer(layer, purpose)
                if index is None:
                    continue
                texts = self.l2n.make_text_layer(index, f"{name}_{purpose}")
                self.l2n.connect(get[name], texts)
                for text in texts.each():
                    self.labels.append((text.string, name, text.position()))
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def net_of_region(self, layer, region):
        for polygon in region.each():
            net = self.net_at(layer, polygon.bbox().center()) if polygon.is_box() else None
            if net is None:
                for point in polygon.each_point_hull():
                    net = self.net_at(layer, point)
                    if net is not None:
                        break
            return net
        return None

    def shapes(self, net):
        region = db.Region()
        for name in ["sd", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "met5", "capm",
                     "pwell_island", "licon", "mcon", "via1", "via2", "via3_metal",
                     "via3_plate", "via4"]:
            region += self.l2n.shapes_of_net(net, self.layers[name], True)
        return region


def label_nets(extraction, name, findings, points=None):
    nets = []
    for text, layer, point in extraction.labels:
        if text != name:
            continue
        net = extraction.net_at(layer, point)
        if net is None:
            findings.append(f"label {name} at ({point.x * extraction.dbu:.3f}, "
                            f"{point.y * extraction.dbu:.3f}) lies on no {layer} shape")
            continue
        if points is not None:
            points.insert(db.Box(point.x, point.y, point.x + 1, point.y + 1))
        if all(net.cluster_id != other.cluster_id for other in nets):
            nets.append(net)
    return nets


def best_loop(region, inside, over=None, labels=None):
    """The polygon of a merged layer, with holes, whose holes hold the most of inside.

    With over, the polygon must touch it, and with labels, its holes must hold them all."""
    best = None
    best_area = 0
    for polygon in region.merged().each():
        if not polygon.holes():
            continue
        if over is not None and db.Region(polygon).interacting(over).is_empty():
            continue
        if labels is not None and not (labels - holes(polygon)).is_empty():
            continue
        held = (inside & holes(polygon)).area()
        if held > best_area:
            best = polygon
            best_area = held
    return best


def open_place(region, inside, dbu):
    """Where a loop that fails to close around inside breaks, for the finding's text."""
    around = [polygon for polygon in region.merged().each()
              if inside.bbox().inside(polygon.bbox())]
    if not around:
        return ""
    shape = max(around, key=lambda polygon: polygon.bbox().area())
    box = shape.bbox()
    frame = db.Region(box) - db.Region(box.enlarged(-int(0.1 / dbu), -int(0.1 / dbu)))
    breaks = frame - db.Region(shape)
    if breaks.is_empty():
        return f"; the nearest shape spans {place(box, dbu)}"
    return f"; it breaks at {place(breaks.bbox(), dbu)}"


def check(path, top_name):
    layout, top = read_layout(path, top_name)
    extraction = Extraction(layout, top)
    dbu = extraction.dbu
    findings = []

    # NET IN
    labels = db.Region()
    nets = label_nets(extraction, "in", findings, labels)
    if not nets:
        findings.append("no label in lies on a shape, so net in cannot be found")
        return findings, None, dbu
    if len(nets) > 1:
        findings.append(f"the labels in lie on {len(nets)} separate nets")
    net_in = nets[0]
    inside = db.Region()
    for net in nets:
        inside += extraction.shapes(net)

    # RING LOOPS
    # The device's own tap rings hold pieces of net in too, so the guard ring is the loop around
    # the labels of in.
    tap_loop = best_loop(extraction.layers["ptap"], inside, labels=labels)
    if tap_loop is None:
        findings.append("no closed loop of p+ tap around net in"
                        + open_place(extraction.layers["ptap"], inside, dbu))
        return findings, None, dbu
    ring = db.Region(tap_loop)
    hole = holes(tap_loop)
    outside = inside - hole
    if not outside.is_empty():
        findings.append(f"{outside.count()} shapes of net in lie outside the ring's hole, "
                        f"within {place(outside.bbox(), dbu)}")
    held = inside & hole
    loops = {"ptap": tap_loop}
    for layer in ["li1", "met1"]:
        loop = best_loop(extraction.layers[layer], held, ring)
        if loop is None or not (held - holes(loop)).is_empty():
            findings.append(f"no closed loop of {layer} on the p+ tap ring around net in"
                            + open_place(extraction.layers[layer], held, dbu))
            continue
        loops[layer] = loop

    # CROSSINGS BELOW MET1
    for layer in ["poly", "diff"]:
        crossing = extraction.layers[layer].interacting(ring)
        if not crossing.is_empty():
            findings.append(f"{layer} crosses the guard ring at {place(crossing.bbox(), dbu)}")

    # ONE NET, TIED TO VSS
    ring_nets = {}
    for layer, polygon in loops.items():
        net = extraction.net_of_region(layer, db.Region(polygon))
        if net is None:
            findings.append(f"the net of the ring's {SHOWN[layer]} loop at "
                            f"{place(polygon.bbox(), dbu)} cannot be found")
            continue
        ring_nets.setdefault(net.cluster_id, (net, layer, polygon))
    if len(ring_nets) > 1:
        layers = [SHOWN[layer] for layer in loops]
        findings.append(f"the loops of {', '.join(layers)} are on {len(ring_nets)} nets, "
                        "not joined by contacts")
    vss_nets = label_nets(extraction, "vss", findings)
    if not vss_nets:
        findings.append("no label vss lies on a shape, so the ring cannot be tied to it")
    elif len(vss_nets) > 1:
        findings.append(f"the labels vss lie on {len(vss_nets)} separate nets")
    vss_ids = {net.cluster_id for net in vss_nets}
    for net, layer, polygon in ring_nets.values():
        if net.cluster_id == net_in.cluster_id:
            findings.append(f"the ring's {SHOWN[layer]} loop at {place(polygon.bbox(), dbu)} "
                            "is on net in")
        elif net.cluster_id not in vss_ids:
            findings.append(f"the ring's {SHOWN[layer]} loop at {place(polygon.bbox(), dbu)} "
                            "is not tied to vss")
    return findings, (ring, inside), dbu


def main():
    parser = Parser(prog="guard_ring.py", description=DESCRIPTION)
    parser.add_argument("gds")
    parser.add_argument("--top")
    options = parser.parse_args()

    findings, result, dbu = check(options.gds, options.top)
    for finding in findings:
        print(f"guard_ring: {options.gds}: {finding}")
    if findings:
        sys.exit(1)
    ring, inside = result
    print(f"guard_ring: {options.gds}: ring closed on p+ tap, li1 and met1 at "
          f"{place(ring.bbox(), dbu)}, tied to vss, with "
          f"{inside.count()} shapes of net in inside")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        print(failure)
        sys.exit(1)
