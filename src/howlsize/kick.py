# ------------------------------------------------------------------------------
# kick.py : start-up kick sized from the tank's input noise
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np

from . import ROOT
from .design import load_design
from .kits import load_kit, model_lines
from .measure import resonances
from .netlist import environment, number
from .tank import TANK_FILE, load_tank
from .spice import engineering, read_wrdata, run


KICK_SEED       = 4150
NOISE_PER_CYCLE = 5
PAIRS_PER_LINE  = 4

# ------------------------------------------------------------ input noise -----
NOISE_START_HZ       = 0.1e9
NOISE_STOP_HZ        = 10e9
NOISE_POINTS_PER_DEC = 200

# ------------------------------------------------------------------ check -----
# ngspice searches a PWL from its first point at every step, so the run time
# grows with the square of the length. At 0.5 us the variance of one draw
# scatters by about 8% from seed to seed, well inside the tolerance.
CHECK_RUN_S          = 0.5e-6
CHECK_SETTLE_S       = 20e-9
CHECK_STEPS_PER_NT   = 8
CHECK_START_HZ       = 10e6
CHECK_STOP_NT        = 3.0
CHECK_POINTS_PER_DEC = 500
CHECK_TOLERANCE      = 0.2


class KickError(Exception):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures


def sinc(x):
    return 1.0 if x == 0 else math.sin(math.pi * x) / (math.pi * x)


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise KickError(f"{name} must be a finite number above 0, not {value!r}")
    return float(value)


# ------------------------------------------------------------ input noise -----

def input_noise(design_path, folder, cell_path=None):
    design = load_design(design_path)
    kit = load_kit(design["design"]["kit"])
    cell = design["design"]["cell"]
    mode = design["design"]["mode"]
    cell_path = Path(cell_path) if cell_path else ROOT / "build" / kit["name"] / "netlist" / f"{cell}.spice"
    if not cell_path.is_file():
        raise KickError(f"no cell netlist {cell_path}")
    tank = design["tank"]

    # the cell is included from the run folder, so a build moved in as a whole still finds it
    deck = environment().get_template("kick_noise.sp.j2").render(
        cell=cell, source=Path(design_path).name, tank=tank, number=number,
        vdd=number(design["supply"]["vdd_v"]), csens=f"{number(tank['sensor']['cs_max_pf'])}p",
        iref=f"{number(design['bias']['iref_ua'])}u", models="\n".join(model_lines(kit, "tt")),
        include=os.path.relpath(cell_path.resolve(), Path(folder).resolve()),
        sweep={"start": engineering(NOISE_START_HZ), "stop": engineering(NOISE_STOP_HZ),
               "points": NOISE_POINTS_PER_DEC})
    folder = Path(folder)
    run(deck, folder, "kick_noise.sp", ("kick_ac.dat", "kick_noise.dat"), kit)

    frequency, _, susceptance, _, tank_susceptance = read_wrdata(
        folder / "kick_ac.dat", ("frequency", "ytotal", "ytotal", "ytank", "ytank"))
    found = resonances(list(frequency), list(susceptance))
    if len(found) != 2:
        listed = ", ".join(f"{value / 1e9:.4g}" for value in found) or "none"
        raise KickError(f"expected two resonances of Y_total, found {len(found)} ({listed} GHz)")
    lower, upper = found
    f0, other = (upper, lower) if mode == "upper" else (lower, upper)

    noise_frequency, inoise = read_wrdata(folder / "kick_noise.dat", ("frequency", "inoise_spectrum"))
    if not np.all(inoise > 0):
        raise KickError("kick_noise.dat holds an input noise of 0 or below")
    density = math.exp(np.interp(math.log(f0), np.log(noise_frequency), np.log(inoise))) ** 2
    # Im Y_total is 0 at f0, so the core's susceptance there cancels the tank's
    core_f = -float(np.interp(f0, frequency, tank_susceptance)) / (2 * math.pi * f0)
    if not core_f > 0:
        raise KickError(f"the core's capacitance at f0 comes out at {core_f:.4g} F, not above 0")
    return {"f0_hz": float(f0), "other_hz": float(other), "s_i": density, "mode": mode, "core_f": core_f}


# ------------------------------------------------------------------- draw -----

def draw(s_i, f0_hz, end_s, seed=KICK_SEED):
    s_i = positive("s_i", s_i)
    f0_hz = positive("f0_hz", f0_hz)
    end_s = positive("end_s", end_s)
    step = 1.0 / (NOISE_PER_CYCLE * f0_hz)

    # trnoise's waveform, Gaussian values every NT joined by straight lines,
    # has the density 2*NA^2*NT*sinc^4(f*NT). NA is raised by 1/sinc^2 so that
    # S_i holds at f0 and not at DC.
    rolloff = sinc(f0_hz * step) ** 4
    amplitude = math.sqrt(s_i / (2 * step)) / math.sqrt(rolloff)

    # Zero at t = 0 for the DC point, and from the first grid point at or after
    # end_s. The small offset keeps a rounding error from adding a point.
    count = math.ceil(end_s / step - 1e-9)
    values = np.zeros(count + 1)
    values[1:count] = amplitude * np.random.default_rng(seed).standard_normal(max(count - 1, 0))
    return {"times": np.arange(count + 1) * step, "values": values, "step_s": step,
            "amplitude_a": amplitude, "rolloff": rolloff, "density_a2_hz": s_i, "seed": seed}


def pwl(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise KickError(f"a PWL needs two or more points and as many values as times, "
                        f"not {len(times)} and {len(values)}")
    pairs = [f"{engineering(float(time), 10)} {engineering(float(value))}" for time, value in zip(times, values)]
    lines = [" ".join(pairs[start:start + PAIRS_PER_LINE]) for start in range(0, len(pairs), PAIRS_PER_LINE)]
    return "\n".join(f"+ {line}" for line in lines)


# ------------------------------------------------------------------ check -----

def check(s_i, f0_hz, core_f, folder, kick=None, tank_path=TANK_FILE):
    if kick is None:
        kick = draw(s_i, f0_hz, CHECK_RUN_S)
    step = kick["step_s"]
    stop = kick["times"][-1]
    if not stop > 10 * CHECK_SETTLE_S:
        raise KickError(f"the kick ends at {stop:.4g} s, too short for a variance")

    tank = load_tank(tank_path)
    deck = environment().get_template("kick_check.sp.j2").render(
        seed=kick["seed"], tank=tank, core=engineering(positive("core_f", core_f)), number=number,
        csens=f"{number(tank['sensor']['cs_max_pf'])}p", kick=pwl(kick["times"], kick["values"]),
        step=engineering(step), amplitude=engineering(kick["amplitude_a"]), max_step=engineering(step / CHECK_STEPS_PER_NT), stop=engineering(stop, 10),
        sweep={"start": engineering(CHECK_START_HZ), "stop": engineering(CHECK_STOP_NT / step),
               "points": CHECK_POINTS_PER_DEC})
    folder = Path(folder)
    run(deck, folder, "kick_check.sp", ("check_noise.dat", "check_tran.dat"))

    # variance of the transient after the start
    time, vdiff = read_wrdata(folder / "check_tran.dat", ("time", "vdiff"))
    kept = time >= CHECK_SETTLE_S
    time, vdiff = time[kept], vdiff[kept]
    span = time[-1] - time[0]
    mean = np.trapezoid(vdiff, time) / span
    tran_v2 = np.trapezoid((vdiff - mean) ** 2, time) / span

    # the kick's intended shape through |Z|^2 of the same tank
    frequency, inoise, onoise = read_wrdata(folder / "check_noise.dat",
                                            ("frequency", "inoise_spectrum", "onoise_spectrum"))
    if not np.all(inoise > 0):
        raise KickError("check_noise.dat holds an input noise of 0 or below")
    shape = np.sinc(frequency * step) ** 4 / np.sinc(f0_hz * step) ** 4
    noise_v2 = np.trapezoid(s_i * shape * (onoise / inoise) ** 2, frequency)

    figures = {"tran_v2": float(tran_v2), "noise_v2": float(noise_v2), "ratio": float(tran_v2 / noise_v2),
               "points": int(len(time))}
    if abs(figures["ratio"] - 1) > CHECK_TOLERANCE:
        raise KickError(f"the kick gives {figures['ratio']:.3f} times the variance the .noise integral predicts "
                        f"({tran_v2:.4g} against {noise_v2:.4g} V^2), more than "
                        f"{100 * CHECK_TOLERANCE:g}% from 1", figures)
    return figures
