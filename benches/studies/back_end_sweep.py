"""Study: S21, NF and S22 at maximum gain over MB1's instance count, the ladder R and a sink gate capacitor.

Run from the project's root after `make budget`: python benches/studies/back_end_sweep.py [CORNER ...]
"""
import copy
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, short  # noqa: E402
from baflin.netlist import spice  # noqa: E402

STUDY = ROOT / "build" / "study_back_end"
COUNTS = (3, 4, 6)
LADDER_OHMS = (300.0, 450.0, 600.0)
GATE_PF = (0.0, 2.0, 5.0)


def variant_cells(cells, count, ohms, gate_pf):
    found = copy.deepcopy(cells)
    buffers = found["buffers"]["devices"]
    buffers["MB1"]["count"] = count
    if gate_pf:
        # one MIM unit per sink gate, sized for the capacitance
        side = (gate_pf * 1e-12 / 2e-15) ** 0.5 - 0.15
        units = 1
        while side > 30.0:
            units += 1
            side = (gate_pf * 1e-12 / units / 2e-15) ** 0.5 - 0.15
        for number in range(1, 5):
            buffers[f"CS{number}"] = {"kind": "cap_mim_m3_1", "top": f"IB{number}", "bot": "VSS",
                                      "w": round(side, 2), "l": round(side, 2), "count": units}
    for name, device in found["attenuator"]["devices"].items():
        device["l"] = round(design.high_po_length(5.73, 2 * ohms if name.startswith("RSH") else ohms), 3)
    return found


def evaluate(job):
    corner, count, ohms, gate_pf = job
    cells, sizing = design.load()
    cells = variant_cells(cells, count, ohms, gate_pf)
    folder = STUDY / corner / f"n{count}_r{ohms:g}_c{gate_pf:g}"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in ("buffers", "attenuator"):
        path = folder / f"{cell}.spice"
        path.write_text(spice.cell_text(cell, cells[cell]))
        paths.append(path)
    found = short.design_figures(corner, ("sparam", "noise"), [short.EXTRACTED, *paths], sizing, folder,
                                 f"MB1 x{count}, R {ohms:g}, sink gate {gate_pf:g} pF")
    return job, found


def main(corners):
    jobs = list(itertools.product(corners, COUNTS, LADDER_OHMS, GATE_PF))
    with ThreadPoolExecutor(max_workers=4) as pool:
        for (corner, count, ohms, gate_pf), found in pool.map(evaluate, jobs):
            print(f"{corner} n={count} R={ohms:g} Cgate={gate_pf:g}p  s21_db = {found['s21_db']:.2f}  "
                  f"nf_db = {found['nf_db']:.2f}  s22_db = {found['s22_db']:.2f}  s11_db = {found['s11_db']:.2f}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt_27", "ss_125"])
