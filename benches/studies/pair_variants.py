"""Study: lna_core variants laid out, extracted and run through the short benches with the present back end.

Run from the project's root: python benches/studies/pair_variants.py NAME [NAME ...] [--corners a,b]
Each variant changes sizes of lna_core (and the bench's Lg) in a copy of the sizing file, then remakes
lna_core's netlist and layout under build/, extracts it with signoff and runs sparam and noise.
"""
import argparse
import copy
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, kit, short  # noqa: E402

STUDY = ROOT / "build" / "study_pair"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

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
    sizing = json.loads(design.SIZING.read_text())
    variant = copy.deepcopy(sizing)
    for device, size in changes.items():
        variant["sizes"]["lna_core"][device].update(size)
    variant["bench"].update(bench or {})
    folder = STUDY / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(variant, indent=1))
    return path


def build(path):
    commands = [
        [str(HDL21_PYTHON), "-m", "baflin", "netlist", "lna_core", "--writer", "hdl21", "--out", "build/netlist",
         "--sizing", str(path)],
        [sys.executable, "-m", "baflin", "layout", "lna_core", "--sizing", str(path)],
        ["signoff", "extract", "signoff/vglna.toml", "lna_core"],
    ]
    for command in commands:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{' '.join(command)}: {result.stderr.strip()[-400:]}")


def run(name, corner, path):
    _, sizing = design.load(path)
    cells = [short.EXTRACTED, short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice"]
    return corner, short.design_figures(corner, ("sparam", "noise", "dc"), cells, sizing, STUDY / name / corner,
                                        f"lna_core {name}")


def bands(name, path):
    """Band of each Cn setting at tt_27 from the lna_core_look deck, with the back end in place of its 0.4 pF."""
    head = short.header("tt_27", [short.EXTRACTED, short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice"])
    lines = (ROOT / "benches" / "lna_core_look.sp").read_text().splitlines()
    back_end = ["IBIAS VDD IBIAS 10u", "IB1 VDD IB1 50u", "IB2 VDD IB2 0", "IB3 VDD IB3 0", "IB4 VDD IB4 0",
                "X2 VDD VSS LNAOUT IBIAS IB1 IB2 IB3 IB4 RFOUT OUT2 OUT3 OUT4 buffers",
                "X3 VSS OUT2 OUT3 OUT4 RFOUT attenuator", "RLOAD RFOUT VSS 50"]
    _, sizing = design.load(path)
    lines = [part for line in lines for part in (back_end if line.startswith("CLOAD") else [line])]
    lines = [f"IREF VDD IREF {sizing['bench']['iref_ua']:g}u" if line.startswith("IREF ") else line for line in lines]
    text = "\n".join([lines[0], head, *lines[1:]]) + "\n"
    folder = STUDY / name / "look"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    printed = kit.run(folder / "run.sp")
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
        build(path)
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
