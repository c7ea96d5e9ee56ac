# ------------------------------------------------------------------------------
# floorplan.py : rows, channels, spines and MIM pair of lcosc_core
# ------------------------------------------------------------------------------

import math

import importlib

import klayout.db as db

from howlsize.layout.geometry import DBU, LayoutError, Sheet, grow, nm
from howlsize.layout.router import GridRouter, RoutingError

PORTS = ("tankp", "tankn", "en", "ibias", "vdd", "vss")
TANKS = ("tankp", "tankn")

# terminals of each role as (drain, gate, source); the pair roles list one per name
CIRCUIT = {
    "mp":      (("tankp", "tankn", "vdd"), ("tankn", "tankp", "vdd")),
    "mn":      (("tankp", "tankn", "tail"), ("tankn", "tankp", "tail")),
    "mt":      (("tail", "vg", "vss"),),
    "md":      (("ibias", "ibias", "vss"),),
    "mpass_n": (("ibias", "en", "vg"),),
    "mpass_p": (("ibias", "enb", "vg"),),
    "moff":    (("vg", "enb", "vss"),),
    "minv_n":  (("enb", "en", "vss"),),
    "minv_p":  (("enb", "en", "vdd"),),
}

# track order in each channel, from the bottom up
ORDER = {
    "tail_low":  ("enb", "en", "ibias", "vg"),
    "middle":    ("enb", "vg", "ibias", "tail", "tankp", "tankn"),
    "nmos_high": ("tankp", "tankn"),
    "pmos_low":  ("en", "enb", "tankp", "tankn"),
    "pmos_high": ("tankp", "tankn", "ibias", "vg", "enb"),
}
ROUTED = ("ibias", "en", "enb", "vg")
# owner of a dummy finger in the layout's record
DUMMY = "dummy"

# what each drawing of a kit's [layout] drawing provides, and the modules it comes from
PARTS = ("Island", "gate_reach", "mim", "ring", "via", "link_mims", "router_fences")
DRAWINGS = {"own": ("howlsize.layout.primitives",),
            "pcells": ("howlsize.layout.pcell_rows", "howlsize.layout.sg13g2_primitives")}


class Parts:
    """The device and passive drawing of one kit, as the floorplan calls it."""

    def __init__(self, kit):
        name = kit["layout"].get("drawing", "own")
        if name not in DRAWINGS:
            raise LayoutError(f"kit {kit['name']}: [layout] drawing is one of {', '.join(DRAWINGS)}, not {name!r}")
        modules = [importlib.import_module(module) for module in DRAWINGS[name]]
        for part in PARTS:
            found = [module for module in modules if hasattr(module, part)]
            if not found:
                raise LayoutError(f"kit {kit['name']}: the {name} drawing has no {part}")
            setattr(self, part, getattr(found[0], part))


def parts_of(sheet):
    """The drawing of the sheet's kit, made once a sheet."""
    if sheet.parts is None:
        sheet.parts = Parts(sheet.kit)
    return sheet.parts
# nets the router draws from their drop pads, with no track drawn by placement
GATHERED = ("tail",)


# ------------------------------------------------------------------------------
# device groups
# ------------------------------------------------------------------------------
def centroid_order(pairs):
    """ABBA order of two devices with pairs fingers pairs each; centroids coincide."""
    blocks = (0, 1, 1, 0)
    return [blocks[index % 4] for index in range(2 * pairs)]


def split_order(outer_pairs, inner_pairs):
    """Outer device's pairs split round the inner device's pairs in the middle."""
    left = outer_pairs // 2
    return [0] * left + [1] * inner_pairs + [0] * (outer_pairs - left)


def paired_island(island, kind, device, owners, terminals, rail, directions, gate_dir="down", dummies=(True, True), name="",
                  ends=1, names=None):
    """Fingers in pairs round a drain, sources shared; each end dummy sits wholly on rail.

    names[owner] is the device each owner's fingers belong to (default the device's own names).
    """
    names = names or device["names"]
    source = terminals[0][2]
    sds, gates, fingers = [source], [], []
    if dummies[0]:
        sds, gates, fingers = [rail, source], [(rail, 1)], [DUMMY]
    for owner in owners:
        drain, gate, _ = terminals[owner]
        gates.append((gate, 2))
        sds += [drain, source]
        fingers += [names[owner]] * 2
    if dummies[1]:
        gates.append((rail, 1))
        sds.append(rail)
        fingers.append(DUMMY)
    return island(kind, device["finger_w_um"], device["l_um"], sds, gates,
                  [directions(net) for net in sds], gate_dir, name, ends, fingers)


def single_island(island, device, terminals, directions, name=""):
    """A small device: pairs of fingers round a drain, and one more finger when the count is odd."""
    drain, gate, source = terminals
    sds, gates = [source], []
    for _ in range(device["fingers"] // 2):
        gates.append((gate, 2))
        sds += [drain, source]
    if device["fingers"] % 2:
        gates.append((gate, 1))
        sds.append(drain)
    return island(device["kind"], device["finger_w_um"], device["l_um"], sds, gates,
                  [directions(net) for net in sds], "down", name, owners=[device["names"][0]] * device["fingers"])


def dummy_island(island, kind, device, rail, name=""):
    return island(kind, device["finger_w_um"], device["l_um"], [rail, rail], [(rail, 1)], ["up", "up"], "up", name,
                  owners=[DUMMY])


def rows(design, island):
    devices = design["devices"]
    mp, mn, mt, md = (devices[role] for role in ("mp", "mn", "mt", "md"))

    def up(net):
        return "up"

    pmos = [paired_island(island, "pmos", mp, centroid_order(mp["fingers"] // 2), CIRCUIT["mp"], "vdd", up, name="pmos pair", ends=2),
            single_island(island, devices["minv_p"], CIRCUIT["minv_p"][0], up, "minv_p"),
            single_island(island, devices["mpass_p"], CIRCUIT["mpass_p"][0], up, "mpass_p")]

    def nmos_side(net):
        return "down" if net == "tail" else "up"

    nmos = [dummy_island(island, "nmos", mn, "vss", "nmos dummy"),
            paired_island(island, "nmos", mn, centroid_order(mn["fingers"] // 2), CIRCUIT["mn"], "vss", nmos_side,
                          dummies=(False, False), name="nmos pair", ends=2),
            dummy_island(island, "nmos", mn, "vss", "nmos dummy")]

    def tail_side(net):
        return "down" if net == "vss" else "up"

    order = split_order(mt["fingers"] // 2, md["fingers"] // 2)
    if (mt["l_um"], mt["finger_w_um"]) == (md["l_um"], md["finger_w_um"]):
        mirror = [paired_island(island, "nmos", mt, order, CIRCUIT["mt"] + CIRCUIT["md"], "vss", tail_side, name="tail mirror",
                                names=mt["names"] + md["names"])]
    else:
        # MT and MD of unlike fingers get their own diffusion, still MT, MD, MT in a row
        left = order.index(1)
        mirror = [paired_island(island, "nmos", mt, order[:left], CIRCUIT["mt"], "vss", tail_side, dummies=(True, False), name="mt"),
                  paired_island(island, "nmos", md, [0] * order.count(1), CIRCUIT["md"], "vss", tail_side, dummies=(False, False), name="md"),
                  paired_island(island, "nmos", mt, order[left + order.count(1):], CIRCUIT["mt"], "vss", tail_side,
                                dummies=(False, True), name="mt")]
    tail = mirror + [single_island(island, devices["mpass_n"], CIRCUIT["mpass_n"][0], tail_side, "mpass_n"),
                     single_island(island, devices["moff"], CIRCUIT["moff"][0], tail_side, "moff"),
                     single_island(island, devices["minv_n"], CIRCUIT["minv_n"][0], tail_side, "minv_n")]
    return {"pmos": pmos, "nmos": nmos, "tail": tail}


# ------------------------------------------------------------------------------
# channels
# ------------------------------------------------------------------------------
class Channel:
    def __init__(self, sheet, name, bottom, nets):
        rules = sheet.rules
        self.name, self.tracks, self.spans, self.drops = name, {}, {}, {}
        unknown = set(nets) - set(ORDER[name])
        if unknown:
            raise LayoutError(f"channel {name} has no track for {sorted(unknown)}")

        # Channels start on the router lattice, because a routed wire as wide as its track lands only on a centred pad.
        pitch = rules["route_pitch"]
        bottom = sheet.snap_up(bottom, pitch)
        level = bottom
        for net in ORDER[name]:
            if net in nets:
                width = rules["tank_wire_width"] if net in TANKS else rules["wire_width"]
                self.tracks[net] = (level, level + width)
                level += width + rules["track_space"]
        self.bottom, self.top = bottom, max(level - rules["track_space"], bottom)

    def reach(self, net, x0, x1):
        low, high = self.spans.get(net, (x0, x1))
        self.spans[net] = (min(low, x0), max(high, x1))


def connect(sheet, terminals, sides):
    """Runs each terminal's metal out to its net's track or ring bar; sides maps up and down to (channel, rail, bar)."""
    for net, x0, x1, start, direction, layer in terminals:
        channel, rail, bar = sides[direction]
        if net == rail:
            if layer != "met1":
                raise LayoutError(f"rail {net} is reached on met1, not {layer}")
            middle = (bar[1] + bar[3]) / 2
            sheet.box("met1", x0, min(start, middle), x1, max(start, middle))
            continue
        if channel is None or net not in channel.tracks:
            raise LayoutError(f"no track for {net} {direction} of ({x0:g}, {start:g})")
        low, high = channel.tracks[net]
        end = high if direction == "up" else low
        sheet.box(layer, x0, min(start, end), x1, max(start, end))
        channel.drops.setdefault(net, []).append((x0, x1, layer))
        channel.reach(net, x0, x1)


def drop_vias(sheet, channel):
    """Cuts where drops meet their met2 track; met1 drops closer than a via pitch share one run of met1 and cuts.

    Returns the met2 pad over each run of a gathered net, which the router joins in place of a track.
    """
    rules = sheet.rules
    close = rules["via1_size"] + rules["via1_space"] + 2 * rules["via1_enclosure"]
    pads = []
    for net, drops in channel.drops.items():
        low, high = channel.tracks[net]
        runs = []
        for x0, x1, layer in sorted(drops):
            if layer == "met3":
                if net in GATHERED:
                    raise LayoutError(f"{net} is gathered by the router and takes no met3 drop")
                parts_of(sheet).via(sheet, "met2", "met3", (x0, low, x1, high))
            elif runs and x0 < runs[-1][1] + close:
                runs[-1][1] = max(runs[-1][1], x1)
            else:
                runs.append([x0, x1])
        for x0, x1 in runs:
            sheet.box("met1", x0, low, x1, high)
            parts_of(sheet).via(sheet, "met1", "met2", (x0, low, x1, high), rules["via1_enclosure"], rules["via1_end"])
            if net in GATHERED:
                # Pads are widened past the wire, because on a narrower pad the router lands off the track.
                short = max(0.0, rules["wire_width"] + rules["route_pitch"] - (x1 - x0))
                x0, x1 = sheet.snap(x0 - short / 2), sheet.snap(x1 + short / 2)
                pads.append((net, "met2", sheet.box("met2", x0, low, x1, high)))
    return pads


def side_nets(islands):
    found = {"up": set(), "down": set()}
    for island in islands:
        for direction, nets in island.nets().items():
            found[direction] |= nets
    return found


def place(sheet, islands, centre, bottom):
    """Places a row's islands side by side, centred on centre; returns their terminals and extent.

    A narrower island sits on the row's centre line, not its bottom, so that MD's fingers
    share their centroid with MT's in both axes.
    """
    gap = sheet.rules["diff_space"]
    spans = [island.span(sheet) for island in islands]
    height = max(island.width for island in islands)
    left = sheet.snap(centre - (sum(spans) + gap * (len(spans) - 1)) / 2)
    terminals = []
    for island, span in zip(islands, spans):
        terminals += island.draw(sheet, left, bottom + sheet.snap((height - island.width) / 2))
        left += span + gap
    box = (min(island.drawn[0] for island in islands), bottom, left - gap, bottom + max(island.width for island in islands))
    implant = "psdm" if islands[0].kind == "pmos" else "nsdm"
    if any(island.kind != islands[0].kind for island in islands):
        raise LayoutError("a row holds one kind of device")
    sheet.box(implant, *grow(box, sheet.rules["implant_enclosure"]))
    return terminals, box


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
def build(design, kit):
    sheet = Sheet(kit, design["design"]["cell"])
    parts = parts_of(sheet)
    rules = sheet.rules
    groups = rows(design, parts.Island)
    nets = {name: side_nets(islands) for name, islands in groups.items()}
    tap, spread = rules["ring_tap_width"], (rules["ring_met1_width"] - rules["ring_tap_width"]) / 2
    space, reach = rules["track_space"], sheet.snap_up(parts.gate_reach(rules))
    cfix = design["cfix"]

    # columns: tank bars beside the MIM pair, routed control nets to the right
    # The bars and the pair's axis are kept on the router lattice, where route_mirrored needs them.
    pitch = rules["route_pitch"]
    for name in ("wire_width", "tank_wire_width", "track_space", "tank_spine_width"):
        if abs(rules[name] / pitch - round(rules[name] / pitch)) > 1e-6:
            raise LayoutError(f"rule {name} = {rules[name]} um is not a multiple of route_pitch {pitch} um")
    side_gap = sheet.snap_up(max(rules["capm_met3_space"], rules["capm_plate_space"] + rules["capm_met3_enclosure"]) + rules["mim_margin"], pitch)
    plate_least = sheet.snap_up(rules["capm_plate_space"] + 2 * rules["capm_met3_enclosure"] + rules["mim_margin"])
    plate_gap = sheet.snap(sheet.snap_up(2 * cfix["w_um"] + plate_least, pitch) - 2 * cfix["w_um"])
    spine_x = {"tankp": (0.0, rules["tank_spine_width"])}
    left_cap = spine_x["tankp"][1] + side_gap
    right_cap = sheet.snap(left_cap + cfix["w_um"] + plate_gap)
    centre = sheet.snap((left_cap + right_cap + cfix["w_um"]) / 2)
    spine_x["tankn"] = (sheet.snap(2 * centre - spine_x["tankp"][1]), sheet.snap(2 * centre - spine_x["tankp"][0]))
    route_x = spine_x["tankn"][1] + rules["met3_space_wide"]

    # p ring, tail row, nmos pair
    p_low = 0.0
    tail_low = Channel(sheet, "tail_low", p_low + tap + spread + space, nets["tail"]["down"] - {"vss"})
    tail_y = tail_low.top + space + reach
    tail_terms, tail_box = place(sheet, groups["tail"], centre, tail_y)
    middle_nets = (nets["tail"]["up"] | nets["nmos"]["down"])
    shared = nets["tail"]["up"] & nets["nmos"]["down"]
    if shared - {"tail"}:
        raise LayoutError(f"both rows reach the middle channel for {sorted(shared)}")
    middle = Channel(sheet, "middle", tail_box[3] + space, middle_nets)
    nmos_y = middle.top + space + reach
    nmos_terms, nmos_box = place(sheet, groups["nmos"], centre, nmos_y)
    nmos_high = Channel(sheet, "nmos_high", nmos_box[3] + space + reach, nets["nmos"]["up"] - {"vss"})
    p_high = nmos_high.top + space + spread + tap
    margin = rules["ring_margin"] + tap
    p_outer = (min(tail_box[0], nmos_box[0]) - margin, p_low, max(tail_box[2], nmos_box[2]) + margin, p_high)
    p_bars = parts.ring(sheet, "p", p_outer)

    # MIM pair between the rings
    bus = rules["mim_bus_width"]
    low_bus = (p_high + rules["mim_margin"], p_high + rules["mim_margin"] + bus)
    # a kit whose buses carry a strap of their own may ask for more room beside the MIMs (mim_bus_gap)
    plate_gap_y = max(rules["met4_space_wide"], rules["capm_via3_space"], rules.get("mim_bus_gap", 0.0))
    cap_y = low_bus[1] + plate_gap_y
    left = parts.mim(sheet, left_cap, cap_y, cfix["w_um"], cfix["l_um"])
    right = parts.mim(sheet, right_cap, cap_y, cfix["w_um"], cfix["l_um"])
    high_bus = (left["capm"][3] + plate_gap_y, left["capm"][3] + plate_gap_y + bus)

    # n ring and pmos row
    n_low = high_bus[1] + rules["mim_margin"] + rules["nwell_enclosure"]
    pmos_low = Channel(sheet, "pmos_low", n_low + tap + spread + space, nets["pmos"]["down"] - {"vdd"})
    pmos_y = pmos_low.top + space + reach
    pmos_terms, pmos_box = place(sheet, groups["pmos"], centre, pmos_y)
    far = reach if any(island.ends == 2 for island in groups["pmos"]) else 0.0
    pmos_high = Channel(sheet, "pmos_high", pmos_box[3] + space + far, nets["pmos"]["up"] - {"vdd"})
    n_high = pmos_high.top + space + spread + tap
    n_outer = (pmos_box[0] - margin, n_low, pmos_box[2] + margin, n_high)
    n_bars = parts.ring(sheet, "n", n_outer)

    # terminals to tracks and rails
    connect(sheet, tail_terms, {"down": (tail_low, "vss", p_bars["bottom"]), "up": (middle, None, None)})
    connect(sheet, nmos_terms, {"down": (middle, None, None), "up": (nmos_high, "vss", p_bars["top"])})
    connect(sheet, pmos_terms, {"down": (pmos_low, "vdd", n_bars["bottom"]), "up": (pmos_high, "vdd", n_bars["top"])})
    bars = parts.link_mims(sheet, left, right, low_bus, high_bus, spine_x)
    extent = wire(sheet, (tail_low, middle, nmos_high, pmos_low, pmos_high), spine_x, centre, route_x, bars, (left, right))

    # ports and boundary
    # Each port's metal is run out to a side of the outline, so the next release reaches every pin from
    # outside. The tank spines leave as a mirrored pair on the top or bottom side and keep their labels
    # on the bars, because a pin on the top metal put its via stack in series with the tank and cost
    # 3 % of the extracted amplitude on SKY130 and 1.7 % on SG13G2.
    outline = sheet.bbox()
    runs = {net: reach_edge(sheet, "met3", piece(sheet, "met3", bars[net]), net, outline, ("bottom", "top"))
            for net in TANKS}
    if runs["tankp"] is None or runs["tankn"] is None or \
            [nm(value) for value in (2 * centre - runs["tankp"][2], runs["tankp"][1], 2 * centre - runs["tankp"][0],
                                     runs["tankp"][3])] != [nm(value) for value in runs["tankn"]]:
        raise LayoutError(f"the tank spines leave the cell at {runs['tankp']} and {runs['tankn']}, not as mirror images")
    for net, layer, box in (("ibias", "met3", extent["ibias"]), ("en", "met3", extent["en"]),
                            ("vdd", "met1", n_bars["top"]), ("vss", "met1", p_bars["bottom"])):
        reach_edge(sheet, layer, box, net, outline)
    for net in ("tankp", "tankn", "ibias", "en"):
        x0, y0, x1, y1 = extent[net]
        sheet.label("met3", net, sheet.snap((x0 + x1) / 2), sheet.snap((y0 + y1) / 2))
    for net, bar in (("vdd", n_bars["top"]), ("vss", p_bars["bottom"])):
        sheet.label("met1", net, sheet.snap((bar[0] + bar[2]) / 2), sheet.snap((bar[1] + bar[3]) / 2))
    # inner nets that testbenches probe, named so a faulty layout still shows them
    x0, y0, x1, y1 = extent["tail"]
    sheet.label("met2", "tail", sheet.snap((x0 + x1) / 2), sheet.snap((y0 + y1) / 2))
    if sheet.bbox() != outline:
        raise LayoutError(f"the pins moved the outline from {outline} to {sheet.bbox()}")
    sheet.box("boundary", *outline)
    sheet.plan.update({"rows": groups, "rings": {"p": p_outer, "n": n_outer}, "mims": (left, right), "axis": centre,
                       "spines": extent, "rows_drawn": {"tail": tail_box, "nmos": nmos_box, "pmos": pmos_box}})
    return sheet


def piece(sheet, layer, box):
    """The bounding box of the merged metal on layer that box lies on."""
    found = sheet.region(layer).merged().interacting(db.Region(db.Box(*(nm(value) for value in box))))
    if found.is_empty():
        raise LayoutError(f"no {layer} at {box}")
    bound = found.bbox()
    return (bound.left * DBU, bound.bottom * DBU, bound.right * DBU, bound.top * DBU)


def reach_edge(sheet, layer, box, net, outline, sides=("bottom", "top", "left", "right")):
    """Runs box on layer straight out to the nearest of the given sides of outline that it can reach
    without coming within the layer's space of another net's metal. Returns the run, or None for a box
    on one of those sides already."""
    rules = sheet.rules
    space = rules.get(f"{layer}_space_wide", rules.get(f"{layer}_space"))
    if space is None:
        raise LayoutError(f"kit {sheet.kit['name']}: [rules] gives no {layer}_space_wide or {layer}_space")
    x0, y0, x1, y1 = box
    runs = {"bottom": (y0 - outline[1], (x0, outline[1], x1, y0)), "top": (outline[3] - y1, (x0, y1, x1, outline[3])),
            "left": (x0 - outline[0], (outline[0], y0, x0, y1)), "right": (outline[2] - x1, (x1, y0, outline[2], y1))}
    runs = [runs[side] for side in sides]
    if any(length < 1e-9 for length, _ in runs):
        return None
    metal = sheet.region(layer).merged()
    own = db.Region(db.Box(*(nm(value) for value in box)))
    others = metal - metal.interacting(own)
    for length, run in sorted(runs, key=lambda entry: entry[0]):
        halo = db.Region(db.Box(*(nm(value) for value in grow(run, space))))
        if (halo & others).is_empty():
            return sheet.box(layer, *run)
    raise LayoutError(f"{net} on {layer} at {box} can reach no side of the cell clear of other nets")


def layout_record(sheet, design):
    """Which finger belongs to which device, row by row from the bottom up and left to right,
    with the matched groups and the rings. It holds no position: the own layout check takes
    every position from the GDS."""
    groups = sheet.plan["rows"]
    devices = design["devices"]
    return {
        "cell": design["design"]["cell"],
        "kit": sheet.kit["name"],
        "rows": [{"name": name, "kind": groups[name][0].kind, "rail": rail,
                  "fingers": [owner for island in groups[name] for owner in island.owners]}
                 for name, rail in (("tail", "vss"), ("nmos", "vss"), ("pmos", "vdd"))],
        "groups": [{"name": "MP1/MP2", "row": "pmos", "devices": devices["mp"]["names"]},
                   {"name": "MN1/MN2", "row": "nmos", "devices": devices["mn"]["names"]},
                   {"name": "MT/MD", "row": "tail", "devices": devices["mt"]["names"] + devices["md"]["names"]}],
        "rings": [{"name": "p", "tap": "p", "net": "vss", "rows": ["tail", "nmos"]},
                  {"name": "n", "tap": "n", "net": "vdd", "rows": ["pmos"]}],
        "dummy": DUMMY,
    }


def wire(sheet, channels, spine_x, centre, route_x, bars, mims):
    """Tracks, pads and pins of every signal net, joined by the grid router; returns the metal each label sits on."""
    rules = sheet.rules
    levels, pads = {}, []
    for channel in channels:
        pads += drop_vias(sheet, channel)
        for net, (low, high) in channel.tracks.items():
            if net not in channel.spans:
                raise LayoutError(f"track {net} in channel {channel.name} has no terminal")
            levels.setdefault(net, []).append((channel, low, high))

    # control nets end in pins at the right edge
    stub = route_x + rules["route_stub"]
    pins, owned = list(pads), []
    for net, found in levels.items():
        if net in TANKS or net in GATHERED or (len(found) < 2 and net not in PORTS):
            continue
        if net not in ROUTED:
            raise LayoutError(f"{net} runs between channels and is not routed")
        pins += [(net, "met2", (route_x, low, stub, high)) for _, low, high in found]
    for net, found in levels.items():
        if net in TANKS or net in GATHERED:
            continue
        for channel, low, high in found:
            x0, x1 = channel.spans[net]
            if any(pin[0] == net for pin in pins):
                x1 = stub
            owned.append((net, "met2", sheet.box("met2", x0, low, x1, high)))

    # tank pairs end in mirrored bars in the columns beside the MIM pair
    # Control tracks cross the tankn side on met2, so the tank band is the only way out of a channel.
    for channel in channels:
        found = [net for net in TANKS if net in channel.tracks]
        if not found:
            continue
        band = (min(channel.tracks[net][0] for net in found), max(channel.tracks[net][1] for net in found))
        for net in found:
            low, high = channel.tracks[net]
            x0, x1 = spine_x[net]
            left, right = channel.spans[net]
            owned.append((net, "met2", sheet.box("met2", min(left, x0), low, max(right, x1), high)))
            pins.append((net, "met3", sheet.box("met3", x0, band[0], x1, band[1])))
            parts_of(sheet).via(sheet, "met2", "met3", (x0, low, x1, high))
    pins += [(net, "met3", box) for net, box in bars.items()]

    extent = route(sheet, pins, owned, centre, mims)
    extent.update(bars)
    return extent


def route(sheet, pins, owned, centre, mims):
    """Joins every signal net's pins with the grid router: the tank pair mirrored about centre, then tail and control nets.

    Returns, for each routed net, the longest shape on the layer its label goes on.
    """
    rules = sheet.rules
    pitch, margin = rules["route_pitch"], rules["route_margin"]
    control = [box for net, _, box in pins if net in ROUTED]
    drawn = sheet.bbox()
    low = pitch * math.floor((min([drawn[1]] + [box[1] - margin for box in control])) / pitch)
    high = max([drawn[3]] + [box[3] + margin for box in control])
    right = max(box[2] for box in control) + rules["route_width"] - rules["route_stub"]
    bounds = (0.0, sheet.snap(low), right, high)
    layers, cut = route_layers(sheet.kit)
    horizontal, vertical = (layer["name"] for layer in layers)
    router = GridRouter(bounds, pitch, layers, via_cost=rules["route_via_cost"], vias={(horizontal, vertical): cut})

    # everything drawn so far is an obstacle, free only for its own net where the net is known
    pinned = {(layer, tuple(nm(value) for value in box)) for _, layer, box in pins}
    owners = {(layer, tuple(nm(value) for value in box)): net for net, layer, box in owned}
    for layer in (horizontal, vertical, cut["cut"]):
        for shape in sheet.cell.shapes(sheet.index(layer)).each():
            corners = (shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
            if (layer, corners) not in pinned:
                router.block(layer, tuple(value * DBU for value in corners), owners.get((layer, corners)))

    for layer, box in parts_of(sheet).router_fences(sheet, mims):
        router.block(layer, box)

    for net, layer, box in pins:
        router.add_pin(net, layer, box)
    try:
        router.route_mirrored("tankp", "tankn", centre,
                              width_um={horizontal: rules["tank_wire_width"], vertical: rules["tank_spine_width"]})
        for net in GATHERED:
            router.route(net, width_um={horizontal: rules["wire_width"]})
        for net in ROUTED:
            if sum(1 for pin in pins if pin[0] == net) > 1:
                router.route(net)
    except (RoutingError, ValueError) as error:
        raise LayoutError(f"router: {error}") from None
    sheet.plan["routed"] = router.shapes()

    longest = {}
    for net, layer, box in router.shapes():
        sheet.box(layer, *box)
        wanted = "met2" if net in GATHERED else "met3"
        if layer == wanted and max(box[2] - box[0], box[3] - box[1]) > longest.get(net, (0.0, 0.0))[0]:
            longest[net] = (max(box[2] - box[0], box[3] - box[1]), box)
    return {net: box for net, (_, box) in longest.items()}


def route_layers(kit):
    """The grid router's two layers, horizontal then vertical, and the cut between them, from the kit's
    [route] table, whose widths and spaces name entries of [rules]."""
    table, rules = kit.get("route"), kit.get("rules", {})
    try:
        layers = [{"name": entry["name"], "direction": direction, "width_um": rules[entry["width"]],
                   "space_um": rules[entry["space"]]}
                  for entry, direction in zip((table["horizontal"], table["vertical"]), ("h", "v"))]
        via = table["via"]
        cut = {"cut": via["cut"], "size_um": rules[via["size"]], "space_um": rules[via["space"]],
               "enclosure_um": (rules[via["end"]], rules[via["end"]])}
    except (KeyError, TypeError) as error:
        raise LayoutError(f"kit {kit['name']}: [route] or the [rules] it names lacks {error}") from None
    for name in [layer["name"] for layer in layers] + [cut["cut"]]:
        if name not in kit.get("layers", {}):
            raise LayoutError(f"kit {kit['name']}: the routing layer {name} is not in [layers]")
    return layers, cut

