# ------------------------------------------------------------------------------
# build.py : writes the lcosc_core GDS from a design file
# ------------------------------------------------------------------------------
# klayout -zz -r src/howlsize/layout/build.py -rd design=FILE -rd out=FILE.gds

import json
import sys
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
if str(SOURCE) not in sys.path:
    sys.path.insert(0, str(SOURCE))

from howlsize.design import load_design  # noqa: E402
from howlsize.kits import load_kit  # noqa: E402
from howlsize.layout.floorplan import build, layout_record  # noqa: E402
from howlsize.layoutcheck import record_path  # noqa: E402


def write(design_path, out_path):
    design = load_design(design_path)
    sheet = build(design, load_kit(design["design"]["kit"]))
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    sheet.write(out)
    record_path(out).write_text(json.dumps(layout_record(sheet, design), indent=1) + "\n")
    x0, y0, x1, y1 = sheet.bbox()
    print(f"{out}: {design['design']['cell']} {x1 - x0:.3f} x {y1 - y0:.3f} um")
    return sheet


# KLayout swallows SystemExit and returns 0, so a failure is raised as an error
if __name__ == "__main__":
    arguments = globals()
    if "design" not in arguments or "out" not in arguments:
        raise RuntimeError("usage: klayout -zz -r build.py -rd design=FILE.toml -rd out=FILE.gds")
    write(arguments["design"], arguments["out"])
