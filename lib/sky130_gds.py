# SKY130 GDS LAYERS
DRAWN = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELLED = ["li1", "met1", "met2", "met3", "met4", "met5"]
LABEL_DATATYPES = [5, 16]


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")
