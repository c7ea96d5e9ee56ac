# ------------------------------------------------------------------------------
# test_kick.py : start-up kick, its noise check and the ngspice runner
# ------------------------------------------------------------------------------

import copy
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from howlsize import kick, netlist, spice
from howlsize.kick import KickError
from howlsize.kits import KitError, load_kit
from howlsize.spice import SpiceError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from decktext import parse_pwl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lcosc_sky130.toml"
SG13G2 = ROOT / "designs" / "lcosc_sg13g2.toml"

# ------------------------------------------------------------------- draw -----

def test_draw_repeats_under_one_seed():
    first = kick.draw(2e-22, 4e9, 10e-9)
    second = kick.draw(2e-22, 4e9, 10e-9)
    assert first["values"].tobytes() == second["values"].tobytes()
    assert first["times"].tobytes() == second["times"].tobytes()

    other = kick.draw(2e-22, 4e9, 10e-9, seed=kick.KICK_SEED + 1)
    assert not np.array_equal(first["values"], other["values"])


def test_draw_against_hand_numbers():
    # At 4 GHz, NT = 1/(5 * 4 GHz) = 50 ps and sinc(0.2) = 0.587785/0.628319
    # = 0.935489, so the roll-off is 0.935489^4 = 0.765870. With S_i = 2e-22
    # A^2/Hz, sqrt(S_i/(2 NT)) = sqrt(2e-12) = 1.414214 uA and NA is that over
    # sinc(0.2)^2 = 0.875140, or 1.615985 uA.
    drawn = kick.draw(2e-22, 4e9, 10e-9)
    assert drawn["step_s"] == pytest.approx(50e-12, rel=1e-12)
    assert drawn["rolloff"] == pytest.approx(0.765870, rel=1e-6)
    assert drawn["amplitude_a"] == pytest.approx(1.615985e-6, rel=1e-6)
    assert 2 * drawn["amplitude_a"] ** 2 * drawn["step_s"] * drawn["rolloff"] == pytest.approx(2e-22, rel=1e-12)

    # the sample spread follows NA
    long = kick.draw(2e-22, 4e9, 2e-6)
    assert np.std(long["values"][1:-1]) == pytest.approx(drawn["amplitude_a"], rel=0.03)


@pytest.mark.parametrize("end_s, last", [(10e-9, 200), (10.01e-9, 201), (49e-12, 1)])
def test_draw_is_zero_at_start_and_from_end(end_s, last):
    drawn = kick.draw(2e-22, 4e9, end_s)
    assert len(drawn["times"]) == last + 1
    assert drawn["times"][0] == 0
    assert drawn["times"][-1] == pytest.approx(last * 50e-12, rel=1e-12)
    assert drawn["times"][-1] >= end_s * (1 - 1e-12)
    assert drawn["values"][0] == 0 and drawn["values"][-1] == 0
    assert np.all(drawn["values"][1:-1] != 0)


def test_longer_draw_starts_with_the_shorter_one():
    short = kick.draw(2e-22, 4e9, 10e-9)
    long = kick.draw(2e-22, 4e9, 100e-9)
    assert np.array_equal(short["values"][1:-1], long["values"][1:200])


@pytest.mark.parametrize("arguments", [(2e-22, 0.0, 10e-9), (2e-22, -4e9, 10e-9), (0.0, 4e9, 10e-9),
                                       (-2e-22, 4e9, 10e-9), (2e-22, 4e9, 0.0), (2e-22, 4e9, -1e-9),
                                       (math.nan, 4e9, 10e-9), (2e-22, "4e9", 10e-9)])
def test_draw_refuses_bad_input(arguments):
    with pytest.raises(KickError, match="above 0"):
        kick.draw(*arguments)


def test_pwl_text():
    drawn = kick.draw(2e-22, 4e9, 10e-9)
    text = kick.pwl(drawn["times"], drawn["values"])
    assert text.startswith("+ 0 0 50p ")
    assert all(len(line) < 100 for line in text.splitlines())

    times, values = parse_pwl(text)
    assert np.allclose(times, drawn["times"], rtol=1e-9, atol=0)
    assert np.allclose(values, drawn["values"], rtol=1e-5, atol=0)
    assert np.all(np.diff(times) > 0)


def test_pwl_refuses_mismatched_lists():
    with pytest.raises(KickError, match="as many values"):
        kick.pwl([0.0, 1e-9], [0.0])


# ------------------------------------------------------------ noise check -----

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kick")
    cell = netlist.write_cell(DESIGN, folder / "netlist" / "lcosc_core.spice")
    return folder, kick.input_noise(DESIGN, folder / "noise", cell)


def test_input_noise_at_tt(sized):
    _, noise = sized
    # upper mode near the design estimate of 4.15 GHz, and S_i against the hand
    # estimate 4kT(2.6 mS + 10 mS) = 2.09e-22 A^2/Hz
    assert noise["mode"] == "upper"
    assert noise["f0_hz"] == pytest.approx(4.15e9, rel=0.05)
    assert noise["other_hz"] < noise["f0_hz"] / 2
    assert 1e-22 < noise["s_i"] < 4e-22


def test_check_holds_the_kick(sized):
    folder, noise = sized
    figures = kick.check(noise["s_i"], noise["f0_hz"], noise["core_f"], folder / "check")
    assert figures["ratio"] == pytest.approx(1, abs=kick.CHECK_TOLERANCE)
    assert figures["ratio"] == pytest.approx(figures["tran_v2"] / figures["noise_v2"])


def test_check_catches_twice_the_amplitude(sized):
    folder, noise = sized
    doubled = kick.draw(noise["s_i"], noise["f0_hz"], kick.CHECK_RUN_S)
    doubled["values"] = 2 * doubled["values"]
    with pytest.raises(KickError, match="times the variance") as caught:
        kick.check(noise["s_i"], noise["f0_hz"], noise["core_f"], folder / "doubled", kick=doubled)
    assert caught.value.figures["ratio"] == pytest.approx(4, rel=0.2)


def test_check_catches_a_missing_rolloff(sized):
    folder, noise = sized
    flat = kick.draw(noise["s_i"], noise["f0_hz"], kick.CHECK_RUN_S)
    flat["values"] = flat["values"] * math.sqrt(flat["rolloff"])
    with pytest.raises(KickError, match="times the variance") as caught:
        kick.check(noise["s_i"], noise["f0_hz"], noise["core_f"], folder / "flat", kick=flat)
    assert caught.value.figures["ratio"] == pytest.approx(flat["rolloff"], rel=0.1)


def test_input_noise_needs_the_cell(tmp_path):
    with pytest.raises(KickError, match="no cell netlist"):
        kick.input_noise(DESIGN, tmp_path / "noise", tmp_path / "none.spice")


# ----------------------------------------------------------------- SG13G2 -----

@pytest.fixture(scope="module")
def sized_sg13g2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kick_sg13g2")
    cell = netlist.write_cell(SG13G2, folder / "netlist" / "lcosc_core.spice")
    return folder, kick.input_noise(SG13G2, folder / "noise", cell)


def test_sg13g2_input_noise_at_tt(sized_sg13g2):
    folder, noise = sized_sg13g2
    deck = (folder / "noise" / "kick_noise.sp").read_text()
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_tt$", deck, re.MULTILINE)
    assert re.search(r"^\.lib \S+/cornerCAP\.lib cap_typ$", deck, re.MULTILINE)

    # The smallsignal bench puts the upper mode at 3.984 GHz at tt with the larger
    # sensor, with G_tank 2.324 mS there, and the opinfo bench gives gm 9.50 and
    # 5.48 mS, so S_i = 4kT(2.324 mS + (9.50 mS + 5.48 mS)/2) = 1.63e-22 A^2/Hz
    # (both schematic runs of `signoff sim` on designs/lcosc_sg13g2.toml). Across
    # the port are Cfix's 0.924 pF (two 17.5 um cap_cmim) and the devices' 0.363 pF.
    assert noise["mode"] == "upper"
    assert noise["f0_hz"] == pytest.approx(3.984e9, rel=0.05)
    assert noise["other_hz"] < noise["f0_hz"] / 2
    assert noise["s_i"] == pytest.approx(1.63e-22, rel=0.25)
    assert noise["core_f"] == pytest.approx(1.287e-12, rel=0.05)


def test_check_holds_the_sg13g2_kick(sized_sg13g2):
    folder, noise = sized_sg13g2
    figures = kick.check(noise["s_i"], noise["f0_hz"], noise["core_f"], folder / "check")
    assert figures["ratio"] == pytest.approx(1, abs=kick.CHECK_TOLERANCE)


def test_a_missing_capacitor_library_stops_the_kick(tmp_path, monkeypatch):
    kit = copy.deepcopy(load_kit("sg13g2"))
    missing = tmp_path / "models" / "cornerCAP.lib"
    kit["models"]["other"][0]["library"] = str(missing)
    monkeypatch.setattr(kick, "load_kit", lambda name: kit)
    cell = netlist.write_cell(SG13G2, tmp_path / "netlist" / "lcosc_core.spice")
    with pytest.raises(KitError, match=re.escape(str(missing))):
        kick.input_noise(SG13G2, tmp_path / "noise", cell)
    assert not (tmp_path / "noise").exists()


# ---------------------------------------------------------- repeatability -----

NOISE_DECK = """trnoise under a fixed seed
.options seed=5
Inoise 0 out dc 0 trnoise(1u 50p 0 0)
Rload  out 0 1k
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
set rndseed=5
tran 10p 5n
wrdata out.dat v(out)
.endc
.end
"""

PWL_DECK = """drawn kick into a resistor
Ikick 0 out dc 0 pwl(
{kick})
Rload out 0 1k
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 5n
wrdata out.dat v(out)
.endc
.end
"""


def test_trnoise_differs_between_runs_and_the_drawn_kick_does_not(tmp_path):
    outputs = []
    for index in range(2):
        folder = tmp_path / f"trnoise{index}"
        spice.run(NOISE_DECK, folder, outputs=("out.dat",))
        outputs.append((folder / "out.dat").read_text())
    assert outputs[0] != outputs[1]

    drawn = kick.draw(2e-22, 4e9, 5e-9)
    deck = PWL_DECK.format(kick=kick.pwl(drawn["times"], drawn["values"]))
    outputs = []
    for index in range(2):
        folder = tmp_path / f"pwl{index}"
        spice.run(deck, folder, outputs=("out.dat",))
        outputs.append((folder / "out.dat").read_text())
    assert outputs[0] == outputs[1]
    _, voltage = spice.read_wrdata(tmp_path / "pwl0" / "out.dat", ("time", "v(out)"))
    assert np.max(np.abs(voltage)) > 1e3 * drawn["amplitude_a"]


# --------------------------------------------------------- ngspice runner -----

RESISTOR_DECK = """resistor for the runner
Rload out 0 1k
Isource 0 out 1m
.control
set wr_singlescale
set wr_vecnames
{commands}
.endc
.end
"""


def test_run_writes_the_spiceinit(tmp_path):
    spice.run(RESISTOR_DECK.format(commands="op\nwrdata out.dat v(out)"), tmp_path / "run", outputs=("out.dat",),
              kit={"models": {"spiceinit": ["set ngbehavior=hsa", "set ngdebug=0"]}})
    lines = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert lines == ["set num_threads=1", "set ngbehavior=hsa", "set ngdebug=0"]


def test_run_fails_on_a_missing_output(tmp_path):
    with pytest.raises(SpiceError, match="wrote no kick_noise.dat"):
        spice.run(RESISTOR_DECK.format(commands="op"), tmp_path / "run", outputs=("kick_noise.dat",))


def test_run_fails_on_an_error_line(tmp_path):
    # ngspice exits 0 here
    with pytest.raises(SpiceError, match="no such vector"):
        spice.run(RESISTOR_DECK.format(commands="op\nwrdata out.dat v(nothere)"), tmp_path / "run")


def test_run_fails_on_an_exit_code(tmp_path):
    with pytest.raises(SpiceError, match="exited with 3"):
        spice.run(RESISTOR_DECK.format(commands="op\nquit 3"), tmp_path / "run")


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(RESISTOR_DECK.format(commands="op"), tmp_path / "run")


def test_run_needs_its_own_folder(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.dat").write_text("")
    with pytest.raises(SpiceError, match="not empty"):
        spice.run(RESISTOR_DECK.format(commands="op"), tmp_path / "run")


# ------------------------------------------------------------- data files -----

NOISE_COLUMNS = ("frequency", "inoise_spectrum")


@pytest.mark.parametrize("text, message", [
    (None, "no data file"),
    ("", "is empty"),
    (" frequency onoise_spectrum\n 1e8 1e-11\n 2e8 1e-11\n 3e8 1e-11\n", "columns are"),
    (" frequency inoise_spectrum\n 1e8 1e-11\n 2e8 garbled\n 3e8 1e-11\n", "line 3"),
    (" frequency inoise_spectrum\n 1e8 1e-11\n 2e8\n 3e8 1e-11\n", "1 fields"),
    (" frequency inoise_spectrum\n 1e8 1e-11\n 2e8 nan\n 3e8 1e-11\n", "not a finite number"),
    (" frequency inoise_spectrum\n 1e8 1e-11\n 1e8 1e-11\n 3e8 1e-11\n", "does not rise"),
    (" frequency inoise_spectrum\n 1e8 1e-11\n", "1 data rows"),
])
def test_bad_data_file(tmp_path, text, message):
    path = tmp_path / "kick_noise.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_wrdata(path, NOISE_COLUMNS)


def test_engineering_numbers():
    assert spice.engineering(48.62580551828696e-12) == "48.6258p"
    assert spice.engineering(1.5e-6, 10) == "1.5u"
    assert spice.engineering(-2.5e9) == "-2.5g"
    assert spice.engineering(0.0) == "0"
    with pytest.raises(SpiceError):
        spice.engineering(math.inf)


def test_run_stops_a_run_past_its_guard(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUN_GUARD_S", 1)
    deck = RESISTOR_DECK.format(commands="tran 1p 10m\nwrdata out.dat v(out)")
    with pytest.raises(SpiceError, match="still running after 1 s"):
        spice.run(deck, tmp_path / "run", outputs=("out.dat",))


def test_run_counts_the_processor_time_of_its_own_run(tmp_path):
    _, seconds = spice.run_timed(RESISTOR_DECK.format(commands="op"), tmp_path / "run")
    assert 0 < seconds < 5
