# ------------------------------------------------------------------------------
# netlist.py : renders the cell and its testbenches
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import jinja2

from . import design as designs
from .kits import KitError, library_scale, load_kit

TEMPLATES = Path(__file__).resolve().parent / "templates"

PAIR = (("mp", "tankp", "tankn", "vdd", "vdd"), ("mn", "tankp", "tankn", "tail", "vss"))


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def number(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------ units -----
# A kit's [netlist] units says how the tool writes a length: "um" bare, for a
# model library that scales lengths (SKY130's .option scale=1.0u), "m" with the
# suffix u, for models that read metres (SG13G2). The cell is read back at the
# scale the library itself sets, so a wrong rule is refused.
UNITS = {"um": "", "m": "u"}

# the SPICE scale suffixes a written length may carry
SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
LENGTH = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munp]?)$", re.IGNORECASE)

# a drawn length in metres lies between these, so a length in the wrong unit is refused
SANE_M = (1e-8, 1e-3)


def kit_netlist(kit):
    table = kit.get("netlist")
    if not isinstance(table, dict):
        raise KitError(f"kit {kit['name']} has no [netlist] section")
    for key in ("units", "transistor", "capacitor"):
        if key not in table:
            raise KitError(f"kit {kit['name']}: [netlist] has no {key}")
    if table["units"] not in UNITS:
        raise KitError(f"kit {kit['name']}: [netlist] units is one of {', '.join(UNITS)}, not {table['units']!r}")
    return table


def length(value_um, kit):
    """A length of the design file written as the kit's models read it."""
    return number(value_um) + UNITS[kit_netlist(kit)["units"]]


def metres(text, kit, scale=None):
    """The length in metres that the kit's models read from a written value, at the scale
    that the kit's model library sets (not at the kit file's own unit rule)."""
    found = LENGTH.match(text.strip())
    if not found or found.group(2).lower() == "meg":
        raise KitError(f"{text!r} is not a length")
    scale = library_scale(kit) if scale is None else scale
    return float(found.group(1)) * SUFFIX[found.group(2).lower()] * scale


def instance_writer(design, kit):
    template = kit_netlist(kit)["transistor"]

    def write(role, index, drain, gate, source, body):
        device = design["devices"][role]
        model = kit["devices"][device["kind"]]
        return template.format(name=device["names"][index], d=drain, g=gate, s=source, b=body, model=model,
                               l=length(device["l_um"], kit), w=length(device["finger_w_um"], kit),
                               m=device["fingers"])
    return write


def capacitor_writer(design, kit):
    template = kit_netlist(kit)["capacitor"]

    def write(name, top, bottom):
        return template.format(name=name, top=top, bottom=bottom, model=kit["devices"]["capacitor"],
                               w=length(design["cfix"]["w_um"], kit), l=length(design["cfix"]["l_um"], kit))
    return write


def device_sizes(text, kit):
    """Each instance of a cell netlist as its name, model and its L, W and m, the lengths in metres."""
    found = {}
    scale = library_scale(kit)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        model = next((word for word in words[1:] if "=" not in word and word in kit["devices"].values()), None)
        if model is None:
            raise KitError(f"{words[0]}: no model of kit {kit['name']} on the line {line.strip()!r}")
        if "l" not in parameters or "w" not in parameters:
            raise KitError(f"{words[0]}: no L or no W on the line {line.strip()!r}")
        if words[0][1:] in found:
            raise KitError(f"{words[0]} is written twice")
        try:
            sizes = {"l_m": metres(parameters["l"], kit, scale), "w_m": metres(parameters["w"], kit, scale)}
        except KitError as error:
            raise KitError(f"{words[0]}: {error}") from None
        multiplier = parameters.get("m", "1")
        if not multiplier.isdigit():
            raise KitError(f"{words[0]}: m={multiplier} is not a whole number")
        found[words[0][1:]] = dict(sizes, model=model, m=int(multiplier))
    return found


def check_cell(text, design, kit):
    """Every device's L and W, read in metres as the kit's models read them, equal the design file's."""
    sizes = device_sizes(text, kit)
    expected = {}
    for device in design["devices"].values():
        for name in device["names"]:
            expected[name] = (device["l_um"] * 1e-6, device["finger_w_um"] * 1e-6, device["fingers"])
    for name in ("C1", "C2"):
        expected[name] = (design["cfix"]["l_um"] * 1e-6, design["cfix"]["w_um"] * 1e-6, 1)
    if set(sizes) != set(expected):
        raise KitError(f"the cell's instances {sorted(sizes)} are not the design's {sorted(expected)}")
    for name, (l_m, w_m, fingers) in expected.items():
        device = sizes[name]
        for what, value, want in (("L", device["l_m"], l_m), ("W", device["w_m"], w_m)):
            if not SANE_M[0] <= value <= SANE_M[1] or abs(value - want) > 1e-6 * want:
                raise KitError(f"X{name}: {what} reads as {value:.4g} m on kit {kit['name']}, "
                               f"not the design's {want:.4g} m; is the unit missing?")
        if device["m"] != fingers:
            raise KitError(f"X{name}: m={device['m']}, not the design's {fingers} fingers")
    return sizes


def render_cell(design, source="the design file"):
    kit = load_kit(design["design"]["kit"])
    template = environment().get_template("lcosc_core.spice.j2")
    text = template.render(kit=kit, pair=PAIR, source=source, instance=instance_writer(design, kit),
                           capacitor=capacitor_writer(design, kit))
    check_cell(text, design, kit)
    return text


def write_cell(design_path, out_path):
    design = designs.load_design(design_path)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_cell(design, Path(design_path).name))
    return out
