# ------------------------------------------------------------------------------
# spacing.py : spacing check of drawn and routed shapes
# ------------------------------------------------------------------------------

import math
from collections import namedtuple

from howlsize.layout.routegrid import box_to_units, checked_positive, to_units

Violation = namedtuple(
    "Violation", "layer kind net_a box_a net_b box_b gap_um space_um")


# ==============================================================================
# Spacing check
# ==============================================================================

def box_gaps(a, b):
    return max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])


def gap_box(a, b):
    def between(low_a, high_a, low_b, high_b):
        if high_a <= low_b:
            return high_a, low_b
        if high_b <= low_a:
            return high_b, low_a
        return max(low_a, low_b), min(high_a, high_b)

    x0, x1 = between(a[0], a[2], b[0], b[2])
    y0, y1 = between(a[1], a[3], b[1], b[3])

    # a corner gap has no width on the aligned axis, so give it one unit
    if x0 == x1:
        x0, x1 = x0 - 1, x1 + 1
    if y0 == y1:
        y0, y1 = y0 - 1, y1 + 1
    return x0, y0, x1, y1


def bridges(a, b, width):
    """Rectangles that close the gap between a and b, each at least width wide."""
    dx, dy = box_gaps(a, b)
    if dx >= 0 and dy >= 0:
        spans = []
        for axis in (0, 1):
            low_a, high_a, low_b, high_b = a[axis], a[axis + 2], b[axis], b[axis + 2]
            if high_a > low_b:
                low_a, high_a, low_b, high_b = low_b, high_b, low_a, high_a
            spans.append((max(low_a, high_a - width), min(high_b, low_b + width)))
        return [(spans[0][0], spans[1][0], spans[0][1], spans[1][1])]

    # the gap runs along one axis, the shapes overlap on the other
    across = 0 if dx > 0 else 1
    along = 1 - across
    gap = gap_box(a, b)
    low, high = gap[along], gap[along + 2]
    short = max(0, width - (high - low))
    result = []
    for shift in (short // 2, 0, short):
        box = list(gap)
        box[along], box[along + 2] = low - shift, high + short - shift
        result.append(tuple(box))
    return result


def is_covered(box, rects):
    pieces = [box]
    for rect in rects:
        if not pieces:
            break
        remaining = []
        for piece in pieces:
            if rect[2] <= piece[0] or rect[0] >= piece[2] or \
                    rect[3] <= piece[1] or rect[1] >= piece[3]:
                remaining.append(piece)
                continue
            if piece[1] < rect[1]:
                remaining.append((piece[0], piece[1], piece[2], rect[1]))
            if rect[3] < piece[3]:
                remaining.append((piece[0], rect[3], piece[2], piece[3]))
            low, high = max(piece[1], rect[1]), min(piece[3], rect[3])
            if piece[0] < rect[0]:
                remaining.append((piece[0], low, rect[0], high))
            if rect[2] < piece[2]:
                remaining.append((rect[2], low, piece[2], high))
        pieces = remaining
    return not pieces


def touching_groups(boxes):
    """Indices of boxes that touch or overlap, gathered into connected groups."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(boxes)), key=lambda index: boxes[index])
    for position, a in enumerate(order):
        for b in order[position + 1:]:
            if boxes[b][0] > boxes[a][2]:
                break
            dx, dy = box_gaps(boxes[a], boxes[b])
            if dx <= 0 and dy <= 0 and (dx < 0 or dy < 0):
                parent[root(a)] = root(b)
    groups = {}
    for index in range(len(boxes)):
        groups.setdefault(root(index), []).append(index)
    return sorted(groups.values())


def union_area(boxes):
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    area = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= left and box[2] >= right)
        covered, top = 0, None
        for low, high in spans:
            if top is None or low > top:
                covered += high - low
                top = high
            elif high > top:
                covered += high - top
                top = high
        area += covered * (right - left)
    return area


def _distance(dx, dy, euclidean):
    if euclidean and dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    return max(dx, dy)


def find_violations(items, spaces, cut_layers, euclidean=False):
    """Violations among (layer, net, box, movable) items in integer units.

    Pairs of two fixed items are not checked.
    """
    by_layer = {}
    same_net = {}
    for item in items:
        by_layer.setdefault(item[0], []).append(item)
        if item[1] is not None:
            same_net.setdefault((item[0], item[1]), []).append(item[2])

    found = []
    for layer in sorted(by_layer):
        space = spaces[layer]
        is_cut = layer in cut_layers
        ordered = sorted(by_layer[layer], key=lambda it: (it[2], str(it[1]), it[3]))
        for index, a in enumerate(ordered):
            for b in ordered[index + 1:]:
                if b[2][0] >= a[2][2] + space:
                    break
                if not (a[3] or b[3]):
                    continue
                dx, dy = box_gaps(a[2], b[2])
                gap = _distance(dx, dy, euclidean)
                if gap >= space:
                    continue
                one_net = a[1] is not None and a[1] == b[1]
                if is_cut:
                    if one_net and a[2] == b[2]:
                        continue
                    kind = "cut spacing"
                elif not one_net:
                    kind = "short" if gap <= 0 else "spacing"
                else:
                    if gap <= 0:
                        continue
                    if is_covered(gap_box(a[2], b[2]), same_net[(layer, a[1])]):
                        continue
                    kind = "same-net gap"
                found.append((layer, kind, a[1], a[2], b[1], b[2], gap, space))
    return found


def check_spacing(shapes, layers, vias=None, fixed=(), metric="square"):
    """Spacing violations among shapes, and between shapes and fixed ones.

    Different nets must keep the layer's space_um edge to edge. Shapes of one
    net may touch or overlap, but a gap below space_um between them counts
    unless same-net metal fills it. Cuts keep their space whatever the net.
    A net of None never matches another shape. metric "square" also flags
    corners closer than space_um on both axes, "euclidean" measures corners
    on the diagonal.
    """
    if metric not in ("square", "euclidean"):
        raise ValueError(f"metric must be 'square' or 'euclidean', got {metric!r}")

    # spacing per layer in nm
    spaces = {}
    for layer in layers:
        try:
            name, space = layer["name"], layer["space_um"]
        except (TypeError, KeyError):
            raise ValueError(f"a layer needs 'name' and 'space_um', got {layer!r}") from None
        spaces[name] = to_units(checked_positive(space, f"{name} space_um"), f"{name} space_um",
                              "up", 1000)
    cut_layers = set()
    for key, via in (vias or {}).items():
        if not isinstance(via, dict) or "cut" not in via:
            raise ValueError(f"via {key!r} needs a 'cut' layer name")
        cut_layers.add(via["cut"])
        if via.get("space_um") is not None:
            spaces[via["cut"]] = to_units(checked_positive(via["space_um"], f"{via['cut']} space_um"),
                                        f"{via['cut']} space_um", "up", 1000)

    items = []
    for movable, group in ((True, shapes), (False, fixed)):
        for shape in group:
            try:
                net, layer, box = shape
            except (TypeError, ValueError):
                raise ValueError(f"a shape is (net, layer, box), got {shape!r}") from None
            if layer not in spaces:
                if layer in cut_layers:
                    continue
                raise ValueError(f"shape on unknown layer {layer!r}")
            items.append((layer, net, box_to_units(box, f"{net} on {layer}", "nearest", 1000),
                          movable))

    result = []
    for layer, kind, net_a, box_a, net_b, box_b, gap, space in find_violations(
            items, spaces, cut_layers, metric == "euclidean"):
        result.append(Violation(layer, kind, net_a, tuple(v / 1000 for v in box_a),
                                net_b, tuple(v / 1000 for v in box_b),
                                round(gap / 1000, 6), space / 1000))
    return result
