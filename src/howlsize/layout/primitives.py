# ------------------------------------------------------------------------------
# primitives.py : own SKY130 MOS, tap ring and MIM
# ------------------------------------------------------------------------------

import math

from howlsize.layout.geometry import LayoutError, grow
from howlsize.layout.island import IslandPlan
from howlsize.layout.vias import router_fences, via, via_stack  # noqa: F401 (parts of the kit's drawing)



# ------------------------------------------------------------------------------
# derived sizes
# ------------------------------------------------------------------------------
def strip_width(rules):
    return max(rules["mcon_size"] + 2 * rules["met1_mcon_enclosure"],
               rules["via1_size"] + 2 * rules["via1_enclosure"])


def column_width(sheet, least):
    """Smallest diffusion column of at least least um that centres a licon on the grid."""
    step = 2 * sheet.grid * 1e-3
    licon = sheet.rules["licon_size"]
    return round(licon + step * math.ceil((least - licon) / step - 1e-9), 6)


def column_widths(sheet, length):
    rules = sheet.rules
    licon = rules["licon_size"]
    inner = column_width(sheet, max(licon + 2 * rules["licon_gate_space"],
                                    strip_width(rules) + rules["met1_space"] - length))
    end = column_width(sheet, licon + rules["licon_gate_space"] + rules["licon_diff_enclosure"])
    wide = column_width(sheet, 2 * (strip_width(rules) + rules["met1_space"]) - length)
    return inner, end, max(wide, inner, end)


def contact_gap(rules):
    """Diffusion to poly licon; the implant round the diffusion must clear the licon too."""
    return max(rules["poly_licon_diff_space"], rules["implant_enclosure"] + rules["licon_psdm_space"])


def gate_cut_pitch(rules):
    return rules["licon_size"] + max(rules["licon_space"], rules["mcon_space"])


def gate_cut_height(rules):
    """Height of the stacked licon and mcon rows on one gate bar."""
    return rules["gate_cut_rows"] * gate_cut_pitch(rules) - max(rules["licon_space"], rules["mcon_space"])


def gate_reach(rules):
    """How far the gate contacts and their NPC reach out of the diffusion."""
    return contact_gap(rules) + gate_cut_height(rules) + rules["npc_enclosure"]


def stack_width(rules):
    """Width of the met2 and met3 strip that carries a boxed-in drain."""
    return max(strip_width(rules), rules["via2_size"] + 2 * rules["via2_end"])


def sd_margin(rules):
    return max(rules["licon_diff_enclosure"], rules["li_end"])


# ------------------------------------------------------------------------------
# MOS island
# ------------------------------------------------------------------------------
class Island(IslandPlan):
    """An island drawn by the tool's own primitives (the plan in island.py)."""

    def columns(self, sheet):
        inner, end, wide = column_widths(sheet, self.length)
        single = set()
        index = 0
        for _, count in self.gates:
            if count == 1:
                single.add(index)
            index += count
        widths = []
        for position, direction in enumerate(self.sd_dirs):
            width = end if position in (0, len(self.sds) - 1) else inner
            beside_single = (position - 1) in single or position in single
            if beside_single and direction == self.gate_dir:
                width = max(width, wide)
            widths.append(width)
        return widths

    def span(self, sheet):
        return sum(self.columns(sheet)) + self.length * len(self.fingers())

    def draw(self, sheet, x, y):
        """Draws the island with its diffusion's lower left corner at (x, y); returns its terminals.

        A terminal is (net, x0, x1, start, direction, layer), its metal ending at start.
        """
        rules = sheet.rules
        width, length = self.width, self.length
        flip = self.gate_dir == "up"
        toward = self.gate_dir

        def put(name, x0, y0, x1, y1):
            if flip:
                y0, y1 = width - y1, width - y0
            return sheet.box(name, x + x0, y + y0, x + x1, y + y1)

        licon, strip = rules["licon_size"], strip_width(rules)
        margin = sd_margin(rules)
        widths = self.columns(sheet)
        boxed = self.boxed()
        terminals = []

        # diffusion columns
        left, gate_lefts = 0.0, []
        for position, (net, direction) in enumerate(zip(self.sds, self.sd_dirs)):
            middle = left + widths[position] / 2
            column = put("li", middle - licon / 2, margin - rules["li_end"], middle + licon / 2, width - margin + rules["li_end"])
            sheet.cuts("licon", column, licon, rules["licon_space"], 0, rules["li_end"])
            sheet.cuts("mcon", column, rules["mcon_size"], rules["mcon_space"], 0, rules["li_end"])
            low, high = margin - rules["met1_mcon_end"], width - margin + rules["met1_mcon_end"]
            box = put("met1", middle - strip / 2, low, middle + strip / 2, high)
            if position in boxed:
                terminals.append(self.lift(sheet, put, net, middle, low, high, direction))
            else:
                start = box[3] if direction == "up" else box[1]
                terminals.append((net, box[0], box[2], start, direction, "met1"))
            left += widths[position]
            if position < len(self.sds) - 1:
                gate_lefts.append(left)
                left += length
        total = left
        put("diff", 0, 0, total, width)
        put("psdm" if self.kind == "pmos" else "nsdm", *grow((0, 0, total, width), rules["implant_enclosure"]))

        # gate bars and contacts, near end below the diffusion and far end above
        near = (-contact_gap(rules) - gate_cut_height(rules), -contact_gap(rules))
        far = (width + contact_gap(rules), width + contact_gap(rules) + gate_cut_height(rules))
        pad = max(length, licon + 2 * rules["licon_poly_enclosure"])
        bottom_poly = near[0] - rules["licon_poly_end"]
        enclosure = rules["licon_poly_enclosure"]
        centres = {"near": [], "far": []}
        finger = 0
        for net, count in self.gates:
            first, last = gate_lefts[finger], gate_lefts[finger + count - 1] + length
            both = count == 2 and self.ends == 2
            top = far[1] + enclosure if both else width + rules["poly_endcap"]
            for index in range(finger, finger + count):
                put("poly", gate_lefts[index], bottom_poly if count == 1 else near[0] - enclosure, gate_lefts[index] + length, top)
            centre = (first + last) / 2
            if count == 1:
                put("poly", centre - pad / 2, bottom_poly, centre + pad / 2, near[1] + rules["licon_poly_end"])
            else:
                put("poly", first, near[0] - enclosure, last, near[1] + enclosure)
            terminals.append(self.gate_contact(sheet, put, net, centre, near, toward))
            centres["near"].append(centre)
            if both:
                put("poly", first, far[0] - enclosure, last, far[1] + enclosure)
                terminals.append(self.gate_contact(sheet, put, net, centre, far, self.far_side()))
                centres["far"].append(centre)
            finger += count
        reach = rules["npc_enclosure"] + licon / 2
        for side, (low, high) in (("near", near), ("far", far)):
            if centres[side]:
                put("npc", min(centres[side]) - reach, low - rules["npc_enclosure"],
                    max(centres[side]) + reach, high + rules["npc_enclosure"])
        self.drawn = (x, y, x + total, y + width)
        return terminals

    def gate_contact(self, sheet, put, net, centre, rows, direction):
        """Licon and mcon rows on a gate bar under a met1 pad."""
        rules = sheet.rules
        licon, strip = rules["licon_size"], strip_width(rules)
        low, high = rows
        li_side = max(rules["li_end"], sheet.snap((rules["li_area"] / (high - low) - licon) / 2 + sheet.grid * 1e-3))
        for row in range(rules["gate_cut_rows"]):
            bottom = low + row * gate_cut_pitch(rules)
            put("licon", centre - licon / 2, bottom, centre + licon / 2, bottom + licon)
            put("mcon", centre - licon / 2, bottom, centre + licon / 2, bottom + licon)
        put("li", centre - licon / 2 - li_side, low, centre + licon / 2 + li_side, high)
        box = put("met1", centre - strip / 2, low - rules["met1_mcon_end"], centre + strip / 2, high + rules["met1_mcon_end"])
        return (net, box[0], box[2], box[3] if direction == "up" else box[1], direction, "met1")

    def lift(self, sheet, put, net, middle, low, high, direction):
        """Boxed-in drain: via1 and via2 along the column into a met3 strip that leaves toward direction."""
        rules = sheet.rules
        half = stack_width(rules) / 2
        lower = put("met2", middle - half, low, middle + half, high)
        sheet.cuts("via1", grow(lower, -(half - strip_width(rules) / 2), 0), rules["via1_size"], rules["via1_space"],
                   rules["via1_enclosure"], rules["via1_end"])
        sheet.cuts("via2", lower, rules["via2_size"], rules["via2_space"], rules["via2_end"])
        box = put("met3", middle - half, low, middle + half, high)
        return (net, box[0], box[2], box[3] if direction == "up" else box[1], direction, "met3")


# ------------------------------------------------------------------------------
# tap ring
# ------------------------------------------------------------------------------
def ring(sheet, kind, outer):
    """Closed tap ring with outer edge outer; kind "p" to the substrate, "n" in its own nwell."""
    rules = sheet.rules
    tap, metal = rules["ring_tap_width"], rules["ring_met1_width"]
    x0, y0, x1, y1 = outer
    if x1 - x0 < 4 * tap or y1 - y0 < 4 * tap:
        raise LayoutError(f"guard ring {outer} is too small")
    spread = (metal - tap) / 2
    li_in = (tap - rules["licon_size"]) / 2 - rules["li_end"]
    bars = {}
    for side in ("bottom", "top", "left", "right"):
        flat = side in ("bottom", "top")
        if flat:
            low = y0 if side == "bottom" else y1 - tap
            box = (x0, low, x1, low + tap)
            li = (x0 + li_in, low + li_in, x1 - li_in, low + tap - li_in)
            inner = li
            along = rules["li_end"]
            bars[side] = sheet.box("met1", x0 - spread, low - spread, x1 + spread, low + tap + spread)
        else:
            low = x0 if side == "left" else x1 - tap
            box = (low, y0 + tap, low + tap, y1 - tap)
            li = (low + li_in, y0 + li_in, low + tap - li_in, y1 - li_in)
            inner = (li[0], y0 + tap, li[2], y1 - tap)
            along = rules["mcon_space"]
            bars[side] = sheet.box("met1", low - spread, y0 + tap, low + tap + spread, y1 - tap)
        sheet.box("tap", *box)
        sheet.box("psdm" if kind == "p" else "nsdm", *grow(box, rules["implant_enclosure"]))
        sheet.cuts("licon", box, rules["licon_size"], rules["licon_space"], rules["licon_tap_enclosure"],
                   rules["licon_tap_enclosure"] if flat else rules["licon_space"])
        sheet.box("li", *li)
        sheet.cuts("mcon", inner, rules["mcon_size"], rules["mcon_space"], rules["li_end"] if flat else 0, along)
    if kind == "n":
        sheet.box("nwell", *grow(outer, rules["nwell_enclosure"]))
    return bars


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
def mim(sheet, x, y, width, length):
    """cap_mim_m3_1 of capm width x length at (x, y): met3 bottom plate, via3 to a met4 top plate."""
    rules = sheet.rules
    capm = sheet.box("capm", x, y, x + width, y + length)
    plate = sheet.box("met3", *grow(capm, rules["capm_met3_enclosure"]))
    sheet.cuts("via3", capm, rules["via3_size"], rules["via3_space"], rules["capm_via3_enclosure"])
    top = sheet.box("met4", *capm)
    return {"capm": capm, "plate": plate, "top": top}


# ------------------------------------------------------------------------------
# MIM plates to the tank bars
# ------------------------------------------------------------------------------
def link_mims(sheet, left, right, low_bus, high_bus, spine_x):
    """Top plates straight out to their bars, bottom plates over a met4 bus to the far bar; returns the bars."""
    bars = {}
    for net in ("tankp", "tankn"):
        bars[net] = sheet.box("met3", spine_x[net][0], low_bus[0], spine_x[net][1], high_bus[1])
    plate_link(sheet, left, "down", low_bus, spine_x["tankn"][1])
    plate_link(sheet, right, "up", high_bus, spine_x["tankp"][0])
    for cap, net in ((left, "tankp"), (right, "tankn")):
        x0, x1 = spine_x[net]
        sheet.box("met4", min(x0, cap["capm"][0]), cap["capm"][1], max(x1, cap["capm"][2]), cap["capm"][3])
        via(sheet, "met3", "met4", (x0, cap["capm"][1], x1, cap["capm"][3]))
    for bus, net in ((low_bus, "tankn"), (high_bus, "tankp")):
        via(sheet, "met3", "met4", (spine_x[net][0], bus[0], spine_x[net][1], bus[1]))
    return bars


def plate_link(sheet, cap, direction, bus_y, far_x):
    """Bottom plate out to a met4 bus running to the far tank bar."""
    plate = cap["plate"]
    if direction == "down":
        sheet.box("met3", plate[0], bus_y[0], plate[2], plate[1])
    else:
        sheet.box("met3", plate[0], plate[3], plate[2], bus_y[1])
    sheet.box("met4", min(plate[0], far_x), bus_y[0], max(plate[2], far_x), bus_y[1])
    via(sheet, "met3", "met4", (plate[0], bus_y[0], plate[2], bus_y[1]))


