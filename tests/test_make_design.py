# ------------------------------------------------------------------------------
# test_make_design.py : DESIGN= in make, and the demo's labels and verdict
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from howlsize import ROOT, cli
from howlsize.report import verdict

OTHER = "/elsewhere/mine.toml"


def make(*arguments):
    return subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def tool_lines(text, command):
    return [line for line in text.splitlines() if f"howlsize.cli {command} " in line]


# ----------------------------------------------------------------- DESIGN -----

@pytest.mark.parametrize("target, command", [
    ("netlist", "netlist"), ("layout", "layout"), ("predict", "predict"), ("tank", "tank"),
    ("demo", "netlist"), ("demo", "layout"), ("demo", "report"), ("demo", "predict"),
])
def test_a_target_hands_the_design_on(target, command):
    run = make(target, "KIT=sky130", f"DESIGN={OTHER}")
    assert run.returncode == 0, run.stderr
    lines = tool_lines(run.stdout, command)
    assert lines and all(f"--design {OTHER}" in line for line in lines)


@pytest.mark.parametrize("target, command", [("netlist", "netlist"), ("layout", "layout"), ("demo", "report"),
                                             ("demo", "predict")])
def test_without_design_the_committed_one_is_used(target, command):
    run = make(target, "KIT=sg13g2")
    assert run.returncode == 0, run.stderr
    lines = tool_lines(run.stdout, command)
    assert lines and all("--design designs/lcosc_sg13g2.toml" in line for line in lines)


@pytest.mark.parametrize("target", ["signoff", "compare-sim", "compare", "compare-corners", "design", "test"])
def test_a_target_of_the_committed_design_refuses_another(target):
    run = make(target, "KIT=sky130", f"DESIGN={OTHER}")
    assert run.returncode != 0
    assert f"make {target} reads designs/lcosc_sky130.toml alone, not DESIGN={OTHER}" in run.stderr
    assert run.stdout == ""


def test_the_committed_design_named_on_the_line_is_taken():
    run = make("signoff", "KIT=sky130", "DESIGN=./designs/lcosc_sky130.toml")
    assert run.returncode == 0, run.stderr


def test_the_layout_target_runs_the_layout_command():
    lines = make("layout", "KIT=sg13g2").stdout.splitlines()
    assert not any("klayout" in line for line in lines)
    assert tool_lines("\n".join(lines), "layout") == [
        f"PYTHONPATH={ROOT}/src .venv/bin/python -m howlsize.cli layout --kit sg13g2 "
        f"--design designs/lcosc_sg13g2.toml --out build/sg13g2/gds/lcosc_core.gds "
        f"--lef build/sg13g2/lef/lcosc_core.lef"]


# ------------------------------------------------------------------- demo -----

def entry(name, missed):
    return {"spec": {"name": name}, "missed": missed}


def test_verdict_of_rows_all_met():
    assert verdict([entry("start_margin", False), entry("core_current", False)]) == \
        "verdict: the prediction meets every binding row (2 rows)"


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_names_the_missed_rows_in_table_order(order):
    rows = [entry("start_margin", True), entry("core_current", False), entry("tank_amplitude", True)][::order]
    missed = ["start_margin", "tank_amplitude"][::order]
    assert verdict(rows) == f"verdict: the prediction misses 2 of 3 binding rows: {', '.join(missed)}"


def test_the_demo_ends_with_predict():
    lines = [line for line in make("demo", "KIT=sky130").stdout.splitlines() if line.strip()]
    assert "howlsize.cli predict --kit sky130" in lines[-1]


def test_predict_labels_each_f0_and_ends_with_the_verdict(capsys):
    assert (ROOT / "build" / "gmid" / "sky130" / "physics.json").is_file(), \
        "no gm/ID tables of sky130; run make gmid KIT=sky130"
    code = cli.main(["predict", "--kit", "sky130"])
    printed = capsys.readouterr().out.rstrip("\n").splitlines()
    assert code == 0
    assert "f0 sch (GHz), Rp, C_eff, Gneg and margin are the equations' schematic view" in printed
    assert any(line.startswith("the 'ext' columns are the extracted view") for line in printed)
    heading = next(line for line in printed if line.startswith("corner      Cs pF"))
    assert "f0 sch" in heading and "f0 ext" in heading and "f0 GHz" not in heading
    assert re.fullmatch(r"verdict: the prediction meets every binding row \(\d+ rows\)", printed[-1])
