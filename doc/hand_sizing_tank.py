# ------------------------------------------------------------------------------
# hand_sizing_tank.py : tank modes for the hand-sizing note
# ------------------------------------------------------------------------------
# .venv/bin/python doc/hand_sizing_tank.py   prints the table of section 2

import math
import tomllib
from pathlib import Path

from scipy.optimize import brentq

TANK = tomllib.loads((Path(__file__).resolve().parents[1] / "tank" / "reference_tank.toml").read_text())
PARALLEL_PF = (1.0, 1.25, 1.5, 2.2)


def admittance(frequency, cs, cp):
    omega = 2 * math.pi * frequency
    inductor, wire = TANK["inductor"], TANK["bondwire"]
    substrate = 1 / (1 / inductor["rsub_ohm"] + 1j * omega * inductor["csub_ff"] * 1e-15)
    shunt = 1 / (1 / (1j * omega * inductor["cox_pf"] * 1e-12) + substrate)
    coil = 1 / (inductor["rs_ohm"] + 1j * omega * inductor["ls_nh"] * 1e-9)
    sensor = 1 / (2 * (wire["rw_ohm"] + 1j * omega * wire["lw_nh"] * 1e-9) + 1 / (1j * omega * cs))
    return coil + sensor + shunt / 2 + 1j * omega * cp


def modes(cs, cp, low=0.3e9, high=8e9, steps=8000):
    found, step = [], (high - low) / steps
    for index in range(steps):
        a, b = low + index * step, low + (index + 1) * step
        if admittance(a, cs, cp).imag < 0 <= admittance(b, cs, cp).imag:
            root = brentq(lambda f: admittance(f, cs, cp).imag, a, b)
            slope = (admittance(root + 1e3, cs, cp).imag - admittance(root - 1e3, cs, cp).imag) / 2e3
            found.append((root, 1 / admittance(root, cs, cp).real, slope / (4 * math.pi)))
    return found


if __name__ == "__main__":
    print(f"{'Cp pF':>6} {'Cs pF':>6} {'mode':>6} {'f GHz':>7} {'Rp ohm':>7} {'C_eff pF':>9}")
    for cp in PARALLEL_PF:
        for cs in (TANK["sensor"]["cs_min_pf"], TANK["sensor"]["cs_max_pf"]):
            for name, (f0, rp, ceff) in zip(("lower", "upper"), modes(cs * 1e-12, cp * 1e-12)):
                print(f"{cp:6.2f} {cs:6.3f} {name:>6} {f0 / 1e9:7.3f} {rp:7.0f} {ceff * 1e12:9.3f}")
