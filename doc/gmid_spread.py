# ------------------------------------------------------------------------------
# gmid_spread.py : look-up errors over a spread of off-grid points
# ------------------------------------------------------------------------------
# Run from the project root after `make gmid KIT=...` for both kits:
#   PYTHONPATH=src .venv/bin/python doc/gmid_spread.py
# It prints the table of the section on look-up accuracy in doc/gmid_tables.md.

import shutil
import sys
from pathlib import Path

from howlsize import gmid
from howlsize.kits import load_kit

RUN_FOLDER = Path("build/gmid/spread")

# off-grid lengths between two listed lengths of one model bin
LENGTHS = {"sky130": [0.325, 0.375, 0.7, 0.85], "sg13g2": [0.15, 0.3, 0.6, 0.85]}
GATE_SHARES = (0.35, 0.45, 0.55, 0.7, 0.85)


def specs(kit):
    vdd = kit["vdd"]
    width = kit["gmid"]["check"]["width_um"]
    for device in gmid.DEVICES:
        for length in LENGTHS[kit["name"]]:
            for share in GATE_SHARES:
                vgs = round(share * vdd / 0.025) * 0.025 + 0.0125
                for vds in (0.125, round(vdd / 2 / 0.1) * 0.1 + 0.025):
                    spec = {"device": device, "w": width, "L": length, "vgs": vgs, "vds": vds}
                    if device == "nmos":
                        spec["vsb"] = 0.2
                    yield spec


def main():
    print(f"{'kit':<8}{'device':<7}{'quantity':<10}{'points':>7}{'median':>9}{'worst':>9}  worst at")
    for name in ("sky130", "sg13g2"):
        kit = load_kit(name)
        folder = RUN_FOLDER / name
        shutil.rmtree(folder, ignore_errors=True)
        rows = gmid.check_points(name, list(specs(kit)), folder)
        for device in gmid.DEVICES:
            for quantity in ("id", "gm", "gds", "cgg"):
                errors = sorted(((abs(row[4]), row) for row in rows
                                 if row[0]["device"] == device and row[1] == quantity), key=lambda item: item[0])
                median = errors[len(errors) // 2][0]
                worst, row = errors[-1]
                where = ", ".join(f"{key} {row[0][key]:g}" for key in ("L", "vgs", "vds"))
                print(f"{name:<8}{device:<7}{quantity:<10}{len(errors):>7}{100 * median:8.2f}%{100 * worst:8.2f}%  "
                      f"{where}")


if __name__ == "__main__":
    sys.exit(main())
