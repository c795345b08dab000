"""The SKY130 kit under PDK_ROOT, the specification's corners, and one-thread ngspice runs."""
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from baflin.design import ROOT

LIMITS = ROOT / "signoff" / "vglna.limits.toml"
GUARD_SECONDS = 900
ONE_THREAD = "set num_threads=1"


class KitError(ValueError):
    pass


def root():
    found = os.environ.get("PDK_ROOT")
    if not found:
        raise KitError("PDK_ROOT is not set")
    if not (Path(found) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").exists():
        raise KitError(f"no SKY130 models under {found}")
    return Path(found)


def models():
    return root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def corners(path=LIMITS):
    """Process, supply and temperature of each corner of the locked specification, by name."""
    try:
        limits = tomllib.loads(Path(path).read_text())
        return {entry["name"]: {key: entry[key] for key in ("process", "vdd", "temp")} for entry in limits["corner"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read the corners: {error}") from error


def run(deck, guard_seconds=GUARD_SECONDS):
    """Runs one deck in its own folder on one thread and keeps its log beside it; returns what it printed."""
    deck = Path(deck)
    # The kit's init selects ngspice's HSPICE compatibility mode, which its models expect. ngspice
    # ignores OMP_NUM_THREADS and starts two OpenMP threads for BSIM4 unless num_threads says otherwise.
    init = (root() / "sky130A" / "libs.tech" / "ngspice" / "spinit").read_text()
    (deck.parent / ".spiceinit").write_text(init.rstrip("\n") + "\n" + ONE_THREAD + "\n")
    # the timeout only guards against a hung process
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=guard_seconds)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KitError(f"{deck.name}: ngspice did not finish: {error}") from error
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise KitError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    return result.stdout


def figures(text, names):
    """name = value lines; every name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        matched = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if not matched or matched.group(1) not in names:
            continue
        name = matched.group(1)
        if name in found:
            raise KitError(f"{name} printed twice")
        try:
            value = float(matched.group(2))
        except ValueError:
            raise KitError(f"cannot parse the ngspice line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise KitError(f"ngspice gave {line.strip()!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"ngspice printed no {', '.join(missing)}")
    return found
