# ------------------------------------------------------------------------------
# layoutcheck.py : guard rings, wells, centroids and dummies of a built cell
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .gds import read_top
from .kits import KitError

# layers every kit's check reads; the conductors and cuts above licon come from the kit's
# [layoutcheck] stack, and each name must be in the kit's [layers]
BASE_LAYERS = ("nwell", "diff", "tap", "poly", "licon", "psdm")


class LayoutCheckError(Exception):
    pass


def record_path(gds_path):
    """The layout's record beside its GDS, as the layout generator writes it."""
    return Path(gds_path).with_suffix(".fingers.json")


@dataclass
class Item:
    rule: str
    name: str
    passed: bool
    text: str
    figure: float = math.nan


@dataclass
class Report:
    items: list = field(default_factory=list)
    # the group whose centroids lie furthest apart, and that distance in um
    worst: tuple = ()

    def add(self, rule, name, passed, text, figure=math.nan):
        self.items.append(Item(rule, name, passed, text, figure))

    @property
    def passed(self):
        return bool(self.items) and all(item.passed for item in self.items)

    def lines(self):
        found = [f"{'PASS' if item.passed else 'FAIL'}  {item.rule:<9}{item.name:<10}{item.text}" for item in self.items]
        if self.worst:
            found.append(f"worst centroid offset {1000 * self.worst[1]:.1f} nm, {self.worst[0]}")
        failed = sum(not item.passed for item in self.items)
        found.append(f"LAYOUT CHECK {'PASS' if self.passed else 'FAIL'}: {len(self.items) - failed} of "
                     f"{len(self.items)} items passed")
        return found


# ------------------------------------------------------------------- inputs -----

def positive(kit, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise KitError(f"kit {kit['name']}: {key} must be a number above 0, not {value!r}")
    return float(value)


def settings(kit):
    """The kit's [layoutcheck] table: the metal that licon lands on and the conductor stack above
    it as (lower, cut, upper) steps, the MIM's plate and cut layers, the ring's layers, its cuts with
    their pitch and corner bound, the NWell enclosure of the n+ ring's tap, and how an n+ tap is
    told apart (by nsdm, or by the lack of psdm)."""
    table = kit.get("layoutcheck")
    if not isinstance(table, dict):
        raise KitError(f"kit {kit['name']} has no [layoutcheck] section")
    try:
        first = table["first_metal"]
        stack = [tuple(step) for step in table["stack"]]
        plate = dict(table["mim"])
        ring_metals = list(table["ring_metals"])
        ring_cuts = [tuple(entry) for entry in table["ring_cuts"]]
        n_tap = table["n_tap"]
        well = table["nwell_tap_enclosure_um"]
        if any(len(step) != 3 for step in stack) or set(plate) != {"plate", "cut", "lower", "upper"} \
                or not ring_cuts or any(len(entry) != 3 for entry in ring_cuts) or n_tap not in ("nsdm", "no psdm"):
            raise ValueError("a garbled entry")
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"kit {kit['name']}: [layoutcheck] needs first_metal, stack, mim, ring_metals, ring_cuts, n_tap "
                       f"and nwell_tap_enclosure_um ({type(error).__name__}: {error})") from None
    well = positive(kit, "[layoutcheck] nwell_tap_enclosure_um", well)

    # A side of the ring carries its cuts at the least space of the kit's drawing rules, so a
    # stretch along a side is judged against one pitch of that array.
    rules = kit.get("rules", {})
    cuts = []
    for cut, joins, corner in ring_cuts:
        size = positive(kit, f"[rules] {cut}_size", rules.get(f"{cut}_size"))
        space = positive(kit, f"[rules] {cut}_space", rules.get(f"{cut}_space"))
        corner = positive(kit, f"[layoutcheck] ring_cuts corner bound of {cut}", corner)
        cuts.append({"cut": cut, "joins": joins, "pitch": round(size + space, 6), "corner": corner})

    names = set(BASE_LAYERS) | {first} | {name for step in stack for name in step} | set(plate.values()) | set(ring_metals)
    names |= {entry["cut"] for entry in cuts} | ({"nsdm"} if n_tap == "nsdm" else set())
    missing = sorted(name for name in names if name not in kit.get("layers", {}))
    labels = sorted({first} | {step[0] for step in stack} | {step[2] for step in stack})
    missing += [f"label {name}" for name in labels if name not in kit.get("layers", {}).get("label", {})]
    if missing:
        raise KitError(f"kit {kit['name']}: [layers] has no {', '.join(missing)}")
    return {"first_metal": first, "stack": stack, "mim": plate, "ring_metals": ring_metals, "ring_cuts": cuts,
            "n_tap": n_tap, "well": well, "layers": sorted(names), "labels": labels}


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no layout record {path}")
    try:
        record = json.loads(path.read_text())
        rows = {row["name"]: {"kind": row["kind"], "rail": row["rail"], "fingers": list(row["fingers"])}
                for row in record["rows"]}
        order = [row["name"] for row in record["rows"]]
        groups = [(group["name"], group["row"], list(group["devices"])) for group in record["groups"]]
        rings = [(ring["name"], ring["tap"], ring["net"], list(ring["rows"])) for ring in record["rings"]]
        dummy = record["dummy"]
        cell = record["cell"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise LayoutCheckError(f"{path.name}: not a layout record ({type(error).__name__}: {error})") from None
    for what, found in (("rows", rows), ("groups", groups), ("rings", rings)):
        if not found:
            raise LayoutCheckError(f"{path.name}: the record lists no {what}")
    for name, row, devices in groups:
        if row not in rows or not devices or len(devices) % 2:
            raise LayoutCheckError(f"{path.name}: group {name} names no row of the record or no pair of devices")
    for name, tap, _, members in rings:
        if tap not in ("p", "n") or not set(members) <= set(rows):
            raise LayoutCheckError(f"{path.name}: ring {name} has tap {tap!r} or rows not in the record")
    return {"rows": rows, "order": order, "groups": groups, "rings": rings, "dummy": dummy, "cell": cell}


class Geometry:
    """The flattened layers, labels and connectivity of the top cell of a GDS."""

    def __init__(self, gds_path, kit):
        path = Path(gds_path)
        self.layout, self.cell = read_top(path, LayoutCheckError)
        self.dbu = self.layout.dbu
        self.kit = kit
        self.settings = settings(kit)
        self.index = {name: self.layout.layer(*kit["layers"][name]) for name in self.settings["layers"]}
        self.label_index = {name: self.layout.layer(*kit["layers"]["label"][name]) for name in self.settings["labels"]}
        self.regions = {name: db.Region(self.cell.begin_shapes_rec(index)).merged() for name, index in self.index.items()}
        if self.regions["poly"].is_empty() or self.regions["diff"].is_empty():
            raise LayoutCheckError(f"{path.name}: no poly or no diffusion in {self.cell.name}")
        self.netlist = None

    def um(self, value):
        return value * self.dbu

    def place(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"

    def connect(self):
        """Extracts the nets of the conductors, named by the labels on them."""
        if self.netlist is not None:
            return self.netlist
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        layer = {name: l2n.make_layer(index, name) for name, index in self.index.items()}
        sd = layer["diff"] - layer["poly"]
        l2n.register(sd, "sd")
        # Where taps and diffusion share a layer (SG13G2's Activ), the tap layer holds the
        # channels too, so it is cut by the poly as the diffusion is.
        tap = layer["tap"] - layer["poly"]
        l2n.register(tap, "tap_conductor")
        stack, plate = self.settings["stack"], self.settings["mim"]
        conductors = {"tap", "poly", "licon", self.settings["first_metal"]} | {name for step in stack for name in step}
        l2n.connect(sd)
        l2n.connect(tap)
        for name in sorted((conductors - {"tap"}) | {plate["plate"]}):
            l2n.connect(layer[name])
        for lower in (sd, tap, layer["poly"]):
            l2n.connect(lower, layer["licon"])
        l2n.connect(layer["licon"], layer[self.settings["first_metal"]])
        # A cut on a MIM's top plate lands on the plate, not on the metal of the bottom plate
        # under it, so the two plates stay apart.
        on_plate = layer[plate["cut"]] & layer[plate["plate"]]
        l2n.register(on_plate, f"{plate['cut']}_plate")
        l2n.connect(on_plate)
        l2n.connect(layer[plate["plate"]], on_plate)
        l2n.connect(on_plate, layer[plate["upper"]])
        for lower, cut, upper in stack:
            region = layer[cut]
            if cut == plate["cut"] and lower == plate["lower"]:
                region = layer[cut] - layer[plate["plate"]]
                l2n.register(region, f"{cut}_{lower}")
                l2n.connect(region)
            l2n.connect(layer[lower], region)
            l2n.connect(region, layer[upper])
        for name, index in self.label_index.items():
            text = l2n.make_text_layer(index, f"{name}_label")
            l2n.connect(layer[name], text)
        l2n.extract_netlist()
        # the probes read the conductors as connected, not the drawn layers they come from
        conducting = dict(layer, sd=sd, tap=tap)
        self.netlist = (l2n, conducting)
        return self.netlist

    def net_at(self, layer_name, x, y):
        """The label of the net of a conductor at a point in dbu: '' where it has none, None where
        no conductor is there."""
        l2n, layer = self.connect()
        net = l2n.probe_net(layer[layer_name], db.Point(int(round(x)), int(round(y))))
        if net is None:
            return None
        return net.name or ""

    def net_id(self, layer_name, x, y):
        """The net of a conductor at a point in dbu, named or not, to compare nets; None where absent."""
        l2n, layer = self.connect()
        net = l2n.probe_net(layer[layer_name], db.Point(int(round(x)), int(round(y))))
        return None if net is None else net.expanded_name()


# -------------------------------------------------------------------- gates -----

def gate_boxes(geometry):
    """Every gate (poly over diffusion) as its box in dbu, with how it sits in nwell."""
    return gates_in(geometry.regions)


def gates_in(regions):
    """The gates of merged poly, diff and nwell regions, each with its polygon and box; well is
    "in" for a gate wholly inside nwell, "out" for one clear of it and "partly" otherwise."""
    gates = (regions["poly"] & regions["diff"]).merged()
    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        gate = db.Region(polygon)
        if (gate & regions["nwell"]).is_empty():
            well = "out"
        else:
            well = "in" if (gate - regions["nwell"]).is_empty() else "partly"
        found.append({"polygon": polygon, "box": box, "area": polygon.area(), "pmos": well != "out", "well": well,
                      "x": (box.left + box.right) / 2, "y": (box.bottom + box.top) / 2})
    return found


def gate_rows(gates):
    """Gates grouped into rows of overlapping height, bottom up, each left to right."""
    rows = []
    for gate in sorted(gates, key=lambda gate: (gate["box"].bottom, gate["box"].left)):
        for row in rows:
            if gate["box"].bottom < row["top"] and gate["box"].top > row["bottom"]:
                row["gates"].append(gate)
                row["top"] = max(row["top"], gate["box"].top)
                row["bottom"] = min(row["bottom"], gate["box"].bottom)
                break
        else:
            rows.append({"gates": [gate], "bottom": gate["box"].bottom, "top": gate["box"].top})
    rows.sort(key=lambda row: row["bottom"])
    for row in rows:
        row["gates"].sort(key=lambda gate: gate["x"])
    return rows


def match_rows(geometry, record, report):
    """The GDS's gate rows against the record's rows, bottom up; None where they do not match."""
    rows = gate_rows(gate_boxes(geometry))
    names = record["order"]
    if len(rows) != len(names):
        report.add("rows", "all", False, f"the GDS holds {len(rows)} rows of gates, the record {len(names)}")
        return None
    matched = {}
    for name, row in zip(names, rows):
        expected = record["rows"][name]
        count = len(row["gates"])
        pmos = expected["kind"] == "pmos"
        # a PMOS gate lies wholly in nwell and an NMOS gate wholly outside it
        wrong = [gate for gate in row["gates"] if gate["well"] != ("in" if pmos else "out")]
        problem = ""
        if count != len(expected["fingers"]):
            problem = f"{count} gates in the GDS, {len(expected['fingers'])} fingers in the record"
        elif wrong:
            partly = sum(gate["well"] == "partly" for gate in wrong)
            rest = len(wrong) - partly
            where = geometry.place(wrong[0]["x"], wrong[0]["y"])
            if pmos:
                problem = f"{len(wrong)} of {count} gates not wholly in nwell ({partly} partly, {rest} outside)"
            else:
                problem = f"{len(wrong)} of {count} gates in nwell ({partly} partly, {rest} wholly)"
            problem += f", the first at {where}"
        report.add("rows", name, not problem, problem or f"{count} gates, as the record lists")
        if count == len(expected["fingers"]):
            matched[name] = [dict(gate, owner=owner) for gate, owner in zip(row["gates"], expected["fingers"])]
    return matched


# ---------------------------------------------------------------- centroids -----

def centroid(gates):
    """The centroid of a set of gates, each weighted by its area, in dbu."""
    area = sum(gate["area"] for gate in gates)
    return (sum(gate["x"] * gate["area"] for gate in gates) / area, sum(gate["y"] * gate["area"] for gate in gates) / area)


def centroid_offset(first, second):
    """The distance between two devices' centroids, in dbu."""
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    return math.hypot(x1 - x0, y1 - y0)


def check_centroids(geometry, record, rows, report):
    """Each matched group's centroids within one grid step; returns each group's offset in um."""
    grid = geometry.kit["layout"]["grid_um"]
    offsets = {}
    for name, row, devices in record["groups"]:
        if row not in rows:
            report.add("centroid", name, False, f"row {row} does not match the record")
            continue
        half = len(devices) // 2
        sides = [[gate for gate in rows[row] if gate["owner"] in devices[:half]],
                 [gate for gate in rows[row] if gate["owner"] in devices[half:]]]
        if not sides[0] or not sides[1]:
            report.add("centroid", name, False, f"no gate of {' or '.join(devices)} in row {row}")
            continue
        offset = geometry.um(centroid_offset(*sides))
        offsets[name] = offset
        report.add("centroid", name, offset <= grid + 1e-9,
                   f"centroids {1000 * offset:.1f} nm apart (at most {1000 * grid:g} nm), "
                   f"{len(sides[0])} and {len(sides[1])} fingers", offset)
    return offsets


def worst_offset(offsets):
    """The group with the greatest centroid offset; of equal offsets the first is kept."""
    if not offsets:
        raise LayoutCheckError("no centroid offset to pick the worst from")
    name = max(offsets, key=lambda key: offsets[key])
    return name, offsets[name]


def check_owners(geometry, record, rows, report):
    """The record's owners against the wiring: each device's fingers share one gate net, and
    the two sides of a group have different ones, so a finger wired as the other device fails."""
    for name, row, devices in record["groups"]:
        if row not in rows:
            report.add("owners", name, False, f"row {row} does not match the record")
            continue
        nets = {}
        for gate in rows[row]:
            if gate["owner"] in devices:
                box = gate["box"]
                nets.setdefault(gate["owner"], set()).add(
                    geometry.net_id("poly", (box.left + box.right) / 2, (box.bottom + box.top) / 2))
        split = [device for device, found in nets.items() if len(found) != 1]
        half = len(devices) // 2
        sides = [set().union(*(nets.get(device, set()) for device in part)) for part in (devices[:half], devices[half:])]
        if split:
            report.add("owners", name, False, f"the fingers of {', '.join(split)} sit on more than one gate net")
        elif sides[0] & sides[1]:
            report.add("owners", name, False, f"{'/'.join(devices)}: both sides share a gate net")
        else:
            report.add("owners", name, True, f"each device's fingers on one gate net, the two sides on different nets")


# ------------------------------------------------------------------ dummies -----

def check_dummies(geometry, record, rows, report):
    """Each matched group's fingers run between two dummies whose gate and diffusion are on the row's rail."""
    step = geometry.kit["layout"]["grid_um"] / geometry.dbu
    for name, row, devices in record["groups"]:
        if row not in rows:
            report.add("dummy", name, False, f"row {row} does not match the record")
            continue
        gates = rows[row]
        owned = [index for index, gate in enumerate(gates) if gate["owner"] in devices]
        rail = record["rows"][row]["rail"]
        for side, index in (("left", owned[0] - 1), ("right", owned[-1] + 1)):
            if not 0 <= index < len(gates) or gates[index]["owner"] != record["dummy"]:
                report.add("dummy", name, False, f"the {side} end of {'/'.join(devices)} is no dummy finger in the record")
                continue
            box = gates[index]["box"]
            y = (box.bottom + box.top) / 2
            nets = {"gate": geometry.net_at("poly", (box.left + box.right) / 2, y),
                    "left diffusion": geometry.net_at("sd", box.left - step, y),
                    "right diffusion": geometry.net_at("sd", box.right + step, y)}
            wrong = [f"{what} on {net or 'no named net'}" for what, net in nets.items() if net != rail]
            report.add("dummy", name, not wrong,
                       f"{side} dummy: " + (", ".join(wrong) if wrong else f"gate and both diffusions on {rail}"))


# -------------------------------------------------------------------- rings -----

def ring_loops(region):
    """The polygons of a merged region that close round exactly one hole."""
    return [polygon for polygon in region.each() if polygon.holes() == 1]


def drawn_taps(geometry, tap):
    """The tap of a ring's kind as drawn, before nwell is applied: p+ tap, or n+ tap as the kit marks it."""
    regions = geometry.regions
    if tap == "p":
        return regions["tap"] & regions["psdm"]
    if geometry.settings["n_tap"] == "nsdm":
        return regions["tap"] & regions["nsdm"]
    return regions["tap"] - regions["psdm"]


def check_rings(geometry, record, gates, report):
    """Each ring a closed loop of tap under closed metal loops on its net, round every gate of its rows and
    contacted; the n+ ring's tap enclosed by NWell. Returns each ring's longest stretches without a cut."""
    nwell = geometry.regions["nwell"]
    gaps = {}
    for name, tap, net, members in record["rings"]:
        drawn = drawn_taps(geometry, tap)
        loops = ring_loops((drawn - nwell if tap == "p" else drawn & nwell).merged())
        if len(loops) != 1:
            report.add("ring", name, False, f"no closed loop of {tap}+ tap" if not loops else
                       f"{len(loops)} closed loops of {tap}+ tap, not one")
            continue
        loop = loops[0]
        # the cuts are placed on the tap as drawn, which a well edge across it does not change
        whole = drawn.merged().interacting(db.Region(loop))
        outlines = ring_loops(whole)
        if check_ring(geometry, name, tap, net, members, loop, gates, report):
            gaps.update(check_contacts(geometry, name, outlines[0] if len(outlines) == 1 else loop, report))
        if tap == "n":
            check_well(geometry, name, whole, report)
    return gaps


def check_ring(geometry, name, tap, net, members, loop, gates, report):
    """The metal loops over a tap loop, their net and the gates inside; False where its contacts are not judged."""
    checked = geometry.settings
    regions = geometry.regions
    hole = db.Polygon(list(loop.each_point_hole(0)))
    metals = {}
    for layer in checked["ring_metals"]:
        over = [polygon for polygon in ring_loops(regions[layer].merged())
                if not (db.Region(polygon) & db.Region(loop)).is_empty()
                and polygon.bbox().contains(loop.bbox().center())]
        metals[layer] = over
    missing = [layer for layer, found in metals.items() if not found]
    if missing:
        report.add("ring", name, False, f"the {tap}+ tap loop has no closed loop of {' or '.join(missing)} over it")
        return False
    label = geometry.net_at("met1", *edge_point(loop))
    if label != net:
        report.add("ring", name, False, f"the ring's met1 is on {label or 'no named net'}, not {net}")
        return False

    # every gate of the ring's kind: NMOS in the p+ ring, PMOS in the n+ ring
    member_gates = [gate for gate in gates if gate["pmos"] == (tap == "n")]
    kind = "PMOS" if tap == "n" else "NMOS"
    outside = [gate for gate in member_gates if not inside_hole(gate["box"], hole)]
    if not member_gates:
        report.add("ring", name, False, f"no {kind} gate found for the ring round rows {', '.join(members)}")
        return False
    report.add("ring", name, not outside,
               f"closed {tap}+ tap, {' and '.join(checked['ring_metals'])} loop on {net}, round "
               + (f"all {len(member_gates)} {kind} gates" if not outside else
                  f"{len(member_gates) - len(outside)} of {len(member_gates)} {kind} gates; "
                  f"{len(outside)} outside"))
    return True


def edge_point(loop):
    """A point on the ring itself: the middle of its bottom band."""
    box = loop.bbox()
    hole = min(point.y for point in loop.each_point_hole(0))
    return (box.left + box.right) / 2, (box.bottom + hole) / 2


def inside_hole(box, hole):
    return (db.Region(box) - db.Region(hole)).is_empty()


# ----------------------------------------------------------------- contacts -----

def check_contacts(geometry, name, loop, report):
    """The longest stretch of each ring cut along a side against one pitch, and round a corner against the
    kit's corner bound; returns the figures by (ring, cut, where)."""
    hole = db.Polygon(list(loop.each_point_hole(0)))
    gaps = {}
    for entry in geometry.settings["ring_cuts"]:
        cut = entry["cut"]
        try:
            stretches = cut_stretches(loop, hole, geometry.regions[cut])
        except LayoutCheckError as error:
            report.add("contacts", name, False, str(error))
            continue
        for side, bound, words in ((True, entry["pitch"], "along a side"), (False, entry["corner"], "round a corner")):
            found = [stretch for stretch in stretches if stretch["side"] is side]
            if not found:
                report.add("contacts", name, not side,
                           f"no two {cut} in line on a side" if side else f"a {cut} in line at every corner")
                continue
            longest = max(found, key=lambda stretch: stretch["length"])
            gap = geometry.um(longest["length"])
            gaps[(name, cut, words)] = gap
            report.add("contacts", name, gap <= bound + 1e-9,
                       f"longest stretch without a {cut} ({entry['joins']}) {words} {gap:.3f} um at "
                       f"{geometry.place(*longest['at'])} (at most {bound:g} um)", gap)
    return gaps


def cut_stretches(loop, hole, cuts):
    """The stretches of the ring's centre line between neighbouring cuts, in dbu, in order round the ring.

    The ring is a rectangle round a rectangular hole; each cut on it is projected onto the centre
    line of its bar. A stretch between two cuts of one bar is a side stretch; one between the cuts
    of two bars is a corner stretch, as is the loop round a single cut.
    """
    outer, inner = loop.bbox(), hole.bbox()
    if loop.num_points_hull() != 4 or hole.num_points() != 4:
        raise LayoutCheckError(f"the ring at {outer} is not a rectangle round a rectangular hole")
    x0, y0 = (outer.left + inner.left) / 2, (outer.bottom + inner.bottom) / 2
    x1, y1 = (outer.right + inner.right) / 2, (outer.top + inner.top) / 2
    width, height = x1 - x0, y1 - y0
    perimeter = 2 * (width + height)

    def point(position):
        position %= perimeter
        for start, end, size in (((x0, y0), (x1, y0), width), ((x1, y0), (x1, y1), height),
                                 ((x1, y1), (x0, y1), width), ((x0, y1), (x0, y0), height)):
            if position <= size:
                share = position / size
                return start[0] + share * (end[0] - start[0]), start[1] + share * (end[1] - start[1])
            position -= size
        return x0, y0

    spans = []
    for cut in (cuts & db.Region(loop)).each():
        box = cut.bbox()
        cx, cy = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        # A cut in a corner square belongs to the bar whose centre line it sits on, and one on
        # both lines to the bottom or top bar, which run the ring's full width.
        bars = [(abs(cy - y0), 0, cx - x0, box.width()) if cy < inner.bottom else None,
                (abs(cx - x1), 1, width + cy - y0, box.height()) if cx > inner.right else None,
                (abs(cy - y1), 0, width + height + x1 - cx, box.width()) if cy > inner.top else None,
                (abs(cx - x0), 1, 2 * width + height + y1 - cy, box.height()) if cx < inner.left else None]
        bar = min((index for index, entry in enumerate(bars) if entry), key=lambda index: bars[index][:2])
        _, _, start, size = bars[bar]
        spans.append(((start - size / 2) % perimeter, size, bar))
    if not spans:
        return [{"length": perimeter, "side": False, "at": point(0)}]
    spans.sort()
    found = []
    for index, (start, size, bar) in enumerate(spans):
        following = spans[(index + 1) % len(spans)]
        gap = (following[0] - (start + size)) % perimeter if len(spans) > 1 else perimeter - size
        found.append({"length": gap, "side": len(spans) > 1 and bar == following[2], "at": point(start + size + gap / 2)})
    return found


# --------------------------------------------------------------------- well -----

# how far out the NWell edge is looked for round the n+ tap
WELL_REACH_UM = 2.0


def check_well(geometry, name, taps, report):
    """The least NWell enclosure of the n+ ring's drawn tap against the kit's rule."""
    bound = geometry.settings["well"]
    least, at = well_enclosure(geometry, taps, geometry.regions["nwell"])
    if least is None:
        report.add("well", name, True, f"NWell encloses the n+ tap by more than {WELL_REACH_UM:g} um", WELL_REACH_UM)
        return
    report.add("well", name, least >= bound - 1e-9,
               f"least NWell enclosure of the n+ tap {least:.3f} um at {at} (at least {bound:g} um)", least)


def well_enclosure(geometry, taps, nwell):
    """The least enclosure in um and its place; negative where the tap leaves NWell, None beyond the reach."""
    outside = taps - nwell
    if outside.is_empty():
        reach = int(round(WELL_REACH_UM / geometry.dbu))
        pairs = list(nwell.enclosing_check(taps, reach).each())
        if not pairs:
            return None, None
        least = min(pairs, key=lambda pair: (pair.distance(), pair.second.bbox().center().x,
                                             pair.second.bbox().center().y))
        centre = least.second.bbox().center()
        return geometry.um(least.distance()), geometry.place(centre.x, centre.y)

    # The depth of the tap outside NWell is how far NWell must grow to cover it, found by halving
    # in dbu; KLayout's sizing is exact for the straight edges a pull-back leaves.
    def covered(grow):
        return (outside - nwell.sized(grow)).is_empty()

    low, high = 0, 1
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    centre = (outside - nwell.sized(low)).bbox().center()
    return -geometry.um(high), geometry.place(centre.x, centre.y)


# -------------------------------------------------------------------- check -----

def check(gds_path, record_path, kit):
    """Every rule on one GDS; returns the report, whose lines are printed one an item."""
    settings(kit)
    record = read_record(record_path)
    geometry = Geometry(gds_path, kit)
    if geometry.cell.name != record["cell"]:
        raise LayoutCheckError(f"the record is of cell {record['cell']}, the GDS's top cell is {geometry.cell.name}")
    report = Report()
    gates = gate_boxes(geometry)
    rows = match_rows(geometry, record, report)
    check_rings(geometry, record, gates, report)
    if rows is not None:
        offsets = check_centroids(geometry, record, rows, report)
        if offsets:
            report.worst = worst_offset(offsets)
        check_owners(geometry, record, rows, report)
        check_dummies(geometry, record, rows, report)
    return report
