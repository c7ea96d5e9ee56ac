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
