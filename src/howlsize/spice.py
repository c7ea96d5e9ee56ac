# ------------------------------------------------------------------------------
# spice.py : one ngspice batch run and its data files
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_table

BASE_SPICEINIT = ("set num_threads=1",)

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

def spiceinit_lines(kit):
    lines = []
    source = (kit or {}).get("models", {}).get("spiceinit_file")
    if source:
        path = Path(os.path.expandvars(source))
        if "$" in str(path) or not path.is_file():
            raise SpiceError(f"kit {kit['name']}: the kit's .spiceinit {source} is missing")
        lines.extend(path.read_text().splitlines())
    for line in BASE_SPICEINIT + tuple((kit or {}).get("models", {}).get("spiceinit", [])):
        if line not in lines:
            lines.append(line)
    return lines


def run(deck, folder, name="deck.sp", outputs=(), kit=None):
    return run_timed(deck, folder, name, outputs, kit)[0]


def run_timed(deck, folder, name="deck.sp", outputs=(), kit=None):
    """Run one batch job and return its log and the processor seconds it used."""
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SpiceError(f"run folder {folder} is not empty")
    lines = spiceinit_lines(kit)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / name).write_text(deck)

    environment = dict(os.environ)
    if kit and kit.get("pdk"):
        environment["PDK"] = kit["pdk"]
    log_path = folder / f"{Path(name).stem}.log"
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log_file,
                                       stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None

    # wait4 gives the child's own processor time, which stays apart from other runs in parallel
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    guard = threading.Timer(RUN_GUARD_S, stop)
    guard.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        guard.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime

    if expired.is_set():
        raise SpiceError(f"{name}: ngspice still running after {RUN_GUARD_S} s")
    if process.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {process.returncode}\n{tail(log)}")
    failed = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failed:
        raise SpiceError(f"{name}: ngspice reports {failed[0]!r}\n{tail(log)}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SpiceError(f"{name}: ngspice wrote no {output}\n{tail(log)}")
    return log, seconds


def tail(log, count=12):
    return "\n".join([line for line in log.splitlines() if line.strip()][-count:])


# ---------------------------------------------------------------- reading -----

def read_wrdata(path, columns, min_rows=3):
    try:
        table = read_table(path, columns, min_rows)
    except MeasureError as error:
        raise SpiceError(str(error)) from None
    return np.array(table, dtype=float)
