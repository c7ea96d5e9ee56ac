# ------------------------------------------------------------------------------
# sg13g2_primitives.py : own SG13G2 tap ring, cmim and plate links
# ------------------------------------------------------------------------------

import klayout.db as db

from howlsize.layout.geometry import DBU, LayoutError, grow, nm
from howlsize.layout.pcell_rows import pcell_library, pcell_table
from howlsize.layout.vias import router_fences, via, via_stack  # noqa: F401 (parts of the kit's drawing)

TANKS = ("tankp", "tankn")


def si(value):
    return f"{round(value, 3):g}u"


def on_grid(sheet, what, *values):
    if any(nm(value) % sheet.grid for value in values):
        raise LayoutError(f"{what} at {values} is off the {sheet.grid} nm grid")


# ------------------------------------------------------------------------------
# tap ring
# ------------------------------------------------------------------------------
def ring(sheet, kind, outer):
    """Closed tap ring with outer edge outer; kind "p" to the substrate, "n" in its own nwell."""
    if kind not in ("p", "n"):
        raise LayoutError(f"a ring is of kind p or n, not {kind!r}")
    rules = sheet.rules
    tap, metal = rules["ring_tap_width"], rules["ring_met1_width"]
    size, space, enclosure = rules["licon_size"], rules["licon_space"], rules["licon_tap_enclosure"]
    x0, y0, x1, y1 = outer
    if x1 - x0 < 4 * tap or y1 - y0 < 4 * tap:
        raise LayoutError(f"guard ring {outer} is too small")
    if tap < size + 2 * enclosure - 1e-9 or metal < tap:
        raise LayoutError(f"ring tap {tap} um under met1 {metal} um holds no contact")
    spread = (metal - tap) / 2
    bars = {}
    for side in ("bottom", "top", "left", "right"):
        if side in ("bottom", "top"):
            low = y0 if side == "bottom" else y1 - tap
            box = (x0, low, x1, low + tap)
            along = enclosure
            bars[side] = sheet.box("met1", x0 - spread, low - spread, x1 + spread, low + tap + spread)
        else:
            low = x0 if side == "left" else x1 - tap
            box = (low, y0 + tap, low + tap, y1 - tap)
            # side cuts keep a contact space from the end cuts of the bottom and top bars
            along = space - enclosure
            bars[side] = sheet.box("met1", low - spread, y0 + tap, low + tap + spread, y1 - tap)
        sheet.box("tap", *box)
        if kind == "p":
            sheet.box("psdm", *grow(box, rules["implant_enclosure"]))
        if side in ("bottom", "top"):
            sheet.cuts("licon", box, size, space, along, enclosure)
        else:
            sheet.cuts("licon", box, size, space, enclosure, along)
    if kind == "n":
        sheet.box("nwell", *grow(outer, rules["nwell_enclosure"]))
    return bars


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
def mim(sheet, x, y, width, length):
    """The kit's cmim PCell of MIM width x length at (x, y): Metal5 bottom plate, Vmim to a TopMetal1 top plate."""
    on_grid(sheet, "cmim", x, y, width, length)
    library = pcell_library(sheet.kit)
    pcell = pcell_table(sheet.kit)["mim"]
    cell = sheet.layout.create_cell(pcell, library.name(), {"w": si(width), "l": si(length)})
    if cell is None:
        raise LayoutError(f"{library.name()} made no {pcell} of {width:g} x {length:g} um")
    sheet.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))

    def drawn(name):
        region = db.Region(cell.begin_shapes_rec(sheet.index(name)))
        if region.is_empty():
            raise LayoutError(f"cmim of {width:g} x {length:g} um has nothing on {name}")
        box = region.bbox()
        return tuple(round(offset + corner * DBU, 6)
                     for offset, corner in zip((x, y, x, y), (box.left, box.bottom, box.right, box.top)))

    capm = drawn("mim")
    if any(abs(got - want) > 1e-6 for got, want in zip(capm, (x, y, x + width, y + length))):
        raise LayoutError(f"cmim of {width:g} x {length:g} um at ({x:g}, {y:g}) draws its MIM at {capm}")
    return {"capm": capm, "plate": drawn("met5"), "top": drawn("topmetal1")}


# ------------------------------------------------------------------------------
# plate links
# ------------------------------------------------------------------------------
def link_mims(sheet, left, right, low_bus, high_bus, spine_x):
    """Top plates out on topmetal1 and down a stack onto the near bar, bottom plates over a met4 bus to the far bar.

    The left MIM's top plate goes to tankp and the right one's to tankn; returns the met3 bars.
    """
    rules = sheet.rules
    for name, key, least in (("bottom", "plate", rules["met5_space_wide"]), ("top", "top", rules["topmetal1_space"])):
        apart = right[key][0] - left[key][2]
        if apart < least - 1e-9:
            raise LayoutError(f"{name} plates of the MIM pair are {apart:g} um apart, under {least} um")
    for net, gap in (("tankp", left["plate"][0] - spine_x["tankp"][1]), ("tankn", spine_x["tankn"][0] - right["plate"][2])):
        if gap < rules["met5_space_wide"] - 1e-9:
            raise LayoutError(f"{net} bar's met5 is {gap:g} um from the other plate, under {rules['met5_space_wide']} um")

    bars = {}
    for net in TANKS:
        bars[net] = sheet.box("met3", spine_x[net][0], low_bus[0], spine_x[net][1], high_bus[1])

    # top plates to the near bar
    # The stack adds no met3 of its own, because the router takes every met3 box but the bar for an obstacle.
    for cap, net in ((left, "tankp"), (right, "tankn")):
        x0, x1 = spine_x[net]
        top = cap["top"]
        pad = (x0, top[1], x1, top[3])
        sheet.box("topmetal1", min(x0, top[0]), top[1], max(x1, top[2]), top[3])
        sheet.box("met4", *pad)
        sheet.box("met5", *pad)
        for below, above in (("met3", "met4"), ("met4", "met5"), ("met5", "topmetal1")):
            via(sheet, below, above, pad)

    # bottom plates to the far bar
    plate_link(sheet, left, "down", low_bus, spine_x["tankn"])
    plate_link(sheet, right, "up", high_bus, spine_x["tankp"])
    for bus, net in ((low_bus, "tankn"), (high_bus, "tankp")):
        via(sheet, "met3", "met4", (spine_x[net][0], bus[0], spine_x[net][1], bus[1]))
    return bars


def plate_link(sheet, cap, direction, bus_y, far_bar):
    """Bottom plate on met5 out to a bus running to the far tank bar: met4, strapped by topmetal1,
    whose sheet resistance is a fifth of met4's, over its whole length."""
    plate = cap["plate"]
    if direction == "down":
        sheet.box("met5", plate[0], bus_y[0], plate[2], plate[1])
    else:
        sheet.box("met5", plate[0], plate[3], plate[2], bus_y[1])
    x0, x1 = min(plate[0], far_bar[0]), max(plate[2], far_bar[1])
    sheet.box("met4", x0, bus_y[0], x1, bus_y[1])
    sheet.box("topmetal1", x0, bus_y[0], x1, bus_y[1])
    near = (plate[0], bus_y[0], plate[2], bus_y[1])
    via(sheet, "met4", "met5", near)
    via(sheet, "met5", "topmetal1", near)
    # at the far bar a met5 pad joins the strap to the bus
    far = (far_bar[0], bus_y[0], far_bar[1], bus_y[1])
    sheet.box("met5", *far)
    via(sheet, "met4", "met5", far)
    via(sheet, "met5", "topmetal1", far)


