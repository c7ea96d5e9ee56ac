# ------------------------------------------------------------------------------
# rules.py : LU.b and wide-metal spaces, own measurement
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .gds import read_top
from .kits import KitError

ROLES = ("activ", "psd", "nsd_block", "nwell", "pwell_block", "digisub")
WIDE_KEYS = ("rule", "metal", "wider_um", "run_um", "space_um")
# corners of the disc that grows the ties; drawn inside the circle, it falls
# 0.4 nm short at 20 um, so a point is never taken as nearer than it is
DISC_CORNERS = 512


class RulesError(Exception):
    pass


@dataclass
class Item:
    rule: str
    layer: str
    passed: bool
    text: str
    figure: float = math.nan
    place: tuple = ()


@dataclass
class Report:
    items: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.items) and all(item.passed for item in self.items)

    def lines(self):
        found = [f"{'PASS' if item.passed else 'FAIL'}  {item.rule:<8}{item.layer:<11}{item.text}"
                 for item in self.items]
        found.append(f"RULES {'PASS' if self.passed else 'FAIL'}")
        return found


# ------------------------------------------------------------------- inputs -----

def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def settings(kit):
    """The kit's [rulecheck] table: the layer roles of LU.b, the tie reach and the wide-metal rules."""
    table = kit.get("rulecheck")
    if not isinstance(table, dict):
        raise KitError(f"kit {kit['name']} has no [rulecheck] table: LU.b and the wide-metal spaces are "
                       f"written for SG13G2 alone")
    try:
        roles = {role: table[role] for role in ROLES}
        reach = table["tie_reach_um"]
        wide = [dict(entry) for entry in table["wide"]]
        if not positive(reach) or not wide or not all(isinstance(name, str) for name in roles.values()):
            raise ValueError("a garbled entry")
        for entry in wide:
            if set(entry) - set(WIDE_KEYS) - {"not_in"} or not set(WIDE_KEYS) <= set(entry) \
                    or not all(positive(entry[key]) for key in WIDE_KEYS[2:]):
                raise ValueError(f"a garbled wide rule {entry}")
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"kit {kit['name']}: [rulecheck] needs {', '.join(ROLES)}, tie_reach_um and wide "
                       f"({type(error).__name__}: {error})") from None
    names = set(roles.values()) | {entry["metal"] for entry in wide} | {entry["not_in"] for entry in wide
                                                                         if "not_in" in entry}
    missing = sorted(name for name in names if name not in kit.get("layers", {}))
    if missing:
        raise KitError(f"kit {kit['name']}: [layers] has no {', '.join(missing)}")
    return {"roles": roles, "reach": reach, "wide": wide, "layers": sorted(names)}


def read_regions(gds_path, kit, names):
    """The merged layers of the top cell, flattened, and the database unit in um."""
    path = Path(gds_path)
    layout, cell = read_top(path, RulesError)
    regions = {name: db.Region(cell.begin_shapes_rec(layout.layer(*kit["layers"][name]))).merged()
               for name in names}
    if all(region.is_empty() for region in regions.values()):
        raise RulesError(f"{path.name}: {cell.name} has no shape on any layer the rules read")
    return layout.dbu, regions


# ------------------------------------------------------------------- LU.b -------

def latchup_layers(regions, roles):
    """The N+ area in PWell and the substrate ties, derived as the kit's deck derives them."""
    layer = {role: regions[name] for role, name in roles.items()}
    outline = layer["digisub"] - layer["digisub"].sized(-1)
    pwell_out = layer["nwell"] + layer["pwell_block"] + outline
    area = layer["activ"] - layer["psd"] - layer["nsd_block"] - pwell_out
    ties = (layer["activ"] & layer["psd"]) - pwell_out
    return area.merged(), ties.merged()


def grown(ties, edges, radius):
    """The ties grown by a radius in dbu, each edge swept as a capsule."""
    region = ties.dup()
    corners = [db.Vector(round(radius * math.cos(2 * math.pi * index / DISC_CORNERS)),
                         round(radius * math.sin(2 * math.pi * index / DISC_CORNERS))) for index in range(DISC_CORNERS)]
    for edge in edges:
        region.insert(db.Polygon([edge.p1 + corner for corner in corners]))
        normal = db.Vector(round(-edge.dy() * radius / edge.length()), round(edge.dx() * radius / edge.length()))
        region.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
    return region.merged()


def farthest(area, ties):
    """The greatest distance from a point of the area to the nearest tie, in dbu, and a point there.

    The area outside the ties grown by a radius is empty exactly when no point of it lies
    farther than that radius, so the radius is bisected to one dbu. The distance returned is
    the least radius that leaves nothing out, and the point lies less than one dbu nearer.
    """
    edges = list(ties.edges().each())
    rest = area - ties
    box = area.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        part = area - grown(ties, edges, middle)
        if part.is_empty():
            high = middle
        else:
            low, rest = middle, part
    centre = min((polygon.bbox().center() for polygon in rest.each()), key=lambda point: (point.x, point.y))
    return high, (centre.x, centre.y)


def check_latchup(regions, setup, dbu):
    area, ties = latchup_layers(regions, setup["roles"])
    reach = setup["reach"]
    if area.is_empty():
        return Item("LU.b", "N+ area", True, "no N+ area in PWell")
    if ties.is_empty():
        return Item("LU.b", "N+ area", False, "N+ area in PWell and no substrate tie", math.inf)
    distance, (x, y) = farthest(area, ties)
    passed = distance <= round(reach / dbu)
    distance, place = distance * dbu, (x * dbu, y * dbu)
    return Item("LU.b", "N+ area", passed,
                f"farthest point {distance:.3f} um from a substrate tie, at ({place[0]:.3f}, {place[1]:.3f}) "
                f"(at most {reach:g} um)", distance, place)


# ------------------------------------------------------------- wide metal -------

def check_wide(regions, entry, dbu):
    """The least space beside the part of a metal wider than the rule's width, over a run above its length.

    Each edge of the wide part that is an edge of the metal is measured against every edge
    of the metal, with no shielding, so no other shape or the line itself can hide a neighbour.
    """
    rule, name = entry["rule"], entry["metal"]
    wider, run, space = entry["wider_um"], entry["run_um"], entry["space_um"]
    terms = f"beside a line wider than {wider:g} um over a run above {run:g} um"
    metal = regions[name]
    if metal.is_empty():
        return Item(rule, name, True, "no shapes")
    lines = metal - regions[entry["not_in"]] if "not_in" in entry else metal
    half = round(wider / 2 / dbu)
    wide = lines.sized(-half).sized(half) & lines
    if wide.is_empty():
        return Item(rule, name, True, f"no line wider than {wider:g} um")
    sides = wide.edges() & metal.edges()
    pairs = sides.separation_check(metal.edges(), round(2 * space / dbu), False, db.Edges.Projection, None, None, None)
    judged = []
    for pair in pairs.each():
        if min(pair.first.length(), pair.second.length()) > round(run / dbu):
            centre = pair.bbox().center()
            judged.append((pair.distance(), centre.x, centre.y))
    if not judged:
        return Item(rule, name, True, f"no space under {2 * space:g} um {terms}")
    least, x, y = min(judged)
    place = (x * dbu, y * dbu)
    return Item(rule, name, least >= round(space / dbu),
                f"least space {least * dbu:.3f} um at ({place[0]:.3f}, {place[1]:.3f}) {terms} "
                f"(at least {space:g} um)", least * dbu, place)


# -------------------------------------------------------------------- check -----

def check(gds_path, kit):
    """LU.b and every wide-metal rule of the kit on one GDS; the report prints one line an item."""
    setup = settings(kit)
    dbu, regions = read_regions(gds_path, kit, setup["layers"])
    report = Report()
    report.items.append(check_latchup(regions, setup, dbu))
    for entry in setup["wide"]:
        report.items.append(check_wide(regions, entry, dbu))
    return report
