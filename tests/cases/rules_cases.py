# ------------------------------------------------------------------------------
# rules_cases.py : planted SG13G2 cells for the own rules
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from howlsize.kits import load_kit

KIT = load_kit("sg13g2")
GRID_NM = round(KIT["layout"]["grid_um"] * 1000)

# the substrate tie of every LU.b case, and the pSD round it
TIE      = (-1.0, 0.0, 0.0, 1.0)
TIE_PSD  = 0.1


def nm(value):
    steps = round(value * 1000)
    if steps % GRID_NM:
        raise ValueError(f"{value} um is off the {GRID_NM} nm grid")
    return steps


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*KIT["layers"][layer])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def tie(self, x0, y0, x1, y1):
        self.box("diff", x0, y0, x1, y1)
        self.box("psdm", x0 - TIE_PSD, y0 - TIE_PSD, x1 + TIE_PSD, y1 + TIE_PSD)

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def n_plus_beside(name, near, far):
    """A 1 um high N+ bar from near to far um right of the tie's edge."""
    drawing = Drawing(name)
    drawing.tie(*TIE)
    drawing.box("diff", near, 0.0, far, 1.0)
    return drawing


def n_plus_off_corner(name="lub_corner"):
    """A tie box of 1 x 3 um at the origin and N+ from (5, 7) to (17, 12): the far corner is the
    farthest point, sqrt(16^2 + 9^2) um from the tie's corner at (1, 3)."""
    drawing = Drawing(name)
    drawing.tie(0.0, 0.0, 1.0, 3.0)
    drawing.box("diff", 5.0, 7.0, 17.0, 12.0)
    return drawing


def n_plus_off_corner_island(name="lub_off_corner"):
    """A 0.5 um N+ island off the tie's corner at (0, 1), towards 22.5 degrees, its nearest
    corner 20.8 um away and its far corner sqrt(19.72^2 + 8.46^2) um. The kit's deck grows
    the tie in octagon steps, which reach 21.6 um in that direction."""
    drawing = Drawing(name)
    drawing.tie(*TIE)
    drawing.box("diff", 19.22, 8.96, 19.72, 9.46)
    return drawing


def two_far_bars(name, far_first, mirrored):
    """Two N+ bars beyond reach on either side of one tie, 21.5 and 24 um out at their far ends."""
    drawing = Drawing(name)
    drawing.tie(-0.5, 0.0, 0.5, 1.0)
    sign = -1 if mirrored else 1
    bars = [(sign * 20.5, sign * 24.5), (-sign * 19.0, -sign * 22.0)]
    for near, far in (bars if far_first else bars[::-1]):
        drawing.box("diff", min(near, far), 0.0, max(near, far), 1.0)
    return drawing


# ------------------------------------------------------------------------------
# wide-metal spaces
# ------------------------------------------------------------------------------
def beside(name, metal, width, length, gap, neighbour_width, run):
    """A line of the given width and length, and a thinner neighbour above it over a run, gap um away."""
    drawing = Drawing(name)
    drawing.box(metal, 0.0, 0.0, length, width)
    start = round((length - run) / 2 / 0.005) * 0.005
    drawing.box(metal, start, width + gap, start + run, width + gap + neighbour_width)
    return drawing


def wide_tracks(name="m2e_tracks", gap=0.22):
    """Two 2 um Metal2 tracks side by side over 21.6 um, as the tank tracks run."""
    drawing = Drawing(name)
    drawing.box("met2", 0.0, 0.0, 21.6, 2.0)
    drawing.box("met2", 0.0, 2.0 + gap, 21.6, 4.0 + gap)
    return drawing


def two_near_neighbours(name, near_first, mirrored):
    """A 0.4 um Metal2 line with neighbours 0.22 and 0.23 um away on either side, each over 1.1 um."""
    drawing = Drawing(name)
    drawing.box("met2", 0.0, 0.0, 6.0, 0.4)
    near, far = (0.62, 0.82), (-0.43, -0.23)
    if mirrored:
        near, far = (-0.42, -0.22), (0.63, 0.83)
    for y0, y1 in ((near, far) if near_first else (far, near)):
        drawing.box("met2", 2.0, y0, 3.1, y1)
    return drawing


# ------------------------------------------------------------------------------
# the planted cases
# ------------------------------------------------------------------------------
# name, rule, whether the own check passes it, its figure in um (None where nothing is judged)
CASES = [
    ("lub_19p9",       "LU.b",   True,  19.9),
    ("lub_20p1",       "LU.b",   False, 20.1),
    ("lub_bar",        "LU.b",   False, 25.0),
    ("lub_island",     "LU.b",   False, 21.5),
    ("lub_corner",     "LU.b",   True,  (16.0 ** 2 + 9.0 ** 2) ** 0.5),
    ("lub_off_corner", "LU.b",   False, (19.72 ** 2 + 8.46 ** 2) ** 0.5),
    ("m1e_0p21",       "M1.e",   False, 0.21),
    ("m1e_0p22",       "M1.e",   True,  0.22),
    ("m2e_0p23",       "M2.e",   False, 0.23),
    ("m2e_0p24",       "M2.e",   True,  0.24),
    ("m2e_run_0p9",    "M2.e",   True,  None),
    ("m2e_tracks",     "M2.e",   False, 0.22),
    ("m3f_0p59",       "M3.f",   False, 0.59),
    ("m3f_0p60",       "M3.f",   True,  0.60),
    ("tm2br_4p9",      "TM2.bR", False, 4.9),
    ("tm2br_5p0",      "TM2.bR", True,  5.0),
]

DRAWN = {
    "lub_19p9":       lambda: n_plus_beside("lub_19p9", 18.9, 19.9),
    "lub_20p1":       lambda: n_plus_beside("lub_20p1", 19.1, 20.1),
    "lub_bar":        lambda: n_plus_beside("lub_bar", 5.0, 25.0),
    "lub_island":     lambda: n_plus_beside("lub_island", 20.5, 21.5),
    "lub_corner":     n_plus_off_corner,
    "lub_off_corner": n_plus_off_corner_island,
    "m1e_0p21":       lambda: beside("m1e_0p21", "met1", 0.35, 3.0, 0.21, 0.16, 1.1),
    "m1e_0p22":       lambda: beside("m1e_0p22", "met1", 0.35, 3.0, 0.22, 0.16, 1.1),
    "m2e_0p23":       lambda: beside("m2e_0p23", "met2", 0.40, 3.0, 0.23, 0.20, 1.1),
    "m2e_0p24":       lambda: beside("m2e_0p24", "met2", 0.40, 3.0, 0.24, 0.20, 1.1),
    "m2e_run_0p9":    lambda: beside("m2e_run_0p9", "met2", 0.40, 3.0, 0.23, 0.20, 0.9),
    "m2e_tracks":     wide_tracks,
    "m3f_0p59":       lambda: beside("m3f_0p59", "met3", 10.5, 10.5, 0.59, 0.30, 10.5),
    "m3f_0p60":       lambda: beside("m3f_0p60", "met3", 10.5, 10.5, 0.60, 0.30, 10.5),
    "tm2br_4p9":      lambda: beside("tm2br_4p9", "topmetal2", 5.5, 51.0, 4.9, 2.0, 51.0),
    "tm2br_5p0":      lambda: beside("tm2br_5p0", "topmetal2", 5.5, 51.0, 5.0, 2.0, 51.0),
}


def write_case(name, folder):
    return DRAWN[name]().write(folder)


def write_all(folder):
    return [write_case(name, folder) for name, *_ in CASES]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py FOLDER")
    for path in write_all(sys.argv[1]):
        print(path)
