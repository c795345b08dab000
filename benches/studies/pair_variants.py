"""Study: lna_core variants laid out, extracted and run through the short benches with the present back end.

Run from the project's root: python benches/studies/pair_variants.py NAME [NAME ...] [--corners a,b]
Each variant changes sizes of lna_core (and the bench's Lg) in a copy of the sizing file, then remakes
the netlists and lna_core's layout under build/, extracts it with signoff and runs sparam, noise and dc.
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, short, sizing  # noqa: E402

STUDY = ROOT / "build" / "study_pair"

# (lna_core size changes, bench changes); IREF is scaled where the mirror ratio changes, to keep 1.6 mA
VARIANTS = {
    "committed": ({}, {}),
    "ml1_64_rf3k": ({"ML1": {"nf": 64}, "RF": {"l": 2.1},
                     "CN0": {"w": 21.1, "l": 21.1}, "CN1": {"w": 21.1, "l": 21.1}, "CN2": {"w": 25.6, "l": 25.6}},
                    {"iref_ua": 5.0}),
    "ml1_64_rf5k": ({"ML1": {"nf": 64}, "RF": {"l": 3.6},
                     "CN0": {"w": 21.1, "l": 21.1}, "CN1": {"w": 21.1, "l": 21.1}, "CN2": {"w": 25.6, "l": 25.6}},
                    {"iref_ua": 5.0}),
    "ml1_64_a": ({"ML1": {"nf": 64}, "RF": {"l": 2.1},
                  "CN0": {"w": 19.5, "l": 19.5}, "CN1": {"w": 21.1, "l": 21.1}, "CN2": {"w": 25.6, "l": 25.6}},
                 {"iref_ua": 5.0}),
    "ml1_64_b": ({"ML1": {"nf": 64}, "RF": {"l": 2.8},
                  "CN0": {"w": 19.5, "l": 19.5}, "CN1": {"w": 19.0, "l": 19.0}, "CN2": {"w": 27.0, "l": 27.0}},
                 {"iref_ua": 5.0}),
    "track_64": ({"ML1": {"nf": 64}, "MR": {"w": 2.5, "nf": 1}, "RF": {"l": 2.8},
                  "CN0": {"w": 19.5, "l": 19.5}, "CN1": {"w": 19.0, "l": 19.0}, "CN2": {"w": 27.0, "l": 27.0}}, {}),
    "track_80": ({"ML1": {"nf": 80}, "MR": {"w": 2.5, "nf": 1}, "RF": {"l": 2.8},
                  "CN0": {"w": 18.0, "l": 18.0}, "CN1": {"w": 19.0, "l": 19.0}, "CN2": {"w": 27.0, "l": 27.0}}, {}),
}


def sizing_copy(name, changes, bench=None):
    variant = json.loads(design.SIZING.read_text())
    for device, size in changes.items():
        variant["sizes"]["lna_core"][device].update(size)
    variant["bench"].update(bench or {})
    folder = STUDY / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(variant, indent=1))
    return path


def run(name, corner, path):
    _, values = design.load(path)
    cells = [short.EXTRACTED, short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice"]
    return corner, short.design_figures(corner, ("sparam", "noise", "dc"), cells, values, STUDY / name / corner,
                                        f"lna_core {name}")


def bands(name, path):
    """Band of each Cn setting at tt_27 from the lna_core_look deck, with the back end in place of its 0.4 pF."""
    _, sizing_values = design.load(path)
    printed = sizing.look(sizing_values, STUDY / name / "look")
    found = []
    for band in ("low", "mid", "high"):
        edges = [line.split("=")[1].strip() for line in printed.splitlines()
                 if line.startswith((f"s11_{band}_band_low_mhz", f"s11_{band}_band_high_mhz", f"s11_{band}_min_db"))]
        found.append(f"{band} " + "/".join(edges))
    return "  ".join(found)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="+")
    parser.add_argument("--corners", default="tt_27,ss_125")
    args = parser.parse_args(argv)
    for name in args.names:
        path = sizing_copy(name, *VARIANTS[name])
        sizing.build(path)
        # the extraction stays in place until the next variant is built
        print(f"{name} bands at tt_27 (min dB/low/high MHz): {bands(name, path)}", flush=True)
        with ThreadPoolExecutor(max_workers=4) as pool:
            results = list(pool.map(lambda corner: run(name, corner, path), args.corners.split(",")))
        for corner, found in results:
            print(f"{name} {corner} s11_db = {found['s11_db']:.2f} at {found['s11_mhz']:.0f}  "
                  f"s21_db = {found['s21_db']:.2f}  nf_db = {found['nf_db']:.2f}  idd_ma = {found['idd_ma']:.2f}  "
                  f"lnaout_v = {found['lnaout_v']:.3f}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
