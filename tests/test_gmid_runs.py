# ------------------------------------------------------------------------------
# test_gmid_runs.py : gm/ID sweeps run through ngspice
# ------------------------------------------------------------------------------

import copy
import json

import pytest

from howlsize import cli, gmid
from howlsize.kits import KitError, load_kit
from howlsize.spice import SpiceError

# A small sweep around each kit's own check point, on the steps of the full
# table, so the look-up meets the same node spacing as in build/gmid.
SMALL = {
    "sky130": dict(lengths_um=[0.3, 0.35, 0.4], finger_widths_um=[4.0], vgs_start=0.7, vgs_stop=1.1,
                   vds_ranges=[[0.7, 1.1, 0.1]], vsb=[0.0, 0.15, 0.3, 0.45], temps=[27], corners=["tt"]),
    "sg13g2": dict(lengths_um=[0.18, 0.25, 0.35, 0.5], finger_widths_um=[2.0], vgs_start=0.4, vgs_stop=0.6,
                   vds_ranges=[[0.5, 0.75, 0.05]], vsb=[0.0, 0.15, 0.3, 0.45], temps=[27], corners=["tt"]),
}


@pytest.fixture(scope="module", params=sorted(SMALL))
def small(request, tmp_path_factory):
    kit = request.param
    folder = tmp_path_factory.mktemp(f"gmid_{kit}") / "tables"
    result = gmid.build(kit, out=folder, **SMALL[kit])
    return kit, folder, result


# ----------------------------------------------------------------- build ------

def test_build_writes_every_table_and_deletes_the_sweep(small):
    kit, folder, result = small
    assert sorted(path.name for path in folder.glob("*.npz")) == sorted(
        gmid.table_name(device, SMALL[kit]["finger_widths_um"][0], "tt", 27) for device in gmid.DEVICES)
    assert not list(folder.rglob("*.raw"))
    assert not folder.with_name(folder.name + ".partial").exists()

    table = gmid.Table(folder / gmid.table_name("nmos", SMALL[kit]["finger_widths_um"][0], "tt", 27))
    assert table.meta["corner"] == "tt" and table.meta["temp_c"] == 27
    assert table.meta["model_file_bytes"] > 0
    assert table.values["id"].shape == (3 if kit == "sky130" else 4, 4, len(table.axes["vds"]),
                                         len(table.axes["vgs"]))


def test_off_grid_points_against_a_direct_op(small, tmp_path):
    kit, folder, _ = small
    specs = gmid.check_specs(load_kit(kit))
    assert any(spec.get("fingers", 1) > 1 for spec in specs)
    rows = gmid.check_points(kit, specs, tmp_path / "check", gmid.Tables(kit, folder))
    assert len(rows) == 5 * len(specs)
    for spec, name, looked, direct, error, tolerance in rows:
        assert abs(error) <= tolerance, f"{kit} {spec['device']} x{spec.get('fingers', 1)} {name}: {error:+.2%}"


def test_the_check_points_lie_off_the_grid_in_every_axis():
    for kit in SMALL:
        grid = gmid.plan(load_kit(kit))
        for spec in gmid.check_specs(load_kit(kit)):
            assert spec["w"] in grid["widths_um"]
            for name, axis in (("L", grid["lengths_um"]), ("vgs", grid["vgs"]), ("vds", grid["vds"])):
                assert min(abs(spec[name] - value) for value in axis) > 1e-3, (kit, name)
            if spec["device"] == "nmos":
                assert min(abs(spec["vsb"] - value) for value in grid["vsb"]) > 1e-3


def test_cli_looks_up_one_point(small, capsys):
    kit, folder, _ = small
    width = SMALL[kit]["finger_widths_um"][0]
    point = "device=nmos L=0.35 vgs=0.5 vds=0.6 vsb=0" if kit == "sg13g2" else \
        "device=nmos L=0.35 vgs=0.8 vds=0.9 vsb=0.1"
    assert cli.main(["gmid", "--kit", kit, "--folder", str(folder), "--at", f"{point} w={width:g}"]) == 0
    printed = capsys.readouterr().out
    assert "gm_id" in printed and "ft" in printed


# ---------------------------------------------------------------- errors ------

def test_unknown_kit_fails(capsys):
    with pytest.raises(KitError, match="nokit"):
        gmid.build("nokit")
    assert cli.main(["gmid", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def changed_kit(monkeypatch, name, **models):
    kit = copy.deepcopy(load_kit(name))
    kit["models"].update(models)
    monkeypatch.setattr(gmid, "load_kit", lambda _: kit)
    return kit


def test_missing_model_file_fails_and_leaves_nothing(monkeypatch, tmp_path):
    changed_kit(monkeypatch, "sky130", library=str(tmp_path / "missing.lib.spice"))
    with pytest.raises(gmid.GmidError, match="model library .* is missing"):
        gmid.build("sky130", out=tmp_path / "tables", **SMALL["sky130"])
    assert not any(tmp_path.iterdir())


def test_missing_spiceinit_fails_and_leaves_nothing(monkeypatch, tmp_path):
    changed_kit(monkeypatch, "sg13g2", spiceinit_file=str(tmp_path / "missing" / ".spiceinit"))
    with pytest.raises(gmid.GmidError, match=r"\.spiceinit .* is missing"):
        gmid.build("sg13g2", out=tmp_path / "tables", **SMALL["sg13g2"])
    assert not any(tmp_path.iterdir())


def test_failed_run_leaves_no_partial_table(monkeypatch, tmp_path):
    # a section the library does not hold makes ngspice fail after the run folder exists
    kit = changed_kit(monkeypatch, "sg13g2")
    kit["models"]["sections"] = {**kit["models"]["sections"], "tt": "mos_nosuch"}
    with pytest.raises(SpiceError):
        gmid.build("sg13g2", out=tmp_path / "tables", **SMALL["sg13g2"])
    assert not any(tmp_path.iterdir())


def test_failed_rebuild_keeps_the_last_complete_tables(monkeypatch, small, tmp_path):
    kit, folder, _ = small
    before = sorted(path.name for path in folder.glob("*.npz"))
    changed_kit(monkeypatch, kit, library=str(tmp_path / "missing.lib"))
    with pytest.raises(gmid.GmidError):
        gmid.build(kit, out=folder, **SMALL[kit])
    assert sorted(path.name for path in folder.glob("*.npz")) == before


def test_a_corner_without_a_model_section_fails():
    with pytest.raises(gmid.GmidError, match="no model section for corner xx"):
        gmid.plan(load_kit("sky130"), corners=["tt", "xx"])


# ------------------------------------------------------- command, staged ------

def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_the_command_finishes_the_tables_before_they_move_in(monkeypatch, small, tmp_path, capsys):
    kit = small[0]
    build = gmid.build
    monkeypatch.setattr(gmid, "build", lambda name, out=None, jobs=None, finish=None:
                        build(name, out=out, jobs=jobs, finish=finish, **SMALL[kit]))
    folder = tmp_path / "tables"
    monkeypatch.setattr(gmid, "pending_keys", lambda name: gmid.physics_keys(
        name, json.loads((folder / "physics.json").read_text())))
    assert cli.main(["gmid", "--kit", kit, "--folder", str(folder)]) == 0
    assert (folder / "physics.json").is_file() and (folder / "check" / "points.sp").is_file()
    assert len(list(folder.glob("*.png"))) == 2
    assert [path.name for path in tmp_path.iterdir()] == ["tables"]
    capsys.readouterr()

    # a check run that fails leaves the tables and record of the earlier build
    before = snapshot(folder)

    def failing(*arguments, **keywords):
        raise SpiceError("planted failure of the check run")

    monkeypatch.setattr(gmid, "check_points", failing)
    assert cli.main(["gmid", "--kit", kit, "--folder", str(folder)]) == 2
    assert "planted failure of the check run" in capsys.readouterr().err
    assert snapshot(folder) == before
    assert [path.name for path in tmp_path.iterdir()] == ["tables"]
