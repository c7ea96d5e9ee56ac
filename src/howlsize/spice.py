# ------------------------------------------------------------------------------
# spice.py : one ngspice batch run and its data files
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_table

BASE_SPICEINIT = ("set ngbehavior=hsa", "set num_threads=1")

# guard against a hung process only
RUN_GUARD_S = 3600

# ngspice often exits 0 after a failed analysis, so its output is read as well
FAILURE = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|singular matrix|no such vector",
                     re.IGNORECASE)

SUFFIXES = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
            (1e-12, "p"), (1e-15, "f"))


class SpiceError(Exception):
    pass


# ---------------------------------------------------------------- numbers -----

def engineering(value, digits=6):
    if not math.isfinite(value):
        raise SpiceError(f"{value!r} can't be written into a deck")
    for scale, suffix in SUFFIXES:
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g}{suffix}"
    return "0" if value == 0 else f"{value:.{digits}g}"


# -------------------------------------------------------------------- run -----

def run(deck, folder, name="deck.sp", outputs=(), kit=None):
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SpiceError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)

    lines = list(BASE_SPICEINIT)
    for line in (kit or {}).get("models", {}).get("spiceinit", []):
        if line not in lines:
            lines.append(line)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / name).write_text(deck)

    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_GUARD_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice still running after {RUN_GUARD_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)

    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}\n{tail(log)}")
    failed = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failed:
        raise SpiceError(f"{name}: ngspice reports {failed[0]!r}\n{tail(log)}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"{name}: ngspice wrote no {output}\n{tail(log)}")
    return log


def tail(log, count=12):
    return "\n".join([line for line in log.splitlines() if line.strip()][-count:])


# ---------------------------------------------------------------- reading -----

def read_wrdata(path, columns, min_rows=3):
    try:
        table = read_table(path, columns, min_rows)
    except MeasureError as error:
        raise SpiceError(str(error)) from None
    return np.array(table, dtype=float)
