# ------------------------------------------------------------------------------
# report.py : design report of one core
# ------------------------------------------------------------------------------

import math

from .core import misses
from .design import ROLES, cfix_pf, device_width, drawn_fingers, mirror_ratio


def design_report(kit, design, path):
    lines = [f"lcosc_core on {kit['name']} at {design['supply']['vdd_v']:g} V, from {path.name} "
             f"({design['design'].get('origin', 'sized')})", ""]
    lines.append(f"{'device':<16}{'kind':<6}{'W/finger um':>12}{'fingers':>9}{'W um':>9}{'L um':>8}")
    for role in ROLES:
        device = design["devices"][role]
        lines.append(f"{', '.join(device['names']):<16}{device['kind']:<6}{device['finger_w_um']:>12.2f}"
                     f"{device['fingers']:>9d}{device_width(device):>9.1f}{device['l_um']:>8.2f}")

    iref = design["bias"]["iref_ua"]
    ratio = mirror_ratio(design)
    lines += ["",
              f"mirror ratio        {ratio:8.2f}",
              f"reference current   {iref:8.1f} uA",
              f"tail, N x Iref      {ratio * iref / 1000:8.3f} mA",
              f"Cfix, two MIMs      {cfix_pf(design, kit):8.3f} pF",
              f"drawn fingers       {drawn_fingers(design, kit):8d}   (cap {kit['layout']['max_fingers']}, "
              f"{kit['layout']['dummy_fingers']} dummies included)"]
    return "\n".join(lines + [""] + input_lines(design))


def input_lines(design):
    """The supply, tank and rows the design records, which every later command reads."""
    inductor, wire, sensor = (design["tank"][section] for section in ("inductor", "bondwire", "sensor"))
    lines = ["Sized for",
             f"supply              {design['supply']['vdd_v']:8g} V",
             f"inductor            Ls {inductor['ls_nh']:g} nH, Rs {inductor['rs_ohm']:g} ohm, "
             f"Cox {inductor['cox_pf']:g} pF, Rsub {inductor['rsub_ohm']:g} ohm, Csub {inductor['csub_ff']:g} fF",
             f"bond wires          Lw {wire['lw_nh']:g} nH and Rw {wire['rw_ohm']:g} ohm on each side of the sensor",
             f"sensor              Cs {sensor['cs_min_pf']:g} to {sensor['cs_max_pf']:g} pF for "
             f"{sensor['p_min_bar']:g} to {sensor['p_max_bar']:g} bar"]
    if "rows" not in design:
        return lines + ["rows                none recorded"]
    lines += ["", f"{'row':<20}{'figure':<30}{'limit':>9}  corners"]
    for name, row in design["rows"].items():
        where = ", ".join(row["corners"]) + (f", {row['samples']} samples" if row.get("samples") else "")
        lines.append(f"{name:<20}{row['figure']:<30}{limit_text(row):>9}  {where}")
    return lines


# ------------------------------------------------------------ predictions -----

PREDICTED = (
    # heading, key, format, width
    ("f0 sch",    "f0_ghz",                 ".3f", 8),
    ("Rp ohm",    "rp_ohm",                 ".0f", 7),
    ("C_eff pF",  "c_eff_pf",               ".3f", 9),
    ("Gneg mS",   "gneg_ms",                ".2f", 8),
    ("margin",    "margin",                 ".2f", 7),
    ("f0 ext",    "f0_extracted_ghz",       ".3f", 8),
    ("margin ext", "margin_extracted",      ".2f", 11),
    ("tau ext",   "tau_extracted_ns",       ".3f", 8),
    ("t90 ext",   "t90_extracted_ns",       ".2f", 8),
    ("A ext V",   "amplitude_extracted_v",  ".3f", 8),
    ("idd mA",    "idd_ma",                 ".3f", 7),
)

# the specification figure each column is judged by
JUDGED = {"margin_extracted": "smallsignal.gneg_over_gtank", "t90_extracted_ns": "startup.t90_ns",
          "amplitude_extracted_v": "steady.vdiff_pk_v", "idd_ma": "steady.idd_ma"}


def limit_text(spec):
    return f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}"


def prediction_report(model, limits, points, rows, bound, corner_list):
    kit, design = model.kit, model.design
    specs = {spec["figure"]: spec for spec in limits["spec"] if not spec.get("samples") and not spec.get("stretch")}
    lines = [f"Predictions of lcosc_core on {kit['name']}, {design['design']['mode']} mode, from the gm/ID tables "
             f"and the tank equations", ""]
    gate = ", ".join(f"{kind} {value:.1f} ohm" for kind, value in model.gate_r.items())
    lines.append("f0 sch (GHz), Rp, C_eff, Gneg and margin are the equations' schematic view")
    lines.append(f"the 'ext' columns are the extracted view: gate resistance of each pair device {gate}, and "
                 f"{model.port_cap_f * 1e12:.3f} pF of layout capacitance across the port"
                 + ("" if any(model.gate_r.values()) or model.port_cap_f else
                    " (no calibration for this kit, so equal to the schematic's)"))
    for device in model.scaled():
        lines.append(f"{device.role.upper():<7} {device.finger_w_um:g} um fingers read from the {device.table_w_um:g} um "
                     f"table, scaled by {device.scale:g}")

    lines += ["", "DC point with en high (crossings marked x)",
              f"{'corner':<10}{'vb V':>7}{'vtail V':>9}{'vmid V':>8}{'I_tail mA':>11}{'vdsat MT V':>12}"
              f"{'spare V':>9}  MT"]
    for corner in corner_list:
        point = points[corner.name]
        name = corner.name + (" x" if corner.crossing else "")
        lines.append(f"{name:<10}{point['vb_v']:>7.3f}{point['vtail_v']:>9.3f}{point['vmid_v']:>8.3f}"
                     f"{point['i_tail_a'] * 1e3:>11.3f}{point['vdsat_t_v']:>12.3f}{point['spare_v']:>9.3f}  "
                     f"{point['region']}")

    heading = f"{'corner':<10}{'Cs pF':>7}" + "".join(f"{title:>{width}}" for title, _, _, width in PREDICTED)
    limits_line = f"{'limit':<17}" + "".join(
        f"{limit_text(specs[JUDGED[key]]) if JUDGED.get(key) in specs else '':>{width}}"
        for _, key, _, width in PREDICTED)
    lines += ["", "Predictions per corner and sensor value; '!' marks a figure past its limit", heading, limits_line]
    for row in rows:
        cells = []
        for _, key, form, width in PREDICTED:
            spec = specs.get(JUDGED.get(key))
            mark = "!" if spec and misses(row[key], spec) else ""
            cells.append(f"{format(row[key], form) + mark:>{width}}")
        name = row["corner"] + (" x" if row["crossing"] else "")
        lines.append(f"{name:<10}{row['cs_pf']:>7.3f}" + "".join(cells))

    lines += ["", "Both modes: ratio of G_neg to G_tank and net growth rate",
              f"{'corner':<10}{'Cs pF':>7}{'lower':>8}{'1/us':>9}{'upper':>8}{'1/us':>9}  dominant"]
    for row in rows:
        growth = row["growth"]
        cells = "".join(f"{growth[name]['ratio']:>8.2f}{growth[name]['rate_per_s'] / 1e6:>9.0f}"
                        for name in ("lower", "upper"))
        mark = "" if row["dominant"] == design["design"]["mode"] else "  !"
        name = row["corner"] + (" x" if row["crossing"] else "")
        lines.append(f"{name:<10}{row['cs_pf']:>7.3f}{cells}  {row['dominant']}{mark}")

    lines += ["", "Binding rows of the specification, worst corner (crossings excluded)",
              f"{'row':<20}{'figure':<30}{'limit':>9}{'predicted':>11}  where"]
    for entry in bound:
        spec, row = entry["spec"], entry["row"]
        where = row["corner"] + ("" if math.isnan(row["cs_pf"]) else f", Cs {row['cs_pf']:.3f} pF")
        if entry["samples"]:
            where += ", nominal (no mismatch)"
        lines.append(f"{spec['name']:<20}{spec['figure']:<30}{limit_text(spec):>9}{entry['value']:>11.4g}  {where}"
                     + ("  MISS" if entry["missed"] else ""))
    return "\n".join(lines)


def verdict(bound):
    """One line on the binding rows: all met by the prediction, or the ones it misses."""
    missed = [entry["spec"]["name"] for entry in bound if entry["missed"]]
    if not missed:
        return f"verdict: the prediction meets every binding row ({len(bound)} rows)"
    return f"verdict: the prediction misses {len(missed)} of {len(bound)} binding rows: {', '.join(missed)}"


def miss_lines(missed):
    lines = ["Misses of the design's rows"]
    for entry in missed:
        spec, row = entry["spec"], entry["row"]
        where = row["corner"] + ("" if math.isnan(row["cs_pf"]) else f", Cs {row['cs_pf']:.3f} pF")
        lines.append(f"  MISS {spec['name']:<20}{entry['value']:>10.4g} against {limit_text(spec):<9} at {where}")
    return lines
