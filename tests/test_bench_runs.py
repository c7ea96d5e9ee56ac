# ------------------------------------------------------------------------------
# test_bench_runs.py : start-up and steady benches run on the schematic
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from howlsize import benches, kick, measure, netlist, spice
from howlsize.design import load_design
from howlsize.kits import load_kit

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from decktext import absolute_includes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lcosc_sky130.toml"

# two ngspice runs side by side, one thread each
WORKERS = 2


def run_bench(deck, folder, bench):
    text = absolute_includes(deck)
    spice.run(text, folder, f"{bench}.sp", (f"{bench}.dat",), load_kit("sky130"))
    return getattr(measure, bench)(folder)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    top = tmp_path_factory.mktemp("runs")
    cell = netlist.write_cell(DESIGN, top / "netlist" / "lcosc_core.spice")
    noise = kick.input_noise(DESIGN, top / "noise", cell)
    design = load_design(DESIGN)
    benches.render_benches(design, DESIGN, top / "benches", noise, cell_path=cell)
    benches.render_benches(design, DESIGN, top / "half", noise, cell_path=cell,
                           steps_per_cycle=2 * benches.STEPS_PER_CYCLE)

    runs = {"startup": (top / "benches" / "startup.sp", "startup"),
            "startup_again": (top / "benches" / "startup.sp", "startup"),
            "steady": (top / "benches" / "steady.sp", "steady"),
            "steady_half": (top / "half" / "steady.sp", "steady")}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run_bench, deck, top / name, bench) for name, (deck, bench) in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_startup_repeats(figures):
    assert figures["startup"]["t90_ns"] == pytest.approx(figures["startup_again"]["t90_ns"], abs=1e-3)
    assert figures["startup"] == figures["startup_again"]


def test_steady_against_startup(figures):
    steady, startup = figures["steady"], figures["startup"]
    assert steady["vdiff_pk_v"] == pytest.approx(startup["vdiff_pk_v"], rel=0.02)
    assert steady["idd_ma"] == pytest.approx(startup["idd_ma"], rel=0.02)
    assert steady["f_ghz"] == pytest.approx(startup["f_ghz"], rel=0.02)


def test_steady_at_half_step(figures):
    assert figures["steady_half"]["vdiff_pk_v"] == pytest.approx(figures["steady"]["vdiff_pk_v"], rel=0.01)
