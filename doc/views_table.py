# ------------------------------------------------------------------------------
# views_table.py : a design's schematic and extracted sign-off figures side by side
# ------------------------------------------------------------------------------
# .venv/bin/python doc/views_table.py DESIGN SCHEMATIC_VALUES_CSV EXTRACTED_VALUES_CSV
# prints, per corner and sensor end, each row's figure in a sign-off run on the
# schematic, in one on the extracted layout, and the equations' extracted view of
# the design, as Markdown; it made the table of the note *lcosc_core on SG13G2:
# layout and sign-off*, section 4

import csv
import sys
from pathlib import Path

from howlsize import core
from howlsize.design import load_design

ROWS = (("start_margin", "margin_extracted", "{:.2f}"), ("startup_time", "t90_extracted_ns", "{:.1f}"),
        ("tank_amplitude", "amplitude_extracted_v", "{:.3f}"), ("core_current", "idd_ma", "{:.2f}"))
USAGE = "usage: views_table.py DESIGN SCHEMATIC_VALUES_CSV EXTRACTED_VALUES_CSV"


def signed_off(path, netlist):
    """The corner figures of one sign-off run, which must be of the named netlist."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if "sample" in record["where"] or "csens=" not in record["where"]:
                continue
            if record["netlist"] != netlist:
                raise SystemExit(f"{path}: a {record['netlist']} figure in a run read as {netlist}")
            corner, _, cs = record["where"].partition(" csens=")
            found[(record["row"], corner, cs.rstrip("p"))] = float(record["value"])
    if not found:
        raise SystemExit(f"{path}: no corner figures")
    return found


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    design, schematic, extracted = Path(arguments[0]), signed_off(arguments[1], "schematic"), \
        signed_off(arguments[2], "layout")
    model = core.Core(load_design(design))
    corners = core.corners(model.kit, core.read_limits(model.kit["name"]), crossings=False)
    cs_values = tuple(model.tank["sensor"][key] * 1e-12 for key in ("cs_min_pf", "cs_max_pf"))
    _, rows = core.predictions(model, corners, cs_values)

    heading = ["corner", "Cs (pF)"] + [f"{row} ({side})" for row, _, _ in ROWS
                                       for side in ("schematic", "extracted", "tool")]
    print("| " + " | ".join(heading) + " |")
    print("|" + "---|" * len(heading))
    for row in rows:
        cs = f"{row['cs_pf']:.3f}"
        cells = [row["corner"], cs]
        for name, key, form in ROWS:
            cells += [form.format(schematic[(name, row["corner"], cs)]), form.format(extracted[(name, row["corner"], cs)]),
                      form.format(row[key])]
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
