# ------------------------------------------------------------------------------
# test_layoutcheck.py : own layout check on small SKY130 cells
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from howlsize import cli, layoutcheck
from howlsize.kits import load_kit
from howlsize.layoutcheck import LayoutCheckError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import layout_cases  # noqa: E402
from layout_cases import four_fingers, nmos_row, two_groups  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def run(case, kit):
    return layoutcheck.check(*case, kit)


def found(report, rule, name=None):
    items = [item for item in report.items if item.rule == rule and name in (None, item.name)]
    assert items, f"no {rule} item in\n" + "\n".join(report.lines())
    return items


def one(report, rule, name=None):
    items = found(report, rule, name)
    assert len(items) == 1, "\n".join(report.lines())
    return items[0]


def offsets(case, kit):
    geometry = layoutcheck.Geometry(case[0], kit)
    record = layoutcheck.read_record(case[1])
    report = layoutcheck.Report()
    rows = layoutcheck.match_rows(geometry, record, report)
    assert rows is not None, "\n".join(report.lines())
    return layoutcheck.check_centroids(geometry, record, rows, report)


# ------------------------------------------------------------------------------
# the regular row
# ------------------------------------------------------------------------------
def test_regular_row_passes_every_item(tmp_path, kit):
    report = run(nmos_row(tmp_path), kit)
    assert report.passed, "\n".join(report.lines())
    assert [item.rule for item in report.items] == ["rows", "ring", "contacts", "contacts", "centroid", "owners",
                                                    "dummy", "dummy"]
    assert report.lines()[-1] == "LAYOUT CHECK PASS: 8 of 8 items passed"


def test_pmos_row_in_its_n_ring_passes(tmp_path, kit):
    report = run(nmos_row(tmp_path, pmos_row=True), kit)
    assert report.passed, "\n".join(report.lines())
    ring = one(report, "ring", "n")
    assert "closed n+ tap, li and met1 loop on vdd, round all 6 PMOS gates" in ring.text
    assert "gate and both diffusions on vdd" in found(report, "dummy", "MP1/MP2")[0].text


# ------------------------------------------------------------------------------
# rings
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("steps", (0, 1))
def test_tap_ring_open_by_one_grid_step_fails(tmp_path, kit, steps):
    ring = one(run(nmos_row(tmp_path, ring_gap_steps=steps), kit), "ring", "p")
    if steps:
        assert not ring.passed
        assert ring.text == "no closed loop of p+ tap"
    else:
        assert ring.passed
        assert ring.text == "closed p+ tap, li and met1 loop on vss, round all 6 NMOS gates"


@pytest.mark.parametrize("layer", ("li", "met1"))
def test_metal_loop_open_by_one_grid_step_fails(tmp_path, kit, layer):
    ring = one(run(nmos_row(tmp_path, ring_gap_steps=1, gap_layer=layer), kit), "ring", "p")
    assert not ring.passed
    assert ring.text == f"the p+ tap loop has no closed loop of {layer} over it"


def test_gate_outside_the_ring_fails(tmp_path, kit):
    report = run(nmos_row(tmp_path, stray_gate=True), kit)
    assert one(report, "rows").passed
    ring = one(report, "ring", "p")
    assert not ring.passed
    assert ring.text.endswith("round 6 of 7 NMOS gates; 1 outside")


@pytest.mark.parametrize("label, words", (("vdd", "on vdd"), ("", "on no named net")), ids=("vdd", "unlabelled"))
def test_ring_met1_off_its_net_fails(tmp_path, kit, label, words):
    report = run(nmos_row(tmp_path, ring_label=label), kit)
    ring = one(report, "ring", "p")
    assert not ring.passed
    assert ring.text == f"the ring's met1 is {words}, not vss"
    assert not any(item.rule == "contacts" for item in report.items)


@pytest.mark.parametrize("cut, joins", (("licon", "tap to li"), ("mcon", "li to met1")))
@pytest.mark.parametrize("gap, passed", ((0.755, False), (0.745, True)))
def test_uncontacted_stretch_against_the_kit_limit(tmp_path, kit, cut, joins, gap, passed):
    assert kit["layoutcheck"]["ring_contact_gap_um"] == 0.75
    report = run(nmos_row(tmp_path, **{f"{cut}_gap_um": gap}), kit)
    items = {item.text.split()[4]: item for item in found(report, "contacts", "p")}
    assert set(items) == {"licon", "mcon"}
    item = items[cut]
    assert item.passed is passed
    assert item.figure == pytest.approx(gap, abs=1e-9)
    assert item.text == f"longest stretch without a {cut} ({joins}) {gap:.3f} um (at most 0.75 um)"
    other = items["mcon" if cut == "licon" else "licon"]
    assert other.passed and other.figure < 0.6


# ------------------------------------------------------------------------------
# centroids
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("steps, passed", ((1, True), (2, False)))
def test_centroid_offset_of_grid_steps(tmp_path, kit, steps, passed):
    item = one(run(nmos_row(tmp_path, centroid_shift_steps=steps), kit), "centroid", "MN1/MN2")
    assert item.passed is passed
    assert item.figure == pytest.approx(steps * 0.005, abs=1e-9)
    assert item.text == f"centroids {5.0 * steps:.1f} nm apart (at most 5 nm), 2 and 2 fingers"


def test_centroid_offset_of_four_unequal_fingers(tmp_path, kit):
    # Every finger is 1.00 um wide, so its gate area is its length times 1.00 um.
    #   MN1  left 0.95  L 0.15  centre 1.025  area 0.15
    #   MN2  left 1.50  L 0.30  centre 1.650  area 0.30
    #   MN2  left 2.20  L 0.15  centre 2.275  area 0.15
    #   MN1  left 2.75  L 0.20  centre 2.850  area 0.20
    # MN1 at (1.025 * 0.15 + 2.850 * 0.20) / 0.35 = 0.72375 / 0.35 = 2.0678571 um
    # MN2 at (1.650 * 0.30 + 2.275 * 0.15) / 0.45 = 0.83625 / 0.45 = 1.8583333 um
    # The rows share one height, so the offset is 2.0678571 - 1.8583333 = 0.2095238 um. Unweighted
    # centres would give 2.5 nm the other way, so the figure holds only with the areas.
    assert layout_cases.FOUR_FINGERS == (("MN1", 0.95, 0.15), ("MN2", 1.50, 0.30), ("MN2", 2.20, 0.15),
                                         ("MN1", 2.75, 0.20))
    item = one(run(four_fingers(tmp_path), kit), "centroid", "MN1/MN2")
    assert item.figure == pytest.approx(0.72375 / 0.35 - 0.83625 / 0.45, abs=1e-6)
    assert item.figure == pytest.approx(0.2095238, abs=1e-6)
    assert not item.passed
    assert item.text == "centroids 209.5 nm apart (at most 5 nm), 2 and 2 fingers"


@pytest.mark.parametrize("reverse", (False, True))
def test_worst_offset_of_two_groups_in_either_order(tmp_path, kit, reverse):
    measured = offsets(two_groups(tmp_path, first_shift_steps=1, second_shift_steps=2, reverse_groups=reverse), kit)
    assert list(measured) == (["MT/MD", "MN1/MN2"] if reverse else ["MN1/MN2", "MT/MD"])
    name, offset = layoutcheck.worst_offset(measured)
    assert name == "MT/MD"
    assert offset == pytest.approx(0.010, abs=1e-9)


@pytest.mark.parametrize("reverse", (False, True))
def test_worst_of_equal_offsets_is_the_first_group(tmp_path, kit, reverse):
    measured = offsets(two_groups(tmp_path, first_shift_steps=1, second_shift_steps=1, reverse_groups=reverse), kit)
    assert list(measured.values()) == pytest.approx([0.005, 0.005], abs=1e-9)
    assert layoutcheck.worst_offset(measured)[0] == ("MT/MD" if reverse else "MN1/MN2")


def test_worst_of_no_offset_is_an_error():
    with pytest.raises(LayoutCheckError, match="no centroid offset"):
        layoutcheck.worst_offset({})


# ------------------------------------------------------------------------------
# owners
# ------------------------------------------------------------------------------
def test_a_finger_wired_as_the_other_device_fails(tmp_path, kit):
    # the record names the last finger MN1, but its gate is on MN2's strap
    report = run(nmos_row(tmp_path, swap_wiring=True), kit)
    owners = one(report, "owners", "MN1/MN2")
    assert not owners.passed
    assert owners.text == "the fingers of MN1 sit on more than one gate net"
    assert one(report, "centroid", "MN1/MN2").passed


def test_the_regular_row_has_one_gate_net_a_device(tmp_path, kit):
    owners = one(run(nmos_row(tmp_path), kit), "owners", "MN1/MN2")
    assert owners.passed
    assert owners.text == "each device's fingers on one gate net, the two sides on different nets"


# ------------------------------------------------------------------------------
# dummies
# ------------------------------------------------------------------------------
def test_end_dummy_missing_from_the_gds_fails_the_row(tmp_path, kit):
    report = run(nmos_row(tmp_path, drop_end_dummy=True), kit)
    row = one(report, "rows", "nmos")
    assert not row.passed
    assert row.text == "5 gates in the GDS, 6 fingers in the record"
    for rule in ("centroid", "owners", "dummy"):
        item = one(report, rule, "MN1/MN2")
        assert not item.passed
        assert item.text == "row nmos does not match the record"
    assert not report.passed


@pytest.mark.parametrize("drop, owner", ((False, "MN1"), (True, None)))
def test_end_finger_that_is_no_dummy_in_the_record_fails(tmp_path, kit, drop, owner):
    report = run(nmos_row(tmp_path, drop_end_dummy=drop, right_end_owner=owner), kit)
    assert one(report, "rows", "nmos").passed
    left, right = found(report, "dummy", "MN1/MN2")
    assert left.passed
    assert not right.passed
    assert right.text == "the right end of MN1/MN2 is no dummy finger in the record"


def test_dummy_gate_on_another_net_fails(tmp_path, kit):
    left, right = found(run(nmos_row(tmp_path, dummy_gate_net="vbias"), kit), "dummy", "MN1/MN2")
    assert left.passed
    assert left.text == "left dummy: gate and both diffusions on vss"
    assert not right.passed
    assert right.text == "right dummy: gate on vbias"


def test_floating_dummy_gate_is_on_no_named_net(tmp_path, kit):
    right = found(run(nmos_row(tmp_path, dummy_gate_net=""), kit), "dummy", "MN1/MN2")[1]
    assert not right.passed
    assert right.text == "right dummy: gate on no named net"


# ------------------------------------------------------------------------------
# inputs that can't be checked
# ------------------------------------------------------------------------------
def garble_gds(gds, record):
    gds.write_text("this text file is no GDS\n")


def remove_gds(gds, record):
    gds.unlink()


def remove_record(gds, record):
    record.unlink()


def garble_record(gds, record):
    record.write_text("rows: nmos\n")


def reshape_record(gds, record):
    record.write_text('["rows", "groups", "rings"]\n')


BROKEN = (
    (remove_gds,     "no GDS "),
    (garble_gds,     "nmos_row.gds: KLayout can't read it"),
    (remove_record,  "no layout record "),
    (garble_record,  "nmos_row.fingers.json: not a layout record (JSONDecodeError"),
    (reshape_record, "nmos_row.fingers.json: not a layout record (TypeError"),
)


@pytest.mark.parametrize("damage, message", BROKEN, ids=[damage.__name__ for damage, _ in BROKEN])
def test_unreadable_input_is_an_error(tmp_path, kit, damage, message):
    gds, record = nmos_row(tmp_path)
    damage(gds, record)
    with pytest.raises(LayoutCheckError) as error:
        layoutcheck.check(gds, record, kit)
    assert message in str(error.value)


@pytest.mark.parametrize("damage, message", BROKEN, ids=[damage.__name__ for damage, _ in BROKEN])
def test_command_exits_on_unreadable_input(tmp_path, capsys, damage, message):
    gds, record = nmos_row(tmp_path)
    damage(gds, record)
    assert cli.main(["check-layout", "--kit", "sky130", "--gds", str(gds), "--record", str(record)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("howlsize: ")
    assert message in captured.err
    assert "LAYOUT CHECK" not in captured.out


def test_command_passes_and_fails_by_the_report(tmp_path, capsys):
    gds, _ = nmos_row(tmp_path / "closed")
    assert cli.main(["check-layout", "--kit", "sky130", "--gds", str(gds)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "LAYOUT CHECK PASS: 8 of 8 items passed"

    gds, _ = nmos_row(tmp_path / "open", ring_gap_steps=1)
    assert cli.main(["check-layout", "--kit", "sky130", "--gds", str(gds)]) == 2
    captured = capsys.readouterr()
    assert "FAIL  ring     p         no closed loop of p+ tap" in captured.out
    assert captured.out.splitlines()[-1] == "LAYOUT CHECK FAIL: 5 of 6 items passed"
    assert "howlsize: the layout check failed" in captured.err


# ------------------------------------------------------------------------------
# the built SKY130 cell
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert shutil.which("klayout"), "klayout is not on the path"
    out = tmp_path_factory.mktemp("built") / "lcosc_core.gds"
    build = subprocess.run(["klayout", "-zz", "-r", "src/howlsize/layout/build.py",
                            "-rd", "design=designs/lcosc_sky130.toml", "-rd", f"out={out}"],
                           cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    return out


def test_built_sky130_layout_passes(built, kit):
    out = built
    report = layoutcheck.check(out, layoutcheck.record_path(out), kit)
    assert report.passed, "\n".join(report.lines())
    assert len(report.items) == 21
    assert report.lines()[-1] == "LAYOUT CHECK PASS: 21 of 21 items passed"


def test_a_record_of_another_cell_is_refused(tmp_path, kit):
    gds, record = nmos_row(tmp_path)
    record.write_text(record.read_text().replace('"cell": "nmos_row"', '"cell": "other_cell"'))
    with pytest.raises(LayoutCheckError, match="the record is of cell other_cell, the GDS's top cell is nmos_row"):
        layoutcheck.check(gds, record, kit)


# ------------------------------------------------------------------------------
# damage draw
# ------------------------------------------------------------------------------
def damage(*arguments):
    return subprocess.run([sys.executable, "doc/layout_damage.py", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})


def test_damage_draw_scores_a_fixed_draw(built, tmp_path):
    first = damage("--seed", "7", "--count", "8", "--gds", str(built), "--out", str(tmp_path / "first"))
    again = damage("--seed", "7", "--count", "8", "--gds", str(built), "--out", str(tmp_path / "again"))
    assert first.returncode == 0, first.stdout + first.stderr
    assert first.stdout.replace(str(tmp_path / "first"), "") == again.stdout.replace(str(tmp_path / "again"), "")
    total = next(line for line in first.stdout.splitlines() if line.startswith("all "))
    drawn, caught, survived, crashed = map(int, total.split()[1:5])
    assert (drawn, crashed) == (8, 0) and caught + survived == 8


def test_damage_draw_fails_without_its_gds(tmp_path):
    missing = damage("--seed", "7", "--count", "8", "--gds", str(tmp_path / "none.gds"))
    assert missing.returncode != 0
    assert "none" in missing.stdout + missing.stderr



# ------------------------------------------------------------------------------
# a kit whose taps and diffusion share a layer
# ------------------------------------------------------------------------------
def test_shared_activ_keeps_source_and_drain_apart(tmp_path):
    """On SG13G2 diff and tap are both Activ: the channel under GatPoly must still part the nets."""
    import klayout.db as db
    kit = load_kit("sg13g2")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("shared_activ")

    def box(name, x0, y0, x1, y1, table=kit["layers"]):
        cell.shapes(layout.layer(*table[name])).insert(db.Box(x0, y0, x1, y1))

    box("diff", 0, 0, 1000, 2000)
    box("poly", 400, -300, 580, 2300)
    for x0, net in ((70, "a"), (770, "b")):
        box("licon", x0, 900, x0 + 160, 1060)
        box("met1", x0 - 50, 850, x0 + 210, 1110)
        cell.shapes(layout.layer(*kit["layers"]["label"]["met1"])).insert(db.Text(net, db.Trans(x0 + 80, 980)))
    path = tmp_path / "shared_activ.gds"
    layout.write(str(path))

    geometry = layoutcheck.Geometry(path, kit)
    assert geometry.net_at("sd", 150, 500) == "a"
    assert geometry.net_at("sd", 850, 500) == "b"
    assert geometry.net_at("tap", 150, 500) == "a"
    assert geometry.net_id("met1", 150, 980) != geometry.net_id("met1", 850, 980)


# ------------------------------------------------------------------------------
# the built SG13G2 cell, which `make test` draws before its sign-off
# ------------------------------------------------------------------------------
def test_built_sg13g2_layout_passes():
    gds = ROOT / "build" / "sg13g2" / "gds" / "lcosc_core.gds"
    assert gds.is_file(), "no built SG13G2 layout; run make layout KIT=sg13g2"
    report = layoutcheck.check(gds, layoutcheck.record_path(gds), load_kit("sg13g2"))
    assert report.passed, "\n".join(report.lines())
    assert {item.rule for item in report.items} == {"rows", "ring", "contacts", "centroid", "owners", "dummy"}
