# ------------------------------------------------------------------------------
# cli.py : the howlsize command
# ------------------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

from . import ROOT
from .design import DesignError, load_design
from .benches import BenchError
from .kick import KickError
from .spice import SpiceError
from .tank import TankError
from .kits import KitError, load_kit


def design_path(kit):
    return ROOT / "designs" / f"lcosc_{kit}.toml"


def build_folder(kit):
    return ROOT / "build" / kit


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def command_netlist(options):
    from . import benches, kick, netlist

    load_kit(options.kit)
    path = Path(options.design) if options.design else design_path(options.kit)
    out = build_folder(options.kit)
    cell = netlist.write_cell(path, out / "netlist" / "lcosc_core.spice")
    print(f"wrote {shown(cell)}")

    # the kick is sized on this cell's schematic before the startup bench is written
    noise_folder = out / "kick"
    shutil.rmtree(noise_folder, ignore_errors=True)
    noise = kick.input_noise(path, noise_folder, cell)
    print(f"kick: f0 {noise['f0_hz'] / 1e9:.4f} GHz, S_i {noise['s_i']:.4g} A^2/Hz at tt")

    design = load_design(path)
    bench_folder = Path(options.out) if options.out else out / "benches"
    steps = benches.STEPS_PER_CYCLE * (2 if options.half_step else 1)
    solver = "" if options.solver == "default" else options.solver
    for bench in benches.render_benches(design, path, bench_folder, noise, cell_path=cell, solver=solver,
                                        steps_per_cycle=steps):
        print(f"wrote {shown(bench)}")


def command_report(options):
    from .report import design_report

    path = Path(options.design) if options.design else design_path(options.kit)
    print(design_report(load_kit(options.kit), load_design(path), path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="howlsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (("netlist", command_netlist, "render the cell and its testbenches"),
                                 ("report", command_report, "print the design report")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--kit", default="sky130")
        sub.add_argument("--design", help="design file (default designs/lcosc_KIT.toml)")
        sub.set_defaults(function=function)
        if name == "netlist":
            sub.add_argument("--out", help="bench folder (default build/KIT/benches)")
            sub.add_argument("--solver", choices=("klu", "default"), default="klu",
                             help="solver of the transient benches")
            sub.add_argument("--half-step", action="store_true", help="halve the transient step bound")

    options = parser.parse_args(argv)
    try:
        options.function(options)
    except (KitError, DesignError, BenchError, KickError, SpiceError, TankError) as error:
        print(f"howlsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
