# ------------------------------------------------------------------------------
# routemaps.py : blocked-site maps of the grid router's lattice
# ------------------------------------------------------------------------------


# ==============================================================================
# Lattice marking
# ==============================================================================

def _inside(low, high, origin, pitch, count):
    first = (low - origin) // pitch + 1
    last = -((origin - high) // pitch) - 1
    return max(first, 0), min(last, count - 1)


def _crossing(low, high, origin, pitch, count):
    first = (low - origin) // pitch
    last = -((origin - high) // pitch) - 1
    return max(first, 0), min(last, count - 2)


def or_bytes(a, b):
    size = len(a)
    return bytearray((int.from_bytes(a, "little") | int.from_bytes(b, "little"))
                     .to_bytes(size, "little"))


def mirror_rows(data, nx, ny, pivot):
    """Mirror each row so that new[i] = old[pivot - i], blocking cells with no source."""
    result = bytearray(b"\x01" * (nx * ny))
    first = max(0, pivot - (nx - 1))
    last = min(nx - 1, pivot)
    if first > last:
        return result
    for j in range(ny):
        base = j * nx
        source = data[base + pivot - last: base + pivot - first + 1]
        result[base + first: base + last + 1] = source[::-1]
    return result


def _fill(data, offset, nx, columns, rows):
    """Sets the flags of the lattice's columns x rows block, both inclusive; an empty range sets none."""
    (i0, i1), (j0, j1) = columns, rows
    if i0 > i1:
        return
    fill = b"\x01" * (i1 - i0 + 1)
    for j in range(j0, j1 + 1):
        base = offset + j * nx
        data[base + i0: base + i1 + 1] = fill


class BlockMaps:
    """Blocked flags for one net: wire nodes, edges and via sites."""

    def __init__(self, router, count_layers, count_vias):
        size = count_layers * router.nxy
        self.router = router
        self.node = bytearray(size)
        self.hedge = bytearray(size)
        self.vedge = bytearray(size)
        self.via = [bytearray(router.nxy) for _ in range(count_vias)]

    def mark(self, data, offset, box, grow, edges=None):
        grid = self.router
        x0, y0, x1, y1 = box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow
        i0, i1 = _inside(x0, x1, grid.ox, grid.pitch, grid.nx)
        j0, j1 = _inside(y0, y1, grid.oy, grid.pitch, grid.ny)
        _fill(data, offset, grid.nx, (i0, i1), (j0, j1))
        if edges is None:
            return

        # a thin box can sit between two lattice points
        hedge, vedge = edges
        _fill(hedge, offset, grid.nx, _crossing(x0, x1, grid.ox, grid.pitch, grid.nx), (j0, j1))
        _fill(vedge, offset, grid.nx, (i0, i1), _crossing(y0, y1, grid.oy, grid.pitch, grid.ny))

    def keep_inside(self, data, offset, half):
        grid = self.router
        low = -(-half // grid.pitch)
        high_x = (grid.nx - 1) * grid.pitch - half
        high_y = (grid.ny - 1) * grid.pitch - half
        last_i = high_x // grid.pitch if high_x >= 0 else -1
        last_j = high_y // grid.pitch if high_y >= 0 else -1
        for j in range(grid.ny):
            base = offset + j * grid.nx
            if j < low or j > last_j:
                data[base: base + grid.nx] = b"\x01" * grid.nx
                continue
            if low > 0:
                data[base: base + min(low, grid.nx)] = b"\x01" * min(low, grid.nx)
            if last_i + 1 < grid.nx:
                start = max(last_i + 1, 0)
                data[base + start: base + grid.nx] = b"\x01" * (grid.nx - start)

    def keep_side(self, data, offset, axis2, side, clearance2):
        """Block the columns whose shape comes within clearance2 / 2 of the axis."""
        grid = self.router
        step2 = 2 * grid.pitch
        if side > 0:
            first, last = 0, -((2 * grid.ox - axis2 - clearance2) // step2) - 1
        else:
            first, last = (axis2 - clearance2 - 2 * grid.ox) // step2 + 1, grid.nx - 1
        _fill(data, offset, grid.nx, (max(first, 0), min(last, grid.nx - 1)), (0, grid.ny - 1))
