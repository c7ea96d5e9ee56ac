# ------------------------------------------------------------------------------
# views.py : xschem symbol and testbench of lcosc_core
# ------------------------------------------------------------------------------

import re
import resource
import shutil
import subprocess
from pathlib import Path

from . import ROOT, benches, measure, netlist, shown, spice
from .design import load_design
from .kits import load_kit

CELL      = "lcosc_core"
VIEWS     = ROOT / "views"
SYMBOL    = VIEWS / f"{CELL}.sym"
TESTBENCH = VIEWS / f"tb_{CELL}.sch"
RCFILE    = VIEWS / "xschemrc"
KITS      = ("sky130", "sg13g2")

# the testbench is drawn from this kit's committed design and runs at its tt
TESTBENCH_KIT = "sky130"

# largest relative difference from the steady bench
AGREEMENT = 0.01
FIGURES   = ("vdiff_pk_v", "idd_ma")

# guard against a hung xschem only
XSCHEM_GUARD_S = 120

# xschem exits 0 after most netlist problems, so its output is read as well
XSCHEM_FAILURE = re.compile(r"\berror\b|unable to open|not found|skip|malformed|undriven|open net|missing",
                            re.IGNORECASE)

# ------------------------------------------------------------- pin places -----
# pin points and directions
PINS = {
    "tankp": (80, -20, "inout"),
    "tankn": (80, 20, "inout"),
    "en":    (-80, -20, "in"),
    "ibias": (-80, 20, "in"),
    "vdd":   (0, -70, "inout"),
    "vss":   (0, 70, "inout"),
}
STUB = 20
HALF_BOX = 2.5


class ViewError(Exception):
    pass


# ---------------------------------------------------------------- reading -----

def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell=CELL):
    """The ports of the cell's one .subckt line."""
    found = [line.split()[2:] for line in joined_lines(text)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(found) != 1:
        raise ViewError(f"{len(found)} .subckt lines of {cell}, expected one")
    ports = [word for word in found[0] if "=" not in word]
    if not ports:
        raise ViewError(f"the .subckt line of {cell} names no port")
    if len(set(ports)) != len(ports):
        raise ViewError(f"the .subckt line of {cell} names a port twice: {' '.join(ports)}")
    return ports


def cell_ports():
    """The cell's port order, the same on every kit, as one symbol serves them all."""
    orders = {}
    for kit in KITS:
        design = load_design(design_file(kit), kit)
        orders[kit] = subckt_ports(netlist.render_cell(design))
    if len({tuple(ports) for ports in orders.values()}) != 1:
        raise ViewError("the kits' cells differ in their ports: " +
                        "; ".join(f"{kit} {' '.join(ports)}" for kit, ports in orders.items()))
    return orders[KITS[0]]


def design_file(kit):
    return ROOT / "designs" / f"lcosc_{kit}.toml"


def braced(text, start):
    """The text between the brace at start and its partner, and the index after it. A backslash escapes
    the character that follows it."""
    if text[start] != "{":
        raise ViewError(f"expected {{ at character {start}")
    depth, index = 0, start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
        index += 1
    raise ViewError(f"the brace at character {start} is never closed")


def attributes(text):
    """key=value pairs of an xschem property string, quoted values unescaped."""
    found = {}
    index = 0
    pattern = re.compile(r'\s*([A-Za-z_][\w]*)=("(?:\\.|[^"\\])*"|\S*)')
    while index < len(text):
        if not text[index:].strip():
            break
        match = pattern.match(text, index)
        if not match:
            raise ViewError(f"property text {text[index:index + 40]!r} can't be read")
        value = match.group(2)
        if value.startswith('"'):
            value = re.sub(r"\\(.)", r"\1", value[1:-1])
        found[match.group(1)] = value
        index = match.end()
    return found


def read_symbol(path):
    """The symbol's properties and its pins in file order, refused when the file is no xschem symbol."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no symbol {path}")
    text = path.read_text(errors="replace")
    if not re.match(r"v \{xschem version=\S+ file_version=\S+", text):
        raise ViewError(f"{path.name} does not begin with xschem's version line")

    # the version block may hold free text, so the blocks are read after it
    _, index = braced(text, text.index("{"))
    body = text[index:]
    match = re.search(r"(?m)^K \{", body)
    if not match:
        raise ViewError(f"{path.name} has no K block of symbol properties")
    properties = attributes(braced(body, match.end() - 1)[0])

    pins = []
    for line in body.splitlines():
        if not line.startswith("B 5 "):
            continue
        found = re.fullmatch(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if not found:
            raise ViewError(f"{path.name}: the pin line {line!r} can't be read")
        try:
            x1, y1, x2, y2 = (float(field) for field in found.groups()[:4])
        except ValueError:
            raise ViewError(f"{path.name}: the pin line {line!r} has a coordinate that is not a number") from None
        pin = attributes(found.group(5))
        if "name" not in pin or "dir" not in pin:
            raise ViewError(f"{path.name}: the pin line {line!r} has no name or no dir")
        pins.append({"name": pin["name"], "dir": pin["dir"], "x": (x1 + x2) / 2, "y": (y1 + y2) / 2})
    if not pins:
        raise ViewError(f"{path.name} has no pins")
    return {"properties": properties, "pins": pins}


def check_symbol(path, ports, cell=CELL):
    """The symbol is a subcircuit call of the cell, with its pins in the port order, in their places and
    with their directions."""
    symbol = read_symbol(path)
    properties, pins = symbol["properties"], symbol["pins"]
    problems = []
    if properties.get("type") != "subcircuit":
        problems.append(f"type is {properties.get('type')!r}, not subcircuit")
    words = properties.get("format", "").split()
    if words[:2] != ["@name", "@pinlist"] or words[2:] not in (["@symname"], [cell]):
        problems.append(f"format {properties.get('format', '')!r} is not a call of {cell} on @pinlist")
    if properties.get("spice_primitive") != "true":
        problems.append("spice_primitive is not true, so xschem would write an empty .subckt over the cell")
    names = [pin["name"] for pin in pins]
    if names != list(ports):
        problems.append(f"pins are {' '.join(names)}, not the ports {' '.join(ports)}")
    for pin in pins:
        if pin["name"] not in PINS:
            continue
        x, y, direction = PINS[pin["name"]]
        if pin["dir"] != direction:
            problems.append(f"pin {pin['name']} is dir={pin['dir']}, not {direction}")
        if (pin["x"], pin["y"]) != (x, y):
            problems.append(f"pin {pin['name']} is at ({pin['x']:g}, {pin['y']:g}), not ({x}, {y})")
    if problems:
        raise ViewError(f"{Path(path).name}: " + "; ".join(problems))
    return symbol


# -------------------------------------------------------------- rendering -----

def xschem_escaped(text):
    """Text set inside an xschem property: backslashes, quotes and braces escaped."""
    return re.sub(r'([\\"{}])', r"\\\1", str(text))


def environment():
    env = netlist.environment()
    env.filters["xschem"] = xschem_escaped
    return env


def pin_drawing(name):
    if name not in PINS:
        raise ViewError(f"the port {name} has no place on the symbol")
    x, y, direction = PINS[name]
    across = abs(x) > abs(y)
    if across:
        end = (x - STUB if x > 0 else x + STUB, y)
        text = (end[0] - 5 if x > 0 else end[0] + 5, y - 6, 0, 1 if x > 0 else 0)
    else:
        end = (x, y - STUB if y > 0 else y + STUB)
        text = (x, end[1] - 14 if y > 0 else end[1] + 2, 0, 0)
    return {"name": name, "dir": direction, "x": x, "y": y,
            "stub": (*min((x, y), end), *max((x, y), end)),
            "box": (x - HALF_BOX, y - HALF_BOX, x + HALF_BOX, y + HALF_BOX),
            "text": text, "text_options": "" if across else "hcenter=true", "label_flip": 1 if x > 0 else 0}


def symbol_text(ports):
    extra = sorted(set(PINS) - set(ports))
    if extra:
        raise ViewError(f"the symbol places {', '.join(extra)}, which the cell lacks")
    pins = [pin_drawing(port) for port in ports]
    return environment().get_template(f"{CELL}.sym.j2").render(cell=CELL, pins=pins)


def build_folders(build=ROOT / "build", kit=TESTBENCH_KIT):
    """The cell netlist, the steady bench, and the folder xschem writes the testbench's netlist into,
    which sits beside the cell's so that the testbench's relative .include reaches it."""
    folder = Path(build) / kit
    return folder / "netlist" / f"{CELL}.spice", folder / "benches" / "steady.sp", folder / "symbol"


def testbench_text(ports):
    path = design_file(TESTBENCH_KIT)
    design = load_design(path, TESTBENCH_KIT)
    cell, _, out = build_folders()
    values = benches.bench_values(design, path, out, cell_path=cell)
    pins = [pin_drawing(port) for port in ports]
    return environment().get_template(f"tb_{CELL}.sch.j2").render(**values, pins=pins)


def write_views(folder=VIEWS):
    ports = cell_ports()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for path, text in ((folder / SYMBOL.name, symbol_text(ports)), (folder / TESTBENCH.name, testbench_text(ports))):
        path.write_text(text)
        written.append(path)
    return written


# ----------------------------------------------------------------- xschem -----

def xschem_netlist(schematic, out_folder, rcfile=RCFILE):
    """xschem's SPICE netlist of a schematic, made in batch without a display, with the processor time."""
    schematic, out, rcfile = Path(schematic), Path(out_folder), Path(rcfile)
    program = shutil.which("xschem")
    if program is None:
        raise ViewError("xschem is not on PATH")
    for path in (schematic, rcfile):
        if not path.is_file():
            raise ViewError(f"no file {path}")
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)

    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile.resolve()),
               "--netlist_path", str(out.resolve()), str(schematic.resolve())]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                 timeout=XSCHEM_GUARD_S, cwd=out)
    except subprocess.TimeoutExpired:
        raise ViewError(f"xschem still running after {XSCHEM_GUARD_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = process.stdout + process.stderr
    (out / f"{schematic.stem}.xschem.log").write_text(" ".join(command) + "\n" + log)
    if process.returncode != 0:
        raise ViewError(f"xschem exited with {process.returncode}\n{spice.tail(log)}")
    failed = [line.strip() for line in log.splitlines() if XSCHEM_FAILURE.search(line)]
    if failed:
        raise ViewError(f"xschem reports {failed[0]!r}\n{spice.tail(log)}")
    if not target.is_file():
        raise ViewError(f"xschem wrote no {target.name}\n{spice.tail(log)}")
    return target, command, seconds


def calls(text, cell=CELL):
    """(name, nodes) of every subcircuit call of the cell."""
    found = []
    for line in joined_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() == cell.lower():
            found.append((words[0], words[1:-1]))
    return found


def check_instance(text, ports, cell=CELL):
    """The one call of the cell in a testbench netlist, its nodes held to the ports by name, in order."""
    if any(line.split()[:2] == [".subckt", cell.lower()] for line in joined_lines(text.lower())):
        raise ViewError(f"the netlist defines {cell} itself, which would replace the cell netlist")
    found = calls(text, cell)
    if len(found) != 1:
        raise ViewError(f"{len(found)} calls of {cell} in the netlist, expected one")
    name, nodes = found[0]
    if len(nodes) != len(ports):
        raise ViewError(f"{name} has {len(nodes)} nodes, the cell {len(ports)} ports")
    wrong = [f"{port} on net {node}" for port, node in zip(ports, nodes) if node.lower() != port.lower()]
    if wrong:
        raise ViewError(f"{name} ties the ports by position to nets of other names: {', '.join(wrong)}")
    return name, nodes


# ------------------------------------------------------------ deck compare -----
# ngspice's own names for ground
GROUND = ("0", "gnd")


def deck_parts(text, folder):
    """Elements, dot lines and control lines of a deck, .include paths made absolute against its folder."""
    parts = {"elements": {}, "commands": [], "control": [], "subckts": {}}
    subckt, control = None, False
    for line in joined_lines(text)[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            parts["control"].append(" ".join(words))
        elif head == ".subckt":
            if len(words) < 2:
                raise ViewError(f"the line {line!r} names no subcircuit")
            subckt = words[1].lower()
            parts["subckts"][subckt] = {"ports": [word.lower() for word in words[2:]], "elements": {}}
        elif head == ".ends":
            subckt = None
        elif head.startswith("."):
            if head in (".include", ".lib") and len(words) < 2:
                raise ViewError(f"the line {line!r} names no file")
            if head in (".include", ".lib") and not words[1].startswith(("/", "$")):
                words[1] = str((Path(folder) / words[1]).resolve())
            if head not in (".end", ".global"):
                parts["commands"].append(" ".join(words))
        else:
            table = parts["subckts"][subckt]["elements"] if subckt else parts["elements"]
            if head in table:
                raise ViewError(f"{words[0]} is written twice")
            table[head] = element(words, line)
    return parts


def element(words, line):
    if len(words) < 4:
        raise ViewError(f"the element line {line!r} has too few fields")
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words if "=" not in word]
        return {"nodes": [word.lower() for word in plain[1:-1]], "value": plain[-1].lower()}
    rest = words[3:]
    # xschem writes m=1 after every passive
    if kind in "rlc" and rest[-1:] == ["m=1"]:
        rest = rest[:-1]
    return {"nodes": [word.lower() for word in words[1:3]], "value": " ".join(rest).lower()}


def flattened(parts):
    """Top-level elements with every call of a deck's own subcircuit expanded, as ngspice names them."""
    flat = {}
    for name, item in parts["elements"].items():
        definition = parts["subckts"].get(item["value"]) if name.startswith("x") else None
        if definition is None:
            flat[name] = item
            continue
        bound = dict(zip(definition["ports"], item["nodes"]))
        for inner, part in definition["elements"].items():
            if inner in flat or inner in parts["elements"]:
                raise ViewError(f"{inner} of {name} has the name of another element")
            nodes = [bound.get(node, f"{name}.{node}") for node in part["nodes"]]
            flat[inner] = {"nodes": nodes, "value": part["value"]}
    return flat


def shorted(flat):
    """Each node mapped to its net once ground's names and the 0 V sources are joined."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    for name in GROUND:
        join(name, GROUND[0])
    for name, item in flat.items():
        if tie(name, item):
            join(*item["nodes"])
    return find


def tie(name, item):
    return name.startswith("v") and item["value"] in ("0", "dc 0")


def compare_decks(testbench, bench):
    """Differences between the testbench's netlist and the steady bench, each given as its text and
    folder, in elements, nets, values, dot lines and control lines. Ground's names and nets tied by a
    0 V source count as one net, and a deck's own subcircuits are flattened, so the cell stays a call."""
    decks = [deck_parts(text, folder) for text, folder in (testbench, bench)]
    flats = [flattened(parts) for parts in decks]
    nets = [shorted(flat) for flat in flats]
    drawn, written = flats
    ties = {name for name, item in drawn.items() if tie(name, item)}

    differences = []
    for name in sorted(set(drawn) | set(written)):
        if name in ties and name not in written:
            continue
        if name not in drawn:
            differences.append(f"{name} is in the bench alone")
            continue
        if name not in written:
            differences.append(f"{name} is in the testbench alone")
            continue
        ours = [nets[0](node) for node in drawn[name]["nodes"]]
        theirs = [nets[1](node) for node in written[name]["nodes"]]
        # inner nodes of a flattened subcircuit carry its instance's prefix in the bench alone
        theirs = [node.split(".", 1)[1] if "." in node else node for node in theirs]
        if ours != theirs:
            differences.append(f"{name} is on {' '.join(drawn[name]['nodes'])} in the testbench, on "
                               f"{' '.join(written[name]['nodes'])} in the bench")
        if drawn[name]["value"] != written[name]["value"]:
            differences.append(f"{name} is {drawn[name]['value']} in the testbench, "
                               f"{written[name]['value']} in the bench")
    for what in ("commands", "control"):
        ours, theirs = (sorted(parts[what]) for parts in decks)
        if ours != theirs:
            only_ours = [line for line in ours if line not in theirs]
            only_theirs = [line for line in theirs if line not in ours]
            differences.append(f"{what} differ: testbench alone {only_ours}, bench alone {only_theirs}")
    return differences


# ---------------------------------------------------------------- ngspice -----

def run_steady(deck_path, folder, kit):
    """One run of a steady deck in a fresh folder, its .include paths made absolute, and its figures."""
    deck_path, folder = Path(deck_path), Path(folder)
    text = re.sub(r"(?mi)^(\.include\s+)(?![/$])(\S+)",
                  lambda match: match.group(1) + str((deck_path.parent / match.group(2)).resolve()),
                  deck_path.read_text())
    if folder.exists():
        shutil.rmtree(folder)
    _, seconds = spice.run_timed(text, folder, deck_path.name, ("steady.dat", "steady.band"), kit)
    try:
        figures = measure.steady(folder)
    except measure.MeasureError as error:
        raise ViewError(f"{deck_path.name}: {error}") from None
    return figures, seconds


def disagreements(testbench, bench, limit=AGREEMENT):
    """Figures of the testbench off the bench's by more than the limit, relative."""
    found = []
    for name in FIGURES:
        if name not in testbench or name not in bench:
            found.append(f"{name} is missing")
            continue
        if not bench[name] or abs(testbench[name] - bench[name]) > limit * abs(bench[name]):
            found.append(f"{name} {testbench[name]:.6g} against the bench's {bench[name]:.6g}")
    return found


# ------------------------------------------------------------------ check -----

def check(kit_name=TESTBENCH_KIT, build=ROOT / "build", symbol=SYMBOL, schematic=TESTBENCH, rcfile=RCFILE):
    """Symbol, xschem netlist and simulation of the testbench against the steady bench. Returns the
    lines of the report and the figures that disagree."""
    kit = load_kit(kit_name)
    if kit["name"] != TESTBENCH_KIT:
        raise ViewError(f"the testbench is drawn for {TESTBENCH_KIT}, not {kit['name']}")
    cell, bench, out = build_folders(build)
    for path in (cell, bench):
        if not path.is_file():
            raise ViewError(f"no {path}; run make netlist KIT={TESTBENCH_KIT} first")

    ports = subckt_ports(cell.read_text())
    check_symbol(symbol, ports)
    lines = [f"symbol {shown(symbol)}: pins {' '.join(ports)}, the order of the .subckt line in {shown(cell)}"]

    netlist_path, command, xschem_s = xschem_netlist(schematic, out, rcfile)
    text = netlist_path.read_text()
    name, nodes = check_instance(text, ports)
    lines.append(f"xschem netlist {shown(netlist_path)} in {xschem_s:.2f} s of processor time")
    lines.append(f"  {' '.join(['xschem', *command[1:6]])} --rcfile {shown(rcfile)} --netlist_path {shown(out)} "
                 f"{shown(schematic)}")
    lines.append(f"  instance: {name} {' '.join(nodes)} {CELL}")

    differences = compare_decks((text, netlist_path.parent), (bench.read_text(), bench.parent))
    if differences:
        raise ViewError("the testbench is not the steady bench: " + "; ".join(differences))
    lines.append(f"testbench netlist and {shown(bench)}: the same elements, nets, values and analysis")

    ours, ours_s = run_steady(netlist_path, out / "testbench", kit)
    theirs, theirs_s = run_steady(bench, out / "steady", kit)
    lines.append(f"{'figure':<12}{'testbench':>12}{'bench':>12}{'apart':>10}   (at most {100 * AGREEMENT:g} %)")
    for figure in FIGURES:
        apart = 100 * (ours[figure] - theirs[figure]) / theirs[figure]
        lines.append(f"{figure:<12}{ours[figure]:12.6g}{theirs[figure]:12.6g}{apart:+9.3f} %")
    lines.append(f"ngspice processor time: testbench {ours_s:.1f} s, bench {theirs_s:.1f} s")
    return lines, disagreements(ours, theirs)

