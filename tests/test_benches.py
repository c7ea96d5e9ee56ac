# ------------------------------------------------------------------------------
# test_benches.py : rendered testbenches and the tank against a hand calculation
# ------------------------------------------------------------------------------

import copy
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from howlsize import benches, measure, netlist
from howlsize.benches import BenchError
from howlsize.design import load_design
from howlsize.kits import load_kit

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import waveforms  # noqa: E402
from decktext import parse_pwl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "tests" / "cases" / "hand_sized_sky130.toml"
SG13G2 = ROOT / "designs" / "lcosc_sg13g2.toml"


# input noise near the tt figures, so decks render without ngspice
NOISE = {"s_i": 2.5e-22, "f0_hz": 4.1e9}


@pytest.fixture
def rendered(tmp_path):
    netlist.write_cell(DESIGN, tmp_path / "netlist" / "lcosc_core.spice")
    benches.render_benches(load_design(DESIGN), DESIGN, tmp_path / "benches", NOISE)
    return tmp_path / "benches"


def deck_lines(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


# -------------------------------------------------------------- rendering -----

def test_every_bench_is_written(rendered):
    assert sorted(path.name for path in rendered.iterdir()) == sorted(f"{name}.sp" for name in benches.BENCHES)


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_deck_frame(rendered, bench):
    text = (rendered / f"{bench}.sp").read_text()
    lines = text.splitlines()
    assert not lines[0].startswith(("*", "."))
    assert lines[2].startswith(f"* {bench}.sp : ")
    assert ".param vdd=1.8\n" in text
    assert ".param csens=6.206p\n" in text
    assert re.search(r"^Xdut\s+tankp tankn en ibias vdd 0 lcosc_core$", text, re.MULTILINE)
    assert lines[-1] == ".end"
    assert not re.search(r"^\s*\.temp|\btemp\s*=", text, re.MULTILINE | re.IGNORECASE)

    include = next(line.split()[1] for line in lines if line.startswith(".include"))
    assert not os.path.isabs(include)
    assert (rendered / include).resolve() == (rendered.parent / "netlist" / "lcosc_core.spice").resolve()

    # own subcircuits never carry m=
    for line in deck_lines(rendered / f"{bench}.sp"):
        if line[0] in "Xx":
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_reference_current(rendered):
    iref = load_design(DESIGN)["bias"]["iref_ua"]
    assert f".param iref={iref:g}u\n" in (rendered / "startup.sp").read_text()
    assert "Iref    vdd ibias 0\n" in (rendered / "standby.sp").read_text()


def pwl_points(text):
    body = text[text.index("Ikick tankn tankp dc 0 pwl(\n") + len("Ikick tankn tankp dc 0 pwl(\n"):]
    return parse_pwl(body[:body.index(")")].strip())


def test_startup_kick_and_timing(tmp_path):
    # hand figures at f0 = 4.15 GHz for the step: 1/(16 f0) = 15.0602 ps; en at
    # 5 to 5.05 ns, so the run ends 110 ns after its middle at 115.025 ns
    benches.render_benches(load_design(DESIGN), DESIGN, tmp_path / "benches", NOISE)
    text = (tmp_path / "benches" / "startup.sp").read_text()
    assert "trnoise" not in text
    assert "\n.tran 15.0602p 115.025n 0 15.0602p\n" in text
    assert "Ven     en  0 pwl(0 0 5n 0 5.05n {vdd})\n" in text
    assert "wrdata startup.dat v(tankp) v(tankn) i(vsupply) v(en)" in text
    assert "\n.options klu\n" in text

    # NT = 1/(5 x 4.1 GHz) = 48.78 ps, zero at 0 and from 10 ns after en on
    times, values = pwl_points(text)
    assert times[1] - times[0] == pytest.approx(1 / (5 * 4.1e9), rel=1e-6)
    assert values[0] == 0 and values[-1] == 0
    assert times[-1] >= 15.025e-9 > times[-2]
    assert all(value != 0 for value in values[1:-1])

    # NA = sqrt(2.5e-22 / (2 x 48.78 ps)) / sinc(0.2)^2 = 1.6008 uA / 0.87514
    spread = (sum(value ** 2 for value in values[1:-1]) / (len(values) - 2)) ** 0.5
    assert spread == pytest.approx(1.6008e-6 / 0.87514, rel=0.1)


def test_startup_kick_repeats(tmp_path):
    for name in ("one", "two"):
        benches.render_benches(load_design(DESIGN), DESIGN, tmp_path / name, NOISE)
    assert (tmp_path / "one" / "startup.sp").read_text() == (tmp_path / "two" / "startup.sp").read_text()


def test_steady_deck(rendered):
    # one 2 mA pulse of 100 ps at 1 ns, en high from the start, 30 ns run
    text = (rendered / "steady.sp").read_text()
    assert "Ikick tankn tankp dc 0 pulse(0 2m 1n 10p 10p 80p 1)\n" in text
    assert "Ven     en  0 {vdd}\n" in text
    assert "\n.tran 15.0602p 30n 0 15.0602p\n" in text
    assert "wrdata steady.dat v(tankp) v(tankn) i(vsupply)" in text
    assert "echo 3.1 5.2 > steady.band" in text
    assert "\n.options klu\n" in text


def test_default_solver_and_half_step(tmp_path):
    benches.render_benches(load_design(DESIGN), DESIGN, tmp_path, NOISE, solver="",
                           steps_per_cycle=2 * benches.STEPS_PER_CYCLE)
    for bench in ("startup", "steady", "smallsignal", "standby", "opinfo"):
        assert ".options" not in (tmp_path / f"{bench}.sp").read_text()
    assert "\n.tran 7.53012p 30n 0 7.53012p\n" in (tmp_path / "steady.sp").read_text()


@pytest.mark.parametrize("f0_hz", [0.0, -3.5e9])
def test_timing_needs_a_frequency(f0_hz):
    with pytest.raises(BenchError, match="above 0"):
        benches.timing(f0_hz)
    with pytest.raises(BenchError, match="above 0"):
        benches.steady(f0_hz)


def test_opinfo_probes(rendered):
    text = (rendered / "opinfo.sp").read_text()
    assert "@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm]" in text
    assert "@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gds]" in text
    assert "@m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]" in text
    assert "print gm_n_ms gds_n_ms gm_p_ms gds_p_ms id_tail_ma vtail_v" in text


def test_opinfo_kit_without_probe_names():
    design = load_design(DESIGN)
    with pytest.raises(BenchError, match="has no op_probe, op_drain_current, op_saturation_voltage"):
        benches.op_probe({"name": "nokit", "devices": {"nmos": "n"}, "netlist": {}}, design, "mn")


# ------------------------------------------------------------ kit names -----

@pytest.mark.parametrize("solver", ["klu", ""])
def test_transient_solver_of_a_kit(solver):
    assert benches.transient_solver({"name": "trial", "netlist": {"transient_solver": solver}}) == solver


@pytest.mark.parametrize("table", [{"transient_solver": "KLU"}, {"transient_solver": "default"},
                                   {"transient_solver": None}, {}, None])
def test_a_garbled_transient_solver_fails(table):
    kit = {"name": "trial"} if table is None else {"name": "trial", "netlist": table}
    with pytest.raises(BenchError, match="transient_solver is"):
        benches.transient_solver(kit)


@pytest.mark.parametrize("kit_name, names", [
    ("sky130", ("m.xdut.x{instance}.m{model}", "id", "vdsat", "klu")),
    ("sg13g2", ("n.xdut.x{instance}.n{model}", "ids", "vdss", "klu"))])
def test_op_names_and_solver_of_both_kits(kit_name, names):
    kit = load_kit(kit_name)
    assert benches.op_names(kit) + (benches.transient_solver(kit),) == names


@pytest.mark.parametrize("key", ["op_probe", "op_drain_current", "op_saturation_voltage"])
def test_op_names_need_each_name(key):
    kit = copy.deepcopy(load_kit("sg13g2"))
    del kit["netlist"][key]
    with pytest.raises(BenchError, match=f"sg13g2: \\[netlist\\] has no {key}$"):
        benches.op_names(kit)


def test_sg13g2_benches(tmp_path):
    benches.render_benches(load_design(SG13G2), SG13G2, tmp_path, NOISE)
    models = [".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
              ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"]
    for bench in benches.BENCHES:
        lines = (tmp_path / f"{bench}.sp").read_text().splitlines()
        assert [line for line in lines if line.startswith(".lib")] == models, bench
        assert ".param vdd=1.2" in lines
    opinfo = (tmp_path / "opinfo.sp").read_text()
    assert "let id_tail_ma = @n.xdut.xmt.nsg13_lv_nmos[ids] * 1e3\n" in opinfo
    assert "let vdsat_t_v  = @n.xdut.xmt.nsg13_lv_nmos[vdss]\n" in opinfo
    assert "@n.xdut.xmn2.nsg13_lv_nmos[gm]" in opinfo and "@n.xdut.xmp1.nsg13_lv_pmos[gds]" in opinfo
    for bench in ("startup", "steady"):
        assert "\n.options klu\n" in (tmp_path / f"{bench}.sp").read_text()


@pytest.mark.parametrize("solver, options", [("", False), ("klu", True)])
def test_benches_take_the_kits_solver(tmp_path, monkeypatch, solver, options):
    kit = copy.deepcopy(load_kit("sg13g2"))
    kit["netlist"]["transient_solver"] = solver
    monkeypatch.setattr(benches, "load_kit", lambda name: kit)
    benches.render_benches(load_design(SG13G2), SG13G2, tmp_path, NOISE)
    for bench in ("startup", "steady"):
        assert ("\n.options klu\n" in (tmp_path / f"{bench}.sp").read_text()) == options


def test_benches_refuse_a_garbled_solver(tmp_path, monkeypatch):
    kit = copy.deepcopy(load_kit("sg13g2"))
    kit["netlist"]["transient_solver"] = "KLU"
    monkeypatch.setattr(benches, "load_kit", lambda name: kit)
    with pytest.raises(BenchError, match="not 'KLU'"):
        benches.render_benches(load_design(SG13G2), SG13G2, tmp_path, NOISE)
    assert not any(tmp_path.iterdir())


def test_the_benches_take_the_designs_own_tank_and_supply(tmp_path):
    design = copy.deepcopy(load_design(DESIGN))
    design["supply"]["vdd_v"] = 1.62
    design["tank"]["sensor"]["cs_max_pf"] = 6.1
    netlist.write_cell(DESIGN, tmp_path / "netlist" / "lcosc_core.spice")
    benches.render_benches(design, DESIGN, tmp_path / "benches", NOISE)
    for bench in benches.BENCHES:
        text = (tmp_path / "benches" / f"{bench}.sp").read_text()
        assert ".param vdd=1.62\n" in text and ".param csens=6.1p\n" in text


# --------------------------------------------------- tank against ngspice -----

def hand_tank(frequency, tank):
    # the differential admittance of the lumped tank, element by element
    omega = 2 * math.pi * frequency
    inductor, bondwire = tank["inductor"], tank["bondwire"]
    series = 1 / complex(inductor["rs_ohm"], omega * inductor["ls_nh"] * 1e-9)
    substrate = 1 / complex(1 / inductor["rsub_ohm"], omega * inductor["csub_ff"] * 1e-15)
    shunt = 1 / (1 / (1j * omega * inductor["cox_pf"] * 1e-12) + substrate)
    sensor = 1 / (2 * bondwire["rw_ohm"] + 2j * omega * bondwire["lw_nh"] * 1e-9
                  + 1 / (1j * omega * tank["sensor"]["cs_max_pf"] * 1e-12))
    # the two shunts are in series across the port through vss
    return series + shunt / 2 + sensor


def hand_resonance(tank, low, high):
    assert hand_tank(low, tank).imag < 0 < hand_tank(high, tank).imag
    for _ in range(100):
        middle = (low + high) / 2
        if hand_tank(middle, tank).imag < 0:
            low = middle
        else:
            high = middle
    return low


def test_tank_alone_against_hand_calculation(rendered):
    (rendered / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "smallsignal.sp"], cwd=rendered, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in (result.stdout + result.stderr).lower()

    tank = load_design(DESIGN)["tank"]
    frequency, _, _, g_tank, b_tank = measure.read_table(rendered / "smallsignal.dat", measure.SMALLSIGNAL_COLUMNS)

    # At 3.5 GHz the inductor gives 0.401 mS, the substrate shunts 0.967 mS and
    # the sensor branch 1.484 mS, so Re Y_tank is 2.851 mS
    assert hand_tank(3.5e9, tank).real == pytest.approx(2.851e-3, rel=1e-3)

    # one grid point near the upper mode
    index = min(range(len(frequency)), key=lambda k: abs(frequency[k] - 3.5e9))
    hand = hand_tank(frequency[index], tank)
    assert g_tank[index] == pytest.approx(hand.real, rel=1e-3)
    assert b_tank[index] == pytest.approx(hand.imag, rel=1e-3)

    # the tank alone resonates once in the sweep, below the sensor's series
    # resonance, and is found as the bench finds the modes of Y_total
    wire_nh, sensor_pf = 2 * tank["bondwire"]["lw_nh"], tank["sensor"]["cs_max_pf"]
    sensor_hz = 1 / (2 * math.pi * math.sqrt(wire_nh * 1e-9 * sensor_pf * 1e-12))
    lower = hand_resonance(tank, 0.1e9, sensor_hz * 0.99)
    assert measure.resonances(frequency, b_tank) == pytest.approx([lower], rel=1e-4)
    assert hand_tank(10e9, tank).imag < 0


# ---------------------------------------------------------- limit figures -----

def printed_by(bench, deck, folder):
    # names the deck prints itself, and those of its post script on synthetic data
    names = set(re.findall(r"(?m)^print\s+(\w+)", deck.read_text()))
    writers = {"startup": waveforms.write_startup, "steady": waveforms.write_steady,
               "smallsignal": waveforms.write_smallsignal}
    if bench in writers:
        writers[bench](folder)
        names |= set(getattr(measure, bench)(folder))
    return names


@pytest.mark.parametrize("kit", ["sky130"])
def test_every_limit_figure_is_printed(rendered, tmp_path, kit):
    limits = tomllib.loads((ROOT / "signoff" / f"lcosc_{kit}.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / f"lcosc_{kit}.toml").read_text())
    posts = {entry["name"]: entry.get("post", "") for entry in config["bench"]}
    wanted = {}
    for row in limits["spec"]:
        bench, name = row["figure"].split(".")
        wanted.setdefault(bench, set()).add(name)

    for bench in ("smallsignal", "startup", "steady", "standby"):
        assert bench in wanted, f"the limits name no figure of {bench}"
        folder = tmp_path / bench
        folder.mkdir()
        if bench in ("smallsignal", "startup", "steady"):
            assert f"measure.py {bench}" in posts[bench]
        missing = wanted[bench] - printed_by(bench, rendered / f"{bench}.sp", folder)
        assert not missing, f"{bench} prints none of {sorted(missing)}"
