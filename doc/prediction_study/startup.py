# ------------------------------------------------------------------------------
# startup.py : start-up and held runs, windowed growth and bias settling
# ------------------------------------------------------------------------------

import re

import numpy as np

import study
from study import EN_NS, NS, measure

WINDOWS = ((0.01, 0.30), (0.01, 0.05), (0.10, 0.30), (0.001, 0.01))
COMMON_TIMES_NS = (-1.0, 0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 2.7, 3.0, 3.3, 3.5, 4.0, 4.5, 5.0, 6.0, 8.0, 10.0, 15.0)

# en high from the start, so the DC point holds when a 2 uA, 80 ps kick starts the growth
HELD_KICK = "Ikick tankn tankp dc 0 pulse(0 2u 1n 10p 10p 80p 1)"
STARTUP_STEPS = {"bench": None, "fine": ".tran 1p 115.025n 0 1p"}
HELD_FINE = ".tran 1p 30n 0 1p"
FINAL_NS = {"startup": (EN_NS + 90, EN_NS + 110), "held": (20.0, 30.0)}


def label(low, high):
    return f"{100 * low:g}-{100 * high:g}%"


def bench_windows(case):
    # the saved start-up waveform of the sign-off run, fitted as the bench does
    path = study.source("startup", case) / "startup.dat"
    try:
        time, tankp, tankn, _, en = measure.read_table(path, measure.STARTUP_COLUMNS)
        en_time = measure.rising_edge(time, en)
        figures = measure.startup(path.parent)
    except measure.MeasureError as error:
        study.fail(f"{path}: {error}")
    vdiff = [p - n for p, n in zip(tankp, tankn)]
    peaks = [(moment, value) for moment, value in measure.half_cycle_peaks(time, vdiff) if moment > en_time]
    final = study.settled(peaks, en_time + 90 * NS, en_time + 100 * NS, min(en_time + 110 * NS, time[-1]), path)
    found = {"en_ns": en_time / NS, "final_v": final, "figures": figures, "windows": {}}

    # when the envelope first reaches each level, after en
    for level in (0.3, 0.9):
        reached = next((moment for moment, value in peaks if value >= level * final), None)
        if reached is None:
            study.fail(f"{path}: the envelope never reaches {100 * level:g}% of {final:.4f} V")
        found[f"t{int(100 * level)}_ns"] = (reached - en_time) / NS
    for low, high in WINDOWS:
        window = study.window_fit(peaks, final, low, high, path)
        window["from_ns"] -= en_time / NS
        window["to_ns"] -= en_time / NS
        found["windows"][label(low, high)] = window
    return found


def analyse(path, final_from_ns, final_to_ns):
    wave = study.load(path / "probe.dat")
    study.covers(wave, final_to_ns * NS)
    time = wave["time"]
    vdiff = wave["v(tankp)"] - wave["v(tankn)"]
    common = (wave["v(tankp)"] + wave["v(tankn)"]) / 2
    after = EN_NS * NS if path.name.startswith("startup") else 0.0
    peaks = [(moment, value) for moment, value in measure.half_cycle_peaks(list(time), list(vdiff))
             if moment > 1.2 * NS and moment > after]
    split = (final_from_ns + final_to_ns) / 2 * NS
    final = study.settled(peaks, final_from_ns * NS, split, final_to_ns * NS, path)

    # bias means over each fit window
    bias = {"vg_v": (wave["v(xdut.vg)"], 1.0), "vtail_v": (wave["v(xdut.tail)"], 1.0),
            "i_mt_ma": (wave["i(v.xdut.vmt)"], 1e3), "vcm_v": (common, 1.0)}
    found = {"final_v": final, "windows": {}}
    for low, high in WINDOWS:
        window = study.window_fit(peaks, final, low, high, path)
        for name, (values, scale) in bias.items():
            window[name] = study.window_mean(time, values, window["from_ns"], window["to_ns"]) * scale
        found["windows"][label(low, high)] = window

    # the settled bias, and when MT's gate reaches shares of its final voltage
    found["settled"] = {name: study.window_mean(time, values, final_from_ns, final_to_ns) * scale
                        for name, (values, scale) in bias.items()}
    vg = wave["v(xdut.vg)"]
    for share in (0.9, 0.99):
        reached = np.nonzero(vg >= share * found["settled"]["vg_v"])[0]
        if not reached.size:
            study.fail(f"{path}: MT's gate never reaches {100 * share:g}% of its final voltage")
        found["settled"][f"vg_{int(share * 100)}_ns"] = float(time[reached[0]] / NS)
    found["dc_i_mt_ma"] = float(wave["i(v.xdut.vmt)"][0] * 1e3)
    found["dc_vtail_v"] = float(wave["v(xdut.tail)"][0])
    return found


def common_mode(corner, dc_vcm):
    # one period's mean at each time after en, to drop the 2f ripple once the swing is large
    period = study.setting("period_ns")
    wave = study.load(study.WORK / "runs" / f"startup_{corner}_csens_5.838p_fine" / "probe.dat")
    time = wave["time"] / NS - EN_NS
    common = (wave["v(tankp)"] + wave["v(tankn)"]) / 2
    vdiff = np.abs(wave["v(tankp)"] - wave["v(tankn)"])
    p_total = wave["i(v.xdut.vmp1)"] + wave["i(v.xdut.vmp2)"]
    rows = []
    for at in COMMON_TIMES_NS:
        inside = (time >= at - period / 2) & (time <= at + period / 2)
        if not inside.any():
            study.fail(f"{wave.path}: no samples at {at:g} ns after en")
        rows.append({"t_ns": at, "vcm_v": float(common[inside].mean()),
                     "dvcm_mv": float(common[inside].mean() - dc_vcm) * 1e3,
                     "vtail_v": float(wave["v(xdut.tail)"][inside].mean()),
                     "vg_v": float(wave["v(xdut.vg)"][inside].mean()),
                     "i_mt_ma": float(wave["i(v.xdut.vmt)"][inside].mean() * 1e3),
                     "i_p_ma": float(p_total[inside].mean() * 1e3),
                     "vdiff_pk_v": float(vdiff[inside].max())})
    return rows


def decay(rows, settled_vg, final_v):
    # ln of the excess against time, once MT's gate is at 95% and while the swing is under 3% of its final value
    chosen = [row for row in rows if row["vg_v"] >= 0.95 * settled_vg and row["vdiff_pk_v"] < 0.03 * final_v
              and row["dvcm_mv"] > 0]
    if len(chosen) < 3:
        return {"rows": len(chosen)}
    slope = np.polyfit([row["t_ns"] for row in chosen], np.log([row["dvcm_mv"] for row in chosen]), 1)[0]
    return {"rows": len(chosen), "from_ns": chosen[0]["t_ns"], "to_ns": chosen[-1]["t_ns"], "tau_cm_ns": -1 / slope}


def node_time(corner):
    # Cox (Rsub + 1/gm_p), with gm_p from the opinfo run at the corner
    log = study.read(study.source("opinfo", corner) / "run.log")
    match = re.search(r"^gm_p_ms\s*=\s*(\S+)", log, flags=re.M)
    if not match:
        study.fail(f"opinfo/{corner}: no gm_p_ms in run.log")
    inductor = study.tanks.load_tank()["inductor"]
    return inductor["cox_pf"] * (inductor["rsub_ohm"] + 1e3 / float(match.group(1))) * 1e-3


def main():
    arguments = study.options("Start-up runs of the study of the comparison's misses.")
    study.WORK.mkdir(parents=True, exist_ok=True)

    # fits on the saved bench waveforms
    saved = {}
    for case in study.CASES:
        saved[case] = bench_windows(case)
        print(f"bench {case}: en at {saved[case]['en_ns']:.3f} ns, final {saved[case]['final_v']:.4f} V")
        print(f"   30% at {saved[case]['t30_ns']:.4f} ns, 90% at {saved[case]['t90_ns']:.4f} ns after en,",
              study.show(saved[case]["figures"]))
        for window, values in saved[case]["windows"].items():
            print(f"   {window:10s} tau {values['tau_ns']:.4f} ns  {values['peaks']:3d} peaks  "
                  f"{values['from_ns']:.3f} to {values['to_ns']:.3f} ns after en")

    # probed start-up runs, and runs with the bias held from t = 0
    runs = []
    for case in study.CASES:
        bench_step = study.step("steady", case)
        held_steps = {"bench": f".tran {bench_step} 30n 0 {bench_step}", "fine": HELD_FINE}
        runs += [study.probed("startup", case, f"startup_{case}_{step}", tran=tran)
                 for step, tran in STARTUP_STEPS.items()]
        runs += [study.probed("steady", case, f"held_{case}_{step}", tran=tran, kick=HELD_KICK)
                 for step, tran in held_steps.items()]
    study.ngspice_all([(path,) for path in runs], arguments.jobs)

    results = {}
    for case in study.CASES:
        for step in ("bench", "fine"):
            for kind in ("startup", "held"):
                name = f"{kind}_{case}_{step}"
                results[name] = found = analyse(study.WORK / "runs" / name, *FINAL_NS[kind])
                print(name, f"final {found['final_v']:.4f}")
                for window, values in found["windows"].items():
                    print(f"   {window:10s}", study.show(values))
                print("   settled", study.show(found["settled"]))

    # common-mode excess of each window over the held DC point
    for case in study.CASES:
        dc_vcm = results[f"held_{case}_fine"]["windows"]["0.1-1%"]["vcm_v"]
        windows = results[f"startup_{case}_fine"]["windows"]
        print(f"excess {case}", " ".join(f"{window}={(values['vcm_v'] - dc_vcm) * 1e3:.1f}mV"
                                         for window, values in windows.items()))

    # tank common mode and bias against time after en
    settling = {}
    for corner in study.CORNERS:
        dc_vcm = results[f"held_{corner}_csens_5.838p_fine"]["windows"]["0.1-1%"]["vcm_v"]
        rows = common_mode(corner, dc_vcm)
        fine = results[f"startup_{corner}_csens_5.838p_fine"]
        fit = decay(rows, fine["settled"]["vg_v"], fine["final_v"])
        settling[corner] = {"dc_vcm_v": dc_vcm, "rows": rows, "fit": fit, "cox_rsub_gmp_ns": node_time(corner)}
        print(f"common mode {corner}, DC {dc_vcm:.4f} V")
        for row in rows:
            print("  ", study.show(row))
        if "tau_cm_ns" in fit:
            print(f"   excess settles with {fit['tau_cm_ns']:.3f} ns from {fit['from_ns']:g} to {fit['to_ns']:g} ns "
                  f"after en ({fit['rows']} rows)", end="")
        else:
            print(f"   excess not fitted, {fit['rows']} rows with the gate at 95% and the swing under 3%", end="")
        print(f", Cox (Rsub + 1/gm_p) {settling[corner]['cox_rsub_gmp_ns']:.3f} ns")
    study.save("startup", {"bench": saved, "runs": results, "common_mode": settling})


if __name__ == "__main__":
    main()
