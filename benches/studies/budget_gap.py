"""Study: how far the kit's back end sits from the review estimate's ideal one, part by part.

Run from the project's root after `make budget`: python benches/studies/budget_gap.py [CORNER ...]
Each variant swaps one group of kit devices in the schematic buffers and attenuator for the ideal
element that the review estimate used, and runs the short S-parameter and noise benches.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, kit, short  # noqa: E402
from baflin.netlist import spice  # noqa: E402

STUDY = ROOT / "build" / "study_budget_gap"
VARIANTS = ("kit", "ideal_sink", "ideal_caps", "ideal_level", "ideal_ladder", "all_ideal", "sink_gate_bypass")


def mim(line):
    name, top, bottom, _, width, length = line.split()
    farads = design.mim_farads(float(width.split("=")[1]), float(length.split("=")[1]))
    return f"C{name[1:]} {top} {bottom} {farads:.6g}"


def ladder(line, temp):
    name, p, n, _, _, length = line.split()
    return f"R{name[1:]} {p} {n} {design.high_po_ohms(5.73, float(length.split('=')[1]), temp):.6g}"


def variant_text(text, variant, temp, sink_amps):
    def wants(group):
        return variant in (group, "all_ideal")

    lines = []
    for line in text.splitlines():
        kind = line.split()[0].upper() if line.split() else ""
        if wants("ideal_sink") and re.match(r"XMS\d", kind):
            number = int(kind[3])
            line = f"IS{number} S{number} VSS {sink_amps if number == 1 else 0}"
        elif wants("ideal_caps") and re.match(r"X(CG|CD)\d", kind):
            line = mim(line)
        elif wants("ideal_level") and kind == "XMV":
            line = "VLEVEL IBIAS VSS 0.8"
        elif wants("ideal_ladder") and re.match(r"XRS[EH]\d", kind):
            line = ladder(line, temp)
        elif variant == "sink_gate_bypass" and re.match(r"XMR\d", kind):
            line += f"\nCBYPASS{kind[3]} IB{kind[3]} VSS 10p"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(corners):
    _, sizing = design.load()
    for corner in corners:
        temp = kit.corners()[corner]["temp"]
        for variant in VARIANTS:
            folder = STUDY / corner / variant
            folder.mkdir(parents=True, exist_ok=True)
            cells = []
            # the plain SPICE writer puts each device on one line
            cells_described, _ = design.load()
            for cell in ("buffers", "attenuator"):
                text = spice.cell_text(cell, cells_described[cell])
                path = folder / f"{cell}.spice"
                path.write_text(variant_text(text, variant, temp, 3e-3))
                cells.append(path)
            found = short.design_figures(corner, ("sparam", "noise"), [short.EXTRACTED, *cells], sizing, folder,
                                         f"back end {variant}")
            print(f"{corner} {variant:13s} s21_db = {found['s21_db']:.2f}  nf_db = {found['nf_db']:.2f}  "
                  f"s22_db = {found['s22_db']:.2f}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt_27"])
