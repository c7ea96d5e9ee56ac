# ------------------------------------------------------------------------------
# test_layoutcheck.py : own layout check on small SKY130 and SG13G2 cells
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from howlsize import cli, layoutcheck
from howlsize.kits import KitError, load_kit
from howlsize.layoutcheck import LayoutCheckError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import layout_cases  # noqa: E402
from layout_cases import four_fingers, nmos_row, two_groups  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


KITS = ("sky130", "sg13g2")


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
    assert [item.rule for item in report.items] == ["rows", "ring", "contacts", "contacts", "contacts", "contacts",
                                                    "centroid", "owners", "dummy", "dummy"]
    assert report.lines()[-1] == "LAYOUT CHECK PASS: 10 of 10 items passed"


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


def contacts(report, ring="p"):
    """The contact items of a ring by (cut, where), where is "side" or "corner"."""
    items = {}
    for item in found(report, "contacts", ring):
        words = item.text.split()
        items[(words[4], "side" if "along a side" in item.text else "corner")] = item
    return items


# kit, cut, what it joins, pitch of [rules], corner bound of [layoutcheck]
RING_CUTS = (("sky130", "licon", "tap to li", 0.34, 0.63), ("sky130", "mcon", "li to met1", 0.36, 0.67),
             ("sg13g2", "licon", "tap to met1", 0.34, 0.52))


@pytest.mark.parametrize("kit_name, cut, joins, pitch, corner", RING_CUTS, ids=[f"{k}-{c}" for k, c, *_ in RING_CUTS])
def test_ring_cut_bounds_come_from_the_kit(kit_name, cut, joins, pitch, corner):
    kit = load_kit(kit_name)
    rules = kit["rules"]
    assert rules[f"{cut}_size"] + rules[f"{cut}_space"] == pytest.approx(pitch, abs=1e-9)
    entry = next(entry for entry in layoutcheck.settings(kit)["ring_cuts"] if entry["cut"] == cut)
    assert entry == {"cut": cut, "joins": joins, "pitch": pitch, "corner": corner}


@pytest.mark.parametrize("kit_name, cut, joins, pitch, corner", RING_CUTS, ids=[f"{k}-{c}" for k, c, *_ in RING_CUTS])
@pytest.mark.parametrize("step, passed", ((0.005, False), (-0.005, True)), ids=("past", "inside"))
def test_stretch_along_a_side_against_one_pitch(tmp_path, kit_name, cut, joins, pitch, corner, step, passed):
    gap = round(pitch + step, 3)
    report = run(nmos_row(tmp_path, kit=kit_name, cut_gaps={cut: gap}), load_kit(kit_name))
    items = contacts(report)
    item = items[(cut, "side")]
    assert item.passed is passed
    assert item.figure == pytest.approx(gap, abs=1e-9)
    assert item.text.startswith(f"longest stretch without a {cut} ({joins}) along a side {gap:.3f} um at (")
    assert item.text.endswith(f"(at most {pitch:g} um)")
    assert all(other.passed for key, other in items.items() if key != (cut, "side"))


@pytest.mark.parametrize("kit_name, cut, joins, pitch, corner", RING_CUTS, ids=[f"{k}-{c}" for k, c, *_ in RING_CUTS])
@pytest.mark.parametrize("step, passed", ((0.005, False), (-0.005, True)), ids=("past", "inside"))
def test_stretch_round_a_corner_against_the_kit_bound(tmp_path, kit_name, cut, joins, pitch, corner, step, passed):
    gap = round(corner + step, 3)
    report = run(nmos_row(tmp_path, kit=kit_name, corner_gaps={cut: gap}), load_kit(kit_name))
    items = contacts(report)
    item = items[(cut, "corner")]
    assert item.passed is passed
    assert item.figure == pytest.approx(gap, abs=1e-9)
    assert item.text.endswith(f"(at most {corner:g} um)")
    assert all(other.passed for key, other in items.items() if key != (cut, "corner"))


# ------------------------------------------------------------------------------
# rings drawn by the layout generator
# ------------------------------------------------------------------------------
def generator_ring(kit_name, width, height):
    """The generator's own n ring of the given outer size, as its tap loop and its cut regions."""
    import klayout.db as db
    from howlsize.layout import primitives, sg13g2_primitives
    from howlsize.layout.geometry import Sheet
    kit = load_kit(kit_name)
    sheet = Sheet(kit, "ring")
    (primitives if kit_name == "sky130" else sg13g2_primitives).ring(sheet, "n", (0.0, 0.0, width, height))
    loop = layoutcheck.ring_loops(db.Region(sheet.cell.begin_shapes_rec(sheet.index("tap"))).merged())[0]
    cuts = {entry["cut"]: db.Region(sheet.cell.begin_shapes_rec(sheet.index(entry["cut"]))).merged()
            for entry in layoutcheck.settings(kit)["ring_cuts"]}
    return kit, loop, cuts


def worst(kit, cut, loop, region):
    """The longest side and corner stretches in um of one cut layer, and their bounds."""
    import klayout.db as db
    entry = next(entry for entry in layoutcheck.settings(kit)["ring_cuts"] if entry["cut"] == cut)
    stretches = layoutcheck.cut_stretches(loop, db.Polygon(list(loop.each_point_hole(0))), region)
    side = max(stretch["length"] for stretch in stretches if stretch["side"]) / 1000
    corners = [stretch["length"] / 1000 for stretch in stretches if not stretch["side"]]
    return side, corners, entry["pitch"], entry["corner"]


# the outer sizes in um whose arrays leave the most room at a corner, found by stepping the
# ring sides through 4.0 to 4.37 um on the grid
MOST_ROOM = (("sky130", "licon", 4.145, 4.045), ("sky130", "mcon", 4.005, 4.245), ("sg13g2", "licon", 4.035, 4.035))
LEAST_ROOM = (("sky130", "licon", 4.15, 4.05), ("sky130", "mcon", 4.01, 4.25), ("sg13g2", "licon", 4.04, 4.04))


@pytest.mark.parametrize("kit_name, cut, width, height", MOST_ROOM, ids=[f"{k}-{c}" for k, c, *_ in MOST_ROOM])
def test_generator_ring_with_the_most_room_at_a_corner_passes(kit_name, cut, width, height):
    kit, loop, cuts = generator_ring(kit_name, width, height)
    side, corners, pitch, corner = worst(kit, cut, loop, cuts[cut])
    assert side < pitch
    assert max(corners) == pytest.approx(corner, abs=1e-9)


@pytest.mark.parametrize("kit_name", KITS)
def test_generator_ring_misses_no_single_cut(kit_name):
    import klayout.db as db
    kit, loop, cuts = generator_ring(kit_name, 6.0, 5.0)
    for cut, region in cuts.items():
        side, corners, pitch, corner = worst(kit, cut, loop, region)
        assert side < pitch and max(corners) <= corner
        # every corner here leaves some room, so one cut missing beside it shows
        assert min(corners) > corner - pitch + 1e-9
        for box in region.each():
            side, corners, _, _ = worst(kit, cut, loop, region - db.Region(box))
            assert side > pitch or max(corners) > corner, f"{cut} at {box} missing passes"


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as howlsize:tests:layoutcheck/ring_corner_cut: "
                                       "where both arrays leave no room at a corner, one cut missing beside it "
                                       "leaves exactly the corner bound")
@pytest.mark.parametrize("kit_name, cut, width, height", LEAST_ROOM, ids=[f"{k}-{c}" for k, c, *_ in LEAST_ROOM])
def test_generator_ring_with_no_room_at_a_corner_misses_a_cut(kit_name, cut, width, height):
    import klayout.db as db
    kit, loop, cuts = generator_ring(kit_name, width, height)
    region = cuts[cut]
    hole = db.Polygon(list(loop.each_point_hole(0)))
    stretches = layoutcheck.cut_stretches(loop, hole, region)
    tightest = min((stretch for stretch in stretches if not stretch["side"]), key=lambda stretch: stretch["length"])
    x, y = tightest["at"]
    beside = min(region.each(), key=lambda box: (box.bbox().center().x - x) ** 2 + (box.bbox().center().y - y) ** 2)
    side, corners, pitch, corner = worst(kit, cut, loop, region - db.Region(beside))
    assert side > pitch or max(corners) > corner


@pytest.mark.parametrize("spaces", ([(1 / 3, 0.30), (2 / 3, 0.25)], [(1 / 3, 0.25), (2 / 3, 0.30)]),
                         ids=("longer_first", "longer_second"))
def test_longest_of_two_unequal_side_stretches_in_either_order(tmp_path, kit, spaces):
    items = contacts(run(nmos_row(tmp_path, open_spaces=spaces), kit))
    for cut in ("licon", "mcon"):
        assert items[(cut, "side")].figure == pytest.approx(0.30, abs=1e-9)
        assert items[(cut, "side")].passed


@pytest.mark.parametrize("kit_name", KITS)
def test_regular_ring_stretches(tmp_path, kit_name):
    items = contacts(run(nmos_row(tmp_path, kit=kit_name), load_kit(kit_name)))
    cuts = ("licon", "mcon") if kit_name == "sky130" else ("licon",)
    assert set(items) == {(cut, where) for cut in cuts for where in ("side", "corner")}
    for cut in cuts:
        assert items[(cut, "corner")].figure == pytest.approx(0.30, abs=1e-9)
        assert items[(cut, "side")].figure < 0.2
        assert all(item.passed for item in items.values())


# ------------------------------------------------------------------------------
# well
# ------------------------------------------------------------------------------
def well_item(report):
    return one(report, "well", "n")


@pytest.mark.parametrize("kit_name", KITS)
def test_well_pulled_back_over_half_the_tap_fails(tmp_path, kit_name):
    kit = load_kit(kit_name)
    report = run(nmos_row(tmp_path, kit=kit_name, pullbacks=[("right", -0.205, None)]), kit)
    item = well_item(report)
    assert not item.passed
    assert item.figure == pytest.approx(-0.205, abs=1e-9)
    bound = kit["layoutcheck"]["nwell_tap_enclosure_um"]
    assert item.text == f"least NWell enclosure of the n+ tap -0.205 um at (5.109, 7.680) (at least {bound:g} um)"
    # the tap loop left in NWell is still closed, so only the new item sees the damage
    assert [item.rule for item in report.items if not item.passed] == ["well"]


@pytest.mark.parametrize("kit_name", KITS)
def test_well_of_the_regular_ring_passes(tmp_path, kit_name):
    kit = load_kit(kit_name)
    item = well_item(run(nmos_row(tmp_path, kit=kit_name, pmos_row=True), kit))
    assert item.passed
    assert item.figure == pytest.approx(kit["rules"]["nwell_enclosure"], abs=1e-9)


@pytest.mark.parametrize("kit_name, bound", (("sky130", 0.18), ("sg13g2", 0.24)))
@pytest.mark.parametrize("step, passed", ((-0.005, False), (0.0, True)), ids=("past", "at"))
def test_well_enclosure_against_the_kit_rule(tmp_path, kit_name, bound, step, passed):
    kit = load_kit(kit_name)
    assert kit["layoutcheck"]["nwell_tap_enclosure_um"] == bound
    enclosure = round(bound + step, 3)
    item = well_item(run(nmos_row(tmp_path, kit=kit_name, well_um=0.40, pullbacks=[("top", enclosure, 0.5)]), kit))
    assert item.passed is passed
    assert item.figure == pytest.approx(enclosure, abs=1e-9)


@pytest.mark.parametrize("right, left", ((0.10, 0.15), (0.15, 0.10), (-0.10, -0.20), (-0.20, -0.10)))
def test_least_of_two_unequal_pull_backs_in_either_order(tmp_path, kit, right, left):
    item = well_item(run(nmos_row(tmp_path, well_um=0.40, pullbacks=[("right", right, 0.5), ("left", left, 0.5)]), kit))
    least = min(right, left)
    assert not item.passed
    assert item.figure == pytest.approx(least, abs=1e-9)
    side = "right" if right < left else "left"
    x = {"right": 5.110, "left": -1.410}[side]
    where = item.text.split(" at (")[1].split(")")[0]
    assert float(where.split(",")[0]) == pytest.approx(x, abs=0.002)


def test_a_missing_well_fails_the_n_ring(tmp_path, kit):
    import klayout.db as db
    gds, record = nmos_row(tmp_path, pmos_row=True)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*kit["layers"]["nwell"])).clear()
    layout.write(str(gds))
    report = run((gds, record), kit)
    assert one(report, "ring", "n").text == "no closed loop of n+ tap"
    assert not found(report, "rows", "pmos")[0].passed
    assert not report.passed


@pytest.mark.parametrize("key, value", (("nwell_tap_enclosure_um", None), ("nwell_tap_enclosure_um", "0.18"),
                                        ("nwell_tap_enclosure_um", 0.0), ("ring_cuts", [["licon", "tap to li"]]),
                                        ("ring_cuts", [["licon", "tap to li", "wide"]])),
                         ids=("well_missing", "well_text", "well_zero", "corner_missing", "corner_text"))
def test_a_garbled_kit_table_is_an_error(tmp_path, kit, key, value):
    table = {name: entry for name, entry in kit["layoutcheck"].items() if name != key}
    if value is not None:
        table[key] = value
    broken = dict(kit, layoutcheck=table)
    with pytest.raises(KitError):
        layoutcheck.check(*nmos_row(tmp_path), broken)


def test_a_ring_cut_without_its_drawing_rule_is_an_error(tmp_path, kit):
    broken = dict(kit, rules={name: value for name, value in kit["rules"].items() if name != "mcon_space"})
    with pytest.raises(KitError, match="mcon_space"):
        layoutcheck.check(*nmos_row(tmp_path), broken)


# ------------------------------------------------------------------------------
# gates in and out of nwell
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
def test_pmos_row_notched_under_its_lower_half_fails(tmp_path, kit_name):
    report = run(nmos_row(tmp_path, kit=kit_name, notch_pmos=True), load_kit(kit_name))
    row = one(report, "rows", "pmos")
    assert not row.passed
    assert row.text == "6 of 6 gates not wholly in nwell (6 partly, 0 outside), the first at (0.475, 7.510)"
    assert [item.rule for item in report.items if not item.passed] == ["rows"]


@pytest.mark.parametrize("kit_name", KITS)
def test_pmos_row_wholly_in_its_well_passes(tmp_path, kit_name):
    report = run(nmos_row(tmp_path, kit=kit_name, pmos_row=True), load_kit(kit_name))
    assert one(report, "rows", "pmos").text == "6 gates, as the record lists"
    assert report.passed, "\n".join(report.lines())


@pytest.mark.parametrize("kit_name", KITS)
def test_nmos_row_half_under_nwell_fails(tmp_path, kit_name):
    report = run(nmos_row(tmp_path, kit=kit_name, well_over_nmos=True), load_kit(kit_name))
    row = one(report, "rows", "nmos")
    assert not row.passed
    assert row.text == "6 of 6 gates in nwell (6 partly, 0 wholly), the first at (0.475, 0.500)"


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
    assert capsys.readouterr().out.splitlines()[-1] == "LAYOUT CHECK PASS: 10 of 10 items passed"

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
    assert len(report.items) == 26
    assert report.lines()[-1] == "LAYOUT CHECK PASS: 26 of 26 items passed"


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


def test_damage_draw_runs_on_the_built_sg13g2_cell(tmp_path):
    gds = ROOT / "build" / "sg13g2" / "gds" / "lcosc_core.gds"
    assert gds.is_file(), "no built SG13G2 layout; run make layout KIT=sg13g2"
    draw = damage("--kit", "sg13g2", "--seed", "7", "--count", "12", "--gds", str(gds), "--out", str(tmp_path))
    assert draw.returncode == 0, draw.stdout + draw.stderr
    total = next(line for line in draw.stdout.splitlines() if line.startswith("all "))
    drawn, caught, survived, crashed = map(int, total.split()[1:5])
    assert (drawn, crashed) == (12, 0) and caught + survived == 12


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
    assert {item.rule for item in report.items} == {"rows", "ring", "contacts", "well", "centroid", "owners", "dummy"}
