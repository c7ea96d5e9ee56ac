# ------------------------------------------------------------------------------
# test_size.py : the sizer's rows, steps, cap, file and failures
# ------------------------------------------------------------------------------

import copy
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from howlsize import cli, size
from howlsize.core import Core, read_limits
from howlsize.design import check, drawn_fingers, load_design
from howlsize.kits import KitError, load_kit

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
SG13G2 = ROOT / "designs" / "lcosc_sg13g2.toml"
MARGINS = {"start_margin": 1.2, "startup_time": 2.0, "core_current": 1.2, "tank_amplitude": 1.15,
           "disabled_leakage": 10.0}


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def limits():
    return read_limits("sky130")


@pytest.fixture(scope="module")
def sizer():
    return size.Sizer("sky130")


@pytest.fixture(scope="module")
def sg13g2_sizer():
    return size.Sizer("sg13g2")


def committed_sizes(design):
    devices = design["devices"]
    return size.Sizes(design["cfix"]["w_um"], *((devices[role]["l_um"], devices[role]["finger_w_um"],
                                                 devices[role]["fingers"]) for role in ("mn", "mp", "mt")),
                      devices["md"]["fingers"], devices["md"]["finger_w_um"])


def row(name, limits):
    return next(entry for entry in size.rows_of(limits, MARGINS) if entry.name == name)


# ------------------------------------------------------------------ rows -------
def test_a_figure_just_past_a_min_row_misses(limits):
    margin = row("start_margin", limits)
    assert margin.target == pytest.approx(2.4)
    assert margin.holds(2.4) and not margin.holds(2.3999)
    assert margin.shortfall(2.4) == 0 and margin.shortfall(2.0) == pytest.approx(0.2)


def test_a_figure_just_past_a_max_row_misses(limits):
    current = row("core_current", limits)
    assert current.target == pytest.approx(4 / 1.2)
    assert current.holds(4 / 1.2) and not current.holds(4 / 1.2 + 1e-4)
    assert current.shortfall(4.0) == pytest.approx(0.2)


def test_nan_never_holds(limits):
    assert not row("tank_amplitude", limits).holds(math.nan)
    assert row("tank_amplitude", limits).shortfall(math.nan) == math.inf


def test_every_judged_row_needs_a_design_margin(limits):
    missing = dict(MARGINS)
    del missing["tank_amplitude"]
    with pytest.raises(size.SizeError, match="tank_amplitude"):
        size.rows_of(limits, missing)


@pytest.mark.parametrize("factor", [0.9, "1.2", True, None])
def test_a_garbled_design_margin_fails(limits, factor):
    with pytest.raises(size.SizeError, match="start_margin"):
        size.rows_of(limits, dict(MARGINS, start_margin=factor))


def test_a_sampled_row_without_its_nominal_row_fails(limits):
    cut = copy.deepcopy(limits)
    cut["spec"] = [spec for spec in cut["spec"] if spec["name"] != "start_margin"]
    with pytest.raises(size.SizeError, match="start_margin_mc"):
        size.rows_of(cut, MARGINS)


def test_stretch_and_sampled_rows_are_not_judged_twice(limits):
    names = [entry.name for entry in size.rows_of(limits, MARGINS)]
    assert names == ["start_margin", "startup_time", "core_current", "tank_amplitude", "disabled_leakage"]


# --------------------------------------------------------- binding corner -------
def test_unequal_corner_figures_give_one_binding_corner_in_both_orders(limits):
    rows = size.rows_of(limits, MARGINS)
    found = [{"corner": "tt", "cs_pf": 5.838, "margin_extracted": 3.4, "t90_extracted_ns": 8.0, "idd_ma": 1.9,
              "amplitude_extracted_v": 0.86, "ileak_ua": 2e-5},
             {"corner": "ss_cold", "cs_pf": 5.838, "margin_extracted": 2.4, "t90_extracted_ns": 16.0, "idd_ma": 1.7,
              "amplitude_extracted_v": 0.76},
             {"corner": "ff_hot", "cs_pf": 6.206, "margin_extracted": 3.2, "t90_extracted_ns": 8.1, "idd_ma": 2.05,
              "amplitude_extracted_v": 0.97}]
    wanted = {"start_margin": "ss_cold", "startup_time": "ss_cold", "core_current": "ff_hot",
              "tank_amplitude": "ss_cold", "disabled_leakage": "tt"}
    for order in (found, list(reversed(found))):
        bound = {entry.name: where["corner"] for entry, where in size.binding_corners(rows, order)}
        assert bound == wanted


def test_a_row_with_no_figure_fails(limits):
    with pytest.raises(size.SizeError, match="start_margin"):
        size.binding_corners(size.rows_of(limits, MARGINS), [{"corner": "tt", "cs_pf": 5.838}])


# ------------------------------------------------------------ finger cap -------
def test_a_finger_count_just_over_the_cap_is_refused(kit):
    design = load_design(DESIGN)
    spare = kit["layout"]["max_fingers"] - drawn_fingers(design, kit)
    assert spare >= 0
    at_cap = copy.deepcopy(design)
    at_cap["devices"]["minv_n"]["fingers"] += spare
    assert size.check_fingers(at_cap, kit) == kit["layout"]["max_fingers"]
    over = copy.deepcopy(at_cap)
    over["devices"]["minv_n"]["fingers"] += 1
    with pytest.raises(size.SizeError, match="over the kit's cap"):
        size.check_fingers(over, kit)


def test_the_search_never_steps_over_the_cap(sizer):
    sizes = sizer.start()
    for variable in size.VARIABLES:
        for direction in (-1, 1):
            candidate, problem = sizer.step(sizes, variable, direction)
            if candidate is not None:
                assert drawn_fingers(sizer.design(candidate, 100.0), sizer.kit) <= sizer.kit["layout"]["max_fingers"]
            else:
                assert problem


def test_steps_keep_the_pair_in_fours_and_a_trade_adds_no_fingers(sizer):
    sizes = size.Sizes(14.0, (0.15, 8.0, 12), (0.15, 8.0, 16), (0.2, 8.0, 16), 2, 4.0)
    up = sizer.neighbour(sizes, "mn_fingers", 1)
    assert up.mn == (0.15, 8.0, 16)
    trade = sizer.neighbour(sizes, "mn_from_mt", 1)
    assert trade.mn[2] == 16 and trade.mt[2] == 8
    before = drawn_fingers(sizer.design(sizes, 100.0), sizer.kit)
    assert drawn_fingers(sizer.design(trade, 100.0), sizer.kit) == before
    assert sizer.neighbour(sizes, "mn_l_um", -1) is None
    assert sizer.step(sizes, "mn_l_um", -1)[1] == "end of its list"


def test_invalid_sizes_are_named(sizer):
    sizes = size.Sizes(14.0, (0.15, 8.0, 12), (0.15, 8.0, 16), (0.2, 8.0, 16), 2, 4.0)
    assert "grid" in sizer.invalid(size.Sizes(14.002, sizes.mn, sizes.mp, sizes.mt, 2, 4.0))
    assert "finger width" in sizer.invalid(size.Sizes(14.0, (0.15, 6.0, 12), sizes.mp, sizes.mt, 2, 4.0))
    assert "multiple of 4" in sizer.invalid(size.Sizes(14.0, (0.15, 8.0, 10), sizes.mp, sizes.mt, 2, 4.0))
    assert "lies outside" in sizer.invalid(size.Sizes(30.5, sizes.mn, sizes.mp, sizes.mt, 2, 4.0))
    assert "MD" in sizer.invalid(size.Sizes(14.0, sizes.mn, sizes.mp, sizes.mt, 2, 16.0))


# ------------------------------------------------------------- the search -------
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_the_committed_reference_current_is_the_least_that_holds(sizer, sg13g2_sizer, kit_name):
    design = load_design(ROOT / "designs" / f"lcosc_{kit_name}.toml")
    judge = sizer if kit_name == "sky130" else sg13g2_sizer
    sizes = committed_sizes(design)
    assert judge.invalid(sizes) == ""
    iref = design["bias"]["iref_ua"]
    assert judge.judge(judge.design(sizes, iref))[0].holds
    below, _ = judge.judge(judge.design(sizes, iref - judge.iref_step))
    assert not below.holds and below.failed[0] in ("start_margin", "tank_amplitude", "startup_time")


def test_the_band_reads_f0_at_the_typical_mim(sizer):
    design = load_design(DESIGN)
    verdict, found = sizer.judge(sizer.design(committed_sizes(design), design["bias"]["iref_ua"]), full=True)
    assert verdict.holds
    ff_cold = [entry for entry in found if entry.get("corner") == "ff_cold"]
    assert max(entry["f0_extracted_ghz"] for entry in ff_cold) > sizer.band[1]
    assert max(entry["f0_typical_mim_ghz"] for entry in ff_cold) <= sizer.band[1]


@pytest.mark.parametrize("offset, holds", [(1e-6, True), (-1e-6, False)])
def test_a_band_edge_just_past_the_greatest_typical_mim_f0_misses(monkeypatch, sizer, offset, holds):
    design = load_design(DESIGN)
    candidate = sizer.design(committed_sizes(design), design["bias"]["iref_ua"])
    _, found = sizer.judge(candidate, full=True)
    greatest = max(entry["f0_typical_mim_ghz"] for entry in found if "f0_typical_mim_ghz" in entry)
    monkeypatch.setattr(sizer, "band", (sizer.band[0], greatest + offset))
    verdict, _ = sizer.judge(candidate, full=True)
    assert verdict.holds == holds
    if not holds:
        assert verdict.failed[0] == "band"


def test_a_limit_out_of_reach_names_the_row_and_writes_no_file(tmp_path, limits, kit, monkeypatch):
    # 0.6 V of amplitude asked with at most 1 mA of supply current, which cannot give it
    tight = copy.deepcopy(limits)
    for spec in tight["spec"]:
        if spec["name"] == "core_current":
            spec["max"] = 1.0
    real = size.Sizer
    with pytest.raises(size.SizeError, match="no design meets the row (core_current|tank_amplitude|start_margin)"):
        real("sky130", limits=tight, passes=1).run()

    out = tmp_path / "lcosc_sky130.toml"
    monkeypatch.setattr(size, "Sizer", lambda kit_name, **given: real(kit_name, limits=tight, passes=1))
    assert cli.main(["size", "--kit", "sky130", "--out", str(out)]) == 2
    assert not out.exists()


def test_nokit_fails(tmp_path, capsys):
    with pytest.raises(KitError, match="nokit"):
        size.Sizer("nokit")
    assert cli.main(["size", "--kit", "nokit", "--out", str(tmp_path / "x.toml")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "x.toml").exists()


@pytest.mark.parametrize("key, value", [("cfix_step_um", None), ("iref_ua", "20 to 400"), ("pair_lengths_um", [0.17])])
def test_a_garbled_size_section_fails(monkeypatch, key, value):
    kit = copy.deepcopy(load_kit("sky130"))
    if value is None:
        del kit["size"][key]
    else:
        kit["size"][key] = value
    monkeypatch.setattr(size, "load_kit", lambda name: kit)
    with pytest.raises(size.SizeError):
        size.Sizer("sky130")


def test_a_kit_without_a_size_section_fails(monkeypatch):
    kit = dict(load_kit("sky130"))
    del kit["size"]
    monkeypatch.setattr(size, "load_kit", lambda name: kit)
    with pytest.raises(size.SizeError, match=r"\[size\]"):
        size.Sizer("sky130")


# ------------------------------------------------------------- gate bound -------
def gate_sizer(monkeypatch, base, value):
    kit = copy.deepcopy(base.kit)
    kit["size"]["min_gate_v"] = value
    monkeypatch.setattr(size, "load_kit", lambda name: kit)
    return size.Sizer(kit["name"], limits=base.limits, tables=base.tables, tank=base.tank)


def gate_voltages_by_corner(judge, design):
    model = Core(design, judge.tables, judge.tank)
    return {corner.name: min(value for _, value in size.gate_voltages(model.dc(corner))) for corner in judge.corners}


@pytest.mark.parametrize("offset, holds", [(1e-6, False), (-1e-6, True)])
def test_a_gate_bound_just_past_the_least_gate_voltage_misses(monkeypatch, sg13g2_sizer, offset, holds):
    design = load_design(SG13G2)
    least = gate_voltages_by_corner(sg13g2_sizer, design)
    corner = min(least, key=least.get)
    judge = gate_sizer(monkeypatch, sg13g2_sizer, least[corner] + offset)
    verdict, _ = judge.judge(design, full=True)
    if holds:
        assert verdict.holds
    else:
        assert not verdict.holds
        assert verdict.failed[:2] == ("gate", corner)
        assert verdict.failed[3] == pytest.approx(least[corner], abs=1e-9)
        assert f"V at {corner}" in judge.failure_text(verdict)


def test_the_gate_shortfall_is_the_greatest_in_both_orders(monkeypatch, sg13g2_sizer):
    # the bound just over the two least gate voltages, each at its own corner
    design = load_design(SG13G2)
    least = gate_voltages_by_corner(sg13g2_sizer, design)
    lowest, second = sorted(least, key=least.get)[:2]
    assert least[lowest] < least[second]
    bound = least[second] + 1e-3
    judge = gate_sizer(monkeypatch, sg13g2_sizer, bound)
    for order in (list(judge.corners), list(reversed(judge.corners))):
        judge.order = order
        verdict, _ = judge.judge(design, full=True)
        first = next(corner.name for corner in order if corner.name in (lowest, second))
        assert verdict.failed[:2] == ("gate", first)
        # the shortfall is a share of the bound, as a row's is of its target
        assert verdict.shortfall == pytest.approx((bound - least[lowest]) / bound, abs=1e-9)


@pytest.mark.parametrize("value, good", [(0.0, True), (1.19, True), (-1e-3, False), (1.2, False), (1.3, False),
                                         ("0.1", False), (True, False), (None, False), ([0.1], False)])
def test_a_garbled_gate_bound_fails(monkeypatch, sg13g2_sizer, value, good):
    if good:
        assert gate_sizer(monkeypatch, sg13g2_sizer, value).min_gate_v == value
    else:
        with pytest.raises(size.SizeError, match="min_gate_v"):
            gate_sizer(monkeypatch, sg13g2_sizer, value)


def test_a_missing_gate_bound_fails(monkeypatch, sg13g2_sizer):
    kit = copy.deepcopy(sg13g2_sizer.kit)
    del kit["size"]["min_gate_v"]
    monkeypatch.setattr(size, "load_kit", lambda name: kit)
    with pytest.raises(size.SizeError, match="min_gate_v"):
        size.Sizer("sg13g2")


# -------------------------------------------------------- amplitude limits -------
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_rising_reads_the_amplitude_on_its_current_limit(sizer, sg13g2_sizer, kit_name):
    judge = sizer if kit_name == "sky130" else sg13g2_sizer
    kept = [row for row in judge.rows if row.figure != "steady.idd_ma"]
    assert len(kept) == len(judge.rows) - 1
    assert judge.other_rows() == kept
    rising = judge.rising()
    assert [row.name for row in rising] == [row.name for row in kept]
    for row, original in zip(rising, kept):
        if original.key == "amplitude_extracted_v":
            assert row.key == "amplitude_current_extracted_v"
        else:
            assert row.key == original.key
        assert row == replace(original, key=row.key)
    assert "amplitude_current_extracted_v" in [row.key for row in rising]


def test_the_amplitude_is_the_lesser_limit_in_both_orders(sg13g2_sizer):
    # tt is held by its current limit, ff_hot by its voltage limit
    model = Core(load_design(SG13G2), sg13g2_sizer.tables, sg13g2_sizer.tank)
    corners = {corner.name: corner for corner in sg13g2_sizer.corners}
    cs_f = sg13g2_sizer.cs_values[0]
    lesser = {}
    for name in ("tt", "ff_hot"):
        corner = corners[name]
        point = model.dc(corner)
        values = model.small_signal(corner, point)
        figures = model.predict(corner, cs_f, point, values)
        current = 4 / math.pi * point["i_tail_osc_a"] * figures["rp_extracted_ohm"]
        voltage = corner.vdd - max(point["vdsat_t_v"], 0.0) - values["vov_n_v"] - values["vov_p_v"]
        assert figures["amplitude_current_extracted_v"] == pytest.approx(current, rel=1e-12)
        assert figures["amplitude_extracted_v"] == pytest.approx(min(current, voltage), rel=1e-12)
        lesser[name] = "current" if current < voltage else "voltage"
    assert lesser == {"tt": "current", "ff_hot": "voltage"}


# ------------------------------------------------------------- predictions -------
def test_predict_prints_every_corner_and_both_crossings(capsys):
    assert cli.main(["predict", "--kit", "sg13g2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    limits = read_limits("sg13g2")
    wanted = [corner["name"] for corner in limits["corner"]] + ["ss_cold x", "ff_hot x"]
    assert wanted[:5] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]

    start = lines.index("DC point with en high (crossings marked x)") + 2
    end = lines.index("", start)
    assert [line[:10].strip() for line in lines[start:end]] == wanted

    start = next(index for index, line in enumerate(lines) if line.startswith("Predictions per corner")) + 3
    end = lines.index("", start)
    names = [line[:10].strip() for line in lines[start:end]]
    assert names == [name for name in wanted for _ in range(2)]
    assert not any("MISS" in line for line in lines)


def test_predict_refuses_a_design_of_the_other_kit(capsys):
    assert cli.main(["predict", "--kit", "sky130", "--design", str(SG13G2)]) == 2
    assert "is a design on sg13g2, not on sky130" in capsys.readouterr().err


# ------------------------------------------------------------ design file -------
def test_the_committed_file_reads_back_as_a_design():
    text = DESIGN.read_text()
    assert "Generated by `howlsize size --kit sky130`" in text
    design = tomllib.loads(text)
    check(design)
    for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs", "ss_cold", "ff_hot"):
        assert {"margin", "t90_ns", "amplitude_v", "idd_ma"} <= set(design["predicted"][corner])
        assert {"margin", "amplitude_v"} <= set(design["halved"][corner])
    assert {key: value for key, value in design["margins"].items() if key != "rules"} == MARGINS
    assert design["margins"]["rules"] == {"mode": "upper", "f0_band_ghz": [2.5, 4.0]}


@pytest.mark.parametrize("value, text", [(2, "2"), (2.0, "2.0"), (0.25, "0.25"), (1234567.0, "1234567.0"), (0.1 + 0.2, "0.30000000000000004"),
                                         (True, "true"), ("a\"b", '"a\\"b"'), ([1.0, 2], "[1.0, 2]")])
def test_toml_values(value, text):
    assert size.toml_value(value) == text


def test_a_value_toml_cannot_hold_fails():
    with pytest.raises(size.SizeError):
        size.toml_value({"a": 1})


def test_size_reads_no_design_file(tmp_path, capsys):
    assert cli.main(["size", "--kit", "sky130", "--design", str(DESIGN), "--out", str(tmp_path / "x.toml")]) == 2
    assert "--out" in capsys.readouterr().err
    assert not (tmp_path / "x.toml").exists()
