# ------------------------------------------------------------------------------
# test_kits.py : kit tables, model libraries and unknown kits
# ------------------------------------------------------------------------------

import copy
import os
import re
import subprocess
import sys

import pytest

from howlsize import ROOT
from howlsize import kits
from howlsize.kits import KitError, load_kit, model_lines, other_libraries
from howlsize.netlist import kit_netlist, length, metres

TRANSISTORS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
CAPACITORS  = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"


@pytest.fixture
def sg13g2():
    return copy.deepcopy(load_kit("sg13g2"))


# ------------------------------------------------------------ model lines -----

@pytest.mark.parametrize("process, section", [("tt", "mos_tt"), ("ss", "mos_ss"), ("ff", "mos_ff"), ("sf", "mos_sf"),
                                              ("fs", "mos_fs")])
def test_sg13g2_model_lines(sg13g2, process, section):
    root = os.environ["PDK_ROOT"]
    assert model_lines(sg13g2, process) == [f".lib {TRANSISTORS.replace('$PDK_ROOT', root)} {section}",
                                            f".lib {CAPACITORS.replace('$PDK_ROOT', root)} cap_typ"]


def test_unexpanded_lines_keep_pdk_root(sg13g2, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert model_lines(sg13g2, "tt", expand=False) == [f".lib {TRANSISTORS} mos_tt", f".lib {CAPACITORS} cap_typ"]


def test_sky130_has_one_library():
    kit = load_kit("sky130")
    assert other_libraries(kit) == []
    assert model_lines(kit, "sf", expand=False) == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf"]


def test_expanded_lines_need_pdk_root(sg13g2, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set, so the transistor library"):
        model_lines(sg13g2, "tt")


def test_a_missing_capacitor_library_is_named(sg13g2, tmp_path):
    missing = tmp_path / "cornerCAP.lib"
    sg13g2["models"]["other"][0]["library"] = str(missing)
    with pytest.raises(KitError, match=re.escape(f"the capacitor library {missing} is missing")):
        model_lines(sg13g2, "tt")
    assert model_lines(sg13g2, "tt", expand=False)[1] == f".lib {missing} cap_typ"


def test_a_missing_transistor_library_is_named(sg13g2, tmp_path):
    missing = tmp_path / "cornerMOSlv.lib"
    sg13g2["models"]["library"] = str(missing)
    with pytest.raises(KitError, match=re.escape(f"the transistor library {missing} is missing")):
        model_lines(sg13g2, "tt")


def test_an_unknown_process_fails(sg13g2):
    with pytest.raises(KitError, match="no model section for the process 'tf'"):
        model_lines(sg13g2, "tf")


@pytest.mark.parametrize("other", [[{"name": "capacitor", "library": CAPACITORS}], [CAPACITORS],
                                   [{"library": CAPACITORS, "section": "cap_typ"}]])
def test_a_garbled_other_library_fails(sg13g2, other):
    sg13g2["models"]["other"] = other
    with pytest.raises(KitError, match=r"each \[\[models.other\]\] needs a name, a library and a section"):
        model_lines(sg13g2, "tt", expand=False)


# ---------------------------------------------------------- netlist table -----

def test_lengths_as_each_kit_writes_them(sg13g2):
    sky130 = load_kit("sky130")
    assert length(0.15, sky130) == "0.15" and length(0.13, sg13g2) == "0.13u"
    assert metres("0.15", sky130) == pytest.approx(0.15e-6, rel=1e-12)
    assert metres("0.13u", sg13g2) == pytest.approx(0.13e-6, rel=1e-12)
    assert metres("0.13", sg13g2) == pytest.approx(0.13, rel=1e-12)
    assert metres("130n", sg13g2) == pytest.approx(0.13e-6, rel=1e-12)


@pytest.mark.parametrize("change, message", [(None, r"has no \[netlist\] section"),
                                             ({"units": "mm"}, "units is one of um, m, not 'mm'"),
                                             ({"units": None}, "units is one of"),
                                             ("transistor", "has no transistor"), ("units", "has no units"),
                                             ("capacitor", "has no capacitor")])
def test_a_garbled_netlist_table_fails(sg13g2, change, message):
    if change is None:
        del sg13g2["netlist"]
    elif isinstance(change, dict):
        sg13g2["netlist"].update(change)
    else:
        del sg13g2["netlist"][change]
    with pytest.raises(KitError, match=message):
        kit_netlist(sg13g2)


# ---------------------------------------------------------- unknown kit ------

def test_nokit_names_the_known_kits():
    with pytest.raises(KitError, match="unknown kit 'nokit'; known kits: sg13g2, sky130"):
        load_kit("nokit")


@pytest.mark.parametrize("command", [["netlist"], ["size", "--out", "nokit.toml"], ["predict"]])
def test_nokit_on_the_command_line(tmp_path, command):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "howlsize.cli", command[0], "--kit", "nokit", *command[1:]],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "unknown kit 'nokit'; known kits: sg13g2, sky130" in result.stderr
    assert not any(tmp_path.iterdir())
    assert not (ROOT / "build" / "nokit").exists()


# ------------------------------------------------------------ length scale ----

def model_tree(folder, top, files):
    for name, text in files.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return folder / top


def test_each_kit_library_sets_its_own_scale():
    assert kits.library_scale(load_kit("sky130")) == pytest.approx(1e-6)
    assert kits.library_scale(load_kit("sg13g2")) == 1.0


def test_a_scale_is_followed_through_lib_and_include(tmp_path):
    top = model_tree(tmp_path, "top.lib", {
        "top.lib": ".lib other\n.option scale=1n\n.endl other\n.lib typical\n.include \"parts/all.sp\"\n.endl typical\n",
        "parts/all.sp": "* models\n.options parser scale=1.0u\n"})
    kits.library_scale_of.cache_clear()
    assert kits.library_scale_of(str(top), "typical") == pytest.approx(1e-6)
    assert kits.library_scale_of(str(top), "other") == pytest.approx(1e-9)


def test_no_scale_reads_metres(tmp_path):
    top = model_tree(tmp_path, "top.lib", {"top.lib": ".lib typical\n.model n nmos\n.endl typical\n"})
    assert kits.library_scale_of(str(top), "typical") == 1.0


@pytest.mark.parametrize("files, message", [
    ({"top.lib": ".lib typical\n.include missing.sp\n.endl typical\n"}, "missing.sp is missing"),
    ({"top.lib": ".lib other\n.endl other\n"}, "has no .lib section typical"),
    ({"top.lib": ".lib typical\n.option scale=1.0q\n.endl typical\n"}, "can't read the scale option"),
    ({"top.lib": ".lib typical\n.option scale=1u\n.include b.sp\n.endl typical\n", "b.sp": ".option scale=1n\n"},
     "more than one scale"),
])
def test_a_broken_model_tree_fails(tmp_path, files, message):
    top = model_tree(tmp_path, "top.lib", files)
    with pytest.raises(KitError, match=message):
        kits.library_scale_of(str(top), "typical")
