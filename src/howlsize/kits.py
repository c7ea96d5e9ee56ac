# ------------------------------------------------------------------------------
# kits.py : process data for each supported kit
# ------------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

KIT_FOLDER = Path(__file__).resolve().parents[2] / "kits"

REQUIRED = {
    "devices": ("nmos", "pmos", "capacitor"),
    "models": ("library",),
    "layout": ("grid_um", "finger_w_um", "min_l_um", "max_fingers"),
}


class KitError(Exception):
    pass


def kit_names(folder=KIT_FOLDER):
    return sorted(path.stem for path in Path(folder).glob("*.toml"))


def load_kit(name, folder=KIT_FOLDER):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(kit_names(folder)) or 'none'}")
    try:
        kit = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path.name}: not valid TOML: {error}") from None

    for table, keys in REQUIRED.items():
        for key in keys:
            if key not in kit.get(table, {}):
                raise KitError(f"{path.name}: [{table}] has no {key}")
    for key in ("name", "vdd"):
        if key not in kit:
            raise KitError(f"{path.name}: no {key}")
    if kit["name"] != name:
        raise KitError(f"{path.name}: names itself {kit['name']!r}")
    return kit


def model_library(kit):
    text = kit["models"]["library"]
    if "$PDK_ROOT" in text and "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set, so the model library can't be found")
    return os.path.expandvars(text)


def other_libraries(kit):
    """The model libraries the cell needs beside the transistors' one, as (what, path text, section)."""
    found = []
    for entry in kit["models"].get("other", []):
        try:
            found.append((entry["name"], entry["library"], entry["section"]))
        except (KeyError, TypeError):
            raise KitError(f"kit {kit['name']}: each [[models.other]] needs a name, a library and a section") from None
    return found


def model_lines(kit, process="tt", expand=True):
    """The .lib lines of a run: the transistors' library at the process corner's section, then each
    other library at its own section (Cfix's MIM on SG13G2).

    Expanded, each path must name a file, so a missing library fails here with its name. Unexpanded,
    the lines keep $PDK_ROOT, for decks whose models the sign-off gives itself at each corner.
    """
    sections = kit["models"].get("sections", {})
    if process not in sections:
        raise KitError(f"kit {kit['name']} has no model section for the process {process!r}")
    entries = [("transistor", kit["models"]["library"], sections[process])] + other_libraries(kit)
    lines = []
    for what, text, section in entries:
        path = text
        if expand:
            if "$PDK_ROOT" in text and "PDK_ROOT" not in os.environ:
                raise KitError(f"PDK_ROOT is not set, so the {what} library {text} can't be found")
            path = os.path.expandvars(text)
            if not Path(path).is_file():
                raise KitError(f"kit {kit['name']}: the {what} library {path} is missing")
        lines.append(f".lib {path} {section}")
    return lines


def layer(kit, name, purpose=None):
    table = kit["layers"] if purpose is None else kit["layers"][purpose]
    if name not in table:
        raise KitError(f"kit {kit['name']} has no layer {name!r}" + (f" for {purpose}" if purpose else ""))
    return tuple(table[name])
