# ------------------------------------------------------------------------------
# tank.py : admittance, modes and sensor figures of the tank
# ------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ROOT
from .design import TANK, check_tank

TANK_FILE = ROOT / "tank" / "reference_tank.toml"

# The paper's own figures are read from the reference tank file alone, so they stay
# the paper's whatever tank a design is sized on; another tank file needs no [reference].
PAPER = ("f_ghz", "q_inductor", "df_dc_khz_ff", "span_mhz", "cfix_pf")

# ----------------------------------------------------------- mode search -----
LOW_HZ     = 50e6
HIGH_HZ    = 50e9
GRID_STEPS = 4000

# ---------------------------------------------------------------- counter -----
GATE_S       = 0.5e-3
PAPER_GATE_S = 1e-3
COUNTER_BITS = 21
PA_PER_BAR   = 1e5


class TankError(Exception):
    pass


@dataclass(frozen=True)
class Mode:
    name:     str
    f0_hz:    float
    g_tank_s: float
    rp_ohm:   float
    c_eff_f:  float
    q:        float


@dataclass(frozen=True)
class SensorPoint:
    cs_f:           float
    f0_hz:          float
    rp_ohm:         float
    df_dc_hz_per_f: float


# ---------------------------------------------------------------- loading -----

def read_tank_file(path):
    path = Path(path)
    if not path.is_file():
        raise TankError(f"no tank file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TankError(f"{path.name}: not valid TOML: {error}") from None


def load_tank(path=TANK_FILE):
    """The tank's elements from a tank file."""
    path = Path(path)
    return check_tank(read_tank_file(path), path.name, error=TankError)


def paper_tank(path=TANK_FILE):
    """The reference paper's tank, with the paper's own figures in [reference]."""
    path = Path(path)
    text = read_tank_file(path)
    tank = check_tank(text, path.name, error=TankError)
    reference = text.get("reference")
    for name in PAPER:
        value = reference.get(name) if isinstance(reference, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise TankError(f"{path.name}: [reference] {name} is {value!r}, not a finite number above 0")
    tank["reference"] = {name: float(reference[name]) for name in PAPER}
    return tank


def same_tank(tank, recorded, tank_name, design_name):
    """Refuses a tank whose elements differ from those a design records, naming the first that differs."""
    for section, names in TANK.items():
        for name in names:
            if tank[section][name] != recorded[section][name]:
                raise TankError(f"{tank_name}: [{section}] {name} is {tank[section][name]:g}, but {design_name} "
                                f"was sized on {recorded[section][name]:g}; size it again for this tank")


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise TankError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def sensor_range(tank):
    return tank["sensor"]["cs_min_pf"] * 1e-12, tank["sensor"]["cs_max_pf"] * 1e-12


def check_cs(tank, cs_f):
    low, high = sensor_range(tank)
    if not low <= finite("Cs", cs_f) <= high:
        raise TankError(f"Cs {cs_f * 1e12:.9g} pF lies outside the sensor range {low * 1e12:g} to {high * 1e12:g} pF")


# ------------------------------------------------------------- admittance -----

def inductor_branches(tank, omega):
    inductor = tank["inductor"]
    z_coil = inductor["rs_ohm"] + 1j * omega * inductor["ls_nh"] * 1e-9
    y_substrate = 1 / inductor["rsub_ohm"] + 1j * omega * inductor["csub_ff"] * 1e-15
    z_shunt = 1 / (1j * omega * inductor["cox_pf"] * 1e-12) + 1 / y_substrate
    return z_coil, z_shunt, y_substrate


def response(tank, f_hz, cs_f, parallel_f):
    check_cs(tank, cs_f)
    if finite("parallel capacitance", parallel_f) < 0:
        raise TankError(f"parallel capacitance {parallel_f!r} F is negative")
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
    if not np.all(np.isfinite(omega) & (omega > 0)):
        raise TankError("every frequency must be finite and above 0")

    inductor, wire = tank["inductor"], tank["bondwire"]
    cox, csub = inductor["cox_pf"] * 1e-12, inductor["csub_ff"] * 1e-15
    lw, rw = 2 * wire["lw_nh"] * 1e-9, 2 * wire["rw_ohm"]
    z_coil, z_shunt, y_substrate = inductor_branches(tank, omega)
    z_sensor = rw + 1j * omega * lw + 1 / (1j * omega * cs_f)

    # the two port shunts are in series across the port, hence the halves
    y = 1 / z_coil + 1 / z_sensor + 0.5 / z_shunt + 1j * omega * parallel_f

    # derivatives in w and in Cs
    dz_coil = 1j * inductor["ls_nh"] * 1e-9
    dz_sensor = 1j * lw + 1j / (omega ** 2 * cs_f)
    dz_shunt = 1j / (omega ** 2 * cox) - 1j * csub / y_substrate ** 2
    dy_domega = -dz_coil / z_coil ** 2 - dz_sensor / z_sensor ** 2 - 0.5 * dz_shunt / z_shunt ** 2 + 1j * parallel_f
    dy_dcs = 1 / (1j * omega * cs_f ** 2 * z_sensor ** 2)
    return y, dy_domega, dy_dcs


def admittance(tank, f_hz, cs_f, parallel_f):
    return response(tank, f_hz, cs_f, parallel_f)[0]


# ------------------------------------------------------------------ modes -----

def modes(tank, cs_f, parallel_f, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    # At 50 MHz the coil's -1/(w Ls) outweighs up to about 2 nF across the port.
    # With nothing across the port the upper mode lies near 28 GHz, where Ls in
    # parallel with 2 Lw meets Cox/2 in series with Csub/2, and added capacitance
    # only lowers it. The signs at both ends are checked all the same.
    grid = np.geomspace(low_hz, high_hz, GRID_STEPS + 1)
    susceptance = admittance(tank, grid, cs_f, parallel_f).imag
    if susceptance[0] >= 0 or susceptance[-1] <= 0:
        raise TankError(f"Im Y does not rise through 0 between {low_hz / 1e9:g} and {high_hz / 1e9:g} GHz")

    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    roots = [brentq(lambda f: admittance(tank, f, cs_f, parallel_f).imag, grid[index], grid[index + 1],
                    xtol=1e-3, rtol=1e-15) for index in rising]
    if len(roots) == 1:
        names = ("only",)
    elif len(roots) == 2:
        names = ("lower", "upper")
    else:
        raise TankError(f"{len(roots)} parallel resonances between {low_hz / 1e9:g} and {high_hz / 1e9:g} GHz")

    found = []
    for name, f0 in zip(names, roots):
        y, dy_domega, _ = response(tank, f0, cs_f, parallel_f)
        g_tank, c_eff = float(y.real), float(dy_domega.imag) / 2
        found.append(Mode(name, float(f0), g_tank, 1 / g_tank, c_eff, 2 * math.pi * f0 * c_eff / g_tank))
    return found


def mode(tank, cs_f, parallel_f, name):
    for candidate in modes(tank, cs_f, parallel_f):
        if candidate.name == name:
            return candidate
    raise TankError(f"the tank has no {name} mode at Cs {cs_f * 1e12:.4g} pF and {parallel_f * 1e12:.4g} pF across it")


# ----------------------------------------------------------------- sensor -----

def df_dc(tank, cs_f, parallel_f, name):
    # Negative in both modes. Added capacitance lowers every resonance of a
    # lossless network, and the losses here are too small to change that.
    f0 = mode(tank, cs_f, parallel_f, name).f0_hz
    _, dy_domega, dy_dcs = response(tank, f0, cs_f, parallel_f)
    return float(-dy_dcs.imag / dy_domega.imag / (2 * math.pi))


def sensor_sweep(tank, parallel_f, name, points=9):
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise TankError(f"a sensor sweep needs at least 2 points, not {points!r}")
    sweep = []
    for cs_f in np.linspace(*sensor_range(tank), points):
        found = mode(tank, float(cs_f), parallel_f, name)
        sweep.append(SensorPoint(float(cs_f), found.f0_hz, found.rp_ohm, df_dc(tank, float(cs_f), parallel_f, name)))
    return sweep


def span_hz(tank, parallel_f, name):
    low, high = sensor_range(tank)
    return mode(tank, low, parallel_f, name).f0_hz - mode(tank, high, parallel_f, name).f0_hz


# ---------------------------------------------------------------- counter -----

def counter_inputs(sweep):
    """The highest frequency and the weakest df/dC over a sweep."""
    if not sweep:
        raise TankError("an empty sensor sweep")
    return max(point.f0_hz for point in sweep), min((point.df_dc_hz_per_f for point in sweep), key=abs)


def counter(f_max_hz, df_dc_hz_per_f, gate_s, tank, bits=COUNTER_BITS):
    for name, value in (("f_max_hz", f_max_hz), ("gate_s", gate_s), ("df/dC", df_dc_hz_per_f)):
        if finite(name, value) == 0 or (value < 0 and name != "df/dC"):
            raise TankError(f"counter: {name} must not be {value!r}")
    count, capacity = f_max_hz * gate_s, 2 ** bits - 1
    prescaler = 1
    while count / prescaler > capacity:
        prescaler *= 2

    sensor = tank["sensor"]
    low, high = sensor_range(tank)
    pa_per_f = (sensor["p_max_bar"] - sensor["p_min_bar"]) * PA_PER_BAR / (high - low)
    step_f = 1 / (gate_s * abs(df_dc_hz_per_f))
    return {"count": count, "capacity": capacity, "fits": count <= capacity, "prescaler": prescaler,
            "ff_per_count": step_f * 1e15, "pa_per_count": step_f * pa_per_f,
            "ff_per_count_prescaled": prescaler * step_f * 1e15,
            "pa_per_count_prescaled": prescaler * step_f * pa_per_f}


def paper_counter(paper=None):
    paper = paper or paper_tank()
    reference = paper["reference"]
    return counter(reference["f_ghz"] * 1e9, reference["df_dc_khz_ff"] * 1e18, PAPER_GATE_S, paper)


# ------------------------------------------------------------- comparison -----

def inductor_q(tank, f_hz):
    """Q of the coil with its shunts, one port grounded and differential."""
    z_coil, z_shunt, _ = inductor_branches(tank, 2 * math.pi * f_hz)
    single = 1 / z_coil + 1 / z_shunt
    differential = 1 / z_coil + 0.5 / z_shunt
    return -single.imag / single.real, -differential.imag / differential.real


def reference_tank(paper=None):
    """The paper's own tank, Cfix alone across the port."""
    paper = paper or paper_tank()
    cfix, (low, high) = paper["reference"]["cfix_pf"] * 1e-12, sensor_range(paper)
    result = {}
    for name in ("lower", "upper"):
        ends = (mode(paper, low, cfix, name), mode(paper, high, cfix, name))
        result[name] = {"ends": ends, "df_dc": (df_dc(paper, low, cfix, name), df_dc(paper, high, cfix, name)),
                        "span_hz": ends[0].f0_hz - ends[1].f0_hz}
    return result


# ----------------------------------------------------------------- report -----

def mode_table(tank, parallel_f):
    rows = [f"{'mode':<7}{'Cs pF':>8}{'f0 GHz':>9}{'Rp ohm':>9}{'G_tank mS':>11}{'C_eff pF':>10}{'Q':>7}"
            f"{'df/dC kHz/fF':>14}"]
    for name in ("lower", "upper"):
        for cs_f in sensor_range(tank):
            found = mode(tank, cs_f, parallel_f, name)
            rows.append(f"{name:<7}{cs_f * 1e12:>8.3f}{found.f0_hz / 1e9:>9.4f}{found.rp_ohm:>9.1f}"
                        f"{found.g_tank_s * 1e3:>11.3f}{found.c_eff_f * 1e12:>10.3f}{found.q:>7.2f}"
                        f"{df_dc(tank, cs_f, parallel_f, name) / 1e18:>14.2f}")
    return rows


def report_lines(tank, parallel_f, gate_s=GATE_S, paper=None):
    paper = paper or paper_tank()
    reference = paper["reference"]
    lines = [f"Tank modes with {parallel_f * 1e12:.3f} pF across the port", ""] + mode_table(tank, parallel_f)

    lines += ["", f"Span and counter, gate {gate_s * 1e3:g} ms, {COUNTER_BITS} bits",
              f"{'mode':<7}{'span MHz':>10}{'count':>11}{'fits':>6}{'prescaler':>11}{'fF/count':>10}{'Pa/count':>10}"
              f"{'prescaled fF':>14}{'prescaled Pa':>14}"]
    rows = [(name, span_hz(tank, parallel_f, name) / 1e6,
             counter(*counter_inputs(sensor_sweep(tank, parallel_f, name)), gate_s, tank))
            for name in ("lower", "upper")]
    rows.append(("paper", reference["span_mhz"], paper_counter(paper)))
    for name, span, figures in rows:
        lines.append(f"{name:<7}{span:>10.3f}{figures['count']:>11.0f}{'yes' if figures['fits'] else 'no':>6}"
                     f"{figures['prescaler']:>11d}{figures['ff_per_count']:>10.4f}{figures['pa_per_count']:>10.2f}"
                     f"{figures['ff_per_count_prescaled']:>14.4f}{figures['pa_per_count_prescaled']:>14.2f}")
    lines.append(f"The paper row is comparison only: {reference['f_ghz']:g} GHz, {reference['df_dc_khz_ff']:g} kHz/fF "
                 f"and a {PAPER_GATE_S * 1e3:g} ms gate (its own claim is 33.7 Pa at 1 kS/s).")

    lines += ["", f"Paper's tank, Cfix {reference['cfix_pf']:g} pF and no core, comparison only"]
    lines += mode_table(paper, reference["cfix_pf"] * 1e-12)
    for name, figures in reference_tank(paper).items():
        lines.append(f"{name:<7}span {figures['span_hz'] / 1e6:.3f} MHz against the paper's "
                     f"{reference['span_mhz']:g} MHz at {reference['f_ghz']:g} GHz and "
                     f"{reference['df_dc_khz_ff']:g} kHz/fF")

    single, differential = inductor_q(paper, reference["f_ghz"] * 1e9)
    lines += ["", f"Inductor Q of the paper's tank at {reference['f_ghz']:g} GHz: {single:.2f} with one port grounded, "
                  f"{differential:.2f} differential, {reference['q_inductor']:g} in the paper"]
    return lines


def plot(tank, parallel_f, out_folder, points=41):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    paths = [out_folder / "tank_sensor.png", out_folder / "tank_admittance.png"]

    figure, axes = plt.subplots(2, 2, figsize=(10, 7), sharex=True)
    for column, name in enumerate(("lower", "upper")):
        sweep = sensor_sweep(tank, parallel_f, name, points)
        cs_pf = [point.cs_f * 1e12 for point in sweep]
        axes[0, column].plot(cs_pf, [point.f0_hz / 1e9 for point in sweep])
        axes[1, column].plot(cs_pf, [point.rp_ohm for point in sweep])
        axes[0, column].set_title(f"{name} mode")
        axes[0, column].set_ylabel("f0 (GHz)")
        axes[1, column].set_ylabel("Rp (ohm)")
        axes[1, column].set_xlabel("Cs (pF)")
    figure.tight_layout()
    figure.savefig(paths[0], dpi=120)
    plt.close(figure)

    frequency = np.geomspace(0.3e9, 10e9, 2000)
    figure, axes = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    for cs_f in sensor_range(tank):
        y = admittance(tank, frequency, cs_f, parallel_f)
        axes[0].semilogx(frequency / 1e9, y.real * 1e3, label=f"Cs {cs_f * 1e12:.3f} pF")
        axes[1].semilogx(frequency / 1e9, y.imag * 1e3, label=f"Cs {cs_f * 1e12:.3f} pF")
    axes[0].set_ylabel("Re Y (mS)")
    axes[1].set_ylabel("Im Y (mS)")
    axes[1].set_ylim(-50, 50)
    axes[1].axhline(0, color="grey", linewidth=0.5)
    axes[1].set_xlabel("frequency (GHz)")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(paths[1], dpi=120)
    plt.close(figure)
    return paths
