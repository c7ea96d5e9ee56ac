# ------------------------------------------------------------------------------
# gmid.py : gm/ID tables from batch ngspice sweeps
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import PENDING_FILE, ROOT
from . import pending_keys as listed_keys
from .kits import load_kit, model_library
from .spice import SpiceError, run, run_timed, spiceinit_lines
from .staging import place_folder

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
EXTENSIVE  = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")
RATIOS     = ("gm_id", "gm_gds", "ft", "id_w", "vstar")
UNITS      = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F",
              "vth": "V", "vdsat": "V", "gm_id": "1/V", "gm_gds": "", "ft": "Hz", "id_w": "A/um", "vstar": "V"}
DEVICES    = ("nmos", "pmos")
AXES       = {"nmos": ["l_um", "vsb", "vds", "vgs"], "pmos": ["l_um", "vds", "vgs"]}

# these grow about exponentially with VGS below threshold, so they are
# interpolated on a log scale wherever every node used is positive
GEOMETRIC = ("id", "gm", "gds", "gmb")

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN           = 273.15

# the thermometer of every sweep deck reads 1 V at this temperature and 1 mV more per kelvin
NOMINAL_TEMP_C = 27.0

GRID_TOLERANCE_V = 1e-6
TABLE_FOLDER     = ROOT / "build" / "gmid"

CHECK_TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.03, "cgg": 0.03}
AC_FREQUENCY_HZ = 1e6


class GmidError(Exception):
    pass


# ---------------------------------------------------------------- the plan ----

def sweep_range(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    if count < 2 or abs(start + (count - 1) * step - stop) > GRID_TOLERANCE_V:
        raise GmidError(f"the range {start} to {stop} V is not a whole number of {step} V steps")
    return np.round(start + step * np.arange(count), 9)


def plan(kit, **changes):
    """The grid of one kit, with any field replaced by a keyword (tests sweep less)."""
    settings = kit.get("gmid")
    if not settings:
        raise GmidError(f"kit {kit['name']} has no [gmid] table")
    settings = {**settings, **changes}
    for key in ("lengths_um", "finger_widths_um", "vgs_step", "vds_ranges", "vsb", "temps", "corners",
                "instance", "probe", "terms"):
        if key not in settings:
            raise GmidError(f"kit {kit['name']}: [gmid] has no {key}")
    missing = [quantity for quantity in QUANTITIES if quantity not in settings["terms"]]
    if missing:
        raise GmidError(f"kit {kit['name']}: [gmid.terms] has no {', '.join(missing)}")
    unknown = [corner for corner in settings["corners"] if corner not in kit["models"].get("sections", {})]
    if unknown:
        raise GmidError(f"kit {kit['name']}: no model section for corner {', '.join(unknown)}")

    vgs_stop = settings.get("vgs_stop", kit["vdd"])
    ranges = [sweep_range(*span) for span in settings["vds_ranges"]]
    vds = np.concatenate(ranges)
    if np.any(np.diff(vds) <= 0):
        raise GmidError(f"kit {kit['name']}: the VDS ranges overlap")
    return {
        "kit": kit["name"],
        "lengths_um": sorted(float(length) for length in settings["lengths_um"]),
        "widths_um": [float(width) for width in settings["finger_widths_um"]],
        "vgs": sweep_range(settings.get("vgs_start", 0.0), vgs_stop, settings["vgs_step"]),
        "vgs_span": (settings.get("vgs_start", 0.0), vgs_stop, settings["vgs_step"]),
        "vds_ranges": [tuple(span) for span in settings["vds_ranges"]],
        "vds_parts": ranges,
        "vds": vds,
        "vsb": [float(value) for value in settings["vsb"]],
        "temps": [int(value) for value in settings["temps"]],
        "corners": list(settings["corners"]),
        "instance": settings["instance"],
        "probe": settings["probe"],
        "terms": settings["terms"],
        "length_bins_um": [float(edge) for edge in settings.get("length_bins_um", [])],
    }


def table_name(device, width_um, corner, temp):
    return f"{device}_w{width_um:g}_{corner}_t{temp:+d}.npz"


def model_file(kit):
    path = Path(model_library(kit))
    if "$" in str(path) or not path.is_file():
        raise GmidError(f"kit {kit['name']}: the model library {kit['models']['library']} is missing")
    return path


# -------------------------------------------------------------- sweep deck ----

def instances(kit, grid):
    """(device, width, length, instance name, probe) for every swept finger."""
    nodes = {"nmos": "dn gn 0 bn", "pmos": "dp gp 0 0"}
    rows = []
    for device in DEVICES:
        model = kit["devices"][device]
        for width_index, width in enumerate(grid["widths_um"]):
            for length_index, length in enumerate(grid["lengths_um"]):
                name = f"{device[0]}{width_index}_{length_index}"
                line = grid["instance"].format(name=name, nodes=nodes[device], model=model, l_um=f"{length:g}",
                                               w_um=f"{width:g}")
                probe = grid["probe"].format(name=name, model=model).lower()
                rows.append((device, width, length, line, probe))
    return rows


def raw_name(temp_index, vsb_index, part):
    return f"sweep_t{temp_index}_b{vsb_index}_r{part}.raw"


def opvars(grid):
    names = []
    for terms in grid["terms"].values():
        for term in terms:
            name = term.lstrip("-")
            if name not in names:
                names.append(name)
    return names


def sweep_deck(kit, grid, corner):
    library = model_file(kit)
    section = kit["models"]["sections"][corner]
    rows = instances(kit, grid)
    lines = [f"* gm/ID sweep of {kit['devices']['nmos']} and {kit['devices']['pmos']} at {corner}",
             f'.lib "{library}" {section}',
             "",
             "vdn dn 0 0",
             "vgn gn 0 0",
             "vbn bn 0 0",
             "* the PMOS drain and gate follow the NMOS ones below ground",
             "edp dp 0 dn 0 -1",
             "egp gp 0 gn 0 -1",
             "* thermometer, v(tmeter) = 1 V + 1 mV/K above tnom",
             "itemp 0 tmeter 1m",
             "rtemp tmeter 0 1k tc1=1e-3",
             ""]
    lines += [row[3] for row in rows]

    vectors = ["v(dn)", "v(gn)", "v(bn)", "v(tmeter)"]
    vectors += [f"@{row[4]}[{name}]" for row in rows for name in opvars(grid)]
    lines += ["", ".control", "set filetype=binary"]
    for start in range(0, len(vectors), 8):
        lines.append("save " + " ".join(vectors[start:start + 8]))

    vgs_start, vgs_stop, vgs_step = grid["vgs_span"]
    for temp_index, temp in enumerate(grid["temps"]):
        lines.append(f"option temp={temp}")
        for vsb_index, vsb in enumerate(grid["vsb"]):
            lines.append(f"alter vbn dc={-vsb:g}")
            for part, (start, stop, step) in enumerate(grid["vds_ranges"]):
                lines.append(f"dc vgn {vgs_start:g} {vgs_stop:g} {vgs_step:g} vdn {start:g} {stop:g} {step:g}")
                lines.append(f"write {raw_name(temp_index, vsb_index, part)}")
                lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- raw files ---

def read_raw(path):
    """Vectors of one binary ngspice raw file, by name, and its header fields."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise GmidError(f"{path.name}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path.name}: no binary data section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise GmidError(f"{path.name}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise GmidError(f"{path.name}: expected {count} real variables, found {len(names)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise GmidError(f"{path.name}: {len(body)} data bytes where {count} x {points} doubles need "
                        f"{8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    # ngspice wraps a device value in i() or v() by its unit
    names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()) for name in names]
    return {name: values[:, index] for index, name in enumerate(names)}, fields


def vector(vectors, name, source):
    if name not in vectors:
        raise GmidError(f"{source}: no vector {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{source}: {name} is not finite everywhere")
    return values


def summed(terms, value_of):
    """One table quantity from the operating-point values its kit lists, a leading - negating one."""
    total = 0.0
    for term in terms:
        total = total + (-1.0 if term.startswith("-") else 1.0) * value_of(term.lstrip("-"))
    return total


def convert(kit, grid, corner, folder):
    """Tables of one corner from the raw files of its run, which are deleted."""
    rows = instances(kit, grid)
    vgs = grid["vgs"]
    shape = {"nmos": (len(grid["lengths_um"]), len(grid["vsb"]), len(grid["vds"]), len(vgs)),
             "pmos": (len(grid["lengths_um"]), len(grid["vds"]), len(vgs))}
    tables = {(device, width, temp): {name: np.zeros(shape[device], dtype=np.float64) for name in QUANTITIES}
              for device in DEVICES for width in grid["widths_um"] for temp in grid["temps"]}
    command = None

    for temp_index, temp in enumerate(grid["temps"]):
        for vsb_index, vsb in enumerate(grid["vsb"]):
            offset = 0
            for part, vds in enumerate(grid["vds_parts"]):
                path = Path(folder) / raw_name(temp_index, vsb_index, part)
                vectors, fields = read_raw(path)
                command = command or fields.get("Command", "unknown")
                source = f"{corner} {path.name}"
                points = len(vds) * len(vgs)
                expected = {"v(gn)": np.tile(vgs, len(vds)), "v(dn)": np.repeat(vds, len(vgs)),
                            "v(bn)": np.full(points, -vsb)}
                for name, values in expected.items():
                    found = vector(vectors, name, source)
                    if found.shape != values.shape or np.max(np.abs(found - values)) > GRID_TOLERANCE_V:
                        raise GmidError(f"{source}: {name} does not follow the planned grid")
                reading = (vector(vectors, "v(tmeter)", source) - 1.0) / 1e-3 + NOMINAL_TEMP_C
                if np.max(np.abs(reading - temp)) > 0.01:
                    raise GmidError(f"{source}: the deck ran at {reading[0]:.2f} C, not {temp} C")

                span = slice(offset, offset + len(vds))
                for device, width, length, _, probe in rows:
                    if device == "pmos" and vsb_index > 0:
                        continue
                    table = tables[(device, width, temp)]
                    length_index = grid["lengths_um"].index(length)
                    for name in QUANTITIES:
                        values = summed(grid["terms"][name],
                                        lambda value: vector(vectors, f"@{probe}[{value}]", source))
                        values = values.reshape(len(vds), len(vgs))
                        if device == "nmos":
                            table[name][length_index, vsb_index, span, :] = values
                        else:
                            table[name][length_index, span, :] = values
                offset += len(vds)
                path.unlink()

    for (device, width, temp), table in tables.items():
        full = table["id"][..., -1, -1]
        if np.any(full <= 0):
            raise GmidError(f"{corner}: {device} w={width:g} at {temp} C carries no positive current at full drive")
    return tables, command.split(",")[0]


# ------------------------------------------------------------------ writing ---

def write_table(path, device, grid_axes, values, meta):
    """One .npz table; grid_axes maps axis names to arrays in the values' order."""
    arrays = {f"axis_{name}": np.asarray(axis, dtype=np.float64) for name, axis in grid_axes.items()}
    arrays.update({name: np.asarray(values[name], dtype=np.float32) for name in QUANTITIES})
    meta = {**meta, "device": device, "axes": list(grid_axes), "quantities": list(QUANTITIES)}
    arrays["meta"] = np.array(json.dumps(meta, sort_keys=True))
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)


def axes_of(device, grid):
    source = {"l_um": grid["lengths_um"], "vsb": grid["vsb"], "vds": grid["vds"], "vgs": grid["vgs"]}
    return {axis: source[axis] for axis in AXES[device]}


def build_corner(kit, grid, corner, folder):
    started = time.monotonic()
    _, seconds = run_timed(sweep_deck(kit, grid, corner), folder, "sweep.sp", (), kit)
    tables, simulator = convert(kit, grid, corner, folder)
    library = model_file(kit)
    written = []
    for (device, width, temp), values in tables.items():
        meta = {"kit": kit["name"], "model": kit["devices"][device], "corner": corner,
                "section": kit["models"]["sections"][corner], "temp_c": temp, "width_um": width,
                "model_file": str(library), "model_file_bytes": library.stat().st_size,
                "simulator": simulator, "built_by": "howlsize gmid",
                "length_bins_um": grid["length_bins_um"]}
        path = Path(folder).parent / table_name(device, width, corner, temp)
        write_table(path, device, axes_of(device, grid), values, meta)
        written.append(path)
    return {"corner": corner, "wall_s": time.monotonic() - started, "processor_s": seconds, "tables": written}


def worker_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(kit_name, out=None, jobs=None, finish=None, **changes):
    """Build every table of a kit; on any failure nothing of this build is left and the earlier
    tables stay. finish, if given, runs on the new folder before it replaces the old one."""
    kit = load_kit(kit_name)
    grid = plan(kit, **changes)
    model_file(kit)
    try:
        spiceinit_lines(kit)
    except SpiceError as error:
        raise GmidError(str(error)) from None

    out = Path(out) if out else TABLE_FOLDER / kit_name
    partial = out.with_name(out.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=jobs or worker_count()) as pool:
            results = list(pool.map(lambda corner: build_corner(kit, grid, corner, partial / f"run_{corner}"),
                                    grid["corners"]))
        finished = finish(partial) if finish else None
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise
    place_folder(partial, out)
    size = sum(path.stat().st_size for path in out.glob("*.npz"))
    return {"kit": kit_name, "folder": out, "corners": results, "wall_s": time.monotonic() - started,
            "bytes": size, "grid": grid, "finished": finished}


# ----------------------------------------------------------------- reading ----

class Table:
    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                contents = {name: data[name] for name in data.files}
        except Exception as error:
            # numpy and zipfile raise many kinds of error for a cut or garbled archive
            raise GmidError(f"{self.path.name}: not a readable table ({type(error).__name__}: {error})") from None
        if "meta" not in contents:
            raise GmidError(f"{self.path.name}: no meta record")
        try:
            self.meta = json.loads(str(contents["meta"]))
        except json.JSONDecodeError:
            raise GmidError(f"{self.path.name}: the meta record is not JSON") from None
        self.device = self.meta.get("device")
        axes = self.meta.get("axes", [])
        if self.device not in DEVICES or axes != AXES[self.device]:
            raise GmidError(f"{self.path.name}: unknown device or axes {self.device!r} {axes}")
        self.axes = {}
        for name in axes:
            if f"axis_{name}" not in contents:
                raise GmidError(f"{self.path.name}: no axis {name}")
            axis = contents[f"axis_{name}"].astype(np.float64)
            if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0) or not np.all(np.isfinite(axis)):
                raise GmidError(f"{self.path.name}: axis {name} is not a rising list of two or more values")
            self.axes[name] = axis
        shape = tuple(len(axis) for axis in self.axes.values())
        self.values = {}
        for name in QUANTITIES:
            if name not in contents:
                raise GmidError(f"{self.path.name}: no quantity {name}")
            values = contents[name]
            if values.shape != shape or values.dtype != np.float32 or not np.all(np.isfinite(values)):
                raise GmidError(f"{self.path.name}: {name} is not a finite float32 array of shape {shape}")
            self.values[name] = values.astype(np.float64)

    def inside(self, point):
        for axis, value in point.items():
            low, high = self.axes[axis][0], self.axes[axis][-1]
            if not (low - 1e-12 <= value <= high + 1e-12):
                raise GmidError(f"{self.path.name}: {axis} = {value:g} is off the table ({low:g} to {high:g})")

    def length_nodes(self, l_um):
        """Indices of the lengths to interpolate across, all inside the model bin of l_um."""
        lengths = self.axes["l_um"]
        exact = np.nonzero(np.abs(lengths - l_um) < 1e-9)[0]
        if len(exact):
            return [int(exact[0])]
        edges = self.meta.get("length_bins_um") or [lengths[0], lengths[-1] + 1.0]

        def bin_of(length):
            return int(np.searchsorted(edges, length + 1e-9, side="right"))

        same = [index for index, length in enumerate(lengths) if bin_of(length) == bin_of(l_um)]
        if not any(lengths[index] < l_um for index in same) or not any(lengths[index] > l_um for index in same):
            raise GmidError(f"{self.path.name}: L = {l_um:g} um does not lie between two listed lengths of one "
                            f"model bin; look up one of {', '.join(f'{length:g}' for length in lengths)} um")
        return nearest(same, lengths, l_um)

    def value(self, name, l_um, vgs, vds, vsb=0.0):
        """One quantity by local cubic interpolation on the four nearest nodes of every axis.

        The length axis runs in 1/L and uses only lengths of the point's model bin. The
        currents and conductances are taken on a log scale wherever every node used is
        positive, because they grow about exponentially with the gate drive below threshold.
        """
        point = {"l_um": l_um, "vds": vds, "vgs": vgs}
        if self.device == "nmos":
            point["vsb"] = vsb
        elif vsb != 0:
            raise GmidError(f"{self.path.name}: the PMOS tables hold VSB = 0 only, not {vsb:g}")
        self.inside(point)

        lengths = self.length_nodes(l_um)
        selections = [lengths]
        abscissae = [1.0 / self.axes["l_um"][lengths]]
        coordinates = [1.0 / l_um]
        for axis in AXES[self.device][1:]:
            nodes = window(self.axes[axis], point[axis])
            selections.append(nodes)
            abscissae.append(self.axes[axis][nodes])
            coordinates.append(point[axis])

        block = self.values[name][np.ix_(*selections)]
        logarithmic = name in GEOMETRIC and np.all(block > 0)
        if logarithmic:
            block = np.log(block)
        for nodes, coordinate in zip(reversed(abscissae), reversed(coordinates)):
            block = block @ lagrange_weights(nodes, coordinate)
        return float(np.exp(block) if logarithmic else block)


def nearest(indices, axis, value, count=4):
    """Up to count indices whose axis values are nearest to value, in axis order."""
    indices = sorted(indices, key=lambda index: (abs(axis[index] - value), axis[index]))[:count]
    return sorted(indices, key=lambda index: axis[index])


def window(axis, value, count=4):
    """Indices of count neighbouring nodes around value on a rising axis."""
    start = int(np.searchsorted(axis, value)) - count // 2
    start = min(max(start, 0), len(axis) - count) if len(axis) >= count else 0
    return list(range(start, min(start + count, len(axis))))


def lagrange_weights(nodes, x):
    """Weights of the Lagrange polynomial through the nodes, at x; a plain loop, as the lists are short."""
    nodes = [float(node) for node in nodes]
    weights = []
    for j, node in enumerate(nodes):
        weight = 1.0
        for k, other in enumerate(nodes):
            if k != j:
                weight *= (x - other) / (node - other)
        weights.append(weight)
    return np.array(weights)


class Tables:
    """Every table of one kit, read on first use."""

    def __init__(self, kit_name, folder=None):
        self.kit = load_kit(kit_name)
        self.folder = Path(folder) if folder else TABLE_FOLDER / kit_name
        if not self.folder.is_dir():
            raise GmidError(f"no gm/ID tables of {kit_name} in {self.folder}; run `make gmid KIT={kit_name}`")
        self._tables = {}

    def listing(self):
        found = {}
        for path in self.folder.glob("*.npz"):
            parsed = re.fullmatch(r"(nmos|pmos)_w([0-9.]+)_(\w+)_t([+-]\d+)\.npz", path.name)
            if parsed:
                device, width, corner, temp = parsed.groups()
                key = (device, float(width), corner, int(temp))
                if key in found:
                    raise GmidError(f"{found[key].name} and {path.name} are the same table")
                found[key] = path
        return found

    def table(self, device, w_um, corner, temp):
        if device not in DEVICES:
            held = " and ".join(f"{name} ({self.kit['devices'][name]})" for name in DEVICES)
            raise GmidError(f"unknown device {device!r}; the tables of {self.kit['name']} hold {held}")
        key = (device, float(w_um), corner, int(temp))
        if key not in self._tables:
            listing = self.listing()
            if key not in listing:
                widths = sorted({entry[1] for entry in listing if entry[0] == device})
                corners = sorted({entry[2] for entry in listing})
                temps = sorted({entry[3] for entry in listing})
                missing = self.folder / table_name(device, float(w_um), corner, int(temp))
                raise GmidError(f"no {device} table at w = {w_um:g} um, corner {corner}, {temp} C, as {missing} "
                                f"is missing; the other tables hold widths {widths}, corners {corners} and "
                                f"temperatures {temps}")
            table = Table(listing[key])
            recorded = (table.device, table.meta.get("width_um"), table.meta.get("corner"), table.meta.get("temp_c"))
            if recorded != key:
                raise GmidError(f"{listing[key].name}: its record names another corner, temperature or width")
            self._tables[key] = table
        return self._tables[key]

    def lookup(self, device, quantity, *, L, vgs, vds, vsb=0.0, w, fingers=1, corner="tt", temp=27):
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise GmidError(f"fingers must be a whole number of at least 1, not {fingers!r}")
        table = self.table(device, w, corner, temp)

        def base(name):
            value = table.value(name, L, vgs, vds, vsb)
            return value * fingers if name in EXTENSIVE else value

        if quantity in QUANTITIES:
            return base(quantity)
        if quantity == "gm_id":
            return ratio(base("gm"), base("id"), "gm/ID")
        if quantity == "gm_gds":
            return ratio(base("gm"), base("gds"), "gm/gds")
        if quantity == "ft":
            return ratio(base("gm"), 2 * math.pi * base("cgg"), "fT")
        if quantity == "id_w":
            return base("id") / (w * fingers)
        if quantity == "vstar":
            return ratio(2 * base("id"), base("gm"), "V*")
        raise GmidError(f"unknown quantity {quantity!r}; known: {', '.join(QUANTITIES + RATIOS)}")

    def vgs_for(self, device, *, L, vds, vsb=0.0, w, corner="tt", temp=27, gm_id=None, id_w=None):
        """The VGS at which gm/ID, or the current per um of width, takes the given value."""
        if (gm_id is None) == (id_w is None):
            raise GmidError("vgs_for needs exactly one of gm_id and id_w")
        name, target = ("gm_id", gm_id) if gm_id is not None else ("id_w", id_w)
        table = self.table(device, w, corner, temp)

        def error(vgs):
            return self.lookup(device, name, L=L, vgs=vgs, vds=vds, vsb=vsb, w=w, corner=corner, temp=temp) - target

        # gm/ID falls and the current rises with VGS, so the bracket is searched from the strong side
        grid = table.axes["vgs"]
        values = []
        for vgs in grid:
            try:
                values.append(error(vgs))
            except GmidError:
                # gm/ID has no value where the current is zero
                values.append(math.nan)
        for index in range(len(grid) - 2, -1, -1):
            if values[index] * values[index + 1] <= 0:
                return brentq(error, grid[index], grid[index + 1], xtol=1e-6)
        raise GmidError(f"{device} at L = {L:g} um never reaches {name} = {target:g} between VGS "
                        f"{grid[0]:g} and {grid[-1]:g} V")

    def falling_span(self, device, *, L, vds, vsb=0.0, w, corner="tt", temp=27):
        """The VGS nodes from the top of the table down to where gm/ID stops rising, and gm/ID at
        each; gm/ID falls with VGS all along them, so each value in their range is met once."""
        table = self.table(device, w, corner, temp)
        bias = {"L": L, "vds": vds, "vsb": vsb, "w": w, "corner": corner, "temp": temp}
        grid = table.axes["vgs"]
        values = []
        for vgs in grid:
            current = self.lookup(device, "id", vgs=vgs, **bias)
            gm = self.lookup(device, "gm", vgs=vgs, **bias)
            values.append(gm / current if current > 0 and gm > 0 else math.nan)
        top = len(grid) - 1
        if math.isnan(values[top]):
            raise GmidError(f"{device} at L = {L:g} um carries no current at VGS = {grid[top]:g} V")
        low = top
        while low > 0 and values[low - 1] > values[low]:
            low -= 1
        return grid[low:], np.array(values[low:])

    def vgs_at(self, device, gm_id, *, L, vds, vsb=0.0, w, corner="tt", temp=27):
        """The VGS at which gm/ID takes a value, found on the side where gm/ID falls with VGS."""
        bias = {"L": L, "vds": vds, "vsb": vsb, "w": w, "corner": corner, "temp": temp}
        grid, values = self.falling_span(device, **bias)
        if not values[-1] <= gm_id <= values[0]:
            raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the {values[-1]:.4g} to {values[0]:.4g} 1/V that "
                            f"{device} at L = {L:g} um, VDS = {vds:g} V, VSB = {vsb:g} V ({corner}, {temp} C) "
                            f"reaches where gm/ID falls with VGS, from {grid[0]:g} to {grid[-1]:g} V")
        index = min(int(np.searchsorted(-values, -gm_id)), len(grid) - 1)
        if values[index] == gm_id:
            return float(grid[index])

        def error(vgs):
            return self.lookup(device, "gm_id", vgs=vgs, **bias) - gm_id

        return brentq(error, grid[index - 1], grid[index], xtol=1e-10)


_opened = {}


def tables_of(kit_name):
    if kit_name not in _opened:
        _opened[kit_name] = Tables(kit_name)
    return _opened[kit_name]


def lookup(device, quantity, *, kit, **point):
    """Tables.lookup on the kit's tables in build/gmid."""
    return tables_of(kit).lookup(device, quantity, **point)


def vgs_for(device, *, kit, **point):
    return tables_of(kit).vgs_for(device, **point)


def ratio(top, bottom, name):
    if bottom == 0:
        raise GmidError(f"{name} is undefined where its denominator is zero")
    return top / bottom


# ----------------------------------------------------------------- physics ----

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def physics(table):
    """Points that break a rule, as (rule, coordinates) lists, the model's values kept as they are."""
    axes = list(table.axes)
    values = table.values
    shape = [1] * len(axes)
    shape[axes.index("vds")] = -1
    conducting = np.broadcast_to((table.axes["vds"] > 0).reshape(shape), values["id"].shape)
    limit = 1.0 / thermal_voltage(table.meta["temp_c"])

    rising = np.diff(values["id"], axis=-1) > 0
    findings = {
        # the channel carries no current at VDS = 0, so the current rules start at the first step
        "id does not rise with VGS": ~rising & conducting[..., 1:],
        "gm is not positive": (values["gm"] <= 0) & conducting,
        "gds is not positive": values["gds"] <= 0,
        "gm/ID is not below 1/U_T": conducting & (values["id"] > 0) & (values["gm"] >= limit * values["id"]),
    }
    listed = {}
    for rule, mask in findings.items():
        points = []
        for index in zip(*np.nonzero(mask)):
            point = {axis: float(table.axes[axis][position]) for axis, position in zip(axes, index)}
            if rule.startswith("id does not rise"):
                point["vgs_next"] = float(table.axes["vgs"][index[-1] + 1])
            points.append(point)
        if points:
            listed[rule] = points
    return listed


def region(points):
    """The span of each axis over a list of points, for a pending reason."""
    spans = []
    for axis, unit in (("l_um", "um"), ("vsb", "V"), ("vds", "V"), ("vgs", "V")):
        found = [point[axis] for point in points if axis in point]
        if found:
            name = {"l_um": "L", "vsb": "VSB", "vds": "VDS", "vgs": "VGS"}[axis]
            low, high = min(found), max(found)
            spans.append(f"{name} {low:g} {unit}" if low == high else f"{name} {low:g} to {high:g} {unit}")
    return ", ".join(spans)


def physics_report(kit_name, folder=None):
    tables = Tables(kit_name, folder)
    report = []
    for (device, width, corner, temp), path in sorted(tables.listing().items()):
        listed = physics(Table(path))
        for rule, points in listed.items():
            report.append({"device": device, "width_um": width, "corner": corner, "temp_c": temp, "rule": rule,
                           "count": len(points), "region": region(points), "points": points})
    return report


def physics_keys(kit_name, report):
    return sorted({f"howlsize:gmid:physics/{kit_name}/{entry['device']}/{entry['corner']}/{entry['temp_c']}"
                   for entry in report})


def pending_keys(kit_name, pending=PENDING_FILE):
    try:
        return listed_keys(f"howlsize:gmid:physics/{kit_name}/", pending)
    except OSError:
        raise GmidError(f"can't read the pending list {pending}") from None


# ------------------------------------------------------------ direct check ----

def direct_points(kit, specs, folder, corner="tt", temp=27):
    """Table quantities of each device from its own .op, and its gate capacitance from an .ac.

    specs holds dicts of device, w, L, vgs, vds, vsb and fingers; all devices share one run,
    each on its own nodes, so the model library loads once.
    """
    grid = plan(kit)
    names = opvars(grid)
    lines = [f"* direct points of {kit['name']} at {corner}, {temp} C",
             f'.lib "{model_file(kit)}" {kit["models"]["sections"][corner]}',
             f".option temp={temp}"]
    controls = ["op"]
    for index, spec in enumerate(specs):
        device = spec["device"]
        if device not in DEVICES:
            raise GmidError(f"unknown device {device!r}")
        model = kit["devices"][device]
        sign = 1 if device == "nmos" else -1
        fingers = spec.get("fingers", 1)
        name = f"dut{index}"
        nodes = f"d{index} g{index} 0 b{index}"
        line = grid["instance"].format(name=name, nodes=nodes, model=model, l_um=f"{spec['L']:g}",
                                       w_um=f"{spec['w']:g}")
        lines += [f"vd{index} d{index} 0 dc {sign * spec['vds']:.6g}",
                  f"vg{index} g{index} 0 dc {sign * spec['vgs']:.6g} ac 1",
                  f"vb{index} b{index} 0 dc {-sign * spec.get('vsb', 0.0):.6g}",
                  line + (f" m={fingers}" if fingers > 1 else "")]
        probe = grid["probe"].format(name=name, model=model).lower()
        controls += [f"print @{probe}[{value}]" for value in names]
    controls += [f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}"]
    controls += [f"print imag(i(vg{index}))/(2*pi*{AC_FREQUENCY_HZ:g})" for index in range(len(specs))]
    deck = "\n".join(lines + [".control"] + controls + [".endc", ".end", ""])
    log = run(deck, folder, "points.sp", (), kit)

    results = []
    for index, spec in enumerate(specs):
        probe = grid["probe"].format(name=f"dut{index}", model=kit["devices"][spec["device"]]).lower()
        found = {}
        for value in names:
            match = re.search(rf"@{re.escape(probe)}\[{value}\] = (\S+)", log)
            if not match:
                raise GmidError(f"direct point {index}: ngspice printed no {value}")
            found[value] = float(match.group(1))
        result = {name: summed(terms, found.__getitem__) for name, terms in grid["terms"].items()}
        match = re.search(rf"imag\(i\(vg{index}\)\)/\(2\*pi\*\S+\) = (\S+)", log)
        if not match:
            raise GmidError(f"direct point {index}: ngspice printed no gate current")
        # ngspice's source current flows into its + node, so the gate's charging current is the negative
        result["cgg_ac"] = -float(match.group(1))
        results.append(result)
    return results


def check_points(kit_name, specs, folder, tables=None, corner="tt", temp=27):
    """Look-ups held against direct runs, as (spec, quantity, table, direct, error, tolerance) rows."""
    kit = load_kit(kit_name)
    tables = tables or Tables(kit_name)
    rows = []
    for spec, direct in zip(specs, direct_points(kit, specs, folder, corner, temp)):
        for name, tolerance in CHECK_TOLERANCE.items():
            looked = tables.lookup(spec["device"], name, L=spec["L"], vgs=spec["vgs"], vds=spec["vds"],
                                   vsb=spec.get("vsb", 0.0), w=spec["w"], fingers=spec.get("fingers", 1),
                                   corner=corner, temp=temp)
            references = [(name, direct[name])] + ([("cgg (ac)", direct["cgg_ac"])] if name == "cgg" else [])
            for label, reference in references:
                rows.append((spec, label, looked, reference, looked / reference - 1.0, tolerance))
    return rows


def check_specs(kit):
    """The kit's own off-grid points, one per device and one of several fingers."""
    settings = kit["gmid"].get("check")
    if not settings:
        raise GmidError(f"kit {kit['name']} has no [gmid.check] points")
    specs = []
    for device in DEVICES:
        point = settings[device]
        specs.append({"device": device, "w": settings["width_um"], **point})
    specs.append({"device": "nmos", "w": settings["width_um"], "fingers": settings["fingers"], **settings["nmos"]})
    return specs


# -------------------------------------------------------------------- plots ---

def plot(kit_name, folder=None, width=None, corner="tt", temp=27):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = Tables(kit_name, folder)
    kit = tables.kit
    widths = kit["gmid"]["finger_widths_um"]
    width = width if width is not None else widths[0]
    vds = round(kit["vdd"] / 2, 3)
    written = []
    for device in DEVICES:
        table = tables.table(device, width, corner, temp)
        figure, panels = plt.subplots(1, 3, figsize=(15, 4.6))
        vds_index = int(np.argmin(np.abs(table.axes["vds"] - vds)))
        for length_index, length in enumerate(table.axes["l_um"]):
            pick = (length_index, 0, vds_index) if device == "nmos" else (length_index, vds_index)
            current = table.values["id"][pick]
            gm = table.values["gm"][pick]
            keep = (current > 0) & (gm > 0)
            gm_id = gm[keep] / current[keep]
            label = f"L = {length:g} um"
            panels[0].semilogx(current[keep] / width, gm_id, label=label)
            panels[1].plot(gm_id, gm[keep] / table.values["gds"][pick][keep], label=label)
            panels[2].semilogy(gm_id, gm[keep] / (2 * math.pi * table.values["cgg"][pick][keep]), label=label)
        panels[0].set_xlabel("ID/W (A/um)")
        panels[0].set_ylabel("gm/ID (1/V)")
        panels[1].set_xlabel("gm/ID (1/V)")
        panels[1].set_ylabel("gm/gds")
        panels[2].set_xlabel("gm/ID (1/V)")
        panels[2].set_ylabel("fT (Hz)")
        panels[2].set_ylim(bottom=1e7)
        for panel in panels:
            panel.grid(True, which="both", alpha=0.3)
        panels[0].legend(fontsize=8)
        figure.suptitle(f"{kit['devices'][device]}, {width:g} um finger, {corner}, {temp} C, "
                        f"|VDS| = {table.axes['vds'][vds_index]:g} V" + (", VSB = 0" if device == "nmos" else ""))
        figure.tight_layout()
        path = tables.folder / f"{device}_{corner}_{temp}C.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        written.append(path)
    return written


POINT_KEYS = {
    "device":  "nmos or pmos",
    "L":       "length, um",
    "vgs":     "gate-source voltage, V",
    "gm_id":   "gm/ID in place of vgs, 1/V",
    "vds":     "drain-source voltage, V",
    "vsb":     "source-body voltage, V, default 0",
    "w":       "finger width, um, default the kit's first",
    "fingers": "finger count, default 1",
    "corner":  "process corner, default tt",
    "temp":    "temperature, C, default 27",
}


def parse_point(text):
    """'device=nmos L=0.15 vgs=0.8 vds=0.9 vsb=0', or with gm_id=12 in place of vgs, as a dict."""
    point = {}
    for item in text.split():
        key, separator, value = item.partition("=")
        if not separator or not value:
            raise GmidError(f"--at: {item!r} is not key=value")
        if key in point:
            raise GmidError(f"--at: {key} is given twice")
        if key in ("device", "corner"):
            point[key] = value
        else:
            try:
                point[key] = int(value) if key in ("temp", "fingers") else float(value)
            except ValueError:
                raise GmidError(f"--at: {key} = {value!r} is not a number") from None
    unknown = set(point) - set(POINT_KEYS)
    if unknown:
        raise GmidError(f"--at: unknown key {', '.join(sorted(unknown))}; the keys are {', '.join(POINT_KEYS)}")
    for key in ("device", "L", "vds"):
        if key not in point:
            raise GmidError(f"--at needs {key}")
    if ("vgs" in point) == ("gm_id" in point):
        raise GmidError("--at needs exactly one of vgs and gm_id")
    return point

