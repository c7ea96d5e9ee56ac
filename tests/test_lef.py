# ------------------------------------------------------------------------------
# test_lef.py : LEF abstracts of small blocks and of both built cells
# ------------------------------------------------------------------------------

import copy
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from howlsize.design import load_design
from howlsize.kits import load_kit
from howlsize.layout import lef
from howlsize.layout.floorplan import PORTS, build, reach_edge
from howlsize.layout.geometry import LayoutError, Sheet

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from lef_cases import HEIGHT, WIDTH, Block, nm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")

# the cell's pin table, typed out apart from the writer's
TABLE = {"tankp": ("INOUT", "ANALOG"), "tankn": ("INOUT", "ANALOG"), "en": ("INPUT", "SIGNAL"),
         "ibias": ("INPUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}


def kit_of(name):
    return load_kit(name)


def read_lef(text):
    """{"pins": {name: {"direction", "use", "shapes": {layer: Region}}}, "obs": {layer: Region}, "size", "origin"}."""
    words = re.sub(r"#.*", "", text).replace(";", " ; ").split()
    found = {"pins": {}, "obs": {}, "size": None, "origin": None}
    at, pin, shapes, layer = 0, None, None, None
    while at < len(words):
        word = words[at]
        if word == "PIN":
            pin = found["pins"].setdefault(words[at + 1], {"direction": None, "use": None, "shapes": {}})
            at += 2
        elif word == "PORT":
            shapes, at = pin["shapes"], at + 1
        elif word == "OBS":
            shapes, at = found["obs"], at + 1
        elif word == "END":
            if shapes is not None:
                shapes, at = None, at + 1
            elif pin is not None:
                pin, at = None, at + 2
            else:
                at += 2
        elif word in ("LAYER", "RECT", "SIZE", "ORIGIN", "DIRECTION", "USE"):
            end = words.index(";", at)
            rest = words[at + 1:end]
            if word == "LAYER":
                layer = rest[0]
            elif word == "RECT":
                x0, y0, x1, y1 = (nm(float(value)) for value in rest)
                shapes.setdefault(layer, db.Region()).insert(db.Box(x0, y0, x1, y1))
            elif word == "SIZE":
                found["size"] = (float(rest[0]), float(rest[2]))
            elif word == "ORIGIN":
                found["origin"] = (float(rest[0]), float(rest[1]))
            else:
                pin[word.lower()] = rest[0]
            at = end + 1
        else:
            at += 1
    return found


def written(tmp_path, block, kit_name):
    gds = block.write(tmp_path / "block.gds")
    out = tmp_path / "block.lef"
    return lef.write(gds, kit_of(kit_name), out), read_lef(out.read_text())


def name_of(kit_name, role):
    return kit_of(kit_name)["lef"]["metals"][role]


# ------------------------------------------------------------------------------
# the regular block
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
def test_regular_block_puts_each_pin_on_its_labelled_metal(tmp_path, kit_name):
    block = Block(kit_name).regular()
    found, _ = written(tmp_path, block, kit_name)
    metal = block.metal
    assert {port: [role for role, _ in shapes] for port, shapes in found.pins.items()} == {
        "tankp": [metal["top"]], "tankn": [metal["top"]], "en": [metal["third"]], "ibias": [metal["third"]],
        "vdd": [metal["low"]], "vss": [metal["low"]]}
    assert list(found.obstructions) == [metal["second"], metal["under"]]


@pytest.mark.parametrize("kit_name", KITS)
def test_pins_carry_the_direction_and_use_of_the_pin_table(tmp_path, kit_name):
    _, parsed = written(tmp_path, Block(kit_name).regular(), kit_name)
    assert list(parsed["pins"]) == list(TABLE)
    assert {name: (pin["direction"], pin["use"]) for name, pin in parsed["pins"].items()} == TABLE


def test_the_pin_table_follows_the_cell_ports():
    assert tuple(lef.PINS) == PORTS


@pytest.mark.parametrize("kit_name", KITS)
def test_pins_and_obstructions_cover_the_metal_exactly(tmp_path, kit_name):
    block = Block(kit_name).regular()
    _, parsed = written(tmp_path, block, kit_name)
    kit = kit_of(kit_name)
    for role, name in kit["lef"]["metals"].items():
        drawn = db.Region(block.cell.begin_shapes_rec(block.layout.layer(*kit["layers"][role]))).merged()
        pins = db.Region()
        for pin in parsed["pins"].values():
            pins += pin["shapes"].get(name, db.Region())
        obstructions = parsed["obs"].get(name, db.Region())
        assert ((pins + obstructions) ^ drawn).is_empty(), name
        assert (pins & obstructions).is_empty(), name


def test_size_and_origin_of_a_block_off_the_origin(tmp_path):
    block = Block("sky130")
    block.box("boundary", -1.5, -0.5, WIDTH - 1.5, HEIGHT - 0.5)
    for index, port in enumerate(TABLE):
        block.box("met1", index * 2.0, -0.5, index * 2.0 + 1.0, 1.0)
        block.label("met1", port, index * 2.0 + 0.5, 0.0)
    found, parsed = written(tmp_path, block, "sky130")
    assert parsed["size"] == (WIDTH, HEIGHT)
    assert parsed["origin"] == (1.5, 0.5)
    assert found.boundary == db.Box(-1500, -500, 18500, 9500)
    rect = parsed["pins"]["tankp"]["shapes"]["met1"].bbox()
    assert rect == db.Box(0, -500, 1000, 1000)


# ------------------------------------------------------------------------------
# two labels of one net
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
def test_two_labels_of_one_net_on_two_metals_give_both_shapes(tmp_path, kit_name):
    block = Block(kit_name).regular()
    second = block.metal["second"]
    block.box(second, WIDTH - 3, 6, WIDTH, 6.5)
    block.label(second, "ibias", WIDTH - 1.5, 6.25)
    found, parsed = written(tmp_path, block, kit_name)
    assert [role for role, _ in found.pins["ibias"]] == [second, block.metal["third"]]
    shapes = parsed["pins"]["ibias"]["shapes"]
    assert set(shapes) == {name_of(kit_name, block.metal["third"]), name_of(kit_name, second)}
    assert shapes[name_of(kit_name, second)].bbox() == db.Box(nm(WIDTH - 3), nm(6), nm(WIDTH), nm(6.5))


def test_two_labels_on_one_piece_give_it_once(tmp_path):
    block = Block("sky130").regular()
    block.label("met2", "en", 0.5, 4.25)
    found, _ = written(tmp_path, block, "sky130")
    assert len(found.pins["en"]) == 1


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("port", ["tankn", "ibias", "vss"])
def test_a_port_without_a_label_fails_naming_it(tmp_path, port):
    block = Block("sky130").regular(skip=(port,))
    with pytest.raises(lef.LefError, match=f"the port {port} has no label on any metal of block"):
        written(tmp_path, block, "sky130")
    assert not (tmp_path / "block.lef").exists()


@pytest.mark.parametrize("kit_name", KITS)
def test_a_label_on_no_metal_fails(tmp_path, kit_name):
    block = Block(kit_name).regular(skip=("en",))
    block.label(block.metal["third"], "en", 10.0, 6.0)
    third = name_of(kit_name, block.metal["third"])
    with pytest.raises(lef.LefError, match=re.escape(f"the label en at (10.000, 6.000) sits on no {third}")):
        written(tmp_path, block, kit_name)


def test_a_label_one_grid_step_off_its_metal_fails_and_on_its_edge_passes(tmp_path):
    block = Block("sky130").regular(skip=("en",))
    block.label("met2", "en", 3.0, 4.25)
    found, _ = written(tmp_path, block, "sky130")
    assert [role for role, _ in found.pins["en"]] == ["met2"]
    block = Block("sky130").regular(skip=("en",))
    block.label("met2", "en", 3.005, 4.25)
    with pytest.raises(lef.LefError, match="sits on no met2"):
        written(tmp_path, block, "sky130")


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no GDS"):
        lef.write(tmp_path / "none.gds", kit_of("sky130"), tmp_path / "none.lef")


def test_a_garbled_gds_fails(tmp_path):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"not a layout\n" * 8)
    with pytest.raises(lef.LefError, match="block.gds: KLayout can't read it"):
        lef.write(gds, kit_of("sky130"), tmp_path / "block.lef")


def test_a_gds_cut_short_fails(tmp_path):
    gds = Block("sky130").regular().write(tmp_path / "block.gds")
    gds.write_bytes(gds.read_bytes()[:200])
    with pytest.raises(lef.LefError, match="KLayout can't read it"):
        lef.write(gds, kit_of("sky130"), tmp_path / "block.lef")


def test_two_top_cells_fail(tmp_path):
    block = Block("sky130").regular()
    block.layout.create_cell("stray")
    with pytest.raises(lef.LefError, match="2 top cells, not one"):
        written(tmp_path, block, "sky130")


@pytest.mark.parametrize("kit_name, layer", [("sky130", "235/4"), ("sg13g2", "189/4")])
def test_a_block_without_a_boundary_fails(tmp_path, kit_name, layer):
    block = Block(kit_name).regular()
    block.cell.shapes(block.layout.layer(*block.kit["layers"]["boundary"])).clear()
    with pytest.raises(lef.LefError, match=f"no boundary shape on {layer}"):
        written(tmp_path, block, kit_name)


def test_two_ports_labelled_on_one_piece_fail(tmp_path):
    block = Block("sky130").regular()
    block.label("li", "vdd", 10.0, 0.5)
    with pytest.raises(lef.LefError, match="the ports vdd and vss are labelled on one piece of li1"):
        written(tmp_path, block, "sky130")


def test_metal_outside_the_boundary_fails(tmp_path):
    block = Block("sky130").regular()
    block.box("met2", WIDTH - 1, 8, WIDTH + 0.005, 8.5)
    with pytest.raises(lef.LefError, match=re.escape("met2 lies outside the boundary at (20.000, 8.000; 20.005, 8.500)")):
        written(tmp_path, block, "sky130")


# ------------------------------------------------------------------------------
# pins reached from outside
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("step, passes", [(0.0, True), (0.005, False)])
def test_a_pin_one_grid_step_off_the_side_fails(tmp_path, step, passes):
    block = Block("sky130").regular(skip=("en",))
    block.box("met2", step, 6, 3, 6.5)
    block.label("met2", "en", 1.5, 6.25)
    if passes:
        written(tmp_path, block, "sky130")
    else:
        with pytest.raises(lef.LefError, match=re.escape("PIN en on met2 at (0.005, 6.000; 3.000, 6.500) meets no side")):
            written(tmp_path, block, "sky130")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_pin_on_any_side_passes(tmp_path, side):
    block = Block("sky130").regular(skip=("en",))
    box = {"left": (0, 6, 3, 6.5), "right": (WIDTH - 3, 6, WIDTH, 6.5),
           "bottom": (9.5, 0, 10.0, 1.5), "top": (9.5, HEIGHT - 1.5, 10.0, HEIGHT)}[side]
    block.box("met3", *box)
    block.label("met3", "en", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    found, _ = written(tmp_path, block, "sky130")
    assert [role for role, _ in found.pins["en"]] == ["met3"]


@pytest.mark.parametrize("kit_name", KITS)
def test_an_inner_pin_on_the_top_metal_fails_once_other_metal_is_there(tmp_path, kit_name):
    block = Block(kit_name).regular()
    written(tmp_path, block, kit_name)
    block.box(block.metal["top"], 9.0, 7.5, 11.0, 9.5)
    top = name_of(kit_name, block.metal["top"])
    with pytest.raises(lef.LefError, match=f"PIN tankp on {top} .* lies under its wiring on {top}"):
        written(tmp_path, block, kit_name)


@pytest.mark.parametrize("layers, passes", [
    (["met1"], True),
    (["met4"], False),
    (["met1", "met4"], False),
    (["met4", "met1"], False),
])
def test_an_inner_pin_against_the_highest_other_metal(tmp_path, layers, passes):
    """en sits inside on met2 of a block whose only other metal is on the given layers."""
    block = Block("sky130")
    block.box("boundary", 0, 0, WIDTH, HEIGHT)
    for index, port in enumerate(port for port in TABLE if port != "en"):
        block.box("met1", index * 2.0, 0, index * 2.0 + 1.0, 1.0)
        block.label("met1", port, index * 2.0 + 0.5, 0.5)
    block.box("met2", 8, 5, 12, 5.5)
    block.label("met2", "en", 10, 5.25)
    for index, layer in enumerate(layers):
        block.box(layer, 2 + 4 * index, 8, 4 + 4 * index, 9)
    if passes:
        written(tmp_path, block, "sky130")
    else:
        with pytest.raises(lef.LefError, match="PIN en on met2 .* lies under its wiring on met4"):
            written(tmp_path, block, "sky130")


# ------------------------------------------------------------------------------
# the kit's LEF names
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
def test_lef_names_are_routing_layers_of_the_kit_tech_lef(kit_name):
    kit = kit_of(kit_name)
    assert set(kit["lef"]["metals"].values()) <= lef.tech_routing_layers(kit)
    assert [metal.role for metal in lef.metals_of(kit)] == list(kit["lef"]["metals"])


def test_a_name_the_tech_lef_lacks_fails(tmp_path):
    kit = copy.deepcopy(kit_of("sky130"))
    kit["lef"]["metals"]["met5"] = "met6"
    gds = Block("sky130").regular().write(tmp_path / "block.gds")
    with pytest.raises(lef.LefError, match="met6 is no ROUTING layer of its tech LEF"):
        lef.write(gds, kit, tmp_path / "block.lef")


def test_a_missing_or_garbled_tech_lef_fails(tmp_path):
    kit = copy.deepcopy(kit_of("sky130"))
    kit["lef"]["tech"] = str(tmp_path / "none.tlef")
    with pytest.raises(lef.LefError, match="the tech LEF .*none.tlef is missing"):
        lef.tech_routing_layers(kit)
    garbled = tmp_path / "garbled.tlef"
    garbled.write_text("LAYER met1\n  TYPE CUT ;\nEND met1\n")
    kit["lef"]["tech"] = str(garbled)
    with pytest.raises(lef.LefError, match="garbled.tlef: no ROUTING layer found"):
        lef.tech_routing_layers(kit)


def test_lef_metals_must_name_the_whole_stack():
    kit = copy.deepcopy(kit_of("sg13g2"))
    del kit["lef"]["metals"]["topmetal2"]
    with pytest.raises(lef.LefError, match="the conductor stack holds met1, .*, topmetal2"):
        lef.metals_of(kit)
    del kit["lef"]["metals"]
    with pytest.raises(lef.LefError, match=r"no \[lef.metals\] table"):
        lef.metals_of(kit)


# ------------------------------------------------------------------------------
# the generator's pins
# ------------------------------------------------------------------------------
OUTLINE = (0.0, 0.0, 20.0, 20.0)


def sheet_with(boxes, kit_name="sky130"):
    sheet = Sheet(kit_of(kit_name), "edge")
    for layer, box in boxes:
        sheet.box(layer, *box)
    return sheet


@pytest.mark.parametrize("box, run", [
    ((5.0, 3.0, 6.0, 8.0), (5.0, 0.0, 6.0, 3.0)),
    ((3.0, 5.0, 8.0, 6.0), (0.0, 5.0, 3.0, 6.0)),
])
def test_a_pin_runs_out_to_the_nearest_side(box, run):
    sheet = sheet_with([("met3", box)])
    assert reach_edge(sheet, "met3", box, "en", OUTLINE) == run


def test_a_pin_on_a_side_is_left_as_it_is():
    box = (0.0, 5.0, 3.0, 6.0)
    sheet = sheet_with([("met3", box)])
    assert reach_edge(sheet, "met3", box, "en", OUTLINE) is None
    assert sheet.region("met3").count() == 1


@pytest.mark.parametrize("gap, run", [
    (0.40, (5.0, 0.0, 6.0, 3.0)),
    (0.395, (0.0, 3.0, 5.0, 8.0)),
])
def test_another_net_within_its_space_of_the_nearest_run_takes_the_next(gap, run):
    """SKY130's met3 keeps 0.4 um from the wider metal; the other net sits beside the run down."""
    box = (5.0, 3.0, 6.0, 8.0)
    sheet = sheet_with([("met3", box), ("met3", (6.0 + gap, 0.5, 7.0, 2.5))])
    assert reach_edge(sheet, "met3", box, "en", OUTLINE) == run


def test_the_net_own_metal_does_not_block_its_run():
    box = (5.0, 3.0, 6.0, 8.0)
    sheet = sheet_with([("met3", box), ("met3", (5.5, 1.0, 9.0, 3.0))])
    assert reach_edge(sheet, "met3", box, "en", OUTLINE) == (5.0, 0.0, 6.0, 3.0)


def test_a_pin_boxed_in_on_every_side_fails():
    box = (5.0, 5.0, 6.0, 6.0)
    ring = [(4.0, 4.0, 7.0, 4.5), (4.0, 6.5, 7.0, 7.0), (4.0, 4.5, 4.5, 6.5), (6.5, 4.5, 7.0, 6.5)]
    sheet = sheet_with([("met3", box)] + [("met3", side) for side in ring])
    with pytest.raises(LayoutError, match="en on met3 at .* can reach no side of the cell"):
        reach_edge(sheet, "met3", box, "en", OUTLINE)


def test_a_pin_kept_to_some_sides_ignores_a_nearer_other():
    box = (1.0, 5.0, 2.0, 12.0)
    sheet = sheet_with([("met3", box)])
    assert reach_edge(sheet, "met3", box, "tankp", OUTLINE, ("bottom", "top")) == (1.0, 0.0, 2.0, 5.0)
    on_left = (0.0, 5.0, 2.0, 12.0)
    sheet = sheet_with([("met3", on_left)])
    assert reach_edge(sheet, "met3", on_left, "tankp", OUTLINE, ("bottom", "top")) == (0.0, 0.0, 2.0, 5.0)
    assert reach_edge(sheet_with([("met3", on_left)]), "met3", on_left, "tankp", OUTLINE) is None


@pytest.mark.parametrize("kit_name", KITS)
def test_generated_tank_spines_leave_as_a_mirrored_pair(kit_name):
    design = load_design(ROOT / "designs" / f"lcosc_{kit_name}.toml")
    sheet = build(design, kit_of(kit_name))
    axis = round(sheet.plan["axis"] * 1000)
    outline = db.Box(*(nm(value) for value in sheet.bbox()))
    spines = []
    for net in ("tankp", "tankn"):
        x0, y0, x1, y1 = sheet.plan["spines"][net]
        found = sheet.region("met3").merged().interacting(db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1))))
        spines.append(found.bbox())
        assert found.bbox().top == outline.top, net
    assert spines[1] == db.Box(2 * axis - spines[0].right, spines[0].bottom, 2 * axis - spines[0].left, spines[0].top)


# ------------------------------------------------------------------------------
# the built cells, which `make layout` draws
# ------------------------------------------------------------------------------
def built(kit_name):
    gds = ROOT / "build" / kit_name / "gds" / "lcosc_core.gds"
    assert gds.is_file(), f"no built {kit_name} layout; run make layout KIT={kit_name}"
    return gds


@pytest.mark.parametrize("kit_name", KITS)
def test_built_lef_size_is_the_drawn_boundary(tmp_path, kit_name):
    gds = built(kit_name)
    kit = kit_of(kit_name)
    out = tmp_path / "lcosc_core.lef"
    lef.write(gds, kit, out)
    parsed = read_lef(out.read_text())

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boundary = top.bbox_per_layer(layout.layer(*kit["layers"]["boundary"]))
    assert not boundary.empty()
    assert (nm(parsed["size"][0]), nm(parsed["size"][1])) == (boundary.width(), boundary.height())
    assert (nm(parsed["origin"][0]), nm(parsed["origin"][1])) == (-boundary.left, -boundary.bottom)


@pytest.mark.parametrize("kit_name, metal", [("sky130", ("met3", "met1")), ("sg13g2", ("Metal3", "Metal1"))])
def test_built_pins_are_reached_from_outside(tmp_path, kit_name, metal):
    kit = kit_of(kit_name)
    found = lef.write(built(kit_name), kit, tmp_path / "lcosc_core.lef")
    side = found.boundary
    sides = {}
    for port, shapes in found.pins.items():
        ((role, polygon),) = shapes
        box = polygon.bbox()
        sides[port] = (found.lef_name(role), [name for name, touches in (
            ("left", box.left == side.left), ("right", box.right == side.right),
            ("bottom", box.bottom == side.bottom), ("top", box.top == side.top)) if touches])
    third, first = metal
    assert sides == {"tankp": (third, ["left", "top"]), "tankn": (third, ["top"]), "en": (third, ["bottom"]),
                     "ibias": (third, ["top"]), "vdd": (first, ["top"]), "vss": (first, ["bottom"])}
