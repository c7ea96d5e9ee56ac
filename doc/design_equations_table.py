# ------------------------------------------------------------------------------
# design_equations_table.py : predictions beside a sign-off run, as Markdown
# ------------------------------------------------------------------------------
# .venv/bin/python doc/design_equations_table.py [--design FILE] [--view VIEW] [VALUES_CSV]
# prints the equations' extracted (default) or schematic view of a design (default
# the committed SKY130 design) beside a sign-off run's figures; it made the tables
# of the notes *Design equations of lcosc_core* (section 5, an earlier version of
# this script, before the extracted view held the port capacitance), *Sizing
# lcosc_core on SKY130* (section 3) and *Sizing lcosc_core on SG13G2* (section 4)

import csv
import sys
from pathlib import Path

from howlsize import core
from howlsize.design import load_design

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "lcosc_sky130" / "spec" / "values.csv"
ROWS = {
    "extracted": (("start_margin", "margin_extracted", "{:.2f}"), ("startup_time", "t90_extracted_ns", "{:.1f}"),
                  ("tank_amplitude", "amplitude_extracted_v", "{:.3f}"), ("core_current", "idd_ma", "{:.2f}")),
    "schematic": (("start_margin", "margin", "{:.2f}"), ("startup_time", "t90_ns", "{:.1f}"),
                  ("tank_amplitude", "amplitude_v", "{:.3f}"), ("core_current", "idd_ma", "{:.2f}")),
}
USAGE = "usage: design_equations_table.py [--design FILE] [--view extracted|schematic] [VALUES_CSV]"


def signed_off(path):
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if "sample" in record["where"]:
                continue
            corner, _, cs = record["where"].partition(" csens=")
            found[(record["row"], corner, cs.rstrip("p"))] = float(record["value"])
    return found


def main(arguments):
    design, view = ROOT / "designs" / "lcosc_sky130.toml", "extracted"
    while arguments[:1] in (["--design"], ["--view"]):
        if len(arguments) < 2 or (arguments[0] == "--view" and arguments[1] not in ROWS):
            print(USAGE, file=sys.stderr)
            return 2
        if arguments[0] == "--design":
            design = Path(arguments[1])
        else:
            view = arguments[1]
        arguments = arguments[2:]
    values = signed_off(arguments[0] if arguments else VALUES)
    model = core.Core(load_design(design))
    corners = core.corners(model.kit, core.read_limits(model.kit["name"]), crossings=False)
    cs_values = tuple(model.tank["sensor"][key] * 1e-12 for key in ("cs_min_pf", "cs_max_pf"))
    _, rows = core.predictions(model, corners, cs_values)

    heading = ["corner", "Cs (pF)"] + [f"{row} ({side})" for row, _, _ in ROWS[view] for side in ("tool", "sign-off")]
    print("| " + " | ".join(heading) + " |")
    print("|" + "---|" * len(heading))
    for row in rows:
        cells = [row["corner"], f"{row['cs_pf']:.3f}"]
        for name, key, form in ROWS[view]:
            cells += [form.format(row[key]), form.format(values[(name, row["corner"], f"{row['cs_pf']:.3f}")])]
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
