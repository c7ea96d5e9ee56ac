# ------------------------------------------------------------------------------
# test_symbol.py : xschem symbol of lcosc_core and its steady testbench
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from howlsize import benches, cli, netlist, views
from howlsize.design import load_design
from howlsize.kits import KitError, load_kit
from howlsize.spice import SpiceError
from howlsize.views import ViewError

PORTS = ["tankp", "tankn", "en", "ibias", "vdd", "vss"]
DIRECTIONS = ["inout", "inout", "in", "in", "inout", "inout"]
INSTANCE = "Xdut tankp tankn en ibias vdd vss lcosc_core"
SYMBOL_NAME = views.SYMBOL.name
TESTBENCH_NAME = views.TESTBENCH.name


@pytest.fixture(scope="module")
def ports():
    return views.cell_ports()


@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "views"
    shutil.copytree(views.VIEWS, folder)
    return folder


def netlisted(folder, tmp_path):
    path, _, _ = views.xschem_netlist(folder / TESTBENCH_NAME, tmp_path / "out", folder / "xschemrc")
    return path.read_text()


def pin_lines(text):
    return [line for line in text.splitlines() if line.startswith("B 5 ")]


def swap_lines(text, first, second):
    lines = text.splitlines(keepends=True)
    one, two = lines.index(first + "\n"), lines.index(second + "\n")
    lines[one], lines[two] = lines[two], lines[one]
    return "".join(lines)


def build_tree(top):
    """A build folder of the committed SKY130 design: the cell netlist and the steady bench."""
    cell, bench, _ = views.build_folders(top)
    path = views.design_file("sky130")
    design = load_design(path, "sky130")
    netlist.write_cell(path, cell)
    values = benches.bench_values(design, path, bench.parent, cell_path=cell)
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(netlist.environment().get_template("steady.sp.j2").render(**values))
    return cell, bench


# --------------------------------------------------------- generated views -----

def test_committed_views_are_the_generated_ones(ports):
    assert views.SYMBOL.read_text() == views.symbol_text(ports)
    assert views.TESTBENCH.read_text() == views.testbench_text(ports)


def test_ports_are_the_cells_on_both_kits(ports):
    assert ports == PORTS


def test_symbol_pins_follow_the_ports(ports):
    symbol = views.check_symbol(views.SYMBOL, ports)
    assert [pin["name"] for pin in symbol["pins"]] == PORTS
    assert [pin["dir"] for pin in symbol["pins"]] == DIRECTIONS
    assert symbol["properties"]["type"] == "subcircuit"
    assert symbol["properties"]["format"] == "@name @pinlist @symname"


def test_symbol_and_testbench_begin_as_xschem_files():
    for path in (views.SYMBOL, views.TESTBENCH):
        assert path.read_text().startswith("v {xschem version=3.4.7 file_version=1.2\n")


@pytest.mark.parametrize("path, kind", [(views.SYMBOL, "symbol"), (views.TESTBENCH, "schematic")])
def test_xschem_saves_the_committed_views_unchanged(path, kind, tmp_path):
    saved = tmp_path / path.name
    subprocess.run(["xschem", "-x", "-q", "-r", "--rcfile", str(views.RCFILE), "--command",
                    f"xschem saveas {saved} {kind}", str(path)],
                   check=True, capture_output=True, stdin=subprocess.DEVNULL, timeout=60, cwd=tmp_path)
    assert saved.read_text() == path.read_text()


def test_a_port_the_symbol_cannot_place_is_refused():
    with pytest.raises(ViewError, match="no place"):
        views.symbol_text(PORTS + ["vsub"])
    with pytest.raises(ViewError, match="which the cell lacks"):
        views.symbol_text(PORTS[:-1])


def test_testbench_draws_the_design_values():
    text = views.TESTBENCH.read_text()
    tank = load_design(views.design_file("sky130"))["tank"]
    assert f"name=Ls value={netlist.number(tank['inductor']['ls_nh'])}n m=1" in text
    assert f"name=Rwp value={netlist.number(tank['bondwire']['rw_ohm'])} m=1" in text
    assert ".include ../netlist/lcosc_core.spice" in text


# ------------------------------------------------------------ .subckt line -----

def test_ports_are_read_across_continuation_lines():
    text = "* cell\n.subckt lcosc_core tankp tankn en\n+ ibias vdd vss\nM1 a b c d n\n.ends lcosc_core\n"
    assert views.subckt_ports(text) == PORTS


@pytest.mark.parametrize("text, message", [
    ("* no cell here\n", "0 .subckt lines"),
    (".subckt lcosc_core a b\n.ends\n.subckt lcosc_core a b\n.ends\n", "2 .subckt lines"),
    (".subckt lcosc_core\n.ends\n", "names no port"),
    (".subckt lcosc_core tankp tankn tankp\n.ends\n", "names a port twice"),
])
def test_a_missing_or_garbled_subckt_line_fails(text, message):
    with pytest.raises(ViewError, match=message):
        views.subckt_ports(text)


# --------------------------------------------------------------- the symbol -----

def test_swapped_pin_order_fails_the_symbol_check(copied, ports):
    path = copied / SYMBOL_NAME
    first, second = pin_lines(path.read_text())[:2]
    path.write_text(swap_lines(path.read_text(), first, second))
    with pytest.raises(ViewError, match="pins are tankn tankp en"):
        views.check_symbol(path, ports)


def test_swapped_pin_places_fail_the_symbol_check(copied, ports):
    path = copied / SYMBOL_NAME
    text = path.read_text()
    text = text.replace("77.5 -22.5 82.5 -17.5 {name=tankp", "SWAP").replace(
        "77.5 17.5 82.5 22.5 {name=tankn", "77.5 -22.5 82.5 -17.5 {name=tankn").replace(
        "SWAP", "77.5 17.5 82.5 22.5 {name=tankp")
    path.write_text(text)
    with pytest.raises(ViewError, match=r"pin tankp is at \(80, 20\), not \(80, -20\)"):
        views.check_symbol(path, ports)


@pytest.mark.parametrize("old, new, message", [
    ("type=subcircuit", "type=primitive", "type is 'primitive'"),
    ('format="@name @pinlist @symname"', 'format="@name @symname @pinlist"', "is not a call"),
    ("spice_primitive=true\n", "", "spice_primitive is not true"),
    ("{name=en dir=in}", "{name=en dir=inout}", "pin en is dir=inout, not in"),
])
def test_a_wrong_property_fails_the_symbol_check(copied, ports, old, new, message):
    path = copied / SYMBOL_NAME
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ViewError, match=message):
        views.check_symbol(path, ports)


@pytest.mark.parametrize("damage, message", [
    (lambda text: None, "no symbol"),
    (lambda text: "", "does not begin with xschem's version line"),
    (lambda text: "garbage here\n", "does not begin with xschem's version line"),
    (lambda text: text[:300], "never closed"),
    (lambda text: re.sub(r"(?ms)^K \{.*?^\}\n", "", text), "no K block"),
    (lambda text: re.sub(r"(?m)^B 5 .*\n", "", text), "has no pins"),
    (lambda text: text.replace("B 5 77.5 -22.5", "B 5 x -22.5"), "not a number"),
    (lambda text: text.replace("{name=vdd dir=inout}", "{dir=inout}"), "no name or no dir"),
    (lambda text: text.replace("{name=vdd dir=inout}", "{name=vdd dir=inout"), "can't be read"),
])
def test_a_missing_or_garbled_symbol_fails(copied, ports, damage, message):
    path = copied / SYMBOL_NAME
    text = damage(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(ViewError, match=message):
        views.check_symbol(path, ports)


# ----------------------------------------------------- xschem's netlist -----

def test_xschem_netlists_the_instance_in_port_order(copied, tmp_path, ports):
    text = netlisted(copied, tmp_path)
    assert INSTANCE in text.splitlines()
    assert views.check_instance(text, ports) == ("Xdut", PORTS)


def test_swapped_pin_order_fails_the_port_check(copied, tmp_path, ports):
    path = copied / SYMBOL_NAME
    first, second = pin_lines(path.read_text())[:2]
    path.write_text(swap_lines(path.read_text(), first, second))
    text = netlisted(copied, tmp_path)
    assert "Xdut tankn tankp en ibias vdd vss lcosc_core" in text.splitlines()
    with pytest.raises(ViewError, match="tankp on net tankn, tankn on net tankp"):
        views.check_instance(text, ports)


def test_swapped_supply_pins_fail_the_port_check(copied, tmp_path, ports):
    path = copied / SYMBOL_NAME
    lines = pin_lines(path.read_text())
    path.write_text(swap_lines(path.read_text(), lines[4], lines[5]))
    with pytest.raises(ViewError, match="vdd on net vss, vss on net vdd"):
        views.check_instance(netlisted(copied, tmp_path), ports)


@pytest.mark.parametrize("damage, message", [
    (None, "Symbol not found"),
    ("garbage here\n", "skip record"),
    ("truncated", "malformed"),
])
def test_a_missing_or_garbled_symbol_fails_in_xschem(copied, tmp_path, damage, message):
    path = copied / SYMBOL_NAME
    if damage is None:
        path.unlink()
    else:
        path.write_text(path.read_text()[:300] if damage == "truncated" else damage)
    with pytest.raises(ViewError, match=f"(?i){message}"):
        netlisted(copied, tmp_path)


def test_a_symbol_without_spice_primitive_fails_in_xschem(copied, tmp_path):
    path = copied / SYMBOL_NAME
    path.write_text(path.read_text().replace("spice_primitive=true\n", ""))
    with pytest.raises(ViewError, match="unable to open"):
        netlisted(copied, tmp_path)


def test_xschem_missing_fails(copied, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ViewError, match="xschem is not on PATH"):
        netlisted(copied, tmp_path)


def test_a_missing_schematic_fails(copied, tmp_path):
    (copied / TESTBENCH_NAME).unlink()
    with pytest.raises(ViewError, match="no file"):
        netlisted(copied, tmp_path)


# -------------------------------------------------------- instance lines -----

def test_an_instance_across_continuation_lines_passes(ports):
    assert views.check_instance("title\nXdut tankp tankn en\n+ ibias vdd vss lcosc_core\n", ports)[1] == PORTS


@pytest.mark.parametrize("text, message", [
    ("title\nR1 a b 1k\n", "0 calls"),
    (f"title\n{INSTANCE}\n{INSTANCE.replace('Xdut', 'Xtwo')}\n", "2 calls"),
    ("title\nXdut tankp tankn en ibias vdd lcosc_core\n", "5 nodes, the cell 6 ports"),
    ("title\nXdut tankp tankn ibias en vdd vss lcosc_core\n", "en on net ibias, ibias on net en"),
    (f"title\n{INSTANCE}\n.subckt lcosc_core tankp tankn en ibias vdd vss\n.ends\n", "defines lcosc_core"),
])
def test_a_wrong_instance_fails_the_port_check(ports, text, message):
    with pytest.raises(ViewError, match=message):
        views.check_instance(text, ports)


# ----------------------------------------------------- testbench and bench -----

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    top = tmp_path_factory.mktemp("decks")
    _, bench = build_tree(top)
    folder = top / "views"
    shutil.copytree(views.VIEWS, folder)
    path, _, _ = views.xschem_netlist(folder / TESTBENCH_NAME, views.build_folders(top)[2], folder / "xschemrc")
    return (path.read_text(), path.parent), (bench.read_text(), bench.parent)


def test_the_testbench_is_the_steady_bench(decks):
    assert views.compare_decks(*decks) == []


@pytest.mark.parametrize("old, new, message", [
    ("Rs ind tankn 2.8 m=1", "Rs ind tankn 2.9 m=1", "rs is 2.9 in the testbench, 2.8 in the bench"),
    ("Lwp tankp wirep 1n", "Lwp tankn wirep 1n", "lwp is on tankn wirep in the testbench"),
    ("Csubn subn GND 50f m=1\n", "", "csubn is in the bench alone"),
    ("Cs sensp", "Rextra tankp tankn 1k m=1\nCs sensp", "rextra is in the testbench alone"),
    ("Vss vss GND 0", "Vss vss GND 0.1", "xdut is on"),
    ("Ikick tankn tankp", "Ikick tankp tankn", "ikick is on tankp tankn"),
    (".tran 14.0829p 30n", ".tran 14.0829p 40n", "commands differ"),
    (".param iref=303u", ".param iref=304u", "commands differ"),
    ("wrdata steady.dat v(tankp) v(tankn) i(vsupply)", "wrdata steady.dat v(tankp) v(tankn)", "control differ"),
])
def test_a_testbench_off_the_bench_is_found(decks, old, new, message):
    (text, folder), bench = decks
    assert old in text
    differences = views.compare_decks((text.replace(old, new), folder), bench)
    assert any(message in difference for difference in differences), differences


def test_a_testbench_without_its_vss_tie_is_found(decks, copied, tmp_path):
    path = copied / TESTBENCH_NAME
    text = path.read_text()
    kept = [line for line in text.splitlines(keepends=True) if not re.search(r"name=(Vss|l3) ", line)]
    assert len(kept) == len(text.splitlines()) - 2
    path.write_text("".join(kept))
    differences = views.compare_decks((netlisted(copied, tmp_path), decks[0][1]), decks[1])
    assert differences == ["xdut is on tankp tankn en ibias vdd vss in the testbench, "
                           "on tankp tankn en ibias vdd 0 in the bench"]


@pytest.mark.parametrize("old, new, message", [
    ("Rs ind tankn 2.8 m=1", "Rs ind tankn", "too few fields"),
    ("Rs ind tankn 2.8 m=1", "Rs ind tankn 2.8 m=1\nRs ind tankn 2.8 m=1", "written twice"),
    ("Rs ind tankn 2.8 m=1", "Ls tankp tankn 1n", "written twice"),
    (".include ../netlist/lcosc_core.spice", ".include", "names no file"),
])
def test_a_garbled_testbench_netlist_fails(decks, old, new, message):
    (text, folder), bench = decks
    assert old in text
    with pytest.raises(ViewError, match=message):
        views.compare_decks((text.replace(old, new), folder), bench)


def test_a_bench_element_named_as_a_tank_element_fails(decks):
    testbench, (text, folder) = decks
    with pytest.raises(ViewError, match="ls of xtank has the name of another element"):
        views.compare_decks(testbench, (text.replace("Ven     en  0 {vdd}", "Ven en 0 {vdd}\nLs en 0 1n"), folder))


def test_an_include_of_another_cell_netlist_is_found(decks, tmp_path):
    (text, _), bench = decks
    assert views.compare_decks((text, tmp_path), bench) != []


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
@pytest.mark.parametrize("figure", views.FIGURES)
def test_a_figure_just_past_the_agreement_fails(figure, factor):
    bench = {"vdiff_pk_v": 1.28, "idd_ma": 2.18}
    testbench = dict(bench, **{figure: bench[figure] * factor})
    assert len(views.disagreements(testbench, bench)) == 1
    assert figure in views.disagreements(testbench, bench)[0]


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_figures_just_inside_the_agreement_pass(factor):
    bench = {"vdiff_pk_v": 1.28, "idd_ma": 2.18}
    assert views.disagreements({name: value * factor for name, value in bench.items()}, bench) == []


def test_unequal_figures_fail_in_both_orders():
    low, high = {"vdiff_pk_v": 1.25, "idd_ma": 2.18}, {"vdiff_pk_v": 1.28, "idd_ma": 2.18}
    assert len(views.disagreements(low, high)) == 1
    assert len(views.disagreements(high, low)) == 1


@pytest.mark.parametrize("testbench, bench", [
    ({"vdiff_pk_v": 1.28}, {"vdiff_pk_v": 1.28, "idd_ma": 2.18}),
    ({"vdiff_pk_v": 1.28, "idd_ma": 2.18}, {"idd_ma": 2.18}),
    ({"vdiff_pk_v": 1.28, "idd_ma": 0.0}, {"vdiff_pk_v": 1.28, "idd_ma": 0.0}),
])
def test_a_missing_or_zero_figure_fails(testbench, bench):
    assert views.disagreements(testbench, bench)


# ------------------------------------------------------------ whole check -----

def test_the_whole_check_on_a_fresh_build(tmp_path):
    build_tree(tmp_path)
    lines, missed = views.check("sky130", build=tmp_path)
    assert missed == []
    assert f"  instance: {INSTANCE}" in lines
    rows = {line.split()[0]: line.split() for line in lines if line.split()[0] in views.FIGURES}
    assert set(rows) == set(views.FIGURES)
    for name, row in rows.items():
        assert float(row[1]) == pytest.approx(float(row[2]), rel=views.AGREEMENT)


def test_a_deck_that_fails_to_run_fails(tmp_path):
    cell, bench = build_tree(tmp_path)
    bench.write_text(re.sub(r"(?m)^\.tran .*$", ".tran 1p 2n", bench.read_text()))
    with pytest.raises(ViewError, match="before the 30 ns"):
        views.run_steady(bench, tmp_path / "run", load_kit("sky130"))
    cell.unlink()
    with pytest.raises(SpiceError):
        views.run_steady(bench, tmp_path / "run", load_kit("sky130"))


def test_the_check_fails_without_a_netlist(tmp_path):
    with pytest.raises(ViewError, match="run make netlist KIT=sky130 first"):
        views.check("sky130", build=tmp_path)


def test_the_check_refuses_another_kit(tmp_path):
    with pytest.raises(ViewError, match="drawn for sky130, not sg13g2"):
        views.check("sg13g2", build=tmp_path)
    with pytest.raises(KitError):
        views.check("nokit", build=tmp_path)


@pytest.mark.parametrize("argv", [["views", "--kit", "nokit"], ["views", "--design", "designs/lcosc_sky130.toml"],
                                  ["check-symbol", "--kit", "sg13g2"], ["check-symbol", "--kit", "nokit"],
                                  ["check-symbol", "--design", "designs/lcosc_sky130.toml"]])
def test_the_commands_refuse_wrong_arguments(argv, capsys):
    assert cli.main(argv) == 2
    assert "howlsize:" in capsys.readouterr().err
