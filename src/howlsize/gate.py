# ------------------------------------------------------------------------------
# gate.py : pair gate resistance from Magic's extracted netlist
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.sparse.csgraph import connected_components

from .kits import KitError, load_kit

NETS      = ("tankn", "tankp")
KINDS     = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
TECH_FILE = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"

# SPICE scale suffixes, as Magic writes them on kits whose models read metres
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
# the factor from a size in the netlist's units to um
UNIT_UM = {"um": 1.0, "m": 1e6}


class GateError(Exception):
    pass


Device = namedtuple("Device", "name drain gate source body model w l")


# ---------------------------------------------------------------- reader -----
def number(text, where):
    """A SPICE number, with or without a scale suffix."""
    found = VALUE.match(text)
    if found is None:
        raise GateError(f"{where}: {text!r} is not a number")
    value = float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)
    if not np.isfinite(value):
        raise GateError(f"{where}: {text!r} is not finite")
    return value


def kinds_of(kit):
    """The kit's transistor models, by kind."""
    devices = kit.get("devices", {})
    if not all(isinstance(devices.get(kind), str) for kind in ("nmos", "pmos")):
        raise GateError(f"kit {kit.get('name')} names no nmos and pmos model in [devices]")
    return {kind: devices[kind] for kind in ("nmos", "pmos")}


def unit_um(kit):
    units = kit.get("netlist", {}).get("units")
    if units not in UNIT_UM:
        raise GateError(f"kit {kit.get('name')}: netlist units {units!r} are not one of {', '.join(UNIT_UM)}")
    return UNIT_UM[units]


def read_netlist(path, models=tuple(KINDS.values()), scale=1.0):
    """Ports, resistors and transistors of a flat extracted netlist; the transistors are
    the X lines of the given models, their w and l turned into um by scale."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path}: no such netlist")
    resistors, devices, ports = [], [], None

    for count, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{count}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0][0].upper()
        if fields[0].lower() == ".subckt":
            if ports is not None:
                raise GateError(f"{where}: more than one subcircuit, flatten the netlist first")
            ports = fields[2:]
        elif fields[0].lower() == ".ends" or head == "C":
            continue
        elif head == "R":
            if len(fields) != 4:
                raise GateError(f"{where}: resistor line not understood: {line.strip()}")
            ohms = number(fields[3], where)
            if ohms <= 0:
                raise GateError(f"{where}: resistance {ohms} is not positive")
            resistors.append((fields[1], fields[2], ohms))
        elif head == "X":
            # Magic writes MIM capacitors as X lines too, so only the transistors' models become devices.
            nodes = [item for item in fields[1:] if "=" not in item]
            sizes = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
            sizes = {key.lower(): number(value, where) for key, value in sizes.items()}
            if any(item in models for item in nodes):
                if len(nodes) != 5 or nodes[4] not in models or not {"w", "l"} <= sizes.keys():
                    raise GateError(f"{where}: device line not understood: {line.strip()}")
                devices.append(Device(fields[0], *nodes, sizes["w"] * scale, sizes["l"] * scale))
        else:
            raise GateError(f"{where}: line not understood: {line.strip()}")

    if ports is None:
        raise GateError(f"{path.name}: no .subckt line")
    return ports, resistors, devices


# ----------------------------------------------------------- gate network -----
def net_of(node):
    return node.split("__")[0]


def lumped(resistors, port, gates):
    # Equal currents into every gate node, sunk at the port, so R = 1'R1 / n^2.
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | {port})
    index = {node: k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        laplacian[[i, j], [i, j]] += 1 / ohms
        laplacian[[i, j], [j, i]] -= 1 / ohms

    _, group = connected_components(laplacian != 0, directed=False)
    home = group[index[port]]
    for node in gates:
        if node not in index or group[index[node]] != home:
            raise GateError(f"gate node {node} has no resistive path to port {port}")

    inner = [k for k in range(len(nodes)) if group[k] == home and nodes[k] != port]
    current = np.zeros(len(nodes))
    for node in gates:
        current[index[node]] += 1 / len(gates)
    current = current[inner]
    if not current.any():
        return 0.0
    return float(current @ np.linalg.solve(laplacian[np.ix_(inner, inner)], current))


def gate_resistance(netlist_path, net, kind_model, scale=1.0):
    ports, resistors, devices = read_netlist(netlist_path, (kind_model,), scale)
    if net not in ports:
        raise GateError(f"{net} is not a port of the extracted cell")
    fingers = [device for device in devices if net_of(device.gate) == net and device.model == kind_model]
    if not fingers:
        raise GateError(f"no {kind_model} finger has its gate on {net}")
    return lumped([r for r in resistors if net_of(r[0]) == net_of(r[1]) == net], net, [f.gate for f in fingers])


# -------------------------------------------------------- second computation -----
def network_deck(netlist_path, net, kind_model, scale=1.0):
    """An ngspice deck of one device's extracted gate network: equal currents, 1 A in all, fed into
    its finger gates and sunk at the port, and the power that the sources deliver printed, which
    the resistors dissipate; in W it equals the lumped resistance in ohm."""
    ports, resistors, devices = read_netlist(netlist_path, (kind_model,), scale)
    if net not in ports:
        raise GateError(f"{net} is not a port of the extracted cell")
    gates = [device.gate for device in devices if net_of(device.gate) == net and device.model == kind_model]
    if not gates:
        raise GateError(f"no {kind_model} finger has its gate on {net}")
    network = [r for r in resistors if net_of(r[0]) == net_of(r[1]) == net]
    lines = [f"* gate network of the {kind_model} fingers on {net}, from {Path(netlist_path).name}",
             f"Vport {net} 0 0"]
    lines += [f"R{count} {a} {b} {ohms!r}" for count, (a, b, ohms) in enumerate(network)]
    share = 1.0 / len(gates)
    lines += [f"I{count} 0 {node} {share!r}" for count, node in enumerate(gates)]
    power = " + ".join(f"v({node})" for node in gates)
    lines += [".control", "op", f"let power = ({power}) * {share!r}", "print power", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_power(log):
    """The power that network_deck printed, from ngspice's log."""
    found = re.findall(r"^power\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise GateError(f"ngspice printed {len(found)} power lines, not one")
    return number(found[0].lower(), "ngspice log")


# ------------------------------------------------------------- calibration -----
def poly_sheet(tech=TECH_FILE):
    # Magic lists resist values in milliohm per square, and the first poly entry is the typical style.
    path = Path(os.path.expandvars(tech))
    if not path.is_file():
        raise GateError(f"{path}: no Magic technology file")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "resist" and fields[1].split("/")[0].strip("()") == "allpolynonres":
            return number(fields[2], path.name) / 1000
    raise GateError(f"{path.name}: no poly sheet resistance")


def physical(sheet, w, l, count, ends=2):
    return sheet * w / ((12 if ends == 2 else 3) * l * count)


def kit_sheet(kit):
    """The poly sheet resistance the kit file gives, in ohm per square."""
    sheet = kit.get("gate", {}).get("poly_ohm_per_square")
    if isinstance(sheet, bool) or not isinstance(sheet, (int, float)) or not sheet > 0:
        raise GateError(f"kit {kit.get('name')} gives no positive [gate] poly_ohm_per_square")
    return float(sheet)


def calibrate(netlist_path, sheet, kinds=KINDS, scale=1.0):
    if not sheet > 0:
        raise GateError(f"poly sheet resistance {sheet} is not positive")
    _, _, devices = read_netlist(netlist_path, tuple(kinds.values()), scale)
    rows = []
    for net in NETS:
        for kind, model in kinds.items():
            fingers = [d for d in devices if net_of(d.gate) == net and d.model == model]
            shapes = {(round(d.w, 6), round(d.l, 6)) for d in fingers}
            if len(shapes) != 1:
                raise GateError(f"{kind} fingers on {net}: expected one size, found {sorted(shapes)}")
            (w, l), = shapes
            extracted = gate_resistance(netlist_path, net, model, scale)
            estimate = physical(sheet, w, l, len(fingers))
            rows.append((net, kind, len(fingers), w, l, extracted, estimate, extracted / estimate))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howlsize.gate")
    parser.add_argument("netlist")
    parser.add_argument("--kit", default="sky130", help="the kit whose models, units and sheet resistance apply")
    parser.add_argument("--tech", help="a Magic technology file to read the poly sheet resistance from")
    parser.add_argument("--sheet", type=float, help="poly sheet resistance in ohm/sq")
    arguments = parser.parse_args(argv)
    try:
        kit = load_kit(arguments.kit)
        if arguments.sheet is not None:
            sheet = arguments.sheet
        elif arguments.tech is not None:
            sheet = poly_sheet(arguments.tech)
        else:
            sheet = kit_sheet(kit)
        rows = calibrate(arguments.netlist, sheet, kinds_of(kit), unit_um(kit))
    except (GateError, KitError) as error:
        print(f"gate: {error}", file=sys.stderr)
        return 1

    print(f"poly sheet {sheet:.2f} ohm/sq")
    print(f"{'net':<6} {'kind':<5} {'fingers':>7} {'w um':>6} {'l um':>6} {'Rg ohm':>10} {'R/12 ohm':>10} {'factor':>7}")
    for net, kind, count, w, l, extracted, estimate, factor in rows:
        print(f"{net:<6} {kind:<5} {count:>7d} {w:>6.2f} {l:>6.2f} {extracted:>10.2f} {estimate:>10.2f} {factor:>7.3f}")
    for net, kind, *_, extracted, _, _ in rows:
        if extracted == 0:
            print(f"{kind} gates on {net} sit on the port node, so the extraction holds no poly resistance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
