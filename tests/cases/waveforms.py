# ------------------------------------------------------------------------------
# waveforms.py : synthetic bench output with known figures
# ------------------------------------------------------------------------------

import math
import random
from pathlib import Path

STARTUP_HEADER     = ("time", "v(tankp)", "v(tankn)", "i(vsupply)", "v(en)")
STEADY_HEADER      = ("time", "v(tankp)", "v(tankn)", "i(vsupply)")
SMALLSIGNAL_HEADER = ("frequency", "ytotal", "ytotal", "ytank", "ytank")

# ----------------------------------------------------------- start-up run -----
# The envelope grows as v0*exp(t/tau) up to half the final amplitude and then
# closes on it with a time constant of tau/2, so the 1% to 30% fit is exact.
STARTUP = {
    "tau_ns":      0.8,
    "final_v":     0.9,
    "v0_mv":       0.05,
    "f_ghz":       3.3,
    "idd_ma":      2.5,
    "ripple_ma":   1.5,
    "en_start_ns": 5.0,
    "en_rise_ns":  0.05,
    "vdd":         1.8,
    "after_en_ns": 110.0,
    "step_ps":     15.0,
    "seed":        7,
}


def startup_envelope(moment, case):
    tau = case["tau_ns"] * 1e-9
    final = case["final_v"]
    v0 = case["v0_mv"] * 1e-3
    if moment <= 0:
        return v0
    knee = tau * math.log(final / (2 * v0))
    if moment <= knee:
        return v0 * math.exp(moment / tau)
    return final - final / 2 * math.exp(-2 * (moment - knee) / tau)


def startup_t90(case):
    tau = case["tau_ns"] * 1e-9
    knee = tau * math.log(case["final_v"] / (2 * case["v0_mv"] * 1e-3))
    return knee + tau / 2 * math.log(5)


def en_half(case):
    return (case["en_start_ns"] + case["en_rise_ns"] / 2) * 1e-9


def startup_rows(case):
    frequency = case["f_ghz"] * 1e9
    en_start = case["en_start_ns"] * 1e-9
    en_end = en_start + case["en_rise_ns"] * 1e-9
    half = en_half(case)
    stop = half + case["after_en_ns"] * 1e-9
    step = case["step_ps"] * 1e-12
    jitter = random.Random(case["seed"])

    # sample times with the en corners and the end placed exactly
    times = [0.0]
    while times[-1] < stop:
        times.append(times[-1] + step * jitter.uniform(0.7, 1.3))
    times = sorted(set([moment for moment in times if moment < stop] + [en_start, en_end, stop]))

    rows = []
    for moment in times:
        since = moment - half
        half_cycle = math.floor(2 * frequency * moment)
        centre = (half_cycle + 0.5) / (2 * frequency) - half
        scale = case.get("second_half_scale", 1.0) if centre >= 100e-9 else 1.0
        vdiff = scale * startup_envelope(since, case) * math.sin(2 * math.pi * frequency * moment)
        if moment <= en_start:
            en = 0.0
        elif moment >= en_end:
            en = case["vdd"]
        else:
            en = case["vdd"] * (moment - en_start) / (en_end - en_start)
        supply = 1e-9
        if moment > half:
            supply = (case["idd_ma"] + case["ripple_ma"] * math.sin(2 * math.pi * frequency * moment + 0.3)) * 1e-3
        rows.append((moment, 0.9 + vdiff / 2, 0.9 - vdiff / 2, -supply, en))
    return rows


def write_table(path, header, rows):
    lines = [" ".join(f"{name:<15}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_startup(folder, **changes):
    case = dict(STARTUP, **changes)
    write_table(Path(folder) / "startup.dat", STARTUP_HEADER, startup_rows(case))
    return case


# ------------------------------------------------------------- steady run -----
# One pulse at 1 ns, growth with tau and a flat amplitude from 8 ns on; the
# second half of the 22 to 30 ns window can be scaled to break settling.
STEADY = {
    "tau_ns":      0.8,
    "final_v":     0.95,
    "start_v":     0.05,
    "kick_ns":     1.0,
    "f_ghz":       3.85,
    "idd_ma":      2.25,
    "ripple_ma":   1.2,
    "stop_ns":     30.0,
    "step_ps":     15.0,
    "band_ghz":    (3.1, 5.2),
    "seed":        11,
}


def steady_envelope(moment, case):
    since = moment - case["kick_ns"] * 1e-9
    if since <= 0:
        return 0.0
    tau = case["tau_ns"] * 1e-9
    final, start = case["final_v"], case["start_v"]
    return final / (1 + (final / start - 1) * math.exp(-since / tau))


def steady_rows(case):
    frequency = case["f_ghz"] * 1e9
    stop = case["stop_ns"] * 1e-9
    step = case["step_ps"] * 1e-12
    jitter = random.Random(case["seed"])
    times = [0.0]
    while times[-1] < stop:
        times.append(times[-1] + step * jitter.uniform(0.7, 1.3))
    times = [moment for moment in times if moment < stop] + [stop]

    rows = []
    for moment in times:
        half_cycle = math.floor(2 * frequency * moment)
        centre = (half_cycle + 0.5) / (2 * frequency)
        scale = case.get("second_half_scale", 1.0) if centre >= 26e-9 else 1.0
        vdiff = scale * steady_envelope(moment, case) * math.sin(2 * math.pi * frequency * moment)
        supply = (case["idd_ma"] + case["ripple_ma"] * math.sin(2 * math.pi * frequency * moment + 0.3)) * 1e-3
        rows.append((moment, 0.9 + vdiff / 2, 0.9 - vdiff / 2, -supply))
    return rows


def write_steady(folder, **changes):
    case = dict(STEADY, **changes)
    write_table(Path(folder) / "steady.dat", STEADY_HEADER, steady_rows(case))
    (Path(folder) / "steady.band").write_text(" ".join(f"{value:g}" for value in case["band_ghz"]) + "\n")
    return case


# ----------------------------------------------------------- small signal -----
# A tank with two parallel resonances and a core of -G in parallel with C.
SMALLSIGNAL = {
    "ls_nh":       3.8,
    "rs_ohm":      2.8,
    "sensor_nh":   2.0,
    "sensor_ohm":  2.0,
    "sensor_pf":   6.0,
    "core_ms":     9.0,
    "core_pf":     1.5,
    "start_ghz":   0.1,
    "stop_ghz":    10.0,
    "per_decade":  500,
}


def tank_admittance(frequency, case):
    omega = 2 * math.pi * frequency
    inductor = 1 / complex(case["rs_ohm"], omega * case["ls_nh"] * 1e-9)
    sensor = 1 / complex(case["sensor_ohm"], omega * case["sensor_nh"] * 1e-9 - 1 / (omega * case["sensor_pf"] * 1e-12))
    return inductor + sensor


def core_admittance(frequency, case):
    return complex(-case["core_ms"] * 1e-3, 2 * math.pi * frequency * case["core_pf"] * 1e-12)


def smallsignal_rows(case):
    count = round(math.log10(case["stop_ghz"] / case["start_ghz"]) * case["per_decade"])
    rows = []
    for index in range(count + 1):
        frequency = case["start_ghz"] * 1e9 * 10 ** (index / case["per_decade"])
        tank = tank_admittance(frequency, case)
        total = tank + core_admittance(frequency, case)
        rows.append((frequency, total.real, total.imag, tank.real, tank.imag))
    return rows


def write_smallsignal(folder, mode="upper", **changes):
    case = dict(SMALLSIGNAL, **changes)
    write_table(Path(folder) / "smallsignal.dat", SMALLSIGNAL_HEADER, smallsignal_rows(case))
    (Path(folder) / "smallsignal.mode").write_text(mode + "\n")
    return case
