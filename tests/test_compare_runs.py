# ------------------------------------------------------------------------------
# test_compare_runs.py : the start-up judge over two kick draws
# ------------------------------------------------------------------------------

import functools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from howlsize import benches, compare, core, kick, measure, netlist, spice
from howlsize.design import load_design
from howlsize.kits import load_kit

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from decktext import absolute_includes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
SEEDS = (kick.KICK_SEED, kick.KICK_SEED + 1)
CS_F = 6.206e-12


def render(top, cell, noise, seed, monkeypatch):
    # each draw is rendered alone, since the seed is patched into the bench module
    folder = top / f"seed_{seed}"
    monkeypatch.setattr(benches.kicks, "draw", functools.partial(kick.draw, seed=seed))
    benches.render_benches(load_design(DESIGN), DESIGN, folder / "benches", noise, cell_path=cell)
    monkeypatch.undo()
    return folder


def startup_run(folder):
    deck = folder / "benches" / "startup.sp"
    spice.run(absolute_includes(deck), folder / "run", deck.name, (), load_kit("sky130"))
    return measure.startup(folder / "run")


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    top = tmp_path_factory.mktemp("draws")
    cell = netlist.write_cell(DESIGN, top / "netlist" / "lcosc_core.spice")
    noise = kick.input_noise(DESIGN, top / "kick", cell)
    patcher = pytest.MonkeyPatch()
    folders = {seed: render(top, cell, noise, seed, patcher) for seed in SEEDS}
    with ThreadPoolExecutor(len(SEEDS)) as pool:
        futures = {seed: pool.submit(startup_run, folder) for seed, folder in folders.items()}
        return {seed: future.result() for seed, future in futures.items()}


def test_two_kick_draws_give_the_same_misses(draws):
    model = core.Core(load_design(DESIGN))
    tt = core.Corner("tt", "tt", 27.0, 1.8)
    prediction = model.predict(tt, CS_F)
    found = {}
    for seed, figures in draws.items():
        run = {"corner": "tt", "figures": figures}
        entries = [{"figure": "tau", "corner": "tt", "error": compare.error_of(prediction["tau_ns"], figures["tau_ns"])},
                   {"figure": "t90", "corner": "tt",
                    "error": compare.error_of(compare.started_t90(prediction, run), figures["t90_ns"])}]
        judged, misses = compare.judge(entries)
        found[seed] = misses
        print(f"\nseed {seed}: v0 {figures['v0_mv']:.4g} mV, t90 {figures['t90_ns']:.4g} ns, tau "
              f"{figures['tau_ns']:.4g} ns; errors " +
              ", ".join(f"{key} {100 * entry['error']:+.1f}%" for key, entry in judged.items()))
    first, second = (draws[seed] for seed in SEEDS)
    assert first["v0_mv"] != second["v0_mv"], "the two seeds drew the same kick"
    assert found[SEEDS[0]] == found[SEEDS[1]]
