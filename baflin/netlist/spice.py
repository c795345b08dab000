"""Plain SPICE writer from jinja2 templates, the fallback beside the Hdl21 generator."""
from pathlib import Path

import jinja2

from baflin import design

TEMPLATES = Path(__file__).parent / "templates"


def device_lines(name, device):
    model = design.model_name(device)
    kind = device["kind"]
    names = design.instance_names(name, device)
    if kind in design.MOS_KINDS:
        total = device["w"] * device["nf"]
        pins = " ".join(device[pin] for pin in ("d", "g", "s", "b"))
        return [f"X{instance} {pins} {model} W={total:g} L={device['l']:g} nf={device['nf']}" for instance in names]
    if kind in design.RES_KINDS:
        return [f"X{name} {device['p']} {device['n']} {device['b']} {model} L={device['l']:g}"]
    # MIM units are written out one by one, top plate first
    return [f"X{instance} {device['top']} {device['bot']} {model} W={device['w']:g} L={device['l']:g}"
            for instance in names]


def cell_text(name, cell):
    lines = []
    for device_name, device in cell["devices"].items():
        lines.extend(device_lines(device_name, device))
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True)
    return env.get_template("cell.spice.j2").render(name=name, ports=cell["ports"], lines=lines)


def write(cell_name, out_dir, sizing_path=design.SIZING):
    cells, _ = design.load(sizing_path)
    if cell_name not in cells:
        raise design.DesignError(f"no cell {cell_name}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell_name}.spice"
    path.write_text(cell_text(cell_name, cells[cell_name]))
    return path
