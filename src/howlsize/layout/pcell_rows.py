# ------------------------------------------------------------------------------
# pcell_rows.py : SG13G2 MOS islands from the kit's PCells
# ------------------------------------------------------------------------------

import importlib
import os
import sys

import klayout.db as db

from howlsize.layout.geometry import LayoutError, nm
from howlsize.layout.island import IslandPlan

# The PCells draw a finger under 0.3 um that is no multiple of 10 nm without
# contacts, and KLayout goes on, so widths off this grid are refused first.
FINGER_GRID_NM = 10


# ------------------------------------------------------------------------------
# derived sizes
# ------------------------------------------------------------------------------
def end_column(rules):
    """Activ from an island's edge to its first gate, as the PCell draws it."""
    return rules["licon_diff_enclosure"] + rules["licon_size"] + rules["licon_gate_space"]


def inner_column(rules):
    return rules["licon_size"] + 2 * rules["licon_gate_space"]


def finger_pitch(rules, length):
    return length + inner_column(rules)


def strip_width(rules):
    return max(rules["licon_size"] + 2 * rules["met1_licon_enclosure"],
               rules["via1_size"] + 2 * rules["via1_enclosure"])


def pad_width(rules):
    return max(strip_width(rules), rules["licon_size"] + 2 * rules["met1_licon_end"])


def gate_cut_height(rules):
    return rules["gate_cut_rows"] * (rules["licon_size"] + rules["licon_space"]) - rules["licon_space"]


def contact_gap(rules):
    """Activ to the first gate Cont; the pad must clear the end of the strip above it."""
    return max(rules["poly_licon_diff_space"],
               rules["met1_space"] + rules["met1_licon_enclosure"],
               rules["poly_diff_space"] + rules["licon_poly_enclosure"])


def gate_reach(rules):
    """How far the gate straps and their pads reach out of the Activ."""
    return contact_gap(rules) + gate_cut_height(rules) + max(rules["licon_poly_enclosure"], rules["met1_licon_enclosure"])


def stack_width(rules):
    """Width of the met2 and met3 strip that carries a boxed-in drain."""
    return max(strip_width(rules), rules["via2_size"] + 2 * rules["via2_end"])


# ------------------------------------------------------------------------------
# kit PCells
# ------------------------------------------------------------------------------
def pcell_table(kit):
    table = kit.get("pcells")
    needed = ("library", "module", "path", "nmos", "pmos", "mim")
    if not isinstance(table, dict) or any(key not in table for key in needed):
        raise LayoutError(f"kit {kit.get('name')} has no [pcells] table with {', '.join(needed)}")
    return table


def pcell_library(kit):
    """The kit's PCell library, registered from the PDK on first use."""
    table = pcell_table(kit)
    library = db.Library.library_by_name(table["library"])
    if library is not None:
        return library
    for entry in table["path"]:
        path = os.path.expandvars(entry)
        if "$" in path:
            raise LayoutError(f"PDK_ROOT is not set, so the PCell folder {entry} can't be found")
        if not os.path.isdir(path):
            raise LayoutError(f"the PCell folder {path} is missing")
        if path not in sys.path:
            sys.path.append(path)
    # The library writes <module>_pre.py into the temporary folder, so parallel runs need their own TMPDIR.
    importlib.import_module(table["module"])
    library = db.Library.library_by_name(table["library"])
    if library is None:
        raise LayoutError(f"{table['module']} did not register the library {table['library']}")
    return library


def micrometres(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def check_finger(sheet, width, length, name):
    width_nm, length_nm = nm(width), nm(length)
    if abs(width_nm - width * 1000) > 1e-6 or width_nm % FINGER_GRID_NM:
        raise LayoutError(f"{name}: finger width {width:g} um is off the {FINGER_GRID_NM} nm grid "
                          f"(the kit's PCell leaves such a finger under 0.3 um without contacts)")
    if abs(length_nm - length * 1000) > 1e-6 or length_nm % sheet.grid:
        raise LayoutError(f"{name}: length {length:g} um is off the {sheet.grid} nm grid")
    return width_nm, length_nm


def transistor(sheet, kind, width, length, fingers, name=""):
    """The kit's PCell variant of fingers fingers of width x length, held in the sheet's layout."""
    name = name or kind
    width_nm, length_nm = check_finger(sheet, width, length, name)
    rules = sheet.rules
    if width < rules["diff_width"] - 1e-9:
        raise LayoutError(f"{name}: finger width {width:g} um is under the least Activ width {rules['diff_width']:g} um")
    if length < sheet.kit["layout"]["min_l_um"] - 1e-9:
        raise LayoutError(f"{name}: length {length:g} um is under {sheet.kit['layout']['min_l_um']:g} um")
    table = pcell_table(sheet.kit)
    library = pcell_library(sheet.kit)
    params = {"w": micrometres(fingers * width_nm), "l": micrometres(length_nm), "ng": str(fingers)}
    cell = sheet.layout.create_cell(table[kind], library.name(), params)
    if cell is None:
        raise LayoutError(f"{name}: {library.name()} has no PCell {table[kind]}")

    # the PCell must draw the Activ the island was planned with
    drawn = cell.bbox_per_layer(sheet.index("diff"))
    span = 2 * end_column(rules) + fingers * length + (fingers - 1) * inner_column(rules)
    if (drawn.left, drawn.bottom, drawn.right, drawn.top) != (0, 0, nm(span), width_nm):
        raise LayoutError(f"{name}: {table[kind]} {params} drew Activ {drawn}, not 0 x 0 to {span:g} x {width:g} um")
    return cell


# ------------------------------------------------------------------------------
# MOS island
# ------------------------------------------------------------------------------
class Island(IslandPlan):
    """An island drawn as one PCell (the plan in island.py)."""

    def span(self, sheet):
        rules = sheet.rules
        count = len(self.fingers())
        return 2 * end_column(rules) + count * self.length + (count - 1) * inner_column(rules)

    def draw(self, sheet, x, y):
        """Draws the island with its Activ's lower left corner at (x, y); returns its terminals.

        A terminal is (net, x0, x1, start, direction, layer), its metal ending at start.
        """
        rules = sheet.rules
        width, length = self.width, self.length
        flip = self.gate_dir == "up"
        if nm(x) % sheet.grid or nm(y) % sheet.grid:
            raise LayoutError(f"{self.label}: origin ({x:g}, {y:g}) is off the {sheet.grid} nm grid")

        def put(name, x0, y0, x1, y1):
            if flip:
                y0, y1 = width - y1, width - y0
            return sheet.box(name, sheet.snap(x + x0), sheet.snap(y + y0), sheet.snap(x + x1), sheet.snap(y + y1))

        # transistors
        cell = transistor(sheet, self.kind, width, length, len(self.fingers()), self.label)
        sheet.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
        pitch = finger_pitch(rules, length)
        middles = [end_column(rules) - rules["licon_gate_space"] - rules["licon_size"] / 2 + index * pitch
                   for index in range(len(self.sds))]
        lefts = [end_column(rules) + index * pitch for index in range(len(self.fingers()))]

        # source and drain strips, boxed drains lifted to met3
        strip, boxed = strip_width(rules), self.boxed()
        columns = []
        for position, (net, direction) in enumerate(zip(self.sds, self.sd_dirs)):
            middle = middles[position]
            box = put("met1", middle - strip / 2, 0, middle + strip / 2, width)
            if position in boxed:
                columns.append(self.lift(sheet, put, net, middle, 0, width, direction))
            else:
                columns.append((net, box[0], box[2], box[3] if direction == "up" else box[1], direction, "met1"))

        # gate straps and pads, near end toward gate_dir and far end beyond
        gates, bars, finger = [], {"near": [], "far": []}, 0
        for net, count in self.gates:
            sides = ["near"] + (["far"] if count == 2 and self.ends == 2 else [])
            for side in sides:
                direction = self.gate_dir if side == "near" else self.far_side()
                centre = self.pad_centre(sheet, middles, lefts, finger, count, net, direction)
                terminal, bar = self.gate_contact(sheet, put, net, centre, lefts, finger, count, side, direction)
                gates.append(terminal)
                bars[side].append((bar, set(range(finger, finger + count))))
            finger += count
        self.check_poly(sheet, x, bars, lefts)

        terminals = self.merge(sheet, y, columns + gates)
        self.drawn = (x, y, x + self.span(sheet), y + width)
        return terminals

    def pad_centre(self, sheet, middles, lefts, finger, count, net, direction):
        """Centre of a gate pad, moved off any strip of another net that leaves the same way."""
        rules = sheet.rules
        length = self.length
        if count == 2 and finger + 1 not in self.boxed() and self.sd_dirs[finger + 1] == direction:
            raise LayoutError(f"{self.label}: {self.sds[finger + 1]} between a gate pair can't leave {direction} past its strap")
        centre = (lefts[finger] + lefts[finger + count - 1] + length) / 2
        clearance = strip_width(rules) / 2 + rules["met1_space"] + pad_width(rules) / 2
        low, high = -float("inf"), float("inf")
        left, right = finger, finger + count
        if self.sd_dirs[left] == direction and self.sds[left] != net:
            low = middles[left] + clearance
        if self.sd_dirs[right] == direction and self.sds[right] != net:
            high = middles[right] - clearance
        if low > high + 1e-9:
            raise LayoutError(f"{self.label}: no room for the {net} gate pad between {self.sds[left]} and {self.sds[right]}, "
                              f"which both leave {direction}")
        centre = min(max(centre, low), high)
        if count == 2 and (centre < lefts[finger] or centre > lefts[finger + 1] + length):
            raise LayoutError(f"{self.label}: the {net} gate pad is pushed off its strap")
        return sheet.snap(centre)

    def gate_contact(self, sheet, put, net, centre, lefts, finger, count, side, direction):
        """GatPoly strap or pad beyond the Activ, Cont rows on it and a Metal1 pad; returns the terminal and the strap."""
        rules = sheet.rules
        licon, enclosure = rules["licon_size"], rules["licon_poly_enclosure"]
        gap, height = contact_gap(rules), gate_cut_height(rules)
        if side == "near":
            low, high = -gap - height, -gap
        else:
            low, high = self.width + gap, self.width + gap + height
        if gap - enclosure > rules["poly_endcap"] + 1e-9:
            raise LayoutError(f"{self.label}: the gate strap would miss the PCell's finger ends")
        pad = pad_width(rules)
        if pad * (height + 2 * rules["met1_licon_enclosure"]) < rules["met1_area"] - 1e-9:
            raise LayoutError(f"{self.label}: a gate pad over {rules['gate_cut_rows']} Cont rows is under the least Metal1 area")

        first, last = lefts[finger], lefts[finger + count - 1] + self.length
        half = licon / 2 + enclosure
        x0, x1 = min(first, centre - half), max(last, centre + half)
        bar = put("poly", x0, low - enclosure, x1, high + enclosure)
        for row in range(rules["gate_cut_rows"]):
            bottom = low + row * (licon + rules["licon_space"])
            put("licon", centre - licon / 2, bottom, centre + licon / 2, bottom + licon)
        box = put("met1", centre - pad / 2, low - rules["met1_licon_enclosure"], centre + pad / 2,
                  high + rules["met1_licon_enclosure"])
        return (net, box[0], box[2], box[3] if direction == "up" else box[1], direction, "met1"), bar

    def check_poly(self, sheet, x, bars, lefts):
        """Straps keep the GatPoly space to one another and to fingers they do not join."""
        space = sheet.rules["poly_space"]
        for side, found in bars.items():
            for bar, members in found:
                x0, x1 = bar[0] - x, bar[2] - x
                others = [(left, left + self.length) for index, left in enumerate(lefts) if index not in members]
                others += [(other[0] - x, other[2] - x) for other, _ in found if other is not bar]
                for low, high in others:
                    if low < x1 + space - 1e-9 and high > x0 - space + 1e-9:
                        raise LayoutError(f"{self.label}: a {side} gate strap comes closer than {space:g} um to other GatPoly")

    def merge(self, sheet, y, terminals):
        """Joins neighbours of one net that leave the same way closer than the Metal1 space; checks the rest."""
        rules = sheet.rules
        joined = []
        for direction in ("up", "down"):
            found = sorted((terminal for terminal in terminals if terminal[4] == direction and terminal[5] == "met1"),
                           key=lambda terminal: terminal[1])
            groups = []
            for terminal in found:
                if groups and terminal[1] - groups[-1][-1][2] < rules["met1_space"] - 1e-9:
                    if terminal[0] != groups[-1][-1][0]:
                        raise LayoutError(f"{self.label}: {groups[-1][-1][0]} and {terminal[0]} leave {direction} "
                                          f"closer than {rules['met1_space']:g} um")
                    groups[-1].append(terminal)
                else:
                    groups.append([terminal])
            edge = y + self.width if direction == "up" else y
            for group in groups:
                if len(group) == 1:
                    joined.append(group[0])
                    continue
                x0, x1 = min(terminal[1] for terminal in group), max(terminal[2] for terminal in group)
                if direction == "up":
                    start = max(terminal[3] for terminal in group)
                    sheet.box("met1", x0, edge, x1, start)
                else:
                    start = min(terminal[3] for terminal in group)
                    sheet.box("met1", x0, start, x1, edge)
                joined.append((group[0][0], x0, x1, start, direction, "met1"))

            # a joined plate is wide metal, which keeps the wider space
            ordered = sorted((terminal for terminal in joined if terminal[4] == direction), key=lambda terminal: terminal[1])
            for one, other in zip(ordered, ordered[1:]):
                wide = any(terminal not in found for terminal in (one, other))
                least = rules["met1_space_wide"] if wide else rules["met1_space"]
                if other[1] - one[2] < least - 1e-9:
                    raise LayoutError(f"{self.label}: {one[0]} and {other[0]} leave {direction} closer than {least:g} um")
        return joined + [terminal for terminal in terminals if terminal[5] != "met1"]

    def lift(self, sheet, put, net, middle, low, high, direction):
        """Boxed-in drain: via1 and via2 along the column into a met3 strip that leaves toward direction."""
        rules = sheet.rules
        half, strip = stack_width(rules) / 2, strip_width(rules)
        lower = put("met2", middle - half, low, middle + half, high)
        column = (lower[0] + half - strip / 2, lower[1], lower[2] - half + strip / 2, lower[3])
        sheet.cuts("via1", column, rules["via1_size"], rules["via1_space"], rules["via1_enclosure"], rules["via1_end"])
        sheet.cuts("via2", lower, rules["via2_size"], rules["via2_space"], rules["via2_end"])
        box = put("met3", middle - half, low, middle + half, high)
        return (net, box[0], box[2], box[3] if direction == "up" else box[1], direction, "met3")
