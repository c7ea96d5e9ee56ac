# ------------------------------------------------------------------------------
# netlist.py : renders the cell and its testbenches
# ------------------------------------------------------------------------------

from pathlib import Path

import jinja2

from . import design as designs
from .kits import load_kit

TEMPLATES = Path(__file__).resolve().parent / "templates"

PAIR = (("mp", "tankp", "tankn", "vdd", "vdd"), ("mn", "tankp", "tankn", "tail", "vss"))


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def number(value):
    return f"{value:.6g}"


def instance_writer(design, kit):
    def write(role, index, drain, gate, source, body):
        device = design["devices"][role]
        model = kit["devices"][device["kind"]]
        return (f"X{device['names'][index]} {drain} {gate} {source} {body} {model} "
                f"L={number(device['l_um'])} W={number(device['finger_w_um'])} nf=1 m={device['fingers']}")
    return write


def render_cell(design, source="the design file"):
    kit = load_kit(design["design"]["kit"])
    template = environment().get_template("lcosc_core.spice.j2")
    return template.render(kit=kit, cfix=design["cfix"], pair=PAIR, source=source,
                           instance=instance_writer(design, kit))


def write_cell(design_path, out_path):
    design = designs.load_design(design_path)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_cell(design, Path(design_path).name))
    return out
