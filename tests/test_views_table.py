# ------------------------------------------------------------------------------
# test_views_table.py : the note table of schematic and extracted figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("views_table", ROOT / "doc" / "views_table.py")
views_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(views_table)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text(HEADER + "".join(lines))
    return path


def test_corner_figures_are_read_and_samples_left_out(tmp_path):
    path = write(tmp_path, "v.csv", ["start_margin,tt csens=5.838p,2.85,x,layout\n",
                                     "start_margin_mc,tt csens=5.838p sample 3,2.7,x,layout\n",
                                     "disabled_leakage,tt,0.02,uA,layout\n"])
    assert views_table.signed_off(path, "layout") == {("start_margin", "tt", "5.838"): 2.85}


def test_a_run_of_the_other_netlist_is_refused(tmp_path):
    path = write(tmp_path, "v.csv", ["start_margin,tt csens=5.838p,3.02,x,schematic\n"])
    with pytest.raises(SystemExit, match="a schematic figure in a run read as layout"):
        views_table.signed_off(path, "layout")


def test_a_run_without_corner_figures_fails(tmp_path):
    with pytest.raises(SystemExit, match="no corner figures"):
        views_table.signed_off(write(tmp_path, "v.csv", []), "layout")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        views_table.signed_off(tmp_path / "absent.csv", "layout")


def test_wrong_arguments_give_the_usage(capsys):
    assert views_table.main(["only_one"]) == 2
    assert "usage" in capsys.readouterr().err
