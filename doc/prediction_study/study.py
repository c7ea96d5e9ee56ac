# ------------------------------------------------------------------------------
# study.py : shared steps of the study of the comparison's misses
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# The tool is imported without writing bytecode, so the source tree stays as checked out.
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "src"))

from howlsize import measure                 # noqa: E402
from howlsize import tank as tanks           # noqa: E402
from howlsize.kits import load_kit           # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
SENSORS = ("5.838p", "6.206p")
CASES   = tuple(f"{corner}_csens_{sensor}" for corner in CORNERS for sensor in SENSORS)
EN_NS   = 5.025
NS      = 1e-9

# drain of each probed device, and its zero-volt source
PROBES = {
    "XMP1": ("dp1", "Vmp1 dp1 tankp 0"),
    "XMP2": ("dp2", "Vmp2 dp2 tankn 0"),
    "XMN1": ("dn1", "Vmn1 tankp dn1 0"),
    "XMN2": ("dn2", "Vmn2 tankn dn2 0"),
    "XMT":  ("dt",  "Vmt tail dt 0"),
}

SAVED = ("v(tankp) v(tankn) i(vsupply) i(vtp) i(vtn) v(xdut.tail) v(xdut.vg) "
         "i(v.xdut.vmt) i(v.xdut.vmn1) i(v.xdut.vmn2) i(v.xdut.vmp1) i(v.xdut.vmp2)")

FAILED = re.compile(r"^(error|.*fatal|.*aborted|.*timestep too small)", re.I | re.M)

# ------------------------------------------------------------ kits ------------

# The reference currents, the ripple period, the bracket of the driven common
# mode and the printed points of the MT sweep are the study's own choices per kit.
KITS = {
    "sky130": {"irefs": ("242u", "364u"), "period_ns": 0.23, "vcm_v": (0.9, 1.3),
               "sweep_at": (0.15, 0.182, 0.213, 0.229, 0.3, 0.4, 0.47, 0.49, 0.5, 0.6)},
    "sg13g2": {"irefs": ("54u", "87u"), "period_ns": 0.25, "vcm_v": (0.45, 0.85),
               "sweep_at": (0.1, 0.142, 0.168, 0.182, 0.199, 0.212, 0.242, 0.3, 0.4, 0.5)},
}

KIT  = "sky130"
RUNS = ROOT / "build" / "compare" / KIT / "runs" / "spec"
WORK = ROOT / "build" / "prediction_study" / KIT


def fail(message):
    raise SystemExit(f"prediction study: {message}")


def options(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--kit", choices=sorted(KITS), default="sky130", help="kit of the comparison (default sky130)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        fail("--jobs must be at least 1")
    select(arguments.kit)
    return arguments


def select(name):
    global KIT, RUNS, WORK
    KIT = name
    RUNS = ROOT / "build" / "compare" / name / "runs" / "spec"
    WORK = ROOT / "build" / "prediction_study" / name


def setting(name):
    return KITS[KIT][name]


def spiceinit():
    # the kit's own .spiceinit, if it names one, then one thread per ngspice
    source = load_kit(KIT).get("models", {}).get("spiceinit_file")
    lines = []
    if source:
        path = Path(os.path.expandvars(source))
        if "$" in str(path) or not path.is_file():
            fail(f"the kit's .spiceinit {source} is missing")
        lines = path.read_text().splitlines()
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def environment():
    pdk = load_kit(KIT).get("pdk")
    return dict(os.environ, PDK=pdk) if pdk else dict(os.environ)


def sensor_farad(case):
    return float(case.split("_")[-1].rstrip("p")) * 1e-12


# ------------------------------------------------------------ files -----------

def supply():
    # compare-sim names every run folder after the supply it ran at
    record = json.loads(read(RUNS.parents[1] / "figures.json"))
    if not isinstance(record.get("vdd_v"), (int, float)):
        fail(f"{RUNS.parents[1] / 'figures.json'} holds no vdd_v")
    return record["vdd_v"]


def source(bench, case):
    folder = RUNS / bench / f"{case}_vdd_{supply():g}"
    if not folder.is_dir():
        fail(f"no run folder {folder}, so `make compare-sim KIT={KIT}` must run first")
    return folder


def read(path):
    if not Path(path).is_file():
        fail(f"no file {path}")
    return Path(path).read_text()


def save(name, data):
    (WORK / f"{name}.json").write_text(json.dumps(data, indent=1))


def saved(name):
    return json.loads(read(WORK / f"{name}.json"))


def show(values, digits=4):
    return " ".join(f"{key}={value:.{digits}g}" for key, value in values.items())


# ------------------------------------------------------------ decks -----------

def substitute(text, pattern, replacement, what):
    text, count = re.subn(pattern, lambda _: replacement, text, count=1, flags=re.M)
    if count != 1:
        fail(f"no {what} in the deck")
    return text


def header(bench, case):
    # the kit and corner lines ahead of the cells
    text = read(source(bench, case) / "run.sp")
    if ".include cells.spice" not in text:
        fail(f"{bench}/{case}: no .include cells.spice in run.sp")
    return text.split(".include cells.spice")[0]


def parameter(bench, case, name):
    # the one value a deck gives a parameter
    values = set(re.findall(rf"^\.param {name}=(\S+)$", read(source(bench, case) / "run.sp"), flags=re.M))
    if len(values) != 1:
        fail(f"{bench}/{case}: {len(values)} values of {name} in run.sp, 1 expected")
    return values.pop()


def step(bench, case):
    match = re.search(r"^\.tran (\S+) ", read(source(bench, case) / "run.sp"), flags=re.M)
    if not match:
        fail(f"{bench}/{case}: no .tran line in run.sp")
    return match.group(1)


def device(bench, case, name):
    for line in read(source(bench, case) / "cells.spice").splitlines():
        if line.split()[:1] == [name]:
            return line.split()
    fail(f"{bench}/{case}: no {name} in cells.spice")


def probed_cells(text):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in PROBES:
            node, probe = PROBES[fields[0]]
            fields[1] = node
            lines += [" ".join(fields), probe]
        else:
            lines.append(line)
    missing = set(PROBES) - {line.split()[0] for line in text.splitlines() if line.split()}
    if missing:
        fail(f"cells.spice has no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def probed_deck(text, tran=None, kick=None, output="probe.dat"):
    # the tank behind two zero-volt sources, so its port current can be read
    text = substitute(text, r"^Xtank\s+tankp\s+tankn\s+0\s+reference_tank$",
                      "Vtp   tankp tankp_t 0\nVtn   tankn tankn_t 0\nXtank tankp_t tankn_t 0 reference_tank",
                      "Xtank line")
    if tran is not None:
        text = substitute(text, r"^\.tran .*$", tran, ".tran line")
    if kick is not None:
        text = substitute(text, r"^Ikick .*$", kick, "Ikick line")
    text = substitute(text, r"^wrdata \S+ .*$", f"wrdata {output} {SAVED}", "wrdata line")
    return re.sub(r"^echo .*> steady\.band$", "", text, flags=re.M)


def folder(name):
    path = WORK / "runs" / name
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    (path / ".spiceinit").write_text(spiceinit())
    return path


def probed(bench, case, name, **edits):
    path = folder(name)
    where = source(bench, case)
    (path / "cells.spice").write_text(probed_cells(read(where / "cells.spice")))
    (path / "run.sp").write_text(probed_deck(read(where / "run.sp"), **edits))
    return path


# ------------------------------------------------------------ ngspice ---------

def ngspice(path, outputs=("probe.dat",)):
    with open(path / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, stdout=log, stderr=subprocess.STDOUT,
                              env=environment())
    if done.returncode != 0 or FAILED.search((path / "run.log").read_text()):
        fail(f"ngspice failed in {path}, see run.log")
    for output in outputs:
        if not (path / output).is_file():
            fail(f"ngspice wrote no {output} in {path}")
    return path


def in_parallel(work, items, jobs):
    # work(item) for every item, at most jobs at once, stopping at the first failure
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(work, item) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def ngspice_all(runs, jobs):
    return in_parallel(lambda run: ngspice(*run), runs, jobs)


def log_value(path, node):
    # a node voltage of the initial transient solution
    match = re.search(rf"^{re.escape(node)}\s+(\S+)", read(path / "run.log"), flags=re.M)
    if not match:
        fail(f"{path}: no {node} in run.log")
    return float(match.group(1))


# ------------------------------------------------------------ waveforms -------

class Waveform(dict):
    def __missing__(self, name):
        fail(f"{self.path}: no column {name}")


def load(path):
    lines = read(path).splitlines()
    names = lines[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != len(names):
        fail(f"{path}: {data.shape[1]} columns under {len(names)} names, {data.shape[0]} rows")
    if not np.isfinite(data).all():
        fail(f"{path}: a value is not finite")
    wave = Waveform({name: data[:, index] for index, name in enumerate(names)})
    wave.path = path
    return wave


def covers(wave, end_s):
    if wave["time"][-1] < end_s - 1e-12:
        fail(f"{wave.path}: ends at {wave['time'][-1] / NS:.3f} ns, before {end_s / NS:.3f} ns")


def fourier(time, values, start, end, harmonic, frequency):
    # complex amplitude of one harmonic over whole cycles, trapezoids on the solver's own steps
    inside = (time >= start) & (time <= end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    kernel = v * np.exp(-2j * math.pi * harmonic * frequency * t)
    return 2 * np.trapezoid(kernel, t) / (end - start)


def mean(time, values, start, end):
    return fourier(time, values, start, end, 0, 0.0).real / 2


def window_mean(time, values, start_ns, end_ns):
    inside = (time >= start_ns * NS) & (time <= end_ns * NS)
    if inside.sum() < 2:
        fail(f"no samples from {start_ns:.3f} to {end_ns:.3f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ------------------------------------------------------------ envelope --------

def settled(peaks, start, split, end, where):
    try:
        return measure.settled_amplitude(peaks, start, split, end, measure.SETTLED_LIMIT)
    except measure.MeasureError as error:
        fail(f"{where}: {error}")


def window_fit(peaks, final, low, high, where):
    # the contiguous run of peaks below the first crossing of high, as the bench takes it
    top = next((index for index, (_, value) in enumerate(peaks) if value >= high * final), None)
    if top is None:
        fail(f"{where}: the envelope never reaches {100 * high:g}% of {final:.4f} V")
    bottom = top
    while bottom > 0 and peaks[bottom - 1][1] >= low * final:
        bottom -= 1
    chosen = peaks[bottom:top]
    if len(chosen) < 3:
        fail(f"{where}: {len(chosen)} peaks from {100 * low:g}% to {100 * high:g}%, at least 3 needed")
    slope, _ = measure.fit_growth(chosen, 0.0)
    if not slope > 0:
        fail(f"{where}: no growth from {100 * low:g}% to {100 * high:g}%")
    return {"tau_ns": 1e9 / slope, "peaks": len(chosen), "from_ns": chosen[0][0] * 1e9, "to_ns": chosen[-1][0] * 1e9}
