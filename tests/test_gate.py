# ------------------------------------------------------------------------------
# test_gate.py : gate resistance on hand-written extracted netlists
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from howlsize import core, gate
from howlsize.design import load_design
from howlsize.gate import GateError
from howlsize.kits import load_kit

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).parent / "cases"
PAIR      = CASES / "extracted_pair.spice"
NMOS      = gate.KINDS["nmos"]
PMOS      = gate.KINDS["pmos"]

# the kit holds its factors to three digits
CALIBRATION_TOLERANCE = 0.01
EXTRACTED = ROOT / "build" / "signoff" / "lcosc_sky130" / "netlists" / "lcosc_core.spice"


# ------------------------------------------------------------------ reader -----
def test_reader_keeps_fets_and_resistors():
    ports, resistors, devices = gate.read_netlist(PAIR)
    assert ports == ["tankp", "tankn", "en", "ibias", "vdd", "vss"]
    assert len(devices) == 6
    assert len(resistors) == 8
    first = devices[0]
    assert (first.drain, first.gate, first.source, first.body) == ("tankp__d1", "tankn__g1", "tail", "vss")
    assert (first.model, first.w, first.l) == (NMOS, 8.0, 0.15)


@pytest.mark.parametrize("name", ["extracted_garbled_resistor.spice", "extracted_garbled_device.spice",
                                  "extracted_bad_width.spice", "extracted_unknown_element.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(GateError):
        gate.read_netlist(CASES / name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateError, match="no such netlist"):
        gate.gate_resistance(tmp_path / "absent.spice", "tankn", NMOS)


# ---------------------------------------------------------- lumped figure -----
def test_common_strap_then_branches():
    # 50 ohm shared, then 100 ohm to each of two fingers
    assert gate.gate_resistance(PAIR, "tankn", NMOS) == pytest.approx(50 + 100 / 2)


def test_unequal_branches():
    # independent 100 and 200 ohm branches: (100 + 200) / 2^2
    assert gate.gate_resistance(PAIR, "tankn", PMOS) == pytest.approx(75)


def test_parallel_resistors():
    assert gate.gate_resistance(PAIR, "tankp", NMOS) == pytest.approx(20)


def test_gate_on_port_is_zero():
    assert gate.gate_resistance(PAIR, "tankp", PMOS) == 0


def test_bridged_fingers():
    # With 1 A into g1, the share not taken by the 100 ohm branch sets g2 through 300 ohm.
    r11 = 100 * 500 / 600
    r22 = 150
    r12 = (1 - r11 / 100) * 300
    expected = (r11 + r22 + 2 * r12) / 4
    assert gate.gate_resistance(CASES / "extracted_bridge.spice", "tankn", NMOS) == pytest.approx(expected)


def test_net_and_kind_are_honoured():
    values = {(net, model): gate.gate_resistance(PAIR, net, model)
              for net in ("tankn", "tankp") for model in (NMOS, PMOS)}
    assert values[("tankn", NMOS)] != values[("tankn", PMOS)]
    assert values[("tankn", NMOS)] != values[("tankp", NMOS)]
    assert values[("tankn", PMOS)] == pytest.approx(75)
    assert values[("tankp", NMOS)] == pytest.approx(20)


def test_unconnected_gate_fails():
    with pytest.raises(GateError, match="no resistive path"):
        gate.gate_resistance(CASES / "extracted_unconnected.spice", "tankn", NMOS)


def test_net_that_is_no_port_fails():
    with pytest.raises(GateError, match="not a port"):
        gate.gate_resistance(PAIR, "tail", NMOS)


def test_kind_without_fingers_fails():
    with pytest.raises(GateError, match="no"):
        gate.gate_resistance(PAIR, "tankn", "sky130_fd_pr__nfet_g5v0d10v5")


# ------------------------------------------------------------- calibration -----
def test_physical_estimate():
    assert gate.physical(48.2, 9, 0.15, 16) == pytest.approx(48.2 * 9 / (12 * 0.15 * 16))
    assert gate.physical(48.2, 9, 0.15, 1, ends=1) == pytest.approx(48.2 * 9 / (3 * 0.15))


def test_sheet_not_positive_fails():
    with pytest.raises(GateError, match="not positive"):
        gate.calibrate(PAIR, 0.0)


def test_calibration_rows():
    rows = {(row[0], row[1]): row for row in gate.calibrate(PAIR, 50.0)}
    net, kind, count, w, l, extracted, estimate, factor = rows[("tankn", "nmos")]
    assert (count, w, l) == (2, 8.0, 0.15)
    assert estimate == pytest.approx(50.0 * 8 / (12 * 0.15 * 2))
    assert factor == pytest.approx(100 / estimate)
    assert rows[("tankp", "pmos")][7] == 0


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(GateError, match="no Magic technology file"):
        gate.poly_sheet(tmp_path / "absent.tech")


def test_tech_file_without_poly_fails():
    with pytest.raises(GateError, match="no poly sheet"):
        gate.poly_sheet(PAIR)


def test_kit_poly_sheet():
    assert Path(os.path.expandvars(gate.TECH_FILE)).is_file()
    assert gate.poly_sheet() == pytest.approx(48.2)


# ----------------------------------------------------------------- command -----
def test_command_prints_every_group(capsys):
    assert gate.main([str(PAIR), "--sheet", "50"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 7
    assert lines[2].split()[:3] == ["tankn", "nmos", "2"]
    assert lines[6].startswith("pmos gates on tankp sit on the port node")


def test_command_fails_on_garbled_input(capsys):
    assert gate.main([str(CASES / "extracted_garbled_resistor.spice"), "--sheet", "50"]) != 0
    assert "not a number" in capsys.readouterr().err


def test_command_fails_on_unconnected_gate():
    assert gate.main([str(CASES / "extracted_unconnected.spice"), "--sheet", "50"]) != 0


# ------------------------------------------------------------- built cell -----
# sign-off's extraction of the current SKY130 cell, which `make test` runs first
def test_built_cell_matches_the_kit_calibration():
    assert EXTRACTED.is_file(), "no extracted SKY130 netlist under build/signoff; run make signoff KIT=sky130"
    calibrated = core.gate_resistance(load_kit("sky130"), load_design(ROOT / "designs" / "lcosc_sky130.toml"))
    for net in ("tankn", "tankp"):
        for kind, model in (("nmos", NMOS), ("pmos", PMOS)):
            value = gate.gate_resistance(EXTRACTED, net, model)
            assert math.isfinite(value) and value > 0
            assert calibrated[kind] == pytest.approx(value, rel=CALIBRATION_TOLERANCE)


# ------------------------------------------------------------ second kit -----
SG13G2_PAIR = CASES / "extracted_sg13g2_pair.spice"


def sg13g2():
    kit = load_kit("sg13g2")
    return gate.kinds_of(kit), gate.unit_um(kit)


def test_spice_suffixes_are_read():
    assert gate.number("6u", "x") == pytest.approx(6e-6)
    assert gate.number("1.14p", "x") == pytest.approx(1.14e-12)
    assert gate.number("20m", "x") == pytest.approx(0.02)
    assert gate.number("1meg", "x") == pytest.approx(1e6)
    assert gate.number("1e-3", "x") == pytest.approx(1e-3)


@pytest.mark.parametrize("text", ["6x", "8u0", "u", "", "1..2"])
def test_garbled_numbers_fail(text):
    with pytest.raises(GateError, match="not a number"):
        gate.number(text, "x")


def test_sg13g2_sizes_in_metres_become_um():
    kinds, scale = sg13g2()
    assert scale == 1e6
    _, resistors, devices = gate.read_netlist(SG13G2_PAIR, tuple(kinds.values()), scale)
    assert len(devices) == 5
    assert (devices[0].model, devices[0].w, devices[0].l) == (kinds["nmos"], pytest.approx(6.0), pytest.approx(0.18))
    assert ("tankp", "tankp__g1", pytest.approx(0.02)) in resistors


def test_sg13g2_calibration_rows():
    kinds, scale = sg13g2()
    rows = {(row[0], row[1]): row for row in gate.calibrate(SG13G2_PAIR, 7.0, kinds, scale)}
    net, kind, count, w, l, extracted, estimate, factor = rows[("tankn", "nmos")]
    assert (count, w, l) == (2, 6.0, 0.18)
    assert extracted == pytest.approx(15)
    assert estimate == pytest.approx(7.0 * 6 / (12 * 0.18 * 2))
    assert rows[("tankp", "nmos")][5] == pytest.approx(0.02)
    assert rows[("tankp", "pmos")][5] == pytest.approx(1000)
    assert rows[("tankn", "pmos")][5] == pytest.approx(15)


def test_a_garbled_suffix_fails():
    kinds, scale = sg13g2()
    with pytest.raises(GateError, match="not a number"):
        gate.read_netlist(CASES / "extracted_sg13g2_bad_suffix.spice", tuple(kinds.values()), scale)


def test_the_sky130_models_do_not_read_the_sg13g2_netlist():
    with pytest.raises(GateError, match="no sky130_fd_pr__nfet_01v8 finger"):
        gate.gate_resistance(SG13G2_PAIR, "tankn", NMOS)


def test_kit_without_models_units_or_sheet_fails():
    with pytest.raises(GateError, match="names no nmos"):
        gate.kinds_of({"name": "nokit", "devices": {"nmos": "n"}})
    with pytest.raises(GateError, match="units"):
        gate.unit_um({"name": "nokit", "netlist": {"units": "mm"}})
    with pytest.raises(GateError, match="poly_ohm_per_square"):
        gate.kit_sheet({"name": "nokit", "gate": {}})
    with pytest.raises(GateError, match="poly_ohm_per_square"):
        gate.kit_sheet({"name": "nokit", "gate": {"poly_ohm_per_square": 0}})


def test_command_on_nokit_fails(capsys):
    assert gate.main([str(SG13G2_PAIR), "--kit", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err


def test_command_reads_the_sg13g2_kit(capsys):
    assert gate.main([str(SG13G2_PAIR), "--kit", "sg13g2", "--sheet", "7"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "poly sheet 7.00 ohm/sq"
    assert lines[2].split()[:5] == ["tankn", "nmos", "2", "6.00", "0.18"]


# ----------------------------------------------- second computation in ngspice -----
def network_by_ngspice(netlist, net, model, scale, folder):
    from howlsize import spice
    log = spice.run(gate.network_deck(netlist, net, model, scale), folder, "network.sp")
    return gate.read_power(log)


def test_ngspice_gives_the_hand_figure_of_the_pair(tmp_path):
    # 50 ohm shared, then 100 ohm to each of two fingers
    assert network_by_ngspice(PAIR, "tankn", NMOS, 1.0, tmp_path / "run") == pytest.approx(100, rel=1e-6)


def test_ngspice_on_unequal_branches(tmp_path):
    assert network_by_ngspice(PAIR, "tankn", PMOS, 1.0, tmp_path / "run") == pytest.approx(75, rel=1e-6)


def test_network_deck_refuses_a_net_without_fingers():
    with pytest.raises(GateError, match="no sky130_fd_pr__pfet_01v8x finger"):
        gate.network_deck(PAIR, "tankp", "sky130_fd_pr__pfet_01v8x")
    with pytest.raises(GateError, match="not a port"):
        gate.network_deck(PAIR, "tail", NMOS)


@pytest.mark.parametrize("log", ["", "power = 1.0\npower = 2.0\n", "power = one\n"])
def test_a_missing_or_garbled_power_line_fails(log):
    with pytest.raises(GateError):
        gate.read_power(log)


# the one-point check of the SG13G2 calibration: sign-off's extraction of the built cell,
# which `make test` runs before pytest
SG13G2_EXTRACTED = ROOT / "build" / "signoff" / "lcosc_sg13g2" / "netlists" / "lcosc_core.spice"
ONE_POINT_TOLERANCE = 0.02


def test_sg13g2_gate_resistance_against_ngspice(tmp_path):
    assert SG13G2_EXTRACTED.is_file(), "no extracted SG13G2 netlist under build/signoff; run make signoff KIT=sg13g2"
    kinds, scale = sg13g2()
    lumped = gate.gate_resistance(SG13G2_EXTRACTED, "tankp", kinds["nmos"], scale)
    simulated = network_by_ngspice(SG13G2_EXTRACTED, "tankp", kinds["nmos"], scale, tmp_path / "run")
    assert lumped > 0
    assert simulated == pytest.approx(lumped, rel=ONE_POINT_TOLERANCE)


def test_built_sg13g2_cell_matches_the_kit_calibration():
    assert SG13G2_EXTRACTED.is_file(), "no extracted SG13G2 netlist under build/signoff; run make signoff KIT=sg13g2"
    kit = load_kit("sg13g2")
    kinds, scale = sg13g2()
    calibrated = core.gate_resistance(kit, load_design(ROOT / "designs" / "lcosc_sg13g2.toml"))
    found = {kind: [gate.gate_resistance(SG13G2_EXTRACTED, net, model, scale) for net in NETS_BOTH]
             for kind, model in kinds.items()}
    for kind, values in found.items():
        assert calibrated[kind] == pytest.approx(sum(values) / 2, rel=CALIBRATION_TOLERANCE)


NETS_BOTH = ("tankn", "tankp")
