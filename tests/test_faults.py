# ------------------------------------------------------------------------------
# test_faults.py : planted faults of both kits' sign-off
# ------------------------------------------------------------------------------
# The layout and comparison cases build in a copy, as sign-off does, and import
# the copy's sources. The clean-tree cases read what `make test` built first.

import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from howlsize.design import load_design

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
NAMES = {"tail_w_halved_margin", "tail_w_halved_amplitude", "tank_loss_factor", "gate_open", "spacing_cut",
         "guard_ring_removed"}
PATCHED = re.compile(r"^\+\+\+ b/(\S+)", re.MULTILINE)


def faults(kit):
    with open(ROOT / "signoff" / f"lcosc_{kit}.toml", "rb") as handle:
        return {fault["name"]: fault for fault in tomllib.load(handle)["fault"]}


def entries():
    return [(kit, name) for kit in KITS for name in sorted(faults(kit))]


def patch_of(kit, name):
    return ROOT / faults(kit)[name]["patch"]


def apply(patch, copy):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so a fault can't be applied")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply: {applied.stdout}{applied.stderr}"
    assert not list(copy.rglob("*.rej"))


def copy_tree(copy, *parts):
    for part in parts:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"),
                            symlinks=True)
        elif source.is_file():
            (copy / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / part)
        else:
            pytest.fail(f"{part} is missing; run make test first")
    return copy


def in_copy(copy, *command, timeout=300, **settings):
    # the copy's sources come first, as the Makefile's own tool line puts them
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"), PYTHONDONTWRITEBYTECODE="1", **settings)
    return subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True, timeout=timeout)


# --------------------------------------------------------------- entries -----

@pytest.mark.parametrize("kit", KITS)
def test_each_kit_enters_the_six_faults(kit):
    assert set(faults(kit)) == NAMES


@pytest.mark.parametrize("kit, name", entries())
def test_patch_opens_as_a_deliberate_test_bug(kit, name):
    first = patch_of(kit, name).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


@pytest.mark.parametrize("kit, name", entries())
def test_patch_applies_to_a_copy(kit, name, tmp_path):
    patch = patch_of(kit, name)
    targets = PATCHED.findall(patch.read_text())
    assert targets, f"{patch.name} names no file"
    copy = copy_tree(tmp_path, *targets)
    apply(patch, copy)
    for target in targets:
        assert (copy / target).read_bytes() != (ROOT / target).read_bytes(), f"{patch.name} left {target} unchanged"


@pytest.mark.parametrize("kit", KITS)
def test_layout_faults_patch_the_kits_drawing(kit):
    # the layout patches change the generator, and the tail patch the kit's own design file
    assert PATCHED.findall(patch_of(kit, "tail_w_halved_margin").read_text()) == [f"designs/lcosc_{kit}.toml"]
    for name in ("gate_open", "spacing_cut", "guard_ring_removed"):
        assert all(target.startswith("src/howlsize/layout/")
                   for target in PATCHED.findall(patch_of(kit, name).read_text()))


@pytest.mark.parametrize("kit", KITS)
def test_tail_patch_halves_mt_alone(kit, tmp_path):
    design = f"designs/lcosc_{kit}.toml"
    copy = copy_tree(tmp_path, design)
    apply(patch_of(kit, "tail_w_halved_margin"), copy)
    clean, halved = load_design(ROOT / design), load_design(copy / design)
    assert halved["devices"]["mt"]["fingers"] * 2 == clean["devices"]["mt"]["fingers"]
    for role, device in clean["devices"].items():
        if role != "mt":
            assert halved["devices"][role] == device


def test_a_missing_patch_fails(tmp_path):
    copy = copy_tree(tmp_path, "src/howlsize/core.py")
    with pytest.raises(AssertionError, match="does not apply"):
        apply(tmp_path / "no_such.patch", copy)


def test_a_patch_that_does_not_match_fails(tmp_path):
    copy = copy_tree(tmp_path, "designs/lcosc_sky130.toml")
    with pytest.raises(AssertionError, match="does not apply"):
        apply(patch_of("sg13g2", "tail_w_halved_margin"), copy)


# ---------------------------------------------------------- in a copy --------

@pytest.mark.parametrize("kit", KITS)
def test_guard_ring_patch_fails_the_layout_check_in_a_copy(kit, tmp_path):
    copy = copy_tree(tmp_path, "src", "designs", "kits")
    apply(patch_of(kit, "guard_ring_removed"), copy)
    drawn = in_copy(copy, sys.executable, "-m", "howlsize.cli", "layout", "--kit", kit)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    assert (copy / "build" / kit / "gds" / "lcosc_core.gds").is_file()
    checked = in_copy(copy, sys.executable, "-m", "howlsize.cli", "check-layout", "--kit", kit)
    assert checked.returncode != 0
    assert str(copy / "src") in in_copy(copy, sys.executable, "-c", "import howlsize; print(howlsize.__file__)").stdout
    assert faults(kit)["guard_ring_removed"]["says"] in checked.stdout
    assert "FAIL  ring     p" in checked.stdout


@pytest.mark.parametrize("kit", KITS)
def test_tank_loss_patch_fails_the_exact_check_in_a_copy(kit, tmp_path):
    copy = copy_tree(tmp_path, "src", "designs", "kits", "tank", "signoff", f"build/{kit}/netlist",
                     f"build/{kit}/benches", f"build/compare/{kit}/figures.json")
    tables = ROOT / "build" / "gmid" / kit
    if not tables.is_dir():
        pytest.fail(f"no gm/ID tables in {tables}; run make gmid KIT={kit} first")
    (copy / "build" / "gmid").mkdir(parents=True)
    (copy / "build" / "gmid" / kit).symlink_to(tables)

    clean = in_copy(copy, sys.executable, "-m", "howlsize.cli", "compare", "--kit", kit, "--corners-only")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "exact check passed" in clean.stdout

    apply(ROOT / faults(kit)["tank_loss_factor"]["patch"], copy)
    judged = in_copy(copy, sys.executable, "-m", "howlsize.cli", "compare", "--kit", kit, "--corners-only")
    assert judged.returncode != 0
    assert "exact check failed" in judged.stdout
    factor = float(re.search(r"exact check failed: .*a factor of ([0-9.]+)", judged.stdout).group(1))
    assert 1.9 < factor < 2.1


# ----------------------------------------------------------- clean tree ------

@pytest.mark.parametrize("kit, name", [(kit, name) for kit, name in entries() if "command" in faults(kit)[name]])
def test_fault_command_passes_on_the_clean_tree(kit, name):
    command = shlex.split(faults(kit)[name]["command"])
    ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout[-2000:] + ran.stderr[-2000:]
    assert faults(kit)[name]["says"] not in ran.stdout
