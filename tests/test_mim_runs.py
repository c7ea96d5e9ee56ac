# ------------------------------------------------------------------------------
# test_mim_runs.py : Cfix at the passive corners against ngspice
# ------------------------------------------------------------------------------

import math

import pytest

from howlsize import ROOT
from howlsize.design import cfix_pf, load_design
from howlsize.kits import load_kit, model_library
from howlsize.spice import read_wrdata, run

FREQUENCY_HZ = 1e6
LIMIT        = 0.001

# sections of the kit's library with typical transistors and both passives at one corner
SECTIONS = {"typ": "tt", "high": "hh", "low": "ll"}


def deck(library, section, w_um, l_um):
    return "\n".join([
        "* one cap_mim_m3_1 of Cfix across an AC source",
        f".lib \"{library}\" {section}",
        f"Xcfix top 0 sky130_fd_pr__cap_mim_m3_1 W={w_um} L={l_um} MF=1",
        "Vsource top 0 dc 0 ac 1",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let farad = abs(imag(i(Vsource))) / (2 * pi * {FREQUENCY_HZ:g})",
        "wrdata mim.dat farad",
        ".endc",
        ".end", ""])


@pytest.mark.parametrize("cap", sorted(SECTIONS))
def test_cfix_at_each_passive_corner_against_ngspice(tmp_path, cap):
    kit = load_kit("sky130")
    design = load_design(ROOT / "designs" / "lcosc_sky130.toml")
    w_um, l_um = design["cfix"]["w_um"], design["cfix"]["l_um"]
    run(deck(model_library(kit), SECTIONS[cap], w_um, l_um), tmp_path / cap, "mim.sp", ["mim.dat"], kit=kit)
    _, farad = read_wrdata(tmp_path / cap / "mim.dat", ("frequency", "farad"), min_rows=1)
    simulated = float(farad[0])
    predicted = cfix_pf(design, kit, cap) * 1e-12 / 2
    print(f"{cap}: one MIM {predicted * 1e15:.3f} fF predicted, {simulated * 1e15:.3f} fF in ngspice")
    assert math.isclose(predicted, simulated, rel_tol=LIMIT)
