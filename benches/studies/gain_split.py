"""Study: the gain from the source EMF to RFIN, to LNAOUT and from LNAOUT to RFOUT at 500 MHz, at the seven corners.

Run from the project's root after `make budget`: python benches/studies/gain_split.py
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, kit, short  # noqa: E402

PROBES = ['let gate_db = db(v(rfin) / v(emf))', 'let pair_db = db(v(lnaout) / v(emf))',
          'let back_db = db(v(rfout) / v(lnaout))', 'echo "gate_db = $&gate_db"', 'echo "pair_db = $&pair_db"',
          'echo "back_db = $&back_db"']


def split(corner):
    _, sizing = design.load()
    head = short.header(corner, [short.EXTRACTED, short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice"])
    text = short.render("noise", f"gain split, {corner}", head, short.design_source(sizing), short.design_dut(sizing))
    anchor = "let gain = mag(v(rfout) / v(emf))"
    if anchor not in text:
        raise short.BenchError("the noise template no longer has the line this study extends")
    text = text.replace(anchor, "\n".join([anchor, *PROBES]), 1)
    folder = ROOT / "build" / "study_gain_split" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    return corner, kit.figures(kit.run(folder / "run.sp"), ("gate_db", "pair_db", "back_db"))


if __name__ == "__main__":
    with ThreadPoolExecutor(max_workers=4) as pool:
        for corner, found in pool.map(split, kit.corners()):
            print(f"{corner} " + "  ".join(f"{name} = {value:.2f}" for name, value in found.items()))
