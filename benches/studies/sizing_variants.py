"""Study: `make size` with other Cn targets or another hand target, then sparam and noise at the corners and crossings.

Run from the project's root: python benches/studies/sizing_variants.py LOW_MHZ HIGH_MHZ HAND_TARGET_DB
The build under build/ is left with the variant, so run `make netlist layout` afterwards.
"""
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import match, sizing  # noqa: E402


def main(argv):
    low, high, target = (float(value) for value in argv)
    sizing.EDGES_MHZ = [low * (high / low) ** (step / 3) for step in range(4)]
    sizing.TARGET_MHZ = {setting: math.sqrt(a * b)
                         for setting, a, b in zip(match.SETTINGS, sizing.EDGES_MHZ, sizing.EDGES_MHZ[1:])}
    sizing.HAND_TARGET_DB = target
    out = ROOT / "build" / "study_sizing" / f"{low:g}_{high:g}_{target:g}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    sizing.size(out=out)
    for extra in ([], ["--crossings"]):
        subprocess.run([sys.executable, "-m", "baflin.short", "--sizing", str(out), "--benches", "sparam,noise",
                        "-j", "7", *extra], cwd=ROOT, check=True)


if __name__ == "__main__":
    main(sys.argv[1:])
