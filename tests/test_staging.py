# ------------------------------------------------------------------------------
# test_staging.py : netlist and layout builds moved in whole or not at all
# ------------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import jinja2
import klayout.db as db
import pytest

from howlsize import ROOT, benches, cli, drawing, staging
from howlsize.layoutcheck import record_path

KIT = "sg13g2"
DESIGN = ROOT / "designs" / f"lcosc_{KIT}.toml"


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def names(folder):
    return sorted(path.name for path in Path(folder).iterdir())


# ---------------------------------------------------------------- helpers -----

def test_a_failure_leaves_the_target_and_no_staging(tmp_path):
    target = tmp_path / "out"
    target.mkdir()
    (target / "old.txt").write_text("old")
    with pytest.raises(RuntimeError, match="planted"):
        with staging.staging(target) as folder:
            (folder / "new.txt").write_text("new")
            raise RuntimeError("planted")
    assert names(tmp_path) == ["out"]
    assert snapshot(target) == {Path("old.txt"): b"old"}


@pytest.mark.parametrize("earlier", [True, False])
def test_a_finished_folder_takes_the_place_of_the_old(tmp_path, earlier):
    target = tmp_path / "out"
    if earlier:
        target.mkdir()
        (target / "old.txt").write_text("old")
    with staging.staging(target) as folder:
        made = folder / "made"
        made.mkdir()
        (made / "new.txt").write_text("new")
        staging.place_folder(made, target)
    assert names(tmp_path) == ["out"]
    assert snapshot(target) == {Path("new.txt"): b"new"}


def test_write_text_replaces_the_file_whole(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("old")
    staging.write_text(path, "new")
    assert path.read_text() == "new"
    assert names(tmp_path) == ["design.toml"]


# ---------------------------------------------------------------- netlist -----

def include_of(deck):
    return re.search(r"^\.include (\S+)$", deck.read_text(), re.M)[1]


def changed_design(design, key, value):
    text, count = re.subn(rf"(?m)^({key}\s*=\s*)\S+", rf"\g<1>{value}", design.read_text())
    assert count == 1, f"{design.name} holds no single {key}"
    changed = design.with_name(f"{key}_{value}.toml")
    changed.write_text(text)
    return changed


@pytest.fixture
def built(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "build_folder", lambda kit: tmp_path / "build" / kit)
    design = tmp_path / DESIGN.name
    shutil.copy(DESIGN, design)
    assert cli.main(["netlist", "--kit", KIT, "--design", str(design)]) == 0
    printed = capsys.readouterr().out
    folder = tmp_path / "build" / KIT
    before = snapshot(folder)
    assert {Path("netlist/lcosc_core.spice"), Path("kick/kick_noise.sp"), Path("benches/startup.sp")} <= set(before)
    return folder, design, before, printed


def test_netlist_builds_the_cell_kick_and_benches(built):
    folder, _, _, printed = built
    assert names(folder) == ["benches", "kick", "netlist"]
    cell = (folder / "netlist" / "lcosc_core.spice").resolve()
    assert (folder / "kick" / include_of(folder / "kick" / "kick_noise.sp")).resolve() == cell
    for bench in ("smallsignal", "startup", "steady", "standby", "opinfo"):
        assert (folder / "benches" / include_of(folder / "benches" / f"{bench}.sp")).resolve() == cell
    assert re.search(r"^kick: sized at \d+\.\d{4} GHz, the f0 of the schematic's \.noise run at tt", printed, re.M)


def test_benches_written_elsewhere_include_the_cell(built, tmp_path):
    folder, design, _, _ = built
    out = tmp_path / "elsewhere" / "benches"
    assert cli.main(["netlist", "--kit", KIT, "--design", str(design), "--out", str(out)]) == 0
    assert names(out.parent) == ["benches"]
    cell = (folder / "netlist" / "lcosc_core.spice").resolve()
    assert (out / include_of(out / "startup.sp")).resolve() == cell


@pytest.mark.parametrize("key, value, message", [
    # refused as the design is read
    ("ls_nh", "-3.8", "ls_nh"),
    # read, but the kick's .noise run meets one mode only, after the cell is rendered
    ("ls_nh", "0.01", "resonances"),
])
def test_a_failed_netlist_leaves_the_earlier_build(built, capsys, key, value, message):
    folder, design, before, _ = built
    assert cli.main(["netlist", "--kit", KIT, "--design", str(changed_design(design, key, value))]) == 2
    assert message in capsys.readouterr().err
    assert snapshot(folder) == before
    assert names(folder) == ["benches", "kick", "netlist"]


def test_a_crash_among_the_benches_leaves_the_earlier_build(built, monkeypatch):
    # another design, so that any file it wrote would differ from the earlier build's
    folder, design, before, _ = built
    monkeypatch.setattr(benches, "BENCHES", benches.BENCHES[:2] + ("missing",) + benches.BENCHES[2:])
    with pytest.raises(jinja2.TemplateNotFound):
        cli.main(["netlist", "--kit", KIT, "--design", str(changed_design(design, "iref_ua", "250.0"))])
    assert snapshot(folder) == before
    assert names(folder) == ["benches", "kick", "netlist"]


# ----------------------------------------------------------------- layout -----

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "gds" / "lcosc_core.gds"
    assert cli.main(["layout", "--kit", KIT, "--out", str(out)]) == 0
    return out


@pytest.fixture
def earlier(drawn, tmp_path):
    out = tmp_path / "gds" / drawn.name
    out.parent.mkdir()
    for path in (drawn, record_path(drawn)):
        shutil.copy(path, out.parent / path.name)
    return out, snapshot(out.parent)


def test_layout_writes_the_gds_its_record_and_its_lef(drawn):
    assert names(drawn.parent) == [record_path(drawn).name, drawn.name, drawn.with_suffix(".lef").name]
    assert "MACRO lcosc_core" in drawn.with_suffix(".lef").read_text()
    layout = db.Layout()
    layout.read(str(drawn))
    assert [cell.name for cell in layout.top_cells()] == ["lcosc_core"]
    assert json.loads(record_path(drawn).read_text())


def test_a_design_outside_the_tree_is_drawn(drawn, tmp_path, capsys):
    design = tmp_path / "mine.toml"
    shutil.copy(DESIGN, design)
    out = tmp_path / "mine.gds"
    assert cli.main(["layout", "--kit", KIT, "--design", str(design), "--out", str(out)]) == 0
    assert re.search(rf"^wrote {re.escape(str(out))}: lcosc_core [\d.]+ x [\d.]+ um$", capsys.readouterr().out, re.M)
    assert record_path(out).read_bytes() == record_path(drawn).read_bytes()
    assert names(tmp_path) == ["mine.fingers.json", "mine.gds", "mine.lef", "mine.toml"]


@pytest.mark.parametrize("script, message", [
    ('raise RuntimeError("planted failure")\n', "klayout: RuntimeError: planted failure"),
    ('print("nothing drawn")\n',                 "klayout exited with 0 but wrote no lcosc_core.gds"),
    ('open(out, "wb").write(b"cell")\n',        "klayout exited with 0 but wrote no lcosc_core.fingers.json"),
])
def test_a_failed_generator_leaves_the_earlier_layout(earlier, tmp_path, monkeypatch, capsys, script, message):
    out, before = earlier
    generator = tmp_path / "generator.py"
    generator.write_text(script)
    monkeypatch.setattr(drawing, "GENERATOR", generator)
    assert cli.main(["layout", "--kit", KIT, "--out", str(out)]) == 2
    assert capsys.readouterr().err == f"howlsize: {message}\n"
    assert snapshot(out.parent) == before


def test_a_layout_whose_lef_fails_leaves_the_earlier_layout(earlier, tmp_path, monkeypatch, capsys):
    out, before = earlier
    generator = tmp_path / "generator.py"
    generator.write_text("import klayout.db as db\n"
                         "layout = db.Layout()\n"
                         "cell = layout.create_cell('lcosc_core')\n"
                         "cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 1000, 1000))\n"
                         "layout.write(out)\n"
                         "open(out[:-4] + '.fingers.json', 'w').write('{}')\n")
    monkeypatch.setattr(drawing, "GENERATOR", generator)
    assert cli.main(["layout", "--kit", KIT, "--out", str(out)]) == 2
    assert capsys.readouterr().err == ("howlsize: LEF: lcosc_core.gds: the port tankp has no label on any metal "
                                       "of lcosc_core\n")
    assert snapshot(out.parent) == before


def test_layout_without_klayout_fails(earlier, tmp_path, monkeypatch, capsys):
    out, before = earlier
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(["layout", "--kit", KIT, "--out", str(out)]) == 2
    assert "klayout is not on the path" in capsys.readouterr().err
    assert snapshot(out.parent) == before


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "sky130", "--design", str(DESIGN)], f"{DESIGN.name} is a design on sg13g2, not on sky130"),
    (["--kit", KIT, "--design", "missing.toml"],   "no design file missing.toml"),
    (["--kit", "nokit"],                           "unknown kit 'nokit'"),
])
def test_layout_refuses_before_drawing(tmp_path, capsys, arguments, message):
    out = tmp_path / "gds" / "lcosc_core.gds"
    assert cli.main(["layout", *arguments, "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert names(tmp_path) == []


def test_layout_is_written_as_gds(tmp_path, capsys):
    assert cli.main(["layout", "--kit", KIT, "--out", str(tmp_path / "lcosc_core.oas")]) == 2
    assert "written as a .gds file" in capsys.readouterr().err
    assert names(tmp_path) == []


def test_lef_is_written_as_lef(tmp_path, capsys):
    out = tmp_path / "lcosc_core.gds"
    assert cli.main(["layout", "--kit", KIT, "--out", str(out), "--lef", str(tmp_path / "lcosc_core.txt")]) == 2
    assert "written as a .lef file" in capsys.readouterr().err
    assert names(tmp_path) == []
