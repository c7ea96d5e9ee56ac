# ------------------------------------------------------------------------------
# test_measure.py : figures of measure.py on synthetic waveforms
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from howlsize import measure
from howlsize.measure import MeasureError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import waveforms  # noqa: E402

SCRIPT = Path(measure.__file__)


def settled_scale(apart):
    # second-half scale whose half means lie `apart` from each other
    return (1 + apart / 2) / (1 - apart / 2)


def run_script(*arguments, env=None):
    # -S keeps site-packages out, as under a plain python3
    return subprocess.run([sys.executable, "-S", str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=env, timeout=60)


# --------------------------------------------------------------- start-up -----

def test_startup_recovers_known_figures(tmp_path):
    case = waveforms.write_startup(tmp_path)
    figures = measure.startup(tmp_path)
    half_period_ns = 1 / (2 * case["f_ghz"])

    assert figures["vdiff_pk_v"] == pytest.approx(case["final_v"], rel=1e-3)
    assert figures["tau_ns"] == pytest.approx(case["tau_ns"], rel=0.01)
    assert figures["v0_mv"] == pytest.approx(case["v0_mv"], rel=0.02)
    assert figures["idd_ma"] == pytest.approx(case["idd_ma"], rel=5e-3)
    assert figures["f_ghz"] == pytest.approx(case["f_ghz"], rel=1e-3)

    # the first peak at 90% follows the envelope's 90% point by under half a cycle
    t90_ns = waveforms.startup_t90(case) * 1e9
    assert t90_ns <= figures["t90_ns"] <= t90_ns + half_period_ns + 0.01


def test_startup_t90_follows_tau(tmp_path):
    slow = tmp_path / "slow"
    fast = tmp_path / "fast"
    slow.mkdir()
    fast.mkdir()
    waveforms.write_startup(slow, tau_ns=1.2)
    waveforms.write_startup(fast, tau_ns=0.6)
    assert measure.startup(slow)["t90_ns"] > measure.startup(fast)["t90_ns"] + 5


@pytest.mark.parametrize("scale", [settled_scale(0.019), 1 / settled_scale(0.019)])
def test_settled_just_inside(tmp_path, scale):
    waveforms.write_startup(tmp_path, second_half_scale=scale)
    assert measure.startup(tmp_path)["vdiff_pk_v"] == pytest.approx(0.9 * (1 + scale) / 2, rel=2e-3)


@pytest.mark.parametrize("scale", [settled_scale(0.021), 1 / settled_scale(0.021)])
def test_settled_just_outside(tmp_path, scale):
    waveforms.write_startup(tmp_path, second_half_scale=scale)
    with pytest.raises(MeasureError, match="not settled"):
        measure.startup(tmp_path)


def test_run_ends_early(tmp_path):
    waveforms.write_startup(tmp_path, after_en_ns=109.9)
    with pytest.raises(MeasureError, match="run ends"):
        measure.startup(tmp_path)


def test_growth_fit_peak_count(tmp_path):
    # about 6 peaks from 1% to 30% at 0.25 ns, and 3 at 0.12 ns
    fits, fails = tmp_path / "fits", tmp_path / "fails"
    fits.mkdir()
    fails.mkdir()
    waveforms.write_startup(fits, tau_ns=0.25)
    waveforms.write_startup(fails, tau_ns=0.12)
    assert measure.startup(fits)["tau_ns"] == pytest.approx(0.25, rel=0.01)
    with pytest.raises(MeasureError, match="3 peaks .* at least 5 needed"):
        measure.startup(fails)


def test_no_growth_after_en(tmp_path):
    waveforms.write_startup(tmp_path, v0_mv=900.0)
    with pytest.raises(MeasureError, match="growth fit"):
        measure.startup(tmp_path)


def test_en_never_rises(tmp_path):
    waveforms.write_startup(tmp_path, vdd=0.0)
    with pytest.raises(MeasureError, match="en never"):
        measure.startup(tmp_path)


# ------------------------------------------------------------- steady run -----

def test_steady_recovers_known_figures(tmp_path):
    case = waveforms.write_steady(tmp_path)
    figures = measure.steady(tmp_path)
    assert figures["vdiff_pk_v"] == pytest.approx(case["final_v"], rel=2e-3)
    assert figures["idd_ma"] == pytest.approx(case["idd_ma"], rel=5e-3)
    assert figures["f_ghz"] == pytest.approx(case["f_ghz"], rel=1e-3)


@pytest.mark.parametrize("scale", [settled_scale(0.009), 1 / settled_scale(0.009)])
def test_steady_settled_just_inside(tmp_path, scale):
    waveforms.write_steady(tmp_path, second_half_scale=scale)
    assert measure.steady(tmp_path)["vdiff_pk_v"] == pytest.approx(0.95 * (1 + scale) / 2, rel=2e-3)


@pytest.mark.parametrize("scale", [settled_scale(0.011), 1 / settled_scale(0.011)])
def test_steady_settled_just_outside(tmp_path, scale):
    waveforms.write_steady(tmp_path, second_half_scale=scale)
    with pytest.raises(MeasureError, match="not settled"):
        measure.steady(tmp_path)


@pytest.mark.parametrize("band", [(3.84, 5.2), (3.1, 3.86)])
def test_steady_band_just_inside(tmp_path, band):
    waveforms.write_steady(tmp_path, band_ghz=band)
    assert measure.steady(tmp_path)["f_ghz"] == pytest.approx(3.85, rel=1e-3)


@pytest.mark.parametrize("band", [(3.86, 5.2), (3.1, 3.84)])
def test_steady_band_just_outside(tmp_path, band):
    waveforms.write_steady(tmp_path, band_ghz=band)
    with pytest.raises(MeasureError, match="outside the intended mode's band"):
        measure.steady(tmp_path)


def test_steady_lower_mode_fails(tmp_path):
    waveforms.write_steady(tmp_path, f_ghz=0.8)
    with pytest.raises(MeasureError, match="0.8 GHz, outside"):
        measure.steady(tmp_path)


def test_steady_run_ends_early(tmp_path):
    waveforms.write_steady(tmp_path, stop_ns=19.9)
    with pytest.raises(MeasureError, match="run ends at 19.900 ns"):
        measure.steady(tmp_path)


def test_steady_no_band_file(tmp_path):
    waveforms.write_steady(tmp_path)
    (tmp_path / "steady.band").unlink()
    with pytest.raises(MeasureError, match="no band file"):
        measure.steady(tmp_path)


@pytest.mark.parametrize("text, message", [("", "two frequencies"), ("3.1\n", "two frequencies"),
                                           ("3.1 5.2 6\n", "two frequencies"), ("low high\n", "two frequencies"),
                                           ("5.2 3.1\n", "no band"), ("0 5.2\n", "no band")])
def test_steady_garbled_band(tmp_path, text, message):
    waveforms.write_steady(tmp_path)
    (tmp_path / "steady.band").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.steady(tmp_path)


def test_steady_missing_data(tmp_path):
    waveforms.write_steady(tmp_path)
    (tmp_path / "steady.dat").unlink()
    with pytest.raises(MeasureError, match="no data file"):
        measure.steady(tmp_path)


def test_steady_garbled_data(tmp_path):
    waveforms.write_steady(tmp_path)
    path = tmp_path / "steady.dat"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.steady(tmp_path)


def test_steady_startup_columns_refused(tmp_path):
    waveforms.write_startup(tmp_path)
    (tmp_path / "startup.dat").rename(tmp_path / "steady.dat")
    (tmp_path / "steady.band").write_text("3.1 5.2\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.steady(tmp_path)


# ----------------------------------------------------------- small signal -----

def upper_resonance(total):
    # bisection on Im Y between the sensor's series resonance and 10 GHz
    low, high = 1.6e9, 10e9
    assert total(low).imag < 0 < total(high).imag
    for _ in range(100):
        middle = (low + high) / 2
        if total(middle).imag < 0:
            low = middle
        else:
            high = middle
    return low


def lower_resonance(total):
    low, high = 0.1e9, 1.4e9
    assert total(low).imag < 0 < total(high).imag
    for _ in range(100):
        middle = (low + high) / 2
        if total(middle).imag < 0:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("mode", ["upper", "lower"])
def test_smallsignal_recovers_known_figures(tmp_path, mode):
    case = waveforms.write_smallsignal(tmp_path, mode=mode)

    def total(frequency):
        return waveforms.tank_admittance(frequency, case) + waveforms.core_admittance(frequency, case)

    upper, lower = upper_resonance(total), lower_resonance(total)
    f0, other = (upper, lower) if mode == "upper" else (lower, upper)
    gtank = waveforms.tank_admittance(f0, case).real
    gtank_other = waveforms.tank_admittance(other, case).real

    figures = measure.smallsignal(tmp_path)
    assert figures["f0_ghz"] == pytest.approx(f0 / 1e9, rel=1e-4)
    assert figures["gneg_ms"] == pytest.approx(case["core_ms"], rel=1e-6)
    assert figures["gtank_ms"] == pytest.approx(gtank * 1e3, rel=1e-3)
    assert figures["gneg_over_gtank"] == pytest.approx(case["core_ms"] * 1e-3 / gtank, rel=1e-3)
    assert figures["gneg_over_gtank_other"] == pytest.approx(case["core_ms"] * 1e-3 / gtank_other, rel=1e-3)


def test_smallsignal_one_resonance(tmp_path):
    waveforms.write_smallsignal(tmp_path, stop_ghz=1.5)
    with pytest.raises(MeasureError, match="found 1"):
        measure.smallsignal(tmp_path)


def test_smallsignal_gain_in_tank(tmp_path):
    waveforms.write_smallsignal(tmp_path, rs_ohm=-2.8, sensor_ohm=-2.0)
    with pytest.raises(MeasureError, match="not a loss"):
        measure.smallsignal(tmp_path)


@pytest.mark.parametrize("text", ["", "middle\n"])
def test_smallsignal_bad_mode(tmp_path, text):
    waveforms.write_smallsignal(tmp_path)
    (tmp_path / "smallsignal.mode").write_text(text)
    with pytest.raises(MeasureError, match="mode"):
        measure.smallsignal(tmp_path)


def test_smallsignal_no_mode(tmp_path):
    waveforms.write_smallsignal(tmp_path)
    (tmp_path / "smallsignal.mode").unlink()
    with pytest.raises(MeasureError, match="no mode file"):
        measure.smallsignal(tmp_path)


# ----------------------------------------------------------- broken input -----

def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no data file"):
        measure.startup(tmp_path)


def test_empty_file(tmp_path):
    (tmp_path / "startup.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.startup(tmp_path)


def test_wrong_columns(tmp_path):
    waveforms.write_startup(tmp_path)
    replace_line(tmp_path / "startup.dat", 0, "time v(tankp) v(tankn) i(vsupply)")
    with pytest.raises(MeasureError, match="columns"):
        measure.startup(tmp_path)


@pytest.mark.parametrize("field, message", [("1.2e-3x", "not a number"), ("nan", "not a finite"),
                                            ("inf", "not a finite")])
def test_garbled_value(tmp_path, field, message):
    waveforms.write_startup(tmp_path)
    path = tmp_path / "startup.dat"
    fields = path.read_text().splitlines()[500].split()
    fields[3] = field
    replace_line(path, 500, " ".join(fields))
    with pytest.raises(MeasureError, match=message):
        measure.startup(tmp_path)


def test_short_row(tmp_path):
    waveforms.write_startup(tmp_path)
    path = tmp_path / "startup.dat"
    replace_line(path, 200, " ".join(path.read_text().splitlines()[200].split()[:4]))
    with pytest.raises(MeasureError, match="4 fields"):
        measure.startup(tmp_path)


def test_time_not_rising(tmp_path):
    waveforms.write_startup(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="does not rise"):
        measure.startup(tmp_path)


# ---------------------------------------------------------------- command -----

def test_command_prints_figures(tmp_path):
    waveforms.write_startup(tmp_path)
    result = run_script("startup", str(tmp_path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["t90_ns", "vdiff_pk_v", "tau_ns", "v0_mv", "idd_ma", "f_ghz"]
    for line in result.stdout.splitlines():
        assert math.isfinite(float(line.split(" = ")[1]))


def test_command_prints_steady_figures(tmp_path):
    waveforms.write_steady(tmp_path)
    result = run_script("steady", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["vdiff_pk_v", "idd_ma", "f_ghz"]


def test_command_reads_signoff_dir(tmp_path):
    waveforms.write_smallsignal(tmp_path)
    result = run_script("smallsignal", env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("f0_ghz = ")


def test_command_fails_on_bad_data(tmp_path):
    waveforms.write_startup(tmp_path, second_half_scale=settled_scale(0.03))
    result = run_script("startup", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not settled" in result.stderr


def test_command_without_folder():
    result = run_script("startup", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


def test_command_unknown_bench(tmp_path):
    result = run_script("pnoise", str(tmp_path))
    assert result.returncode == 2
    assert "usage" in result.stderr
