# ------------------------------------------------------------------------------
# test_netlist.py : cell netlist, design file and kit loading
# ------------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from howlsize import ROOT
from howlsize.design import DesignError, check, finger_count, load_design, mirror_ratio
from howlsize.kits import KitError, load_kit
from howlsize.netlist import render_cell

DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def design():
    return load_design(DESIGN)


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
