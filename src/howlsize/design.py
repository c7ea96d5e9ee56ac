# ------------------------------------------------------------------------------
# design.py : reads and checks a design file
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

# roles of the core, in the order the netlist writes them
ROLES = ("mp", "mn", "mt", "md", "mpass_n", "mpass_p", "moff", "minv_n", "minv_p")
KINDS = {"mp": "pmos", "mn": "nmos", "mt": "nmos", "md": "nmos", "mpass_n": "nmos",
         "mpass_p": "pmos", "moff": "nmos", "minv_n": "nmos", "minv_p": "pmos"}
NAMES = {"mp": 2, "mn": 2}
DEVICE_KEYS = ("kind", "names", "l_um", "finger_w_um", "fingers")


class DesignError(Exception):
    pass


def _number(value, where, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > low:
        raise DesignError(f"{where} must be a number above {low:g}, not {value!r}")
    return float(value)


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path.name}: not valid TOML: {error}") from None
    check(design, path.name)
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
    return design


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


def cfix_pf(design, kit):
    """Cfix, the two MIMs together, from the kit's [capacitor]: an area density on the side
    grown by grow_um (SKY130's model), plus a density per um of edge (SG13G2's CJSW)."""
    capacitor = kit.get("capacitor", {})
    if "ff_per_um2" not in capacitor:
        raise DesignError(f"kit {kit['name']} has no [capacitor] ff_per_um2, so Cfix can't be known")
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
