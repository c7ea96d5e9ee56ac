# ------------------------------------------------------------------------------
# benches.py : renders the sign-off testbenches of lcosc_core
# ------------------------------------------------------------------------------

import math
import os
import tomllib
from pathlib import Path

from . import ROOT
from .kits import load_kit
from .netlist import environment, number

TANK_FILE = ROOT / "tank" / "reference_tank.toml"
BENCHES = ("smallsignal", "startup", "standby", "opinfo")

BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------- start-up run -----
EN_DELAY_NS     = 5.0
EN_RISE_NS      = 0.05
RUN_AFTER_EN_NS = 120.0
NOISE_PER_CYCLE = 5

# ngspice cuts the step to a tenth after every trnoise breakpoint, so the point
# count follows NT more than the step bound. 16 steps per cycle gave 15,581
# points over the 125 ns run at 4.15 GHz, and 20 gave a sixth more at 3.5 GHz.
STEPS_PER_CYCLE = 16

# ---------------------------------------------------------- kick estimate -----
# Hand estimate of the kick's input noise, used until it is sized from .noise
KICK_TEMP_K    = 300.0
KICK_GAMMA     = 1.0
KICK_G_TANK_MS = 2.6
KICK_G_PAIR_MS = 10.0

# --------------------------------------------------------------- AC sweep -----
AC_START_GHZ      = 0.1
AC_STOP_GHZ       = 10.0
AC_POINTS_PER_DEC = 500

SUFFIXES = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
            (1e-12, "p"), (1e-15, "f"))

# Inner device of each kit's transistor subcircuit and its drain-current name,
# for @-probes of the .op
OP_DEVICE = {
    "sky130": ("m.xdut.x{instance}.m{model}", "id"),
    "sg13g2": ("n.xdut.x{instance}.n{model}", "ids"),
}


class BenchError(Exception):
    pass


def load_tank(path=TANK_FILE):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no tank file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path.name}: not valid TOML: {error}") from None


def sinc(x):
    return 1.0 if x == 0 else math.sin(math.pi * x) / (math.pi * x)


def kick(f0_hz):
    if not f0_hz > 0:
        raise BenchError(f"the frequency estimate must be above 0 Hz, not {f0_hz!r}")
    step = 1.0 / (NOISE_PER_CYCLE * f0_hz)
    density = 4 * BOLTZMANN * KICK_TEMP_K * (KICK_G_TANK_MS + KICK_GAMMA * KICK_G_PAIR_MS) * 1e-3

    # trnoise draws one Gaussian value every NT and interpolates linearly in
    # between (ngspice manual, independent sources, transient noise). The
    # triangle kernel scales the spectrum by sinc^4(f*NT), so NA is raised by
    # 1/sinc^2 to give the wanted density at f0 and not at DC.
    rolloff = sinc(f0_hz * step) ** 4
    amplitude = math.sqrt(density / (2 * step)) / math.sqrt(rolloff)
    return {"step_s": step, "amplitude_a": amplitude, "density_a2_hz": density, "rolloff": rolloff}


def timing(f0_hz):
    en_start = EN_DELAY_NS * 1e-9
    en_half = en_start + EN_RISE_NS * 1e-9 / 2
    return {"en_start_s": en_start, "en_end_s": en_start + EN_RISE_NS * 1e-9,
            "stop_s": en_half + RUN_AFTER_EN_NS * 1e-9, "max_step_s": 1.0 / (STEPS_PER_CYCLE * f0_hz)}


def op_probe(kit, design, role, index=0):
    if kit["name"] not in OP_DEVICE:
        raise BenchError(f"no .op probe names for kit {kit['name']!r}")
    device = design["devices"][role]
    model = kit["devices"][device["kind"]]
    return OP_DEVICE[kit["name"]][0].format(instance=device["names"][index].lower(), model=model.lower())


def spice(value):
    for scale, suffix in SUFFIXES:
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def render_benches(design, design_path, out_folder, cell_path=None, tank_path=TANK_FILE):
    kit = load_kit(design["design"]["kit"])
    f0_ghz = design["design"]["f0_ghz"]
    tank = load_tank(tank_path)
    out = Path(out_folder)
    cell = Path(cell_path) if cell_path else out.parent / "netlist" / f"{design['design']['cell']}.spice"
    f0_hz = f0_ghz * 1e9

    values = {
        "kit": kit,
        "source": Path(design_path).name,
        "cell": design["design"]["cell"],
        "mode": design["design"]["mode"],
        "library": kit["models"]["library"],
        "section": kit["models"]["sections"]["tt"],
        "include": os.path.relpath(cell.resolve(), out.resolve()),
        "vdd": number(kit["vdd"]),
        "csens": f"{number(tank['sensor']['cs_max_pf'])}p",
        "iref": f"{number(design['bias']['iref_ua'])}u",
        "tank": tank,
        "number": number,
        "spice": spice,
        "f0_ghz": f0_ghz,
        "kick": kick(f0_hz),
        "timing": timing(f0_hz),
        "ac": {"start": f"{number(AC_START_GHZ)}g", "stop": f"{number(AC_STOP_GHZ)}g",
               "points": AC_POINTS_PER_DEC},
        "probe": {role: [op_probe(kit, design, role, index) for index, _ in enumerate(design["devices"][role]["names"])]
                  for role in ("mn", "mp", "mt")},
        "drain_current": OP_DEVICE[kit["name"]][1],
    }

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        text = environment().get_template(f"{bench}.sp.j2").render(**values)
        path = out / f"{bench}.sp"
        path.write_text(text)
        written.append(path)
    return written
