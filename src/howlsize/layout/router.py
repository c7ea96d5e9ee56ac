# ------------------------------------------------------------------------------
# router.py : grid router for lcosc_core layouts
# ------------------------------------------------------------------------------

import heapq
import math
from collections import namedtuple

from howlsize.layout.routegrid import (UNITS_PER_UM, as_number, box_to_um, box_to_units, checked_positive, to_um,
                                       to_units)
from howlsize.layout.routemaps import BlockMaps, mirror_rows, or_bytes
from howlsize.layout.spacing import (Violation, box_gaps, bridges, check_spacing, find_violations, gap_box,  # noqa: F401
                                     is_covered, touching_groups, union_area)

STEP_COST = 1000
FAR = 1 << 60
MAX_FILL_PASSES = 8

_Layer = namedtuple("_Layer", "name direction width space area")
_Via = namedtuple("_Via", "lower upper cut size enclosure space")
_Pin = namedtuple("_Pin", "net layer box name")


class RoutingError(Exception):
    pass


# ==============================================================================
# Router
# ==============================================================================

class GridRouter:
    """A* maze router on a uniform lattice over a few metal layers."""

    def __init__(self, bounds, pitch_um, layers, via_cost=4.0, vias=None,
                 max_expansions=1_000_000, turn_cost=0.1):
        self.layers = list(layers)
        self.vias = dict(vias or {})

        # lattice
        self.pitch = to_units(checked_positive(pitch_um, "pitch_um"), "pitch_um")
        self.bounds = box_to_units(bounds, "bounds", "in")
        x0, y0, x1, y1 = self.bounds
        self.ox, self.oy = x0, y0
        self.nx = (x1 - x0) // self.pitch + 1
        self.ny = (y1 - y0) // self.pitch + 1
        self.nxy = self.nx * self.ny
        if self.nx < 2 or self.ny < 2:
            raise ValueError(f"bounds {tuple(bounds)} hold fewer than two grid lines at "
                             f"pitch {pitch_um} um")

        # costs
        self.via_cost = round(as_number(via_cost, "via_cost") * STEP_COST)
        self.turn_cost = round(as_number(turn_cost, "turn_cost") * STEP_COST)
        if self.via_cost < 0 or self.turn_cost < 0:
            raise ValueError("via_cost and turn_cost must not be negative")
        if isinstance(max_expansions, bool) or not isinstance(max_expansions, int) \
                or max_expansions < 1:
            raise ValueError(f"max_expansions must be a positive integer, got {max_expansions!r}")
        self.max_expansions = max_expansions

        self._layers = self._read_layers(self.layers)
        self._index = {layer.name: k for k, layer in enumerate(self._layers)}
        self._vias = self._read_vias(self.vias)
        self._cut_names = {via.cut for via in self._vias}
        self._via_at = {}
        self._via_sides = [[] for _ in self._layers]
        for k, via in enumerate(self._vias):
            self._via_at[(via.lower, via.upper)] = k
            self._via_at[(via.upper, via.lower)] = k
            self._via_sides[via.lower].append((k, 0, via.upper))
            self._via_sides[via.upper].append((k, 1, via.lower))
        self._layer_steps = self._layer_distances()

        self._obstacles = []
        self._pins = []
        self._routed = {}

    # --------------------------------------------------------------------------
    # setup
    # --------------------------------------------------------------------------

    @staticmethod
    def _read_layers(layers):
        result = []
        seen = set()
        if not layers:
            raise ValueError("at least one routing layer is needed")
        for layer in layers:
            if not isinstance(layer, dict):
                raise ValueError(f"a layer is a dict, got {layer!r}")
            missing = [key for key in ("name", "width_um", "space_um") if key not in layer]
            if missing:
                raise ValueError(f"layer {layer!r} lacks {', '.join(missing)}")
            name = layer["name"]
            if not isinstance(name, str) or not name or name in seen:
                raise ValueError(f"layer name {name!r} is empty, not a string or repeated")
            seen.add(name)
            direction = layer.get("direction")
            if direction not in ("h", "v", None):
                raise ValueError(f"layer {name}: direction must be 'h', 'v' or None, "
                                 f"got {direction!r}")
            width = to_units(checked_positive(layer["width_um"], f"{name} width_um"), f"{name} width_um")
            if width % 2:
                raise ValueError(f"layer {name}: width_um must be a multiple of 0.01 um "
                                 "so the wire centres on the grid")
            space = to_units(checked_positive(layer["space_um"], f"{name} space_um"),
                           f"{name} space_um", "up")
            area = layer.get("min_area_um2")
            if area is not None:
                area = math.ceil(as_number(checked_positive(area, f"{name} min_area_um2"),
                                         f"{name} min_area_um2") * UNITS_PER_UM ** 2 - 1e-6)
            result.append(_Layer(name, direction, width, space, area))
        return result

    def _read_vias(self, vias):
        result = []
        cuts = set()
        for key, via in vias.items():
            if not isinstance(key, tuple) or len(key) != 2:
                raise ValueError(f"a via key is a pair of layer names, got {key!r}")
            for name in key:
                if name not in self._index:
                    raise ValueError(f"via {key}: unknown layer {name!r}")
            lower, upper = self._index[key[0]], self._index[key[1]]
            if lower == upper:
                raise ValueError(f"via {key} joins a layer to itself")
            if any({lower, upper} == {via.lower, via.upper} for via in result):
                raise ValueError(f"via {key} is given twice")
            if not isinstance(via, dict):
                raise ValueError(f"via {key}: rules are a dict, got {via!r}")
            cut = via.get("cut")
            if not isinstance(cut, str) or not cut:
                raise ValueError(f"via {key} needs a 'cut' layer name (e.g. 'via1')")
            if cut in cuts or cut in self._index:
                raise ValueError(f"via {key}: cut layer {cut!r} is already in use")
            cuts.add(cut)
            if "size_um" not in via or "enclosure_um" not in via:
                raise ValueError(f"via {key} needs size_um and enclosure_um")
            size = to_units(checked_positive(via["size_um"], f"{cut} size_um"), f"{cut} size_um")
            if size % 2:
                raise ValueError(f"{cut} size_um must be a multiple of 0.01 um")
            enclosure = via["enclosure_um"]
            if not isinstance(enclosure, (list, tuple)):
                enclosure = (enclosure, enclosure)
            if len(enclosure) != 2:
                raise ValueError(f"{cut} enclosure_um is one number or a pair, got {enclosure!r}")
            pair = []
            for value in enclosure:
                if as_number(value, f"{cut} enclosure_um") < 0:
                    raise ValueError(f"{cut} enclosure_um must not be negative")
                pair.append(to_units(value, f"{cut} enclosure_um", "up"))
            space = via.get("space_um")
            if space is not None:
                space = to_units(checked_positive(space, f"{cut} space_um"), f"{cut} space_um", "up")
            result.append(_Via(lower, upper, cut, size, tuple(pair), space))
        return result

    def _layer_distances(self):
        count = len(self._layers)
        table = []
        for start in range(count):
            steps = [None] * count
            steps[start] = 0
            queue = [start]
            for layer in queue:
                for _, _, other in self._via_sides[layer]:
                    if steps[other] is None:
                        steps[other] = steps[layer] + 1
                        queue.append(other)
            table.append(steps)
        return table

    def _layer(self, name, allow_cut=False):
        if name in self._index:
            return name
        if allow_cut and name in self._cut_names:
            return name
        known = [layer.name for layer in self._layers]
        if allow_cut:
            known += sorted(self._cut_names)
        raise ValueError(f"unknown layer {name!r}; known layers: {', '.join(known)}")

    def block(self, layer, box, net=None):
        """An obstacle; a box owned by a net is free for that net only."""
        self._layer(layer, allow_cut=True)
        units = box_to_units(box, f"obstacle on {layer}", "out")
        self._obstacles.append((layer, units, net))

    def add_pin(self, net, layer, box, name=None):
        """A pin shape of a net, on which the route may land anywhere."""
        if not isinstance(net, str) or not net:
            raise ValueError(f"a net name is a non-empty string, got {net!r}")
        self._layer(layer)
        if net in self._routed:
            raise ValueError(f"net {net} is already routed")
        units = box_to_units(box, f"pin of {net} on {layer}", "in")
        x0, y0, x1, y1 = self.bounds
        if units[0] < x0 or units[1] < y0 or units[2] > x1 or units[3] > y1:
            raise ValueError(f"pin of {net} on {layer} at {tuple(box)} lies outside the bounds "
                             f"{box_to_um(self.bounds)}")
        if name is None:
            count = sum(1 for pin in self._pins if pin.net == net)
            name = f"pin {count} on {layer} at {box_to_um(units)}"
        self._pins.append(_Pin(net, self._index[layer], units, name))

    # --------------------------------------------------------------------------
    # per-net geometry
    # --------------------------------------------------------------------------

    def _widths(self, net, width_um):
        if width_um is None:
            return [layer.width for layer in self._layers]
        if isinstance(width_um, dict):
            for name in width_um:
                self._layer(name)
            values = {name: width_um.get(name) for name in self._index}
        else:
            values = {name: width_um for name in self._index}

        widths = []
        for layer in self._layers:
            value = values[layer.name]
            if value is None:
                widths.append(layer.width)
                continue
            what = f"net {net} width on {layer.name}"
            width = to_units(checked_positive(value, what), what)
            if width % 2:
                raise ValueError(f"{what} must be a multiple of 0.01 um")
            if width < layer.width:
                raise ValueError(f"{what} ({value} um) is below the layer's "
                                 f"{to_um(layer.width)} um minimum")
            widths.append(width)
        return widths

    def _geometry(self, widths):
        half = [width // 2 for width in widths]
        arrays = []
        for via in self._vias:
            enclosure = via.enclosure
            room = min(max(half[layer], via.size // 2 + enclosure[side]) - enclosure[side]
                       for side, layer in enumerate((via.lower, via.upper)))
            if via.space is None:
                count, gap = 1, 0
            else:
                gap = via.space + via.space % 2
                count = max(1, (2 * room + gap) // (via.size + gap))
            extent = (count * via.size + (count - 1) * gap) // 2
            offsets = [-extent + k * (via.size + gap) for k in range(count)]
            cuts = [(x, y, x + via.size, y + via.size) for x in offsets for y in offsets]
            pads = tuple(max(half[layer], extent + enclosure[side])
                         for side, layer in enumerate((via.lower, via.upper)))
            arrays.append((extent, cuts, pads))
        return half, arrays

    def _extras(self, half, halo_um, net):
        if halo_um is None:
            return [0] * len(self._layers)
        halo = to_units(checked_positive(halo_um, f"net {net} halo_um"), f"net {net} halo_um", "up")
        return [max(0, halo - half[k] - layer.space) for k, layer in enumerate(self._layers)]

    # --------------------------------------------------------------------------
    # blocked maps
    # --------------------------------------------------------------------------

    def _foreign(self, net, extras):
        for layer, box, owner in self._obstacles:
            if layer in self._index and (owner is None or owner != net):
                k = self._index[layer]
                yield k, box, self._layers[k].space
        for pin in self._pins:
            if pin.net != net:
                yield pin.layer, pin.box, self._layers[pin.layer].space
        for other, routed in self._routed.items():
            if other == net:
                continue
            for k, box in routed["metal"]:
                yield k, box, self._layers[k].space + max(extras[k], routed["extras"][k])

    def _all_cuts(self):
        for layer, box, _ in self._obstacles:
            if layer in self._cut_names:
                yield layer, box
        for routed in self._routed.values():
            yield from routed["cuts"]

    def _cut_clearance(self, v, geometry):
        via = self._vias[v]
        return geometry[1][v][0] + (via.space if via.space is not None else 1)

    def _maps(self, net, geometry, extras):
        half, arrays = geometry
        maps = BlockMaps(self, len(self._layers), len(self._vias))

        # lattice edge
        for k in range(len(self._layers)):
            maps.keep_inside(maps.node, k * self.nxy, half[k])
        for v in range(len(self._vias)):
            maps.keep_inside(maps.via[v], 0, max(arrays[v][2]))

        # other nets and obstacles
        for k, box, clearance in self._foreign(net, extras):
            maps.mark(maps.node, k * self.nxy, box, half[k] + clearance,
                      (maps.hedge, maps.vedge))
            for v, side, _ in self._via_sides[k]:
                maps.mark(maps.via[v], 0, box, arrays[v][2][side] + clearance)

        # cuts of every net
        by_cut = {via.cut: v for v, via in enumerate(self._vias)}
        for cut, box in self._all_cuts():
            v = by_cut[cut]
            maps.mark(maps.via[v], 0, box, self._cut_clearance(v, geometry))
        return maps

    def _combine(self, maps, mirror_maps, geometry, extras, axis2, side):
        half, arrays = geometry
        pivot = (axis2 - 2 * self.ox) // self.pitch
        size = self.nxy
        for k, layer in enumerate(self._layers):
            start = k * size
            for data, mirror_data, shift in ((maps.node, mirror_maps.node, 0),
                                             (maps.vedge, mirror_maps.vedge, 0),
                                             (maps.hedge, mirror_maps.hedge, 1)):
                mirrored = mirror_rows(mirror_data[start:start + size], self.nx, self.ny,
                                        pivot - shift)
                data[start:start + size] = or_bytes(data[start:start + size], mirrored)
            maps.keep_side(maps.node, start, axis2, side,
                           2 * half[k] + layer.space + extras[k])
        for v, via in enumerate(self._vias):
            mirrored = mirror_rows(mirror_maps.via[v], self.nx, self.ny, pivot)
            maps.via[v] = or_bytes(maps.via[v], mirrored)
            clearance2 = max(2 * arrays[v][2][s] + self._layers[k].space + extras[k]
                             for s, k in enumerate((via.lower, via.upper)))
            maps.keep_side(maps.via[v], 0, axis2, side, clearance2)

    # --------------------------------------------------------------------------
    # search
    # --------------------------------------------------------------------------

    def _landing(self, pin, maps, half):
        r = half[pin.layer]
        x0, y0, x1, y1 = pin.box
        need_x = min(2 * r, x1 - x0)
        need_y = min(2 * r, y1 - y0)
        i0 = max(0, (x0 - r - self.ox) // self.pitch)
        i1 = min(self.nx - 1, (x1 + r - self.ox) // self.pitch)
        j0 = max(0, (y0 - r - self.oy) // self.pitch)
        j1 = min(self.ny - 1, (y1 + r - self.oy) // self.pitch)
        on_pin, free, free_inside = [], [], []
        offset = pin.layer * self.nxy
        for j in range(j0, j1 + 1):
            y = self.oy + j * self.pitch
            if 2 * (min(y + r, y1) - max(y - r, y0)) < need_y:
                continue
            for i in range(i0, i1 + 1):
                x = self.ox + i * self.pitch
                if 2 * (min(x + r, x1) - max(x - r, x0)) < need_x:
                    continue
                node = offset + j * self.nx + i
                on_pin.append(node)
                if not maps.node[node]:
                    free.append(node)
                    if x0 <= x - r and x + r <= x1 and y0 <= y - r and y + r <= y1:
                        free_inside.append(node)

        # a wire end that lies wholly on the pin is preferred
        return on_pin, free_inside or free

    def _lookback(self, geometry):
        reach = []
        for v, via in enumerate(self._vias):
            span = 2 * geometry[1][v][0] + (via.space if via.space is not None else 1)
            reach.append(-(-span // self.pitch) - 1)
        return reach

    def _search(self, maps, tree, targets, goals, budget, reach):
        nx, nxy = self.nx, self.nxy
        step, via_cost, turn = STEP_COST, self.via_cost, self.turn_cost
        node_block, hedge, vedge, via_block = maps.node, maps.hedge, maps.vedge, maps.via
        directions = [layer.direction for layer in self._layers]
        layer_costs = [[FAR if s is None else s * via_cost for s in row]
                       for row in self._layer_steps]
        via_sides = self._via_sides
        via_at = self._via_at

        cache = {}

        def estimate(node):
            value = cache.get(node)
            if value is not None:
                return value
            layer, rest = divmod(node, nxy)
            j, i = divmod(rest, nx)
            best = FAR
            costs = layer_costs[layer]
            for goal_layer, i0, i1, j0, j1 in goals:
                value = costs[goal_layer]
                if value >= best:
                    continue
                di = i0 - i if i < i0 else (i - i1 if i > i1 else 0)
                dj = j0 - j if j < j0 else (j - j1 if j > j1 else 0)
                value += (di + dj) * step
                if value < best:
                    best = value
            cache[node] = best
            return best

        g = {}
        parent = {}
        closed = set()
        heap = []
        for node in tree:
            state = node * 3 + 2
            g[state] = 0
            h = estimate(node)
            heap.append((h, h, state))
        heapq.heapify(heap)

        def via_clash(state, v, i, j):
            limit = reach[v]
            if limit < 1:
                return False
            current = state
            for _ in range(4 * limit + 4):
                previous = parent.get(current)
                if previous is None:
                    return False
                here, there = current // 3, previous // 3
                if here // nxy != there // nxy and via_at[(here // nxy, there // nxy)] == v:
                    jj, ii = divmod(here % nxy, nx)
                    if 0 < max(abs(ii - i), abs(jj - j)) <= limit:
                        return True
                current = previous
            return False

        expansions = 0
        while heap:
            _, _, state = heapq.heappop(heap)
            if state in closed:
                continue
            closed.add(state)
            expansions += 1
            if expansions > budget:
                return None, expansions
            node, heading = divmod(state, 3)
            if node in targets:
                path = [node]
                while state in parent:
                    state = parent[state]
                    path.append(state // 3)
                path.reverse()
                return path, expansions

            cost = g[state]
            layer, rest = divmod(node, nxy)
            j, i = divmod(rest, nx)
            moves = []
            direction = directions[layer]
            if direction != "v":
                extra = turn if heading == 1 else 0
                if i > 0 and not hedge[node - 1] and not node_block[node - 1]:
                    moves.append((node - 1, 0, step + extra))
                if i < nx - 1 and not hedge[node] and not node_block[node + 1]:
                    moves.append((node + 1, 0, step + extra))
            if direction != "h":
                extra = turn if heading == 0 else 0
                if j > 0 and not vedge[node - nx] and not node_block[node - nx]:
                    moves.append((node - nx, 1, step + extra))
                if rest + nx < nxy and not vedge[node] and not node_block[node + nx]:
                    moves.append((node + nx, 1, step + extra))
            for v, _, other in via_sides[layer]:
                if not via_block[v][rest] and not via_clash(state, v, i, j):
                    moves.append((other * nxy + rest, 2, via_cost))

            for target, new_heading, price in moves:
                new_state = target * 3 + new_heading
                if new_state in closed:
                    continue
                new_cost = cost + price
                if new_cost < g.get(new_state, FAR):
                    g[new_state] = new_cost
                    parent[new_state] = state
                    h = estimate(target)
                    heapq.heappush(heap, (new_cost + h, h, new_state))
        return None, expansions

    # --------------------------------------------------------------------------
    # shapes of a path
    # --------------------------------------------------------------------------

    def _point(self, node):
        layer, rest = divmod(node, self.nxy)
        j, i = divmod(rest, self.nx)
        return layer, self.ox + i * self.pitch, self.oy + j * self.pitch

    def _path_shapes(self, path, geometry):
        half, arrays = geometry
        metal, cuts = [], []
        points = [self._point(node) for node in path]

        # runs on one layer
        runs, start = [], 0
        for k in range(1, len(points) + 1):
            if k == len(points) or points[k][0] != points[start][0]:
                runs.append(points[start:k])
                start = k

        for run in runs:
            layer = run[0][0]
            r = half[layer]
            first = 0
            for k in range(1, len(run)):
                turning = k + 1 < len(run) and \
                    (run[k][1] == run[k - 1][1]) != (run[k + 1][1] == run[k][1])
                if k + 1 == len(run) or turning:
                    xs = (run[first][1], run[k][1])
                    ys = (run[first][2], run[k][2])
                    metal.append((layer, (min(xs) - r, min(ys) - r, max(xs) + r, max(ys) + r)))
                    first = k

        for before, after in zip(runs, runs[1:]):
            low, x, y = before[-1]
            high = after[0][0]
            v = self._via_at[(low, high)]
            via = self._vias[v]
            _, cut_boxes, pads = arrays[v]
            for box in cut_boxes:
                cuts.append((via.cut, (x + box[0], y + box[1], x + box[2], y + box[3])))
            for side, layer in enumerate((via.lower, via.upper)):
                p = pads[side]
                metal.append((layer, (x - p, y - p, x + p, y + p)))
        return metal, cuts

    # --------------------------------------------------------------------------
    # routing
    # --------------------------------------------------------------------------

    def route(self, net, width_um=None, halo_um=None):
        """Connect every pin of a net and return the net's shapes."""
        self._check_routable(net)
        widths = self._widths(net, width_um)
        geometry = self._geometry(widths)
        extras = self._extras(geometry[0], halo_um, net)
        maps = self._maps(net, geometry, extras)
        label = f"net {net}"
        metal, cuts = self._connect(net, maps, geometry, None, label)
        metal = self._finish(net, metal, extras, None, label)
        self._commit({net: {"metal": metal, "cuts": cuts, "extras": extras}}, f"net {net}")
        return [shape for shape in self.shapes() if shape[0] == net]

    def route_mirrored(self, net_a, net_b, axis_x_um, width_um=None, halo_um=None):
        """Route net_a and draw net_b as its mirror image about x = axis_x_um."""
        label = f"net {net_a} mirrored as {net_b} about x = {axis_x_um} um"
        if net_a == net_b:
            raise ValueError(f"{label}: the two nets must differ")
        self._check_routable(net_a)
        self._check_routable(net_b)

        # axis on the lattice or midway between lines
        axis2 = to_units(2 * as_number(axis_x_um, "axis_x_um"), "axis_x_um", "exact")
        if (axis2 - 2 * self.ox) % self.pitch:
            raise ValueError(f"{label}: the axis must lie on a grid line or midway "
                             f"between two, at pitch {to_um(self.pitch)} um")

        # pins must mirror exactly
        pins_a = [pin for pin in self._pins if pin.net == net_a]
        pins_b = [pin for pin in self._pins if pin.net == net_b]
        image = sorted((pin.layer, self._mirror_box(pin.box, axis2)) for pin in pins_a)
        if image != sorted((pin.layer, pin.box) for pin in pins_b):
            raise ValueError(f"{label}: the pins of {net_b} are not the mirror image "
                             f"of the pins of {net_a}")
        if all(2 * pin.box[0] >= axis2 for pin in pins_a):
            side = 1
        elif all(2 * pin.box[2] <= axis2 for pin in pins_a):
            side = -1
        else:
            raise ValueError(f"{label}: the pins of {net_a} lie on both sides of the axis")

        widths = self._widths(net_a, width_um)
        geometry = self._geometry(widths)
        extras = self._extras(geometry[0], halo_um, net_a)
        maps = self._maps(net_a, geometry, extras)
        mirror_maps = self._maps(net_b, geometry, extras)
        plain = bytes(maps.node)
        self._combine(maps, mirror_maps, geometry, extras, axis2, side)

        metal, cuts = self._connect(net_a, maps, geometry, axis2, label, plain)
        metal = self._finish(net_a, metal, extras, axis2, label)
        mirror_metal = [(k, self._mirror_box(box, axis2)) for k, box in metal]
        mirror_cuts = [(cut, self._mirror_box(box, axis2)) for cut, box in cuts]
        self._commit({net_a: {"metal": metal, "cuts": cuts, "extras": extras},
                      net_b: {"metal": mirror_metal, "cuts": mirror_cuts, "extras": extras}},
                     label)
        return [shape for shape in self.shapes() if shape[0] in (net_a, net_b)]

    def _check_routable(self, net):
        if net in self._routed:
            raise ValueError(f"net {net} is already routed")
        count = sum(1 for pin in self._pins if pin.net == net)
        if count < 2:
            raise ValueError(f"net {net} has {count} pin(s); routing needs at least two")

    @staticmethod
    def _mirror_box(box, axis2):
        return (axis2 - box[2], box[1], axis2 - box[0], box[3])

    def _connect(self, net, maps, geometry, axis2, label, plain=None):
        half = geometry[0]
        pins = [pin for pin in self._pins if pin.net == net]

        # landing sites
        landing = []
        for pin in pins:
            on_pin, free = self._landing(pin, maps, half)
            if not on_pin:
                raise RoutingError(f"{label}: {pin.name} holds no grid point at pitch "
                                   f"{to_um(self.pitch)} um")
            if not free:
                if plain is not None and any(not plain[node] for node in on_pin):
                    reason = "the mirror image of every landing collides"
                else:
                    reason = "every grid point on it is blocked"
                raise RoutingError(f"{label}: {pin.name} is walled in ({reason})")
            landing.append(free)

        # grow a tree from the first pin
        tree = list(landing[0])
        in_tree = set(tree)
        remaining = list(range(1, len(pins)))
        metal, cuts = [], []
        budget = self.max_expansions
        reach = self._lookback(geometry)
        by_cut = {via.cut: v for v, via in enumerate(self._vias)}
        while remaining:
            targets = {}
            goals = []
            for k in remaining:
                for node in landing[k]:
                    targets.setdefault(node, k)
                layers = {node // self.nxy for node in landing[k]}
                rests = [node % self.nxy for node in landing[k]]
                columns = [rest % self.nx for rest in rests]
                rows = [rest // self.nx for rest in rests]
                for layer in sorted(layers):
                    goals.append((layer, min(columns), max(columns), min(rows), max(rows)))

            path, used = self._search(maps, tree, targets, goals, budget, reach)
            budget -= used
            if path is None:
                first = pins[remaining[0]].name
                if budget < 0:
                    raise RoutingError(f"{label}: gave up after {self.max_expansions} "
                                       f"expansions on the way to {first}")
                names = ", ".join(pins[k].name for k in remaining)
                reason = "with a collision-free mirror image" if axis2 is not None else \
                    "past the obstacles and other nets"
                raise RoutingError(f"{label}: cannot reach {names} {reason}")

            reached = targets[path[-1]]
            remaining.remove(reached)
            path_metal, path_cuts = self._path_shapes(path, geometry)
            metal += path_metal
            cuts += path_cuts
            for node in path + landing[reached]:
                if node not in in_tree:
                    in_tree.add(node)
                    tree.append(node)

            # new cuts keep later branches at cut spacing
            for cut, box in path_cuts:
                v = by_cut[cut]
                grow = self._cut_clearance(v, geometry)
                maps.mark(maps.via[v], 0, box, grow)
                if axis2 is not None:
                    maps.mark(maps.via[v], 0, self._mirror_box(box, axis2), grow)

        return sorted(set(metal)), sorted(set(cuts))

    # --------------------------------------------------------------------------
    # minimum area, same-net gaps and final check
    # --------------------------------------------------------------------------

    def _finish(self, net, metal, extras, axis2, label):
        own_fixed = [(pin.layer, pin.box) for pin in self._pins if pin.net == net]
        own_fixed += [(self._index[layer], box) for layer, box, owner in self._obstacles
                      if owner == net and layer in self._index]
        foreign = {}
        for k, box, clearance in self._foreign(net, extras):
            foreign.setdefault(k, []).append((box, clearance))
        x1 = self.ox + (self.nx - 1) * self.pitch
        y1 = self.oy + (self.ny - 1) * self.pitch

        def clear(k, rect, metal):
            if rect[0] < self.ox or rect[1] < self.oy or rect[2] > x1 or rect[3] > y1:
                return False
            if any(max(box_gaps(rect, box)) < clearance for box, clearance in foreign.get(k, ())):
                return False
            if axis2 is None:
                return True

            # the mirror image belongs to the other net of the pair
            clearance = self._layers[k].space + extras[k]
            return all(max(box_gaps(rect, self._mirror_box(box, axis2))) >= clearance
                       for layer_k, box in metal + [(k, rect)] if layer_k == k)

        metal = self._grow(metal, own_fixed, clear, label)
        return self._fill(metal, own_fixed, clear)

    def _grow(self, metal, own_fixed, clear, label):
        """Stretch islands below the minimum area, along the layer first."""
        metal = list(metal)
        for k, layer in enumerate(self._layers):
            if not layer.area:
                continue
            routed = [box for layer_k, box in metal if layer_k == k]
            boxes = routed + [box for layer_k, box in own_fixed if layer_k == k]
            for group in touching_groups(boxes):
                members = [boxes[index] for index in group]
                if min(group) >= len(routed) or union_area(members) >= layer.area:
                    continue
                x0 = min(box[0] for box in members)
                y0 = min(box[1] for box in members)
                x1 = max(box[2] for box in members)
                y1 = max(box[3] for box in members)
                preferred = layer.direction == "h" or \
                    (layer.direction is None and x1 - x0 >= y1 - y0)
                grown = None
                for along_x in (preferred, not preferred):
                    across = (y1 - y0) if along_x else (x1 - x0)
                    length = -(-layer.area // across)
                    short = max(0, length - ((x1 - x0) if along_x else (y1 - y0)))
                    for before in (short // 2, 0, short):
                        after = short - before
                        rect = (x0 - before, y0, x1 + after, y1) if along_x else \
                            (x0, y0 - before, x1, y1 + after)
                        if clear(k, rect, metal):
                            grown = rect
                            break
                    if grown is not None:
                        break
                if grown is None:
                    raise RoutingError(f"{label}: no room to bring the {layer.name} island "
                                       f"at {box_to_um((x0, y0, x1, y1))} up to the minimum "
                                       "area")
                metal.append((k, grown))
        return sorted(set(metal))

    def _fill(self, metal, own_fixed, clear):
        """Fill gaps narrower than the spacing between shapes of one net."""
        metal = list(metal)
        for _ in range(MAX_FILL_PASSES):
            added = []
            shapes = [(k, box, True) for k, box in metal] + \
                     [(k, box, False) for k, box in own_fixed]
            for k, layer in enumerate(self._layers):
                on_layer = sorted((box, routed) for layer_k, box, routed in shapes
                                  if layer_k == k)
                boxes = [box for box, _ in on_layer]
                for index, (a, routed_a) in enumerate(on_layer):
                    for b, routed_b in on_layer[index + 1:]:
                        if b[0] >= a[2] + layer.space:
                            break
                        if not (routed_a or routed_b):
                            continue
                        dx, dy = box_gaps(a, b)
                        if max(dx, dy) <= 0 or max(dx, dy) >= layer.space:
                            continue
                        filled = boxes + [box for layer_k, box in added if layer_k == k]
                        gap = gap_box(a, b)
                        if is_covered(gap, filled):
                            continue

                        # a bridge that other metal already widens needs only the gap
                        for bridge in bridges(a, b, layer.width):
                            if is_covered(bridge, filled + [gap]):
                                bridge = gap
                            if clear(k, bridge, metal):
                                added.append((k, bridge))
                                break
            if not added:
                break
            metal += added
        return sorted(set(metal))

    def _commit(self, results, label):
        spaces = {layer.name: layer.space for layer in self._layers}
        for via in self._vias:
            spaces[via.cut] = via.space if via.space is not None else 1

        items = []
        for layer, box, owner in self._obstacles:
            items.append((layer, owner, box, False))
        for pin in self._pins:
            items.append((self._layers[pin.layer].name, pin.net, pin.box, False))
        for net, routed in self._routed.items():
            for k, box in routed["metal"]:
                items.append((self._layers[k].name, net, box, False))
            for cut, box in routed["cuts"]:
                items.append((cut, net, box, False))
        for net, routed in results.items():
            for k, box in routed["metal"]:
                items.append((self._layers[k].name, net, box, True))
            for cut, box in routed["cuts"]:
                items.append((cut, net, box, True))

        found = find_violations(items, spaces, self._cut_names)
        if found:
            lines = [f"{kind} on {layer}: {net_a} {box_to_um(box_a)} and {net_b} "
                     f"{box_to_um(box_b)}, gap {to_um(gap)} um below {to_um(space)} um"
                     for layer, kind, net_a, box_a, net_b, box_b, gap, space in found[:3]]
            more = f" and {len(found) - 3} more" if len(found) > 3 else ""
            raise RoutingError(f"{label}: the route breaks spacing ({'; '.join(lines)}{more})")
        self._routed.update(results)

    # --------------------------------------------------------------------------
    # results
    # --------------------------------------------------------------------------

    def shapes(self):
        """Routed shapes as (net, layer, (x0, y0, x1, y1)) in um."""
        result = []
        for net, routed in self._routed.items():
            for k, box in routed["metal"]:
                result.append((net, self._layers[k].name, box_to_um(box)))
            for cut, box in routed["cuts"]:
                result.append((net, cut, box_to_um(box)))
        return sorted(result)

    def violations(self, metric="square"):
        """Spacing violations of the routed shapes against each other and every input."""
        fixed = [(owner, layer, box_to_um(box)) for layer, box, owner in self._obstacles]
        fixed += [(pin.net, self._layers[pin.layer].name, box_to_um(pin.box))
                  for pin in self._pins]
        return check_spacing(self.shapes(), self.layers, self.vias, fixed, metric)
