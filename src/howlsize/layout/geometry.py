# ------------------------------------------------------------------------------
# geometry.py : boxes, cut arrays and labels on a flat cell
# ------------------------------------------------------------------------------

import math

import klayout.db as db

from howlsize.kits import layer as kit_layer

DBU = 0.001


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value / DBU))


class Sheet:
    def __init__(self, kit, cell_name):
        self.kit = kit
        self.rules = kit_rules(kit)
        self.grid = nm(kit["layout"]["grid_um"])
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(cell_name)
        self.indices = {}
        self.plan = {}
        # the kit's device and passive drawing, set by the floorplan
        self.parts = None

    def index(self, name, purpose=None):
        key = (name, purpose)
        if key not in self.indices:
            number, datatype = kit_layer(self.kit, name, purpose)
            self.indices[key] = self.layout.layer(number, datatype)
        return self.indices[key]

    def snap(self, value):
        return self.grid * math.floor(nm(value) / self.grid + 0.5) * DBU

    def snap_up(self, value, step=None):
        step = step or self.grid * DBU
        return self.snap(step * math.ceil(value / step - 1e-9))

    def box(self, name, x0, y0, x1, y1, purpose=None):
        corners = [nm(value) for value in (x0, y0, x1, y1)]
        if any(corner % self.grid for corner in corners):
            raise LayoutError(f"{name} box ({x0:g}, {y0:g}, {x1:g}, {y1:g}) is off the {self.grid} nm grid")
        if corners[2] <= corners[0] or corners[3] <= corners[1]:
            raise LayoutError(f"{name} box ({x0:g}, {y0:g}, {x1:g}, {y1:g}) is empty")
        self.cell.shapes(self.index(name, purpose)).insert(db.Box(*corners))
        return (x0, y0, x1, y1)

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name, "label")).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cuts(self, name, area, size, space, margin_x, margin_y=None):
        """Fill area, less the margins, with square cuts; returns how many were drawn."""
        margin_y = margin_x if margin_y is None else margin_y
        x0, y0, x1, y1 = area
        counts, starts = [], []
        for low, high, margin in ((x0, x1, margin_x), (y0, y1, margin_y)):
            room = high - low - 2 * margin
            count = int(math.floor((room + space) / (size + space) + 1e-9))
            if count < 1:
                raise LayoutError(f"no room for a {name} cut in ({x0:g}, {y0:g}, {x1:g}, {y1:g})")
            used = count * size + (count - 1) * space
            start = self.snap(low + margin + (room - used) / 2)
            if start < low + margin - 1e-9:
                start += self.grid * DBU
            if start + used > high - margin + 1e-9:
                count -= 1
                if count < 1:
                    raise LayoutError(f"no room for a {name} cut in ({x0:g}, {y0:g}, {x1:g}, {y1:g})")
            counts.append(count)
            starts.append(start)
        for column in range(counts[0]):
            for row in range(counts[1]):
                left = starts[0] + column * (size + space)
                bottom = starts[1] + row * (size + space)
                self.box(name, self.snap(left), self.snap(bottom), self.snap(left + size), self.snap(bottom + size))
        return counts[0] * counts[1]

    def region(self, name, purpose=None):
        return db.Region(self.cell.begin_shapes_rec(self.index(name, purpose)))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    def write(self, path):
        self.layout.write(str(path))


def kit_rules(kit):
    if not isinstance(kit.get("rules"), dict):
        raise LayoutError(f"kit {kit.get('name')} has no [rules] table")
    return kit["rules"]


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def overlap(one, other):
    box = (max(one[0], other[0]), max(one[1], other[1]), min(one[2], other[2]), min(one[3], other[3]))
    return box if box[2] > box[0] and box[3] > box[1] else None
