# ------------------------------------------------------------------------------
# test_core_runs.py : core equations against ngspice on the schematic
# ------------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from howlsize import benches, core, measure, netlist, spice
from howlsize.design import load_design
from howlsize.kits import load_kit, model_library, model_lines

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from decktext import absolute_includes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
WORKERS = 2

# the stack is tightest at sf and at the slow, cold crossing
STACK_CORNERS = (core.Corner("sf", "sf", 27.0, 1.8), core.Corner("ss_cold", "ss", -40.0, 1.8, True))
TAIL_TOLERANCE  = 0.05
VTAIL_TOLERANCE = 0.010
MARGIN_TOLERANCE = 0.05
LEAKAGE_FACTOR   = 2.0

# the sized SG13G2 core at the same two corners of its own supply
SIZED = ROOT / "designs" / "lcosc_sg13g2.toml"
SIZED_CORNERS = (core.Corner("sf", "sf", 27.0, 1.2), core.Corner("ss_cold", "ss", -40.0, 1.2, True))

# a hand-written SG13G2 stack, one finger an instance, beside the sized core's cell
TRIAL = Path(__file__).parent / "cases" / "sg13g2_trial_design.toml"
TRIAL_CORNERS = (core.Corner("tt", "tt", 27.0, 1.2), core.Corner("ss_cold", "ss", -40.0, 1.2, True))

# input noise near the tt figures; neither bench here reads the kick
NOISE = {"s_i": 2.5e-22, "f0_hz": 4.1e9}


def printed(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert found, f"ngspice printed no {name}"
        values[name] = float(found.group(1))
    return values


def op_deck(kit, design, cell, corner):
    # DC only, so the tank is its coil's series resistance
    probe = benches.op_probe(kit, design, "mt")
    drain_current = benches.op_names(kit)[1]
    return "\n".join([
        f"lcosc_core DC point at {corner.name}",
        *model_lines(kit, corner.process),
        f".include {cell}",
        f".temp {corner.temp:g}",
        f"Vsupply vdd 0 {corner.vdd:g}",
        f"Iref vdd ibias {design['bias']['iref_ua']:g}u",
        f"Ven en 0 {corner.vdd:g}",
        f"Xdut tankp tankn en ibias vdd 0 {design['design']['cell']}",
        "Rcoil tankp tankn 2.8",
        ".control",
        "op",
        "let vtail_v = v(xdut.tail)",
        f"let id_tail_a = @{probe}[{drain_current}]",
        "print vtail_v id_tail_a",
        ".endc",
        ".end", ""])


def stack_deck(kit, design, corner):
    # the pair, MT and MD one finger an instance, MT's gate on MD's as through a closed pass gate
    template = kit["gmid"]["instance"]
    connections = {"mn": (("tankp", "tankn", "tail", "0"), ("tankn", "tankp", "tail", "0")),
                   "mp": (("tankp", "tankn", "vdd", "vdd"), ("tankn", "tankp", "vdd", "vdd")),
                   "mt": (("meter", "ibias", "0", "0"),), "md": (("ibias", "ibias", "0", "0"),)}
    lines = [f"lcosc_core stack of a trial design at {corner.name}",
             f".lib {model_library(kit)} {kit['models']['sections'][corner.process]}",
             f".temp {corner.temp:g}",
             f"Vsupply vdd 0 {corner.vdd:g}",
             f"Iref vdd ibias {design['bias']['iref_ua']:g}u",
             "Vmeter tail meter 0",
             "Rcoil tankp tankn 2.8"]
    for role, nets in connections.items():
        device = design["devices"][role]
        model = kit["devices"][device["kind"]]
        for name, nodes in zip(device["names"], nets):
            for finger in range(device["fingers"]):
                lines.append(template.format(name=f"{name}_{finger}", nodes=" ".join(nodes), model=model,
                                             l_um=f"{device['l_um']:g}", w_um=f"{device['finger_w_um']:g}"))
    lines += [".control", "op", "let vtail_v = v(tail)", "let id_tail_a = i(vmeter)", "print vtail_v id_tail_a",
              ".endc", ".end", ""]
    return "\n".join(lines)


def bench_run(deck, folder):
    text = absolute_includes(deck)
    return spice.run(text, folder, deck.name, (), load_kit("sky130"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("core")
    design = load_design(DESIGN)
    kit = load_kit("sky130")
    cell = netlist.write_cell(DESIGN, top / "netlist" / "lcosc_core.spice")
    benches.render_benches(design, DESIGN, top / "benches", NOISE, cell_path=cell)

    jobs = {corner.name: (spice.run, op_deck(kit, design, cell, corner), top / corner.name, "op.sp", (), kit)
            for corner in STACK_CORNERS}
    sized = load_design(SIZED)
    second = load_kit("sg13g2")
    sized_cell = netlist.write_cell(SIZED, top / "sg13g2" / "netlist" / "lcosc_core.spice")
    for corner in SIZED_CORNERS:
        jobs[f"sized_{corner.name}"] = (spice.run, op_deck(second, sized, sized_cell, corner),
                                        top / f"sized_{corner.name}", "op.sp", (), second)
    trial = load_design(TRIAL)
    for corner in TRIAL_CORNERS:
        jobs[f"trial_{corner.name}"] = (spice.run, stack_deck(second, trial, corner), top / f"trial_{corner.name}",
                                        "stack.sp", (), second)
    jobs["opinfo"] = (bench_run, top / "benches" / "opinfo.sp", top / "opinfo")
    jobs["smallsignal"] = (bench_run, top / "benches" / "smallsignal.sp", top / "smallsignal")
    jobs["standby"] = (bench_run, top / "benches" / "standby.sp", top / "standby")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, *arguments) in jobs.items()}
        logs = {name: future.result() for name, future in futures.items()}
    return {"logs": logs, "smallsignal": measure.smallsignal(top / "smallsignal"), "design": design, "trial": trial,
            "sized": sized, "top": top}


# ------------------------------------------------------------------ stack -----

@pytest.mark.parametrize("corner", STACK_CORNERS, ids=[corner.name for corner in STACK_CORNERS])
def test_dc_stack_against_an_op(runs, corner):
    direct = printed(runs["logs"][corner.name], ("vtail_v", "id_tail_a"))
    point = core.Core(runs["design"], gate_r={"nmos": 0.0, "pmos": 0.0}).dc(corner)
    print(f"\n{corner.name}: tail {point['i_tail_a'] * 1e3:.4f} mA against {direct['id_tail_a'] * 1e3:.4f} mA, "
          f"v(tail) {point['vtail_v']:.4f} V against {direct['vtail_v']:.4f} V")
    assert point["i_tail_a"] == pytest.approx(direct["id_tail_a"], rel=TAIL_TOLERANCE)
    assert point["vtail_v"] == pytest.approx(direct["vtail_v"], abs=VTAIL_TOLERANCE)


@pytest.mark.parametrize("corner", SIZED_CORNERS, ids=[corner.name for corner in SIZED_CORNERS])
def test_dc_stack_of_the_sized_sg13g2_core_against_an_op(runs, corner):
    deck = (runs["top"] / f"sized_{corner.name}" / "op.sp").read_text()
    assert re.search(r"^\.lib \S+/cornerCAP\.lib cap_typ$", deck, re.MULTILINE)
    direct = printed(runs["logs"][f"sized_{corner.name}"], ("vtail_v", "id_tail_a"))
    point = core.Core(runs["sized"]).dc(corner)
    print(f"\nsg13g2 sized {corner.name}: tail {point['i_tail_a'] * 1e3:.4f} mA against "
          f"{direct['id_tail_a'] * 1e3:.4f} mA, v(tail) {point['vtail_v']:.4f} V against {direct['vtail_v']:.4f} V, "
          f"MT in {point['region']}")
    assert point["i_tail_a"] == pytest.approx(direct["id_tail_a"], rel=TAIL_TOLERANCE)
    assert point["vtail_v"] == pytest.approx(direct["vtail_v"], abs=VTAIL_TOLERANCE)


@pytest.mark.parametrize("corner", TRIAL_CORNERS, ids=[corner.name for corner in TRIAL_CORNERS])
def test_dc_stack_of_a_trial_sg13g2_core_against_an_op(runs, corner):
    direct = printed(runs["logs"][f"trial_{corner.name}"], ("vtail_v", "id_tail_a"))
    point = core.Core(runs["trial"]).dc(corner)
    print(f"\nsg13g2 trial {corner.name}: tail {point['i_tail_a'] * 1e3:.4f} mA against "
          f"{direct['id_tail_a'] * 1e3:.4f} mA, v(tail) {point['vtail_v']:.4f} V against {direct['vtail_v']:.4f} V, "
          f"MT in {point['region']}")
    assert point["i_tail_a"] == pytest.approx(direct["id_tail_a"], rel=TAIL_TOLERANCE)
    assert point["vtail_v"] == pytest.approx(direct["vtail_v"], abs=VTAIL_TOLERANCE)


# ----------------------------------------------------------------- margin -----

def test_margin_formula_against_the_smallsignal_bench(runs):
    # ngspice's own gm and gds of the pair, in mS per device, and the bench's Re Y_tank
    op = printed(runs["logs"]["opinfo"], ("gm_n_ms", "gds_n_ms", "gm_p_ms", "gds_p_ms"))
    bench = runs["smallsignal"]
    formula = core.margin(op["gm_n_ms"], op["gm_p_ms"], op["gds_n_ms"], op["gds_p_ms"], bench["gtank_ms"])
    print(f"\ntt: formula {formula:.4f} from gm_n {op['gm_n_ms']:.4g}, gm_p {op['gm_p_ms']:.4g}, gds_n "
          f"{op['gds_n_ms']:.4g}, gds_p {op['gds_p_ms']:.4g} mS and Re Y_tank {bench['gtank_ms']:.4g} mS; "
          f"bench {bench['gneg_over_gtank']:.4f} at {bench['f0_ghz']:.4f} GHz")
    assert formula == pytest.approx(bench["gneg_over_gtank"], rel=MARGIN_TOLERANCE)


# ---------------------------------------------------------------- leakage -----

@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as howlsize:tests:core/leakage_against_standby")
def test_leakage_within_a_factor_of_two_of_the_standby_bench(runs):
    bench = printed(runs["logs"]["standby"], ("ileak_ua",))["ileak_ua"] * 1e-6
    tt = core.Corner("tt", "tt", 27.0, 1.8)
    predicted = core.Core(runs["design"]).leakage(tt)
    print(f"\ntt: leakage {predicted * 1e12:.1f} pA against the standby bench's {bench * 1e12:.1f} pA")
    assert bench / LEAKAGE_FACTOR <= predicted <= bench * LEAKAGE_FACTOR
