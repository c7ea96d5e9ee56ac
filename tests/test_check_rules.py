# ------------------------------------------------------------------------------
# test_check_rules.py : own LU.b and wide-metal spaces on planted SG13G2 cells
# ------------------------------------------------------------------------------

import copy
import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

from howlsize import cli, rules
from howlsize.kits import KitError, load_kit
from howlsize.rules import RulesError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rules_cases  # noqa: E402
from rules_cases import CASES, write_case  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


def item(report, rule):
    found = [entry for entry in report.items if entry.rule == rule]
    assert len(found) == 1, "\n".join(report.lines())
    return found[0]


# ------------------------------------------------------------------------------
# planted cases, each just inside or just past its limit
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, rule, passes, figure", CASES, ids=[case[0] for case in CASES])
def test_planted_case_splits_at_its_limit(tmp_path, kit, name, rule, passes, figure):
    report = rules.check(write_case(name, tmp_path), kit)
    judged = item(report, rule)
    assert judged.passed == passes, "\n".join(report.lines())
    if figure is None:
        assert math.isnan(judged.figure) and judged.text.startswith("no space under 0.48 um")
    else:
        assert judged.figure == pytest.approx(figure, abs=0.001)
    assert [entry.rule for entry in report.items if not entry.passed] == ([] if passes else [rule])
    assert report.lines()[-1] == ("RULES PASS" if passes else "RULES FAIL")


def test_lu_b_distance_against_a_hand_calculation(tmp_path, kit):
    # The tie spans (0, 0) to (1, 3) and the N+ box (5, 7) to (17, 12). Every N+ point lies
    # up and right of the tie's corner (1, 3), so its distance is sqrt((x - 1)^2 + (y - 3)^2),
    # largest at (17, 12): sqrt(16^2 + 9^2) = sqrt(337) = 18.358 um.
    lub = item(rules.check(write_case("lub_corner", tmp_path), kit), "LU.b")
    assert lub.passed
    assert lub.figure == pytest.approx(18.358, abs=0.001)
    assert lub.place == pytest.approx((17.0, 12.0), abs=0.002)
    assert "farthest point 18.358 um from a substrate tie, at (16.999, 11.999)" in lub.text


def test_metal_that_no_line_is_wide_on_is_not_judged(tmp_path, kit):
    report = rules.check(write_case("m2e_0p24", tmp_path), kit)
    assert item(report, "M2.f").text == "no line wider than 10 um"
    assert item(report, "TM2.bR").text == "no shapes"
    assert item(report, "LU.b").text == "no N+ area in PWell"


# ------------------------------------------------------------------------------
# the worst of two, drawn in either order and on either side
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first", (True, False))
@pytest.mark.parametrize("mirrored", (False, True))
def test_lu_b_reports_the_farther_of_two_bars(tmp_path, kit, first, mirrored):
    path = rules_cases.two_far_bars("two_bars", first, mirrored).write(tmp_path)
    lub = item(rules.check(path, kit), "LU.b")
    assert not lub.passed
    assert lub.figure == pytest.approx(24.0, abs=0.001)
    assert lub.place == pytest.approx((-24.5 if mirrored else 24.5, 0.5), abs=0.002)


@pytest.mark.parametrize("first", (True, False))
@pytest.mark.parametrize("mirrored", (False, True))
def test_wide_space_reports_the_nearer_of_two_neighbours(tmp_path, kit, first, mirrored):
    path = rules_cases.two_near_neighbours("two_neighbours", first, mirrored).write(tmp_path)
    m2e = item(rules.check(path, kit), "M2.e")
    assert not m2e.passed
    assert m2e.figure == pytest.approx(0.22, abs=1e-9)
    assert m2e.place == pytest.approx((2.55, -0.11 if mirrored else 0.51), abs=1e-9)


# ------------------------------------------------------------------------------
# inputs that can't be checked
# ------------------------------------------------------------------------------
def test_lu_b_without_a_tie_fails(tmp_path, kit):
    drawing = rules_cases.Drawing("no_tie")
    drawing.box("diff", 0.0, 0.0, 1.0, 1.0)
    lub = item(rules.check(drawing.write(tmp_path), kit), "LU.b")
    assert not lub.passed and lub.text == "N+ area in PWell and no substrate tie"


def truncate(path):
    path.write_bytes(path.read_bytes()[:150])


BROKEN = (
    (lambda path: path.unlink(),                            "no GDS "),
    (lambda path: path.write_text("this text is no GDS\n"), "m2e_0p24.gds: KLayout can't read it"),
    (truncate,                                              "m2e_0p24.gds: KLayout can't read it: Unexpected end-of-file"),
)


@pytest.mark.parametrize("damage, message", BROKEN, ids=["missing", "garbled", "truncated"])
def test_unreadable_gds_is_an_error(tmp_path, kit, capsys, damage, message):
    path = write_case("m2e_0p24", tmp_path)
    damage(path)
    with pytest.raises(RulesError) as error:
        rules.check(path, kit)
    assert message in str(error.value)
    assert cli.main(["check-rules", "--kit", "sg13g2", "--gds", str(path)]) == 2
    captured = capsys.readouterr()
    assert message in captured.err and "RULES" not in captured.out


def test_gds_with_nothing_the_rules_read_is_an_error(tmp_path, kit):
    drawing = rules_cases.Drawing("boundary_only")
    drawing.box("boundary", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(RulesError, match="boundary_only has no shape on any layer the rules read"):
        rules.check(drawing.write(tmp_path), kit)


def test_gds_with_two_top_cells_is_an_error(tmp_path, kit):
    drawing = rules_cases.beside("two_tops", "met2", 0.40, 3.0, 0.24, 0.20, 1.1)
    drawing.layout.create_cell("other")
    with pytest.raises(RulesError, match="2 top cells, not one"):
        rules.check(drawing.write(tmp_path), kit)


@pytest.mark.parametrize("name, message", (("sky130", "kit sky130 has no [rulecheck] table"),
                                           ("nokit", "unknown kit 'nokit'")))
def test_command_refuses_a_kit_without_the_rules(tmp_path, capsys, name, message):
    path = write_case("m2e_0p24", tmp_path)
    assert cli.main(["check-rules", "--kit", name, "--gds", str(path)]) == 2
    captured = capsys.readouterr()
    assert message in captured.err and "RULES" not in captured.out


@pytest.mark.parametrize("damage, message", (
    (lambda table: table.pop("wide"),                        "[rulecheck] needs"),
    (lambda table: table.update(tie_reach_um="20"),          "[rulecheck] needs"),
    (lambda table: table["wide"][0].pop("space_um"),         "a garbled wide rule"),
    (lambda table: table["wide"][-1].update(not_in="ind2"),  "[layers] has no ind2"),
), ids=["no wide", "reach text", "no space", "unknown layer"])
def test_garbled_kit_table_is_an_error(tmp_path, kit, damage, message):
    broken = copy.deepcopy(kit)
    damage(broken["rulecheck"])
    with pytest.raises(KitError) as error:
        rules.check(write_case("m2e_0p24", tmp_path), broken)
    assert message in str(error.value)


def test_command_exits_by_the_report(tmp_path, capsys):
    inside = write_case("m2e_0p24", tmp_path)
    assert cli.main(["check-rules", "--kit", "sg13g2", "--gds", str(inside)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + len(RULES) and lines[-1] == "RULES PASS"

    past = write_case("m2e_0p23", tmp_path)
    assert cli.main(["check-rules", "--kit", "sg13g2", "--gds", str(past)]) == 2
    captured = capsys.readouterr()
    assert "FAIL  M2.e    met2       least space 0.230 um at (1.500, 0.515)" in captured.out
    assert captured.out.splitlines()[-1] == "RULES FAIL"
    assert "howlsize: a rule failed" in captured.err


# ------------------------------------------------------------------------------
# the kit file against the kit's deck
# ------------------------------------------------------------------------------
def test_rule_values_are_the_decks_defaults(kit):
    values = json.loads((DECK / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    table = kit["rulecheck"]
    assert table["tie_reach_um"] == values["LU_b"]
    for entry in table["wide"]:
        key = re.sub(r"^M[2-5]", "Mn", entry["rule"]).replace(".", "_")
        assert (entry["space_um"], entry["wider_um"], entry["run_um"]) == \
            (values[key], values[f"{key}_w"], values[f"{key}_cr"]), entry["rule"]


def test_layers_are_the_decks(kit):
    text = (DECK / "rule_decks" / "layers_def.drc").read_text()
    deck = {name: [int(layer), int(purpose)]
            for name, layer, purpose in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.MULTILINE)}
    roles = {"activ_drw": "diff", "psd_drw": "psdm", "nsd_block": "nsd_block", "nwell_drw": "nwell",
             "pwell_block": "pwell_block", "digisub_drw": "digisub", "ind_drw": "ind", "metal1_drw": "met1",
             "metal2_drw": "met2", "metal3_drw": "met3", "metal4_drw": "met4", "metal5_drw": "met5",
             "topmetal2_drw": "topmetal2"}
    for name, role in roles.items():
        assert kit["layers"][role] == deck[name], name
    setup = rules.settings(kit)
    assert set(setup["layers"]) == set(roles.values())


# ------------------------------------------------------------------------------
# the built SG13G2 cell, which `make test` draws before its sign-off
# ------------------------------------------------------------------------------
def test_built_sg13g2_cell_passes(kit):
    gds = ROOT / "build" / "sg13g2" / "gds" / "lcosc_core.gds"
    assert gds.is_file(), "no built SG13G2 layout; run make layout KIT=sg13g2"
    report = rules.check(gds, kit)
    assert report.passed, "\n".join(report.lines())
    assert [entry.rule for entry in report.items] == RULES
    assert 0 < item(report, "LU.b").figure <= 20.0
