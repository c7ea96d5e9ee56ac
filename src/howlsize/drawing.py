# ------------------------------------------------------------------------------
# drawing.py : runs the layout generator under KLayout
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from .layout import lef
from .layoutcheck import record_path
from .staging import place_file, staging

GENERATOR = Path(__file__).resolve().parent / "layout" / "build.py"
TIMEOUT_S = 600


class DrawError(Exception):
    pass


def klayout_error(printed, returncode):
    """The line that KLayout's Python gave for a failure, without its traceback."""
    lines = [line.strip() for line in printed.splitlines() if line.strip()]
    found = next((line for line in lines if line.startswith("ERROR:")), None)
    if found:
        return found.removeprefix("ERROR:").strip()
    return lines[-1] if lines else f"klayout exited with {returncode} and printed nothing"


def draw(design_path, out, kit, lef_out):
    """The design drawn into out, with its record beside it and its LEF at lef_out; all three are moved
    in only once KLayout has written the GDS and the LEF is read from it, so a failed run leaves the
    earlier layout as it was. Returns the GDS, the record, the size line the generator printed, the LEF
    and a line on the LEF."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise DrawError("klayout is not on the path")
    design_path = Path(design_path).resolve()
    out = Path(out).resolve()
    lef_out = Path(lef_out).resolve()
    if out.suffix != ".gds":
        raise DrawError(f"{out.name}: the layout is written as a .gds file")
    if lef_out.suffix != ".lef":
        raise DrawError(f"{lef_out.name}: the abstract is written as a .lef file")

    with staging(out) as folder:
        # the SG13G2 PCell library writes a module into the temporary folder, so each run has its own
        temporary = folder / "tmp"
        temporary.mkdir()
        gds = folder / out.name
        command = [klayout, "-zz", "-r", str(GENERATOR), "-rd", f"design={design_path}", "-rd", f"out={gds}"]
        try:
            run = subprocess.run(command, env=dict(os.environ, TMPDIR=str(temporary)), capture_output=True,
                                 text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise DrawError(f"klayout drew nothing in {TIMEOUT_S} s") from None
        printed = run.stdout + run.stderr
        if run.returncode != 0:
            raise DrawError(f"klayout: {klayout_error(printed, run.returncode)}")

        record = record_path(gds)
        for path in (gds, record):
            if not path.is_file() or path.stat().st_size == 0:
                raise DrawError(f"klayout exited with 0 but wrote no {path.name}")
        size = next((line.split(": ", 1)[1] for line in printed.splitlines() if line.startswith(f"{gds}: ")), "")

        staged_lef = folder / lef_out.name
        try:
            abstract = lef.write(gds, kit, staged_lef)
        except lef.LefError as error:
            raise DrawError(f"LEF: {error}") from None

        place_file(record, record_path(out))
        place_file(gds, out)
        place_file(staged_lef, lef_out)
    return out, record_path(out), size, lef_out, lef.summary(abstract)
