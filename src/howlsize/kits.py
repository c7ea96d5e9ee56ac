# ------------------------------------------------------------------------------
# kits.py : process data for each supported kit
# ------------------------------------------------------------------------------

import functools
import os
import re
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


def expanded(text, what="model"):
    if "$PDK_ROOT" in text and "PDK_ROOT" not in os.environ:
        raise KitError(f"PDK_ROOT is not set, so the {what} library {text} can't be found")
    return os.path.expandvars(text)


def model_library(kit):
    return expanded(kit["models"]["library"])


def other_libraries(kit):
    """The model libraries the cell needs beside the transistors' one, as (what, path text, section)."""
    found = []
    for entry in kit["models"].get("other", []):
        try:
            found.append((entry["name"], entry["library"], entry["section"]))
        except (KeyError, TypeError):
            raise KitError(f"kit {kit['name']}: each [[models.other]] needs a name, a library and a section") from None
    return found


# ---------------------------------------------------------- length scale -----
LIB_LINE     = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$', re.IGNORECASE)
INCLUDE_LINE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)
SCALE_OPTION = re.compile(r'^\s*\.options?\b.*\bscale\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)', re.IGNORECASE)
SCALE_SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}
# deeper than any kit's chain of .lib and .include
MAX_DEPTH = 12


def scale_options(path, section=None, depth=0, seen=None):
    """The scale options a model file sets, in the given .lib section or in the whole file,
    following its .lib and .include lines."""
    seen = set() if seen is None else seen
    key = (str(path), section)
    if key in seen or depth > MAX_DEPTH:
        return []
    seen.add(key)
    if not Path(path).is_file():
        raise KitError(f"the model file {path} is missing")
    found, inside, matched = [], section is None, section is None
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if section is not None and words and words[0].lower() in (".lib", ".endl"):
            if words[0].lower() == ".lib" and len(words) == 2:
                inside = inside or words[1].lower() == section.lower()
                matched = matched or inside
                continue
            if words[0].lower() == ".endl":
                if inside:
                    break
                continue
        if not inside:
            continue
        option = SCALE_OPTION.match(line)
        if option:
            suffix = option.group(2).lower()
            if suffix not in SCALE_SUFFIX:
                raise KitError(f"{path}: can't read the scale option {line.strip()!r}")
            found.append(float(option.group(1)) * SCALE_SUFFIX[suffix])
        library = LIB_LINE.match(line)
        include = INCLUDE_LINE.match(line)
        if library:
            found += scale_options(Path(path).parent / library.group(1), library.group(2), depth + 1, seen)
        elif include:
            found += scale_options(Path(path).parent / include.group(1), None, depth + 1, seen)
    if not matched:
        raise KitError(f"{path} has no .lib section {section}")
    return found


@functools.lru_cache(maxsize=None)
def library_scale_of(path, section):
    scales = set(scale_options(Path(path), section))
    if len(scales) > 1:
        raise KitError(f"{path} section {section} sets more than one scale: {sorted(scales)}")
    return scales.pop() if scales else 1.0


def library_scale(kit, process="tt"):
    """The length in metres of a bare number in the kit's transistor models at a process
    corner: the scale option its model library sets (SKY130's 1.0u), or 1 where none is set.
    The cell netlist is read back at this scale, apart from the kit file's own unit rule."""
    path = model_lines(kit, process)[0].split()[1]
    return library_scale_of(path, kit["models"]["sections"][process])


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
            path = expanded(text, what)
            if not Path(path).is_file():
                raise KitError(f"kit {kit['name']}: the {what} library {path} is missing")
        lines.append(f".lib {path} {section}")
    return lines


def layer(kit, name, purpose=None):
    table = kit["layers"] if purpose is None else kit["layers"][purpose]
    if name not in table:
        raise KitError(f"kit {kit['name']} has no layer {name!r}" + (f" for {purpose}" if purpose else ""))
    return tuple(table[name])
