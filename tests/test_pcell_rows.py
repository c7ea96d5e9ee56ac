# ------------------------------------------------------------------------------
# test_pcell_rows.py : SG13G2 drawing from the kit's SG13_dev PCells
# ------------------------------------------------------------------------------

import copy

import pytest

from howlsize.kits import load_kit
from howlsize.layout import pcell_rows, sg13g2_primitives
from howlsize.layout.floorplan import Parts, route_layers
from howlsize.layout.geometry import DBU, LayoutError, Sheet


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


def cells(sheet):
    return sum(1 for _ in sheet.layout.each_cell())


# ------------------------------------------------------------ finger grid -----
@pytest.mark.parametrize("width", [4.005, 0.295, 6.015])
def test_a_finger_off_the_10_nm_grid_is_refused_before_the_pcell_draws(kit, width):
    sheet = Sheet(kit, "grid")
    before = cells(sheet)
    with pytest.raises(LayoutError, match="off the 10 nm grid"):
        pcell_rows.transistor(sheet, "nmos", width, 0.18, 2)
    assert cells(sheet) == before


def test_a_length_off_the_layout_grid_is_refused(kit):
    sheet = Sheet(kit, "grid")
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        pcell_rows.transistor(sheet, "pmos", 4.0, 0.1825, 1)


def test_a_finger_on_the_grid_draws_the_planned_activ(kit):
    sheet = Sheet(kit, "grid")
    cell = pcell_rows.transistor(sheet, "nmos", 6.0, 0.18, 2)
    drawn = cell.bbox_per_layer(sheet.index("diff"))
    span = 2 * pcell_rows.end_column(sheet.rules) + 2 * 0.18 + pcell_rows.inner_column(sheet.rules)
    assert (drawn.left, drawn.bottom) == (0, 0)
    assert drawn.right * DBU == pytest.approx(span)
    assert drawn.top * DBU == pytest.approx(6.0)


def test_a_finger_under_the_least_activ_width_is_refused(kit):
    sheet = Sheet(kit, "grid")
    with pytest.raises(LayoutError, match="least Activ width"):
        pcell_rows.transistor(sheet, "nmos", 0.14, 0.18, 1)


def test_a_kind_other_than_nmos_or_pmos_is_refused():
    with pytest.raises(LayoutError, match="nmos or pmos"):
        pcell_rows.Island("nfet", 6.0, 0.18, ["a", "b"], [("g", 1)], ["up", "down"])


# ------------------------------------------------------------- kit tables -----
def test_a_kit_without_pcells_fails(kit):
    broken = copy.deepcopy(kit)
    del broken["pcells"]
    with pytest.raises(LayoutError, match="no \\[pcells\\] table"):
        pcell_rows.pcell_table(broken)
    broken = copy.deepcopy(kit)
    del broken["pcells"]["mim"]
    with pytest.raises(LayoutError, match="no \\[pcells\\] table"):
        sg13g2_primitives.mim(Sheet(broken, "mim"), 0.0, 0.0, 15.0, 15.0)


def test_a_missing_pcell_folder_fails(kit, tmp_path):
    broken = copy.deepcopy(kit)
    broken["pcells"]["library"] = "no_such_library"
    broken["pcells"]["path"] = [str(tmp_path / "absent")]
    with pytest.raises(LayoutError, match="PCell folder .* is missing"):
        pcell_rows.pcell_library(broken)


def test_the_sg13g2_router_layers(kit):
    layers, cut = route_layers(kit)
    assert [(layer["name"], layer["direction"]) for layer in layers] == [("met2", "h"), ("met3", "v")]
    assert cut["cut"] == "via2" and cut["size_um"] == pytest.approx(0.19)


def test_a_sg13g2_kit_missing_a_routing_layer_fails_with_its_name(kit):
    broken = copy.deepcopy(kit)
    del broken["layers"]["met2"]
    with pytest.raises(LayoutError, match="the routing layer met2 is not in \\[layers\\]"):
        route_layers(broken)


def test_the_sg13g2_drawing_takes_the_pcell_modules(kit):
    parts = Parts(kit)
    assert parts.Island is pcell_rows.Island
    assert parts.mim is sg13g2_primitives.mim
    assert parts.ring is sg13g2_primitives.ring


# ------------------------------------------------------------------ MIM -------
def test_the_cmim_pcell_draws_the_asked_mim(kit):
    sheet = Sheet(kit, "mim")
    plates = sg13g2_primitives.mim(sheet, 0.0, 0.0, 15.0, 15.0)
    assert plates["capm"] == pytest.approx((0.0, 0.0, 15.0, 15.0))
    assert plates["plate"][0] < 0 and plates["plate"][2] > 15.0


def test_a_cmim_off_the_grid_is_refused(kit):
    sheet = Sheet(kit, "mim")
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        sg13g2_primitives.mim(sheet, 0.0, 0.0, 15.002, 15.0)


# ---------------------------------------------------------------- vias --------
def test_the_sg13g2_via_stack_runs_from_metal1_to_topmetal1(kit):
    from howlsize.layout.vias import via_stack
    sheet = Sheet(kit, "stack")
    via_stack(sheet, (0.0, 0.0, 2.0, 2.0))
    for name in ("met1", "met2", "met3", "met4", "met5", "topmetal1", "via1", "via2", "via3", "via4", "topvia1"):
        assert not sheet.region(name).is_empty(), name


def test_a_stack_narrower_than_topmetal1_is_refused(kit):
    from howlsize.layout.vias import via_stack
    with pytest.raises(LayoutError, match="narrower than topmetal1's 1.64 um"):
        via_stack(Sheet(kit, "stack"), (0.0, 0.0, 1.63, 2.0))


def test_a_broken_or_missing_conductor_stack_fails(kit):
    from howlsize.layout.vias import stack_of
    broken = copy.deepcopy(kit)
    broken["layoutcheck"]["stack"] = [["met1", "via1", "met2"], ["met3", "via3", "met4"]]
    with pytest.raises(LayoutError, match="breaks between met2 and met3"):
        stack_of(broken)
    del broken["layoutcheck"]["stack"]
    with pytest.raises(LayoutError, match="no \\[layoutcheck\\] stack"):
        stack_of(broken)
