# ------------------------------------------------------------------------------
# cli.py : the howlsize command
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from . import ROOT, shown
from .design import DesignError, load_design
from .benches import BenchError
from .kick import KickError
from .spice import SpiceError
from .tank import TankError
from .kits import KitError, load_kit
from .gmid import POINT_KEYS, GmidError
from .core import CoreError
from .size import SizeError
from .compare import CompareError
from .layoutcheck import LayoutCheckError
from .rules import RulesError
from .drawing import DrawError
from .views import ViewError
from .staging import place_file, place_folder, staging, write_text


def design_path(kit):
    return ROOT / "designs" / f"lcosc_{kit}.toml"


def build_folder(kit):
    return ROOT / "build" / kit


def command_netlist(options):
    from contextlib import ExitStack

    from . import benches, kick, netlist

    # a design of another kit, or off its kit's tables, is refused before anything is written
    _, design, path = load_inputs(options)
    out = build_folder(options.kit)
    cell = out / "netlist" / "lcosc_core.spice"
    bench_folder = Path(options.out) if options.out else out / "benches"
    steps = benches.STEPS_PER_CYCLE * (2 if options.half_step else 1)
    solver = {"kit": None, "default": ""}.get(options.solver, options.solver)

    # the cell, the kick and the benches are built aside and moved in only once all are whole
    with ExitStack() as stack:
        staged = stack.enter_context(staging(out))
        staged_benches = stack.enter_context(staging(bench_folder))
        staged_cell = netlist.write_cell(path, staged / "netlist" / cell.name)

        # the kick is sized on this cell's schematic before the startup bench is written
        noise = kick.input_noise(path, staged / "kick", staged_cell)
        written = benches.render_benches(design, path, staged_benches, noise, cell_path=cell, solver=solver,
                                         steps_per_cycle=steps)

        place_file(staged_cell, cell)
        place_folder(staged / "kick", out / "kick")
        written = [place_file(bench, bench_folder / bench.name) for bench in written]

    print(f"wrote {shown(cell)}")
    print(f"kick: sized at {noise['f0_hz'] / 1e9:.4f} GHz, the f0 of the schematic's .noise run at tt, "
          f"S_i {noise['s_i']:.4g} A^2/Hz")
    for bench in written:
        print(f"wrote {shown(bench)}")


def load_inputs(options):
    """The kit named on the line and its design file, refused when the design is of another kit or when
    --tank names a tank other than the design's own."""
    from . import tank

    kit = load_kit(options.kit)
    path = Path(options.design) if options.design else design_path(options.kit)
    design = load_design(path, kit["name"])
    if getattr(options, "tank", None):
        tank.same_tank(tank.load_tank(options.tank), design["tank"], Path(options.tank).name, path.name)
    return kit, design, path


def command_report(options):
    from .report import design_report

    kit, design, path = load_inputs(options)
    print(design_report(kit, design, path))


def prediction_model(options):
    from . import core
    from .design import judged

    _, design, path = load_inputs(options)
    judged(design, path.name)
    return core.Core(design), path


def command_predict(options):
    from . import core, report

    model, path = prediction_model(options)
    limits = core.design_limits(model.design)
    corner_list = core.design_corners(model.design)
    tt = next((corner for corner in corner_list if corner.name == "tt"), None)
    if tt is None:
        raise CoreError(f"{path.name} records no tt corner, where the leakage and the sampled rows are read")
    points, rows = core.predictions(model, corner_list, tank_sensor_ends(model.tank))
    bound = core.binding(limits, rows, model.leakage(tt))
    print(f"design {shown(path)}")
    print(report.prediction_report(model, limits, points, rows, bound, corner_list))

    # the misses and the verdict close the output, and the command fails on any miss
    missed = [entry for entry in bound if entry["missed"]]
    if missed:
        print("\n" + "\n".join(report.miss_lines(missed)))
    print("\n" + report.verdict(bound))
    if missed:
        raise CoreError(f"{path.name}: {len(missed)} of the design's rows miss: "
                        f"{', '.join(entry['spec']['name'] for entry in missed)}")


def tank_sensor_ends(tank):
    return tuple(tank["sensor"][key] * 1e-12 for key in ("cs_min_pf", "cs_max_pf"))


def command_tank(options):
    from . import core, tank

    model, path = prediction_model(options)
    tt = core.design_corners(model.design, crossings=False)[0]
    core_f = model.small_signal(tt, model.dc(tt))["c_core_f"]
    parallel = model.cfix_f + core_f
    print(f"design {shown(path)}: Cfix {model.cfix_f * 1e12:.3f} pF and the core's {core_f * 1e12:.3f} pF at "
          f"{tt.name} across the port")
    print("\n".join(tank.report_lines(model.tank, parallel, options.gate_us * 1e-6)))
    for written in tank.plot(model.tank, parallel, build_folder(options.kit) / "tank"):
        print(f"wrote {shown(Path(written))}")


def sized_path(kit):
    return build_folder(kit) / "design" / f"lcosc_{kit}.toml"


def command_size(options):
    import time

    from . import core, size, tank

    if options.design:
        raise size.SizeError("size writes a design file and reads none; give the file to write with --out")
    started = time.process_time()
    kit = load_kit(options.kit)
    limits = None
    if options.limits:
        limits = core.read_limits(kit["name"], options.limits)
        if limits.get("kit", kit["name"]) not in (kit["name"], kit.get("signoff_kit"), kit.get("pdk")):
            raise size.SizeError(f"{Path(options.limits).name} is a specification on {limits['kit']}, "
                                 f"not on {kit['name']}")
    elements = tank.load_tank(options.tank) if options.tank else None
    sizer = size.Sizer(kit["name"], limits=limits, tank=elements, vdd=options.vdd)
    result = sizer.run()
    out = Path(options.out) if options.out else sized_path(kit["name"])

    # the header names the options given, so the default run writes the committed file exactly
    command = f"howlsize size --kit {kit['name']}"
    command += "".join(f" --{name} {value}" for name, value in (("tank", options.tank), ("limits", options.limits))
                       if value)
    command += f" --vdd {options.vdd:g}" if options.vdd is not None else ""
    text = size.design_text(sizer, result, command)
    print(size.size_report(sizer, result))
    write_text(out, text)
    print(f"\nwrote {shown(out)} ({time.process_time() - started:.1f} s of processor time)")


def refuse_design(options, command):
    # the figures are hashed against designs/lcosc_KIT.toml, the file that make netlist builds from
    if options.design:
        raise CompareError(f"{command} reads the committed design that the build was made from, not --design")


def command_compare_sim(options):
    import time

    from . import compare

    refuse_design(options, "compare-sim")
    load_kit(options.kit)
    started = time.time()
    path, runs = compare.simulate(options.kit, jobs=options.jobs)
    print(f"compare-sim {options.kit}: {len(runs)} runs at {', '.join(compare.CORNERS)} and "
          f"{runs[0]['vdd']} V on the schematic in {time.time() - started:.1f} s; figures in {shown(path)}")


def command_compare(options):
    from . import compare

    refuse_design(options, "compare")
    load_kit(options.kit)
    result = compare.run(options.kit, corners_only=options.corners_only, signoff=options.signoff,
                         figures=options.figures)
    lines = compare.report_lines(result)
    print("\n".join(lines))
    name = "corners.txt" if options.corners_only else "compare.txt"
    out = compare.compare_folder(options.kit) / name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"Written by `howlsize compare --kit {options.kit}"
                   f"{' --corners-only' if options.corners_only else ''}`.\n\n" + "\n".join(lines) + "\n")
    print(f"wrote {shown(out)}")
    if not options.corners_only:
        note = out.with_name("compare.md")
        note.write_text("\n".join(compare.note_lines(result, f"howlsize compare --kit {options.kit}")) + "\n")
        print(f"wrote {shown(note)}")
    failed = compare.failures(result)
    if failed:
        raise CompareError("compare: " + "; ".join(failed))


def command_gmid(options):
    from . import gmid

    kit = load_kit(options.kit)
    if options.at:
        point = gmid.parse_point(options.at)
        tables = gmid.Tables(options.kit, options.folder)
        device = point["device"]
        bias = dict(L=point["L"], vds=point["vds"], vsb=point.get("vsb", 0.0),
                    w=point.get("w", kit["gmid"]["finger_widths_um"][0]), corner=point.get("corner", "tt"),
                    temp=point.get("temp", 27))
        tables.table(device, bias["w"], bias["corner"], bias["temp"])
        given = {"gm_id": point["gm_id"]} if "gm_id" in point else {"vgs": point["vgs"]}
        vgs = tables.vgs_at(device, point["gm_id"], **bias) if "gm_id" in point else point["vgs"]
        where = dict(bias, vgs=vgs, fingers=point.get("fingers", 1))

        heading = dict(L=bias["L"], **given, **{key: where[key] for key in ("vds", "vsb", "w", "fingers",
                                                                                "corner", "temp")})
        print(f"{kit['devices'][device]} on {options.kit}: " +
              ", ".join(f"{key} {value:g}" if not isinstance(value, str) else f"{key} {value}"
                        for key, value in heading.items()))
        if "gm_id" in point:
            print(f"  {'vgs':<7} {vgs:12.5g}  V, found from gm/ID along VGS")
        for name in gmid.QUANTITIES + gmid.RATIOS:
            print(f"  {name:<7} {tables.lookup(device, name, **where):12.5g}  {gmid.UNITS[name]}")
        return

    # the check runs, plots and physics record are made on the new tables before they replace the old
    def finish(folder):
        tables = gmid.Tables(options.kit, folder)
        rows = gmid.check_points(options.kit, gmid.check_specs(kit), folder / "check", tables)
        plots = [path.name for path in gmid.plot(options.kit, folder)]
        report = gmid.physics_report(options.kit, folder)
        (folder / "physics.json").write_text(json.dumps(report, indent=1) + "\n")
        return rows, plots, report, len(tables.listing())

    result = gmid.build(options.kit, out=options.folder, jobs=options.jobs, finish=finish)
    folder = result["folder"]
    rows, plots, report, count = result["finished"]
    print(f"gm/ID tables of {options.kit} in {shown(folder)}")
    print(f"  {'corner':<8}{'wall s':>8}{'processor s':>13}{'tables':>8}")
    for corner in result["corners"]:
        print(f"  {corner['corner']:<8}{corner['wall_s']:8.1f}{corner['processor_s']:13.1f}{len(corner['tables']):8d}")
    processor = sum(corner["processor_s"] for corner in result["corners"])
    print(f"  all {len(result['corners'])} corners: {result['wall_s']:.1f} s wall, {processor:.1f} s processor in "
          f"ngspice, {result['bytes'] / 1e6:.1f} MB")

    print("off-grid points against a direct .op (tt, 27 C)")
    failed = []
    for spec, name, looked, direct, error, tolerance in rows:
        where = f"{spec['device']} x{spec.get('fingers', 1)}"
        mark = "" if abs(error) <= tolerance else "  MISS"
        print(f"  {where:<9}{name:<10}{looked:12.5g}{direct:12.5g}{100 * error:+8.2f} %  (within "
              f"{100 * tolerance:g} %){mark}")
        if mark:
            failed.append(f"{where} {name}")

    for name in plots:
        print(f"wrote {shown(folder / name)}")

    print(f"physics check of {count} tables: {len(report)} findings")
    for entry in report:
        print(f"  {entry['device']} w={entry['width_um']:g} {entry['corner']} {entry['temp_c']:+d} C: "
              f"{entry['rule']} at {entry['count']} points, {entry['region']}")
    found, listed = gmid.physics_keys(options.kit, report), gmid.pending_keys(options.kit)
    for key in sorted(set(found) - set(listed)):
        failed.append(f"{key} breaks a rule but is not in signoff/pending")
    for key in sorted(set(listed) - set(found)):
        failed.append(f"{key} is in signoff/pending but breaks no rule")
    if failed:
        raise gmid.GmidError("gm/ID tables: " + "; ".join(failed))


def command_layout(options):
    from . import drawing

    kit, _, path = load_inputs(options)
    out = Path(options.out) if options.out else build_folder(options.kit) / "gds" / "lcosc_core.gds"
    if options.lef:
        lef = Path(options.lef)
    else:
        lef = out.with_suffix(".lef") if options.out else build_folder(options.kit) / "lef" / "lcosc_core.lef"
    gds, record, size, lef, abstract = drawing.draw(path, out, kit, lef)
    print(f"wrote {shown(gds)}" + (f": {size}" if size else ""))
    print(f"wrote {shown(record)}")
    print(f"wrote {shown(lef)}: {abstract}")


def command_check_layout(options):
    from . import layoutcheck

    if options.design:
        raise layoutcheck.LayoutCheckError("check-layout reads a GDS and its record, not a design file; give --gds")
    kit = load_kit(options.kit)
    gds = Path(options.gds) if options.gds else build_folder(options.kit) / "gds" / "lcosc_core.gds"
    record = Path(options.record) if options.record else layoutcheck.record_path(gds)
    report = layoutcheck.check(gds, record, kit)
    print(f"own layout check of {shown(gds)} with {shown(record)}")
    for line in report.lines():
        print(line)
    if not report.passed:
        raise layoutcheck.LayoutCheckError("the layout check failed")


def command_check_rules(options):
    from . import rules

    if options.design:
        raise rules.RulesError("check-rules reads a GDS, not a design file; give --gds")
    kit = load_kit(options.kit)
    gds = Path(options.gds) if options.gds else build_folder(options.kit) / "gds" / "lcosc_core.gds"
    report = rules.check(gds, kit)
    print(f"own rules of {shown(gds)}")
    for line in report.lines():
        print(line)
    if not report.passed:
        raise rules.RulesError("a rule failed")


def command_views(options):
    from . import views

    if options.design:
        raise ViewError("the views are drawn from the committed designs, not from --design")
    load_kit(options.kit)
    for path in views.write_views():
        print(f"wrote {shown(path)}")


def command_check_symbol(options):
    from . import views

    if options.design:
        raise ViewError("check-symbol reads the netlists built from the committed design, not --design")
    lines, missed = views.check(options.kit)
    print("\n".join(lines))
    if missed:
        raise ViewError(f"the testbench is more than {100 * views.AGREEMENT:g} % off the steady bench: " +
                        "; ".join(missed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="howlsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (("netlist", command_netlist, "render the cell and its testbenches"),
                                 ("report", command_report, "print the design report"),
                                 ("gmid", command_gmid, "build the gm/ID tables, or look up one point"),
                                 ("predict", command_predict, "print the equations' figures at every corner"),
                                 ("tank", command_tank, "print the tank and sensor figures"),
                                 ("size", command_size, "size the core and write its design file"),
                                 ("compare-sim", command_compare_sim, "simulate the schematic for the comparison"),
                                 ("compare", command_compare, "hold the predictions against ngspice"),
                                 ("layout", command_layout, "draw the layout under KLayout"),
                                 ("check-layout", command_check_layout, "check the guard rings, wells, centroids and dummies"),
                                 ("check-rules", command_check_rules, "check LU.b and the wide-metal spaces"),
                                 ("views", command_views, "draw the xschem symbol and its testbench into views/"),
                                 ("check-symbol", command_check_symbol,
                                  "netlist the testbench with xschem and run it beside the steady bench")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--kit", default="sky130")
        sub.add_argument("--design", help="design file (default designs/lcosc_KIT.toml)")
        sub.set_defaults(function=function)
        if name == "netlist":
            sub.add_argument("--out", help="bench folder (default build/KIT/benches)")
            sub.add_argument("--solver", choices=("kit", "klu", "default"), default="kit",
                             help="solver of the transient benches (default: the kit's transient_solver)")
            sub.add_argument("--half-step", action="store_true", help="halve the transient step bound")
        if name == "gmid":
            sub.add_argument("--at", metavar="'KEY=VALUE ...'",
                             help="look up one point, as 'device=nmos L=0.15 vgs=0.8 vds=0.9 vsb=0', or with "
                                  "gm_id=12 in place of vgs for the VGS of that gm/ID")
            sub.formatter_class = argparse.RawDescriptionHelpFormatter
            sub.epilog = "keys of --at:\n" + "\n".join(f"  {key:<9}{text}" for key, text in POINT_KEYS.items())
            sub.add_argument("--jobs", type=int, help="ngspice runs side by side (default: the processors)")
            sub.add_argument("--folder", help="table folder (default build/gmid/KIT)")
        if name == "size":
            sub.add_argument("--tank", help="tank file (default tank/reference_tank.toml)")
            sub.add_argument("--limits", help="specification file (default the kit's locked limits, "
                                              "signoff/lcosc_KIT.limits.toml)")
            sub.add_argument("--vdd", type=float, help="supply in V (default the kit's nominal supply)")
            sub.add_argument("--out", help="design file to write (default build/KIT/design/lcosc_KIT.toml)")
        if name in ("predict", "report", "tank"):
            sub.add_argument("--tank", help="tank file held to the one the design records, which is always used")
        if name == "compare-sim":
            sub.add_argument("--jobs", type=int, help="runs side by side (default: the processors)")
        if name == "compare":
            sub.add_argument("--corners-only", action="store_true",
                             help="judge the three corners alone, from build/compare/KIT")
            sub.add_argument("--signoff", help="the sign-off run's folder (default build/signoff/lcosc_KIT)")
            sub.add_argument("--figures", help="compare-sim's figures file (default build/compare/KIT/figures.json)")
        if name == "layout":
            sub.add_argument("--out", metavar="GDS",
                             help="GDS to write, its record beside it (default build/KIT/gds/lcosc_core.gds)")
            sub.add_argument("--lef", metavar="LEF",
                             help="LEF to write (default build/KIT/lef/lcosc_core.lef, or beside the GDS of --out)")
        if name == "check-layout":
            sub.add_argument("--gds", help="GDS to check (default build/KIT/gds/lcosc_core.gds)")
            sub.add_argument("--record", help="the layout's record (default beside the GDS, .fingers.json)")
        if name == "check-rules":
            sub.add_argument("--gds", help="GDS to check (default build/KIT/gds/lcosc_core.gds)")
        if name == "tank":
            sub.add_argument("--gate-us", type=float, default=500.0,
                             help="counter gate time in us (default half the 1 ms sample period)")

    options = parser.parse_args(argv)
    try:
        options.function(options)
    except (KitError, DesignError, BenchError, KickError, SpiceError, TankError, GmidError, CoreError, SizeError,
            CompareError, LayoutCheckError, RulesError, DrawError, ViewError) as error:
        print(f"howlsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
