# ------------------------------------------------------------------------------
# cli.py : the howlsize command
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import ROOT
from .design import DesignError, finger_count, load_design, mirror_ratio, device_width
from .benches import BenchError
from .kits import KitError, load_kit


def design_path(kit):
    return ROOT / "designs" / f"lcosc_{kit}.toml"


def build_folder(kit):
    return ROOT / "build" / kit


def command_netlist(options):
    from . import benches, netlist

    load_kit(options.kit)
    path = Path(options.design) if options.design else design_path(options.kit)
    out = build_folder(options.kit)
    cell = netlist.write_cell(path, out / "netlist" / "lcosc_core.spice")
    print(f"wrote {cell.relative_to(ROOT) if cell.is_relative_to(ROOT) else cell}")
    design = load_design(path)
    for bench in benches.render_benches(design, path, out / "benches"):
        print(f"wrote {bench.relative_to(ROOT) if bench.is_relative_to(ROOT) else bench}")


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

    options = parser.parse_args(argv)
    try:
        options.function(options)
    except (KitError, DesignError, BenchError) as error:
        print(f"howlsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
