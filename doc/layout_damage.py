# ------------------------------------------------------------------------------
# layout_damage.py : random layout damages scored against check-layout
# ------------------------------------------------------------------------------
# .venv/bin/python doc/layout_damage.py --seed N --count M [--gds PATH] [--record PATH] [--kit KIT] [--out FOLDER]

import argparse
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db
import numpy as np

from howlsize import layoutcheck
from howlsize.kits import KitError, load_kit

ROOT = Path(__file__).resolve().parents[1]

KINDS = ("ring piece", "finger moved", "dummy deleted", "ring contact", "well pulled back", "well notched")
BASE_LAYERS = ("nwell", "diff", "tap", "poly")
PIECE_UM = (0.2, 2.0)
# how far beyond the n+ ring's tap a pull-back takes the NWell away
WELL_REACH_UM = 2.0


class DamageError(Exception):
    pass


@dataclass
class Damage:
    kind: str
    where: str
    edit: Callable


# ------------------------------------------------------------------- layout -----

def read_layout(path):
    """The GDS flattened into its one top cell, so every edit lands on the drawn shapes."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DamageError(f"{path}: KLayout can't read it: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DamageError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def um(value, dbu):
    return f"{value * dbu:.3f}"


def cut_away(top, layer, region):
    """Removes a region from every drawn shape of a layer that overlaps it."""
    shapes = top.shapes(layer)
    hit = [shape for shape in shapes.each_overlapping(region.bbox())
           if not shape.is_text() and shape.polygon is not None
           and not (db.Region(shape.polygon) & region).is_empty()]
    for shape in hit:
        rest = db.Region(shape.polygon) - region
        shapes.erase(shape)
        shapes.insert(rest)
    return len(hit)


# ------------------------------------------------------------------ scene -----

def hole_box(polygon, centre):
    """The box of the largest hole of a polygon that holds a point, or None."""
    boxes = [db.Polygon(list(polygon.each_point_hole(index))).bbox() for index in range(polygon.holes())]
    boxes = [box for box in boxes if box.contains(centre)]
    return max(boxes, key=lambda box: box.area()) if boxes else None


def ring_band(region, loop, centre):
    """The outer and inner box of the loop of a layer that lies on a tap loop."""
    for polygon in region.each():
        if not polygon.holes() or (db.Region(polygon) & db.Region(loop)).is_empty():
            continue
        inner = hole_box(polygon, centre)
        if inner is not None:
            return polygon.bbox(), inner
    return None


class Scene:
    """The rings, fingers and dummies of the undamaged GDS."""

    def __init__(self, layout, top, kit, record):
        self.dbu = layout.dbu
        self.grid = round(kit["layout"]["grid_um"] / layout.dbu)
        # the ring's layers and cuts are the check's own, from the kit's [layoutcheck]
        try:
            checked = layoutcheck.settings(kit)
        except KitError as error:
            raise DamageError(str(error)) from None
        self.ring_layers = ("tap",) + tuple(checked["ring_metals"])
        self.ring_cuts = tuple(entry["cut"] for entry in checked["ring_cuts"])
        self.well_rule = checked["well"]
        names = BASE_LAYERS + self.ring_layers[1:] + self.ring_cuts
        self.layers = {name: layout.layer(*kit["layers"][name]) for name in dict.fromkeys(names)}
        regions = {name: db.Region(top.begin_shapes_rec(index)).merged() for name, index in self.layers.items()}

        # rings, named by their tap
        self.rings = {}
        for loop in regions["tap"].each():
            if loop.holes() != 1:
                continue
            name = "p" if (db.Region(loop) & regions["nwell"]).is_empty() else "n"
            if name in self.rings:
                raise DamageError(f"more than one {name}+ tap loop")
            centre = db.Polygon(list(loop.each_point_hole(0))).bbox().center()
            bands = {}
            for layer in self.ring_layers:
                bands[layer] = ring_band(regions[layer], loop, centre)
                if bands[layer] is None:
                    raise DamageError(f"the {name}+ tap loop has no closed loop of {layer} on it")
            cuts = {cut: [polygon.bbox() for polygon in regions[cut].interacting(db.Region(loop)).each()]
                    for cut in self.ring_cuts}
            for cut, found in cuts.items():
                if not found:
                    raise DamageError(f"the {name}+ tap loop carries no {cut}")
            self.rings[name] = {"bands": bands, "cuts": cuts}
        if not self.rings:
            raise DamageError("no closed loop of tap in the GDS")

        # fingers, bottom up and left to right
        self.gates = (regions["poly"] & regions["diff"]).merged()
        rows = layoutcheck.gate_rows(layoutcheck.gates_in(regions))
        if len(rows) != len(record["order"]):
            raise DamageError(f"the GDS holds {len(rows)} rows of gates, the record {len(record['order'])}")
        self.fingers, self.dummies, self.pmos = [], [], []
        for row, name in zip(rows, record["order"]):
            listed = record["rows"][name]["fingers"]
            if len(row["gates"]) != len(listed):
                raise DamageError(f"row {name}: {len(row['gates'])} gates in the GDS, "
                                  f"{len(listed)} fingers in the record")
            for index, (gate, owner) in enumerate(zip(row["gates"], listed)):
                finger = {"gate": gate["polygon"], "row": name, "index": index, "count": len(row["gates"]), "owner": owner}
                self.fingers.append(finger)
                if owner == record["dummy"]:
                    self.dummies.append(finger)
                if record["rows"][name]["kind"] == "pmos":
                    self.pmos.append(finger)
        if not self.dummies:
            raise DamageError(f"the record names no finger {record['dummy']!r}")


# ------------------------------------------------------------------ damages -----

def piece_boxes(outer, inner, start, length, grid):
    """The boxes across a ring band that remove a stretch of its centre line, round its corners."""
    x0, y0 = (outer.left + inner.left) / 2, (outer.bottom + inner.bottom) / 2
    x1, y1 = (outer.right + inner.right) / 2, (outer.top + inner.top) / 2
    width, height = x1 - x0, y1 - y0
    perimeter = 2 * (width + height)
    stretches = [(start, min(start + length, perimeter))]
    if start + length > perimeter:
        stretches.append((0, start + length - perimeter))

    def snap(value):
        return int(grid * round(value / grid))

    boxes, offset = [], 0
    for side, size in (("bottom", width), ("right", height), ("top", width), ("left", height)):
        for low, high in stretches:
            a, b = max(low, offset) - offset, min(high, offset + size) - offset
            if b <= a:
                continue
            # a stretch that reaches a corner takes the whole corner square
            if side == "bottom":
                left = outer.left if a <= 0 else snap(x0 + a)
                right = outer.right if b >= size else snap(x0 + b)
                boxes.append((side, "x", db.Box(left, outer.bottom, right, inner.bottom), left, right))
            elif side == "right":
                bottom = outer.bottom if a <= 0 else snap(y0 + a)
                top = outer.top if b >= size else snap(y0 + b)
                boxes.append((side, "y", db.Box(inner.right, bottom, outer.right, top), bottom, top))
            elif side == "top":
                right = outer.right if a <= 0 else snap(x1 - a)
                left = outer.left if b >= size else snap(x1 - b)
                boxes.append((side, "x", db.Box(left, inner.top, right, outer.top), left, right))
            else:
                top = outer.top if a <= 0 else snap(y1 - a)
                bottom = outer.bottom if b >= size else snap(y1 - b)
                boxes.append((side, "y", db.Box(outer.left, bottom, inner.left, top), bottom, top))
        offset += size
    return boxes


def ring_piece(rng, scene):
    ring = sorted(scene.rings)[rng.integers(len(scene.rings))]
    layer = scene.ring_layers[rng.integers(len(scene.ring_layers))]
    outer, inner = scene.rings[ring]["bands"][layer]
    step_um = scene.grid * scene.dbu
    length = scene.grid * int(round(rng.uniform(*PIECE_UM) / step_um))
    perimeter = outer.width() + inner.width() + outer.height() + inner.height()
    start = scene.grid * int(rng.integers(int(perimeter // scene.grid)))
    boxes = piece_boxes(outer, inner, start, length, scene.grid)
    spans = ", ".join(f"{side} {axis} {um(low, scene.dbu)}..{um(high, scene.dbu)}"
                      for side, axis, _, low, high in boxes)
    where = f"ring {ring} {layer}, {um(length, scene.dbu)} um at {spans}"
    region = db.Region([box for _, _, box, _, _ in boxes])
    index = scene.layers[layer]

    def edit(top):
        if not cut_away(top, index, region):
            raise DamageError(f"no {layer} shape under the piece at {spans}")

    return Damage("ring piece", where, edit)


def finger_moved(rng, scene):
    finger = scene.fingers[rng.integers(len(scene.fingers))]
    direction = (-1, 1)[rng.integers(2)]
    gate = finger["gate"]
    shift = db.Trans(db.Vector(direction * scene.grid, 0))
    others = scene.gates - db.Region(gate)
    poly = scene.layers["poly"]
    box = gate.bbox()
    side = "left" if direction < 0 else "right"
    where = (f"row {finger['row']} finger {finger['index'] + 1} of {finger['count']} ({finger['owner']}) "
             f"at x {um(box.left, scene.dbu)}, {scene.grid * scene.dbu * 1000:g} nm {side}")

    def edit(top):
        shapes = top.shapes(poly)
        hit = [shape for shape in shapes.each_overlapping(box)
               if not shape.is_text() and not (db.Region(shape.polygon) & db.Region(gate)).is_empty()]
        if not hit:
            raise DamageError(f"no poly shape over the gate at {box}")
        # a poly shape shared with other gates keeps its place, and only this gate's piece moves
        if any(not (db.Region(shape.polygon) & others).is_empty() for shape in hit):
            cut_away(top, poly, db.Region(gate))
            shapes.insert(gate.transformed(shift))
            return
        for shape in hit:
            shapes.transform(shape, shift)

    return Damage("finger moved", where, edit)


def dummy_deleted(rng, scene):
    finger = scene.dummies[rng.integers(len(scene.dummies))]
    gate = finger["gate"]
    where = (f"row {finger['row']} finger {finger['index'] + 1} of {finger['count']} "
             f"at x {um(gate.bbox().left, scene.dbu)}")
    poly = scene.layers["poly"]

    def edit(top):
        if not cut_away(top, poly, db.Region(gate)):
            raise DamageError(f"no poly shape over the dummy at {gate.bbox()}")

    return Damage("dummy deleted", where, edit)


def ring_contact(rng, scene):
    cut = scene.ring_cuts[rng.integers(len(scene.ring_cuts))]
    ring = sorted(scene.rings)[rng.integers(len(scene.rings))]
    found = scene.rings[ring]["cuts"][cut]
    box = found[rng.integers(len(found))]
    centre = box.center()
    where = f"ring {ring} {cut} at ({um(centre.x, scene.dbu)}, {um(centre.y, scene.dbu)})"
    index = scene.layers[cut]

    def edit(top):
        if cut_away(top, index, db.Region(box)) != 1:
            raise DamageError(f"not exactly one {cut} shape at {box}")

    return Damage("ring contact", where, edit)


def well_pulled_back(rng, scene):
    if "n" not in scene.rings:
        raise DamageError("no n+ ring to pull the NWell back from")
    outer, inner = scene.rings["n"]["bands"]["tap"]
    side = ("bottom", "right", "top", "left")[rng.integers(4)]
    grid = scene.grid
    width = {"bottom": inner.bottom - outer.bottom, "right": outer.right - inner.right,
             "top": outer.top - inner.top, "left": inner.left - outer.left}[side]
    # the new well edge lies from the middle of the tap up to one grid step short of the rule
    lowest, highest = -(width // 2) // grid, int(round(scene.well_rule / scene.dbu)) // grid - 1
    enclosure = grid * int(rng.integers(lowest, highest + 1))
    length = grid * int(round(rng.uniform(*PIECE_UM) / (grid * scene.dbu)))
    reach = int(round(WELL_REACH_UM / scene.dbu))
    if side in ("bottom", "top"):
        low = outer.left + grid * int(rng.integers((outer.width() - length) // grid + 1))
        high = low + length
        box = (db.Box(low, outer.bottom - reach, high, outer.bottom - enclosure) if side == "bottom" else
               db.Box(low, outer.top + enclosure, high, outer.top + reach))
        axis = "x"
    else:
        low = outer.bottom + grid * int(rng.integers((outer.height() - length) // grid + 1))
        high = low + length
        box = (db.Box(outer.right + enclosure, low, outer.right + reach, high) if side == "right" else
               db.Box(outer.left - reach, low, outer.left - enclosure, high))
        axis = "y"
    where = (f"ring n {side}, NWell edge {um(enclosure, scene.dbu)} um from the tap over {axis} "
             f"{um(low, scene.dbu)}..{um(high, scene.dbu)}")
    index = scene.layers["nwell"]

    def edit(top):
        if not cut_away(top, index, db.Region(box)):
            raise DamageError(f"no NWell shape under the pull-back at {box}")

    return Damage("well pulled back", where, edit)


def well_notched(rng, scene):
    if not scene.pmos:
        raise DamageError("no PMOS finger to notch the NWell under")
    finger = scene.pmos[rng.integers(len(scene.pmos))]
    gate = finger["gate"].bbox()
    grid = scene.grid
    length = grid * int(round(rng.uniform(*PIECE_UM) / (grid * scene.dbu)))
    # the notch reaches into the gate's span, from below the row up to the gate's middle
    left = gate.left - length + grid + grid * int(rng.integers((gate.width() + length - 2 * grid) // grid + 1))
    middle = gate.bottom + grid * ((gate.height() // 2) // grid)
    box = db.Box(left, gate.bottom - int(round(0.5 / scene.dbu)), left + length, middle)
    where = (f"row {finger['row']} finger {finger['index'] + 1} of {finger['count']} ({finger['owner']}), "
             f"NWell off below y {um(middle, scene.dbu)} over x {um(left, scene.dbu)}..{um(left + length, scene.dbu)}")
    index = scene.layers["nwell"]

    def edit(top):
        if not cut_away(top, index, db.Region(box)):
            raise DamageError(f"no NWell shape under the notch at {box}")

    return Damage("well notched", where, edit)


DRAWS = {"ring piece": ring_piece, "finger moved": finger_moved, "dummy deleted": dummy_deleted,
         "ring contact": ring_contact, "well pulled back": well_pulled_back, "well notched": well_notched}


# -------------------------------------------------------------------- check -----

def first_failure(report):
    item = next(item for item in report.items if not item.passed)
    return f"{item.rule} {item.name}: {item.text}"


def run(options):
    kit = load_kit(options.kit)
    gds = Path(options.gds) if options.gds else ROOT / "build" / options.kit / "gds" / "lcosc_core.gds"
    record_file = Path(options.record) if options.record else layoutcheck.record_path(gds)
    for what, path in (("GDS", gds), ("layout record", record_file)):
        if not path.is_file():
            raise DamageError(f"no {what} {path}; build it with `make layout KIT={options.kit}`")
    record = layoutcheck.read_record(record_file)

    layout, top = read_layout(gds)
    scene = Scene(layout, top, kit, record)
    rng = np.random.default_rng(options.seed)
    damages = []
    for _ in range(options.count):
        damages.append(DRAWS[KINDS[rng.integers(len(KINDS))]](rng, scene))

    with tempfile.TemporaryDirectory(prefix="layout_damage_") as scratch:
        folder = Path(options.out) if options.out else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)

        # undamaged copy
        copy = folder / "undamaged.gds"
        layout.write(str(copy))
        report = layoutcheck.check(copy, record_file, kit)
        if not report.passed:
            for line in report.lines():
                print(line)
            raise DamageError(f"the check fails on the undamaged copy of {gds}")
        print(f"undamaged copy of {gds}: {len(report.items)} items pass")
        print(f"seed {options.seed}, {options.count} damages")

        # one damage a copy
        outcome, crashes = [], 0
        width = max((len(damage.where) for damage in damages), default=0)
        for number, damage in enumerate(damages, 1):
            damaged, damaged_top = read_layout(gds)
            damage.edit(damaged_top)
            copy = folder / f"damage_{number:04d}.gds"
            damaged.write(str(copy))
            try:
                report = layoutcheck.check(copy, record_file, kit)
            except Exception as error:
                crashes += 1
                verdict, words = "crashed", f"{type(error).__name__}: {error}"
            else:
                verdict = "caught" if not report.passed else "survived"
                words = first_failure(report) if not report.passed else ""
            if not options.out:
                copy.unlink()
            outcome.append((number, damage, verdict))
            print(f"{number:5d}  {damage.kind:<17}{damage.where:<{width}}  {verdict:<9}{words}".rstrip())

    # counts per kind
    print()
    print(f"{'kind':<18}{'drawn':>6}{'caught':>8}{'survived':>10}{'crashed':>9}")
    tally = Counter((damage.kind, verdict) for _, damage, verdict in outcome)
    for kind in KINDS + ("all",):
        kinds = KINDS if kind == "all" else (kind,)
        counts = [sum(tally[(name, verdict)] for name in kinds) for verdict in ("caught", "survived", "crashed")]
        print(f"{kind:<18}{sum(counts):>6}{counts[0]:>8}{counts[1]:>10}{counts[2]:>9}")

    # survivors
    survivors = [(number, damage) for number, damage, verdict in outcome if verdict == "survived"]
    print()
    print(f"{len(survivors)} of {len(outcome)} damages survived" + (":" if survivors else ""))
    for number, damage in survivors:
        print(f"{number:5d}  {damage.kind:<17}{damage.where}")
    if crashes:
        raise DamageError(f"the check crashed on {crashes} of {len(outcome)} damaged copies")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_damage.py")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--gds", help="the built GDS (default build/KIT/gds/lcosc_core.gds)")
    parser.add_argument("--record", help="the layout's record (default beside the GDS, .fingers.json)")
    parser.add_argument("--out", help="keep the damaged copies in this folder")
    options = parser.parse_args(argv)
    if options.count < 1:
        parser.error("--count must be at least 1")
    try:
        return run(options)
    except (DamageError, KitError, layoutcheck.LayoutCheckError) as error:
        print(f"layout_damage: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
