# ------------------------------------------------------------------------------
# test_core.py : core equations, worst corners and limits
# ------------------------------------------------------------------------------

import copy
import math
from pathlib import Path

import pytest

from howlsize import core
from howlsize.core import CoreError
from howlsize.design import load_design
from howlsize.kits import KitError, load_kit

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------- margin -----

def test_margin_by_hand():
    # 12 + 8 - 0.7 - 1.1 = 18.2 mS over 2 x 2.275 mS
    assert core.margin(12e-3, 8e-3, 0.7e-3, 1.1e-3, 2.275e-3) == pytest.approx(4.0, rel=1e-12)


def test_margin_needs_a_tank_loss():
    with pytest.raises(CoreError, match="above 0 S"):
        core.margin(12e-3, 8e-3, 0.7e-3, 1.1e-3, 0.0)


VALUES = {"gm_n": 12e-3, "gds_n": 0.7e-3, "cgg_n": 200e-15, "gm_p": 8e-3, "gds_p": 1.1e-3, "cgg_p": 300e-15}


def bare_core():
    # the conductance needs none of the tables
    return core.Core.__new__(core.Core)


def test_conductance_without_gate_resistance_is_half_the_margin_sum():
    g_neg = bare_core().conductance(VALUES, 4e9, {"nmos": 0.0, "pmos": 0.0})
    assert g_neg == pytest.approx((12e-3 + 8e-3 - 0.7e-3 - 1.1e-3) / 2, rel=1e-12)


def test_conductance_with_gate_resistance_by_hand():
    # NMOS gate behind 100 ohm: wRC = 2 pi 4e9 x 100 x 200 fF = 0.50265
    rc = 2 * math.pi * 4e9 * 100 * 200e-15
    gm = 12e-3 / (1 + rc ** 2)
    loss = 2 * math.pi * 4e9 * rc * 200e-15 / (1 + rc ** 2)
    expected = (gm - 0.7e-3 - loss + 8e-3 - 1.1e-3) / 2
    g_neg = bare_core().conductance(VALUES, 4e9, {"nmos": 100.0, "pmos": 0.0})
    assert g_neg == pytest.approx(expected, rel=1e-12)
    assert g_neg < bare_core().conductance(VALUES, 4e9, {"nmos": 0.0, "pmos": 0.0})


def test_gate_resistance_scales_with_finger_width_and_count():
    kit = {"gate": {"poly_ohm_per_square": 48.0, "nmos_factor": 2.0, "pmos_factor": 1.0}}
    design = load_design(DESIGN)
    found = core.gate_resistance(kit, design)
    mn, mp = design["devices"]["mn"], design["devices"]["mp"]
    assert found["nmos"] == pytest.approx(2.0 * 48.0 * mn["finger_w_um"] / (12 * mn["l_um"] * mn["fingers"]))
    assert found["pmos"] == pytest.approx(48.0 * mp["finger_w_um"] / (12 * mp["l_um"] * mp["fingers"]))


def test_gate_resistance_without_calibration_is_zero():
    assert core.gate_resistance({}, load_design(DESIGN)) == {"nmos": 0.0, "pmos": 0.0}


# ----------------------------------------------------------- worst corner -----

ROWS = [{"corner": "tt", "margin": 3.1, "t90_ns": 8.0}, {"corner": "ss_hot", "margin": 2.6, "t90_ns": 9.5}]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]], ids=["tt first", "ss_hot first"])
def test_worst_corner_in_both_orders(rows):
    assert core.worst(rows, "margin", "least")["corner"] == "ss_hot"
    assert core.worst(rows, "t90_ns", "greatest")["corner"] == "ss_hot"


def test_worst_needs_rows_and_a_sense():
    with pytest.raises(CoreError, match="no rows"):
        core.worst([], "margin", "least")
    with pytest.raises(CoreError, match="least or greatest"):
        core.worst(ROWS, "margin", "lowest")


@pytest.mark.parametrize("value, spec, missed", [
    (1.999, {"min": 2}, True), (2.0, {"min": 2}, False), (2.001, {"min": 2}, False),
    (100.001, {"max": 100}, True), (100.0, {"max": 100}, False), (99.999, {"max": 100}, False),
])
def test_a_figure_just_past_its_limit_misses(value, spec, missed):
    assert core.misses(value, spec) is missed


def test_a_limit_without_min_or_max_fails():
    with pytest.raises(CoreError, match="no min or max"):
        core.misses(1.0, {"unit": "x"})


# ----------------------------------------------------------------- inputs -----

def test_table_width_scales_only_an_unlisted_width():
    kit = load_kit("sky130")
    assert core.table_width(kit, 8.0) == (8.0, 1.0)
    assert core.table_width(kit, 12.0) == (8.0, 1.5)
    assert core.table_width(kit, 1.0) == (4.0, 0.25)


def test_corners_of_the_specification_and_the_crossings():
    kit = load_kit("sky130")
    found = core.corners(kit, core.read_limits("sky130"))
    assert [corner.name for corner in found] == ["tt", "ss_hot", "ff_cold", "sf", "fs", "ss_cold_high_rc", "ss_cold",
                                                 "ff_hot"]
    assert [corner.crossing for corner in found].count(True) == 2
    assert next(corner for corner in found if corner.name == "ss_cold").temp == -40
    caps = {corner.name: corner.cap for corner in found}
    assert caps == {"tt": "typ", "ss_hot": "high", "ff_cold": "low", "sf": "typ", "fs": "typ", "ss_cold_high_rc": "high",
                    "ss_cold": "typ", "ff_hot": "typ"}


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(CoreError, match="no limits file"):
        core.read_limits("sky130", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(CoreError, match="not valid TOML"):
        core.read_limits("sky130", garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = 'analog'\n")
    with pytest.raises(CoreError, match="no \\[\\[corner\\]\\]"):
        core.read_limits("sky130", empty)


def test_a_corner_without_a_temperature_fails():
    limits = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8}], "spec": [{}]}
    with pytest.raises(CoreError, match="needs name, process, temp and vdd"):
        core.corners(load_kit("sky130"), limits)


def test_a_design_of_an_unknown_kit_fails():
    design = copy.deepcopy(load_design(DESIGN))
    design["design"]["kit"] = "nokit"
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        core.Core(design)


# ------------------------------------------------------------ predictions -----

from howlsize import cli  # noqa: E402
from howlsize.tank import TankError  # noqa: E402

TT = core.Corner("tt", "tt", 27.0, 1.8)


@pytest.fixture(scope="module")
def model():
    return core.Core(load_design(DESIGN))


@pytest.mark.parametrize("role, current", [("md", 258e-6), ("md", 20e-6), ("mp", 0.8e-3), ("mp", 2e-6)])
def test_a_diode_voltage_reads_back_its_current(model, role, current):
    vgs = model.diode(role, TT, current, "test")
    assert 0 < vgs < TT.vdd
    assert model.devices[role]("id", TT, vgs, vgs) == pytest.approx(current, rel=2e-4)


def test_a_diode_current_beyond_the_supply_gives_none(model):
    device = model.devices["md"]
    full = device("id", TT, TT.vdd, TT.vdd)
    assert model.diode("md", TT, full * 1.01, "test") is None
    assert model.diode("md", TT, full * 0.99, "test") is not None


def test_a_sensor_value_just_outside_the_range_is_refused(model):
    low, high = (model.tank["sensor"][key] * 1e-12 for key in ("cs_min_pf", "cs_max_pf"))
    point = model.dc(TT)
    for cs_f in (low - 1e-18, high + 1e-18):
        with pytest.raises(TankError, match="outside the sensor range"):
            model.predict(TT, cs_f, point)
    assert model.predict(TT, high, point)["f0_ghz"] > 0


def test_prediction_holds_the_intended_mode_and_its_sense(model):
    figures = model.predict(TT, 5.838e-12)
    assert figures["dominant"] == "upper"
    assert figures["growth"]["upper"]["rate_per_s"] > 0 > figures["growth"]["lower"]["rate_per_s"]
    assert figures["t90_ns"] > figures["t_bias_ns"] > 0
    assert figures["amplitude_v"] == min(figures["amplitude_current_v"], figures["amplitude_voltage_v"])


@pytest.mark.parametrize("cap, sense", [("high", -1), ("low", 1)])
def test_the_mim_corner_moves_f0_and_the_margin_in_its_sense(model, cap, sense):
    typical, moved = core.Corner("ss_cold", "ss", -40.0, 1.8), core.Corner("ss_cold", "ss", -40.0, 1.8, cap=cap)
    point = model.dc(typical)
    assert model.dc(moved) == point
    before, after = (model.predict(corner, 5.838e-12, point) for corner in (typical, moved))
    assert sense * (after["f0_extracted_ghz"] - before["f0_extracted_ghz"]) > 0
    assert sense * (after["g_tank_extracted_ms"] - before["g_tank_extracted_ms"]) < 0
    assert sense * (after["margin_extracted"] - before["margin_extracted"]) > 0
    assert after["f0_typical_mim_ghz"] == before["f0_extracted_ghz"] == before["f0_typical_mim_ghz"]


def test_a_passive_corner_the_kit_does_not_list_fails(model):
    with pytest.raises(CoreError, match="no entry for the passive corner 'wcs'"):
        model.predict(core.Corner("ss_hot", "ss", 85.0, 1.8, cap="wcs"), 5.838e-12)


def test_binding_rows_pick_the_worst_corner_and_mark_a_miss(model):
    limits = core.read_limits("sky130")
    rows = [{"corner": "tt", "crossing": False, "cs_pf": 5.838, "margin_extracted": 3.0, "t90_extracted_ns": 9.0,
             "idd_ma": 2.0, "amplitude_extracted_v": 1.0},
            {"corner": "ss_hot", "crossing": False, "cs_pf": 5.838, "margin_extracted": 1.99, "t90_extracted_ns": 10.0,
             "idd_ma": 2.1, "amplitude_extracted_v": 1.1},
            {"corner": "ss_cold", "crossing": True, "cs_pf": 5.838, "margin_extracted": 1.0, "t90_extracted_ns": 50.0,
             "idd_ma": 1.0, "amplitude_extracted_v": 0.3}]
    bound = {entry["spec"]["name"]: entry for entry in core.binding(limits, rows, 1.2e-6)}
    assert bound["start_margin"]["row"]["corner"] == "ss_hot" and bound["start_margin"]["missed"]
    assert bound["start_margin_mc"]["row"]["corner"] == "tt" and not bound["start_margin_mc"]["missed"]
    assert bound["tank_amplitude"]["row"]["corner"] == "tt" and not bound["tank_amplitude"]["missed"]
    assert bound["disabled_leakage"]["value"] == pytest.approx(1.2) and bound["disabled_leakage"]["missed"]
    assert "phase_noise_1mhz" not in bound


def test_predict_prints_every_corner_and_the_binding_rows(capsys):
    assert cli.main(["predict", "--kit", "sky130"]) == 0
    text = capsys.readouterr().out
    for name in ("tt", "ss_hot", "ff_cold", "sf", "fs", "ss_cold x", "ff_hot x"):
        assert f"\n{name} " in text
    for row in ("start_margin", "startup_time", "core_current", "tank_amplitude", "disabled_leakage"):
        assert f"\n{row} " in text


def test_predict_of_an_unknown_kit_or_a_missing_design_fails(tmp_path, capsys):
    assert cli.main(["predict", "--kit", "nokit"]) == 2
    assert cli.main(["predict", "--kit", "sky130", "--design", str(tmp_path / "none.toml")]) == 2
    assert "no design file" in capsys.readouterr().err


# ----------------------------------------------------------- extracted view ----

def test_the_extracted_view_without_its_parasitics_is_the_schematic():
    plain = core.Core(load_design(DESIGN), gate_r={"nmos": 0.0, "pmos": 0.0}, port_cap_f=0.0)
    figures = plain.predict(TT, 5.838e-12)
    for key in ("f0_ghz", "amplitude_v", "t90_ns", "tau_ns", "gneg_ms"):
        assert figures[core.extracted_name(key)] == pytest.approx(figures[key], rel=1e-12)
    # the margin formula leaves out nothing but the gate loss, which is zero here
    assert figures["margin_extracted"] == pytest.approx(figures["margin"], rel=1e-9)


def test_port_capacitance_lowers_f0_and_fits_back(model):
    figures = model.predict(TT, 5.838e-12)
    assert figures["f0_extracted_ghz"] < figures["f0_ghz"]
    fitted = model.port_capacitance_for(TT, 5.838e-12, figures["f0_extracted_ghz"] * 1e9)
    assert fitted == pytest.approx(model.port_cap_f, rel=1e-4)
    with pytest.raises(core.CoreError, match="already lies"):
        model.port_capacitance_for(TT, 5.838e-12, figures["f0_ghz"] * 1e9 * 1.01)


def test_the_tail_in_oscillation_is_the_knee_current_only_in_triode(model):
    limits = core.read_limits("sky130")
    for corner in core.corners(model.kit, limits):
        point = model.dc(corner)
        if point["region"] == "triode":
            assert point["i_tail_osc_a"] > point["i_tail_a"]
        else:
            assert point["i_tail_osc_a"] == point["i_tail_a"]


def test_extracted_names():
    assert core.extracted_name("t90_ns") == "t90_extracted_ns"
    assert core.extracted_name("kick_a2_hz") == "kick_a2_extracted_hz"
    assert core.extracted_name("margin") == "margin_extracted"
