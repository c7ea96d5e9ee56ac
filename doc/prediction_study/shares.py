# ------------------------------------------------------------------------------
# shares.py : factors and shares of each miss
# ------------------------------------------------------------------------------

import math

import numpy as np

import study

IREF_MA = 0.258


def split(case, tool, dc_tail_ma, steady, startup, ac, curve):
    bench, fine = steady[f"steady_{case}_bench"], steady[f"steady_{case}_fine"]
    i_dc = startup[f"held_{case}_fine"]["dc_i_mt_ma"]

    # amplitude, as a product of factors
    amplitude = {
        "bench step":            bench["peak_v"] / fine["peak_v"],
        "tail DC (tool)":        i_dc / dc_tail_ma,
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
    tau = {
        "bench step":            grown_bench["1-30%"]["tau_ns"] / grown["1-30%"]["tau_ns"],
        "common-mode settling":  grown["1-30%"]["tau_ns"] / held["1-30%"]["tau_ns"],
        "large signal 10-30%":   held["1-30%"]["tau_ns"] / held["0.1-1%"]["tau_ns"],
        "transient vs AC":       held["0.1-1%"]["tau_ns"] / ac["tau_ac_ns"],
        "C_eff (tool)":          ac["c_eff_pf"] / tool["c_eff_pf"],
        "G_neg (tool)":          (tool["gneg_ms"] - tool["g_tank_ms"]) / with_gneg,
        "G_tank (tool)":         with_gneg / (ac["gneg_ms"] - ac["gtank_ms"]),
    }

    # supply current, as a sum of terms in mA
    static = float(np.interp(fine["vtail_mean_v"], curve[:, 0], curve[:, 1])) * 1e3
    idd = {
        "bench step":            bench["idd_ma"] - fine["idd_ma"],
        "tail DC (tool)":        i_dc - dc_tail_ma,
        "tail lift, static":     static - i_dc,
        "tail lift, dynamic":    fine["i_mt_ma"] - static,
        "other paths":           fine["idd_ma"] - fine["i_mt_ma"] - IREF_MA,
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
    }


def main():
    study.options("Factor tables of the study of the comparison's misses.")
    tool = study.saved("predict")
    steady = study.saved("steady")["terms"]
    startup = study.saved("startup")["runs"]
    ac = study.saved("small_signal")["ac"]

    table = {}
    for corner in study.CORNERS:
        curve = np.loadtxt(study.WORK / "runs" / f"mt_{corner}" / "mt.dat", ndmin=2)
        for sensor in study.SENSORS:
            case = f"{corner}_csens_{sensor}"
            table[case] = split(case, tool[corner][sensor], tool[corner]["dc"]["i_tail_a"] * 1e3, steady, startup,
                                ac[case], curve)

    for case, rows in table.items():
        print(f"== {case}")
        for figure in ("amplitude", "tau"):
            entry = rows[figure]
            total = math.log(entry["ratio"])
            print(f"  {figure}: tool {entry['tool']:.4f} ngspice {entry['ngspice']:.4f} ratio {entry['ratio']:.4f} "
                  f"product {entry['product']:.4f}")
            for name, factor in entry["factors"].items():
                print(f"     {name:22s} {factor:.4f}  share {100 * math.log(factor) / total:6.1f}%")
        entry = rows["idd"]
        print(f"  idd: tool {entry['tool']:.4f} ngspice {entry['ngspice']:.4f} difference {entry['difference']:.4f} "
              f"sum {entry['sum']:.4f}")
        for name, term in entry["terms"].items():
            print(f"     {name:22s} {term * 1e3:8.1f} uA  share {100 * term / entry['difference']:6.1f}%")
    study.save("shares", table)


if __name__ == "__main__":
    main()
