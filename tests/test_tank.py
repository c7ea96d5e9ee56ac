# ------------------------------------------------------------------------------
# test_tank.py : tank equations, sensor figures and counter
# ------------------------------------------------------------------------------

import copy
import math
from pathlib import Path

import pytest

from howlsize import tank
from howlsize.tank import TankError

CASES = Path(__file__).parent / "cases"

# Cfix of designs/lcosc_sky130.toml and about 0.25 pF of core
PARALLEL_F = 0.99225e-12 + 0.25e-12


@pytest.fixture(scope="module")
def reference():
    return tank.load_tank()


def one_resonance(reference):
    # a sensor of a few aF resonates far above the search range
    the_tank = copy.deepcopy(reference)
    the_tank["sensor"].update(cs_min_pf=1e-6, cs_max_pf=2e-6)
    return the_tank


# --------------------------------------------------------------- loading -----

@pytest.mark.parametrize("case, element", [
    ("tank_missing_element.toml", "rsub_ohm"),
    ("tank_string_element.toml", "cox_pf"),
    ("tank_negative_element.toml", "rw_ohm"),
    ("tank_reversed_sensor.toml", "cs_min_pf"),
])
def test_a_bad_element_is_named(case, element):
    with pytest.raises(TankError, match=element):
        tank.load_tank(CASES / case)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(TankError, match="no tank file"):
        tank.load_tank(tmp_path / "absent.toml")


def test_a_misspelt_element_is_named(tmp_path):
    path = tmp_path / "misspelt.toml"
    path.write_text(tank.TANK_FILE.read_text().replace("ls_nh   = 3.8", "ls_nh   = 3.8\nls_uh   = 3.8"))
    with pytest.raises(TankError, match=r"misspelt.toml: \[inductor\] ls_uh is no element"):
        tank.load_tank(path)


def test_a_tank_file_needs_no_paper_figures_but_the_paper_tank_does(tmp_path):
    smaller = tank.load_tank(CASES / "tank_2n5_2ohm.toml")
    assert smaller["inductor"]["ls_nh"] == 2.5 and "reference" not in smaller
    with pytest.raises(TankError, match=r"tank_2n5_2ohm.toml: \[reference\] f_ghz is None"):
        tank.paper_tank(CASES / "tank_2n5_2ohm.toml")


# ------------------------------------------------------------ admittance -----

def test_admittance_against_a_series_to_parallel_hand_calculation(reference):
    omega = 2 * math.pi * 4e9

    # coil, 2.8 ohm and 3.8 nH
    q = omega * 3.8e-9 / 2.8
    g_coil, b_coil = 1 / (2.8 * (1 + q ** 2)), -1 / (omega * 3.8e-9 * (1 + 1 / q ** 2))

    # sensor, 2 ohm and 2 nH of bond wire with 5.838 pF
    x = omega * 2e-9 - 1 / (omega * 5.838e-12)
    q = abs(x) / 2.0
    g_sensor, b_sensor = 1 / (2.0 * (1 + q ** 2)), -1 / (x * (1 + 1 / q ** 2))

    # one shunt, 500 ohm || 50 fF to series form, then 3 pF in series, then back to parallel form
    q = omega * 500 * 50e-15
    r_series, c_series = 500 / (1 + q ** 2), 50e-15 * (1 + 1 / q ** 2)
    c_series = c_series * 3e-12 / (c_series + 3e-12)
    q = 1 / (omega * r_series * c_series)
    g_shunt, b_shunt = 1 / (r_series * (1 + q ** 2)), omega * c_series / (1 + 1 / q ** 2)

    g = g_coil + g_sensor + g_shunt / 2
    b = b_coil + b_sensor + b_shunt / 2 + omega * PARALLEL_F
    y = tank.admittance(reference, 4e9, 5.838e-12, PARALLEL_F)
    assert y.real == pytest.approx(g, rel=1e-9)
    assert y.imag == pytest.approx(b, rel=1e-9)


def test_slope_capacitance_and_df_dc_against_differences(reference):
    for found in tank.modes(reference, 5.9e-12, PARALLEL_F):
        step = found.f0_hz * 1e-6
        rise = (tank.admittance(reference, found.f0_hz + step, 5.9e-12, PARALLEL_F).imag
                - tank.admittance(reference, found.f0_hz - step, 5.9e-12, PARALLEL_F).imag)
        assert found.c_eff_f == pytest.approx(rise / (2 * math.pi * 2 * step) / 2, rel=1e-6)

        roots = [tank.mode(reference, cs_f, PARALLEL_F, found.name).f0_hz
                 for cs_f in (5.9e-12 - 1e-16, 5.9e-12 + 1e-16)]
        assert tank.df_dc(reference, 5.9e-12, PARALLEL_F, found.name) == pytest.approx(
            (roots[1] - roots[0]) / 2e-16, rel=1e-4)


# ----------------------------------------------------------------- modes -----

def test_two_modes_ascending_with_the_hand_sizing_figures(reference):
    lower, upper = tank.modes(reference, 5.838e-12, PARALLEL_F)
    assert (lower.name, upper.name) == ("lower", "upper")
    assert lower.f0_hz < upper.f0_hz
    assert upper.f0_hz == pytest.approx(4.08e9, rel=0.005)
    assert upper.rp_ohm == pytest.approx(441, rel=0.01)
    assert upper.c_eff_f == pytest.approx(1.40e-12, rel=0.01)
    assert lower.f0_hz == pytest.approx(0.82e9, rel=0.005)
    assert lower.rp_ohm == pytest.approx(84, rel=0.01)
    assert upper.q == pytest.approx(2 * math.pi * upper.f0_hz * upper.c_eff_f * upper.rp_ohm)


@pytest.mark.parametrize("parallel_f", [0.0, 0.2e-12, 10e-12])
def test_the_search_range_holds_both_modes(reference, parallel_f):
    assert [found.name for found in tank.modes(reference, 6.206e-12, parallel_f)] == ["lower", "upper"]


def test_a_range_that_brackets_nothing_fails(reference):
    with pytest.raises(TankError, match="does not rise"):
        tank.modes(reference, 5.838e-12, PARALLEL_F, low_hz=1e9, high_hz=2e9)


def test_a_one_resonance_network_reports_one_mode(reference):
    the_tank = one_resonance(reference)
    found = tank.modes(the_tank, 1e-18, PARALLEL_F)
    assert [item.name for item in found] == ["only"]
    with pytest.raises(TankError, match="no upper mode"):
        tank.mode(the_tank, 1e-18, PARALLEL_F, "upper")


# ---------------------------------------------------------------- sensor -----

def test_df_dc_is_negative_in_both_modes(reference):
    for cs_f in tank.sensor_range(reference):
        assert tank.df_dc(reference, cs_f, PARALLEL_F, "upper") < 0
        assert tank.df_dc(reference, cs_f, PARALLEL_F, "lower") < 0


def test_sweep_and_span(reference):
    sweep = tank.sensor_sweep(reference, PARALLEL_F, "upper", 5)
    assert (sweep[0].cs_f, sweep[-1].cs_f) == tank.sensor_range(reference)
    assert all(a.f0_hz > b.f0_hz for a, b in zip(sweep, sweep[1:]))
    assert tank.span_hz(reference, PARALLEL_F, "upper") == pytest.approx(sweep[0].f0_hz - sweep[-1].f0_hz)
    with pytest.raises(TankError, match="at least 2"):
        tank.sensor_sweep(reference, PARALLEL_F, "upper", 1)


@pytest.mark.parametrize("end", ["low", "high"])
def test_a_cs_just_outside_the_range_is_refused(reference, end):
    low, high = tank.sensor_range(reference)
    outside = low - 1e-18 if end == "low" else high + 1e-18
    tank.mode(reference, low if end == "low" else high, PARALLEL_F, "upper")
    for call in (lambda: tank.admittance(reference, 4e9, outside, PARALLEL_F),
                 lambda: tank.modes(reference, outside, PARALLEL_F),
                 lambda: tank.mode(reference, outside, PARALLEL_F, "upper"),
                 lambda: tank.df_dc(reference, outside, PARALLEL_F, "lower")):
        with pytest.raises(TankError, match="outside the sensor range"):
            call()


def test_garbled_arguments_fail(reference):
    for call in (lambda: tank.admittance(reference, 4e9, "5.9p", PARALLEL_F),
                 lambda: tank.admittance(reference, 4e9, 5.9e-12, -1e-15),
                 lambda: tank.admittance(reference, 0.0, 5.9e-12, PARALLEL_F),
                 lambda: tank.modes(reference, float("nan"), PARALLEL_F)):
        with pytest.raises(TankError):
            call()


# --------------------------------------------------------------- counter -----

def test_counter_against_a_hand_calculation(reference):
    # 30 kHz/fF over 0.5 ms is 15 counts per fF, and 368 fF span 1 bar
    figures = tank.counter(4.0e9, -3.0e19, 0.5e-3, reference)
    assert figures["count"] == pytest.approx(2.0e6)
    assert (figures["capacity"], figures["fits"], figures["prescaler"]) == (2097151, True, 1)
    assert figures["ff_per_count"] == pytest.approx(1 / 15, rel=1e-12)
    assert figures["pa_per_count"] == pytest.approx(1e5 / 15 / 368, rel=1e-12)

    figures = tank.counter(4.5e9, -3.0e19, 0.5e-3, reference)
    assert (figures["fits"], figures["prescaler"]) == (False, 2)
    assert figures["ff_per_count"] == pytest.approx(1 / 15, rel=1e-12)
    assert figures["ff_per_count_prescaled"] == pytest.approx(2 / 15, rel=1e-12)
    assert figures["pa_per_count_prescaled"] == pytest.approx(2e5 / 15 / 368, rel=1e-12)


def test_the_paper_figure():
    figures = tank.paper_counter()
    assert figures["pa_per_count"] == pytest.approx(33.7, abs=0.05)
    assert figures["fits"]


@pytest.mark.parametrize("frequency, prescaler", [(2097151, 1), (2097152, 2), (4194302, 2), (4194303, 4)])
def test_the_prescaler_at_each_step(reference, frequency, prescaler):
    figures = tank.counter(frequency, 1e18, 1.0, reference)
    assert (figures["fits"], figures["prescaler"]) == (prescaler == 1, prescaler)


@pytest.mark.parametrize("arguments", [(4e9, 1e19, 0.0), (4e9, 1e19, -1e-3), (4e9, 0.0, 1e-3), (0.0, 1e19, 1e-3),
                                       (4e9, float("nan"), 1e-3), (4e9, 1e19, "0.5m")])
def test_counter_refuses_bad_input(reference, arguments):
    with pytest.raises(TankError):
        tank.counter(*arguments, reference)


def test_counter_inputs_pick_the_worst_in_either_order():
    points = [tank.SensorPoint(5.838e-12, 4.09e9, 440.0, -32e18), tank.SensorPoint(6.206e-12, 4.07e9, 444.0, -28e18)]
    for order in (points, points[::-1]):
        assert tank.counter_inputs(order) == (4.09e9, -28e18)
    with pytest.raises(TankError):
        tank.counter_inputs([])


# ------------------------------------------------------------ comparison -----

def test_inductor_q(reference):
    single, differential = tank.inductor_q(reference, 1.67e9)
    coil = 2 * math.pi * 1.67e9 * 3.8e-9 / 2.8
    assert single < differential < coil

    # the shunts vanish as Cox goes to 0, leaving w Ls / Rs
    the_tank = copy.deepcopy(reference)
    the_tank["inductor"]["cox_pf"] = 1e-9
    assert tank.inductor_q(the_tank, 1.67e9) == pytest.approx((coil, coil), rel=1e-6)


def test_reference_tank_and_report(reference, tmp_path):
    figures = tank.reference_tank()
    for name in ("lower", "upper"):
        low, high = figures[name]["ends"]
        assert figures[name]["span_hz"] == pytest.approx(low.f0_hz - high.f0_hz) and figures[name]["span_hz"] > 0
    assert figures["lower"]["ends"][0].f0_hz < 1.67e9 < figures["upper"]["ends"][0].f0_hz

    lines = tank.report_lines(reference, PARALLEL_F, tank.GATE_S)
    assert sum("comparison only" in line for line in lines) >= 2
    paths = tank.plot(reference, PARALLEL_F, tmp_path, points=5)
    assert all(path.stat().st_size > 1000 for path in paths)


def test_the_paper_figures_stay_the_papers_with_another_tank(reference):
    # the mode table and counter rows follow the tank; from the paper row on, every line is the paper's
    smaller = tank.load_tank(CASES / "tank_2n5_2ohm.toml")
    own, other = tank.report_lines(reference, PARALLEL_F), tank.report_lines(smaller, PARALLEL_F)
    start = next(index for index, line in enumerate(own) if line.startswith("paper "))
    assert other[start:] == own[start:]
    assert other[:start] != own[:start]
