# ------------------------------------------------------------------------------
# small_signal.py : AC growth rate, MIM per corner, common mode held
# ------------------------------------------------------------------------------

import re

import numpy as np

import study
from study import measure

MIM = """
XC1  top 0 {model}
Vac  top 0 dc 0 ac 1
.control
ac lin 1 4.4g 4.4g
let c_pf = -imag(i(Vac)) / (2 * pi * 4.4e9) * 1e12
print c_pf
.endc
.end
"""

# Two 1 H chokes hold the DC common mode of the tank and are open at the
# oscillating mode, so the admittance is read at a common mode the DC point would not give.
CHOKES = "Lcmp tankp cm 1\nLcmn tankn cm 1\nVcm  cm 0 {vcm}\n"


def growth(path):
    try:
        frequency, g_total, b_total, g_tank, b_tank = (np.array(column) for column in measure.read_table(
            path / "smallsignal.dat", measure.SMALLSIGNAL_COLUMNS))
        mode = measure.read_mode(path / "smallsignal.mode")
    except measure.MeasureError as error:
        study.fail(f"{path}: {error}")
    modes = measure.resonances(list(frequency), list(b_total))
    if len(modes) != 2:
        study.fail(f"{path}: {len(modes)} resonances of Y_total, 2 expected")
    f0 = modes[1] if mode == "upper" else modes[0]
    omega = 2 * np.pi * frequency

    # slopes at f0 by a local fit over a few grid points either side
    near = np.argsort(np.abs(frequency - f0))[:9]
    db = np.polyfit(omega[near] - 2 * np.pi * f0, b_total[near], 2)[1]
    dg = np.polyfit(omega[near] - 2 * np.pi * f0, g_total[near], 2)[1]
    dbt = np.polyfit(omega[near] - 2 * np.pi * f0, b_tank[near], 2)[1]
    g = np.interp(f0, frequency, g_total)
    gt = np.interp(f0, frequency, g_tank)
    if not g < 0:
        study.fail(f"{path}: Re Y_total is {g:.4g} S at f0, so the mode does not grow")

    # first-order root of Y(s) = 0 near j w0, with dY/ds = -j dY/dw
    sigma = (-g / (-1j * (dg + 1j * db))).real
    c_eff = db / 2
    return {"f0_ghz": f0 / 1e9, "gneg_ms": (gt - g) * 1e3, "gtank_ms": gt * 1e3, "c_eff_pf": c_eff * 1e12,
            "c_eff_tank_pf": dbt / 2 * 1e12, "c_core_pf": (db - dbt) / 2 * 1e12, "dg_domega_fs": dg * 1e15,
            "tau_ac_ns": 2 * c_eff / (-g) * 1e9, "tau_root_ns": 1 / sigma * 1e9}


def mim_run(corner):
    path = study.folder(f"mim_{corner}")
    model = " ".join(study.device("steady", f"{corner}_csens_5.838p", "XC1")[3:])
    (path / "run.sp").write_text(study.header("opinfo", corner) + MIM.format(model=model))
    return path


def held_run(case, label, vcm):
    path = study.folder(f"accm_{case}_{label.replace('%', '')}")
    where = study.source("smallsignal", case)
    deck = study.read(where / "run.sp")
    line = re.search(r"^Xdut .*$", deck, flags=re.M)
    if not line:
        study.fail(f"{where}: no Xdut line in run.sp")
    deck = deck[:line.end()] + "\n" + CHOKES.format(vcm=vcm) + deck[line.end():]
    (path / "run.sp").write_text(deck)
    (path / "cells.spice").write_text(study.read(where / "cells.spice"))
    return path


def main():
    arguments = study.options("Small-signal runs of the study of the comparison's misses.")
    levels = study.saved("startup")["runs"]

    # growth from the saved AC data of the sign-off runs
    found = {"ac": {}, "mim_pf": {}, "held": {}}
    for case in study.CASES:
        found["ac"][case] = growth(study.source("smallsignal", case))
        print(case, study.show(found["ac"][case], 5))

    # one MIM per corner, and the AC bench at the common modes of the fit windows
    runs = [(mim_run(corner), ()) for corner in study.CORNERS]
    held = {}
    for corner in study.CORNERS:
        case = f"{corner}_csens_5.838p"
        fine = levels[f"startup_{case}_fine"]["windows"]
        held[case] = {"dc": levels[f"held_{case}_fine"]["windows"]["0.1-1%"]["vcm_v"],
                      "startup_1-5%": fine["1-5%"]["vcm_v"], "startup_1-30%": fine["1-30%"]["vcm_v"],
                      "startup_0.1-1%": fine["0.1-1%"]["vcm_v"]}
        runs += [(held_run(case, label, vcm), ("smallsignal.dat", "smallsignal.mode"))
                 for label, vcm in held[case].items()]
    study.ngspice_all(runs, arguments.jobs)

    for corner in study.CORNERS:
        path = study.WORK / "runs" / f"mim_{corner}"
        match = re.search(r"^c_pf\s*=\s*(\S+)", study.read(path / "run.log"), flags=re.M)
        if not match:
            study.fail(f"{path}: no c_pf in run.log")
        found["mim_pf"][corner] = float(match.group(1))
        print(corner, "one MIM", found["mim_pf"][corner], "pF")
    for case, labels in held.items():
        for label, vcm in labels.items():
            path = study.WORK / "runs" / f"accm_{case}_{label.replace('%', '')}"
            try:
                figures = dict(measure.smallsignal(path), **growth(path), vcm_v=vcm)
            except measure.MeasureError as error:
                study.fail(f"{path}: {error}")
            found["held"][f"{case}_{label}"] = figures
            print(f"{case:22s} {label:15s}", study.show(figures))
        base = found["held"][f"{case}_dc"]["gneg_ms"]
        print(f"{case:22s} G_neg against the DC common mode", " ".join(
            f"{label}={100 * (found['held'][f'{case}_{label}']['gneg_ms'] / base - 1):+.2f}%" for label in labels))
    study.save("small_signal", found)


if __name__ == "__main__":
    main()
