# ------------------------------------------------------------------------------
# test_layout_primitives.py : SKY130 primitives and floorplan of lcosc_core
# ------------------------------------------------------------------------------

import copy
import shutil
import subprocess
from pathlib import Path

import pytest

import klayout.db as db

from howlsize.design import DesignError, drawn_fingers, load_design
from howlsize.kits import KitError, load_kit
from howlsize.layout import build as build_script
from howlsize.layout.floorplan import CIRCUIT, Channel, Parts, build, centroid_order, drop_vias, paired_island, route_layers
from howlsize.layout.geometry import LayoutError, Sheet
from howlsize.layout.primitives import Island, column_widths, mim, ring, via_stack

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
DUMMIES = 6


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def cell(design, kit):
    return build(design, kit)


def gates(sheet):
    return (sheet.region("poly") & sheet.region("diff")).merged()


def um(value):
    return value * 1e-3


# ------------------------------------------------------------------------------
# MOS
# ------------------------------------------------------------------------------
def test_pair_island_has_the_design_fingers_at_the_pitch(design, kit):
    mp = design["devices"]["mp"]
    sheet = Sheet(kit, "island")
    island = paired_island(Island, "pmos", mp, centroid_order(mp["fingers"] // 2), CIRCUIT["mp"], "vdd", lambda net: "up")
    island.draw(sheet, 0.0, 0.0)
    found = sorted(gates(sheet).each(), key=lambda polygon: polygon.bbox().left)
    assert len(found) == 2 * mp["fingers"] + 2
    inner, _, _ = column_widths(sheet, mp["l_um"])
    lefts = [um(polygon.bbox().left) for polygon in found[1:-1]]
    steps = {round(b - a, 4) for a, b in zip(lefts, lefts[1:])}
    assert steps == {round(mp["l_um"] + inner, 4)}
    for polygon in found:
        assert um(polygon.bbox().width()) == pytest.approx(mp["l_um"])
        assert um(polygon.bbox().height()) == pytest.approx(mp["finger_w_um"])


def test_pair_island_ends_on_its_rail_with_matched_centroids(design):
    mn = design["devices"]["mn"]
    island = paired_island(Island, "nmos", mn, centroid_order(mn["fingers"] // 2), CIRCUIT["mn"], "vss", lambda net: "up")
    assert island.sds[0] == island.sds[-1] == "vss"
    assert island.gates[0] == island.gates[-1] == ("vss", 1)
    order = centroid_order(mn["fingers"] // 2)
    centres = [sum(i for i, owner in enumerate(order) if owner == side) / order.count(side) for side in (0, 1)]
    assert centres[0] == centres[1]


def contacted_ends(sheet, island):
    """For each finger of a drawn island, whether its poly reaches a licon below and above the diffusion."""
    x0, y0, x1, y1 = (round(value * 1000) for value in island.drawn)
    poly = sheet.region("poly").merged()
    licons = sheet.region("licon") - sheet.region("diff")
    found = []
    for finger in sorted((gates(sheet) & db.Region(db.Box(x0, y0, x1, y1))).each(), key=lambda polygon: polygon.bbox().left):
        mine = poly.interacting(db.Region(finger))
        cuts = [cut.bbox() for cut in (licons & mine).each()]
        found.append((any(cut.top <= y0 for cut in cuts), any(cut.bottom >= y1 for cut in cuts)))
    return found


def test_every_pair_finger_has_a_gate_contact_at_both_ends(cell):
    for row, position in (("pmos", 0), ("nmos", 1)):
        island = cell.plan["rows"][row][position]
        pairs = [count == 2 for _, count in island.gates for _ in range(count)]
        ends = contacted_ends(cell, island)
        assert len(ends) == len(pairs) and sum(pairs) > 0
        for paired, (below, above) in zip(pairs, ends):
            assert below
            assert above == paired


def test_one_ended_island_has_no_far_contact(design, kit):
    mn = design["devices"]["mn"]
    sheet = Sheet(kit, "island")
    island = paired_island(Island, "nmos", mn, centroid_order(mn["fingers"] // 2), CIRCUIT["mn"], "vss", lambda net: "up")
    island.draw(sheet, 0.0, 0.0)
    assert all(below and not above for below, above in contacted_ends(sheet, island))


def test_boxed_drains_leave_on_met3(design, kit):
    mp = design["devices"]["mp"]
    sheet = Sheet(kit, "island")
    island = paired_island(Island, "pmos", mp, centroid_order(mp["fingers"] // 2), CIRCUIT["mp"], "vdd", lambda net: "up", ends=2)
    terminals = island.draw(sheet, 0.0, 0.0)
    lifted = [terminal for terminal in terminals if terminal[5] == "met3"]
    assert len(lifted) == mp["fingers"]
    assert {terminal[0] for terminal in lifted} == {"tankp", "tankn"}
    assert all(terminal[4] == "up" for terminal in lifted)
    assert not sheet.region("via2").is_empty()


def test_gate_ends_other_than_one_or_two_fail(design):
    mn = design["devices"]["mn"]
    with pytest.raises(LayoutError, match="both ends"):
        Island("nmos", mn["finger_w_um"], mn["l_um"], ["s", "d", "s"], [("g", 2)], ["up"] * 3, ends=3)


def test_cell_counts_every_finger_and_dummy(design, cell, kit):
    expected = sum(device["fingers"] * len(device["names"]) for device in design["devices"].values())
    assert gates(cell).count() == expected + DUMMIES
    # the sizer's finger cap counts the kit's dummy figure, which must be the layout's own
    assert gates(cell).count() == drawn_fingers(design, kit)


def test_finger_count_and_length_follow_the_design_file(design, kit):
    changed = copy.deepcopy(design)
    changed["devices"]["mn"]["fingers"] += 4
    changed["devices"]["mt"]["l_um"] = 0.6
    changed["devices"]["md"]["l_um"] = 0.6
    sheet = build(changed, kit)
    expected = sum(device["fingers"] * len(device["names"]) for device in changed["devices"].values())
    assert gates(sheet).count() == expected + DUMMIES
    lengths = [um(polygon.bbox().width()) for polygon in gates(sheet).each()]
    assert lengths.count(0.6) == changed["devices"]["mt"]["fingers"] + changed["devices"]["md"]["fingers"] + 2


@pytest.mark.parametrize("mt_w, md_w", [(6.0, 3.0), (6.0, 6.0)])
def test_tail_of_unlike_or_like_fingers_keeps_every_finger(design, kit, mt_w, md_w):
    # 6 and 3 um are widths no other device of the design has, so each height counts one role
    changed = copy.deepcopy(design)
    changed["devices"]["mt"]["finger_w_um"] = mt_w
    changed["devices"]["md"]["finger_w_um"] = md_w
    sheet = build(changed, kit)
    expected = sum(device["fingers"] * len(device["names"]) for device in changed["devices"].values())
    assert gates(sheet).count() == expected + DUMMIES
    heights = [um(polygon.bbox().height()) for polygon in gates(sheet).each()]
    mt, md = changed["devices"]["mt"]["fingers"], changed["devices"]["md"]["fingers"]
    if mt_w == md_w:
        assert heights.count(mt_w) == mt + md + 2
    else:
        assert heights.count(mt_w) == mt + 2 and heights.count(md_w) == md


# ------------------------------------------------------------------------------
# MIM, rings and vias
# ------------------------------------------------------------------------------
def test_mim_pair_area_follows_the_design_file(design, cell):
    cfix = design["cfix"]
    capm = cell.region("capm").merged()
    assert capm.count() == 2
    for polygon in capm.each():
        box = polygon.bbox()
        assert (um(box.width()), um(box.height())) == pytest.approx((cfix["w_um"], cfix["l_um"]))
    plates = cell.region("met3").merged()
    for polygon in capm.each():
        assert (plates & db.Region(polygon)).area() == polygon.area()


def test_lone_mim_is_enclosed_and_contacted(kit):
    sheet = Sheet(kit, "mim")
    drawn = mim(sheet, 0.0, 0.0, 5.0, 4.0)
    rules = kit["rules"]
    assert drawn["plate"] == pytest.approx((-rules["capm_met3_enclosure"], -rules["capm_met3_enclosure"], 5.14, 4.14))
    assert sheet.region("via3").count() > 0
    assert (sheet.region("via3") - sheet.region("capm").sized(-round(rules["capm_via3_enclosure"] * 1000))).is_empty()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_rings_are_closed_round_their_rows(cell, kind):
    outer = cell.plan["rings"][kind]
    taps = cell.region("tap").merged()
    mine = [polygon for polygon in taps.each() if um(polygon.bbox().left) == pytest.approx(outer[0])
            and um(polygon.bbox().bottom) == pytest.approx(outer[1])]
    assert len(mine) == 1 and mine[0].holes() == 1
    hole = db.Region(db.Polygon(list(mine[0].each_point_hole(0))))
    rows = ("tail", "nmos") if kind == "p" else ("pmos",)
    for row in rows:
        x0, y0, x1, y1 = cell.plan["rows_drawn"][row]
        box = db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
        assert (box - hole).is_empty()


def test_ring_with_a_gap_is_not_closed(kit):
    sheet = Sheet(kit, "ring")
    ring(sheet, "p", (0.0, 0.0, 6.0, 5.0))
    assert [polygon.holes() for polygon in sheet.region("tap").merged().each()] == [1]
    cut = sheet.region("tap") - db.Region(db.Box(2000, -100, 2500, 600))
    assert [polygon.holes() for polygon in cut.merged().each()] == [0]


def test_via_stack_joins_li_to_met4(kit):
    sheet = Sheet(kit, "stack")
    via_stack(sheet, (0.0, 0.0, 1.0, 1.0), upper="met4")
    for name in ("li", "met1", "met2", "met3", "met4", "mcon", "via1", "via2", "via3"):
        assert not sheet.region(name).is_empty(), name
    with pytest.raises(LayoutError):
        via_stack(sheet, (0.0, 0.0, 1.0, 1.0), "met3", "met1")


def test_every_port_is_labelled_on_its_metal(cell):
    found = {}
    for purpose_layer, metal in (("met1", "met1"), ("met3", "met3")):
        shapes = cell.cell.shapes(cell.index(purpose_layer, "label"))
        for shape in shapes.each():
            text = shape.text
            point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not (point & cell.region(metal)).is_empty(), text.string
            found[text.string] = metal
    assert found == {"tankp": "met3", "tankn": "met3", "en": "met3", "ibias": "met3", "vdd": "met1", "vss": "met1"}


# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
def test_every_signal_net_is_routed(cell):
    assert {net for net, _, _ in cell.plan["routed"]} == {"tankp", "tankn", "tail", "ibias", "en", "enb", "vg"}


def test_tank_pair_is_a_wide_mirror_image(cell, kit):
    axis = round(cell.plan["axis"] * 1000)

    def shapes(net):
        return sorted((layer, tuple(round(value * 1000) for value in box))
                      for name, layer, box in cell.plan["routed"] if name == net)

    image = sorted((layer, (2 * axis - box[2], box[1], 2 * axis - box[0], box[3])) for layer, box in shapes("tankp"))
    assert image and image == shapes("tankn")
    columns = [box for layer, box in shapes("tankp") if layer == "met3"]
    assert columns and all(um(box[2] - box[0]) >= kit["rules"]["tank_spine_width"] for box in columns)


def test_tail_runs_on_one_track_under_its_label(cell):
    tail = [box for net, layer, box in cell.plan["routed"] if net == "tail" and layer == "met2"]
    assert len({(box[1], box[3]) for box in tail}) == 1
    labels = [shape.text for shape in cell.cell.shapes(cell.index("met2", "label")).each()]
    assert [text.string for text in labels] == ["tail"]
    x, y = um(labels[0].x), um(labels[0].y)
    assert any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in tail)


def test_rule_off_the_router_pitch_fails_clearly(design, kit):
    changed = copy.deepcopy(kit)
    changed["rules"]["tank_wire_width"] = 2.02
    with pytest.raises(LayoutError, match="tank_wire_width.*route_pitch"):
        build(design, changed)


def test_gathered_net_on_met3_fails_clearly(kit):
    sheet = Sheet(kit, "channel")
    channel = Channel(sheet, "middle", 0.0, {"tail"})
    channel.drops["tail"] = [(1.0, 1.26, "met3")]
    with pytest.raises(LayoutError, match="tail.*met3"):
        drop_vias(sheet, channel)


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
def test_missing_design_file_fails_clearly(tmp_path):
    with pytest.raises(DesignError, match="no design file"):
        build_script.write(tmp_path / "none.toml", tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_garbled_design_file_fails_clearly(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[design\ncell = lcosc_core\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        build_script.write(garbled, tmp_path / "out.gds")
    broken = tmp_path / "broken.toml"
    broken.write_text(DESIGN.read_text().replace("[devices.moff]", "[devices.moff_gone]"))
    with pytest.raises(DesignError, match="moff"):
        build_script.write(broken, tmp_path / "out.gds")


def test_kit_without_rules_fails_clearly(design, kit):
    bare = {key: value for key, value in kit.items() if key != "rules"}
    with pytest.raises(LayoutError, match="rules"):
        build(design, bare)


def test_build_writes_the_gds(tmp_path):
    out = tmp_path / "gds" / "lcosc_core.gds"
    build_script.write(DESIGN, out)
    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.each_cell()] == ["lcosc_core"]


def test_klayout_run_fails_on_a_missing_design(tmp_path):
    assert shutil.which("klayout"), "klayout is not on the path"
    script = ROOT / "src" / "howlsize" / "layout" / "build.py"
    run = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"design={tmp_path / 'none.toml'}",
                          "-rd", f"out={tmp_path / 'out.gds'}"], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "no design file" in run.stdout + run.stderr


# ------------------------------------------------------------ kit drawing -----

def test_a_kit_missing_a_routing_layer_fails_with_its_name():
    kit = copy.deepcopy(load_kit("sky130"))
    del kit["layers"]["met3"]
    with pytest.raises(LayoutError, match="the routing layer met3 is not in \\[layers\\]"):
        route_layers(kit)


def test_a_routing_rule_that_is_missing_fails_with_its_name():
    kit = copy.deepcopy(load_kit("sky130"))
    del kit["rules"]["spine_width"]
    with pytest.raises(LayoutError, match="lacks 'spine_width'"):
        route_layers(kit)


def test_the_sky130_router_layers():
    layers, cut = route_layers(load_kit("sky130"))
    assert [(layer["name"], layer["direction"]) for layer in layers] == [("met2", "h"), ("met3", "v")]
    assert cut["cut"] == "via2" and cut["size_um"] == pytest.approx(0.2)


def test_an_unknown_drawing_fails():
    kit = copy.deepcopy(load_kit("sky130"))
    kit["layout"]["drawing"] = "nokit"
    with pytest.raises(LayoutError, match="drawing is one of own"):
        Parts(kit)


def test_a_design_on_nokit_is_refused(tmp_path):
    text = DESIGN.read_text().replace('kit      = "sky130"', 'kit      = "nokit"')
    assert 'kit      = "nokit"' in text
    (tmp_path / "nokit.toml").write_text(text)
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        build_script.write(tmp_path / "nokit.toml", tmp_path / "nokit.gds")
