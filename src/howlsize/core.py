# ------------------------------------------------------------------------------
# core.py : DC stack, start margin and start-up of lcosc_core
# ------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ROOT
from . import tank as tanks
from .design import DesignError, cfix_pf
from .gmid import GmidError, Tables
from .gmid import lagrange_weights as lagrange
from .kits import load_kit

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# channel noise factor of the pair, for the kick's density only
GAMMA = 1.0

# the envelope is read at this share of its final amplitude
T90_LEVEL = 0.9

# prediction name of each specification figure, and whether the least or the greatest is worst;
# the specification is judged on the extracted layout, so each figure is the extracted view's
FIGURES = {
    "smallsignal.gneg_over_gtank": ("margin_extracted", "least"),
    "startup.t90_ns":              ("t90_extracted_ns", "greatest"),
    "steady.idd_ma":               ("idd_ma", "greatest"),
    "steady.vdiff_pk_v":           ("amplitude_extracted_v", "least"),
    "standby.ileak_ua":            ("ileak_ua", "greatest"),
}

SOLVE_TOLERANCE_V = 1e-6

# step of the diode curves that the bias and the PMOS pair are read back from
DIODE_STEP_V = 0.01


class CoreError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    crossing: bool = False
    # the passive corner of the MIM, as the specification names it
    cap: str = "typ"


def limits_path(kit_name):
    return ROOT / "signoff" / f"lcosc_{kit_name}.limits.toml"


def read_limits(kit_name, path=None):
    path = Path(path) if path else limits_path(kit_name)
    if not path.is_file():
        raise CoreError(f"no limits file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CoreError(f"{path.name}: not valid TOML: {error}") from None
    if not limits.get("corner") or not limits.get("spec"):
        raise CoreError(f"{path.name}: no [[corner]] or no [[spec]] entries")
    return limits


def corners(kit, limits, crossings=True, vdd=None):
    found = []
    for entry in limits["corner"]:
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(vdd or entry["vdd"]),
                                cap=str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError):
            raise CoreError(f"corner {entry.get('name', '?')}: needs name, process, temp and vdd") from None
    if crossings:
        # the slow process at the coldest corner's temperature, the fast one at the hottest
        coldest, hottest = min(corner.temp for corner in found), max(corner.temp for corner in found)
        found += [Corner("ss_cold", "ss", coldest, float(vdd or kit["vdd"]), True),
                  Corner("ff_hot", "ff", hottest, float(vdd or kit["vdd"]), True)]
    return found


# ----------------------------------------------------------------- devices ----

def table_width(kit, finger_w_um):
    """The swept finger width a device is read at, and the factor that scales it to its own."""
    widths = sorted(kit["gmid"]["finger_widths_um"])
    if any(abs(width - finger_w_um) < 1e-9 for width in widths):
        return finger_w_um, 1.0
    below = [width for width in widths if width < finger_w_um]
    width = below[-1] if below else widths[0]
    return width, finger_w_um / width


class Device:
    """One role of the design, read from the tables as a whole device."""

    def __init__(self, tables, kit, design, role):
        device = design["devices"][role]
        self.role = role
        self.kind = device["kind"]
        self.l_um = device["l_um"]
        self.fingers = device["fingers"]
        self.finger_w_um = device["finger_w_um"]
        self.table_w_um, self.scale = table_width(kit, device["finger_w_um"])
        self.tables = tables

    def __call__(self, quantity, corner, vgs, vds, vsb=0.0):
        value = self.tables.lookup(self.kind, quantity, L=self.l_um, vgs=vgs, vds=vds, vsb=vsb, w=self.table_w_um,
                                   fingers=self.fingers, corner=corner.process, temp=corner.temp)
        return value * self.scale if quantity not in ("vth", "vdsat") else value


# -------------------------------------------------------------------- core ----

class Core:
    """The equations of one design. `curves` may be shared between designs of one kit,
    as the sizer does, since a diode curve depends only on a device's L, width and corner."""

    def __init__(self, design, tables=None, tank=None, gate_r=None, port_cap_f=None, curves=None):
        self.design = design
        self.kit = load_kit(design["design"]["kit"])
        self.tables = tables or Tables(self.kit["name"])
        self.tank = tank or design["tank"]
        self.mode = design["design"]["mode"]
        self.iref = design["bias"]["iref_ua"] * 1e-6
        self.cfix_f = cfix_pf(design, self.kit) * 1e-12
        self.cfix_corners = {}
        self.devices = {role: Device(self.tables, self.kit, design, role) for role in design["devices"]}
        self.gate_r = gate_r if gate_r is not None else gate_resistance(self.kit, design)
        self.port_cap_f = port_cap_f if port_cap_f is not None else port_capacitance(self.kit)
        self.curves = curves if curves is not None else {}

    def cfix_at(self, corner):
        """Cfix at the corner's passive corner, which moves the MIM's density and edge growth."""
        if corner.cap not in self.cfix_corners:
            try:
                self.cfix_corners[corner.cap] = cfix_pf(self.design, self.kit, corner.cap) * 1e-12
            except DesignError as error:
                raise CoreError(str(error)) from None
        return self.cfix_corners[corner.cap]

    def scaled(self):
        return [device for device in self.devices.values() if device.scale != 1.0]

    # ----------------------------------------------------------- DC point -----

    def diode(self, role, corner, current, what):
        """VGS of a role's device with its gate on its drain, carrying a current.

        The current of one finger is read on a 10 mV grid up to the supply, once per
        device length, width and corner, and the voltage is read back by cubic
        interpolation in log(I). Returns None above the current at the full supply.
        """
        device = self.devices[role]
        key = (device.kind, device.l_um, device.table_w_um, corner.process, corner.temp, corner.vdd)
        if key not in self.curves:
            grid = np.arange(1, int(round(corner.vdd / DIODE_STEP_V)) + 1) * DIODE_STEP_V
            try:
                currents = np.array([self.tables.lookup(device.kind, "id", L=device.l_um, vgs=v, vds=v,
                                                        w=device.table_w_um, corner=corner.process, temp=corner.temp)
                                     for v in grid])
            except GmidError as failure:
                raise CoreError(f"{what}: {failure}") from None
            if not np.all(currents > 0) or not np.all(np.diff(currents) > 0):
                raise CoreError(f"{what}: the {device.kind} diode current does not rise with its voltage")
            self.curves[key] = (grid, np.log(currents))
        grid, log_id = self.curves[key]
        target = math.log(current / (device.fingers * device.scale))
        if target > log_id[-1]:
            return None
        if target < log_id[0]:
            raise CoreError(f"{what}: {current:.3g} A is below the current at {grid[0]:g} V")
        start = min(max(int(np.searchsorted(log_id, target)) - 2, 0), len(grid) - 4)
        nodes = list(range(start, start + 4))
        weights = lagrange(log_id[nodes], target)
        return float(np.dot(weights, grid[nodes]))

    def bias(self, corner):
        """The diode MD's gate voltage at the reference current; the pass gate adds no drop."""
        vb = self.diode("md", corner, self.iref, "MD at the reference current")
        if vb is None:
            raise CoreError(f"MD at the reference current: {self.iref * 1e6:.4g} uA needs more than {corner.vdd:g} V")
        return vb

    def stack(self, corner, vg):
        """Tail and pair solved together at the symmetric point, MT at its own drain voltage."""
        mt, mn = self.devices["mt"], self.devices["mn"]
        vdd = corner.vdd
        vsb_max = self.tables.table("nmos", mn.table_w_um, corner.process, corner.temp).axes["vsb"][-1]

        def pmos_vsg(current):
            return self.diode("mp", corner, current, "the PMOS pair at half the tail current")

        def error(vtail):
            tail = mt("id", corner, vg, vtail)
            vsg = pmos_vsg(tail / 2)
            if vsg is None or vdd - vsg <= vtail:
                return -50.0
            vgs = vdd - vsg - vtail
            return math.log(max(mn("id", corner, vgs, vgs, vtail), 1e-30)) - math.log(tail / 2)

        vtail = solve(error, 1e-3, vsb_max, "the tail voltage")
        tail = mt("id", corner, vg, vtail)
        vsg = pmos_vsg(tail / 2)
        return {"vtail_v": vtail, "vmid_v": vdd - vsg, "i_tail_a": tail, "vgs_n_v": vdd - vsg - vtail,
                "vsg_p_v": vsg}

    def dc(self, corner):
        vb = self.bias(corner)
        point = self.stack(corner, vb)
        mt = self.devices["mt"]
        vdsat = mt("vdsat", corner, vb, point["vtail_v"])
        # In steady oscillation the swing lifts the tail node at least to MT's
        # saturation voltage, so MT in triode at the DC point carries its knee current.
        oscillating = mt("id", corner, vb, max(point["vtail_v"], vdsat))
        point.update(vb_v=vb, vdsat_t_v=vdsat, spare_v=point["vtail_v"] - vdsat,
                     region="saturation" if point["vtail_v"] >= vdsat else "triode",
                     i_tail_osc_a=max(oscillating, point["i_tail_a"]))
        return point

    # ------------------------------------------------------- small signal -----

    def small_signal(self, corner, point):
        mn, mp = self.devices["mn"], self.devices["mp"]
        vgs, vsg, vtail = point["vgs_n_v"], point["vsg_p_v"], point["vtail_v"]
        values = {}
        for name, device, bias in (("n", mn, (vgs, vgs, vtail)), ("p", mp, (vsg, vsg, 0.0))):
            for quantity in ("gm", "gds", "cgg", "cgd", "cdd", "vth"):
                values[f"{quantity}_{name}"] = device(quantity, corner, *bias)
        # a cross-coupled device's drain and gate swing in opposite senses
        values["c_core_f"] = sum((values[f"cdd_{name}"] + values[f"cgg_{name}"]) / 2 + values[f"cgd_{name}"]
                                 for name in ("n", "p"))
        values["vov_n_v"] = vgs - values["vth_n"]
        values["vov_p_v"] = vsg - values["vth_p"]
        return values

    def effective(self, values, f_hz, gate_r):
        """Each pair device's gm and output conductance with its gate behind its series resistance.

        The gate network's loss is seen at the drain of the other device, so it adds to gds.
        """
        omega = 2 * math.pi * f_hz
        found = {}
        for name, kind in (("n", "nmos"), ("p", "pmos")):
            rc = omega * gate_r[kind] * values[f"cgg_{name}"]
            found[f"gm_{name}"] = values[f"gm_{name}"] / (1 + rc * rc)
            found[f"gds_{name}"] = values[f"gds_{name}"] + omega * rc * values[f"cgg_{name}"] / (1 + rc * rc)
        return found

    def conductance(self, values, f_hz, gate_r):
        """The core's negative differential conductance, each gate behind its series resistance."""
        found = self.effective(values, f_hz, gate_r)
        return (found["gm_n"] + found["gm_p"] - found["gds_n"] - found["gds_p"]) / 2

    def ratio(self, values, f_hz, gate_r, g_tank):
        found = self.effective(values, f_hz, gate_r)
        return margin(found["gm_n"], found["gm_p"], found["gds_n"], found["gds_p"], g_tank)

    # -------------------------------------------------------- predictions -----

    def predict(self, corner, cs_f, point=None, values=None):
        """Figures of the schematic, and of the extracted layout with R_g and the port capacitance.

        The schematic view has no gate resistance and only Cfix and the devices across
        the port. The extracted view, whose keys end in _extracted, adds the layout's
        capacitance across the port and the pair's gate resistance, as the sign-off sees them.
        Cfix is taken at the corner's passive corner; f0_typical_mim_ghz is the extracted
        view's f0 with the typical MIM, which the sizer's band rule reads.
        """
        point = point or self.dc(corner)
        # the small-signal values depend on the DC point alone, so both sensor ends may share them
        values = values or self.small_signal(corner, point)
        parallel = self.cfix_at(corner) + values["c_core_f"]
        schematic = self.modes(cs_f, parallel)
        extracted = self.modes(cs_f, parallel + self.port_cap_f)
        typical = extracted if self.cfix_at(corner) == self.cfix_f else \
            self.modes(cs_f, self.cfix_f + values["c_core_f"] + self.port_cap_f)
        zero = {"nmos": 0.0, "pmos": 0.0}

        growth = {}
        for name, mode in extracted.items():
            g_neg = self.conductance(values, mode.f0_hz, self.gate_r)
            growth[name] = {"f0_hz": mode.f0_hz, "ratio": self.ratio(values, mode.f0_hz, self.gate_r, mode.g_tank_s),
                            "rate_per_s": (g_neg - mode.g_tank_s) / (2 * mode.c_eff_f)}
        dominant = max(growth, key=lambda name: growth[name]["rate_per_s"])

        mode, mode_x = schematic[self.mode], extracted[self.mode]
        g_neg = self.conductance(values, mode.f0_hz, zero)
        g_neg_x = self.conductance(values, mode_x.f0_hz, self.gate_r)
        tail = point["i_tail_osc_a"]
        voltage_limit = corner.vdd - max(point["vdsat_t_v"], 0.0) - values["vov_n_v"] - values["vov_p_v"]
        current_limit = 4 / math.pi * tail * mode.rp_ohm
        current_limit_x = 4 / math.pi * tail * mode_x.rp_ohm
        amplitude, amplitude_x = min(current_limit, voltage_limit), min(current_limit_x, voltage_limit)

        figures = {
            "f0_ghz": mode.f0_hz / 1e9, "g_tank_ms": mode.g_tank_s * 1e3, "rp_ohm": mode.rp_ohm,
            "c_eff_pf": mode.c_eff_f * 1e12, "c_core_pf": values["c_core_f"] * 1e12,
            "gneg_ms": g_neg * 1e3,
            "margin": self.ratio(values, mode.f0_hz, zero, mode.g_tank_s),
            "amplitude_v": amplitude, "amplitude_current_v": current_limit, "amplitude_voltage_v": voltage_limit,
            "f0_extracted_ghz": mode_x.f0_hz / 1e9, "g_tank_extracted_ms": mode_x.g_tank_s * 1e3,
            "f0_typical_mim_ghz": typical[self.mode].f0_hz / 1e9,
            "rp_extracted_ohm": mode_x.rp_ohm, "gneg_extracted_ms": g_neg_x * 1e3,
            "margin_extracted": self.ratio(values, mode_x.f0_hz, self.gate_r, mode_x.g_tank_s),
            "amplitude_extracted_v": amplitude_x, "amplitude_current_extracted_v": current_limit_x,
            "idd_ma": (tail + self.iref) * 1e3,
            "dominant": dominant, "growth": growth,
        }
        figures.update(self.startup(corner, point, values, mode, g_neg, amplitude))
        figures.update({extracted_name(key): value for key, value in
                        self.startup(corner, point, values, mode_x, g_neg_x, amplitude_x).items()})
        return figures

    def port_capacitance_for(self, corner, cs_f, f0_hz):
        """The capacitance across the port that puts the intended mode at a measured f0, for the calibration."""
        parallel = self.cfix_at(corner) + self.small_signal(corner, self.dc(corner))["c_core_f"]

        def error(extra_pf):
            return self.modes(cs_f, parallel + extra_pf * 1e-12)[self.mode].f0_hz - f0_hz

        if not error(0.0) > 0:
            raise CoreError(f"the schematic's f0 already lies at or below {f0_hz / 1e9:.4g} GHz")
        try:
            return brentq(error, 0.0, 5.0, xtol=1e-6) * 1e-12
        except ValueError:
            raise CoreError(f"no capacitance up to 5 pF puts f0 at {f0_hz / 1e9:.4g} GHz") from None

    def modes(self, cs_f, parallel_f):
        found = {mode.name: mode for mode in tanks.modes(self.tank, cs_f, parallel_f)}
        if self.mode not in found:
            raise CoreError(f"the tank has no {self.mode} mode at Cs = {cs_f * 1e12:.4g} pF")
        return found

    def startup(self, corner, point, values, mode, g_neg, amplitude):
        if not g_neg > mode.g_tank_s:
            return {"tau_ns": math.inf, "t90_ns": math.inf, "t_bias_ns": math.nan, "v0_mv": math.nan}
        tau = 2 * mode.c_eff_f / (g_neg - mode.g_tank_s)

        # MT's gate charges from 0 to vb on the reference current through the pass gate
        mt = self.devices["mt"]
        c_gate = mt("cgg", corner, point["vb_v"], point["vtail_v"])
        t_gate = c_gate * point["vb_v"] / self.iref

        # the tank's common mode falls from vdd to its DC point on the tail current
        c_node = self.tank["inductor"]["cox_pf"] * 1e-12 + sum(values[f"{quantity}_{name}"]
                                                              for quantity in ("cdd", "cgg") for name in ("n", "p"))
        t_common = 2 * c_node * (corner.vdd - point["vmid_v"]) / point["i_tail_a"]

        # the kick's density at f0, tank loss and pair channel noise, and the envelope it
        # starts from once the net conductance is negative
        four_kt = 4 * BOLTZMANN * (corner.temp + KELVIN)
        density = four_kt * (mode.g_tank_s + GAMMA * (values["gm_n"] + values["gm_p"]) / 2)
        v0 = math.sqrt(density * tau) / (2 * mode.c_eff_f)
        t90 = t_gate + t_common + tau * math.log(T90_LEVEL * amplitude / v0)
        return {"tau_ns": tau * 1e9, "t90_ns": t90 * 1e9, "t_bias_ns": (t_gate + t_common) * 1e9,
                "t_gate_ns": t_gate * 1e9, "t_common_ns": t_common * 1e9, "v0_mv": v0 * 1e3,
                "kick_a2_hz": density}

    def leakage(self, corner):
        """Off-currents at VGS = 0 of the devices that hold the supply off with en low.

        MT blocks the stack and MINVN the inverter. Each is read at the whole supply
        across it, so the stack's own drop only makes the real figure lower.
        """
        total = 0.0
        for role in ("mt", "minv_n"):
            total += self.devices[role]("id", corner, 0.0, corner.vdd)
        return total


def extracted_name(key):
    """The extracted view's key of a figure: t90_ns gives t90_extracted_ns, margin margin_extracted."""
    if "_" not in key:
        return f"{key}_extracted"
    stem, unit = key.rsplit("_", 1)
    return f"{stem}_extracted_{unit}"


def margin(gm_n, gm_p, gds_n, gds_p, g_tank):
    """The start margin: the core's negative differential conductance, half the pair's net
    transconductance, over the tank's loss. Every margin of the tool comes from here."""
    if not g_tank > 0:
        raise CoreError(f"the tank's conductance must be above 0 S, not {g_tank!r}")
    return (gm_n + gm_p - gds_n - gds_p) / (2 * g_tank)


def solve(error, low, high, what):
    try:
        low_error, high_error = error(low), error(high)
    except GmidError as failure:
        raise CoreError(f"{what}: {failure}") from None
    if low_error * high_error > 0:
        raise CoreError(f"{what} has no solution between {low:g} and {high:g} V")
    try:
        return brentq(error, low, high, xtol=SOLVE_TOLERANCE_V)
    except GmidError as failure:
        raise CoreError(f"{what}: {failure}") from None


def port_capacitance(kit):
    """The differential capacitance that the extracted layout adds across the tank port, from the kit's calibration."""
    return kit.get("extracted", {}).get("port_cap_pf", 0.0) * 1e-12


def gate_resistance(kit, design):
    """The pair's gate resistance in the extracted layout, per whole device, from the kit's calibration."""
    calibration = kit.get("gate", {})
    found = {}
    for role, kind in (("mn", "nmos"), ("mp", "pmos")):
        factor = calibration.get(f"{kind}_factor")
        sheet = calibration.get("poly_ohm_per_square")
        if factor is None or sheet is None:
            found[kind] = 0.0
            continue
        device = design["devices"][role]
        found[kind] = factor * sheet * device["finger_w_um"] / (12 * device["l_um"] * device["fingers"])
    return found


# ---------------------------------------------------------------- worst case --

def worst(rows, figure, sense):
    """The row whose figure is least or greatest; equal figures keep the first."""
    if sense not in ("least", "greatest"):
        raise CoreError(f"sense is least or greatest, not {sense!r}")
    if not rows:
        raise CoreError(f"no rows to pick the {sense} {figure} from")
    pick = min if sense == "least" else max
    return pick(rows, key=lambda row: row[figure])


def misses(value, spec):
    if "min" not in spec and "max" not in spec:
        raise CoreError(f"the row {spec.get('name', '?')} has no min or max")
    if "min" in spec and value < spec["min"]:
        return True
    if "max" in spec and value > spec["max"]:
        return True
    return False


# ------------------------------------------------------------------ tables ----

def predictions(model, corner_list, cs_values):
    """DC points per corner and predictions per corner and sensor value."""
    points, rows = {}, []
    for corner in corner_list:
        points[corner.name] = model.dc(corner)
        for cs_f in cs_values:
            figures = model.predict(corner, cs_f, points[corner.name])
            rows.append(dict(figures, corner=corner.name, crossing=corner.crossing, cs_pf=cs_f * 1e12))
    return points, rows


def binding(limits, rows, leakage_a):
    """Each specification row the equations predict, with its worst corner among the specification's corners."""
    found = []
    for spec in limits["spec"]:
        if spec.get("figure") not in FIGURES or spec.get("stretch"):
            continue
        name, sense = FIGURES[spec["figure"]]
        if name == "ileak_ua":
            row = {"corner": "tt", "cs_pf": math.nan, name: leakage_a * 1e6}
        elif spec.get("samples"):
            # the equations hold no mismatch, so a sampled row is read at tt alone
            row = worst([row for row in rows if row["corner"] == "tt"], name, sense)
        else:
            allowed = spec.get("corners")
            row = worst([row for row in rows if not row["crossing"] and (not allowed or row["corner"] in allowed)],
                        name, sense)
        found.append({"spec": spec, "row": row, "value": row[name], "missed": misses(row[name], spec),
                      "samples": spec.get("samples", 0)})
    return found


# ----------------------------------------------------------- design inputs ----

def design_corners(design, crossings=True):
    """The corners a design was sized at, each at the design's own supply."""
    vdd = float(design["supply"]["vdd_v"])
    found = [Corner(name, entry["process"], float(entry["temp_c"]), vdd, entry["crossing"], entry["cap"])
             for name, entry in design["corners"].items()]
    return found if crossings else [corner for corner in found if not corner.crossing]


def design_limits(design):
    """The rows a design was sized to, in the form of the specification's entries."""
    specs = []
    for name, row in design["rows"].items():
        spec = {"name": name, "figure": row["figure"], "corners": list(row["corners"])}
        spec.update({key: row[key] for key in ("min", "max", "unit", "samples") if key in row})
        specs.append(spec)
    return {"spec": specs}
