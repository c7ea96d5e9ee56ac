# ------------------------------------------------------------------------------
# lef.py : LEF abstract of a built cell, read from its GDS
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from howlsize.gds import read_top
from howlsize.kits import KitError, expanded
from howlsize.layout.geometry import LayoutError
from howlsize.layout.vias import stack_of

# direction and use of each port, in the cell's order
PINS = {
    "tankp": ("INOUT", "ANALOG"),
    "tankn": ("INOUT", "ANALOG"),
    "en":    ("INPUT", "SIGNAL"),
    "ibias": ("INPUT", "ANALOG"),
    "vdd":   ("INOUT", "POWER"),
    "vss":   ("INOUT", "GROUND"),
}


class LefError(Exception):
    pass


@dataclass
class Metal:
    role: str
    lef: str
    layer: tuple
    label: tuple


@dataclass
class Abstract:
    cell: str
    kit: str
    dbu: float
    boundary: db.Box
    metals: list
    # {port: [(metal role, polygon)]}, in the order of PINS
    pins: dict = field(default_factory=dict)
    # {metal role: [polygon]}
    obstructions: dict = field(default_factory=dict)

    def lef_name(self, role):
        return next(metal.lef for metal in self.metals if metal.role == role)

    def um(self, value):
        return f"{value * self.dbu:.3f}"


# ------------------------------------------------------------------- kit --------

def metals_of(kit):
    """The kit's routing metals from the bottom up, each with its LEF name, GDS layer and label layer.
    The order is that of the kit's conductor stack, and [lef.metals] must name every metal of it."""
    try:
        order, _ = stack_of(kit)
    except LayoutError as error:
        raise LefError(str(error)) from None
    names = kit.get("lef", {}).get("metals")
    if not isinstance(names, dict):
        raise LefError(f"kit {kit['name']} has no [lef.metals] table")
    if set(names) != set(order):
        raise LefError(f"kit {kit['name']}: [lef.metals] names {', '.join(sorted(names))}, "
                       f"and the conductor stack holds {', '.join(order)}")
    layers = kit.get("layers", {})
    found = []
    for role in order:
        if role not in layers or role not in layers.get("label", {}):
            raise LefError(f"kit {kit['name']}: [layers] gives no drawing or label layer of {role}")
        found.append(Metal(role, names[role], tuple(layers[role]), tuple(layers["label"][role])))
    return found


def tech_routing_layers(kit):
    """The ROUTING layers of the kit's own tech LEF."""
    text = kit.get("lef", {}).get("tech")
    if not isinstance(text, str):
        raise LefError(f"kit {kit['name']}: [lef] gives no tech LEF")
    try:
        path = Path(expanded(text, "tech LEF"))
    except KitError as error:
        raise LefError(str(error)) from None
    if not path.is_file():
        raise LefError(f"kit {kit['name']}: the tech LEF {path} is missing")
    source = re.sub(r"#.*", "", path.read_text(errors="replace"))
    found = {name for name, body in re.findall(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", source)
             if re.search(r"\bTYPE\s+ROUTING\s*;", body)}
    if not found:
        raise LefError(f"{path.name}: no ROUTING layer found, so it is not a tech LEF")
    return found


# -------------------------------------------------------------- abstract --------

def abstract(gds, kit, pins=PINS):
    """The cell's outline, its ports' metal and all other metal, from the flattened top cell.

    A port's pin is every piece of metal under one of its labels, on the metal the label is on.
    """
    metals = metals_of(kit)
    layout, top = read_top(gds, LefError)
    name = Path(gds).name

    boundary_layer = tuple(kit.get("layers", {}).get("boundary", ()))
    if len(boundary_layer) != 2:
        raise LefError(f"kit {kit['name']}: [layers] gives no boundary layer")
    index = layout.find_layer(*boundary_layer)
    boundary = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    if boundary.is_empty():
        raise LefError(f"{name}: no boundary shape on {boundary_layer[0]}/{boundary_layer[1]}")
    found = Abstract(top.name, kit["name"], layout.dbu, boundary.bbox(), metals)

    # metal and labels
    regions, labels = {}, []
    for metal in metals:
        index = layout.find_layer(*metal.layer)
        regions[metal.role] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        index = layout.find_layer(*metal.label)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, metal.role, db.Point(shape.text.x, shape.text.y)))

    # pins
    owner = {}
    for port in pins:
        placed = [(role, point) for text, role, point in labels if text == port]
        if not placed:
            raise LefError(f"{name}: the port {port} has no label on any metal of {top.name}")
        shapes = []
        for role, point in placed:
            under = [polygon for polygon in regions[role].each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{name}: the label {port} at ({found.um(point.x)}, {found.um(point.y)}) "
                               f"sits on no {found.lef_name(role)}")
            for polygon in under:
                other = owner.setdefault((role, polygon), port)
                if other != port:
                    raise LefError(f"{name}: the ports {other} and {port} are labelled on one piece of "
                                   f"{found.lef_name(role)} at {box_text(found, polygon.bbox())}")
                if (role, polygon) not in shapes:
                    shapes.append((role, polygon))
        found.pins[port] = shapes

    # obstructions
    for metal in metals:
        rest = [polygon for polygon in regions[metal.role].each() if (metal.role, polygon) not in owner]
        if rest:
            found.obstructions[metal.role] = rest

    outside = [(metal.lef, region.bbox()) for metal in metals
               if not (region := regions[metal.role] - db.Region(found.boundary)).is_empty()]
    if outside:
        raise LefError(f"{name}: {outside[0][0]} lies outside the boundary at {box_text(found, outside[0][1])}")
    reachable(found)
    return found


def box_text(found, box):
    return f"({found.um(box.left)}, {found.um(box.bottom)}; {found.um(box.right)}, {found.um(box.top)})"


def reachable(found):
    """Every pin shape must meet a side of the outline, or lie on a metal above every obstruction,
    because the tile of the next release reaches the pins from outside the cell."""
    order = [metal.role for metal in found.metals]
    wiring = max((order.index(role) for role in found.obstructions), default=-1)
    side = found.boundary
    for port, shapes in found.pins.items():
        for role, polygon in shapes:
            box = polygon.bbox()
            on_side = box.left == side.left or box.right == side.right or box.bottom == side.bottom or box.top == side.top
            if not on_side and order.index(role) <= wiring:
                raise LefError(f"PIN {port} on {found.lef_name(role)} at {box_text(found, box)} meets no side of "
                               f"the cell and lies under its wiring on {found.lef_name(order[wiring])}")


# ----------------------------------------------------------------- write --------

def rectangles(polygons):
    """Each polygon as rectangles (trapezoids where an edge is not Manhattan), bottom up, left to right."""
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted(pieces.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().top,
                                                     piece.bbox().right, str(piece)))


def shape_lines(found, polygons, indent):
    lines = []
    for piece in rectangles(polygons):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {found.um(box.left)} {found.um(box.bottom)} {found.um(box.right)} "
                         f"{found.um(box.top)} ;")
        else:
            points = " ".join(f"{found.um(point.x)} {found.um(point.y)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(found, pins=PINS):
    box = found.boundary
    lines = [
        "# " + "-" * 78,
        f"# {found.cell}.lef : abstract of {found.cell} on {found.kit}, generated by howlsize",
        "# " + "-" * 78,
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {found.cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {found.cell} ;",
        f"  ORIGIN {found.um(-box.left)} {found.um(-box.bottom)} ;",
        f"  SIZE {found.um(box.width())} BY {found.um(box.height())} ;",
    ]
    for port, shapes in found.pins.items():
        direction, use = pins[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in found.metals:
            polygons = [polygon for role, polygon in shapes if role == metal.role]
            if polygons:
                lines.append(f"      LAYER {metal.lef} ;")
                lines += shape_lines(found, polygons, "        ")
        lines += ["    END", f"  END {port}"]
    if found.obstructions:
        lines.append("  OBS")
        for metal in found.metals:
            if metal.role in found.obstructions:
                lines.append(f"    LAYER {metal.lef} ;")
                lines += shape_lines(found, found.obstructions[metal.role], "      ")
        lines.append("  END")
    lines += [f"END {found.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds, kit, out, pins=PINS):
    """Writes the LEF of the GDS's top cell to out; returns its abstract. Every LEF layer name must be
    a ROUTING layer of the kit's tech LEF."""
    routing = tech_routing_layers(kit)
    missing = [metal.lef for metal in metals_of(kit) if metal.lef not in routing]
    if missing:
        raise LefError(f"kit {kit['name']}: {', '.join(missing)} is no ROUTING layer of its tech LEF")
    found = abstract(gds, kit, pins)
    Path(out).write_text(lef_text(found, pins))
    return found


def summary(found):
    box = found.boundary
    layers = " ".join(found.lef_name(role) for role in found.obstructions)
    return (f"{found.cell} {found.um(box.width())} x {found.um(box.height())} um, {len(found.pins)} pins, "
            f"OBS on {layers or 'no metal'}")
