# ------------------------------------------------------------------------------
# size.py : the search for the sizes of lcosc_core, and the design file it writes
# ------------------------------------------------------------------------------
"""The sizer.

Every size is read from a list: the pair's and the tail's lengths and finger
widths are the ones the gm/ID tables were swept at, finger counts are whole
(multiples of four for the pair's common centroid and for MT, so that MT's
width can be halved), and the Cfix side steps on the layout grid. A design
meets a row when the equations' extracted view holds the row's limit with the
design margin of the kit's [size.margins] at every corner and crossing, with the
intended mode dominant.

The search is a pattern search over the sizes from the kit's starting point:
each size in turn is stepped while that lowers the supply current, until a pass
over all of them changes nothing. For each set of sizes the reference current
is the least, in whole steps, that meets every row that rises with current
(start margin, amplitude, start-up time); the supply current is then checked
against its own row. The result is a local optimum of the listed sizes, and
the final design is judged in full, at every corner, by the same equations.
"""

import math
from dataclasses import dataclass, field, replace

from . import tank as tanks
from .core import FIGURES, Core, CoreError, corners as spec_corners, read_limits, worst
from .design import ROLES, TANK, cfix_pf, check as check_design, check_supply, drawn_fingers
from .gmid import Tables
from .kits import load_kit

# sizes of the search, in the order each pass steps them
VARIABLES = ("cfix_um", "mn_fingers", "mp_fingers", "mt_fingers", "md_fingers", "mn_l_um", "mp_l_um", "mt_l_um",
             "mn_w_um", "mp_w_um", "mt_w_um", "md_w_um", "mn_from_mt", "mp_from_mt", "mn_from_mp")
# trades: fingers moved from one role to another at no more drawn fingers, for when the cap binds
# (each pair role draws two instances, so a pair step costs twice its fingers)
TRADES = {"mn_from_mt": ("mn", 1, "mt", 2), "mp_from_mt": ("mp", 1, "mt", 2), "mn_from_mp": ("mn", 1, "mp", 1)}
SEARCHED = ("mn", "mp", "mt")
# finger steps: the pair's common centroid needs multiples of 4, and MT keeps an even half
FINGER_STEP = {"mn": 4, "mp": 4, "mt": 4}
# rows whose figure rises with the reference current, and the one that falls
CURRENT_ROW = "steady.idd_ma"
# the figure a row reads while the least reference current is sought: the amplitude's current limit
CURRENT_LIMITED = {"amplitude_extracted_v": "amplitude_current_extracted_v"}


class SizeError(Exception):
    pass


# ------------------------------------------------------------------ rows -----

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    key: str
    sense: str          # "min" or "max"
    limit: float
    factor: float
    corners: tuple = ()  # empty: every corner and crossing

    @property
    def target(self):
        return self.limit * self.factor if self.sense == "min" else self.limit / self.factor

    def holds(self, value):
        if math.isnan(value):
            return False
        return value >= self.target if self.sense == "min" else value <= self.target

    def shortfall(self, value):
        """How far a value lies short of the target, as a share of it; 0 when it holds."""
        if self.holds(value):
            return 0.0
        if math.isnan(value) or math.isinf(value):
            return math.inf
        ratio = self.target / value if self.sense == "min" else value / self.target
        return ratio - 1.0 if ratio > 0 else math.inf

    def text(self):
        sign = ">=" if self.sense == "min" else "<="
        return f"{sign} {self.limit:g} x {self.factor:g}" if self.sense == "min" else f"{sign} {self.limit:g} / {self.factor:g}"


def rows_of(limits, margins):
    """The specification rows the equations judge, each with its design margin.

    A sampled row is the nominal row of the same figure and limit over mismatch
    samples; the equations hold no mismatch, so it is judged as its nominal twin,
    whose design margin must cover the spread.
    """
    rows, sampled = [], []
    for spec in limits["spec"]:
        if spec.get("stretch") or spec.get("figure") not in FIGURES:
            continue
        if spec.get("samples"):
            sampled.append(spec)
            continue
        if ("min" in spec) == ("max" in spec):
            raise SizeError(f"the row {spec['name']} needs one of min and max")
        if spec["name"] not in margins:
            raise SizeError(f"the kit's [size.margins] has no design margin for the row {spec['name']}")
        factor = margins[spec["name"]]
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor >= 1:
            raise SizeError(f"the design margin of {spec['name']} must be a number of at least 1, not {factor!r}")
        sense = "min" if "min" in spec else "max"
        rows.append(Row(spec["name"], spec["figure"], FIGURES[spec["figure"]][0], sense, float(spec[sense]),
                        float(factor), tuple(spec.get("corners", ()))))
    for spec in sampled:
        twins = [row for row in rows if row.figure == spec["figure"]
                 and row.limit == spec.get("min", spec.get("max")) and not row.corners]
        if not twins:
            raise SizeError(f"the sampled row {spec['name']} has no nominal row of the same figure and limit")
    if not rows:
        raise SizeError("the specification has no row the equations judge")
    return rows


def one_supply(limits):
    """Refuses corners of more than one supply, as the design's own supply replaces theirs."""
    supplies = sorted({str(entry.get("vdd")) for entry in limits["corner"]})
    if len(supplies) > 1:
        raise SizeError(f"the specification's corners carry the supplies {', '.join(supplies)} V; a design "
                        f"is sized at one supply, so give corners of one vdd and the supply with --vdd")


# --------------------------------------------------------------- designs -----

@dataclass(frozen=True)
class Sizes:
    cfix_um: float
    mn: tuple           # (l_um, finger_w_um, fingers) of each pair device or of MT
    mp: tuple
    mt: tuple
    md_fingers: int
    md_w_um: float      # MD has MT's length, and a finger as wide as MT's or narrower

    def get(self, variable):
        if variable == "cfix_um":
            return self.cfix_um
        if variable in TRADES:
            gain, _, give, _ = TRADES[variable]
            return f"{getattr(self, gain)[2]}/{getattr(self, give)[2]}"
        if variable == "md_fingers":
            return self.md_fingers
        if variable == "md_w_um":
            return self.md_w_um
        role, what = variable.split("_", 1)
        return getattr(self, role)[{"l_um": 0, "w_um": 1, "fingers": 2}[what]]


@dataclass
class Verdict:
    holds: bool
    iref_ua: float = math.nan
    idd_ma: float = math.nan
    failed: tuple = ()       # (row name, corner, Cs pF, value, target) of the first failing row
    shortfall: float = math.inf
    # the rows that rise with current are met at some reference current
    reached: bool = False


@dataclass
class Result:
    sizes: Sizes
    design: dict
    verdict: Verdict
    rows: list = field(default_factory=list)
    bound: list = field(default_factory=list)
    halved: list = field(default_factory=list)
    evaluations: int = 0
    passes: int = 0


class Sizer:
    def __init__(self, kit_name, limits=None, tables=None, tank=None, passes=None, vdd=None):
        self.kit = load_kit(kit_name)
        settings = self.kit.get("size")
        if not isinstance(settings, dict):
            raise SizeError(f"the kit {kit_name} has no [size] section")
        self.vdd = check_supply(self.kit, self.kit["vdd"] if vdd is None else vdd, "the supply")
        try:
            self.read_settings(settings, limits, tables, tank, passes)
        except (KeyError, TypeError, ValueError) as error:
            raise SizeError(f"the kit's [size] section is missing or garbles an entry: "
                            f"{type(error).__name__}: {error}") from None

    def read_settings(self, settings, limits, tables, tank, passes):
        self.settings = settings
        self.limits = limits or read_limits(self.kit["name"])
        self.rows = rows_of(self.limits, settings.get("margins", {}))
        one_supply(self.limits)
        self.corners = spec_corners(self.kit, self.limits, vdd=self.vdd)
        self.tables = tables or Tables(self.kit["name"])
        self.tank = tank or tanks.load_tank()
        self.cs_values = tuple(self.tank["sensor"][key] * 1e-12 for key in ("cs_min_pf", "cs_max_pf"))
        self.inputs = self.recorded()
        self.curves = {}
        self.mode = settings["mode"]
        self.grid = self.kit["layout"]["grid_um"]
        self.widths = sorted(self.kit["gmid"]["finger_widths_um"])
        self.lengths = {"mn": sorted(settings["pair_lengths_um"]), "mp": sorted(settings["pair_lengths_um"]),
                        "mt": sorted(settings["tail_lengths_um"])}
        for role, lengths in self.lengths.items():
            unknown = [length for length in lengths if length not in self.kit["gmid"]["lengths_um"]]
            if unknown:
                raise SizeError(f"{role} lengths {unknown} are not lengths the gm/ID tables were swept at")
        self.md_fingers = sorted(settings["md_fingers"])
        self.cfix_range = tuple(settings["cfix_side_um"])
        self.cfix_step = settings["cfix_step_um"]
        self.iref_range = tuple(settings["iref_ua"])
        self.iref_step = settings["iref_step_ua"]
        self.passes = settings["passes"] if passes is None else passes
        self.band = tuple(settings["f0_band_ghz"])
        self.min_gate_v = settings["min_gate_v"]
        if isinstance(self.min_gate_v, bool) or not isinstance(self.min_gate_v, (int, float)) \
                or not 0 <= self.min_gate_v < self.vdd:
            raise SizeError(f"the kit's [size] min_gate_v must be a number from 0 up to the supply, "
                            f"not {self.min_gate_v!r}")
        for name, pair in (("cfix_side_um", self.cfix_range), ("iref_ua", self.iref_range), ("f0_band_ghz", self.band)):
            if len(pair) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                         for value in pair) or not 0 <= pair[0] < pair[1]:
                raise SizeError(f"the kit's [size] {name} must be two rising numbers, not {list(pair)!r}")
        for name, value in (("cfix_step_um", self.cfix_step), ("iref_step_ua", self.iref_step)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizeError(f"the kit's [size] {name} must be a number above 0, not {value!r}")
        self.order = list(self.corners)
        self.cache = {}
        self.evaluations = 0
        if self.grid <= 0 or abs(self.cfix_step / self.grid - round(self.cfix_step / self.grid)) > 1e-9:
            raise SizeError(f"the Cfix step {self.cfix_step:g} um is not on the layout grid of {self.grid:g} um")

    # ------------------------------------------------------------ designs -----

    def start(self):
        start = self.settings["start"]
        sizes = Sizes(float(start["cfix_um"]), *(tuple(start[role]) for role in SEARCHED), int(start["md_fingers"]),
                      float(start["md_w_um"]))
        problem = self.invalid(sizes)
        if problem:
            raise SizeError(f"the kit's starting sizes are not valid: {problem}")
        return sizes

    def design(self, sizes, iref_ua):
        """The design file's tables for a set of sizes and a reference current."""
        devices = {}
        fixed = self.settings["fixed"]
        for role in ROLES:
            if role in SEARCHED:
                l_um, w_um, fingers = getattr(sizes, role)
                names = ["MN1", "MN2"] if role == "mn" else ["MP1", "MP2"] if role == "mp" else ["MT"]
                devices[role] = {"kind": "pmos" if role == "mp" else "nmos", "names": names, "l_um": l_um,
                                 "finger_w_um": w_um, "fingers": fingers}
            elif role == "md":
                # MD has MT's length; a narrower finger than MT's gets its own diffusion in the mirror row
                devices[role] = {"kind": "nmos", "names": ["MD"], "l_um": sizes.mt[0], "finger_w_um": sizes.md_w_um,
                                 "fingers": sizes.md_fingers}
            else:
                if role not in fixed:
                    raise SizeError(f"the kit's [size.fixed] has no {role}")
                devices[role] = dict(fixed[role])
        return {"design": {"cell": "lcosc_core", "kit": self.kit["name"], "mode": self.mode, "origin": "sized",
                           "f0_ghz": 1.0, "band_ghz": [0.5, 2.0]},
                "bias": {"iref_ua": iref_ua}, "cfix": {"w_um": sizes.cfix_um, "l_um": sizes.cfix_um},
                "devices": devices, **self.inputs}

    def recorded(self):
        """What the design is sized for: the supply, the tank's elements, the corners and the judged rows."""
        corners = {corner.name: {"process": corner.process, "temp_c": corner.temp, "cap": corner.cap,
                                 "crossing": corner.crossing} for corner in self.corners}
        rows = {}
        for spec in self.limits["spec"]:
            if spec.get("stretch") or spec.get("figure") not in FIGURES:
                continue
            sense = "min" if "min" in spec else "max"
            row = {"figure": spec["figure"], sense: float(spec[sense])}
            if "unit" in spec:
                row["unit"] = spec["unit"]
            if spec.get("samples"):
                # a sampled row holds at the typical corner, where sign-off draws its samples
                row["corners"] = list(spec.get("corners", ["tt"]))
            else:
                row["corners"] = [corner.name for corner in self.corners
                                  if not spec.get("corners") or corner.name in spec["corners"]]
            if FIGURES[spec["figure"]][0] != "ileak_ua":
                row["csens_pf"] = [self.tank["sensor"]["cs_min_pf"], self.tank["sensor"]["cs_max_pf"]]
            if spec.get("samples"):
                row["samples"] = spec["samples"]
            rows[spec["name"]] = row
        return {"supply": {"vdd_v": self.vdd}, "tank": {section: dict(self.tank[section]) for section in TANK},
                "corners": corners, "rows": rows}

    def invalid(self, sizes):
        """Why a set of sizes is not allowed, or an empty string."""
        low, high = self.cfix_range
        if not low - 1e-9 <= sizes.cfix_um <= high + 1e-9:
            return f"the Cfix side {sizes.cfix_um:g} um lies outside {low:g} to {high:g} um"
        if abs(sizes.cfix_um / self.grid - round(sizes.cfix_um / self.grid)) > 1e-6:
            return f"the Cfix side {sizes.cfix_um:g} um is not on the layout grid"
        for role in SEARCHED:
            l_um, w_um, fingers = getattr(sizes, role)
            if l_um not in self.lengths[role]:
                return f"{role} L {l_um:g} um is not in the list {self.lengths[role]}"
            if w_um not in self.widths:
                return f"{role} finger width {w_um:g} um is not a width the tables were swept at"
            if fingers < FINGER_STEP[role]:
                return f"{role.upper()} would have {fingers} fingers, fewer than {FINGER_STEP[role]}"
            if fingers % FINGER_STEP[role]:
                return f"{role.upper()} has {fingers} fingers, not a multiple of {FINGER_STEP[role]}"
        if sizes.md_fingers not in self.md_fingers:
            return f"MD has {sizes.md_fingers} fingers, not one of {self.md_fingers}"
        if sizes.md_w_um not in self.widths or sizes.md_w_um > sizes.mt[1]:
            return f"MD's finger width {sizes.md_w_um:g} um is not a listed width up to MT's"
        if sizes.md_fingers * sizes.md_w_um >= sizes.mt[2] * sizes.mt[1]:
            return "MD is as wide as MT or wider"
        try:
            check_fingers(self.design(sizes, 1.0), self.kit)
        except SizeError as error:
            return str(error)
        return ""

    def neighbour(self, sizes, variable, direction):
        """The sizes with one variable stepped once up or down its list, or None where that is not allowed."""
        return self.step(sizes, variable, direction)[0]

    def step(self, sizes, variable, direction):
        """The stepped sizes and an empty reason, or None and why the step is not allowed."""
        if variable == "cfix_um":
            step = direction * self.cfix_step
            changed = replace(sizes, cfix_um=round(sizes.cfix_um + step, 6))
        elif variable in TRADES:
            gain, gain_steps, give, give_steps = TRADES[variable]
            parts = {"mn": sizes.mn, "mp": sizes.mp, "mt": sizes.mt}
            l_um, w_um, fingers = parts[gain]
            parts[gain] = (l_um, w_um, fingers + direction * gain_steps * FINGER_STEP[gain])
            l_um, w_um, fingers = parts[give]
            parts[give] = (l_um, w_um, fingers - direction * give_steps * FINGER_STEP[give])
            changed = replace(sizes, **parts)
        elif variable == "md_w_um":
            index = self.widths.index(sizes.md_w_um) + direction
            if not 0 <= index < len(self.widths):
                return None, "end of its list"
            changed = replace(sizes, md_w_um=self.widths[index])
        elif variable == "md_fingers":
            index = self.md_fingers.index(sizes.md_fingers) + direction
            if not 0 <= index < len(self.md_fingers):
                return None, "end of its list"
            changed = replace(sizes, md_fingers=self.md_fingers[index])
        else:
            role, what = variable.split("_", 1)
            l_um, w_um, fingers = getattr(sizes, role)
            if what == "fingers":
                fingers += direction * FINGER_STEP[role]
            elif what == "l_um":
                index = self.lengths[role].index(l_um) + direction
                if not 0 <= index < len(self.lengths[role]):
                    return None, "end of its list"
                l_um = self.lengths[role][index]
            else:
                # another finger width at about the same whole width
                index = self.widths.index(w_um) + direction
                if not 0 <= index < len(self.widths):
                    return None, "end of its list"
                whole = w_um * fingers
                w_um = self.widths[index]
                step = FINGER_STEP[role]
                fingers = max(step, int(round(whole / w_um / step)) * step)
            parts = {"mn": sizes.mn, "mp": sizes.mp, "mt": sizes.mt}
            parts[role] = (l_um, w_um, fingers)
            changed = replace(sizes, **parts)
        problem = self.invalid(changed)
        return (None, problem) if problem else (changed, "")

    # ------------------------------------------------------------ judging -----

    def applies(self, row, corner):
        return not row.corners or corner.name in row.corners

    def judge(self, design, full=False, rows=None):
        """The rows (default every row) at every corner; stops at the first miss unless full.

        Returns the verdict and the figures found.
        """
        rows = self.rows if rows is None else rows
        self.evaluations += 1
        model = Core(design, self.tables, self.tank, curves=self.curves)
        found, worst_idd, failed, shortfall = [], 0.0, (), 0.0

        def miss(row_name, corner, cs_pf, value, target, short):
            nonlocal failed, shortfall
            if not failed:
                failed = (row_name, corner.name, cs_pf, value, target)
            shortfall = max(shortfall, short)

        for row in rows:
            if row.key != "ileak_ua":
                continue
            for corner in self.corners:
                if self.applies(row, corner):
                    value = model.leakage(corner) * 1e6
                    found.append({"row": row.name, "corner": corner.name, "cs_pf": math.nan, row.key: value})
                    if not row.holds(value):
                        miss(row.name, corner, math.nan, value, row.target, row.shortfall(value))
        if failed and not full:
            return Verdict(False, design["bias"]["iref_ua"], failed=failed, shortfall=shortfall), found

        for corner in list(self.order):
            try:
                point = model.dc(corner)
                values = model.small_signal(corner, point)
                figures = [model.predict(corner, cs_f, point, values) for cs_f in self.cs_values]
            except (CoreError, tanks.TankError) as error:
                failed = failed or ("dc", corner.name, math.nan, math.nan, str(error))
                shortfall = math.inf
                if not full:
                    self.first(corner)
                    return Verdict(False, design["bias"]["iref_ua"], failed=failed, shortfall=shortfall), found
                continue
            for _, value in gate_voltages(point):
                if not value >= self.min_gate_v:
                    # as a share of the bound, as every row's shortfall is of its target
                    short = (self.min_gate_v - value) / self.min_gate_v if self.min_gate_v > 0 else math.inf
                    miss("gate", corner, math.nan, value, self.min_gate_v, short)
            for cs_f, figure in zip(self.cs_values, figures):
                entry = dict(figure, corner=corner.name, crossing=corner.crossing, cs_pf=cs_f * 1e12, point=point)
                found.append(entry)
                worst_idd = max(worst_idd, figure["idd_ma"])
                if figure["dominant"] != self.mode:
                    miss("mode", corner, cs_f * 1e12, math.nan, math.nan, math.inf)
                low, high = self.band
                f0 = figure["f0_typical_mim_ghz"]
                if not low <= f0 <= high:
                    miss("band", corner, cs_f * 1e12, f0, high if f0 > high else low,
                         f0 / high - 1 if f0 > high else low / f0 - 1)
                for row in rows:
                    if row.key == "ileak_ua" or not self.applies(row, corner):
                        continue
                    if not row.holds(figure[row.key]):
                        miss(row.name, corner, cs_f * 1e12, figure[row.key], row.target, row.shortfall(figure[row.key]))
            if failed and not full:
                self.first(corner)
                break
        verdict = Verdict(not failed, design["bias"]["iref_ua"], worst_idd if not failed or full else math.nan,
                          failed, shortfall)
        return verdict, found

    def first(self, corner):
        """The corner that last failed is judged first next time, which is where most designs fail."""
        self.order.remove(corner)
        self.order.insert(0, corner)

    def rising(self):
        """The rows whose figures improve with more reference current: all but the supply current's.

        The amplitude is the lesser of its current and voltage limits, and the voltage limit
        falls as the overdrives grow with current, so here the amplitude row reads the current
        limit alone, which does rise; the voltage limit is judged with the other rows at the
        current found, the least, where it is highest.
        """
        return [replace(row, key=CURRENT_LIMITED.get(row.key, row.key)) for row in self.rows
                if row.figure != CURRENT_ROW]

    def other_rows(self):
        """The rows but the supply current's, each read as it is judged."""
        return [row for row in self.rows if row.figure != CURRENT_ROW]

    def least_iref(self, sizes, hint=None):
        """The least reference current, in whole steps, that meets every row, and its verdict.

        The rows but the supply current's are met from some current up, so that
        current is found by bisection; the supply current is judged there.
        """
        if sizes in self.cache:
            return self.cache[sizes]
        low, high = self.iref_range
        step = self.iref_step
        count = int(round((high - low) / step))
        rising = self.rising()
        holds = {}

        def current(index):
            return round(low + index * step, 6)

        def test(index):
            if index not in holds:
                holds[index] = self.judge(self.design(sizes, current(index)), rows=rising)[0].holds
            return holds[index]

        if not test(count):
            verdict, _ = self.judge(self.design(sizes, current(count)), full=True, rows=rising)
            self.cache[sizes] = verdict
            return verdict
        start = count if hint is None else min(count, max(0, int(round((hint - low) / step))))
        high_index, low_index = count, -1
        if test(start):
            high_index, gap = start, 1
            while high_index - gap >= 0 and test(high_index - gap):
                high_index -= gap
                gap *= 2
            low_index = max(high_index - gap, -1)
        else:
            low_index = start
        while high_index - low_index > 1:
            middle = (low_index + high_index) // 2
            if test(middle):
                high_index = middle
            else:
                low_index = middle
        design = self.design(sizes, current(high_index))
        verdict, _ = self.judge(design, full=True)
        verdict.reached = verdict.holds or self.judge(design, rows=self.other_rows())[0].holds
        self.cache[sizes] = verdict
        return verdict

    # ------------------------------------------------------------- search -----

    @staticmethod
    def score(verdict):
        """Designs that meet every row rank first, by supply current; then those that meet every
        row but the supply current's at some reference current, by supply current; then the
        rest, by how far their worst row lies short at the greatest reference current."""
        if verdict.holds:
            return (0, round(verdict.idd_ma, 6))
        if verdict.reached:
            return (1, round(verdict.idd_ma, 6))
        return (2, round(verdict.shortfall, 9))

    def search(self):
        sizes = self.start()
        verdict = self.least_iref(sizes)
        passes = 0
        for passes in range(1, self.passes + 1):
            moved = False
            for variable in VARIABLES:
                for direction in (-1, 1):
                    while True:
                        candidate = self.neighbour(sizes, variable, direction)
                        if candidate is None:
                            break
                        trial = self.least_iref(candidate, verdict.iref_ua if verdict.holds else None)
                        if self.score(trial) < self.score(verdict):
                            sizes, verdict, moved = candidate, trial, True
                            continue
                        break
            if not moved:
                break
        if not verdict.holds:
            raise SizeError(self.failure_text(verdict))
        return sizes, verdict, passes

    def failure_text(self, verdict):
        row, corner, cs_pf, value, target = verdict.failed
        where = corner + ("" if isinstance(cs_pf, float) and math.isnan(cs_pf) else f", Cs {cs_pf:.3f} pF")
        if row == "dc":
            return f"no design meets the specification: the DC stack has no solution at {corner} ({target})"
        if row == "mode":
            return f"no design meets the specification: the {self.mode} mode is not dominant at {where}"
        if row == "gate":
            return (f"no design keeps every gate voltage of the stack at {self.min_gate_v:g} V or more: "
                    f"{value:.3g} V at {corner}")
        if row == "band":
            return (f"no design keeps f0 within {self.band[0]:g} to {self.band[1]:g} GHz: {value:.4g} GHz at {where}")
        spec = next(entry for entry in self.rows if entry.name == row)
        reach = f" up to {self.iref_range[1]:g} uA of reference current"
        if spec.figure == CURRENT_ROW:
            return (f"no design meets the row {row} ({spec.text()} mA) together with the rows that need current: "
                    f"the best design draws {value:.4g} mA at {where} at the least reference current that "
                    f"meets the others")
        return (f"no design meets the row {row}: {value:.4g} against {spec.text()} = {target:.4g} at {where}"
                f"{reach}")

    def run(self):
        sizes, verdict, passes = self.search()
        design = self.finish(sizes, verdict.iref_ua)
        final, rows = self.judge(design, full=True)
        if not final.holds:
            raise SizeError(f"the final design misses {final.failed[0]} at {final.failed[1]}")
        halved = self.halved(design)
        bound = self.binding(sizes, final)
        return Result(sizes, design, final, rows, bound, halved, self.evaluations, passes)

    def finish(self, sizes, iref_ua):
        """The design with its frequency estimate and the steady bench's band from the equations."""
        design = self.design(sizes, iref_ua)
        model = Core(design, self.tables, self.tank, curves=self.curves)
        schematic, extracted = [], []
        for corner in self.corners:
            point = model.dc(corner)
            for cs_f in self.cs_values:
                figures = model.predict(corner, cs_f, point)
                schematic.append(figures["f0_ghz"])
                extracted.append(figures["f0_extracted_ghz"])
        tt = next(corner for corner in self.corners if corner.name == "tt")
        f0 = model.predict(tt, self.cs_values[0])["f0_ghz"]
        margin = self.settings["band_margin"]
        design["design"]["f0_ghz"] = round(f0, 3)
        design["design"]["band_ghz"] = [math.floor(min(extracted) * (1 - margin) * 10) / 10,
                                        math.ceil(max(schematic) * (1 + margin) * 10) / 10]
        check_design(design, "the sized design")
        return design

    def halved(self, design):
        """Margin and amplitude of the extracted view with MT's width halved, at every corner."""
        cut = {table: dict(value) if isinstance(value, dict) else value for table, value in design.items()}
        cut["devices"] = {role: dict(device) for role, device in design["devices"].items()}
        cut["devices"]["mt"]["fingers"] = design["devices"]["mt"]["fingers"] // 2
        model = Core(cut, self.tables, self.tank, curves=self.curves)
        found = []
        for corner in self.corners:
            try:
                point = model.dc(corner)
            except CoreError as error:
                found.append({"corner": corner.name, "error": str(error)})
                continue
            figures = [model.predict(corner, cs_f, point) for cs_f in self.cs_values]
            found.append({"corner": corner.name, "crossing": corner.crossing,
                          "margin": min(figure["margin_extracted"] for figure in figures),
                          "amplitude_v": min(figure["amplitude_extracted_v"] for figure in figures)})
        return found

    def binding(self, sizes, verdict):
        """What bound each size: its neighbours at the same reference current, and what they miss."""
        bound = []
        for variable in VARIABLES:
            for direction in (-1, 1):
                candidate, problem = self.step(sizes, variable, direction)
                if candidate is None:
                    bound.append({"size": variable, "step": direction, "value": None, "row": problem})
                    continue
                trial, _ = self.judge(self.design(candidate, verdict.iref_ua))
                if trial.holds:
                    least = self.least_iref(candidate, verdict.iref_ua)
                    idd = least.idd_ma if least.holds else math.nan
                    bound.append({"size": variable, "step": direction, "value": candidate.get(variable),
                                  "row": "holds, at more supply current", "idd_ma": idd})
                else:
                    row, corner, cs_pf, value, target = trial.failed
                    bound.append({"size": variable, "step": direction, "value": candidate.get(variable), "row": row,
                                  "corner": corner, "figure": value, "target": target})
        return bound


def binding_corners(rows, found):
    """Each row's worst figure among the corners and sensor ends, and where it lies.

    A row read at more than one place binds where its figure is least (min rows) or
    greatest (max rows); of equal figures the first found is kept.
    """
    bound = []
    for row in rows:
        entries = [entry for entry in found if row.key in entry]
        if not entries:
            raise SizeError(f"no figure of the row {row.name} was found")
        entry = worst(entries, row.key, "least" if row.sense == "min" else "greatest")
        bound.append((row, entry))
    return bound


def gate_voltages(point):
    """The gate voltages of the DC stack that the tables must read above their physics rows:
    the NMOS pair's VGS, the PMOS pair's VSG, and the VGS of MD and MT."""
    return (("VGS of MN1 and MN2", point["vgs_n_v"]), ("VSG of MP1 and MP2", point["vsg_p_v"]),
            ("VGS of MD and MT", point["vb_v"]))


def check_fingers(design, kit):
    cap = kit["layout"]["max_fingers"]
    drawn = drawn_fingers(design, kit)
    if drawn > cap:
        raise SizeError(f"{drawn} drawn fingers, dummies included, are over the kit's cap of {cap}")
    return drawn


# ------------------------------------------------------------ design file ----

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isinf(value):
            return "inf" if value > 0 else "-inf"
        if math.isnan(value):
            return "nan"
        # the shortest text that reads back to the same float; figures are rounded before
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizeError(f"cannot write {value!r} into the design file")


def table(name, entries, width=12):
    lines = [f"[{name}]"]
    lines += [f"{key:<{width}}= {toml_value(value)}" for key, value in entries.items()]
    return lines


# whether the least or the greatest of a figure is its worst, from the specification's figures
SENSE = {key: sense for key, sense in FIGURES.values()}

PREDICTED = (("margin", "margin_extracted"), ("t90_ns", "t90_extracted_ns"), ("amplitude_v", "amplitude_extracted_v"),
             ("idd_ma", "idd_ma"), ("f0_ghz", "f0_extracted_ghz"), ("f0_schematic_ghz", "f0_ghz"))


def design_text(sizer, result, command):
    """The design file: the sizes, the design margins, and the predicted figures, as TOML."""
    design, kit = result.design, sizer.kit
    lines = ["# " + "-" * 78,
             f"# lcosc_{kit['name']}.toml : lcosc_core on {kit['name'].upper()}, sized by howlsize",
             "# " + "-" * 78,
             f"# Generated by `{command}`; do not edit. The search, its lists and the design",
             f"# margins are in kits/{kit['name']}.toml [size]. Figures are the equations' extracted",
             "# view (gate resistance and the layout's port capacitance), per corner, the worst",
             "# of the two sensor ends.", ""]
    lines += table("design", design["design"], 9) + [""]
    lines += table("bias", design["bias"], 9) + [""]
    lines += ["# Cfix is two equal MIMs in anti-parallel, each of the size below"]
    lines += table("cfix", design["cfix"], 5) + [""]
    for role in ROLES:
        lines += table(f"devices.{role}", design["devices"][role]) + [""]

    lines += ["# what the design is sized for: the supply, the tank, the corners and the rows"]
    lines += table("supply", design["supply"], 6) + [""]
    for section in TANK:
        lines += table(f"tank.{section}", design["tank"][section], 10) + [""]
    lines += ["# cap is the MIM's passive corner; a crossing is the slow process at the coldest",
              "# corner or the fast one at the hottest"]
    for name, entry in design["corners"].items():
        lines += table(f"corners.{name}", entry, 9) + [""]
    for name, entry in design["rows"].items():
        lines += table(f"rows.{name}", entry, 9) + [""]

    lines += ["# design margins: each row's limit times (min) or over (max) the factor"]
    lines += table("margins", {row.name: row.factor for row in sizer.rows}, 17)
    lines += table("margins.rules", {"mode": sizer.mode, "f0_band_ghz": list(sizer.band)}, 12) + [""]

    lines += ["# predicted per corner (x: a crossing), the least or greatest of the two sensor ends"]
    for corner in sizer.corners:
        found = [row for row in result.rows if row.get("corner") == corner.name and "idd_ma" in row]
        entries = {"crossing": corner.crossing}
        for name, key in PREDICTED:
            values = [row[key] for row in found]
            sense = SENSE.get(key, "least")
            entries[name] = round_figure(max(values) if sense == "greatest" else min(values))
        point = found[0]["point"]
        entries.update(i_tail_ma=round_figure(point["i_tail_a"] * 1e3), vtail_v=round_figure(point["vtail_v"]),
                       mt_region=point["region"], cfix_pf=round_figure(cfix_pf(design, kit, corner.cap)))
        lines += table(f"predicted.{corner.name}", entries, 17) + [""]
    leak = [row for row in result.rows if "ileak_ua" in row]
    if leak:
        lines += table("predicted.leakage", {row["corner"]: round_figure(row["ileak_ua"]) for row in leak}, 5) + [""]

    lines += ["# the extracted view's margin and amplitude with MT's fingers halved"]
    for entry in result.halved:
        if "error" in entry:
            lines += table(f"halved.{entry['corner']}", {"error": entry["error"]}, 12) + [""]
        else:
            lines += table(f"halved.{entry['corner']}", {"margin": round_figure(entry["margin"]),
                                                          "amplitude_v": round_figure(entry["amplitude_v"])}, 12) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def round_figure(value):
    """Four significant digits, so the file is the same wherever the tables give the same figures."""
    if not math.isfinite(value) or value == 0:
        return float(value)
    return float(f"{value:.4g}")


# ---------------------------------------------------------------- report -----

NAMES = {"cfix_um": "Cfix side um", "mn_fingers": "MN fingers", "mp_fingers": "MP fingers", "mt_fingers": "MT fingers",
         "md_fingers": "MD fingers", "mn_l_um": "MN L um", "mp_l_um": "MP L um", "mt_l_um": "MT and MD L um",
         "mn_w_um": "MN finger um", "mp_w_um": "MP finger um", "mt_w_um": "MT finger um", "md_w_um": "MD finger um",
         "mn_from_mt": "MN/MT fingers", "mp_from_mt": "MP/MT fingers", "mn_from_mp": "MN/MP fingers"}


def step_text(entry):
    if entry["value"] is None:
        return "over the finger cap" if "cap" in entry["row"] else entry["row"]
    if entry["row"] == "holds, at more supply current":
        idd = entry.get("idd_ma", math.nan)
        return f"{entry['value']}: more current ({idd:.3f} mA)" if math.isfinite(idd) else f"{entry['value']}: more current"
    value = entry["figure"]
    figure = f"{value:.3g}" if isinstance(value, float) and math.isfinite(value) else "no DC point"
    return f"{entry['value']}: {entry['row']} {figure} at {entry['corner']}"


def size_report(sizer, result):
    kit, design = sizer.kit, result.design
    sizes = result.sizes
    inductor, wire = sizer.tank["inductor"], sizer.tank["bondwire"]
    lines = [f"lcosc_core on {kit['name']} at {sizer.vdd:g} V, sized by the equations' extracted view "
             f"({result.evaluations} judged designs, {result.passes} passes)",
             f"tank: Ls {inductor['ls_nh']:g} nH and Rs {inductor['rs_ohm']:g} ohm, bond wires {2 * wire['lw_nh']:g} nH "
             f"and {2 * wire['rw_ohm']:g} ohm, Cs {sizer.tank['sensor']['cs_min_pf']:g} to "
             f"{sizer.tank['sensor']['cs_max_pf']:g} pF", ""]
    lines.append(f"{'size':<16}{'value':>10}   {'one step down':<40}{'one step up'}")
    for variable in VARIABLES:
        steps = {entry["step"]: entry for entry in result.bound if entry["size"] == variable}
        lines.append(f"{NAMES[variable]:<16}{str(sizes.get(variable)):>10}   {step_text(steps[-1]):<40}"
                     f"{step_text(steps[1])}")
    lines += ["", "A step's entry is the row and corner that its design misses at the same reference current",
              "(design margins included), or 'more current' when it holds but draws more.", ""]
    worst = max((row for row in result.rows if "idd_ma" in row), key=lambda row: row["idd_ma"])
    lines += [f"reference current    {design['bias']['iref_ua']:.0f} uA (the least that meets every row)",
              f"supply current       {worst['idd_ma']:.3f} mA at {worst['corner']} (tail in oscillation and "
              f"the reference)",
              f"drawn fingers        {drawn_fingers(design, kit)} of {kit['layout']['max_fingers']}, dummies included"]
    gates = [(value, what, row["corner"]) for row in result.rows if "point" in row
             for what, value in gate_voltages(row["point"])]
    if gates:
        value, what, corner = min(gates)
        lines.append(f"least gate voltage   {value:.3f} V, {what} at {corner} (at least {sizer.min_gate_v:g} V)")
    lines.append("")

    lines.append("What binds each row: its worst corner, the figure and the target with the design margin")
    for row, entry in binding_corners(sizer.rows, result.rows):
        where = entry["corner"] + ("" if math.isnan(entry["cs_pf"]) else f", Cs {entry['cs_pf']:.3f} pF")
        slack = entry[row.key] / row.target - 1 if row.sense == "min" else 1 - entry[row.key] / row.target
        lines.append(f"  {row.name:<18}{entry[row.key]:>10.4g} against {row.text():<12} = {row.target:<8.4g}"
                     f"at {where} ({100 * slack:+.1f}%)")
    lines.append("")

    heading = f"{'corner':<10}" + "".join(f"{row.name:>17}" for row in sizer.rows if row.key != "ileak_ua")
    heading += f"{'f0 GHz':>9}{'MT':>11}"
    lines += ["Predicted figures, extracted view, worst of the two sensor ends (x: a crossing)", heading]
    limits = f"{'target':<10}" + "".join(f"{('>= ' if row.sense == 'min' else '<= ') + format(row.target, '.3g'):>17}"
                                         for row in sizer.rows if row.key != "ileak_ua")
    limits += f"{'%g-%g' % sizer.band:>9}"
    lines.append(limits)
    for corner in sizer.corners:
        found = [row for row in result.rows if row.get("corner") == corner.name and "idd_ma" in row]
        cells = []
        for row in sizer.rows:
            if row.key == "ileak_ua":
                continue
            values = [entry[row.key] for entry in found]
            value = min(values) if row.sense == "min" else max(values)
            cells.append(f"{format(value, '.3f') + ('' if row.holds(value) else '!'):>17}")
        f0 = max(entry["f0_extracted_ghz"] for entry in found)
        name = corner.name + (" x" if corner.crossing else "")
        lines.append(f"{name:<10}" + "".join(cells) + f"{f0:>9.3f}{found[0]['point']['region']:>11}")
    for row in result.rows:
        if "ileak_ua" in row:
            spec = next(entry for entry in sizer.rows if entry.key == "ileak_ua")
            lines.append(f"{spec.name} at {row['corner']}: {row['ileak_ua']:.3g} uA against <= {spec.target:.3g} uA")
    lines += ["", "With MT's fingers halved (extracted view, worst sensor end)",
              f"{'corner':<10}{'margin':>9}{'amplitude V':>13}"]
    for entry in result.halved:
        name = entry["corner"] + (" x" if entry.get("crossing") else "")
        if "error" in entry:
            lines.append(f"{name:<10}  {entry['error']}")
        else:
            lines.append(f"{name:<10}{entry['margin']:>9.3f}{entry['amplitude_v']:>13.3f}")
    return "\n".join(lines)
