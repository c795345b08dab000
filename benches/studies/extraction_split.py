"""Study: which parasitics of the extracted lna_core cost the noise figure, the gain and the match.

Run from the project's root after `make netlist layout` and `signoff extract signoff/vglna.toml lna_core`:
python benches/studies/extraction_split.py variants|budget|resistance [--corners ...] [--jobs 4] [--variants full,...]
"""
import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, kit, noise, short  # noqa: E402
from baflin.extraction import (GROUPS, ExtractionError, group_of, parasitic_resistors, path_resistances,  # noqa: E402
                               read)

STUDY = ROOT / "build" / "study_extraction_split"
BACK_END = (short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice")
SCHEMATIC = short.NETLISTS / "lna_core.spice"
SHORT_OHMS = "1m"

# the study's own errors and the package's are one kind, so the command line reports either
SplitError = ExtractionError


def variant_name(kind, group=None):
    return kind if group is None else f"{kind}_{group}"


def rewrite(text, kind, group=None):
    """The extracted cell with parasitic R shorted (no_r) or parasitic C removed (no_c), on every net or on one
    group's; returns the text and how many elements changed."""
    if kind not in ("full", "no_r", "no_c"):
        raise SplitError(f"no variant kind {kind}")
    if group is not None and group not in GROUPS:
        raise SplitError(f"no net group {group}")
    if kind == "full" and group is not None:
        raise SplitError("the full extraction has no group")

    changed = 0
    out = []
    for what, line in read(text):
        if what in ("r", "c"):
            name, first, second, value = line.split()
            touches = group is None or group in (group_of(first), group_of(second))
            if kind == "no_r" and what == "r" and touches:
                line = f"{name} {first} {second} {SHORT_OHMS}"
                changed += 1
            elif kind == "no_c" and what == "c" and touches:
                changed += 1
                continue
        out.append(line)
    if kind != "full" and not changed:
        raise SplitError(f"{variant_name(kind, group)}: no parasitic element to change")
    return "\n".join(out) + "\n", changed


# Variants through the short benches

def variant_job(job):
    corner, name, core = job
    _, sizing = design.load()
    found = short.design_figures(corner, ("sparam", "noise"), [core, *BACK_END], sizing, STUDY / corner / name,
                                 f"lna_core {name} with buffers and attenuator at maximum gain")
    return corner, name, found


def variant_names():
    kinds = [("full", None), ("no_r", None), ("no_c", None)]
    kinds += [(kind, group) for group in GROUPS for kind in ("no_r", "no_c")]
    return {"schematic": None, **{variant_name(kind, group): (kind, group) for kind, group in kinds}}


def chosen(names):
    """The variants asked for, in the study's own order; all of them by default."""
    known = variant_names()
    if names is None:
        return known
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise SplitError(f"no variant {', '.join(unknown) or '(none given)'}; known: {', '.join(known)}")
    return {name: known[name] for name in known if name in names}


def variants(corners, jobs, names=None):
    text = short.EXTRACTED.read_text()
    cores = {}
    for name, kind_group in chosen(names).items():
        if kind_group is None:
            cores[name] = SCHEMATIC
            continue
        kind, group = kind_group
        folder = STUDY / "netlists" / name
        folder.mkdir(parents=True, exist_ok=True)
        rewritten, _ = rewrite(text, kind, group)
        (folder / "lna_core.spice").write_text(rewritten)
        cores[name] = folder / "lna_core.spice"

    work = [(corner, name, core) for corner in corners for name, core in cores.items()]
    results = {corner: {} for corner in corners}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, name, found in pool.map(variant_job, work):
            results[corner][name] = found
    (STUDY / "variants.json").write_text(json.dumps(results, indent=1) + "\n")

    lines = ["| Variant | " + " | ".join(f"NF {c} | S21 {c} | S11 {c}" for c in corners) + " |",
             "|---|" + "---|---|---|" * len(corners)]
    for name in cores:
        cells = []
        for corner in corners:
            found = results[corner][name]
            cells += [f"{found['nf_db']:.2f}", f"{found['s21_db']:.2f}", f"{found['s11_db']:.1f}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    print("\n".join(lines))


# Noise budget by group, from the package

def budget(corners, jobs=2):
    text = short.EXTRACTED.read_text()
    results = noise.ngspice_budgets(corners, jobs, build=STUDY / "budget")
    (STUDY / "budget.json").write_text(json.dumps(results, indent=1) + "\n")

    order = noise.largest(noise.shares(results[corners[0]]), len(noise.GROUPS))
    lines = ["| Noise source | " + " | ".join(f"Share {c} | NF without it {c}" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for name in order:
        cells = []
        for corner in corners:
            found = results[corner]
            share = found["groups"][name] / found["total_v2_hz"]
            factor = noise.noise_factor(found["total_v2_hz"] * (1 - share), found["gain_squared"])
            cells += [f"{100 * share:.1f} %", f"{10 * math.log10(factor):.2f} dB"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("| All sources | " + " | ".join(f"100 % | {results[c]['nf_db']:.2f} dB" for c in corners) + " |")

    ends = {name: (first, second, ohms) for name, first, second, ohms in parasitic_resistors(text)}
    largest = sorted(results[corners[0]]["resistors"].items(), key=lambda item: -item[1])[:12]
    lines += ["", f"| Parasitic resistor | From | To | Ohm | Share {corners[0]} |", "|---|---|---|---|---|"]
    for name, share in largest:
        first, second, ohms = ends[name]
        lines.append(f"| {name} | {first} | {second} | {ohms:.1f} | {100 * share:.2f} % |")
    print("\n".join(lines))


# Resistance from a port to device terminals

def resistance_table():
    results = path_resistances(short.EXTRACTED.read_text())
    lines = ["| Path | Terminals | Each, least | Each, median | Each, most | All tied |", "|---|---|---|---|---|---|"]
    for path, found in results.items():
        each = found["each"]
        lines.append(f"| {path} | {len(each)} | {min(each):.2f} | {float(np.median(each)):.2f} | "
                     f"{max(each):.2f} | {found['tied']:.2f} |")
    STUDY.mkdir(parents=True, exist_ok=True)
    (STUDY / "resistance.json").write_text(json.dumps(results, indent=1) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/studies/extraction_split.py")
    parser.add_argument("step", choices=("variants", "budget", "resistance"))
    parser.add_argument("--corners", default=None, help="by default tt_27,ss_125,ff_125 (budget: ss_125,tt_27)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--variants", default=None, help="variants step: names such as full,no_r_cn (default: all)")
    args = parser.parse_args(argv)
    try:
        if args.step == "variants":
            names = args.variants.split(",") if args.variants is not None else None
            variants((args.corners or "tt_27,ss_125,ff_125").split(","), args.jobs, names)
        elif args.step == "budget":
            budget((args.corners or "ss_125,tt_27").split(","), args.jobs)
        else:
            resistance_table()
    except (SplitError, noise.NoiseError, short.BenchError, kit.KitError, design.DesignError) as error:
        print(f"extraction_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
