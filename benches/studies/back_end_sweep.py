"""Study: the short benches at maximum gain over MB1's instance count, the ladder R and a sink gate capacitor.

Run from the project's root after `make budget`:
python benches/studies/back_end_sweep.py [--counts 3,4,6] [--ohms 300,450,600] [--gate-pf 0,2,5]
    [--benches sparam,noise] [-j 4] [CORNER ...]
"""
import argparse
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
    corner, count, ohms, gate_pf, benches = job
    cells, sizing = design.load()
    cells = variant_cells(cells, count, ohms, gate_pf)
    folder = STUDY / corner / f"n{count}_r{ohms:g}_c{gate_pf:g}"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in ("buffers", "attenuator"):
        path = folder / f"{cell}.spice"
        path.write_text(spice.cell_text(cell, cells[cell]))
        paths.append(path)
    found = short.design_figures(corner, benches, [short.EXTRACTED, *paths], sizing, folder,
                                 f"MB1 x{count}, R {ohms:g}, sink gate {gate_pf:g} pF")
    return job, found


def numbers(text):
    return tuple(float(value) for value in text.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="back_end_sweep")
    parser.add_argument("corners", nargs="*", default=["tt_27", "ss_125"])
    parser.add_argument("--counts", default=",".join(str(count) for count in COUNTS))
    parser.add_argument("--ohms", default=",".join(f"{ohms:g}" for ohms in LADDER_OHMS))
    parser.add_argument("--gate-pf", default=",".join(f"{value:g}" for value in GATE_PF))
    parser.add_argument("--benches", default="sparam,noise")
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args(argv)

    benches = tuple(args.benches.split(","))
    counts = tuple(int(value) for value in numbers(args.counts))
    jobs = [(*job, benches) for job in itertools.product(args.corners, counts, numbers(args.ohms),
                                                          numbers(args.gate_pf))]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        for (corner, count, ohms, gate_pf, _), found in pool.map(evaluate, jobs):
            figures = "  ".join(f"{name} = {value:.2f}" for name, value in sorted(found.items()))
            print(f"{corner} n={count} R={ohms:g} Cgate={gate_pf:g}p  {figures}", flush=True)


if __name__ == "__main__":
    main()
