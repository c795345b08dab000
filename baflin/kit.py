"""The SKY130 kit under PDK_ROOT, the specification's corners, and one-thread ngspice runs."""
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from baflin.design import ROOT

LIMITS = ROOT / "signoff" / "vglna.limits.toml"
# A two-tone run on the extracted cell takes 10 to 20 minutes on a loaded machine
GUARD_SECONDS = 3600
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
    """Process, supply and temperature of each corner of the locked specification, by name.

    A corner of the crossings also has res and cap, each low or high.
    """
    try:
        limits = tomllib.loads(Path(path).read_text())
        found = {}
        for entry in limits["corner"]:
            found[entry["name"]] = {key: entry[key] for key in ("process", "vdd", "temp")}
            found[entry["name"]].update({key: entry[key] for key in ("res", "cap") if key in entry})
        return found
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read the corners: {error}") from error


def model_lines(corner):
    """Deck lines that load the kit's models for a corner, with its resistors and capacitors where it sets them."""
    process = corner["process"]
    if "res" not in corner and "cap" not in corner:
        return [f".lib {models()} {process}"]
    res, cap = corner.get("res"), corner.get("cap")
    if res not in ("low", "high") or cap not in ("low", "high"):
        raise KitError(f"res and cap must both be low or high, not {res!r} and {cap!r}")

    # the process's own section of the combined library, with the resistor and capacitor files swapped
    text = models().read_text().splitlines()
    try:
        start = text.index(f".lib {process}")
        end = text.index(f".endl {process}")
    except ValueError:
        raise KitError(f"no section {process} in {models()}") from None
    swaps = {"parameters_res_nom": f"parameters_res_{res}", "parameters_cap_nom": f"parameters_cap_{cap}",
             "res_typical__cap_typical": f"res_{res}__cap_{cap}"}
    lines = []
    used = set()
    for line in text[start + 1:end]:
        if line.startswith(".include "):
            name = line.split(maxsplit=1)[1]
            for old, new in swaps.items():
                if old in name:
                    used.add(old)
                    name = name.replace(old, new)
            path = models().parent / name
            if not path.exists():
                raise KitError(f"the kit has no {path}")
            lines.append(f".include {path}")
        elif line.startswith(".param "):
            lines.append(line)
        elif line.strip() and not line.startswith("*"):
            raise KitError(f"cannot read the line {line!r} of section {process}")
    if used != set(swaps):
        raise KitError(f"section {process} has no {', '.join(sorted(set(swaps) - used))} to swap")
    return lines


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
