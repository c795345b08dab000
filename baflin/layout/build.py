"""Write a cell's Magic script from the design description and run it to GDS."""
from pathlib import Path

from baflin import design
from baflin.layout import devices as devs
from baflin.layout import lna_core, magic

CELLS = {"lna_core": lna_core.draw}


def script_text(cell_name, sizing_path, work_dir):
    cells, _ = design.load(sizing_path)
    if cell_name not in CELLS or cell_name not in cells:
        raise design.DesignError(f"no layout for cell {cell_name}")
    cell = cells[cell_name]
    geos = devs.probe(list(cell["devices"].values()), Path(work_dir) / "probe")
    script = magic.Script(cell_name)
    CELLS[cell_name](script, cell, geos)
    script.add("select top cell")
    script.add("writeall force")
    script.add(f"gds write {cell_name}.gds")
    script.end()
    return script.text()


def write(cell_name, out_dir, sizing_path=design.SIZING):
    out_dir = Path(out_dir)
    work_dir = out_dir / cell_name
    work_dir.mkdir(parents=True, exist_ok=True)
    for stale in [*work_dir.glob("*.mag"), *work_dir.glob("*.gds"), *work_dir.glob("*.ext")]:
        stale.unlink()
    script = work_dir / f"{cell_name}.tcl"
    try:
        script.write_text(script_text(cell_name, sizing_path, work_dir))
        magic.run(script, work_dir)
    except magic.MagicError as error:
        raise design.DesignError(str(error)) from error
    gds = work_dir / f"{cell_name}.gds"
    if not gds.exists():
        raise design.DesignError(f"magic wrote no {gds}")
    target = out_dir.parent / "gds" / gds.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes(gds.read_bytes())
    return target
