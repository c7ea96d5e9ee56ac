# ------------------------------------------------------------------------------
# test_tank_runs.py : tank equations against an ngspice .ac of the tank
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from howlsize import ROOT, tank
from howlsize.design import load_design
from howlsize.kits import load_kit
from howlsize.netlist import environment, number
from howlsize.report import cfix_pf
from howlsize.spice import read_wrdata, run

CS_F        = 5.838e-12
CS_STEP_F   = 1e-15
CORE_F      = 0.25e-12
WINDOW      = 0.02
POINTS      = 4001
F0_LIMIT    = 0.005
G_LIMIT     = 0.005
SLOPE_LIMIT = 0.02
MODES       = ("lower", "upper")


def parallel_f():
    design = load_design(ROOT / "designs" / "lcosc_sky130.toml")
    return cfix_pf(design, load_kit("sky130")) * 1e-12 + CORE_F


def zero_crossing(frequency, admittance):
    """f0 and Re Y where Im Y rises through 0, linear between the grid points."""
    susceptance = admittance.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    assert len(rising) == 1, f"{len(rising)} rising zeros of Im Y in the window"
    index = rising[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    f0 = frequency[index] + share * (frequency[index + 1] - frequency[index])
    return f0, admittance.real[index] + share * (admittance.real[index + 1] - admittance.real[index])


def simulate(the_tank, cs_f, capacitance, windows, folder):
    deck = environment().get_template("tank_ac.sp.j2").render(
        tank=the_tank, number=number, csens=f"{cs_f!r}", parallel=f"{capacitance!r}", windows=windows)
    run(deck, folder, "tank_ac.sp", [f"{window['name']}.dat" for window in windows])
    found = {}
    for window in windows:
        frequency, real, imaginary = read_wrdata(folder / f"{window['name']}.dat", ("frequency", "y", "y"))
        found[window["name"]] = zero_crossing(frequency, real + 1j * imaginary)
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    the_tank, capacitance = tank.load_tank(), parallel_f()
    predicted = {name: tank.mode(the_tank, CS_F, capacitance, name) for name in MODES}

    # the same grid for both runs, so the interpolation error cancels in df/dC
    windows = [{"name": name, "points": POINTS, "start": f"{predicted[name].f0_hz * (1 - WINDOW):.12e}",
                "stop": f"{predicted[name].f0_hz * (1 + WINDOW):.12e}"} for name in MODES]
    folder = tmp_path_factory.mktemp("tank_ac")
    simulated = [simulate(the_tank, cs_f, capacitance, windows, folder / f"cs{index}")
                 for index, cs_f in enumerate((CS_F, CS_F + CS_STEP_F))]
    return the_tank, capacitance, predicted, simulated


@pytest.mark.parametrize("name", MODES)
def test_f0_and_g_tank_against_ngspice(runs, name):
    _, _, predicted, simulated = runs
    f0, g_tank = simulated[0][name]
    f0_error = predicted[name].f0_hz / f0 - 1
    g_error = predicted[name].g_tank_s / g_tank - 1
    print(f"{name}: f0 {predicted[name].f0_hz:.6e} Hz against {f0:.6e} Hz ({f0_error:+.2e}), "
          f"G_tank {predicted[name].g_tank_s:.6e} S against {g_tank:.6e} S ({g_error:+.2e})")
    assert abs(f0_error) <= F0_LIMIT
    assert abs(g_error) <= G_LIMIT


@pytest.mark.parametrize("name", MODES)
def test_df_dc_against_two_ngspice_resonances(runs, name):
    the_tank, capacitance, _, simulated = runs
    ours = tank.df_dc(the_tank, CS_F, capacitance, name)
    theirs = (simulated[1][name][0] - simulated[0][name][0]) / CS_STEP_F
    error = ours / theirs - 1
    print(f"{name}: df/dC {ours / 1e18:.4f} kHz/fF against {theirs / 1e18:.4f} kHz/fF ({error:+.2e})")
    assert ours < 0 and theirs < 0
    assert abs(error) <= SLOPE_LIMIT
