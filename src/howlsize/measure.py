#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py : figures from the testbench waveforms of lcosc_core
# ------------------------------------------------------------------------------
# Runs as a sign-off post script under plain python3, so it imports only the
# standard library.

import math
import os
import sys
from pathlib import Path

# ----------------------------------------------------------- start-up run -----
RUN_AFTER_EN_NS   = 110.0
FINAL_START_NS    = 90.0
FINAL_SPLIT_NS    = 100.0
SETTLED_LIMIT     = 0.02
T90_LEVEL         = 0.9
FIT_LOW           = 0.01
FIT_HIGH          = 0.3
FIT_MIN_PEAKS     = 5
HALF_MIN_PEAKS    = 4
END_TOLERANCE_NS  = 0.001

# ------------------------------------------------------------- steady run -----
STEADY_START_NS   = 22.0
STEADY_SPLIT_NS   = 26.0
STEADY_END_NS     = 30.0
STEADY_LIMIT      = 0.01

STARTUP_COLUMNS     = ("time", "v(tankp)", "v(tankn)", "i(vsupply)", "v(en)")
STEADY_COLUMNS      = ("time", "v(tankp)", "v(tankn)", "i(vsupply)")
SMALLSIGNAL_COLUMNS = ("frequency", "ytotal", "ytotal", "ytank", "ytank")
MODES               = ("upper", "lower")


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading -----

def read_table(path, columns, min_rows=3):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    header = lines[0].split()
    if [name.lower() for name in header] != list(columns):
        raise MeasureError(f"{path.name}: columns are {' '.join(header) or 'missing'}, expected {' '.join(columns)}")

    table = [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, expected {len(columns)}")
        for column, field in zip(table, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path.name} line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number}: {field} is not a finite number")
            column.append(value)

    if len(table[0]) < min_rows:
        raise MeasureError(f"{path.name}: {len(table[0])} data rows, at least {min_rows} needed")
    scale = table[0]
    for index in range(1, len(scale)):
        if not scale[index] > scale[index - 1]:
            raise MeasureError(f"{path.name}: {columns[0]} does not rise at line {index + 2}")
    return table


def read_mode(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no mode file {path}")
    mode = path.read_text().strip()
    if mode not in MODES:
        raise MeasureError(f"{path.name}: mode is upper or lower, not {mode!r}")
    return mode


# -------------------------------------------------------------- waveforms -----

def interpolate(scale, values, at):
    if not scale[0] <= at <= scale[-1]:
        raise MeasureError(f"{at:.6g} lies outside the data, {scale[0]:.6g} to {scale[-1]:.6g}")
    low, high = 0, len(scale) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if scale[middle] <= at:
            low = middle
        else:
            high = middle
    fraction = (at - scale[low]) / (scale[high] - scale[low])
    return values[low] + fraction * (values[high] - values[low])


def mean_between(time, values, start, end):
    # trapezoids over the samples, with both ends interpolated
    inner = [index for index, moment in enumerate(time) if start < moment < end]
    points = [(start, interpolate(time, values, start))]
    points += [(time[index], values[index]) for index in inner]
    points.append((end, interpolate(time, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def rising_edge(time, values):
    low, high = min(values), max(values)
    if not high > low:
        raise MeasureError("en never changes")
    middle = (low + high) / 2
    for index in range(1, len(time)):
        if values[index - 1] < middle <= values[index]:
            fraction = (middle - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise MeasureError("en never rises through half its swing")


def zero_crossings(time, values):
    # (time, rising) at every sign change, interpolated
    crossings = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            crossings.append((time[index - 1] + fraction * (time[index] - time[index - 1]), after >= 0))
    return crossings


def vertex(points):
    # peak of the parabola through three samples, never below the middle one
    (t0, y0), (t1, y1), (t2, y2) = points
    slope_left = (y1 - y0) / (t1 - t0)
    slope_right = (y2 - y1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature >= 0:
        return t1, y1
    peak_time = (t0 + t1) / 2 - slope_left / (2 * curvature)
    if not t0 <= peak_time <= t2:
        return t1, y1
    peak = y1 + slope_left * (peak_time - t1) + curvature * (peak_time - t0) * (peak_time - t1)
    return peak_time, max(peak, y1)


def half_cycle_peaks(time, values):
    # one (time, |peak|) for each half cycle that lies wholly inside the data
    peaks = []
    edges = [index for index in range(1, len(time)) if (values[index - 1] < 0) != (values[index] < 0)]
    for first, last in zip(edges, edges[1:]):
        index = max(range(first, last), key=lambda k: abs(values[k]))
        points = [(time[k], abs(values[k])) for k in (index - 1, index, index + 1)]
        peaks.append(vertex(points))
    return peaks


def fit_growth(peaks, origin):
    # least squares of ln(peak) against time from origin
    count = len(peaks)
    xs = [moment - origin for moment, _ in peaks]
    ys = [math.log(value) for _, value in peaks]
    x_mean, y_mean = sum(xs) / count, sum(ys) / count
    spread = sum((x - x_mean) ** 2 for x in xs)
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


def settled_amplitude(peaks, start, split, end, limit):
    # mean peak of a window whose two halves agree within the limit
    first_half = [value for moment, value in peaks if start <= moment < split]
    second_half = [value for moment, value in peaks if split <= moment <= end]
    if len(first_half) < HALF_MIN_PEAKS or len(second_half) < HALF_MIN_PEAKS:
        raise MeasureError(f"too few peaks in the final window ({len(first_half)} and {len(second_half)}, "
                           f"at least {HALF_MIN_PEAKS} in each half)")
    first_mean = sum(first_half) / len(first_half)
    second_mean = sum(second_half) / len(second_half)
    apart = abs(second_mean - first_mean) / ((first_mean + second_mean) / 2)
    if apart > limit:
        ns = 1e-9
        raise MeasureError(f"the amplitude is not settled: {first_mean:.4g} V from {start / ns:.2f} to "
                           f"{split / ns:.2f} ns and {second_mean:.4g} V from {split / ns:.2f} to {end / ns:.2f} ns, "
                           f"{100 * apart:.2f}% apart (at most {100 * limit:g}%)")
    return sum(first_half + second_half) / (len(first_half) + len(second_half))


def cycle_figures(time, vdiff, supply, start, end):
    # mean supply current and frequency over the whole cycles in the window
    rising = [moment for moment, up in zero_crossings(time, vdiff) if up and start <= moment <= end]
    if len(rising) < 3:
        raise MeasureError(f"{max(len(rising) - 1, 0)} whole cycles in the final window, at least 2 needed")
    cycles = len(rising) - 1
    idd = -mean_between(time, supply, rising[0], rising[-1])
    return idd, cycles / (rising[-1] - rising[0])


# --------------------------------------------------------------- start-up -----

def startup(folder):
    time, tankp, tankn, supply, en = read_table(Path(folder) / "startup.dat", STARTUP_COLUMNS)
    vdiff = [p - n for p, n in zip(tankp, tankn)]
    ns = 1e-9

    en_time = rising_edge(time, en)
    window_start = en_time + FINAL_START_NS * ns
    window_split = en_time + FINAL_SPLIT_NS * ns
    window_end = en_time + RUN_AFTER_EN_NS * ns
    if time[-1] < window_end - END_TOLERANCE_NS * ns:
        raise MeasureError(f"the run ends {(time[-1] - en_time) / ns:.3f} ns after en, "
                           f"before the {RUN_AFTER_EN_NS:g} ns the final window needs")
    window_end = min(window_end, time[-1])

    # final amplitude
    peaks = [(moment, value) for moment, value in half_cycle_peaks(time, vdiff) if moment > en_time]
    final = settled_amplitude(peaks, window_start, window_split, window_end, SETTLED_LIMIT)

    # start-up time
    reached = [moment for moment, value in peaks if value >= T90_LEVEL * final]
    t90 = reached[0] - en_time

    # growth fit between 1% and 30%
    top = next(index for index, (_, value) in enumerate(peaks) if value >= FIT_HIGH * final)
    bottom = top
    while bottom > 0 and peaks[bottom - 1][1] >= FIT_LOW * final:
        bottom -= 1
    growth = peaks[bottom:top]
    if len(growth) < FIT_MIN_PEAKS:
        raise MeasureError(f"{len(growth)} peaks between {100 * FIT_LOW:g}% and {100 * FIT_HIGH:g}% "
                           f"of the final amplitude after en, at least {FIT_MIN_PEAKS} needed for the growth fit")
    slope, intercept = fit_growth(growth, en_time)
    if not slope > 0:
        raise MeasureError("the envelope does not grow between 1% and 30% of its final amplitude")

    idd, frequency = cycle_figures(time, vdiff, supply, window_start, window_end)
    return {
        "t90_ns": t90 / ns,
        "vdiff_pk_v": final,
        "tau_ns": 1 / slope / ns,
        "v0_mv": math.exp(intercept) * 1e3,
        "idd_ma": idd * 1e3,
        "f_ghz": frequency / 1e9,
    }


# ------------------------------------------------------------- steady run -----

def read_band(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no band file {path}")
    fields = path.read_text().split()
    try:
        low, high = (float(field) for field in fields)
    except ValueError:
        raise MeasureError(f"{path.name}: expected two frequencies in GHz, not {' '.join(fields)!r}") from None
    if not 0 < low < high:
        raise MeasureError(f"{path.name}: {low:g} to {high:g} GHz is no band")
    return low, high


def steady(folder):
    folder = Path(folder)
    low, high = read_band(folder / "steady.band")
    time, tankp, tankn, supply = read_table(folder / "steady.dat", STEADY_COLUMNS)
    vdiff = [p - n for p, n in zip(tankp, tankn)]
    ns = 1e-9

    start, split, end = STEADY_START_NS * ns, STEADY_SPLIT_NS * ns, STEADY_END_NS * ns
    if time[-1] < end - END_TOLERANCE_NS * ns:
        raise MeasureError(f"the run ends at {time[-1] / ns:.3f} ns, before the {STEADY_END_NS:g} ns "
                           f"the window needs")
    end = min(end, time[-1])

    peaks = half_cycle_peaks(time, vdiff)
    amplitude = settled_amplitude(peaks, start, split, end, STEADY_LIMIT)
    idd, frequency = cycle_figures(time, vdiff, supply, start, end)
    if not low <= frequency / 1e9 <= high:
        raise MeasureError(f"the core oscillates at {frequency / 1e9:.4g} GHz, outside the intended mode's "
                           f"band of {low:g} to {high:g} GHz")
    return {"vdiff_pk_v": amplitude, "idd_ma": idd * 1e3, "f_ghz": frequency / 1e9}


# ----------------------------------------------------------- small signal -----

def resonances(frequency, susceptance):
    # zeros of Im Y with a positive slope, interpolated
    found = []
    for index in range(1, len(frequency)):
        before, after = susceptance[index - 1], susceptance[index]
        if before < 0 <= after:
            fraction = -before / (after - before)
            found.append(frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1]))
    return found


def smallsignal(folder):
    folder = Path(folder)
    mode = read_mode(folder / "smallsignal.mode")
    frequency, g_total, b_total, g_tank, _ = read_table(folder / "smallsignal.dat", SMALLSIGNAL_COLUMNS)

    modes = resonances(frequency, b_total)
    if len(modes) != 2:
        listed = ", ".join(f"{value / 1e9:.4g}" for value in modes) or "none"
        raise MeasureError(f"expected two resonances of Y_total, found {len(modes)} ({listed} GHz) "
                           f"from {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz")
    lower, upper = modes
    f0, other = (upper, lower) if mode == "upper" else (lower, upper)

    def ratio(at):
        tank = interpolate(frequency, g_tank, at)
        core = interpolate(frequency, g_total, at) - tank
        if not tank > 0:
            raise MeasureError(f"Re Y_tank is {tank:.4g} S at {at / 1e9:.4g} GHz, not a loss")
        return -core, tank

    gneg, gtank = ratio(f0)
    gneg_other, gtank_other = ratio(other)
    return {
        "f0_ghz": f0 / 1e9,
        "gneg_ms": gneg * 1e3,
        "gtank_ms": gtank * 1e3,
        "gneg_over_gtank": gneg / gtank,
        "gneg_over_gtank_other": gneg_other / gtank_other,
    }


# ---------------------------------------------------------------- command -----

BENCHES = {"startup": startup, "steady": steady, "smallsignal": smallsignal}


def main(arguments):
    usage = f"usage: measure.py {{{','.join(BENCHES)}}} [FOLDER]"
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(usage, file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure.py {arguments[0]}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
