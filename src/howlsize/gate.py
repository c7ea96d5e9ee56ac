# ------------------------------------------------------------------------------
# gate.py : pair gate resistance from Magic's extracted netlist
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.sparse.csgraph import connected_components

NETS      = ("tankn", "tankp")
KINDS     = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
TECH_FILE = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"


class GateError(Exception):
    pass


Device = namedtuple("Device", "name drain gate source body model w l")


# ---------------------------------------------------------------- reader -----
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GateError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise GateError(f"{where}: {text!r} is not finite")
    return value


def read_netlist(path):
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
            # Magic writes MIM capacitors as X lines too, so only fets become devices.
            nodes = [item for item in fields[1:] if "=" not in item]
            sizes = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
            sizes = {key.lower(): number(value, where) for key, value in sizes.items()}
            if any("fet" in item for item in nodes):
                if len(nodes) != 5 or "fet" not in nodes[4] or not {"w", "l"} <= sizes.keys():
                    raise GateError(f"{where}: device line not understood: {line.strip()}")
                devices.append(Device(fields[0], *nodes, sizes["w"], sizes["l"]))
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


def gate_resistance(netlist_path, net, kind_model):
    ports, resistors, devices = read_netlist(netlist_path)
    if net not in ports:
        raise GateError(f"{net} is not a port of the extracted cell")
    fingers = [device for device in devices if net_of(device.gate) == net and device.model == kind_model]
    if not fingers:
        raise GateError(f"no {kind_model} finger has its gate on {net}")
    return lumped([r for r in resistors if net_of(r[0]) == net_of(r[1]) == net], net, [f.gate for f in fingers])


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


def calibrate(netlist_path, sheet):
    if not sheet > 0:
        raise GateError(f"poly sheet resistance {sheet} is not positive")
    _, _, devices = read_netlist(netlist_path)
    rows = []
    for net in NETS:
        for kind, model in KINDS.items():
            fingers = [d for d in devices if net_of(d.gate) == net and d.model == model]
            shapes = {(d.w, d.l) for d in fingers}
            if len(shapes) != 1:
                raise GateError(f"{kind} fingers on {net}: expected one size, found {sorted(shapes)}")
            (w, l), = shapes
            extracted = gate_resistance(netlist_path, net, model)
            estimate = physical(sheet, w, l, len(fingers))
            rows.append((net, kind, len(fingers), w, l, extracted, estimate, extracted / estimate))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howlsize.gate")
    parser.add_argument("netlist")
    parser.add_argument("--tech", default=TECH_FILE)
    parser.add_argument("--sheet", type=float, help="poly sheet resistance in ohm/sq")
    arguments = parser.parse_args(argv)
    try:
        sheet = arguments.sheet if arguments.sheet is not None else poly_sheet(arguments.tech)
        rows = calibrate(arguments.netlist, sheet)
    except GateError as error:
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
