# ------------------------------------------------------------------------------
# layout_cases.py : small SKY130 and SG13G2 cells for the own layout check
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import klayout.db as db

from howlsize.kits import load_kit

KIT = load_kit("sky130")
KITS = {name: load_kit(name) for name in ("sky130", "sg13g2")}
GRID = KIT["layout"]["grid_um"]
DUMMY = "dummy"

# drawn sizes in um
WIDTH      = 1.00
LENGTH     = 0.15
COLUMN     = 0.40
PITCH      = LENGTH + COLUMN
ENDCAP     = 0.13
IMPLANT    = 0.125
CUT        = 0.17
LI_PAD     = 0.33
STRAP      = 0.26
PAD_GAP    = 0.20
PAD        = 0.27
MARGIN     = 1.00
RING_TAP   = 0.41
RING_MET1  = 0.80
ROW_SPACE  = 3.00
STRAY_AWAY = 1.00
# depth below the poly end of the two gate-strap levels
STRAP_LEVELS = (0.30, 0.70)
# the stretch every ring corner leaves without a cut, and the length of a well pull-back
RING_CORNER = 0.30
PULLBACK    = 1.00


def nm(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name, kit=KIT):
        self.name = name
        self.kit = kit
        # SKY130's licon lands on li, joined to met1 by mcon; SG13G2's Cont lands on Metal1
        self.local = kit["layoutcheck"]["first_metal"] == "li"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*self.kit["layers"][layer]))

    def box(self, layer, x0, y0, x1, y1):
        self.shapes(layer).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y, pad=None):
        """A licon at (x, y) with, where the kit has li, its li pad and an mcon to met1 above it."""
        self.square("licon", x, y, CUT)
        if self.local:
            if pad:
                self.box("li", *pad)
            else:
                self.square("li", x, y, LI_PAD)
            self.square("mcon", x, y, CUT)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*self.kit["layers"]["label"][layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))

    def write(self, folder, record):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{self.name}.gds"
        self.layout.write(str(gds))
        path = folder / f"{self.name}.fingers.json"
        path.write_text(json.dumps(dict(record, cell=self.name, kit=self.kit["name"]), indent=1) + "\n")
        return gds, path


def loop(outer, inner):
    return db.Region(db.Box(*map(nm, outer))) - db.Region(db.Box(*map(nm, inner)))


def grown(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def row_fingers(owners, shifts=None):
    """Fingers at the regular pitch as (owner, left, length); shifts moves an owner's fingers by grid steps."""
    shifts = shifts or {}
    return [(owner, COLUMN + index * PITCH + shifts.get(owner, 0) * GRID, LENGTH) for index, owner in enumerate(owners)]


def row_extent(fingers, y):
    """The box of a row's diffusion, poly and gate pads."""
    _, left, length = fingers[-1]
    return (0.0, y - ENDCAP, left + length + COLUMN, y + WIDTH + PAD_GAP + PAD)


def draw_row(drawing, fingers, y, kind, ring_inner, gate_net=None):
    """One diffusion with its gates; dummies and the columns beside them are strapped to the ring's met1.

    ring_inner is the inner edge of the ring's tap, which the straps run to. gate_net, when given, takes
    the right end dummy's gate off the ring to a met1 pad of its own with that label.
    """
    x_end = row_extent(fingers, y)[2]
    drawing.box("diff", 0, y, x_end, y + WIDTH)
    drawing.box("nsdm" if kind == "nmos" else "psdm", -IMPLANT, y - IMPLANT, x_end + IMPLANT, y + WIDTH + IMPLANT)
    pad_y = y + WIDTH + PAD_GAP + PAD / 2

    # device gates: each device's fingers joined by a met1 strap below the row, at a level
    # of its own so that the two devices of a group stay apart
    devices = list(dict.fromkeys(owner for owner, _, _ in fingers if owner != DUMMY))
    for position, device in enumerate(devices):
        level = y - ENDCAP - STRAP_LEVELS[position % 2]
        xs = []
        for owner, left, length in fingers:
            if owner != device:
                continue
            x = left + length / 2
            xs.append(x)
            drawing.box("poly", left, level - PAD / 2, left + length, y)
            drawing.square("poly", x, level, PAD)
            drawing.contact(x, level)
        drawing.box("met1", min(xs) - STRAP / 2, level - STRAP / 2, max(xs) + STRAP / 2, level + STRAP / 2)

    # gates
    for index, (owner, left, length) in enumerate(fingers):
        drawing.box("poly", left, y - ENDCAP, left + length, y + WIDTH + ENDCAP)
        if owner != DUMMY:
            continue
        x = left + length / 2
        drawing.box("poly", left, y + WIDTH, left + length, pad_y)
        drawing.square("poly", x, pad_y, PAD)
        drawing.contact(x, pad_y)
        last = index == len(fingers) - 1
        if last and gate_net is not None:
            if gate_net:
                drawing.box("met1", x - STRAP / 2, pad_y - STRAP / 2, x + STRAP / 2, pad_y + 0.40)
                drawing.label("met1", gate_net, x, pad_y + 0.25)
        else:
            drawing.box("met1", x - STRAP / 2, pad_y - STRAP / 2, x + STRAP / 2, ring_inner[3])

    # diffusion columns beside a dummy
    edges = [0.0] + [value for _, left, length in fingers for value in (left, left + length)] + [x_end]
    for index in range(len(fingers) + 1):
        beside = fingers[max(index - 1, 0):index + 1]
        if not any(owner == DUMMY for owner, _, _ in beside):
            continue
        x = (edges[2 * index] + edges[2 * index + 1]) / 2
        drawing.contact(x, y + WIDTH / 2, pad=(x - LI_PAD / 2, y + 0.10, x + LI_PAD / 2, y + WIDTH - 0.10))
        drawing.box("met1", x - STRAP / 2, ring_inner[1], x + STRAP / 2, y + WIDTH / 2 + STRAP / 2)
    return x_end


def spread(first, last, pitch):
    """Centres in nm from first to last, both included, evenly at most one pitch apart."""
    count = max(1, -(-(last - first) // pitch))
    return [first + round((last - first) * index / count / nm(GRID)) * nm(GRID) for index in range(count + 1)]


def ring_cuts(drawing, inner, gaps=None, corner=None, spaces=None):
    """Each ring cut's centres round the ring's centre line, counterclockwise from its lower left corner.

    Every corner leaves RING_CORNER um without a cut, and the cuts of a side are spread evenly at
    most one pitch of the kit's drawing rules apart. gaps opens one stretch of that many um a third
    of the way along the bottom side, for the cuts it names, corner sets the lower left corner's
    stretch instead, and spaces, a list of (fraction, um), opens stretches at those places of the bottom.
    """
    x0, y0, x1, y1 = (nm(value) for value in grown(inner, RING_TAP / 2))
    sides = (((x0, y0), (1, 0), x1 - x0), ((x1, y0), (0, 1), y1 - y0),
             ((x1, y1), (-1, 0), x1 - x0), ((x0, y1), (0, -1), y1 - y0))
    found = {}
    for cut, _, _ in drawing.kit["layoutcheck"]["ring_cuts"]:
        rules = drawing.kit["rules"]
        pitch = nm(rules[f"{cut}_size"] + rules[f"{cut}_space"])
        size = nm(CUT)
        usual = (nm(RING_CORNER) + size) // 2
        # the lower left corner's two end cuts, on the grid where the stretch allows it
        reach = nm(RING_CORNER if (corner or {}).get(cut) is None else corner[cut]) + size
        after = reach // 2 // nm(GRID) * nm(GRID)
        before = reach - after
        opened = list(spaces or []) + ([] if (gaps or {}).get(cut) is None else [(1 / 3, gaps[cut])])
        points = []
        for index, ((sx, sy), (dx, dy), length) in enumerate(sides):
            first = after if index == 0 else usual
            last = length - (before if index == 3 else usual)
            centres, start = [], first
            for fraction, gap in (sorted(opened) if index == 0 else []):
                stop = start + round((length * fraction - start) / nm(GRID)) * nm(GRID)
                centres += spread(start, stop, pitch)
                start = stop + size + nm(gap)
            centres += spread(start, last, pitch)
            points += [(sx + dx * t, sy + dy * t) for t in centres]
        found[cut] = points
    return found


def draw_ring(drawing, inner, tap, net, gap_layer="tap", gap_steps=0, gaps=None, corner=None, spaces=None, label=None,
              well=None, pullbacks=(), notches=()):
    """A tap ring with its metal loops and the cuts between them; gap_steps opens gap_layer on the right.

    well is the NWell enclosure of an n ring's tap in um, the kit's drawing rule when None. Each
    pull-back (side, um, fraction) moves the NWell edge to that enclosure (negative inside the tap),
    and each notch is a box in um taken out of the NWell.
    """
    slot = db.Region()
    if gap_steps:
        middle = nm((inner[1] + inner[3]) / 2)
        slot = db.Region(db.Box(nm(inner[2] - 1.0), middle, nm(inner[2] + 2.0), middle + nm(gap_steps * GRID)))
    tap_outer = grown(inner, RING_TAP)
    centre = grown(inner, RING_TAP / 2)
    loops = {"tap": loop(tap_outer, inner), "met1": loop(grown(centre, RING_MET1 / 2), grown(centre, -RING_MET1 / 2))}
    if drawing.local:
        loops["li"] = loop(tap_outer, inner)
    for layer, region in loops.items():
        drawing.shapes(layer).insert(region - slot if layer == gap_layer else region)
    drawing.shapes("psdm" if tap == "p" else "nsdm").insert(loop(grown(tap_outer, IMPLANT), grown(inner, -IMPLANT)))
    if tap == "n":
        enclosure = drawing.kit["rules"]["nwell_enclosure"] if well is None else well
        nwell = db.Region(db.Box(*map(nm, grown(tap_outer, enclosure))))
        for side, pulled, fraction in pullbacks:
            nwell -= db.Region(db.Box(*map(nm, pullback_box(tap_outer, side, pulled, fraction))))
        for box in notches:
            nwell -= db.Region(db.Box(*map(nm, box)))
        drawing.shapes("nwell").insert(nwell)
    for cut, points in ring_cuts(drawing, inner, gaps, corner, spaces).items():
        for x, y in points:
            drawing.shapes(cut).insert(db.Box(x - nm(CUT / 2), y - nm(CUT / 2), x + nm(CUT / 2), y + nm(CUT / 2)))
    label = net if label is None else label
    if label:
        drawing.label("met1", label, centre[0], (centre[1] + centre[3]) / 2)


def pullback_box(tap_outer, side, enclosure, fraction):
    """The NWell a pull-back removes: from well beyond the tap to the given enclosure of its outer edge,
    over PULLBACK um centred at a fraction of the side, or over the whole side where fraction is None."""
    x0, y0, x1, y1 = tap_outer
    beyond = 2.0

    def stretch(low, high):
        if fraction is None:
            return low - beyond, high + beyond
        middle = low + fraction * (high - low)
        return middle - PULLBACK / 2, middle + PULLBACK / 2

    if side in ("left", "right"):
        low, high = stretch(y0, y1)
        return (x1 + enclosure, low, x1 + beyond, high) if side == "right" else (x0 - beyond, low, x0 - enclosure, high)
    low, high = stretch(x0, x1)
    return (low, y1 + enclosure, high, y1 + beyond) if side == "top" else (low, y0 - beyond, high, y0 - enclosure)


def ringed_row(drawing, fingers, y, kind, tap, net, **ring):
    """A row in its own ring; returns the ring's inner box and its outer top edge."""
    extent = row_extent(fingers, y)
    inner = (extent[0] - MARGIN, extent[1] - MARGIN, extent[2] + MARGIN, extent[3] + MARGIN)
    gate_net = ring.pop("gate_net", None)
    draw_row(drawing, fingers, y, kind, inner, gate_net=gate_net)
    draw_ring(drawing, inner, tap, net, **ring)
    return inner, inner[3] + RING_TAP


def record(rows, groups, rings):
    return {"rows": [{"name": name, "kind": kind, "rail": rail, "fingers": fingers}
                     for name, kind, rail, fingers in rows],
            "groups": [{"name": "/".join(devices), "row": row, "devices": list(devices)} for row, devices in groups],
            "rings": [{"name": tap, "tap": tap, "net": net, "rows": list(members)} for tap, net, members in rings],
            "dummy": DUMMY}


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------
def nmos_row(folder, name="nmos_row", *, kit="sky130", ring_gap_steps=0, gap_layer="tap", centroid_shift_steps=0,
             drop_end_dummy=False, right_end_owner=DUMMY, cut_gaps=None, corner_gaps=None, open_spaces=None,
             dummy_gate_net="vss", stray_gate=False, pmos_row=False, ring_label="vss", swap_wiring=False, well_um=None,
             pullbacks=(), notch_pmos=False, well_over_nmos=False):
    """Dummy, MN1, MN2, MN2, MN1, dummy in a p+ ring on vss, drawn on the named kit's layers.

    centroid_shift_steps moves both MN2 fingers right by grid steps. drop_end_dummy leaves the right
    dummy out of the GDS, and right_end_owner names that finger in the record (None leaves it out).
    dummy_gate_net other than vss puts the right dummy's gate on a labelled pad of that net, and an
    empty name leaves it floating. stray_gate adds one NMOS finger (MX) right of the ring. ring_label
    is the text on the ring's met1, none when empty. cut_gaps, corner_gaps and open_spaces open
    stretches of the p ring's cuts (see ring_cuts). pmos_row adds dummy, MP1, MP2, MP2, MP1, dummy in
    an n+ ring on vdd above, whose NWell encloses the tap by well_um and is pulled back by pullbacks
    (see draw_ring); notch_pmos takes the NWell away under the lower half of that row. swap_wiring
    wires the last MN1 finger to MN2's gate strap, while the record still names it MN1.
    well_over_nmos draws NWell over the upper half of the NMOS row.
    """
    drawing = Drawing(name, KITS[kit])
    owners = [DUMMY, "MN1", "MN2", "MN2", "MN2" if swap_wiring else "MN1"] + ([] if drop_end_dummy else [DUMMY])
    fingers = row_fingers(owners, {"MN2": centroid_shift_steps})
    if swap_wiring:
        # the wired finger stays at MN1's place
        fingers[4] = ("MN2", row_fingers(["MN1"] * 5)[4][1], LENGTH)
    inner, top = ringed_row(drawing, fingers, 0.0, "nmos", "p", "vss", gap_layer=gap_layer, gap_steps=ring_gap_steps,
                            gaps=cut_gaps, corner=corner_gaps, spaces=open_spaces, label=ring_label,
                            gate_net=None if dummy_gate_net == "vss" else dummy_gate_net)
    if well_over_nmos:
        drawing.box("nwell", -0.5, WIDTH / 2, row_extent(fingers, 0.0)[2] + 0.5, WIDTH + 0.5)

    listed = [DUMMY, "MN1", "MN2", "MN2", "MN1"] + ([] if right_end_owner is None else [right_end_owner])
    if stray_gate:
        left = inner[2] + RING_TAP + STRAY_AWAY
        drawing.box("diff", left, 0.0, left + 2 * COLUMN + LENGTH, WIDTH)
        drawing.box("poly", left + COLUMN, -ENDCAP, left + COLUMN + LENGTH, WIDTH + ENDCAP)
        listed.append("MX")
    rows = [("nmos", "nmos", "vss", listed)]
    groups = [("nmos", ("MN1", "MN2"))]
    rings = [("p", "vss", ["nmos"])]

    if pmos_row or well_um is not None or pullbacks or notch_pmos:
        y = top + ROW_SPACE + MARGIN + ENDCAP
        upper = row_fingers([DUMMY, "MP1", "MP2", "MP2", "MP1", DUMMY])
        notches = [(-0.5, y - ENDCAP - 0.5, row_extent(upper, y)[2] + 0.5, y + WIDTH / 2)] if notch_pmos else []
        ringed_row(drawing, upper, y, "pmos", "n", "vdd", well=well_um, pullbacks=pullbacks, notches=notches)
        rows.append(("pmos", "pmos", "vdd", [DUMMY, "MP1", "MP2", "MP2", "MP1", DUMMY]))
        groups.insert(0, ("pmos", ("MP1", "MP2")))
        rings.append(("n", "vdd", ["pmos"]))
    return drawing.write(folder, record(rows, groups, rings))


def two_groups(folder, name="two_groups", *, first_shift_steps=0, second_shift_steps=0, reverse_groups=False):
    """MN1/MN2 and MT/MD side by side in one row, sharing the dummy between them.

    Each shift moves the second device's two fingers (MN2, MD) right by grid steps.
    """
    drawing = Drawing(name)
    owners = [DUMMY, "MN1", "MN2", "MN2", "MN1", DUMMY, "MT", "MD", "MD", "MT", DUMMY]
    ringed_row(drawing, row_fingers(owners, {"MN2": first_shift_steps, "MD": second_shift_steps}), 0.0, "nmos",
               "p", "vss")
    groups = [("nmos", ("MN1", "MN2")), ("nmos", ("MT", "MD"))]
    if reverse_groups:
        groups.reverse()
    return drawing.write(folder, record([("nmos", "nmos", "vss", owners)], groups, [("p", "vss", ["nmos"])]))


FOUR_FINGERS = (("MN1", 0.95, 0.15), ("MN2", 1.50, 0.30), ("MN2", 2.20, 0.15), ("MN1", 2.75, 0.20))


def four_fingers(folder, name="four_fingers", *, fingers=FOUR_FINGERS):
    """Two fingers each of MN1 and MN2 at the given (owner, left edge, length) in um, between two dummies."""
    drawing = Drawing(name)
    first, last = fingers[0], fingers[-1]
    row = [(DUMMY, first[1] - PITCH, LENGTH), *fingers, (DUMMY, last[1] + last[2] + COLUMN, LENGTH)]
    ringed_row(drawing, row, 0.0, "nmos", "p", "vss")
    owners = [owner for owner, _, _ in row]
    return drawing.write(folder, record([("nmos", "nmos", "vss", owners)], [("nmos", ("MN1", "MN2"))],
                                        [("p", "vss", ["nmos"])]))


CASES = {
    "nmos_row":            (nmos_row, {}),
    "ring_gap":            (nmos_row, {"ring_gap_steps": 1}),
    "li_gap":              (nmos_row, {"ring_gap_steps": 1, "gap_layer": "li"}),
    "met1_gap":            (nmos_row, {"ring_gap_steps": 1, "gap_layer": "met1"}),
    "centroid_one_step":   (nmos_row, {"centroid_shift_steps": 1}),
    "centroid_two_steps":  (nmos_row, {"centroid_shift_steps": 2}),
    "end_dummy_dropped":   (nmos_row, {"drop_end_dummy": True}),
    "end_dummy_named":     (nmos_row, {"right_end_owner": "MN1"}),
    "end_dummy_absent":    (nmos_row, {"drop_end_dummy": True, "right_end_owner": None}),
    "dummy_gate_vbias":    (nmos_row, {"dummy_gate_net": "vbias"}),
    "swapped_wiring":      (nmos_row, {"swap_wiring": True}),
    "dummy_gate_floating": (nmos_row, {"dummy_gate_net": ""}),
    "licon_gap_over":      (nmos_row, {"cut_gaps": {"licon": 0.345}}),
    "licon_gap_under":     (nmos_row, {"cut_gaps": {"licon": 0.335}}),
    "mcon_gap_over":       (nmos_row, {"cut_gaps": {"mcon": 0.365}}),
    "mcon_gap_under":      (nmos_row, {"cut_gaps": {"mcon": 0.355}}),
    "licon_corner_over":   (nmos_row, {"corner_gaps": {"licon": 0.635}}),
    "licon_corner_under":  (nmos_row, {"corner_gaps": {"licon": 0.625}}),
    "mcon_corner_over":    (nmos_row, {"corner_gaps": {"mcon": 0.675}}),
    "mcon_corner_under":   (nmos_row, {"corner_gaps": {"mcon": 0.665}}),
    "stray_gate":          (nmos_row, {"stray_gate": True}),
    "ring_on_vdd":         (nmos_row, {"ring_label": "vdd"}),
    "ring_unlabelled":     (nmos_row, {"ring_label": ""}),
    "two_rings":           (nmos_row, {"pmos_row": True}),
    "well_pulled_back":    (nmos_row, {"pullbacks": [("right", -RING_TAP / 2, None)]}),
    "well_notched":        (nmos_row, {"notch_pmos": True}),
    "sg13g2_two_rings":    (nmos_row, {"kit": "sg13g2", "pmos_row": True}),
    "sg13g2_pulled_back":  (nmos_row, {"kit": "sg13g2", "pullbacks": [("right", -RING_TAP / 2, None)]}),
    "sg13g2_notched":      (nmos_row, {"kit": "sg13g2", "notch_pmos": True}),
    "two_groups":          (two_groups, {"first_shift_steps": 1, "second_shift_steps": 2}),
    "four_fingers":        (four_fingers, {}),
}


def write_all(folder):
    return {name: function(folder, name, **options) for name, (function, options) in CASES.items()}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/layout_cases.py OUT_FOLDER")
    for name, (gds, path) in write_all(sys.argv[1]).items():
        print(f"{gds}  {path.name}")
