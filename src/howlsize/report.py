# ------------------------------------------------------------------------------
# report.py : design report of one core
# ------------------------------------------------------------------------------

from .design import ROLES, device_width, finger_count, mirror_ratio


def cfix_pf(design, kit):
    capacitor = kit.get("capacitor", {})
    grow = capacitor.get("grow_um", 0.0)
    area = (design["cfix"]["w_um"] + grow) * (design["cfix"]["l_um"] + grow)
    return 2 * area * capacitor.get("ff_per_um2", 0.0) / 1000.0


def design_report(kit, design, path):
    lines = [f"lcosc_core on {kit['name']} at {kit['vdd']:g} V, from {path.name} ({design['design'].get('origin', 'sized')})", ""]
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
              f"drawn fingers       {finger_count(design):8d}   (cap {kit['layout']['max_fingers']}, dummies extra)"]
    return "\n".join(lines)
