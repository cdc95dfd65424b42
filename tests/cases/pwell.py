#!/usr/bin/env python3
import os

import klayout.db as db

import gds_cases

# SKY130 GDS LAYERS
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# Deep n-well 12 x 9 um with an n-well ring reaching 1.03 um inside it leaves a p-well of
# 9.94 x 6.94 um, so area 68.9836 um2 and edge 2 * (9.94 + 6.94) = 33.76 um.
DNWELL = (0.0, 0.0, 12.0, 9.0)
RING_INSIDE = 1.03
RING_OUTSIDE = 0.4
CUT = 0.17
IMPLANT = 0.125     # implant past tap

# A tooth of n-well 1 x 2 um into the p-well from the ring's upper side takes 2 um2 off and adds
# its two 2 um sides to the edge, so area 66.9836 um2 and edge 37.76 um.
TOOTH = (8.0, 9.0 - RING_INSIDE - 2.0, 9.0, 9.0 - RING_INSIDE)

# Each case differs from the intact layout in one way.
CASES = {
    "intact": {},
    "tie_out": {"tie": "out"},
    "tie_unlabelled": {"tie": None},
    "tie_in": {"tie": "in"},
    "no_dnwell": {"dnwell": False},
    "filled": {"filled": True},
    "open_ring": {"open_ring": True},
    "notched": {"tooth": True},
    "two_islands": {"islands": 2},
    "pwell_vss": {"pwell_label": "vss"},
    "no_ptap": {"ptap": False},
    "fine_grid": {"dbu": 0.0005},
    "two_tops": {"second_top": True},
}


class Drawing:
    def __init__(self, dbu):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.indexes = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.labels = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.indexes[layer]).insert(db.DBox(x1, y1, x2, y2))

    def region(self, cell, layer, region):
        cell.shapes(self.indexes[layer]).insert(region)

    def contact(self, cell, layer, x, y):
        half = CUT / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def tap(self, cell, implant, x1, y1, x2, y2):
        self.box(cell, "tap", x1, y1, x2, y2)
        self.box(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.labels[layer]).insert(db.DText(text, x, y))


def island(drawing, options):
    """Deep n-well, its n-well ring with an n+ tap, and a p+ tap in the p-well."""
    cell = drawing.layout.create_cell("island")
    box = drawing.box
    dbu = drawing.layout.dbu
    x1, y1, x2, y2 = DNWELL

    # WELLS
    if options["dnwell"]:
        box(cell, "dnwell", x1, y1, x2, y2)
    ring = db.Region(db.DBox(x1 - RING_OUTSIDE, y1 - RING_OUTSIDE, x2 + RING_OUTSIDE,
                             y2 + RING_OUTSIDE).to_itype(dbu))
    if not options["filled"]:
        ring -= db.Region(db.DBox(x1 + RING_INSIDE, y1 + RING_INSIDE, x2 - RING_INSIDE,
                                  y2 - RING_INSIDE).to_itype(dbu))
    if options["open_ring"]:
        ring -= db.Region(db.DBox(x2 - RING_INSIDE - 0.1, 4.0, x2 + RING_OUTSIDE + 0.1,
                                  5.0).to_itype(dbu))
    if options["tooth"]:
        ring += db.Region(db.DBox(*TOOTH).to_itype(dbu))
    drawing.region(cell, "nwell", ring.merged())

    # RING TIE
    # The tie leaves on met1 below the ring and carries its label there.
    drawing.tap(cell, "nsdm", 2.0, 0.0, 10.0, 0.5)
    drawing.contact(cell, "licon", 3.0, 0.25)
    box(cell, "li1", 2.8, 0.05, 3.2, 0.45)
    drawing.contact(cell, "mcon", 3.0, 0.25)
    box(cell, "met1", 2.85, -2.0, 3.15, 0.55)
    if options["tie"]:
        drawing.label(cell, "met1", options["tie"], 3.0, -1.8)

    # P-WELL TAP
    # li1 from the tap climbs over the ring to a met2 pad whose label is placed in the top cell.
    if options["ptap"]:
        drawing.tap(cell, "psdm", 5.0, 4.0, 7.0, 5.0)
    drawing.contact(cell, "licon", 6.0, 4.5)
    box(cell, "li1", 5.85, 4.3, 6.15, 11.0)
    drawing.contact(cell, "mcon", 6.0, 10.8)
    box(cell, "met1", 5.8, 10.5, 6.2, 11.1)
    drawing.contact(cell, "via1", 6.0, 10.8)
    box(cell, "met2", 5.7, 10.5, 6.3, 11.5)
    return cell


def top(drawing, options):
    cell = drawing.layout.create_cell("pwell_case")
    box = drawing.box
    block = island(drawing, options)
    for index in range(options["islands"]):
        offset = 20.0 * index
        cell.insert(db.DCellInstArray(block.cell_index(), db.DTrans(offset, 0.0)))
        drawing.label(cell, "met2", options["pwell_label"], offset + 6.0, 11.2)

    # Substrate tap on vss, outside the deep n-well
    drawing.tap(cell, "psdm", 14.0, 0.0, 15.0, 1.0)
    drawing.contact(cell, "licon", 14.5, 0.5)
    box(cell, "li1", 14.3, 0.3, 14.7, 2.0)
    drawing.label(cell, "li1", "vss", 14.5, 1.8)

    if options["second_top"]:
        drawing.layout.create_cell("stray")
    return cell


def write(folder, name, changes):
    options = {"dnwell": True, "filled": False, "open_ring": False, "tooth": False, "tie": "vdd",
               "ptap": True, "pwell_label": "in", "islands": 1, "dbu": 0.001,
               "second_top": False}
    options.update(changes)
    drawing = Drawing(options["dbu"])
    top(drawing, options)
    drawing.layout.write(os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    gds_cases.main("pwell.py", CASES, write)
