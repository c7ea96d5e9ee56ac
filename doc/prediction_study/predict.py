# ------------------------------------------------------------------------------
# predict.py : tool figures per corner and sensor end
# ------------------------------------------------------------------------------

import study
from howlsize.core import Core, corners, read_limits
from howlsize.design import load_design

KEYS = ("f0_ghz", "g_tank_ms", "rp_ohm", "c_eff_pf", "c_core_pf", "gneg_ms", "margin", "amplitude_v",
        "amplitude_current_v", "amplitude_voltage_v", "idd_ma", "tau_ns", "t90_ns", "t_bias_ns", "v0_mv")


def tool():
    model = Core(load_design(study.ROOT / "designs" / f"lcosc_{study.KIT}.toml"))
    chosen = {corner.name: corner for corner in corners(model.kit, read_limits(study.KIT), crossings=False)}
    missing = set(study.CORNERS) - set(chosen)
    if missing:
        study.fail(f"the tool lists no corner {', '.join(sorted(missing))}")
    found = {"cfix_pf": model.cfix_f * 1e12, "mode": model.mode}
    for name in study.CORNERS:
        point = model.dc(chosen[name])
        found[name] = {"dc": point, "cfix_pf": model.cfix_at(chosen[name]) * 1e12}
        for sensor in study.SENSORS:
            found[name][sensor] = model.predict(chosen[name], float(sensor[:-1]) * 1e-12, point)
    return found


def main():
    study.options("Tool figures of the study of the comparison's misses.")
    study.WORK.mkdir(parents=True, exist_ok=True)
    found = tool()
    for name in study.CORNERS:
        figures = found[name]
        point = {key: round(value, 5) if isinstance(value, float) else value for key, value in figures["dc"].items()}
        print(name, f"Cfix {figures['cfix_pf']:.5g} pF", point)
        for sensor in study.SENSORS:
            print(f"  cs={sensor}", " ".join(f"{key}={figures[sensor][key]:.5g}" for key in KEYS))
    print(f"typical Cfix {found['cfix_pf']:.5g} pF, {found['mode']} mode")
    study.save("predict", found)


if __name__ == "__main__":
    main()
