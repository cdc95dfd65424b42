#!/usr/bin/env python3
import os

import klayout.db as db

import gds_cases

# SKY130 GDS LAYERS
LAYERS = {
    "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

RING = (0.0, 0.0, 40.0, 30.0)
WIDTH = 0.8
GAP = 0.17            # li1 minimum width, the widest of the three ring layers' minima
CUT = 0.17            # contact size

# Each case differs from the intact layout in one way.
CASES = {
    "intact": {},
    "no_ring": {"ring": False},
    "gap_all": {"gap": ["tap", "psdm", "li1", "met1"]},
    "gap_tap": {"gap": ["tap"]},
    "gap_li1": {"gap": ["li1"]},
    "gap_met1": {"gap": ["met1"]},
    "floating": {"ring_tie": False, "ring_label": False},
    "split_vss": {"ring_tie": False},
    "no_contacts": {"ring_contacts": False},
    "ntap_ring": {"ring_implant": "nsdm"},
    "in_outside": {"strap_past_ring": True},
    "poly_cross": {"poly_cross": True},
    "no_in_label": {"in_labels": False},
    "two_tops": {"second_top": True},
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.indexes = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.labels = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.indexes[layer]).insert(db.DBox(x1, y1, x2, y2))

    def contact(self, cell, layer, x, y):
        half = CUT / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.labels[layer]).insert(db.DText(text, x, y))

    def stack(self, cell, x, y, layers):
        """Contacts and 0.4 um pads from the first layer of the list to the last."""
        cuts = {"li1": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
        for layer in layers[1:-1]:
            self.box(cell, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for layer in layers[:-1]:
            self.contact(cell, cuts[layer], x, y)


def core(drawing):
    """An nfet with its gate on in and drain on out, and an island tap on in, as pfga_core."""
    cell = drawing.layout.create_cell("core")
    box = drawing.box

    # NFET
    box(cell, "diff", 4.0, 4.0, 8.0, 5.0)
    box(cell, "nsdm", 3.8, 3.8, 8.2, 5.2)
    box(cell, "poly", 5.5, 3.5, 6.5, 7.0)
    for x, net_y in [(4.5, 2.0), (7.5, 3.0)]:
        drawing.contact(cell, "licon", x, 4.5)
        box(cell, "li1", x - 0.2, 4.2, x + 0.2, 4.8)
        box(cell, "li1", x - 0.2, net_y, x + 0.2, 4.8)
        drawing.stack(cell, x, net_y, ["li1", "met1", "met2"])
    drawing.contact(cell, "licon", 6.0, 6.6)
    box(cell, "li1", 5.7, 6.3, 6.3, 10.0)
    drawing.stack(cell, 6.0, 10.0, ["li1", "met1", "met2"])

    # ISLAND TAP ON IN
    box(cell, "dnwell", 14.0, 4.0, 20.0, 10.0)
    box(cell, "tap", 16.5, 6.5, 17.5, 7.5)
    box(cell, "psdm", 16.3, 6.3, 17.7, 7.7)
    drawing.contact(cell, "licon", 17.0, 7.0)
    box(cell, "li1", 16.8, 6.8, 17.2, 10.0)
    drawing.stack(cell, 17.0, 10.0, ["li1", "met1", "met2"])

    # BUSES
    box(cell, "met2", 3.0, 9.8, 22.0, 10.2)     # in
    box(cell, "met2", 3.0, 2.8, 22.0, 3.2)      # out
    box(cell, "met2", -0.4, 1.8, 22.0, 2.2)     # vss, reaching the ring's left side
    drawing.label(cell, "met2", "in", 21.5, 10.0)
    drawing.label(cell, "met2", "out", 21.5, 3.0)
    drawing.label(cell, "met2", "vss", 21.5, 2.0)
    return cell


def ring(drawing, cell, options):
    x1, y1, x2, y2 = RING
    w = WIDTH
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
    gap_x = x2 - w / 2
    gap = (x2 - w - 0.1, 15.0 - GAP / 2, x2 + 0.1, 15.0 + GAP / 2)
    for layer in ["tap", options["ring_implant"], "li1", "met1"]:
        region = db.Region()
        for side in sides:
            region.insert(db.DBox(*side).to_itype(drawing.layout.dbu))
        if layer in options["gap"]:
            region -= db.Region(db.DBox(*gap).to_itype(drawing.layout.dbu))
        cell.shapes(drawing.indexes[layer]).insert(region)

    # Contacts away from the gap, so that a gap in one layer leaves the others joined
    if options["ring_contacts"]:
        for x in [x1 + w / 2, gap_x]:
            for y in [5.0, 25.0]:
                drawing.contact(cell, "licon", x, y)
                drawing.contact(cell, "mcon", x, y + 1.0)
        for y in [y1 + w / 2, y2 - w / 2]:
            for x in [10.0, 30.0]:
                drawing.contact(cell, "licon", x, y)
                drawing.contact(cell, "mcon", x + 1.0, y)
    if options["ring_tie"]:
        drawing.contact(cell, "via1", x1 + w / 2, 2.0)
    if options["ring_label"]:
        drawing.label(cell, "met1", "vss", x1 + w / 2, 12.0)


def top(drawing, options):
    cell = drawing.layout.create_cell("ring_case")
    box = drawing.box
    cell.insert(db.DCellInstArray(core(drawing).cell_index(), db.DTrans(0, 0)))
    if options["ring"]:
        ring(drawing, cell, options)

    # MIM capacitor: top plate on in, bottom plate on inp, which leaves the ring on met3
    box(cell, "met3", 5.0, 14.0, 17.0, 26.0)
    box(cell, "met3", -4.0, 19.0, 5.0, 21.0)
    box(cell, "capm", 6.0, 15.0, 16.0, 25.0)
    for x in range(7, 16, 2):
        for y in range(16, 25, 2):
            drawing.contact(cell, "via3", x, y)
    box(cell, "met4", 6.2, 15.2, 15.8, 24.8)
    drawing.label(cell, "met3", "inp", -3.5, 20.0)

    # Node in from the core's bus up to the plate
    box(cell, "met3", 18.8, 10.0, 19.2, 13.2)
    drawing.stack(cell, 19.0, 10.0, ["met2", "met3"])
    drawing.stack(cell, 19.0, 13.0, ["met3", "met4"])
    strap_end = 44.0 if options["strap_past_ring"] else 19.2
    box(cell, "met4", 11.0, 12.8, strap_end, 13.2)
    box(cell, "met4", 10.8, 12.8, 11.2, 15.5)
    drawing.label(cell, "met4", "in", 12.0, 13.0)

    # Out leaves on met2
    box(cell, "met2", 21.0, 2.8, 44.0, 3.2)
    drawing.label(cell, "met2", "out", 43.5, 3.0)

    if options["poly_cross"]:
        box(cell, "poly", 25.0, -2.0, 25.5, 5.0)
    if not options["in_labels"]:
        for layer in [LABELS["met2"], LABELS["met4"]]:
            index = drawing.layout.layer(*layer)
            for each in drawing.layout.each_cell():
                for shape in list(each.shapes(index).each()):
                    if shape.is_text() and shape.text.string == "in":
                        each.shapes(index).erase(shape)
    if options["second_top"]:
        drawing.layout.create_cell("stray")
    return cell


def write(folder, name, changes):
    options = {"ring": True, "gap": [], "ring_tie": True, "ring_label": True, "ring_contacts": True,
               "ring_implant": "psdm", "strap_past_ring": False, "poly_cross": False,
               "in_labels": True, "second_top": False}
    options.update(changes)
    drawing = Drawing()
    top(drawing, options)
    drawing.layout.write(os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    gds_cases.main("guard_ring.py", CASES, write)
