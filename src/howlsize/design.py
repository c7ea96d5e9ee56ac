# ------------------------------------------------------------------------------
# design.py : reads and checks a design file
# ------------------------------------------------------------------------------

import bisect
import math
import tomllib
from pathlib import Path

from .kits import load_kit

# roles of the core, in the order the netlist writes them
ROLES = ("mp", "mn", "mt", "md", "mpass_n", "mpass_p", "moff", "minv_n", "minv_p")
KINDS = {"mp": "pmos", "mn": "nmos", "mt": "nmos", "md": "nmos", "mpass_n": "nmos",
         "mpass_p": "pmos", "moff": "nmos", "minv_n": "nmos", "minv_p": "pmos"}
NAMES = {"mp": 2, "mn": 2}
DEVICE_KEYS = ("kind", "names", "l_um", "finger_w_um", "fingers")

# the tank's elements, as a tank file and a design's [tank] hold them
TANK = {
    "inductor": ("ls_nh", "rs_ohm", "cox_pf", "rsub_ohm", "csub_ff"),
    "bondwire": ("lw_nh", "rw_ohm"),
    "sensor":   ("cs_min_pf", "cs_max_pf", "p_min_bar", "p_max_bar"),
}


class DesignError(Exception):
    pass


def _number(value, where, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > low:
        raise DesignError(f"{where} must be a number above {low:g}, not {value!r}")
    return float(value)


def load_design(path, kit=None):
    """A design file, checked against its own kit and, when a kit name is given, refused on another."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path.name}: not valid TOML: {error}") from None
    check(design, path.name)
    if kit is not None and design["design"]["kit"] != kit:
        raise DesignError(f"{path.name} is a design on {design['design']['kit']}, not on {kit}")
    check_kit(design, path.name)
    return design


def check(design, name="design"):
    for table in ("design", "bias", "cfix", "devices"):
        if not isinstance(design.get(table), dict):
            raise DesignError(f"{name}: no [{table}] table")
    for key in ("cell", "kit", "mode"):
        if not isinstance(design["design"].get(key), str):
            raise DesignError(f"{name}: [design] has no {key}")
    if design["design"]["mode"] not in ("upper", "lower"):
        raise DesignError(f"{name}: mode is upper or lower, not {design['design']['mode']!r}")
    f0 = _number(design["design"].get("f0_ghz"), f"{name}: [design] f0_ghz")
    band = design["design"].get("band_ghz")
    if not isinstance(band, list) or len(band) != 2:
        raise DesignError(f"{name}: [design] band_ghz must be two numbers, not {band!r}")
    low, high = (_number(value, f"{name}: [design] band_ghz") for value in band)
    if not low < f0 < high:
        raise DesignError(f"{name}: [design] band_ghz {low:g} to {high:g} GHz must hold f0_ghz {f0:g}")
    _number(design["bias"].get("iref_ua"), f"{name}: [bias] iref_ua")
    for key in ("w_um", "l_um"):
        _number(design["cfix"].get(key), f"{name}: [cfix] {key}")

    devices = design["devices"]
    for role in ROLES:
        if role not in devices:
            raise DesignError(f"{name}: no [devices.{role}]")
        device = devices[role]
        for key in DEVICE_KEYS:
            if key not in device:
                raise DesignError(f"{name}: [devices.{role}] has no {key}")
        if device["kind"] != KINDS[role]:
            raise DesignError(f"{name}: [devices.{role}] must be {KINDS[role]}, not {device['kind']!r}")
        if len(device["names"]) != NAMES.get(role, 1):
            raise DesignError(f"{name}: [devices.{role}] needs {NAMES.get(role, 1)} names")
        _number(device["l_um"], f"{name}: [devices.{role}] l_um")
        _number(device["finger_w_um"], f"{name}: [devices.{role}] finger_w_um")
        if not isinstance(device["fingers"], int) or isinstance(device["fingers"], bool) or device["fingers"] < 1:
            raise DesignError(f"{name}: [devices.{role}] fingers must be a whole number of 1 or more")
    for role in ("mp", "mn", "mt", "md"):
        if devices[role]["fingers"] % 2:
            raise DesignError(f"{name}: [devices.{role}] fingers must be even, so each row ends on a source")
    for role in ("mp", "mn"):
        if devices[role]["fingers"] % 4:
            raise DesignError(f"{name}: [devices.{role}] fingers must be a multiple of 4 for the common centroid")
    unknown = set(devices) - set(ROLES)
    if unknown:
        raise DesignError(f"{name}: unknown devices {sorted(unknown)}")
    check_inputs(design, name)
    return design


# ------------------------------------------------------------------ inputs -----

def check_inputs(design, name):
    """The supply and the tank that every design records, and the corners and rows of a sized one."""
    if not isinstance(design.get("supply"), dict):
        raise DesignError(f"{name}: no [supply] table; size the design with howlsize size")
    _number(design["supply"].get("vdd_v"), f"{name}: [supply] vdd_v")
    if not isinstance(design.get("tank"), dict):
        raise DesignError(f"{name}: no [tank] table; size the design with howlsize size")
    design["tank"] = check_tank(design["tank"], name, "tank.", DesignError)
    if ("corners" in design) != ("rows" in design):
        raise DesignError(f"{name}: [corners] and [rows] come together, and one is missing")
    if "corners" in design:
        check_corners(design["corners"], name)
        check_rows(design["rows"], design["corners"], design["tank"], name)


def check_tank(tank, where, prefix="", error=DesignError):
    """The elements of a tank as plain numbers; a table is named [PREFIXsection] in a refusal."""
    if not isinstance(tank, dict):
        raise error(f"{where}: the tank is not a table of elements")
    found = {}
    for section, names in TANK.items():
        table = tank.get(section)
        for key in names:
            if not isinstance(table, dict) or key not in table:
                raise error(f"{where}: [{prefix}{section}] {key} is missing")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise error(f"{where}: [{prefix}{section}] {key} is {value!r}, not a finite number above 0")
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise error(f"{where}: [{prefix}{section}] {unknown[0]} is no element of the tank; it holds "
                        f"{', '.join(names)}")
        found[section] = {key: float(table[key]) for key in names}
    for low, high in (("cs_min_pf", "cs_max_pf"), ("p_min_bar", "p_max_bar")):
        if found["sensor"][low] >= found["sensor"][high]:
            raise error(f"{where}: [{prefix}sensor] {low} must lie below {high}")
    return found


def check_corners(corners, name):
    if not isinstance(corners, dict) or not corners:
        raise DesignError(f"{name}: [corners] holds no corner")
    for corner, entry in corners.items():
        where = f"{name}: [corners.{corner}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("process"), str):
            raise DesignError(f"{where} has no process")
        temp = entry.get("temp_c")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise DesignError(f"{where} temp_c must be a number, not {temp!r}")
        if not isinstance(entry.get("cap"), str) or not entry["cap"]:
            raise DesignError(f"{where} has no cap, the MIM's passive corner")
        if not isinstance(entry.get("crossing"), bool):
            raise DesignError(f"{where} crossing must be true or false")


def check_rows(rows, corners, tank, name):
    if not isinstance(rows, dict) or not rows:
        raise DesignError(f"{name}: [rows] holds no row")
    low, high = tank["sensor"]["cs_min_pf"], tank["sensor"]["cs_max_pf"]
    for row, entry in rows.items():
        where = f"{name}: [rows.{row}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("figure"), str):
            raise DesignError(f"{where} has no figure")
        if ("min" in entry) == ("max" in entry):
            raise DesignError(f"{where} needs one of min and max")
        bound = entry.get("min", entry.get("max"))
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
            raise DesignError(f"{where} bound must be a number, not {bound!r}")
        listed = entry.get("corners")
        if not isinstance(listed, list) or not listed or not all(corner in corners for corner in listed):
            raise DesignError(f"{where} corners must name corners of [corners], not {listed!r}")
        sensor = entry.get("csens_pf", [])
        if not isinstance(sensor, list) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and low <= value <= high
                for value in sensor):
            raise DesignError(f"{where} csens_pf must be sensor values from {low:g} to {high:g} pF, "
                              f"not {sensor!r}")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise DesignError(f"{where} samples must be a whole number, not {samples!r}")


def judged(design, name):
    """The corners and rows of a sized design, which every judging command needs."""
    if "rows" not in design:
        raise DesignError(f"{name} records no [rows] and [corners], so it can't be judged; "
                          f"size it with howlsize size")
    return design["corners"], design["rows"]


# ------------------------------------------------------------- on the kit -----

def check_kit(design, name):
    """The design's supply inside its kit's gm/ID sweep, and every device's length on its tables."""
    kit = load_kit(design["design"]["kit"])
    check_supply(kit, design["supply"]["vdd_v"], f"{name}: [supply] vdd_v")
    for role in ROLES:
        device = design["devices"][role]
        if not on_tables(kit, device["l_um"]):
            lengths = ", ".join(f"{length:g}" for length in sorted(kit["gmid"]["lengths_um"]))
            raise DesignError(f"{name}: {' and '.join(device['names'])} at L = {device['l_um']:g} um are off "
                              f"the {kit['name']} gm/ID tables, which hold L = {lengths} um and lengths "
                              f"between two of one model bin")
    return kit


def supply_sweep(kit):
    """The highest supply the kit's gm/ID tables reach, where both their VDS and VGS sweeps end."""
    settings = kit.get("gmid", {})
    try:
        vds = max(float(span[1]) for span in settings["vds_ranges"])
        vgs = float(settings.get("vgs_stop", kit["vdd"]))
    except (KeyError, TypeError, ValueError, IndexError):
        raise DesignError(f"kit {kit['name']}: [gmid] vds_ranges can't be read") from None
    return min(vds, vgs)


def check_supply(kit, vdd, where):
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or not vdd > 0:
        raise DesignError(f"{where} must be a finite number above 0 V, not {vdd!r}")
    top = supply_sweep(kit)
    if vdd > top + 1e-9:
        raise DesignError(f"{where} of {vdd:g} V is off the {kit['name']} gm/ID tables, which sweep 0 to "
                          f"{top:g} V; the kit's nominal supply is {kit['vdd']:g} V")
    return float(vdd)


def on_tables(kit, l_um):
    """Whether the gm/ID tables read a length: a swept one, or one between two swept lengths of one model bin."""
    settings = kit.get("gmid", {})
    lengths = sorted(float(length) for length in settings.get("lengths_um", []))
    if any(abs(length - l_um) < 1e-9 for length in lengths):
        return True
    if not lengths:
        return False
    edges = settings.get("length_bins_um") or [lengths[0], lengths[-1] + 1.0]

    def bin_of(length):
        return bisect.bisect_right(edges, length + 1e-9)

    same = [length for length in lengths if bin_of(length) == bin_of(l_um)]
    return any(length < l_um for length in same) and any(length > l_um for length in same)


def device_width(device):
    return device["finger_w_um"] * device["fingers"]


def mirror_ratio(design):
    mt, md = design["devices"]["mt"], design["devices"]["md"]
    return device_width(mt) / device_width(md)


def finger_count(design):
    return sum(device["fingers"] * len(device["names"]) for device in design["devices"].values())


def drawn_fingers(design, kit):
    """Fingers drawn in the layout: the design's, and the dummies each row ends in."""
    return finger_count(design) + kit["layout"]["dummy_fingers"]


def cfix_pf(design, kit, cap="typ"):
    """Cfix, the two MIMs together, from the kit's [capacitor]: an area density on the side
    grown by grow_um (SKY130's model), plus a density per um of edge (SG13G2's CJSW).

    A passive corner other than typ takes its entries from [capacitor.corners.CAP]. A kit
    without that table holds the typical MIM at every corner.
    """
    capacitor = kit.get("capacitor", {})
    if "ff_per_um2" not in capacitor:
        raise DesignError(f"kit {kit['name']} has no [capacitor] ff_per_um2, so Cfix can't be known")
    table = capacitor.get("corners")
    if cap != "typ" and table is not None:
        if not isinstance(table, dict) or not isinstance(table.get(cap), dict):
            raise DesignError(f"kit {kit['name']}: [capacitor.corners] has no entry for the passive corner {cap!r}")
        capacitor = dict(capacitor, **table[cap])
    for key, least in (("ff_per_um2", "above 0"), ("ff_per_um", "of 0 or more"), ("grow_um", "of 0 or more")):
        value = capacitor.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 \
                or (key == "ff_per_um2" and not value > 0):
            raise DesignError(f"kit {kit['name']}: [capacitor] {key} must be a number {least}, not {value!r}")
    grow = capacitor.get("grow_um", 0.0)
    w_um, l_um = design["cfix"]["w_um"], design["cfix"]["l_um"]
    area = (w_um + grow) * (l_um + grow)
    edge = 2 * (w_um + l_um)
    return 2 * (area * capacitor["ff_per_um2"] + edge * capacitor.get("ff_per_um", 0.0)) / 1000.0
