# ------------------------------------------------------------------------------
# test_report.py : design report figures against ngspice
# ------------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from howlsize import ROOT
from howlsize.design import load_design
from howlsize.kits import load_kit, model_library
from howlsize.netlist import render_cell
from howlsize.report import cfix_pf, design_report

DESIGN = ROOT / "designs" / "lcosc_sky130.toml"


def test_cfix_against_the_kit_model(tmp_path):
    kit, design = load_kit("sky130"), load_design(DESIGN)
    mims = [line for line in render_cell(design).splitlines() if line.startswith("XC")]
    assert len(mims) == 2

    # the two MIMs between tankp and tankn, driven by 1 V of AC at 1 MHz
    deck = tmp_path / "cfix.sp"
    deck.write_text("\n".join([
        "cfix of lcosc_core",
        f".lib {model_library(kit)} tt",
        *mims,
        "Vtest tankp 0 dc 0 ac 1",
        "Vtie tankn 0 0",
        ".control",
        "ac lin 1 1meg 1meg",
        "let farad = imag(-i(vtest)) / (2 * 3.141592653589793 * 1e6)",
        "print farad",
        ".endc",
        ".end", ""]))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout[-2000:]
    found = re.search(r"^farad\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout[-2000:]
    assert float(found[1]) * 1e12 == pytest.approx(cfix_pf(design, kit), rel=0.02)


def test_cfix_hand_calculation():
    kit, design = load_kit("sky130"), load_design(DESIGN)
    changed = {**design, "cfix": {"w_um": 9.85, "l_um": 19.85}}
    assert cfix_pf(changed, kit) == pytest.approx(2 * 10.0 * 20.0 * 2.0 / 1000)


def test_report_names_the_mirror_and_current():
    kit, design = load_kit("sky130"), load_design(DESIGN)
    text = design_report(kit, design, DESIGN)
    ratio = float(re.search(r"mirror ratio\s+(\S+)", text)[1])
    tail = float(re.search(r"tail, N x Iref\s+(\S+) mA", text)[1])
    assert tail == pytest.approx(ratio * design["bias"]["iref_ua"] / 1000, abs=1e-3)
    assert "MT" in text and "MD" in text
