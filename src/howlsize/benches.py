# ------------------------------------------------------------------------------
# benches.py : renders the sign-off testbenches of lcosc_core
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from . import kick as kicks
from .kits import load_kit, model_lines
from .measure import RUN_AFTER_EN_NS, STEADY_END_NS
from .netlist import environment, number
from .spice import engineering as spice

BENCHES = ("smallsignal", "startup", "steady", "standby", "opinfo")

# ----------------------------------------------------------- start-up run -----
# each run ends where its measure's final window ends (RUN_AFTER_EN_NS after en)
EN_DELAY_NS     = 5.0
EN_RISE_NS      = 0.05
KICK_AFTER_EN_NS = 10.0
STEPS_PER_CYCLE = 16

# ------------------------------------------------------------- steady run -----
STEADY_KICK_MA   = 2.0
STEADY_KICK_NS   = 1.0
STEADY_EDGE_PS   = 10.0
STEADY_WIDTH_PS  = 100.0
# the run ends where the steady measure's window ends
STEADY_STOP_NS   = STEADY_END_NS

# The transient decks' solver is the kit's [netlist] transient_solver ("klu" or
# "" for ngspice's default), each held against the default solver in the
# stage-time note; ngspice 45 refuses .noise under KLU, so no AC deck takes it.
SOLVERS = ("klu", "")

# --------------------------------------------------------------- AC sweep -----
AC_START_GHZ      = 0.1
AC_STOP_GHZ       = 10.0
AC_POINTS_PER_DEC = 500


class BenchError(Exception):
    pass


def timing(f0_hz, steps_per_cycle=STEPS_PER_CYCLE):
    if not f0_hz > 0:
        raise BenchError(f"the frequency estimate must be above 0 Hz, not {f0_hz!r}")
    en_start = EN_DELAY_NS * 1e-9
    en_half = en_start + EN_RISE_NS * 1e-9 / 2
    return {"en_start_s": en_start, "en_end_s": en_start + EN_RISE_NS * 1e-9,
            "kick_end_s": en_half + KICK_AFTER_EN_NS * 1e-9,
            "stop_s": en_half + RUN_AFTER_EN_NS * 1e-9, "max_step_s": 1.0 / (steps_per_cycle * f0_hz)}


def steady(f0_hz, steps_per_cycle=STEPS_PER_CYCLE):
    if not f0_hz > 0:
        raise BenchError(f"the frequency estimate must be above 0 Hz, not {f0_hz!r}")
    edge = STEADY_EDGE_PS * 1e-12
    return {"kick_a": STEADY_KICK_MA * 1e-3, "kick_at_s": STEADY_KICK_NS * 1e-9, "kick_edge_s": edge,
            "kick_flat_s": STEADY_WIDTH_PS * 1e-12 - 2 * edge, "stop_s": STEADY_STOP_NS * 1e-9,
            "max_step_s": 1.0 / (steps_per_cycle * f0_hz)}


def frequency_band(design):
    band = design["design"]["band_ghz"]
    return [number(band[0]), number(band[1])]


def transient_solver(kit):
    """The kit's solver of the transient decks: "klu" or "" for ngspice's default."""
    solver = kit.get("netlist", {}).get("transient_solver")
    if solver not in SOLVERS:
        raise BenchError(f"kit {kit['name']}: [netlist] transient_solver is \"klu\" or \"\", not {solver!r}")
    return solver


def op_names(kit):
    """The kit's [netlist] names for @-probes of the .op: the inner device of a transistor
    subcircuit under Xdut, and its drain current and saturation voltage."""
    table = kit.get("netlist", {})
    missing = [key for key in ("op_probe", "op_drain_current", "op_saturation_voltage") if key not in table]
    if missing:
        raise BenchError(f"kit {kit['name']}: [netlist] has no {', '.join(missing)}")
    return table["op_probe"], table["op_drain_current"], table["op_saturation_voltage"]


def op_probe(kit, design, role, index=0):
    device = design["devices"][role]
    model = kit["devices"][device["kind"]]
    return op_names(kit)[0].format(instance=device["names"][index].lower(), model=model.lower())


def startup_kick(noise, end_s):
    drawn = kicks.draw(noise["s_i"], noise["f0_hz"], end_s)
    return dict(drawn, f0_hz=noise["f0_hz"], end_s=end_s, pwl=kicks.pwl(drawn["times"], drawn["values"]))


def bench_values(design, design_path, out_folder, cell_path=None, solver=None, steps_per_cycle=STEPS_PER_CYCLE):
    """What the bench templates read from a design, all but the start-up kick."""
    kit = load_kit(design["design"]["kit"])
    if solver is None:
        solver = transient_solver(kit)
    f0_ghz = design["design"]["f0_ghz"]
    tank = design["tank"]
    out = Path(out_folder)
    cell = Path(cell_path) if cell_path else out.parent / "netlist" / f"{design['design']['cell']}.spice"
    f0_hz = f0_ghz * 1e9

    values = {
        "kit": kit,
        "source": Path(design_path).name,
        "cell": design["design"]["cell"],
        "mode": design["design"]["mode"],
        "models": "\n".join(model_lines(kit, "tt", expand=False)),
        "include": os.path.relpath(cell.resolve(), out.resolve()),
        "vdd": number(design["supply"]["vdd_v"]),
        "csens": f"{number(tank['sensor']['cs_max_pf'])}p",
        "iref": f"{number(design['bias']['iref_ua'])}u",
        "tank": tank,
        "number": number,
        "spice": spice,
        "f0_ghz": f0_ghz,
        "timing": timing(f0_hz, steps_per_cycle),
        "steady": steady(f0_hz, steps_per_cycle),
        "band": frequency_band(design),
        "solver": solver,
        "ac": {"start": f"{number(AC_START_GHZ)}g", "stop": f"{number(AC_STOP_GHZ)}g",
               "points": AC_POINTS_PER_DEC},
        "probe": {role: [op_probe(kit, design, role, index) for index, _ in enumerate(design["devices"][role]["names"])]
                  for role in ("mn", "mp", "mt")},
        "drain_current": op_names(kit)[1],
        "saturation_voltage": op_names(kit)[2],
    }
    return values


def render_benches(design, design_path, out_folder, noise, cell_path=None, solver=None,
                   steps_per_cycle=STEPS_PER_CYCLE):
    values = bench_values(design, design_path, out_folder, cell_path, solver, steps_per_cycle)
    values["kick"] = startup_kick(noise, values["timing"]["kick_end_s"])

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        text = environment().get_template(f"{bench}.sp.j2").render(**values)
        path = out / f"{bench}.sp"
        path.write_text(text)
        written.append(path)
    return written
