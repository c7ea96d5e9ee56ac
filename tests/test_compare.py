# ------------------------------------------------------------------------------
# test_compare.py : predictions held against typed ngspice figures
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from howlsize import cli, compare
from howlsize.compare import CORNERS, CompareError
from howlsize.kits import KitError

ROOT  = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "tank_loss_factor.patch"
KIT   = "sky130"

SENSORS = ["5.838p", "6.206p"]

# 12 + 8 - 0.7 - 1.1 = 18.2 mS over 2 x 2.275 mS is a margin of exactly 4
OPINFO      = {"gm_n_ms": 12.0, "gm_p_ms": 8.0, "gds_n_ms": 0.7, "gds_p_ms": 1.1}
SMALLSIGNAL = {"gneg_ms": 9.1, "gtank_ms": 2.275, "gneg_over_gtank": 4.0, "f0_ghz": 4.4}
STEADY      = {"vdiff_pk_v": 1.25, "idd_ma": 2.2}
STARTUP     = {"tau_ns": 0.45, "v0_mv": 0.05}
PRINTED     = {**OPINFO, **SMALLSIGNAL, **STEADY, **STARTUP}

# one miss of each view: schematic, extracted and mismatch
MISSES = {"tau/tt": -0.30, "t90_extracted/ss_hot": -0.45, "margin_extracted/mc": 0.25}


# ------------------------------------------------------------------ builders ---

def typed_run(bench, corner, csens, figures):
    return {"bench": bench, "corner": corner, "csens": csens, "figures": dict(figures)}


def typed_predictions(errors):
    """Each prediction is the printed figure times one plus its typed error, at every corner and sensor value."""
    found = {}
    for corner in CORNERS:
        prediction = {}
        for figure in compare.FIGURES:
            if figure.name == "t90":
                continue
            value = PRINTED[figure.printed]
            prediction[figure.schematic] = value * (1 + errors.get(f"{figure.name}/{corner}", 0.0))
            if figure.extracted and figure.extracted != figure.schematic:
                prediction[figure.extracted] = value * (1 + errors.get(f"{figure.name}_extracted/{corner}", 0.0))
        for csens in SENSORS:
            found[(corner, csens)] = dict(prediction)
    return found


def startup_figures(prediction, corner, error, extracted=False):
    # t90 is printed so that the equations' own t90 from v0 is off by the typed error
    figures = dict(STARTUP)
    t90 = compare.started_t90(prediction, {"corner": corner, "figures": figures}, extracted=extracted)
    figures["t90_ns"] = t90 / (1 + error)
    return figures


def schematic_runs(predicted, errors):
    runs = []
    for corner in CORNERS:
        for csens in SENSORS:
            startup = startup_figures(predicted[(corner, csens)], corner, errors.get(f"t90/{corner}", 0.0))
            runs += [typed_run("smallsignal", corner, csens, SMALLSIGNAL), typed_run("steady", corner, csens, STEADY),
                     typed_run("startup", corner, csens, startup)]
        runs.append(typed_run("opinfo", corner, None, OPINFO))
    return runs


def write_figures(path, runs, kit=KIT):
    total, hashes = compare.digest(compare.built_files(kit))
    record = {"format": compare.FORMAT, "kit": kit, "command": "typed", "netlist_sha256": total,
              "file_sha256": hashes, "runs": runs}
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def write_signoff(folder, predicted, errors, limits, samples=None):
    """A sign-off run folder: each run's post.log and the values file, corner rows and mismatch samples."""
    printed = {}
    for corner in CORNERS:
        for csens in SENSORS:
            startup = startup_figures(predicted[(corner, csens)], corner, errors.get(f"t90_extracted/{corner}", 0.0),
                                      extracted=True)
            for bench, figures in (("smallsignal", SMALLSIGNAL), ("steady", STEADY), ("startup", startup)):
                path = folder / "spec" / bench / f"{corner}_csens_{csens}" / "post.log"
                path.parent.mkdir(parents=True)
                path.write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
                printed[(bench, corner, csens)] = figures

    rows = ["row,where,value,unit,netlist"]
    for spec in limits["spec"]:
        bench, name = spec["figure"].split(".")
        if spec.get("stretch") or bench not in compare.SWEPT:
            continue
        for csens in SENSORS:
            if spec.get("samples"):
                figure = next(figure for figure in compare.FIGURES if (figure.bench, figure.printed) == (bench, name))
                error = errors.get(f"{figure.name}_extracted/{compare.MC}", 0.0)
                mean = predicted[(compare.EXACT_CORNER, csens)][figure.extracted] / (1 + error)
                spread = [0.001 * (k + 1) * sign for k in range(spec["samples"] // 2) for sign in (1, -1)]
                values = (samples or {}).get(spec["name"]) or [mean * (1 + step) for step in spread]
                rows += [f"{spec['name']},tt csens={csens} sample {k},{value!r},,layout"
                         for k, value in enumerate(values, 1)]
                continue
            for corner in CORNERS:
                rows.append(f"{spec['name']},{corner} csens={csens},{printed[(bench, corner, csens)][name]!r},,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def write_pending(path, listed, kit=KIT):
    lines = ["howlsize:predict:*                a prediction more than 20% off ngspice"]
    lines += [f"howlsize:predict:{kit}/{key:<24} typed miss" for key in sorted(listed)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------ fixtures ---

@pytest.fixture
def built(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    files = {"design": folder / "lcosc_sky130.toml", "cell": folder / "lcosc_core.spice"}
    files.update({bench: folder / f"{bench}.sp" for bench in compare.BENCHES})
    folder.mkdir()
    for name, path in files.items():
        path.write_text(f"* typed {name}\n")
    monkeypatch.setattr(compare, "built_files", lambda kit_name: dict(files))
    return files


@pytest.fixture
def case(tmp_path, monkeypatch, built):
    """Writes a typed comparison and returns the arguments of compare.run that read it."""
    def make(errors=(), listed=(), other_kit=()):
        errors = dict(errors)
        predicted = typed_predictions(errors)
        monkeypatch.setattr(compare, "model_for", lambda kit_name, design=None: None)
        monkeypatch.setattr(compare, "kit_corners", lambda kit_name: {})
        monkeypatch.setattr(compare, "held_supply", lambda kit_name: None)
        monkeypatch.setattr(compare, "predictions", lambda model, corners, sensors: predicted)
        pending = write_pending(tmp_path / "pending", listed)
        with pending.open("a") as handle:
            handle.writelines(f"howlsize:predict:sg13g2/{key}  typed miss of another kit\n" for key in other_kit)
        return {"figures": write_figures(tmp_path / "figures.json", schematic_runs(predicted, errors)),
                "signoff": write_signoff(tmp_path / "signoff", predicted, errors, compare.core.read_limits(KIT)),
                "pending": pending}
    return make


@pytest.fixture
def runs():
    return schematic_runs(typed_predictions({}), {})


# ------------------------------------------------------------------- judging ---

@pytest.mark.parametrize("error, missed", [(0.199, False), (-0.199, False), (0.201, True), (-0.201, True)])
def test_miss_bound(error, missed):
    assert compare.is_miss(error) is missed


def test_worst_in_both_orders():
    low, high = {"error": -0.30}, {"error": 0.25}
    assert compare.worst([low, high]) is low
    assert compare.worst([high, low]) is low


def test_worst_of_equal_magnitudes_keeps_the_first():
    first, second = {"error": -0.2}, {"error": 0.2}
    assert compare.worst([first, second]) is first
    assert compare.worst([second, first]) is second


def test_worst_of_nothing_fails():
    with pytest.raises(CompareError, match="no entries"):
        compare.worst([])


def test_judge_takes_the_worst_sensor_value():
    entries = [{"figure": "tau", "corner": "tt", "csens": SENSORS[0], "error": -0.15},
               {"figure": "tau", "corner": "tt", "csens": SENSORS[1], "error": -0.25}]
    judged, found = compare.judge(entries)
    assert judged["tau/tt"]["csens"] == SENSORS[1]
    assert found == ["tau/tt"]


# ----------------------------------------------------------------- miss list ---

def test_listing_exactly_the_misses_passes(case):
    result = compare.run(KIT, **case(errors=MISSES, listed=MISSES))
    assert result["found"] == sorted(MISSES)
    assert result["judged"]["margin_extracted/mc"]["error"] == pytest.approx(0.25)
    assert result["passed"]
    assert compare.failures(result) == []


def test_listed_miss_that_no_longer_misses_fails(case):
    result = compare.run(KIT, **case(listed=["tau/tt"]))
    assert result["found"] == []
    assert result["unmissed"] == ["tau/tt"]
    assert not result["passed"]
    assert compare.failures(result) == [f"howlsize:predict:{KIT}/tau/tt is in signoff/pending but no longer misses"]


def test_unlisted_miss_fails(case):
    result = compare.run(KIT, **case(errors={"amplitude/ff_cold": -0.27}))
    assert result["unlisted"] == ["amplitude/ff_cold"]
    assert not result["passed"]
    assert compare.failures(result) == [f"howlsize:predict:{KIT}/amplitude/ff_cold misses but is not in "
                                        f"signoff/pending"]


def test_corners_only_leaves_extracted_and_mismatch_rows_out(case, tmp_path):
    arguments = case(errors={"tau/tt": -0.30}, listed=MISSES)
    arguments["signoff"] = tmp_path / "absent"
    result = compare.run(KIT, corners_only=True, **arguments)
    assert result["found"] == ["tau/tt"]
    assert result["out_of_scope"] == ["margin_extracted/mc", "t90_extracted/ss_hot"]
    assert result["passed"]
    assert "listed; not judged here (corners only)" in "\n".join(compare.report_lines(result))


@pytest.mark.parametrize("corners_only", (False, True), ids=("whole", "corners only"))
def test_listed_row_of_no_figure_and_corner_fails(case, tmp_path, corners_only):
    arguments = case(errors=MISSES, listed=[*MISSES, "tau/typical", "tau_extracted/mc"])
    if corners_only:
        arguments["signoff"] = tmp_path / "absent"
    result = compare.run(KIT, corners_only=corners_only, **arguments)
    assert result["unknown"] == ["tau/typical", "tau_extracted/mc"]
    assert not result["passed"]
    assert any("tau/typical in signoff/pending names no figure" in line for line in compare.failures(result))


def test_rows_of_another_kit_are_ignored(case):
    result = compare.run(KIT, **case(errors=MISSES, listed=MISSES, other_kit=["amplitude/tt", "tau/ff_cold"]))
    assert result["listed"] == sorted(MISSES)
    assert result["passed"]


def test_differences_in_both_directions():
    unlisted, unmissed = compare.differences(["f0/tt", "tau/tt"], ["tau/tt", "idd/tt", "tau_extracted/tt"],
                                             {"f0/tt", "tau/tt", "idd/tt"})
    assert unlisted == ["f0/tt"]
    assert unmissed == ["idd/tt"]


# -------------------------------------------------------------------- inputs ---

def test_missing_figures_file_names_compare_sim(tmp_path):
    with pytest.raises(CompareError, match=f"run make compare-sim KIT={KIT}"):
        compare.read_figures(KIT, tmp_path / "figures.json")


@pytest.mark.parametrize("text", ["not json {", json.dumps({"kit": KIT, "netlist_sha256": "0" * 64}), "[]"],
                         ids=["not JSON", "no runs", "a list"])
def test_garbled_figures_file_fails(tmp_path, built, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    with pytest.raises(CompareError, match="not a compare-sim figures file"):
        compare.read_figures(KIT, path)


def test_figure_that_is_no_number_fails(tmp_path, built, runs):
    runs[0]["figures"]["gneg_ms"] = "9.1 mS"
    path = write_figures(tmp_path / "figures.json", runs)
    with pytest.raises(CompareError):
        compare.read_figures(KIT, path)


def test_figures_of_another_build_fail_naming_the_file(tmp_path, built, runs):
    path = write_figures(tmp_path / "figures.json", runs)
    data = bytearray(built["steady"].read_bytes())
    data[0] ^= 0x01
    built["steady"].write_bytes(bytes(data))
    with pytest.raises(CompareError, match=r"another build .*changed: steady\)"):
        compare.read_figures(KIT, path)


def test_figures_of_another_kit_fail(tmp_path, built, runs):
    path = write_figures(tmp_path / "figures.json", runs, kit="sg13g2")
    with pytest.raises(CompareError, match=f"figures of sg13g2, not {KIT}"):
        compare.read_figures(KIT, path)


def test_typed_figures_file_reads_back(tmp_path, built, runs):
    found, sensors = compare.read_figures(KIT, write_figures(tmp_path / "figures.json", runs))
    assert sensors == SENSORS
    assert len(found) == len(runs)


SIM_OUTPUT = """\
smallsignal tt csens=5.838p: vtail_v=0.21295, f0_ghz=4.3662, gneg_ms=9.0692, gtank_ms=2.0689, gneg_over_gtank=4.3835
opinfo tt: gm_n_ms=11.98, gds_n_ms=0.7197, gm_p_ms=8.1327, gds_p_ms=1.0367

row start_margin, met on the schematic: 4.07698 x (at least 2) at ss_hot csens=5.838p; 6 values from 4.077 to 5.4886
Not a sign-off. Schematic of lcosc_core; runs in build/compare/sky130/runs/spec
"""


def test_parse_runs_skips_the_row_summaries():
    found = compare.parse_runs(SIM_OUTPUT)
    assert [(run["bench"], run["corner"], run["csens"]) for run in found] == [("smallsignal", "tt", "5.838p"),
                                                                            ("opinfo", "tt", None)]
    assert found[0]["figures"]["gneg_over_gtank"] == 4.3835
    assert found[1]["figures"]["gds_p_ms"] == 1.0367


@pytest.mark.parametrize("line", ["ngspice stopped: timestep too small",
                                  "steady tt csens=5.838p: vdiff_pk_v=nan, idd_ma=2.1758",
                                  "steady tt csens=5.838p: vdiff_pk_v=inf, idd_ma=2.1758",
                                  "steady tt csens=5.838p: vdiff_pk_v, idd_ma=2.1758"],
                         ids=["not a run", "nan", "inf", "no value"])
def test_parse_runs_refuses(line):
    with pytest.raises(CompareError, match="line 2"):
        compare.parse_runs(SIM_OUTPUT.splitlines()[0] + "\n" + line + "\n")


def test_check_runs_of_the_typed_set(runs):
    assert compare.check_runs(runs) == SENSORS


def test_check_runs_refuses_a_missing_corner(runs):
    with pytest.raises(CompareError, match="no smallsignal run at ff_cold"):
        compare.check_runs([run for run in runs if run["corner"] != "ff_cold"])


def test_check_runs_refuses_a_missing_sensor_value(runs):
    kept = [run for run in runs if (run["bench"], run["corner"], run["csens"]) != ("steady", "ss_hot", SENSORS[1])]
    with pytest.raises(CompareError, match=f"no steady run at ss_hot csens={SENSORS[1]}"):
        compare.check_runs(kept)


def test_check_runs_refuses_one_sensor_value_alone(runs):
    with pytest.raises(CompareError, match="1 sensor values"):
        compare.check_runs([run for run in runs if run["csens"] != SENSORS[1]])


def test_check_runs_refuses_a_run_printed_twice(runs):
    with pytest.raises(CompareError, match="printed twice"):
        compare.check_runs(runs + [runs[4]])


def test_check_runs_refuses_a_missing_figure(runs):
    del runs[0]["figures"]["gtank_ms"]
    with pytest.raises(CompareError, match="printed no gtank_ms"):
        compare.check_runs(runs)


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(CompareError, match="no sign-off values file"):
        compare.read_values(tmp_path / "values.csv")


VALUES_HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, message",
                         [("row,where,value\nstart_margin,tt csens=5.838p,3.04859\n", "no row, where"),
                          (VALUES_HEADER + "start_margin,tt csens=5.838p,3.0 x,x,layout\n",
                           "line 2: value '3.0 x' is not a number")],
                         ids=["columns", "value"])
def test_read_values_refuses(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.read_values(path)


def test_read_values_reads_corner_and_sample_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "start_margin,ss_hot csens=5.838p,2.8958,x,layout\n"
                    "start_margin_mc,tt csens=6.206p sample 12,3.04559,x,layout\n")
    first, second = compare.read_values(path)
    assert (first["corner"], first["csens"], first["sample"], first["value"]) == ("ss_hot", "5.838p", None, 2.8958)
    assert (second["corner"], second["csens"], second["sample"], second["value"]) == ("tt", "6.206p", 12, 3.04559)


def test_read_printed_refuses_a_missing_file(tmp_path):
    with pytest.raises(CompareError, match="no printed figures"):
        compare.read_printed(tmp_path / "post.log")


@pytest.mark.parametrize("line", ["t90_ns = 6.79 ns", "t90_ns 6.79", "t90_ns = nan"])
def test_read_printed_refuses_a_garbled_line(tmp_path, line):
    path = tmp_path / "post.log"
    path.write_text(f"tau_ns = 0.5674\n{line}\n")
    with pytest.raises(CompareError, match="line 2 is not a finite figure"):
        compare.read_printed(path)


# --------------------------------------------------------------- hand checks ---

def test_error_is_predicted_over_ngspice():
    assert compare.error_of(1.2, 1.0) == pytest.approx(1.2 / 1.0 - 1)
    assert compare.error_of(1.2, 1.0) == pytest.approx(+0.2)
    assert compare.error_of(0.8, 1.0) == pytest.approx(-0.2)
    assert compare.error_of(1.0, 1.25) == pytest.approx(-0.2)


@pytest.mark.parametrize("simulated", [0.0, math.nan, math.inf])
def test_error_without_a_figure_fails(simulated):
    with pytest.raises(CompareError, match="can't form an error"):
        compare.error_of(1.0, simulated)


def test_started_t90_by_hand():
    # 0.9 x 1.0 V over 50 uV is 18000, and 0.5 ns x ln 18000 = 4.899 ns
    run = {"corner": "tt", "figures": {"v0_mv": 0.05}}
    expected = 0.5 * math.log(0.9 * 1.0 / 0.05e-3)
    assert compare.started_t90({"tau_ns": 0.5, "amplitude_v": 1.0}, run) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(4.8991, abs=1e-4)
    extracted = {"tau_ns": 9.0, "amplitude_v": 9.0, "tau_extracted_ns": 0.5, "amplitude_extracted_v": 1.0}
    assert compare.started_t90(extracted, run, extracted=True) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("figures", [{}, {"v0_mv": 0.0}], ids=["no v0", "zero"])
def test_started_t90_needs_a_start_level(figures):
    with pytest.raises(CompareError, match="start level"):
        compare.started_t90({"tau_ns": 0.5, "amplitude_v": 1.0}, {"corner": "tt", "figures": figures})


def exact_runs(second_ratio):
    return [typed_run("opinfo", "tt", None, OPINFO),
            typed_run("smallsignal", "tt", SENSORS[0], SMALLSIGNAL),
            typed_run("smallsignal", "tt", SENSORS[1], {**SMALLSIGNAL, "gneg_over_gtank": second_ratio})]


def test_exact_check_by_hand():
    # (12 + 8 - 0.7 - 1.1) / (2 x 2.275) = 4.0 against the bench's 4.0 and 3.9
    formula = (12.0 + 8.0 - 0.7 - 1.1) / (2 * 2.275)
    exact, results = compare.exact_check(exact_runs(3.9), SENSORS)
    assert [entry["formula"] for entry in results] == pytest.approx([formula, formula])
    assert [entry["error"] for entry in results] == pytest.approx([formula / 4.0 - 1, formula / 3.9 - 1])
    assert exact["csens"] == SENSORS[1]
    assert exact["error"] == pytest.approx(4.0 / 3.9 - 1)
    assert "exact check passed" in compare.exact_lines(exact, results)[-1]


def test_mismatch_entry_by_hand(tmp_path):
    # the margin's worst sample is its least, the current's its greatest
    limits = {"spec": [{"name": "start_margin_mc", "figure": "smallsignal.gneg_over_gtank", "samples": 4},
                       {"name": "core_current_mc", "figure": "steady.idd_ma", "samples": 4}]}
    samples = {"start_margin_mc": [3.0, 2.9, 3.2, 3.1], "core_current_mc": [2.1, 2.3, 2.2, 2.4]}
    predicted = typed_predictions({})
    folder = write_signoff(tmp_path / "signoff", predicted, {}, limits, samples)
    entries = compare.extracted_entries(limits, folder, SENSORS, predicted)
    mismatch = {(entry["figure"], entry["csens"]): entry for entry in entries if entry["view"] == "mismatch"}
    assert len(mismatch) == 4
    margin = mismatch[("margin_extracted", SENSORS[0])]
    assert margin["simulated"] == pytest.approx((3.0 + 2.9 + 3.2 + 3.1) / 4)
    assert margin["worst_sample"] == 2.9
    assert margin["error"] == pytest.approx(4.0 / 3.05 - 1)
    current = mismatch[("idd_extracted", SENSORS[1])]
    assert current["simulated"] == pytest.approx((2.1 + 2.3 + 2.2 + 2.4) / 4)
    assert current["worst_sample"] == 2.4
    assert current["error"] == pytest.approx(2.2 / 2.25 - 1)


def test_mismatch_sample_count_is_held_to_the_specification(tmp_path):
    limits = {"spec": [{"name": "start_margin_mc", "figure": "smallsignal.gneg_over_gtank", "samples": 4}]}
    predicted = typed_predictions({})
    folder = write_signoff(tmp_path / "signoff", predicted, {}, limits, {"start_margin_mc": [3.0, 2.9, 3.2]})
    with pytest.raises(CompareError, match="3 extracted samples of start_margin_mc"):
        compare.extracted_entries(limits, folder, SENSORS, predicted)


def test_medians_by_hand():
    entries = [{"figure": "tau", "error": -0.30}, {"figure": "tau", "error": -0.10}, {"figure": "tau", "error": -0.20},
               {"figure": "f0", "error": 0.01}, {"figure": "f0", "error": 0.03}]
    found = compare.medians(entries)
    assert found["tau"] == pytest.approx(-0.20)
    assert found["f0"] == pytest.approx((0.01 + 0.03) / 2)


# --------------------------------------------------------------------- fault ---

EXACT_SCRIPT = """\
import json, sys
import howlsize
from howlsize import compare
runs = json.loads(sys.argv[1])
exact, results = compare.exact_check(runs, sorted({run["csens"] for run in runs} - {None}))
print(howlsize.__file__)
print("\\n".join(compare.exact_lines(exact, results)))
"""


def exact_in(source):
    environment = dict(os.environ, PYTHONPATH=str(source), PYTHONDONTWRITEBYTECODE="1")
    process = subprocess.run([sys.executable, "-c", EXACT_SCRIPT, json.dumps(exact_runs(3.9))], env=environment,
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    where, *lines = process.stdout.splitlines()
    assert Path(where).is_relative_to(source)
    return lines


def test_tank_loss_fault_fails_the_exact_check(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the fault can't be applied")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"the fault does not apply: {applied.stdout}{applied.stderr}"

    lines = exact_in(copy / "src")
    verdict = lines[-1]
    assert "exact check failed" in verdict
    factor = float(re.search(r"a factor of ([0-9.]+)", verdict).group(1))
    assert 1.9 < factor < 2.1


def test_unpatched_source_passes_the_exact_check():
    assert "exact check passed" in exact_in(ROOT / "src")[-1]


# --------------------------------------------------------------------- nokit ---

def test_run_on_nokit_fails(tmp_path, built, runs):
    # refused before any file is read, with and without a figures file of that name
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        compare.run("nokit", figures=tmp_path / "figures.json", pending=write_pending(tmp_path / "pending", []))
    path = write_figures(tmp_path / "figures.json", runs, kit="nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        compare.run("nokit", figures=path, pending=write_pending(tmp_path / "pending", []))


def test_command_on_nokit_fails(capsys):
    assert cli.main(["compare", "--kit", "nokit"]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# -------------------------------------------------------------------- report ---

def test_loss_columns_against_a_hand_calculation(case):
    # the extracted margin is predicted 10% above the schematic one, 4.4 against 4.0,
    # while both runs print 4.0, so the runs lose nothing and the equations gain 10%
    result = compare.run(KIT, **case(errors={"margin_extracted/tt": 0.10}))
    line = next(line for line in compare.table_lines(result) if line.startswith("margin") and " tt " in line)
    columns = line.split()
    assert columns[3:6] == ["4", "4", "+0.0%"]
    assert columns[6:9] == ["4.4", "4", "+10.0%"]
    assert columns[9:] == ["+0.0%", "+10.0%"]


@pytest.mark.parametrize("command", ("compare", "compare-sim"))
def test_another_design_file_is_refused(command, capsys):
    assert cli.main([command, "--kit", KIT, "--design", "tests/cases/hand_sized_sky130.toml"]) == 2
    assert "not --design" in capsys.readouterr().err
