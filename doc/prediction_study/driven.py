# ------------------------------------------------------------------------------
# driven.py : core driven by sines, common mode by balance
# ------------------------------------------------------------------------------

import numpy as np

import study

BENCH = """
.param vdd={vdd}
.param iref={iref}
Vsupply vdd 0 {{vdd}}
Iref    vdd ibias {{iref}}
Ven     en  0 {{vdd}}
Xdut    tankp tankn en ibias vdd 0 lcosc_core
Vp      tankp 0 sin({vcm} {half} {f})
Vn      tankn 0 sin({vcm} {half} {f} 0 0 180)
.tran 1p 6n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata driven.dat i(vp) i(vn) v(xdut.tail) i(v.xdut.vmt)
.endc
.end
"""

HALVINGS = 12


def drive(corner, vcm, half, frequency):
    case = f"{corner}_csens_5.838p"
    path = study.folder(f"driven_{corner}")
    (path / "cells.spice").write_text(study.probed_cells(study.read(study.source("steady", case) / "cells.spice")))
    bench = BENCH.format(vdd=study.parameter("steady", case, "vdd"), iref=study.parameter("steady", case, "iref"),
                         vcm=vcm, half=half, f=frequency)
    (path / "run.sp").write_text(study.header("steady", case) + ".include cells.spice\n" + bench)
    study.ngspice(path, ("driven.dat",))
    wave = study.load(path / "driven.dat")
    study.covers(wave, 6e-9)
    time = wave["time"]

    # whole cycles in the last 3 ns
    cycles = int(3e-9 * frequency)
    inside = time >= time[-1] - cycles / frequency
    t = time[inside]

    def average(values):
        return float(np.trapezoid(values[inside], t) / (t[-1] - t[0]))

    # differential current in phase with the drive
    differential = (wave["i(vp)"] - wave["i(vn)"])[inside] / 2
    in_phase = 2 * np.trapezoid(differential * np.sin(2 * np.pi * frequency * t), t) / (t[-1] - t[0])

    # current the sources take from the tank nodes, positive when the PMOS pair supplies more
    return {"imbalance_ma": -average(wave["i(vp)"] + wave["i(vn)"]) * 1e3,
            "vtail_v": average(wave["v(xdut.tail)"]), "i_mt_ma": average(wave["i(v.xdut.vmt)"]) * 1e3,
            "i1_inphase_ma": in_phase * 1e3}


def balance(corner, measured):
    half, frequency = measured["v1_v"] / 2, measured["f_ghz"] * 1e9
    low, high = study.setting("vcm_v")
    low_point, high_point = drive(corner, low, half, frequency), drive(corner, high, half, frequency)
    if low_point["imbalance_ma"] * high_point["imbalance_ma"] > 0:
        study.fail(f"{corner}: no balance of the mean currents between {low} and {high} V")
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        point = drive(corner, middle, half, frequency)
        if (point["imbalance_ma"] > 0) == (low_point["imbalance_ma"] > 0):
            low, low_point = middle, point
        else:
            high, high_point = middle, point
    point["vcm_v"] = middle
    return dict(point, measured_vcm_v=measured["vcm_mean_v"], measured_vtail_v=measured["vtail_mean_v"],
                measured_i_mt_ma=measured["i_mt_ma"], measured_i1_inphase_ma=measured["i1_inphase_ma"], half_v=half)


def main():
    arguments = study.options("Driven core of the study of the comparison's misses.")
    measured = study.saved("steady")["terms"]

    # each corner bisects on its own, the corners at once
    points = study.in_parallel(lambda corner: balance(corner, measured[f"steady_{corner}_csens_5.838p_fine"]),
                               study.CORNERS, min(arguments.jobs, len(study.CORNERS)))
    found = dict(zip(study.CORNERS, points))
    for corner, point in found.items():
        print(corner, study.show(point))
    study.save("driven", found)


if __name__ == "__main__":
    main()
