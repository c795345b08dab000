"""Study: the short benches with the committed sizing patched at a few keys, on the extracted lna_core of the day.

Run from the project's root after `make budget`:
python benches/studies/sizing_patch.py BENCHES CORNERS JOBS NAME='{"bench.iref_ua": 24}' ...
A patch may change the bench's references, the buffers and the attenuator. lna_core's own sizes need a
new layout and extraction, so a patch that touches them is refused.
"""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, sizing  # noqa: E402

STUDY = ROOT / "build" / "study_sizing_patch"
FIGURES = ("s11_db", "s11_mhz", "s21_db", "s22_db", "nf_db", "level_v", "lnaout_v", "sink1_margin_v",
           "follower1_margin_v", "idd_ma", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm")


class PatchError(ValueError):
    pass


def patched(sizing, patch):
    """A copy of the sizing with each dotted key of patch set; the key must already exist."""
    found = json.loads(json.dumps(sizing))
    for path, value in patch.items():
        if path.startswith("sizes.lna_core."):
            raise PatchError(f"{path}: lna_core needs a new layout, not a patch")
        node = found
        keys = path.split(".")
        for key in keys[:-1]:
            if not isinstance(node, dict) or key not in node:
                raise PatchError(f"{path}: no {key}")
            node = node[key]
        if not isinstance(node, dict) or keys[-1] not in node:
            raise PatchError(f"{path}: no {keys[-1]}")
        node[keys[-1]] = value
    return found


def run(job):
    corner, name, patch, benches = job
    sizing_file = patched(json.loads(design.SIZING.read_text()), patch)
    return job, sizing.back_end_figures(sizing_file, STUDY / name / corner, [corner], benches, name, jobs=1)[corner]


def main(argv):
    benches, corners, jobs = tuple(argv[0].split(",")), argv[1].split(","), int(argv[2])
    variants = []
    for argument in argv[3:]:
        name, text = argument.split("=", 1)
        variants.append((name, json.loads(text)))
    for _, patch in variants:
        patched(json.loads(design.SIZING.read_text()), patch)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (corner, name, _, _), found in pool.map(run, [(corner, name, patch, benches)
                                                          for name, patch in variants for corner in corners]):
            print(name, corner, "  ".join(f"{key} = {found[key]:.2f}" for key in FIGURES if key in found), flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
