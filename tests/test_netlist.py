# ------------------------------------------------------------------------------
# test_netlist.py : cell netlist, design file and kit loading
# ------------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from howlsize import ROOT, netlist
from howlsize.design import DesignError, cfix_pf, check, finger_count, load_design, mirror_ratio
from howlsize.kits import KitError, load_kit
from howlsize.netlist import check_cell, render_cell

DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
SG13G2 = ROOT / "tests" / "cases" / "sg13g2_first_sized.toml"
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def design():
    return load_design(DESIGN)


@pytest.fixture
def sg13g2():
    return load_design(SG13G2)


def instances(text):
    return [line.split() for line in text.splitlines() if re.match(r"X\w+ ", line)]


# ---------------------------------------------------------------- cell -------

def test_port_order(design):
    header = next(line for line in render_cell(design).splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["lcosc_core", "tankp", "tankn", "en", "ibias", "vdd", "vss"]


def test_device_count_follows_design(design):
    rows = instances(render_cell(design))
    mos = [row for row in rows if "fet" in row[5]]
    mim = [row for row in rows if "cap_mim" in row[3]]
    assert len(mos) == 11 and len(mim) == 2
    fingers = sum(int(row[-1].split("=")[1]) for row in mos)
    assert fingers == finger_count(design)

    bigger = copy.deepcopy(design)
    bigger["devices"]["mt"]["fingers"] = 24
    mt = next(row for row in instances(render_cell(bigger)) if row[0] == "XMT")
    assert mt[-1] == "m=24"


def test_cross_coupling(design):
    rows = {row[0]: row for row in instances(render_cell(design))}
    assert rows["XMN1"][1:5] == ["tankp", "tankn", "tail", "vss"]
    assert rows["XMN2"][1:5] == ["tankn", "tankp", "tail", "vss"]
    assert rows["XMP1"][1:5] == ["tankp", "tankn", "vdd", "vdd"]
    assert rows["XMP2"][1:5] == ["tankn", "tankp", "vdd", "vdd"]
    assert rows["XMT"][1:5] == ["tail", "vg", "vss", "vss"]
    assert rows["XMD"][1:5] == ["ibias", "ibias", "vss", "vss"]


def test_mim_top_plate_first_and_anti_parallel(design):
    rows = {row[0]: row for row in instances(render_cell(design))}
    assert rows["XC1"][1:3] == ["tankp", "tankn"]
    assert rows["XC2"][1:3] == ["tankn", "tankp"]


def test_no_multiplier_on_own_subcircuit(design):
    text = render_cell(design)
    for row in instances(text):
        if "m=" in " ".join(row):
            assert row[5].startswith("sky130_fd_pr__")


def test_mirror_ratio(design):
    changed = copy.deepcopy(design)
    changed["devices"]["mt"].update(finger_w_um=12.0, fingers=24)
    changed["devices"]["md"].update(finger_w_um=6.0, fingers=2)
    assert mirror_ratio(changed) == pytest.approx(24.0)


# ---------------------------------------------------------------- units ------

def written_metres(text, kit_name):
    # SKY130's library sets .option scale=1.0u, so a bare number is um. SG13G2's
    # models read metres, so every length must carry the suffix u.
    if kit_name == "sky130":
        assert re.fullmatch(r"[0-9]+(\.[0-9]+)?", text), text
        return float(text) * 1e-6
    assert re.fullmatch(r"[0-9]+(\.[0-9]+)?u", text), text
    return float(text[:-1]) * 1e-6


def parsed_instances(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        assert words[0][1:] not in found, line
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found[words[0][1:]] = (nodes[-1], parameters)
    return found


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_size_reads_back_in_metres(kit_name):
    design = load_design(ROOT / "designs" / f"lcosc_{kit_name}.toml")
    kit = load_kit(kit_name)
    found = parsed_instances(render_cell(design))

    expected = {}
    for device in design["devices"].values():
        for name in device["names"]:
            expected[name] = (kit["devices"][device["kind"]], device["l_um"], device["finger_w_um"],
                              device["fingers"])
    for name in ("C1", "C2"):
        expected[name] = (kit["devices"]["capacitor"], design["cfix"]["l_um"], design["cfix"]["w_um"], None)
    assert sorted(found) == sorted(expected)

    for name, (model, l_um, w_um, fingers) in expected.items():
        written_model, parameters = found[name]
        assert written_model == model, name
        assert written_metres(parameters["l"], kit_name) == pytest.approx(l_um * 1e-6, rel=1e-9), name
        assert written_metres(parameters["w"], kit_name) == pytest.approx(w_um * 1e-6, rel=1e-9), name
        if fingers is None:
            assert "m" not in parameters, name
        else:
            assert int(parameters["m"]) == fingers, name


def with_line(text, name, old, new):
    # one instance line with one of its words changed
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(f"X{name} "))
    assert f" {old}" in lines[index]
    lines[index] = lines[index].replace(f" {old}", f" {new}")
    return "\n".join(lines) + "\n"


def test_a_bare_length_on_sg13g2_is_refused(sg13g2):
    kit = load_kit("sg13g2")
    text = with_line(render_cell(sg13g2), "MOFF", "l=0.13u", "l=0.13")
    with pytest.raises(KitError, match=r"XMOFF: L reads as 0\.13 m on kit sg13g2"):
        check_cell(text, sg13g2, kit)


def test_sg13g2_kit_with_um_units_is_refused(sg13g2, monkeypatch):
    # the PSP models read a bare 0.18 as 0.18 m whatever the kit table says
    kit = copy.deepcopy(load_kit("sg13g2"))
    kit["netlist"]["units"] = "um"
    monkeypatch.setattr(netlist, "load_kit", lambda name: kit)
    with pytest.raises(KitError, match=r"X\w+: [LW] reads as"):
        render_cell(sg13g2)


def test_swapped_length_and_width_are_refused(sg13g2, monkeypatch):
    kit = copy.deepcopy(load_kit("sg13g2"))
    kit["netlist"]["transistor"] = "X{name} {d} {g} {s} {b} {model} l={w} w={l} ng=1 m={m}"
    monkeypatch.setattr(netlist, "load_kit", lambda name: kit)
    with pytest.raises(KitError, match=r"XMP1: L reads as 6e-06 m"):
        render_cell(sg13g2)


def test_a_metre_length_without_suffix_holds_on_sg13g2(sg13g2):
    text = with_line(render_cell(sg13g2), "MT", "l=0.18u", "l=1.8e-7")
    assert check_cell(text, sg13g2, load_kit("sg13g2"))["MT"]["l_m"] == pytest.approx(1.8e-7, rel=1e-12)


def test_a_suffixed_length_on_sky130_is_refused(design):
    text = with_line(render_cell(design), "MT", "L=0.2", "L=0.2u")
    with pytest.raises(KitError, match=r"XMT: L reads as 2e-13 m on kit sky130"):
        check_cell(text, design, load_kit("sky130"))


# MT's 0.18 um written 0.56 and 1.1 parts per million off, against a tolerance of 1 ppm
@pytest.mark.parametrize("written, holds", [("0.1800001u", True), ("0.1800002u", False),
                                            ("0.1799999u", True), ("0.1799998u", False)])
def test_a_length_just_past_the_tolerance_is_refused(sg13g2, written, holds):
    kit = load_kit("sg13g2")
    text = with_line(render_cell(sg13g2), "MT", "l=0.18u", f"l={written}")
    if holds:
        check_cell(text, sg13g2, kit)
    else:
        with pytest.raises(KitError, match="XMT: L reads as"):
            check_cell(text, sg13g2, kit)


# a length read outside 10 nm to 1 mm is refused
@pytest.mark.parametrize("l_um, holds", [(0.0101, True), (0.0099, False), (999.0, True), (1001.0, False)])
def test_a_length_just_outside_the_drawn_range_is_refused(sg13g2, l_um, holds):
    changed = copy.deepcopy(sg13g2)
    changed["devices"]["minv_p"]["l_um"] = l_um
    if holds:
        render_cell(changed)
    else:
        with pytest.raises(KitError, match="XMINVP: L reads as"):
            render_cell(changed)


@pytest.mark.parametrize("old, new, message", [("l=0.18u", "l=abc", "'abc' is not a length"),
                                               ("l=0.18u", "l=0.18meg", "'0.18meg' is not a length"),
                                               ("l=0.18u", "length=0.18u", "XMT: no L or no W"),
                                               ("sg13_lv_nmos", "sky130_fd_pr__nfet_01v8", "XMT: no model of kit sg13g2")])
def test_a_garbled_instance_is_refused(sg13g2, old, new, message):
    text = with_line(render_cell(sg13g2), "MT", old, new)
    with pytest.raises(KitError, match=message):
        check_cell(text, sg13g2, load_kit("sg13g2"))


@pytest.mark.parametrize("fingers", [7, 9])
def test_a_multiplier_other_than_the_fingers_is_refused(sg13g2, fingers):
    text = with_line(render_cell(sg13g2), "MT", "m=8", f"m={fingers}")
    with pytest.raises(KitError, match=f"XMT: m={fingers}, not the design's 8 fingers"):
        check_cell(text, sg13g2, load_kit("sg13g2"))


def test_a_garbled_multiplier_is_refused_naming_the_device(sg13g2):
    text = with_line(render_cell(sg13g2), "MT", "m=8", "m=abc")
    with pytest.raises(KitError, match="XMT"):
        check_cell(text, sg13g2, load_kit("sg13g2"))


def test_a_missing_instance_is_refused(sg13g2):
    text = "\n".join(line for line in render_cell(sg13g2).splitlines() if not line.startswith("XC2 "))
    with pytest.raises(KitError, match="are not the design's"):
        check_cell(text, sg13g2, load_kit("sg13g2"))


# ---------------------------------------------------------------- design -----

def test_garbled_design_fails():
    with pytest.raises(DesignError, match="not valid TOML"):
        load_design(CASES / "garbled_design.toml")


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="no design file"):
        load_design(tmp_path / "absent.toml")


@pytest.mark.parametrize("table, key", [("bias", "iref_ua"), ("cfix", "w_um"), ("design", "mode"), ("design", "f0_ghz")])
def test_missing_key_fails(design, table, key):
    broken = copy.deepcopy(design)
    del broken[table][key]
    with pytest.raises(DesignError, match=key):
        check(broken)


# bands as offsets from the design's own f0 estimate
@pytest.mark.parametrize("band, message", [(None, "two numbers"), ([-1.0], "two numbers"), ("3.1 5.2", "two numbers"),
                                           ([-1.0, "5.2"], "band_ghz"), ("zero", "above 0"),
                                           ([0.01, 1.0], "must hold"), ([-1.0, -0.01], "must hold"),
                                           ([1.0, -1.0], "must hold")])
def test_bad_band_fails(design, band, message):
    broken = copy.deepcopy(design)
    f0 = design["design"]["f0_ghz"]
    if band is None:
        del broken["design"]["band_ghz"]
    elif band == "zero":
        broken["design"]["band_ghz"] = [0, f0 + 1.0]
    elif isinstance(band, list):
        broken["design"]["band_ghz"] = [f0 + value if isinstance(value, float) else value for value in band]
    else:
        broken["design"]["band_ghz"] = band
    with pytest.raises(DesignError, match=message):
        check(broken)


@pytest.mark.parametrize("band", [[-0.01, 1.0], [-1.0, 0.01]])
def test_band_just_holds_the_estimate(design, band):
    changed = copy.deepcopy(design)
    changed["design"]["band_ghz"] = [design["design"]["f0_ghz"] + value for value in band]
    check(changed)


def test_missing_device_key_fails(design):
    broken = copy.deepcopy(design)
    del broken["devices"]["mn"]["fingers"]
    with pytest.raises(DesignError, match=r"devices\.mn\] has no fingers"):
        check(broken)


@pytest.mark.parametrize("fingers, good", [(12, True), (10, False), (13, False), (16, True)])
def test_pair_fingers_multiple_of_four(design, fingers, good):
    changed = copy.deepcopy(design)
    changed["devices"]["mn"]["fingers"] = fingers
    if good:
        check(changed)
    else:
        with pytest.raises(DesignError):
            check(changed)


def test_wrong_kind_fails(design):
    broken = copy.deepcopy(design)
    broken["devices"]["mt"]["kind"] = "pmos"
    with pytest.raises(DesignError, match="must be nmos"):
        check(broken)


def test_negative_length_fails(design):
    broken = copy.deepcopy(design)
    broken["devices"]["mp"]["l_um"] = -0.15
    with pytest.raises(DesignError, match="l_um"):
        check(broken)


# ------------------------------------------------------------------ Cfix -----

def test_cfix_of_sg13g2_against_hand_calculation(sg13g2):
    # two MIMs of 15 um a side: 2 x (225 um2 x 1.5 fF/um2 + 60 um x 0.04 fF/um) = 679.8 fF
    assert sg13g2["cfix"] == {"w_um": 15.0, "l_um": 15.0}
    assert cfix_pf(sg13g2, load_kit("sg13g2")) == pytest.approx(0.6798, rel=1e-12)


def test_cfix_of_sky130_against_hand_calculation(design):
    # two MIMs of 14 um a side grown by 0.15 um: 2 x 14.15^2 um2 x 2.0 fF/um2 = 800.89 fF
    assert design["cfix"] == {"w_um": 14.0, "l_um": 14.0}
    assert cfix_pf(design, load_kit("sky130")) == pytest.approx(0.80089, rel=1e-12)


# 20 by 10 um: SG13G2 2 x (200 x 1.5 + 60 x 0.04) = 604.8 fF, SKY130 2 x 20.15 x 10.15 x 2.0 = 818.09 fF
@pytest.mark.parametrize("kit_name, cfix_ff", [("sg13g2", 604.8), ("sky130", 818.09)])
def test_cfix_of_an_oblong_mim_in_both_orders(sg13g2, kit_name, cfix_ff):
    kit = load_kit(kit_name)
    for w_um, l_um in ((20.0, 10.0), (10.0, 20.0)):
        changed = copy.deepcopy(sg13g2)
        changed["cfix"] = {"w_um": w_um, "l_um": l_um}
        assert cfix_pf(changed, kit) == pytest.approx(cfix_ff / 1000, rel=1e-12)


def test_cfix_needs_the_area_density(sg13g2):
    kit = copy.deepcopy(load_kit("sg13g2"))
    del kit["capacitor"]["ff_per_um2"]
    with pytest.raises(DesignError, match="ff_per_um2"):
        cfix_pf(sg13g2, kit)


# 14 um a side: high 2 x 14.245^2 um2 x 2.23 fF/um2 = 905.02 fF, low 2 x 14.055^2 um2 x 1.78 fF/um2 = 703.25 fF
@pytest.mark.parametrize("cap, cfix_ff", [("high", 905.0234), ("low", 703.2532), ("typ", 800.89)])
def test_cfix_of_sky130_at_its_passive_corners_by_hand(design, cap, cfix_ff):
    assert cfix_pf(design, load_kit("sky130"), cap) == pytest.approx(cfix_ff / 1000, rel=1e-6)


def test_cfix_of_a_kit_without_passive_corners_is_typical_at_each(sg13g2):
    kit = load_kit("sg13g2")
    assert "corners" not in kit["capacitor"]
    for cap in ("wcs", "bcs"):
        assert cfix_pf(sg13g2, kit, cap) == cfix_pf(sg13g2, kit)


def test_cfix_refuses_a_passive_corner_its_kit_does_not_list(design):
    with pytest.raises(DesignError, match="no entry for the passive corner 'wcs'"):
        cfix_pf(design, load_kit("sky130"), "wcs")


@pytest.mark.parametrize("value", ["2.23", -2.23, 0.0])
def test_cfix_refuses_a_garbled_corner_density(design, value):
    kit = copy.deepcopy(load_kit("sky130"))
    kit["capacitor"]["corners"]["high"]["ff_per_um2"] = value
    with pytest.raises(DesignError, match="ff_per_um2"):
        cfix_pf(design, kit, "high")
    assert cfix_pf(design, kit, "low") == pytest.approx(0.7032532, rel=1e-6)


@pytest.mark.parametrize("key, value", [("ff_per_um2", "1.5"), ("ff_per_um2", -1.5), ("ff_per_um", "0.04")])
def test_cfix_refuses_a_garbled_density(sg13g2, key, value):
    kit = copy.deepcopy(load_kit("sg13g2"))
    kit["capacitor"][key] = value
    with pytest.raises(DesignError, match=key):
        cfix_pf(sg13g2, kit)



# ---------------------------------------------------------------- kits -------

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_design_naming_unknown_kit_fails(design):
    broken = copy.deepcopy(design)
    broken["design"]["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        render_cell(broken)


def test_garbled_kit_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("name = 'bad'\n[devices\n")
    with pytest.raises(KitError, match="not valid TOML"):
        load_kit("bad", tmp_path)


def test_kit_missing_table_fails(tmp_path):
    (tmp_path / "thin.toml").write_text("name = 'thin'\nvdd = 1.8\n[devices]\nnmos = 'n'\npmos = 'p'\ncapacitor = 'c'\n")
    with pytest.raises(KitError, match=r"\[models\] has no library"):
        load_kit("thin", tmp_path)


def test_sky130_kit():
    kit = load_kit("sky130")
    assert kit["vdd"] == 1.8
    assert kit["devices"]["capacitor"] == "sky130_fd_pr__cap_mim_m3_1"
