# ------------------------------------------------------------------------------
# shares.py : factors and shares of each miss
# ------------------------------------------------------------------------------

import math

import numpy as np

import study
from howlsize.core import T90_LEVEL
from howlsize.compare import spice_number


def at_mim(tool, cfix_pf, mode, cs_f, mim_ratio):
    # the tool's own mode with its Cfix at the corner scaled to the measured MIM
    parallel = (cfix_pf * mim_ratio + tool["c_core_pf"]) * 1e-12
    return study.tanks.mode(study.tanks.load_tank(), cs_f, parallel, mode)


def split(case, tool, dc, iref_ma, steady, startup, ac, curve, started, mim):
    bench, fine = steady[f"steady_{case}_bench"], steady[f"steady_{case}_fine"]
    i_dc = startup[f"held_{case}_fine"]["dc_i_mt_ma"]

    # The tool takes MT at its knee when the DC point leaves it in triode.
    dc_tail_ma, knee_tail_ma = dc["i_tail_a"] * 1e3, dc["i_tail_osc_a"] * 1e3

    # amplitude, as a product of factors
    amplitude = {
        "bench step":            bench["peak_v"] / fine["peak_v"],
        "tail DC (tool)":        i_dc / dc_tail_ma,
        "tail knee (tool)":      dc_tail_ma / knee_tail_ma,
        "tail lift":             fine["i_mt_ma"] / i_dc,
        "Rp at f_osc":           fine["rp_fosc_ohm"] / tool["rp_ohm"],
        "eta":                   fine["i1_inphase_ma"] / (4 / math.pi * fine["i_mt_ma"]),
        "V1 closure":            fine["v1_over_i1rp"],
        "peak / V1":             fine["peak_over_v1"],
    }

    # tau, as a product of factors
    held, grown = startup[f"held_{case}_fine"]["windows"], startup[f"startup_{case}_fine"]["windows"]
    grown_bench = startup[f"startup_{case}_bench"]["windows"]
    with_gneg = ac["gneg_ms"] - tool["g_tank_ms"]
    with_mim = ac["gneg_ms"] - mim.g_tank_s * 1e3
    tau = {
        "bench step":            grown_bench["1-30%"]["tau_ns"] / grown["1-30%"]["tau_ns"],
        "common-mode settling":  grown["1-30%"]["tau_ns"] / held["1-30%"]["tau_ns"],
        "large signal 10-30%":   held["1-30%"]["tau_ns"] / held["0.1-1%"]["tau_ns"],
        "transient vs AC":       held["0.1-1%"]["tau_ns"] / ac["tau_ac_ns"],
        "C_eff, MIM corner":     mim.c_eff_f * 1e12 / tool["c_eff_pf"],
        "C_eff, rest":           ac["c_eff_pf"] / (mim.c_eff_f * 1e12),
        "G_neg (tool)":          (tool["gneg_ms"] - tool["g_tank_ms"]) / with_gneg,
        "G_tank, MIM corner":    with_gneg / with_mim,
        "G_tank, rest":          with_mim / (ac["gneg_ms"] - ac["gtank_ms"]),
    }

    # supply current, as a sum of terms in mA
    static = float(np.interp(fine["vtail_mean_v"], curve[:, 0], curve[:, 1])) * 1e3
    idd = {
        "bench step":            bench["idd_ma"] - fine["idd_ma"],
        "tail DC (tool)":        i_dc - dc_tail_ma,
        "tail knee (tool)":      dc_tail_ma - knee_tail_ma,
        "tail lift, static":     static - i_dc,
        "tail lift, dynamic":    fine["i_mt_ma"] - static,
        "other paths":           fine["idd_ma"] - fine["i_mt_ma"] - iref_ma,
    }

    # t90 from the run's own start level, as a product of factors
    run = started["figures"]
    v0 = run["v0_mv"] * 1e-3
    tool_t90 = tool["tau_ns"] * math.log(T90_LEVEL * tool["amplitude_v"] / v0)
    own_t90 = run["tau_ns"] * math.log(T90_LEVEL * run["vdiff_pk_v"] / v0)
    t90 = {
        "tau":                   run["tau_ns"] / tool["tau_ns"],
        "final amplitude":       math.log(T90_LEVEL * run["vdiff_pk_v"] / v0)
                                 / math.log(T90_LEVEL * tool["amplitude_v"] / v0),
        "growth after the fit":  run["t90_ns"] / own_t90,
    }
    exponential = {
        "t30 run":               started["t30_ns"],
        "t30 exponential":       run["tau_ns"] * math.log(0.3 * run["vdiff_pk_v"] / v0),
        "t30-t90 run":           run["t90_ns"] - started["t30_ns"],
        "t30-t90 exponential":   run["tau_ns"] * math.log(T90_LEVEL / 0.3),
        "t90 exponential":       own_t90,
    }

    return {
        "amplitude": {"tool": tool["amplitude_v"], "ngspice": bench["peak_v"],
                      "ratio": bench["peak_v"] / tool["amplitude_v"], "factors": amplitude,
                      "product": math.prod(amplitude.values())},
        "tau": {"tool": tool["tau_ns"], "ngspice": grown_bench["1-30%"]["tau_ns"],
                "ratio": grown_bench["1-30%"]["tau_ns"] / tool["tau_ns"], "factors": tau,
                "product": math.prod(tau.values())},
        "idd": {"tool": tool["idd_ma"], "ngspice": bench["idd_ma"], "difference": bench["idd_ma"] - tool["idd_ma"],
                "terms": idd, "sum": sum(idd.values())},
        "t90": {"tool": tool_t90, "ngspice": run["t90_ns"], "ratio": run["t90_ns"] / tool_t90, "factors": t90,
                "product": math.prod(t90.values()), "v0_mv": run["v0_mv"], "exponential": exponential},
    }


def main():
    study.options("Factor tables of the study of the comparison's misses.")
    tool = study.saved("predict")
    steady = study.saved("steady")["terms"]
    startup = study.saved("startup")["runs"]
    small = study.saved("small_signal")
    ac = small["ac"]
    started = study.saved("startup")["bench"]
    iref_ma = spice_number(study.parameter("steady", "tt_csens_5.838p", "iref")) * 1e3

    table = {}
    for corner in study.CORNERS:
        curve = np.loadtxt(study.WORK / "runs" / f"mt_{corner}" / "mt.dat", ndmin=2)

        # The measured MIM over tt scales the typical Cfix. The tool's own Cfix at the corner
        # may already hold the passive corner, so the factor is taken against that.
        measured_pf = tool["cfix_pf"] * small["mim_pf"][corner] / small["mim_pf"]["tt"]
        mim_ratio = measured_pf / tool[corner]["cfix_pf"]
        print(f"{corner}: Cfix {tool[corner]['cfix_pf']:.4f} pF in the tool, {measured_pf:.4f} pF from the MIM run, "
              f"ratio {mim_ratio:.4f}")
        for sensor in study.SENSORS:
            case = f"{corner}_csens_{sensor}"
            mim = at_mim(tool[corner][sensor], tool[corner]["cfix_pf"], tool["mode"], study.sensor_farad(case),
                         mim_ratio)
            table[case] = split(case, tool[corner][sensor], tool[corner]["dc"], iref_ma, steady, startup,
                                ac[case], curve, started[case], mim)

    for case, rows in table.items():
        print(f"== {case}")
        for figure in ("amplitude", "tau", "t90"):
            entry = rows[figure]
            total = math.log(entry["ratio"])
            print(f"  {figure}: tool {entry['tool']:.4f} ngspice {entry['ngspice']:.4f} ratio {entry['ratio']:.4f} "
                  f"product {entry['product']:.4f}")
            for name, factor in entry["factors"].items():
                print(f"     {name:22s} {factor:.4f}  share {100 * math.log(factor) / total:6.1f}%")
        print(f"     v0 {rows['t90']['v0_mv']:.4g} mV,", " ".join(
            f"{name} {value:.4f}" for name, value in rows["t90"]["exponential"].items()), "ns")
        entry = rows["idd"]
        print(f"  idd: tool {entry['tool']:.4f} ngspice {entry['ngspice']:.4f} difference {entry['difference']:.4f} "
              f"sum {entry['sum']:.4f}")
        for name, term in entry["terms"].items():
            print(f"     {name:22s} {term * 1e3:8.1f} uA  share {100 * term / entry['difference']:6.1f}%")
    study.save("shares", table)


if __name__ == "__main__":
    main()
