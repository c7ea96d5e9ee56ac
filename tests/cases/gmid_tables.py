# ------------------------------------------------------------------------------
# gmid_tables.py : synthetic gm/ID tables from an EKV-like device
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from howlsize import gmid

GRID = {
    "l_um": np.array([0.15, 0.25, 0.5, 1.0, 2.0]),
    "vsb":  np.array([0.0, 0.3, 0.6, 0.9]),
    "vds":  np.array([0.0, 0.05, 0.1, 0.2, 0.4, 0.9, 1.8]),
    "vgs":  np.round(0.05 * np.arange(37), 9),
}

# ----------------------------------------------------------------- device -----

VT0_V       = 0.45
SLOPE       = 1.3
GAMMA       = 0.4     # sqrt(V)
PHI_V       = 0.8
ROLLOFF_VUM = 0.0045  # VT falls by this over L
LAMBDA_UM   = 0.02    # lambda times L
SPECIFIC_A  = 1e-6    # at W = L
COX_F_UM2   = 8e-15
VDSAT_V     = 0.1
STEP_V      = 1e-5


def axes(device):
    return {name: GRID[name] for name in gmid.AXES[device]}


def threshold(l_um, vsb):
    return VT0_V + GAMMA * (np.sqrt(PHI_V + vsb) - np.sqrt(PHI_V)) - ROLLOFF_VUM / l_um


def ekv_current(l_um, vsb, vds, vgs, width_um=1.0, temp_c=27):
    thermal = gmid.thermal_voltage(temp_c)
    forward = np.logaddexp(0.0, (vgs - threshold(l_um, vsb)) / (2 * SLOPE * thermal)) ** 2
    return (SPECIFIC_A * width_um / l_um * forward * (1 - np.exp(-vds / thermal))
            * (1 + LAMBDA_UM / l_um * vds))


# ----------------------------------------------------------------- tables -----

def quantities(device, current=ekv_current, width_um=1.0, temp_c=27):
    mesh = dict(zip(gmid.AXES[device], np.meshgrid(*axes(device).values(), indexing="ij")))
    mesh.setdefault("vsb", np.zeros_like(mesh["vgs"]))

    def at(**shift):
        point = {name: grid + shift.get(name, 0.0) for name, grid in mesh.items()}
        return current(**point, width_um=width_um, temp_c=temp_c)

    def slope(name):
        return (at(**{name: STEP_V}) - at(**{name: -STEP_V})) / (2 * STEP_V)

    gate = COX_F_UM2 * width_um * mesh["l_um"]
    return {"id": at(), "gm": slope("vgs"), "gds": slope("vds"), "gmb": -slope("vsb"),
            "cgg": gate, "cgs": 0.7 * gate, "cgd": 0.2 * gate, "cdd": 0.3 * gate,
            "vth": np.full(gate.shape, VT0_V), "vdsat": np.full(gate.shape, VDSAT_V)}


def write(folder, device="nmos", width_um=1.0, corner="tt", temp_c=27, values=None, current=ekv_current,
          length_bins_um=None):
    if values is None:
        values = quantities(device, current, width_um, temp_c)
    meta = {"corner": corner, "temp_c": temp_c, "width_um": width_um}
    if length_bins_um:
        meta["length_bins_um"] = length_bins_um
    path = Path(folder) / gmid.table_name(device, width_um, corner, temp_c)
    gmid.write_table(path, device, axes(device), values, meta)
    return path
