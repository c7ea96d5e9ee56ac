# ------------------------------------------------------------------------------
# compare.py : predictions of the equations held against ngspice
# ------------------------------------------------------------------------------

import csv
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import PENDING_FILE, ROOT, pending_keys, shown
from . import core
from .design import judged, load_design
from .kits import load_kit

CORNERS      = ("tt", "ss_hot", "ff_cold")
SWEPT        = ("smallsignal", "steady", "startup")
BENCHES      = SWEPT + ("opinfo",)
MISS_BOUND   = 0.20
EXACT_BOUND  = 0.05
EXACT_CORNER = "tt"
MC           = "mc"
FORMAT       = 1

class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    printed: str
    unit: str
    schematic: str
    extracted: str | None = None


# prediction keys of the schematic view and of the extracted view; t90 is worked out per run
FIGURES = (
    Figure("gm_n",      "opinfo",      "gm_n_ms",         "mS",  "gm_n_ms"),
    Figure("gm_p",      "opinfo",      "gm_p_ms",         "mS",  "gm_p_ms"),
    Figure("gneg",      "smallsignal", "gneg_ms",         "mS",  "gneg_ms",     "gneg_extracted_ms"),
    Figure("margin",    "smallsignal", "gneg_over_gtank", "",    "margin",      "margin_extracted"),
    Figure("f0",        "smallsignal", "f0_ghz",          "GHz", "f0_ghz",      "f0_extracted_ghz"),
    Figure("amplitude", "steady",      "vdiff_pk_v",      "V",   "amplitude_v", "amplitude_extracted_v"),
    Figure("idd",       "steady",      "idd_ma",          "mA",  "idd_ma",      "idd_ma"),
    Figure("tau",       "startup",     "tau_ns",          "ns",  "tau_ns",      "tau_extracted_ns"),
    Figure("t90",       "startup",     "t90_ns",          "ns",  "t90_ns",      "t90_extracted_ns"),
)
BY_NAME = {figure.name: figure for figure in FIGURES}

# one line of signoff sim per run, as "bench corner [csens=...] [vdd=...]: name=value, ..."
RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: csens=(?P<csens>\S+))?(?: vdd=(?P<vdd>\S+))?: "
                      r"(?P<figures>.+)$")
TRAILER  = ("row ", "Not a sign-off")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def compare_folder(kit_name):
    return ROOT / "build" / "compare" / kit_name


def figures_path(kit_name):
    return compare_folder(kit_name) / "figures.json"


def spice_number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not found:
        raise CompareError(f"not a number: {text!r}")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


# ------------------------------------------------------------------- inputs ---

def built_files(kit_name):
    """The files whose hash stands for what compare-sim simulated: the design, the cell and the decks."""
    build = ROOT / "build" / kit_name
    files = {"design": ROOT / "designs" / f"lcosc_{kit_name}.toml",
             "cell": build / "netlist" / "lcosc_core.spice"}
    files.update({bench: build / "benches" / f"{bench}.sp" for bench in BENCHES})
    return files


def digest(files):
    hashes = {}
    total = hashlib.sha256()
    for name, path in sorted(files.items()):
        if not Path(path).is_file():
            raise CompareError(f"no {name} file {shown(path)}; run make netlist first")
        data = Path(path).read_bytes()
        hashes[name] = hashlib.sha256(data).hexdigest()
        total.update(name.encode() + b"\0" + data + b"\0")
    return total.hexdigest(), hashes


def parse_runs(text):
    """Every run line of signoff sim's output; any line that is neither a run nor its row summary fails."""
    runs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(TRAILER):
            continue
        found = RUN_LINE.match(line)
        if not found:
            raise CompareError(f"line {number} of the simulation output is not a run: {line!r}")
        figures = {}
        for item in found.group("figures").split(", "):
            name, equals, value = item.partition("=")
            try:
                number_value = float(value)
            except ValueError:
                number_value = math.nan
            if not equals or not math.isfinite(number_value):
                raise CompareError(f"line {number}: {item!r} is not a finite figure")
            figures[name.strip()] = number_value
        runs.append({"bench": found.group("bench"), "corner": found.group("corner"),
                     "csens": found.group("csens"), "vdd": found.group("vdd"), "figures": figures})
    return runs


def check_runs(runs):
    """Each swept bench at every corner and both sensor ends, the DC bench once per corner, nothing twice."""
    seen = {}
    for run in runs:
        key = (run["bench"], run["corner"], run["csens"])
        if key in seen:
            raise CompareError(f"{run['bench']} at {run['corner']} csens={run['csens']} printed twice")
        seen[key] = run
    sensors = sorted({run["csens"] for run in runs if run["bench"] in SWEPT} - {None})
    if len(sensors) != 2:
        raise CompareError(f"the swept benches ran at {len(sensors)} sensor values, not both ends: {sensors}")
    for corner in CORNERS:
        for bench in BENCHES:
            for csens in (sensors if bench in SWEPT else (None,)):
                if (bench, corner, csens) not in seen:
                    where = f" csens={csens}" if csens else ""
                    raise CompareError(f"no {bench} run at {corner}{where} in the simulation output")
    for (bench, corner, csens), run in seen.items():
        for name, value in run["figures"].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CompareError(f"{bench} at {corner}: {name} is {value!r}, not a finite number")
    for figure in FIGURES:
        for (bench, corner, csens), run in seen.items():
            if bench == figure.bench and figure.printed not in run["figures"]:
                raise CompareError(f"{bench} at {corner} printed no {figure.printed}")
    for (bench, corner, csens), run in seen.items():
        if bench == "startup" and "v0_mv" not in run["figures"]:
            raise CompareError(f"startup at {corner} printed no v0_mv")
        if bench == "smallsignal" and "gtank_ms" not in run["figures"]:
            raise CompareError(f"smallsignal at {corner} printed no gtank_ms")
        if bench == "opinfo" and not {"gds_n_ms", "gds_p_ms"} <= set(run["figures"]):
            raise CompareError(f"opinfo at {corner} printed no gds_n_ms or gds_p_ms")
    return sensors


# ------------------------------------------------------------------ compare-sim

def sim_command(config, folder, vdd, jobs=None):
    """signoff sim of the comparison's benches on the schematic, at the design's own supply."""
    return ["signoff", "sim", str(shown(config)), *BENCHES, "--corner", ",".join(CORNERS), "--schematic",
            "--samples", "0", "--at", f"vdd={vdd:g}", "--out", str(shown(Path(folder) / "runs")),
            "-j", str(jobs or os.cpu_count() or 1)]


def simulate(kit_name, jobs=None, out=None):
    """signoff sim on the schematic at the three corners and the design's supply; keeps every printed
    figure and the build's hash."""
    folder = Path(out) if out else compare_folder(kit_name)
    config = ROOT / "signoff" / f"lcosc_{kit_name}.toml"
    if not config.is_file():
        raise CompareError(f"no sign-off configuration {shown(config)}")
    vdd = load_design(built_files(kit_name)["design"], kit_name)["supply"]["vdd_v"]
    total, hashes = digest(built_files(kit_name))
    folder.mkdir(parents=True, exist_ok=True)
    command = sim_command(config, folder, vdd, jobs)
    try:
        process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CompareError("signoff is not on PATH") from None
    (folder / "sim.txt").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise CompareError(f"{' '.join(command)} exited with {process.returncode}; see {shown(folder / 'sim.txt')}")
    runs = parse_runs(process.stdout)
    check_runs(runs)
    held_runs(runs, vdd)
    record = {"format": FORMAT, "kit": kit_name, "command": " ".join(command), "vdd_v": vdd, "netlist_sha256": total,
              "files": {name: str(shown(path)) for name, path in built_files(kit_name).items()},
              "file_sha256": hashes, "runs": runs}
    path = folder / "figures.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path, runs


def read_figures(kit_name, path=None):
    """The figures of compare-sim, refused when the build they came from is not the current one."""
    path = Path(path) if path else figures_path(kit_name)
    if not path.is_file():
        raise CompareError(f"no figures file {shown(path)}; run make compare-sim KIT={kit_name} first")
    try:
        record = json.loads(path.read_text())
        runs, kit, stored = record["runs"], record["kit"], record["netlist_sha256"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CompareError(f"{shown(path)} is not a compare-sim figures file ({error})") from None
    if kit != kit_name:
        raise CompareError(f"{shown(path)} holds figures of {kit}, not {kit_name}")
    total, hashes = digest(built_files(kit_name))
    if stored != total:
        changed = [name for name, value in hashes.items() if record.get("file_sha256", {}).get(name) != value]
        raise CompareError(f"{shown(path)} was simulated from another build (netlist hash {stored[:12]}, the "
                           f"current build {total[:12]}; changed: {', '.join(changed) or 'unknown'}); "
                           f"run make compare-sim KIT={kit_name} again")
    if not isinstance(runs, list) or not all(isinstance(run, dict) for run in runs):
        raise CompareError(f"{shown(path)}: runs is not a list of runs")
    try:
        sensors = check_runs(runs)
    except (KeyError, TypeError) as error:
        raise CompareError(f"{shown(path)}: a run lacks {error}") from None
    return runs, sensors


def read_values(path):
    """Rows of the sign-off run's values file: row, where, value, netlist."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no sign-off values file {shown(path)}; run make signoff first")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CompareError(f"{shown(path)} has no row, where, value and netlist columns")
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{shown(path)} line {number}: value {entry['value']!r} is not a number") from None
            where = entry["where"] or ""
            found = re.fullmatch(r"(\w+)(?: csens=(\S+))?(?: sample (\d+))?", where)
            if not found:
                raise CompareError(f"{shown(path)} line {number}: can't read the place {where!r}")
            rows.append({"row": entry["row"], "corner": found.group(1), "csens": found.group(2),
                         "sample": int(found.group(3)) if found.group(3) else None, "value": value,
                         "netlist": entry["netlist"]})
    return rows


def pending_misses(kit_name, pending=None):
    """The listed misses of one kit, as FIGURE/CORNER."""
    pending = Path(pending) if pending else PENDING_FILE
    prefix = f"howlsize:predict:{kit_name}/"
    try:
        return [key[len(prefix):] for key in pending_keys(prefix, pending)]
    except OSError:
        raise CompareError(f"can't read the pending list {shown(pending)}") from None


# ----------------------------------------------------------------- judging ----

def error_of(predicted, simulated):
    if not simulated or not math.isfinite(simulated) or not math.isfinite(predicted):
        raise CompareError(f"can't form an error of {predicted!r} against {simulated!r}")
    return predicted / simulated - 1


def is_miss(error):
    return abs(error) > MISS_BOUND


def worst(entries):
    """The entry of largest error magnitude; equal magnitudes keep the first."""
    if not entries:
        raise CompareError("no entries to pick the worst error from")
    return max(entries, key=lambda entry: abs(entry["error"]))


def started_t90(prediction, run, extracted=False):
    """The equations' t90 from the run's own start level.

    The bench extrapolates its envelope back to en (v0_mv), so the equations' level at
    en is the one to replace: t90 = tau ln(0.9 A / v0), with the bias delay inside v0.
    """
    v0 = run["figures"].get("v0_mv", math.nan) * 1e-3
    if not v0 > 0:
        raise CompareError(f"the startup run at {run['corner']} printed a start level of {v0!r} V")
    tau, amplitude = ("tau_extracted_ns", "amplitude_extracted_v") if extracted else ("tau_ns", "amplitude_v")
    return prediction[tau] * math.log(core.T90_LEVEL * prediction[amplitude] / v0)


def held_runs(runs, vdd):
    """Every run at the design's supply, so signoff sim took --at vdd."""
    for run in runs:
        try:
            supply = float(run["vdd"])
        except (TypeError, ValueError):
            supply = math.nan
        if not math.isclose(supply, vdd, rel_tol=1e-9):
            raise CompareError(f"{run['bench']} at {run['corner']} ran at vdd={run['vdd']}, not at the design's "
                               f"{vdd:g} V")


def model_for(kit_name):
    path = built_files(kit_name)["design"]
    design = load_design(path, kit_name)
    judged(design, path.name)
    return core.Core(design)


def kit_corners(kit_name):
    """The comparison's corners as the design records them, at its own supply."""
    path = built_files(kit_name)["design"]
    design = load_design(path, kit_name)
    found = {corner.name: corner for corner in core.design_corners(design, crossings=False)}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CompareError(f"{shown(path)} records no corner {', '.join(missing)}")
    return found


def held_supply(kit_name):
    """Refuses a design sized at another supply than the sign-off run, whose corners take theirs from the
    configuration and which compare reads as it stands."""
    path = built_files(kit_name)["design"]
    vdd = load_design(path, kit_name)["supply"]["vdd_v"]
    config = ROOT / "signoff" / f"lcosc_{kit_name}.toml"
    for corner in core.corners(load_kit(kit_name), core.read_limits(kit_name), crossings=False):
        if corner.name in CORNERS and not math.isclose(corner.vdd, vdd, rel_tol=1e-9):
            raise CompareError(f"{shown(path)} is sized at {vdd:g} V, but the sign-off run of {shown(config)} is "
                               f"at {corner.vdd:g} V ({corner.name}); compare can't give that run the design's "
                               f"supply, while compare --corners-only judges compare-sim's runs alone")


def predictions(model, corners, sensors):
    found = {}
    for name in CORNERS:
        point = model.dc(corners[name])
        values = model.small_signal(corners[name], point)
        for csens in sensors:
            prediction = model.predict(corners[name], spice_number(csens), point, values)
            prediction.update(gm_n_ms=values["gm_n"] * 1e3, gm_p_ms=values["gm_p"] * 1e3)
            found[(name, csens)] = prediction
    return found


def schematic_entries(runs, sensors, predicted):
    index = {(run["bench"], run["corner"], run["csens"]): run for run in runs}
    entries = []
    for figure in FIGURES:
        for corner in CORNERS:
            for csens in sensors:
                run = index[(figure.bench, corner, csens if figure.bench in SWEPT else None)]
                prediction = predicted[(corner, csens)]
                if figure.name == "t90":
                    value = started_t90(prediction, index[("startup", corner, csens)])
                else:
                    value = prediction[figure.schematic]
                simulated = run["figures"][figure.printed]
                entries.append({"figure": figure.name, "corner": corner, "csens": csens, "view": "schematic",
                                "predicted": value, "simulated": simulated, "error": error_of(value, simulated)})
    return entries


def signoff_folder(kit_name):
    return ROOT / "build" / "signoff" / f"lcosc_{kit_name}"


def read_printed(path):
    """The figures a run's post script printed, as name = value; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no printed figures {shown(path)} in the sign-off run")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(found.group(2)) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{shown(path)} line {number} is not a finite figure: {line!r}")
        figures[found.group(1)] = value
    return figures


def extracted_entries(limits, folder, sensors, predicted):
    """The sign-off run's extracted figures at the three corners, and the mean of its mismatch samples.

    The corner figures come from each run's printed figures, which hold more than the
    rows (f0, tau, the start level); each is held to the values file's row first.
    """
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    printed = {}
    for bench in SWEPT:
        for corner in CORNERS:
            for csens in sensors:
                printed[(bench, corner, csens)] = read_printed(folder / "spec" / bench / f"{corner}_csens_{csens}"
                                                               / "post.log")
    by_figure = {f"{figure.bench}.{figure.printed}": figure for figure in FIGURES}
    entries = []
    rows_read = 0
    for spec in limits["spec"]:
        figure = by_figure.get(spec.get("figure"))
        if figure is None or spec.get("stretch"):
            continue
        rows_read += 1
        rows = [row for row in values if row["row"] == spec["name"] and row["netlist"] == "layout"]
        if spec.get("samples"):
            sense = core.FIGURES[spec["figure"]][1]
            for csens in sensors:
                samples = [row["value"] for row in rows if row["corner"] == EXACT_CORNER and row["csens"] == csens
                           and row["sample"] is not None]
                if len(samples) != spec["samples"]:
                    raise CompareError(f"the values file holds {len(samples)} extracted samples of {spec['name']} "
                                       f"at csens={csens}, not the specification's {spec['samples']}")
                mean = statistics.fmean(samples)
                value = predicted[(EXACT_CORNER, csens)][figure.extracted]
                entries.append({"figure": f"{figure.name}_extracted", "corner": MC, "csens": csens,
                                "view": "mismatch", "predicted": value, "simulated": mean,
                                "error": error_of(value, mean),
                                "worst_sample": min(samples) if sense == "least" else max(samples)})
            continue
        for corner in CORNERS:
            for csens in sensors:
                found = [row["value"] for row in rows if row["corner"] == corner and row["csens"] == csens
                         and row["sample"] is None]
                run_value = printed[(figure.bench, corner, csens)].get(figure.printed)
                if len(found) != 1 or run_value is None or not math.isclose(found[0], run_value, rel_tol=1e-4):
                    raise CompareError(f"the sign-off's {spec['name']} at {corner} csens={csens} is {found} in the "
                                       f"values file and {run_value} in the run's printed figures")
    if not rows_read:
        raise CompareError("the specification has no row that the comparison reads")

    for figure in FIGURES:
        if figure.extracted is None:
            continue
        for corner in CORNERS:
            for csens in sensors:
                run = printed[(figure.bench, corner, csens)]
                if figure.printed not in run:
                    raise CompareError(f"the sign-off's {figure.bench} run at {corner} csens={csens} printed no "
                                       f"{figure.printed}")
                prediction = predicted[(corner, csens)]
                if figure.name == "t90":
                    value = started_t90(prediction, {"corner": corner, "figures": printed[("startup", corner, csens)]},
                                        extracted=True)
                else:
                    value = prediction[figure.extracted]
                entries.append({"figure": f"{figure.name}_extracted", "corner": corner, "csens": csens,
                                "view": "extracted", "predicted": value, "simulated": run[figure.printed],
                                "error": error_of(value, run[figure.printed])})
    return entries


def exact_check(runs, sensors):
    """ngspice's own gm, gds and Re Y_tank through the tool's margin, against the bench's ratio at tt."""
    index = {(run["bench"], run["corner"], run["csens"]): run["figures"] for run in runs}
    op = index[("opinfo", EXACT_CORNER, None)]
    results = []
    for csens in sensors:
        bench = index[("smallsignal", EXACT_CORNER, csens)]
        formula = core.margin(op["gm_n_ms"], op["gm_p_ms"], op["gds_n_ms"], op["gds_p_ms"], bench["gtank_ms"])
        results.append({"csens": csens, "formula": formula, "bench": bench["gneg_over_gtank"],
                        "error": error_of(formula, bench["gneg_over_gtank"])})
    return worst(results), results


def judge(entries):
    """Worst error of each figure and corner over the sensor ends, and the misses among them."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry["figure"], entry["corner"]), []).append(entry)
    judged = {f"{figure}/{corner}": worst(group) for (figure, corner), group in groups.items()}
    return judged, sorted(key for key, entry in judged.items() if is_miss(entry["error"]))


def known_keys(limits):
    """Every FIGURE/CORNER that a whole comparison judges, for telling a listed row from a slip."""
    keys = {f"{figure.name}/{corner}" for figure in FIGURES for corner in CORNERS}
    keys |= {f"{figure.name}_extracted/{corner}" for figure in FIGURES if figure.extracted for corner in CORNERS}
    sampled = {spec.get("figure") for spec in limits["spec"] if spec.get("samples") and not spec.get("stretch")}
    keys |= {f"{figure.name}_extracted/{MC}" for figure in FIGURES if f"{figure.bench}.{figure.printed}" in sampled}
    return keys


def differences(found, listed, scope):
    """Misses found but not listed, and listed ones in scope that no longer miss."""
    listed_here = [key for key in listed if key in scope]
    return sorted(set(found) - set(listed_here)), sorted(set(listed_here) - set(found))


def medians(entries):
    found = {}
    for entry in entries:
        found.setdefault(entry["figure"], []).append(entry["error"])
    return {figure: statistics.median(errors) for figure, errors in found.items()}


# ------------------------------------------------------------------ report ----

def run(kit_name, corners_only=False, signoff=None, figures=None, pending=None):
    load_kit(kit_name)
    runs, sensors = read_figures(kit_name, figures)
    if not corners_only:
        held_supply(kit_name)
    model = model_for(kit_name)
    corners = kit_corners(kit_name)
    predicted = predictions(model, corners, sensors)
    entries = schematic_entries(runs, sensors, predicted)
    if not corners_only:
        entries += extracted_entries(core.read_limits(kit_name), signoff or signoff_folder(kit_name), sensors,
                                     predicted)
    judged, found = judge(entries)
    listed = pending_misses(kit_name, pending)
    unlisted, unmissed = differences(found, listed, set(judged))
    # a row that names nothing the comparison judges is a slip, and fails like a stale one
    unknown = sorted(set(listed) - known_keys(core.read_limits(kit_name)))
    exact, exact_all = exact_check(runs, sensors)
    return {"kit": kit_name, "corners_only": corners_only, "sensors": sensors, "entries": entries,
            "judged": judged, "found": found, "listed": listed, "unlisted": unlisted, "unmissed": unmissed,
            "unknown": unknown, "out_of_scope": sorted(set(listed) - set(judged) - set(unknown)),
            "exact": exact, "exact_all": exact_all, "medians": medians(entries), "predicted": predicted,
            "model": model,
            "passed": not unlisted and not unmissed and not unknown and abs(exact["error"]) <= EXACT_BOUND}


def figure_label(name):
    base = name.removesuffix("_extracted")
    figure = BY_NAME[base]
    unit = f" {figure.unit}" if figure.unit else ""
    return f"{name}{unit}".strip()


def table_lines(result):
    """One row per figure, corner and sensor value; extracted columns beside the schematic ones."""
    entries = {(entry["view"], entry["figure"], entry["corner"], entry["csens"]): entry
               for entry in result["entries"]}
    header = (f"{'figure':<11}{'corner':<9}{'Cs':<8}{'predicted':>10}{'ngspice':>10}{'error':>8}"
              f"{'pred ext':>10}{'sign-off':>10}{'error':>8}{'lost sim':>10}{'lost pred':>10}")
    lines = [header]
    for figure in FIGURES:
        for corner in CORNERS:
            for csens in result["sensors"]:
                schematic = entries[("schematic", figure.name, corner, csens)]
                text = (f"{figure.name:<11}{corner:<9}{csens:<8}{schematic['predicted']:10.4g}"
                        f"{schematic['simulated']:10.4g}{100 * schematic['error']:+7.1f}%")
                extracted = entries.get(("extracted", f"{figure.name}_extracted", corner, csens))
                if extracted:
                    lost_sim = extracted["simulated"] / schematic["simulated"] - 1
                    lost_pred = extracted["predicted"] / schematic["predicted"] - 1
                    text += (f"{extracted['predicted']:10.4g}{extracted['simulated']:10.4g}"
                             f"{100 * extracted['error']:+7.1f}%{100 * lost_sim:+9.1f}%{100 * lost_pred:+9.1f}%")
                lines.append(text)
    return lines


def mismatch_lines(result):
    rows = [entry for entry in result["entries"] if entry["view"] == "mismatch"]
    if not rows:
        return []
    lines = [f"{'figure':<20}{'Cs':<8}{'predicted':>10}{'mean':>10}{'error':>8}{'worst':>10}{'error':>8}"]
    for entry in rows:
        worst_error = entry["predicted"] / entry["worst_sample"] - 1
        lines.append(f"{entry['figure']:<20}{entry['csens']:<8}{entry['predicted']:10.4g}{entry['simulated']:10.4g}"
                     f"{100 * entry['error']:+7.1f}%{entry['worst_sample']:10.4g}{100 * worst_error:+7.1f}%")
    return lines


def exact_lines(exact, results):
    lines = ["Exact check at tt: ngspice's own gm, gds and Re Y_tank through the tool's margin"]
    for entry in results:
        lines.append(f"  csens={entry['csens']}: {entry['formula']:.4f} against the bench's {entry['bench']:.4f}, "
                     f"{100 * entry['error']:+.2f}% (a factor of {entry['formula'] / entry['bench']:.3f})")
    if abs(exact["error"]) <= EXACT_BOUND:
        lines.append(f"  exact check passed: worst {100 * exact['error']:+.2f}% within {100 * EXACT_BOUND:g}%")
    else:
        lines.append(f"  exact check failed: {100 * exact['error']:+.2f}% at csens={exact['csens']}, a factor of "
                     f"{exact['formula'] / exact['bench']:.3f}, beyond {100 * EXACT_BOUND:g}%")
    return lines


def report_lines(result):
    kit = result["kit"]
    lines = [f"Predictions of howlsize against ngspice on {kit}, corners {', '.join(CORNERS)}, "
             f"Cs {' and '.join(result['sensors'])}",
             "error = predicted / ngspice - 1; the schematic t90 is the equations' own from each run's start level;",
             "'lost' is the change from the schematic to the extracted figure, in the runs and in the equations",
             ""]
    lines += table_lines(result)
    mismatch = mismatch_lines(result)
    if mismatch:
        lines += ["", "Mismatch samples of the sign-off run at tt, extracted, against the nominal prediction"]
        lines += mismatch
    lines += [""] + exact_lines(result["exact"], result["exact_all"])

    lines += ["", "Median error of each figure over the corners and sensor values"]
    lines += [f"  {figure:<20}{100 * value:+7.1f}%" for figure, value in result["medians"].items()]

    lines += ["", f"Misses (more than {100 * MISS_BOUND:g}% off, worst sensor value)"]
    for key in result["found"]:
        entry = result["judged"][key]
        mark = "listed" if key in result["listed"] else "NOT LISTED"
        lines.append(f"  howlsize:predict:{kit}/{key:<24}{100 * entry['error']:+7.1f}%  {mark}")
    if not result["found"]:
        lines.append("  none")
    for key in result["unmissed"]:
        entry = result["judged"][key]
        lines.append(f"  howlsize:predict:{kit}/{key:<24}{100 * entry['error']:+7.1f}%  listed but within "
                     f"{100 * MISS_BOUND:g}%")
    for key in result["out_of_scope"]:
        lines.append(f"  howlsize:predict:{kit}/{key:<24}{'':>8}  listed; not judged here (corners only)")
    for key in result["unknown"]:
        lines.append(f"  howlsize:predict:{kit}/{key:<24}{'':>8}  listed, but no such figure and corner")
    if result["corners_only"] and not result["out_of_scope"]:
        lines.append("  the extracted and mismatch figures are not judged here (corners only)")
    lines += ["", "COMPARE PASS" if result["passed"] else "COMPARE FAIL"]
    return lines


def note_lines(result, command):
    """The comparison as Markdown tables for the datasheet: each figure and corner at its worse sensor value."""
    kit = result["kit"]
    entries = {(entry["view"], entry["figure"], entry["corner"], entry["csens"]): entry
               for entry in result["entries"]}
    lines = [f"Written by `{command}`; each row is the worse of the two sensor values.", "",
             "| figure | corner | Cs | predicted | ngspice | error | extracted predicted | sign-off | error "
             "| lost in the runs | lost predicted |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for figure in FIGURES:
        for corner in CORNERS:
            entry = result["judged"][f"{figure.name}/{corner}"]
            unit = f" {figure.unit}" if figure.unit else ""
            text = (f"| {figure.name}{unit} | {corner} | {entry['csens']} | {entry['predicted']:.4g} | "
                    f"{entry['simulated']:.4g} | {100 * entry['error']:+.1f}% |")
            extracted = result["judged"].get(f"{figure.name}_extracted/{corner}")
            if extracted:
                schematic = entries[("schematic", figure.name, corner, extracted["csens"])]
                lost_sim = extracted["simulated"] / schematic["simulated"] - 1
                lost_pred = extracted["predicted"] / schematic["predicted"] - 1
                text += (f" {extracted['predicted']:.4g} | {extracted['simulated']:.4g} | "
                         f"{100 * extracted['error']:+.1f}% | {100 * lost_sim:+.1f}% | {100 * lost_pred:+.1f}% |")
            else:
                text += " | | | | |"
            lines.append(text)
    mismatch = [entry for entry in result["entries"] if entry["view"] == "mismatch"]
    if mismatch:
        lines += ["", "| figure | Cs | predicted | mean of the samples | error | worst sample |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {entry['figure']} | {entry['csens']} | {entry['predicted']:.4g} | {entry['simulated']:.4g} | "
                  f"{100 * entry['error']:+.1f}% | {entry['worst_sample']:.4g} |" for entry in mismatch]
    lines += ["", "| figure | median error |", "|---|---|"]
    lines += [f"| {figure} | {100 * value:+.1f}% |" for figure, value in result["medians"].items()]
    lines += ["", "| miss | error |", "|---|---|"]
    lines += [f"| howlsize:predict:{kit}/{key} | {100 * result['judged'][key]['error']:+.1f}% |"
              for key in result["found"]]
    exact = result["exact"]
    lines += ["", f"Exact check at tt: {exact['formula']:.4f} from ngspice's own gm, gds and Re Y_tank against the "
                  f"bench's {exact['bench']:.4f} at csens={exact['csens']}, {100 * exact['error']:+.2f}%."]
    return lines


def failures(result):
    found = [f"howlsize:predict:{result['kit']}/{key} misses but is not in signoff/pending"
             for key in result["unlisted"]]
    found += [f"howlsize:predict:{result['kit']}/{key} is in signoff/pending but no longer misses"
              for key in result["unmissed"]]
    found += [f"howlsize:predict:{result['kit']}/{key} in signoff/pending names no figure and corner of the "
              f"comparison" for key in result["unknown"]]
    if abs(result["exact"]["error"]) > EXACT_BOUND:
        found.append("the exact check at tt failed")
    return found
