# ------------------------------------------------------------------------------
# test_inputs.py : a design's own supply, tank and rows, and the refusals
# ------------------------------------------------------------------------------

import copy
import json
import math
import re
import subprocess

import pytest

from howlsize import ROOT, cli, compare, core, design as designs, size, tank
from howlsize.design import DesignError, load_design, on_tables
from howlsize.kits import load_kit

SKY130 = ROOT / "designs" / "lcosc_sky130.toml"
SG13G2 = ROOT / "designs" / "lcosc_sg13g2.toml"
CASES = ROOT / "tests" / "cases"
SMALLER_TANK = CASES / "tank_3n0_2ohm.toml"
# a 2.5 nH, 2 ohm coil, which no design meets at ss_cold_high_rc inside the band
REFUSED_TANK = CASES / "tank_2n5_2ohm.toml"

# every command that reads a design file
READERS = ("report", "predict", "tank", "netlist", "layout")


def edited(source, table, key, value, out):
    """A copy of a design file with one key of one table set to a new text."""
    lines = source.read_text().splitlines()
    start = lines.index(f"[{table}]")
    for index in range(start + 1, len(lines)):
        if lines[index].split("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
            break
        if lines[index].startswith("["):
            raise AssertionError(f"no {key} in [{table}]")
    out.write_text("\n".join(lines) + "\n")
    return out


def refused(capsys, *arguments):
    """The one line a refused command prints."""
    assert cli.main([str(argument) for argument in arguments]) == 2
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1, error
    return error


def reading(command, path, tmp_path):
    """A command's line on a design file with --kit sky130; the layout's GDS goes into tmp_path."""
    return [command, "--kit", "sky130", "--design", path] + (["--out", tmp_path / "x.gds"] if command == "layout" else [])


# ------------------------------------------------------------- another kit -----

@pytest.mark.parametrize("command", READERS)
def test_a_design_of_another_kit_is_refused_by_every_command(command, capsys, tmp_path):
    cell = ROOT / "build" / "sky130" / "netlist" / "lcosc_core.spice"
    before = cell.read_bytes() if cell.is_file() else None
    error = refused(capsys, *reading(command, SG13G2, tmp_path))
    assert "lcosc_sg13g2.toml is a design on sg13g2, not on sky130" in error
    assert (cell.read_bytes() if cell.is_file() else None) == before
    assert not (tmp_path / "x.gds").exists()


# ------------------------------------------------------- sizes off the tables --

@pytest.mark.parametrize("command", READERS)
def test_a_length_off_the_tables_is_refused_before_anything_is_written(command, capsys, tmp_path):
    path = tmp_path / "mn_017.toml"
    text = SKY130.read_text()
    start = text.index("[devices.mn]")
    text = text[:start] + text[start:].replace("l_um        = 0.15", "l_um        = 0.17", 1)
    path.write_text(text)
    error = refused(capsys, *reading(command, path, tmp_path))
    assert "mn_017.toml: MN1 and MN2 at L = 0.17 um are off the sky130 gm/ID tables" in error
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["mn_017.toml"]


# SKY130's model bins start at 0.15, 0.18, 0.25 and 0.5 um; the tables hold 0.15, 0.2, 0.3, 0.35, 0.4 um there
@pytest.mark.parametrize("l_um, held", [(0.15, True), (0.1499, False), (0.17, False), (0.2, True), (0.22, False),
                                        (0.29, False), (0.3, True), (0.31, True), (0.4, True), (0.45, False)])
def test_a_length_is_on_the_tables_when_swept_or_between_two_of_its_bin(l_um, held):
    assert on_tables(load_kit("sky130"), l_um) is held


def test_sg13g2_lengths_between_two_swept_ones_are_on_its_tables():
    kit = load_kit("sg13g2")
    assert on_tables(kit, 0.17) and on_tables(kit, 1.0)
    assert not on_tables(kit, 0.1299) and not on_tables(kit, 1.0001)


# ------------------------------------------------------------------ supply -----

@pytest.mark.parametrize("kit_name, vdd, held", [("sky130", 1.8, True), ("sky130", 1.8001, False),
                                                 ("sg13g2", 1.2, True), ("sg13g2", 1.2001, False),
                                                 ("sg13g2", 0.001, True), ("sg13g2", 0.0, False),
                                                 ("sg13g2", -1.2, False), ("sg13g2", math.nan, False)])
def test_a_supply_just_outside_the_sweep_is_refused(kit_name, vdd, held):
    kit = load_kit(kit_name)
    if held:
        assert designs.check_supply(kit, vdd, "--vdd") == vdd
    else:
        with pytest.raises(DesignError, match="--vdd"):
            designs.check_supply(kit, vdd, "--vdd")


def test_size_refuses_a_supply_off_the_tables_naming_the_sweep_and_the_nominal(capsys, tmp_path):
    out = tmp_path / "x.toml"
    error = refused(capsys, "size", "--kit", "sky130", "--vdd", "2.0", "--out", out)
    assert error == ("howlsize: the supply of 2 V is off the sky130 gm/ID tables, which sweep 0 to 1.8 V; "
                     "the kit's nominal supply is 1.8 V")
    assert not out.exists()


def test_a_design_file_with_a_supply_off_the_tables_is_refused(tmp_path):
    path = edited(SG13G2, "supply", "vdd_v", "1.25", tmp_path / "high.toml")
    with pytest.raises(DesignError, match=r"high.toml: \[supply\] vdd_v of 1.25 V is off the sg13g2 gm/ID tables, "
                                          r"which sweep 0 to 1.2 V; the kit's nominal supply is 1.2 V"):
        load_design(path)


def test_sg13g2_at_1v1_loses_its_start_margin_and_writes_nothing(capsys, tmp_path):
    out = tmp_path / "x.toml"
    error = refused(capsys, "size", "--kit", "sg13g2", "--vdd", "1.1", "--out", out)
    assert error.startswith("howlsize: no design meets the row start_margin") and " at tt, " in error
    assert not out.exists()


def test_the_sizer_puts_its_supply_on_every_corner_and_crossing():
    sizer = size.Sizer("sky130", vdd=1.62)
    assert {corner.vdd for corner in sizer.corners} == {1.62}
    assert {corner.name for corner in sizer.corners if corner.crossing} == {"ss_cold", "ff_hot"}
    assert sizer.recorded()["supply"] == {"vdd_v": 1.62}


def test_the_sizer_refuses_corners_of_two_supplies():
    limits = copy.deepcopy(core.read_limits("sky130"))
    limits["corner"][1]["vdd"] = 1.62
    with pytest.raises(size.SizeError, match="supplies 1.62, 1.8 V"):
        size.Sizer("sky130", limits=limits)


def test_size_refuses_the_limits_of_another_kit(capsys, tmp_path):
    error = refused(capsys, "size", "--kit", "sg13g2", "--limits", ROOT / "signoff" / "lcosc_sky130.limits.toml",
                    "--out", tmp_path / "x.toml")
    assert "lcosc_sky130.limits.toml is a specification on sky130, not on sg13g2" in error


# -------------------------------------------------------------------- tank -----

def test_size_refuses_a_negative_tank_value_naming_the_file_and_the_key(capsys, tmp_path):
    error = refused(capsys, "size", "--kit", "sky130", "--tank", CASES / "tank_negative_element.toml",
                    "--out", tmp_path / "x.toml")
    assert error == "howlsize: tank_negative_element.toml: [bondwire] rw_ohm is -1.0, not a finite number above 0"
    assert not (tmp_path / "x.toml").exists()


@pytest.mark.parametrize("value, says", [("-2.5", "is -2.5, not a finite number above 0"),
                                         ('"2.5n"', "is '2.5n', not a finite number above 0"),
                                         ("nan", "is nan, not a finite number above 0")])
def test_a_garbled_tank_value_in_a_design_ends_in_one_line(value, says, capsys, tmp_path):
    path = edited(SKY130, "tank.inductor", "ls_nh", value, tmp_path / "garbled.toml")
    error = refused(capsys, "predict", "--kit", "sky130", "--design", path)
    assert error == f"howlsize: garbled.toml: [tank.inductor] ls_nh {says}"


def test_a_design_without_its_tank_is_refused(capsys, tmp_path):
    path = tmp_path / "bare.toml"
    text = SKY130.read_text()
    path.write_text(re.sub(r"\[tank\.\w+\]\n(?:\w+ *= *\S+\n)+\n", "", text))
    assert "[tank." not in path.read_text()
    error = refused(capsys, "report", "--kit", "sky130", "--design", path)
    assert error == "howlsize: bare.toml: no [tank] table; size the design with howlsize size"


@pytest.mark.parametrize("value, says", [("1.0", "has no cap, the MIM's passive corner"),
                                         ('""', "has no cap, the MIM's passive corner")])
def test_a_corner_without_its_passive_corner_is_refused(value, says, capsys, tmp_path):
    path = edited(SKY130, "corners.ss_hot", "cap", value, tmp_path / "nocap.toml")
    error = refused(capsys, "predict", "--kit", "sky130", "--design", path)
    assert error == f"howlsize: nocap.toml: [corners.ss_hot] {says}"


def test_a_corner_of_a_passive_corner_the_kit_does_not_list_is_refused(capsys, tmp_path):
    path = edited(SKY130, "corners.ss_hot", "cap", '"wcs"', tmp_path / "wcs.toml")
    error = refused(capsys, "predict", "--kit", "sky130", "--design", path)
    assert error == "howlsize: kit sky130: [capacitor.corners] has no entry for the passive corner 'wcs'"


@pytest.fixture(scope="module")
def smaller(tmp_path_factory):
    """A SKY130 design sized on the 3.0 nH, 2 ohm tank."""
    out = tmp_path_factory.mktemp("smaller") / "sky130_3n0.toml"
    assert cli.main(["size", "--kit", "sky130", "--tank", str(SMALLER_TANK.relative_to(ROOT)), "--out", str(out)]) == 0
    return out


def test_a_tank_no_design_meets_is_refused_and_writes_nothing(capsys, tmp_path):
    out = tmp_path / "sky130_2n5.toml"
    error = refused(capsys, "size", "--kit", "sky130", "--tank", REFUSED_TANK.relative_to(ROOT), "--out", out)
    assert error.startswith("howlsize: no design ")
    assert not out.exists()


def test_the_design_records_the_tank_it_was_sized_on(smaller):
    text = smaller.read_text()
    assert "Generated by `howlsize size --kit sky130 --tank tests/cases/tank_3n0_2ohm.toml`" in text
    design = load_design(smaller)
    assert design["tank"]["inductor"] == {"ls_nh": 3.0, "rs_ohm": 2.0, "cox_pf": 3.0, "rsub_ohm": 500.0,
                                          "csub_ff": 50.0}
    assert design["supply"] == {"vdd_v": 1.8}
    assert design["rows"]["start_margin"]["csens_pf"] == [5.838, 6.206]


def test_a_design_is_predicted_with_its_own_tank(smaller, capsys):
    assert cli.main(["predict", "--kit", "sky130", "--design", str(smaller)]) == 0
    lines = capsys.readouterr().out.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Predictions per corner")) + 3
    printed = {float(line.split()[1]): float(line.split()[2]) for line in lines[start:lines.index("", start)]
               if line.startswith("tt ")}

    # f0 at tt and each sensor end, from the design's own tank and from the reference tank
    design = load_design(smaller)
    tt = core.design_corners(design)[0]
    own, reference = core.Core(design), core.Core(design, tank=tank.load_tank())
    for cs_pf, f0_ghz in printed.items():
        assert f0_ghz == pytest.approx(own.predict(tt, cs_pf * 1e-12)["f0_ghz"], abs=6e-4)
        assert abs(f0_ghz - reference.predict(tt, cs_pf * 1e-12)["f0_ghz"]) > 0.1
    assert sorted(printed) == [5.838, 6.206]


@pytest.mark.parametrize("command", ("predict", "report", "tank"))
def test_another_tank_file_than_the_recorded_one_is_refused(smaller, command, capsys):
    error = refused(capsys, command, "--kit", "sky130", "--design", smaller, "--tank",
                    ROOT / "tank" / "reference_tank.toml")
    assert error == ("howlsize: reference_tank.toml: [inductor] ls_nh is 3.8, but sky130_3n0.toml was sized on 3; "
                     "size it again for this tank")


def test_the_recorded_tank_file_is_accepted(smaller, capsys):
    assert cli.main(["report", "--kit", "sky130", "--design", str(smaller), "--tank", str(SMALLER_TANK)]) == 0
    assert "Ls 3 nH, Rs 2 ohm" in capsys.readouterr().out


def test_the_netlist_takes_no_tank_file(smaller):
    with pytest.raises(SystemExit):
        cli.main(["netlist", "--kit", "sky130", "--design", str(smaller), "--tank", str(SMALLER_TANK)])


# ------------------------------------------------------------------ predict -----

def worst_margin(path):
    design = load_design(path)
    model = core.Core(design)
    corner_list = core.design_corners(design)
    _, rows = core.predictions(model, corner_list, (5.838e-12, 6.206e-12))
    bound = core.binding(core.design_limits(design), rows, model.leakage(corner_list[0]))
    return next(entry["value"] for entry in bound if entry["spec"]["name"] == "start_margin")


@pytest.mark.parametrize("factor, missed", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_predict_judges_the_bound_the_design_records(factor, missed, capsys, tmp_path):
    margin = worst_margin(SG13G2)
    path = edited(SG13G2, "rows.start_margin", "min", repr(margin * factor), tmp_path / "bound.toml")
    assert cli.main(["predict", "--kit", "sg13g2", "--design", str(path)]) == (2 if missed else 0)
    captured = capsys.readouterr()
    if missed:
        header, line, _, verdict = captured.out.splitlines()[-4:]
        assert header == "Misses of the design's rows" and line.split()[:2] == ["MISS", "start_margin"]
        assert verdict.startswith("verdict: the prediction misses 1 of") and verdict.endswith(": start_margin")
        assert captured.err.strip() == "howlsize: bound.toml: 1 of the design's rows miss: start_margin"
    else:
        assert "MISS" not in captured.out and not captured.err
        assert captured.out.splitlines()[-1].startswith("verdict: the prediction meets every binding row")


def test_predict_fails_on_a_halved_tail_with_the_misses_last(capsys, tmp_path):
    path = edited(SKY130, "devices.mt", "fingers", "4", tmp_path / "halved.toml")
    assert cli.main(["predict", "--kit", "sky130", "--design", str(path)]) == 2
    captured = capsys.readouterr()
    tail = captured.out.rstrip().splitlines()
    start = tail.index("Misses of the design's rows")
    assert start > 0 and all(line.startswith("  MISS ") for line in tail[start + 1:-2])
    assert tail[-2] == "" and tail[-1].startswith("verdict: the prediction misses")
    assert "tank_amplitude" in "".join(tail[start + 1:-2])
    assert "halved.toml" in captured.err and "tank_amplitude" in captured.err


def test_a_design_without_rows_is_not_predicted(capsys):
    error = refused(capsys, "predict", "--kit", "sky130", "--design", CASES / "hand_sized_sky130.toml")
    assert error == ("howlsize: hand_sized_sky130.toml records no [rows] and [corners], so it can't be judged; "
                     "size it with howlsize size")


# ------------------------------------------------------------ compare supply -----

PRINTED = {"smallsignal": ("gneg_ms", "gneg_over_gtank", "f0_ghz", "gtank_ms"),
           "steady": ("vdiff_pk_v", "idd_ma"), "startup": ("tau_ns", "t90_ns", "v0_mv"),
           "opinfo": ("gm_n_ms", "gm_p_ms", "gds_n_ms", "gds_p_ms")}


def sim_output(vdd):
    """signoff sim's lines of a whole comparison run, as it prints them under --at vdd."""
    lines = []
    for bench, names in PRINTED.items():
        for corner in compare.CORNERS:
            for csens in (("5.838p", "6.206p") if bench in compare.SWEPT else (None,)):
                where = f"{bench} {corner}" + (f" csens={csens}" if csens else "") + f" vdd={vdd}"
                lines.append(f"{where}: " + ", ".join(f"{name}=1.5" for name in names))
    return "\n".join(lines + ["Not a sign-off. Schematic of lcosc_core; runs in build"]) + "\n"


@pytest.fixture
def low_supply(tmp_path, monkeypatch):
    """The committed SG13G2 design at 1.1 V, standing in as the build's design."""
    path = edited(SG13G2, "supply", "vdd_v", "1.1", tmp_path / "lcosc_sg13g2.toml")
    files = {"design": path, "cell": tmp_path / "lcosc_core.spice"}
    files.update({bench: tmp_path / f"{bench}.sp" for bench in compare.BENCHES})
    for name, file in files.items():
        if name != "design":
            file.write_text(f"* typed {name}\n")
    monkeypatch.setattr(compare, "built_files", lambda kit_name: dict(files))
    return path


@pytest.mark.parametrize("printed, held", [("1.1", True), ("1.2", False)])
def test_compare_sim_passes_the_designs_supply_to_its_runs(low_supply, tmp_path, monkeypatch, printed, held):
    commands = []

    def fake(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, sim_output(printed), "")

    monkeypatch.setattr(compare.subprocess, "run", fake)
    out = tmp_path / "compare"
    if held:
        path, runs = compare.simulate("sg13g2", jobs=2, out=out)
        assert json.loads(path.read_text())["vdd_v"] == 1.1
        assert {run["vdd"] for run in runs} == {"1.1"}
    else:
        with pytest.raises(compare.CompareError, match="ran at vdd=1.2, not at the design's 1.1 V"):
            compare.simulate("sg13g2", jobs=2, out=out)
    (command,) = commands
    assert command[command.index("--at") + 1] == "vdd=1.1"


def test_compare_refuses_a_design_off_the_configurations_supply(low_supply):
    with pytest.raises(compare.CompareError) as refusal:
        compare.held_supply("sg13g2")
    message = str(refusal.value)
    assert "lcosc_sg13g2.toml is sized at 1.1 V" in message
    assert "the sign-off run of signoff/lcosc_sg13g2.toml is at 1.2 V (tt)" in message


def test_compare_predicts_at_the_designs_supply(low_supply):
    assert {corner.vdd for corner in compare.kit_corners("sg13g2").values()} == {1.1}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_the_committed_designs_are_at_their_configurations_supply(kit_name):
    compare.held_supply(kit_name)
    vdd = load_kit(kit_name)["vdd"]
    command = compare.sim_command(ROOT / "signoff" / f"lcosc_{kit_name}.toml", ROOT / "build", vdd)
    assert command[command.index("--at") + 1] == f"vdd={vdd:g}"


# ------------------------------------------------------------------ rebuilt -----

def test_the_committed_sky130_design_is_rebuilt_byte_for_byte_into_build():
    # without --out the sizer writes into build/, never over the committed file
    committed = SKY130.stat().st_mtime_ns
    assert cli.main(["size", "--kit", "sky130"]) == 0
    assert (ROOT / "build" / "sky130" / "design" / "lcosc_sky130.toml").read_bytes() == SKY130.read_bytes()
    assert SKY130.stat().st_mtime_ns == committed


def test_the_committed_sg13g2_design_is_rebuilt_byte_for_byte(tmp_path):
    out = tmp_path / "lcosc_sg13g2.toml"
    assert cli.main(["size", "--kit", "sg13g2", "--out", str(out)]) == 0
    assert out.read_bytes() == SG13G2.read_bytes()
