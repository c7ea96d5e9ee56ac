# ------------------------------------------------------------------------------
# steady.py : probed steady runs, MT sweeps and other reference currents
# ------------------------------------------------------------------------------

import numpy as np

import study
from study import NS, fourier, mean

START_NS = study.measure.STEADY_START_NS
END_NS   = study.measure.STEADY_END_NS
FINE     = f".tran 1p {END_NS:g}n 0 1p"
STEPS    = {"bench": None, "fine": FINE}

SWEEP = """
XMT  drain gate 0 0 {model}
Vd   drain 0 0.2
Vg   gate  0 {gate}
.control
dc Vd 0 0.9 0.002
wrdata mt.dat -i(Vd)
.endc
.end
"""


def terms(path, cs_f):
    wave = study.load(path / "probe.dat")
    time = wave["time"]
    study.covers(wave, END_NS * NS)
    vdiff = wave["v(tankp)"] - wave["v(tankn)"]
    rising = [moment for moment, up in study.measure.zero_crossings(list(time), list(vdiff))
              if up and START_NS * NS <= moment <= END_NS * NS]
    if len(rising) < 3:
        study.fail(f"{path}: {max(len(rising) - 1, 0)} whole cycles from {START_NS:g} to {END_NS:g} ns")
    start, end = rising[0], rising[-1]
    frequency = (len(rising) - 1) / (end - start)

    peaks = [value for moment, value in study.measure.half_cycle_peaks(list(time), list(vdiff))
             if start <= moment <= end]
    peak = np.mean(peaks)

    # tank current and voltage harmonics
    itank = (wave["i(vtp)"] - wave["i(vtn)"]) / 2
    v1 = fourier(time, vdiff, start, end, 1, frequency)
    i1 = fourier(time, itank, start, end, 1, frequency)
    harmonics = {k: abs(fourier(time, vdiff, start, end, k, frequency)) / abs(v1) for k in (2, 3, 5)}
    i3 = abs(fourier(time, itank, start, end, 3, frequency)) / abs(i1)
    in_phase = (i1 * np.conj(v1)).real / abs(v1)
    g_tank = study.tanks.admittance(study.tanks.load_tank(), frequency, cs_f, 0.0).real

    # pair currents
    mt = wave["i(v.xdut.vmt)"]
    n_diff = (wave["i(v.xdut.vmn2)"] - wave["i(v.xdut.vmn1)"]) / 2
    p_diff = (wave["i(v.xdut.vmp1)"] - wave["i(v.xdut.vmp2)"]) / 2
    n_total = wave["i(v.xdut.vmn1)"] + wave["i(v.xdut.vmn2)"]
    p_total = wave["i(v.xdut.vmp1)"] + wave["i(v.xdut.vmp2)"]
    unit = v1 / abs(v1)
    n1 = (fourier(time, n_diff, start, end, 1, frequency) * np.conj(unit)).real
    p1 = (fourier(time, p_diff, start, end, 1, frequency) * np.conj(unit)).real

    # 2f terms in phase with the voltage peaks, where cos(2 theta) = 1
    unit2 = unit ** 2
    n2 = fourier(time, n_total, start, end, 2, frequency) * np.conj(unit2)
    p2 = fourier(time, p_total, start, end, 2, frequency) * np.conj(unit2)
    mt2 = fourier(time, mt, start, end, 2, frequency) * np.conj(unit2)

    tail = wave["v(xdut.tail)"]
    common = (wave["v(tankp)"] + wave["v(tankn)"]) / 2
    inside = (time >= start) & (time <= end)
    return {
        "f_ghz": frequency / 1e9,
        "cycles": len(rising) - 1,
        "peak_v": peak,
        "v1_v": abs(v1),
        "peak_over_v1": peak / abs(v1),
        "h2": harmonics[2], "h3": harmonics[3], "h5": harmonics[5],
        "i1_ma": abs(i1) * 1e3,
        "i1_inphase_ma": in_phase * 1e3,
        "i3_over_i1": i3,
        "rp_fosc_ohm": 1 / g_tank,
        "v1_over_i1rp": abs(v1) / (in_phase / g_tank),
        "i_mt_ma": mean(time, mt, start, end) * 1e3,
        "i_mn_ma": mean(time, n_total, start, end) * 1e3,
        "i_mp_ma": mean(time, p_total, start, end) * 1e3,
        "idd_ma": -mean(time, wave["i(vsupply)"], start, end) * 1e3,
        "vtail_mean_v": mean(time, tail, start, end),
        "vtail_min_v": tail[inside].min(),
        "vtail_max_v": tail[inside].max(),
        "vtail_2f_v": abs(fourier(time, tail, start, end, 2, frequency)),
        "vg_mean_v": mean(time, wave["v(xdut.vg)"], start, end),
        "i_mt_min_ma": mt[inside].min() * 1e3,
        "i_mt_max_ma": mt[inside].max() * 1e3,
        "i_mt_2f_ma": abs(fourier(time, mt, start, end, 2, frequency)) * 1e3,
        "itank_peak_ma": np.abs(itank[inside]).max() * 1e3,
        "n1_inphase_ma": n1 * 1e3,
        "p1_inphase_ma": p1 * 1e3,
        "n_total_2f_re_ma": n2.real * 1e3, "n_total_2f_im_ma": n2.imag * 1e3,
        "p_total_2f_re_ma": p2.real * 1e3, "p_total_2f_im_ma": p2.imag * 1e3,
        "mt_2f_re_ma": mt2.real * 1e3, "mt_2f_im_ma": mt2.imag * 1e3,
        "vcm_mean_v": mean(time, common, start, end),
        "vtail_dc_v": study.log_value(path, "xdut.tail"),
        "vg_dc_v": study.log_value(path, "xdut.vg"),
    }


def iref_run(value):
    # the reference current scales the tail, so the swing changes while the devices stay
    path = study.probed("steady", "tt_csens_5.838p", f"steady_tt_csens_5.838p_iref{value}", tran=FINE)
    deck = study.substitute((path / "run.sp").read_text(), r"^\.param iref=\S+$", f".param iref={value}",
                            ".param iref line")
    (path / "run.sp").write_text(deck)
    return path


def sweep_run(corner, gate):
    # MT alone at the DC gate voltage of its corner
    path = study.folder(f"mt_{corner}")
    model = " ".join(study.device("steady", f"{corner}_csens_5.838p", "XMT")[5:])
    (path / "run.sp").write_text(study.header("opinfo", corner) + SWEEP.format(model=model, gate=gate))
    return path


def main():
    arguments = study.options("Steady runs of the study of the comparison's misses.")
    study.WORK.mkdir(parents=True, exist_ok=True)

    # probed steady runs at both steps, and the tt runs at other reference currents
    runs = [study.probed("steady", case, f"steady_{case}_{step}", tran=tran)
            for case in study.CASES for step, tran in STEPS.items()]
    runs += [iref_run(value) for value in study.setting("irefs")]
    study.ngspice_all([(path,) for path in runs], arguments.jobs)
    found = {}
    for case in study.CASES:
        for step in STEPS:
            name = f"steady_{case}_{step}"
            found[name] = terms(study.WORK / "runs" / name, study.sensor_farad(case))
            print(name, study.show({key: value for key, value in found[name].items()
                                    if key not in ("vtail_dc_v", "vg_dc_v")}), flush=True)

    # tail lift per swing, k = (V_tail,osc - V_tail,DC) / (V1 / 2)
    nominal = study.parameter("steady", "tt_csens_5.838p", "iref")
    lifts = {f"{corner}_csens_5.838p iref={nominal}": f"steady_{corner}_csens_5.838p_fine" for corner in study.CORNERS}
    lifts.update({f"tt_csens_5.838p iref={value}": f"steady_tt_csens_5.838p_iref{value}"
                  for value in study.setting("irefs")})
    for label, name in lifts.items():
        if name not in found:
            found[name] = terms(study.WORK / "runs" / name, 5.838e-12)
        values = found[name]
        values["k"] = (values["vtail_mean_v"] - values["vtail_dc_v"]) / (values["v1_v"] / 2)
        print(label, study.show({key: values[key] for key in (
            "v1_v", "peak_v", "i_mt_ma", "vtail_mean_v", "vtail_dc_v", "vcm_mean_v", "i1_inphase_ma", "k")}))

    # static MT current against its drain voltage
    gates = {corner: found[f"steady_{corner}_csens_5.838p_fine"]["vg_dc_v"] for corner in study.CORNERS}
    paths = [sweep_run(corner, gate) for corner, gate in gates.items()]
    study.ngspice_all([(path, ("mt.dat",)) for path in paths], arguments.jobs)
    sweep = {}
    for corner in study.CORNERS:
        table = np.loadtxt(study.WORK / "runs" / f"mt_{corner}" / "mt.dat", ndmin=2)
        if table.shape[1] != 2 or table.shape[0] < 400:
            study.fail(f"mt_{corner}/mt.dat holds {table.shape[0]} rows of {table.shape[1]} columns")
        vds, ids = table[:, 0], table[:, 1]
        for case in (f"{corner}_csens_{sensor}" for sensor in study.SENSORS):
            for step in STEPS:
                name = f"steady_{case}_{step}"
                wave = study.load(study.WORK / "runs" / name / "probe.dat")
                time, tail = wave["time"], wave["v(xdut.tail)"]
                inside = time >= START_NS * NS
                t = time[inside]
                span = t[-1] - t[0]
                values = {
                    "i_static_at_mean_ma": float(np.interp(found[name]["vtail_mean_v"], vds, ids)) * 1e3,
                    "i_static_over_wave_ma": float(np.trapezoid(np.interp(tail[inside], vds, ids), t) / span) * 1e3,
                    "i_mean_ma": found[name]["i_mt_ma"],
                }
                sweep[f"{case}_{step}"] = values
                print(f"mt {case}_{step}", study.show(values, 5))
        curve = {f"i_at_{v:.3f}_ma": float(np.interp(v, vds, ids)) * 1e3 for v in study.setting("sweep_at")}
        sweep[f"{corner}_curve"] = dict(curve, gate_v=gates[corner])
        print(f"mt {corner} curve gate={gates[corner]:.6g}", study.show(curve, 5))
    study.save("steady", {"terms": found, "sweep": sweep})


if __name__ == "__main__":
    main()
