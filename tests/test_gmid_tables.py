# ------------------------------------------------------------------------------
# test_gmid_tables.py : gm/ID table reading, look-ups and physics rules
# ------------------------------------------------------------------------------

import re
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

from howlsize import cli, gmid
from howlsize.gmid import GmidError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import gmid_tables as synthetic  # noqa: E402
from gmid_tables import GRID  # noqa: E402

KIT = "sky130"
POINT = {"L": 0.37, "vgs": 0.612, "vds": 0.63, "vsb": 0.2}
INDEX = (2, 1, 4, 12)


def coordinates(index):
    return {axis: float(GRID[axis][position]) for axis, position in zip(gmid.AXES["nmos"], index)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    for device in gmid.DEVICES:
        synthetic.write(folder, device)
    return folder


@pytest.fixture(scope="module")
def tables(folder):
    return gmid.Tables(KIT, folder)


# ------------------------------------------------------------------ edges -----

@pytest.mark.parametrize("axis, end", [(axis, end) for axis in ("l_um", "vgs", "vds", "vsb") for end in (0, -1)])
def test_edges_of_the_table(tables, axis, end):
    keyword = {"l_um": "L"}.get(axis, axis)
    outward = -1e-4 if end == 0 else 1e-4

    def lookup(value):
        point = {"L": 0.5, "vgs": 0.9, "vds": 0.9, "vsb": 0.3, keyword: value}
        return tables.lookup("nmos", "id", w=1.0, **point)

    with pytest.raises(GmidError, match="off the table"):
        lookup(GRID[axis][end] + outward)
    assert lookup(GRID[axis][end] - outward) > 0


# ------------------------------------------------------------ broken file -----

def garble(path):
    path.write_bytes(np.random.default_rng(5).bytes(4096))


def truncate(path):
    synthetic.write(path.parent, "nmos")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


@pytest.mark.parametrize("damage", [garble, truncate])
def test_damaged_file_fails(tmp_path, damage):
    path = tmp_path / gmid.table_name("nmos", 1.0, "tt", 27)
    damage(path)
    with pytest.raises(GmidError, match="not a readable table"):
        gmid.Table(path)
    with pytest.raises(GmidError, match="not a readable table"):
        gmid.Tables(KIT, tmp_path).lookup("nmos", "id", w=1.0, **POINT)


# ---------------------------------------------------------------- physics -----

def test_clean_tables_give_no_findings(folder):
    for device in gmid.DEVICES:
        assert gmid.physics(gmid.Table(folder / gmid.table_name(device, 1.0, "tt", 27))) == {}


def test_falling_current_is_listed_and_kept(tmp_path):
    values = synthetic.quantities("nmos")
    before = INDEX[:-1] + (INDEX[-1] - 1,)
    values["id"][INDEX] = 0.999 * values["id"][before]
    table = gmid.Table(synthetic.write(tmp_path, values=values))
    kept = table.values["id"].copy()

    found = gmid.physics(table)
    assert found == {"id does not rise with VGS": [{**coordinates(before), "vgs_next": GRID["vgs"][INDEX[-1]]}]}
    assert np.array_equal(table.values["id"], kept)
    assert table.values["id"][INDEX] == np.float32(values["id"][INDEX])


@pytest.mark.parametrize("factor, listed", [(1.0001, True), (0.9999, False)])
def test_gm_id_against_one_over_ut(tmp_path, factor, listed):
    # at 85 C the limit is 32.4 /V, well under the 38.7 /V of 27 C
    values = synthetic.quantities("nmos", temp_c=85)
    values["gm"][INDEX] = factor * values["id"][INDEX] / gmid.thermal_voltage(85)
    found = gmid.physics(gmid.Table(synthetic.write(tmp_path, temp_c=85, values=values)))
    assert found == ({"gm/ID is not below 1/U_T": [coordinates(INDEX)]} if listed else {})


@pytest.mark.parametrize("name, rule", [("gm", "gm is not positive"), ("gds", "gds is not positive")])
def test_negative_conductance_is_listed(tmp_path, name, rule):
    values = synthetic.quantities("nmos")
    values[name][INDEX] = -values[name][INDEX]
    assert gmid.physics(gmid.Table(synthetic.write(tmp_path, values=values))) == {rule: [coordinates(INDEX)]}


# ----------------------------------------------------------- table choice -----

@pytest.fixture(scope="module")
def spread(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spread")
    for corner, temp in (("tt", 27), ("tt", -40), ("ff", 27)):
        synthetic.write(folder, corner=corner, temp_c=temp)
    return gmid.Tables(KIT, folder)


@pytest.mark.parametrize("change, message", [
    ({"temp": 85},       r"temperatures \[-40, 27\]"),
    ({"corner": "ss"},   r"corners \['ff', 'tt'\]"),
    ({"w": 2.0},         r"no nmos table at w = 2 um.*widths \[1.0\]"),
    ({"device": "nfet"}, "unknown device 'nfet'"),
])
def test_missing_table_names_what_is_held(spread, change, message):
    request = {"device": "nmos", "w": 1.0, "corner": "tt", "temp": 27, **change}
    device = request.pop("device")
    with pytest.raises(GmidError, match=message):
        spread.lookup(device, "id", **request, **POINT)


def test_fingers_scale_the_extensive_quantities(tables):
    for name in gmid.QUANTITIES + ("gm_id",):
        one = tables.lookup("nmos", name, w=1.0, **POINT)
        three = tables.lookup("nmos", name, w=1.0, fingers=3, **POINT)
        scale = 3 if name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd") else 1
        assert three == pytest.approx(scale * one, rel=1e-12), name


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_fingers_must_be_whole(tables, fingers):
    with pytest.raises(GmidError, match="fingers"):
        tables.lookup("nmos", "id", w=1.0, fingers=fingers, **POINT)


def test_pmos_has_no_body_axis(tables):
    point = {**POINT, "vsb": 0.0}
    assert tables.lookup("pmos", "id", w=1.0, **point) > 0
    with pytest.raises(GmidError, match="VSB = 0 only"):
        tables.lookup("pmos", "id", w=1.0, **{**point, "vsb": 0.3})


# -------------------------------------------------------- analytic device -----

def quadratic_current(l_um, vsb, vds, vgs, width_um=1.0, temp_c=27):
    return 1e-9 * width_um * np.exp(12 * vgs - 3 * vgs ** 2 - 2 * vsb + 0.2 * vds + 0.1 / l_um)


@pytest.fixture(scope="module")
def analytic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("analytic")
    synthetic.write(folder, width_um=2.0, current=quadratic_current)
    return gmid.Tables(KIT, folder)


def test_lookup_follows_the_analytic_current(analytic):
    # The look-up is cubic in VGS, VDS, VSB and 1/L on log(id), so this current
    # comes back to the float32 rounding of its nodes (6e-8). For gm the cubic
    # also leaves the remainder of log(12 - 6 VGS), about 2e-7 here.
    current = quadratic_current(POINT["L"], POINT["vsb"], POINT["vds"], POINT["vgs"], 2.0)
    found = {name: analytic.lookup("nmos", name, w=2.0, **POINT) for name in gmid.QUANTITIES + gmid.RATIOS}
    assert found["id"] == pytest.approx(current, rel=1e-6)
    assert found["gm"] == pytest.approx(current * (12 - 6 * POINT["vgs"]), rel=1e-6)
    assert found["gds"] == pytest.approx(0.2 * current, rel=1e-6)

    assert found["gm_id"] == pytest.approx(found["gm"] / found["id"], rel=1e-12)
    assert found["gm_gds"] == pytest.approx(found["gm"] / found["gds"], rel=1e-12)
    assert found["ft"] == pytest.approx(found["gm"] / (2 * np.pi * found["cgg"]), rel=1e-12)
    assert found["vstar"] == pytest.approx(2 * found["id"] / found["gm"], rel=1e-12)
    assert found["id_w"] == pytest.approx(found["id"] / 2.0, rel=1e-12)


def test_vgs_for_inverts_the_lookup(analytic):
    bias = {"L": POINT["L"], "vds": POINT["vds"], "vsb": POINT["vsb"], "w": 2.0}
    for name in ("gm_id", "id_w"):
        target = analytic.lookup("nmos", name, vgs=POINT["vgs"], **bias)
        assert analytic.vgs_for("nmos", **bias, **{name: target}) == pytest.approx(POINT["vgs"], abs=1e-4)


@pytest.mark.parametrize("targets, message", [
    ({"gm_id": 12.5},               "never reaches"),
    ({"gm_id": 8.0, "id_w": 1e-6},  "exactly one"),
    ({},                            "exactly one"),
])
def test_vgs_for_refuses(analytic, targets, message):
    with pytest.raises(GmidError, match=message):
        analytic.vgs_for("nmos", L=0.37, vds=0.63, vsb=0.2, w=2.0, **targets)


# ------------------------------------------------------------ length bins -----

@pytest.mark.parametrize("length, works", [
    (0.2, True), (0.4, False), (0.75, True), (1.2, False),
    (0.15, True), (0.25, True), (0.5, True), (1.0, True), (2.0, True),
])
def test_lengths_stay_inside_one_bin(tmp_path, length, works):
    # the bins hold 0.15 and 0.25, then 0.5 and 1.0, then 2.0
    synthetic.write(tmp_path, length_bins_um=[0.15, 0.3, 1.5, 3.0])
    tables = gmid.Tables(KIT, tmp_path)
    point = {**POINT, "L": length}
    if works:
        assert tables.lookup("nmos", "id", w=1.0, **point) > 0
    else:
        with pytest.raises(GmidError, match="one model bin"):
            tables.lookup("nmos", "id", w=1.0, **point)


# -------------------------------------------------------------- raw files -----

SWEEP   = [0.0, 0.9, 1.8]
CURRENT = [1e-12, 2e-5, 1.5e-4]


def raw_file(path, points=3, binary=True, cut=0):
    header = ("Title: raw reader\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {points}\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(@m.x1.mfoo[id])\tcurrent\n")
    body = b"".join(struct.pack("<2d", voltage, current) for voltage, current in zip(SWEEP, CURRENT))
    data = (header + ("Binary:\n" if binary else "")).encode() + body
    path.write_bytes(data[:len(data) - cut])
    return path


def test_raw_file_reads_back(tmp_path):
    vectors, fields = gmid.read_raw(raw_file(tmp_path / "sweep.raw"))
    assert sorted(vectors) == ["@m.x1.mfoo[id]", "v(v-sweep)"]
    assert fields["Plotname"] == "DC transfer characteristic"
    assert list(vectors["v(v-sweep)"]) == SWEEP
    assert list(vectors["@m.x1.mfoo[id]"]) == CURRENT


@pytest.mark.parametrize("change, message", [
    ({"cut": 8},         "data bytes"),
    ({"binary": False},  "no binary data"),
    ({"points": 4},      "data bytes"),
])
def test_broken_raw_file_fails(tmp_path, change, message):
    with pytest.raises(GmidError, match=message):
        gmid.read_raw(raw_file(tmp_path / "sweep.raw", **change))


# ------------------------------------------------------------- point text -----

def test_point_text_parses():
    assert gmid.parse_point("device=nmos L=0.15 vgs=0.8 vds=0.9 vsb=0") == {
        "device": "nmos", "L": 0.15, "vgs": 0.8, "vds": 0.9, "vsb": 0.0}
    assert gmid.parse_point("device=nmos L=0.15 gm_id=12 vds=0.9") == {
        "device": "nmos", "L": 0.15, "gm_id": 12.0, "vds": 0.9}
    point = gmid.parse_point("device=pmos L=0.5 vgs=1 vds=0.9 temp=-40 fingers=4 corner=ss")
    assert point["temp"] == -40 and point["fingers"] == 4 and point["corner"] == "ss"


@pytest.mark.parametrize("text, message", [
    ("device=nmos L=0.15 vgs=0.8 vsb=0",             "needs vds"),
    ("device=nmos L=0.15 vgs=high vds=0.9",          "not a number"),
    ("device=nmos L=0.15 vgs=0.8 vds=0.9 vbs=0",     "unknown key vbs"),
    ("device=nmos L=0.15 vgs=0.8 vds=0.9 vgs=0.7",   "vgs is given twice"),
    ("device=nmos L=0.15 vgs=0.8 gm_id=12 vds=0.9",  "exactly one of vgs and gm_id"),
    ("device=nmos L=0.15 vds=0.9",                   "exactly one of vgs and gm_id"),
    ("device=nmos L=0.15 gm_id=twelve vds=0.9",      "not a number"),
])
def test_bad_point_text_fails(text, message):
    with pytest.raises(GmidError, match=message):
        gmid.parse_point(text)


# ------------------------------------------------------------------ picks -----

@pytest.mark.parametrize("axis, value, picked", [
    ([0.0, 0.1, 0.3, 0.6, 1.0, 1.5], 0.34, [0, 1, 2, 3]),
    ([0.0, 0.1, 0.3, 0.6, 1.0, 1.5], 0.85, [2, 3, 4, 5]),
    ([0.0, 0.25, 0.5, 0.75, 1.0],    0.5,  [0, 1, 2, 3]),
])
def test_nearest_ignores_the_order_of_its_candidates(axis, value, picked):
    axis = np.array(axis)
    assert gmid.nearest(list(range(len(axis))), axis, value) == picked
    assert gmid.nearest(list(range(len(axis)))[::-1], axis, value) == picked


@pytest.mark.parametrize("value", [0.32, 0.58])
def test_window_is_the_same_across_one_interval(value):
    assert gmid.window(np.array([0.0, 0.1, 0.3, 0.6, 1.0, 1.5]), value) == [1, 2, 3, 4]


def test_vgs_for_takes_the_crossing_on_the_strong_side(tmp_path):
    # a leakage floor makes gm/ID rise and then fall, so 15 /V is met twice
    def floored(**point):
        return synthetic.ekv_current(**point) + 1e-9

    synthetic.write(tmp_path, current=floored)
    tables = gmid.Tables(KIT, tmp_path)
    bias = {"L": 0.5, "vds": 0.9, "vsb": 0.0, "w": 1.0}
    sweep = np.linspace(0.05, 1.8, 71)
    curve = np.array([tables.lookup("nmos", "gm_id", vgs=vgs, **bias) for vgs in sweep])
    crossings = sweep[1:][np.diff(np.sign(curve - 15)) != 0]
    assert len(crossings) == 2

    found = tables.vgs_for("nmos", gm_id=15, **bias)
    assert crossings[1] - 0.025 <= found <= crossings[1]
    assert tables.lookup("nmos", "gm_id", vgs=found, **bias) == pytest.approx(15, rel=1e-6)


def test_vgs_for_searches_the_first_step(analytic):
    # gm/ID of the analytic current is 12 at VGS = 0 and falls from there
    bias = {"L": POINT["L"], "vds": POINT["vds"], "vsb": POINT["vsb"], "w": 2.0}
    target = analytic.lookup("nmos", "gm_id", vgs=0.02, **bias)
    assert analytic.vgs_for("nmos", gm_id=target, **bias) == pytest.approx(0.02, abs=1e-4)


def test_two_files_of_one_table_fail(tmp_path):
    synthetic.write(tmp_path, "nmos")
    name = gmid.table_name("nmos", 1.0, "tt", 27)
    (tmp_path / name.replace("_w1_", "_w1.0_")).write_bytes((tmp_path / name).read_bytes())
    with pytest.raises(GmidError, match="are the same table"):
        gmid.Tables(KIT, tmp_path).lookup("nmos", "id", w=1.0, **POINT)


# ------------------------------------------------------- gm/ID look-ups -----

BIAS = {"L": 0.5, "vds": 0.9, "vsb": 0.0, "w": 1.0}


def printed_values(text):
    return {found[1]: float(found[2]) for found in re.finditer(r"^  (\w+)\s+(\S+)", text, re.M)}


def test_vgs_at_gives_back_the_forward_look_up(tables):
    target = tables.lookup("nmos", "gm_id", vgs=POINT["vgs"], **BIAS)
    vgs = tables.vgs_at("nmos", target, **BIAS)
    assert vgs == pytest.approx(POINT["vgs"], abs=1e-6)
    assert tables.lookup("nmos", "gm_id", vgs=vgs, **BIAS) == pytest.approx(target, rel=1e-9)


def test_vgs_at_a_grid_node(tables):
    grid, values = tables.falling_span("nmos", **BIAS)
    assert tables.vgs_at("nmos", values[3], **BIAS) == pytest.approx(grid[3], abs=1e-9)


def test_gm_id_just_past_each_end_is_refused_with_the_range(tables):
    _, values = tables.falling_span("nmos", **BIAS)
    high, low = values[0], values[-1]
    span = re.escape(f"outside the {low:.4g} to {high:.4g} 1/V")
    for target in (high * (1 + 1e-6), low * (1 - 1e-6)):
        with pytest.raises(GmidError, match=span):
            tables.vgs_at("nmos", target, **BIAS)
    for target in (high * (1 - 1e-6), low * (1 + 1e-6)):
        vgs = tables.vgs_at("nmos", target, **BIAS)
        assert tables.lookup("nmos", "gm_id", vgs=vgs, **BIAS) == pytest.approx(target, rel=1e-9)


def test_the_falling_span_starts_at_the_peak(tmp_path):
    # a leakage floor makes gm/ID rise to a peak, and a larger floor puts the peak at a higher VGS
    starts = []
    for floor_a in (1e-9, 1e-7):
        def floored(**point):
            return synthetic.ekv_current(**point) + floor_a

        folder = tmp_path / f"floor_{floor_a:g}"
        folder.mkdir()
        synthetic.write(folder, current=floored)
        tables = gmid.Tables(KIT, folder)
        grid, values = tables.falling_span("nmos", **BIAS)
        nodes = np.array([tables.lookup("nmos", "gm_id", vgs=vgs, **BIAS) for vgs in GRID["vgs"]])
        assert grid[0] == GRID["vgs"][np.argmax(nodes)] > 0
        assert values[0] == pytest.approx(nodes.max(), rel=1e-12)
        assert np.all(np.diff(values) < 0)
        with pytest.raises(GmidError, match="outside"):
            tables.vgs_at("nmos", values[0] * 1.001, **BIAS)
        starts.append(grid[0])
    assert starts[0] < starts[1]


def test_cli_gm_id_point_matches_the_vgs_point(folder, capsys):
    common = ["gmid", "--kit", KIT, "--folder", str(folder), "--at"]
    assert cli.main(common + ["device=nmos L=0.5 gm_id=12 vds=0.9 vsb=0 w=1"]) == 0
    inverse = printed_values(capsys.readouterr().out)
    assert inverse["gm_id"] == pytest.approx(12, rel=1e-4)

    assert cli.main(common + [f"device=nmos L=0.5 vgs={inverse['vgs']!r} vds=0.9 vsb=0 w=1"]) == 0
    forward = printed_values(capsys.readouterr().out)
    for name in ("id_w", "gm_gds", "ft", "gm_id"):
        assert forward[name] == pytest.approx(inverse[name], rel=1e-4), name


def test_cli_refuses_a_gm_id_off_the_table(folder, capsys):
    assert cli.main(["gmid", "--kit", KIT, "--folder", str(folder), "--at",
                     "device=nmos L=0.5 gm_id=60 vds=0.9 vsb=0 w=1"]) == 2
    error = capsys.readouterr().err
    assert re.fullmatch(r"howlsize: gm/ID = 60 1/V is outside the \S+ to \S+ 1/V that nmos .*\n", error)


def test_an_unknown_device_ends_in_one_line(folder, capsys):
    assert cli.main(["gmid", "--kit", KIT, "--folder", str(folder), "--at",
                     "device=xmos L=0.5 gm_id=12 vds=0.9 vsb=0 w=1"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "'xmos'" in error
    assert "nmos (sky130_fd_pr__nfet_01v8) and pmos (sky130_fd_pr__pfet_01v8)" in error


def test_a_removed_table_is_named_with_its_corner(tmp_path, capsys):
    for device in gmid.DEVICES:
        for corner, temp in (("tt", 27), ("tt", -40), ("ff", 27)):
            synthetic.write(tmp_path, device, corner=corner, temp_c=temp)
    removed = tmp_path / gmid.table_name("nmos", 1.0, "tt", 27)
    removed.unlink()
    assert cli.main(["gmid", "--kit", KIT, "--folder", str(tmp_path), "--at",
                     "device=nmos L=0.5 vgs=0.9 vds=0.9 vsb=0 w=1"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "corner tt, 27 C" in error and f"{removed} is missing" in error


def test_help_lists_every_key(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["gmid", "--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    for key in gmid.POINT_KEYS:
        assert re.search(rf"^  {key} +\S", text, re.M), key


@pytest.mark.parametrize("kit, bias", [
    ("sky130", {"L": 0.15, "vds": 0.9, "vsb": 0.0, "w": 4.0}),
    ("sg13g2", {"L": 0.13, "vds": 0.6, "vsb": 0.0, "w": 2.0}),
])
def test_the_built_tables_give_back_their_gm_id(kit, bias):
    folder = gmid.TABLE_FOLDER / kit
    assert (folder / "physics.json").is_file(), f"no gm/ID tables of {kit}; run make gmid KIT={kit}"
    tables = gmid.Tables(kit, folder)
    vgs = tables.vgs_at("nmos", 12.0, **bias)
    assert tables.lookup("nmos", "gm_id", vgs=vgs, **bias) == pytest.approx(12.0, rel=1e-9)
