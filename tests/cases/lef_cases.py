# ------------------------------------------------------------------------------
# lef_cases.py : small labelled blocks for the LEF writer
# ------------------------------------------------------------------------------

import klayout.db as db

from howlsize.kits import load_kit

KITS = {name: load_kit(name) for name in ("sky130", "sg13g2")}

# the block's outline in um
WIDTH  = 20.0
HEIGHT = 10.0


def nm(value):
    return int(round(value * 1000))


def metals(kit):
    """The first, second and third routing metals, the one under the top, and the top."""
    order = [kit["layoutcheck"]["first_metal"]] + [step[2] for step in kit["layoutcheck"]["stack"]]
    return {"low": order[0], "second": order[1], "third": order[2], "under": order[-2], "top": order[-1]}


class Block:
    """The regular block: supply bars along the bottom and top sides, en and ibias on the third metal
    at the left and right sides, the tanks on pads of the top metal over the metal under it, and an
    inner wire on the second metal labelled tail."""

    def __init__(self, kit_name="sky130", name="block"):
        self.kit = KITS[kit_name]
        self.metal = metals(self.kit)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.labels = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*self.kit["layers"][layer])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*self.kit["layers"]["label"][layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))

    def regular(self, skip=()):
        low, third, under, top = (self.metal[key] for key in ("low", "third", "under", "top"))
        self.box("boundary", 0, 0, WIDTH, HEIGHT)
        parts = {
            "vss":   (low, (0, 0, WIDTH, 1)),
            "vdd":   (low, (0, HEIGHT - 1, WIDTH, HEIGHT)),
            "en":    (third, (0, 4, 3, 4.5)),
            "ibias": (third, (WIDTH - 3, 4, WIDTH, 4.5)),
            "tankp": (top, (4, 3, 8, 7)),
            "tankn": (top, (12, 3, 16, 7)),
        }
        for net, (layer, box) in parts.items():
            self.box(layer, *box)
            if net.startswith("tank"):
                self.box(under, *box)
            if net not in skip:
                self.label(layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.box(self.metal["second"], 5, 2, 15, 2.5)
        self.label(self.metal["second"], "tail", 10, 2.25)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path
