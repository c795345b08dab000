"""Study: the two-tone intercept at maximum gain split into the pair, MB1's gate coupling and the follower.

Run from the project's root after `make budget`:
python benches/studies/iip3_limit.py [--variants present,iref=16,cg1=1.5] [--benches iip3,sparam,noise]
    [-j 3] [--out FILE] CORNER ...
python benches/studies/iip3_limit.py --report FILE ...

A variant is present or name=value pairs joined by '+': iref (uA into lna_core's IREF), cg1 (pF of MB1's gate
capacitor), sink (uA into IB1) and level (uA into IBIAS).
"""
import argparse
import cmath
import copy
import importlib.util
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, kit, short  # noqa: E402
from baflin.netlist import spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("iip3_fft", ROOT / "benches" / "iip3_fft.py")
iip3_fft = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(iip3_fft)

STUDY = ROOT / "build" / "study_iip3_limit"
CELLS = [short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice"]

# nodes along the path, source side first; RFOUT comes from the bench's own wave file
NODES = ("v(lnaout)", "v(x2.g1)")
STAGES = ("pair", "gate", "follower")
NODE_WAVES = {"low": "iip3_low_nodes.txt", "high": "iip3_high_nodes.txt"}
MIM_UNITS = 2
NEGLIGIBLE = 1e-9
CASCADE_DB = 1.0
KNOBS = ("iref", "cg1", "sink", "level")


class StudyError(ValueError):
    pass


# Reading the waves

def read_columns(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        times, columns = iip3_fft.read_columns(path, names)
    except iip3_fft.PostError as error:
        raise StudyError(str(error)) from error
    if not times:
        raise StudyError(f"{path}: no points")
    return np.array(times), {name: np.array(values) for name, values in columns.items()}


def phasors(times, values, f1, f2, step):
    """Complex amplitudes at f1 - df, f1, f2 and f2 + df over the window that iip3_fft.tones takes."""
    try:
        return iip3_fft.phasors(list(times), list(values), f1, f2, step)
    except iip3_fft.PostError as error:
        raise StudyError(str(error)) from error


# Splitting the intercept

def tone_dbm(emf):
    return 10 * math.log10(emf ** 2 / (8 * iip3_fft.SOURCE_OHMS) * 1e3)


def intercept_dbm(emf, fundamental, product):
    """Source-referred intercept of a product against the fundamental at the same node."""
    if product <= NEGLIGIBLE * fundamental:
        return math.inf
    return tone_dbm(emf) + 10 * math.log10(fundamental / product)


def split(emf, chain, f1, f2):
    """Each stage's own third-order intercept from the phasors at the nodes of a chain.

    chain holds the phasors at each node in signal order, the first node being the first stage's output.
    A stage's own product is its output product less its input product carried by the stage's gain,
    which is taken from the two tones and extrapolated in a straight line to the product frequencies.
    """
    if len(chain) < 1:
        raise StudyError("no nodes")
    spacing = f2 - f1
    low, high = f1 - spacing, f2 + spacing
    last = chain[-1]
    side = low if abs(last[low]) >= abs(last[high]) else high
    if not abs(last[side]) > NEGLIGIBLE * abs(last[f1]):
        raise StudyError("no third-order product above the numerical floor")

    stages = []
    for index, node in enumerate(chain):
        fundamental = (abs(node[f1]) + abs(node[f2])) / 2
        if index == 0:
            carried = 0j
            gain = fundamental / emf
        else:
            before = chain[index - 1]
            gain_f1, gain_f2 = node[f1] / before[f1], node[f2] / before[f2]
            slope = gain_f2 - gain_f1
            gain_side = gain_f1 - slope if side == low else gain_f2 + slope
            carried = gain_side * before[side]
            gain = fundamental / ((abs(before[f1]) + abs(before[f2])) / 2)
        own = node[side] - carried
        found = {"gain_db": 20 * math.log10(gain),
                 "own_iip3_dbm": intercept_dbm(emf, fundamental, abs(own)),
                 "node_iip3_dbm": intercept_dbm(emf, fundamental, abs(node[side]))}
        if index and abs(carried) > 0 and abs(own) > 0:
            found["angle_deg"] = math.degrees(abs(cmath.phase(own / carried)))
        stages.append(found)

    total = stages[-1]["node_iip3_dbm"]
    reciprocal = sum(10 ** (-stage["own_iip3_dbm"] / 10) for stage in stages if math.isfinite(stage["own_iip3_dbm"]))
    cascade = -10 * math.log10(reciprocal)
    return {"side_hz": side, "stages": stages, "total_dbm": total, "cascade_dbm": cascade,
            "cascade_error_db": cascade - total}


def read_log(folder, levels):
    names = ("iip3_f1_hz", "iip3_f2_hz", "iip3_step_s", *(f"iip3_emf_{level}_v" for level in levels))
    try:
        return kit.figures((Path(folder) / "run.log").read_text(), names)
    except (OSError, kit.KitError) as error:
        raise StudyError(f"{folder}: {error}") from error


def folder_split(folder, levels=tuple(iip3_fft.WAVES), nodes=NODES):
    """The split at the tone powers of a run folder of the study's iip3 deck."""
    folder = Path(folder)
    log = read_log(folder, levels)
    f1, f2, step = log["iip3_f1_hz"], log["iip3_f2_hz"], log["iip3_step_s"]
    found = {}
    for level in levels:
        try:
            times, output = iip3_fft.read_wave(folder / iip3_fft.WAVES[level])
        except iip3_fft.PostError as error:
            raise StudyError(str(error)) from error
        node_times, waves = read_columns(folder / NODE_WAVES[level], nodes)
        if len(node_times) != len(times) or np.any(np.abs(np.asarray(times) - node_times) > 1e-3 * step):
            raise StudyError(f"{folder}: the node waves and RFOUT are not on the same points")
        chain = [phasors(node_times, waves[name], f1, f2, step) for name in nodes]
        chain.append(phasors(times, output, f1, f2, step))
        found[level] = split(log[f"iip3_emf_{level}_v"], chain, f1, f2)
    return found


# Decks and variants

def parse_variant(text):
    if text == "present":
        return {}
    knobs = {}
    for part in text.split("+"):
        matched = re.fullmatch(r"(\w+)=([0-9.]+)", part)
        if not matched or matched.group(1) not in KNOBS or matched.group(1) in knobs:
            raise StudyError(f"cannot read variant {text!r}")
        knobs[matched.group(1)] = float(matched.group(2))
    return knobs


def variant_design(knobs):
    """Cells and sizing of a variant, without touching the committed files."""
    cells, sizing = design.load()
    cells, sizing = copy.deepcopy(cells), copy.deepcopy(sizing)
    bench = sizing["bench"]
    for knob, key in (("iref", "iref_ua"), ("sink", "sink_reference_ua"), ("level", "level_ua")):
        if knob in knobs:
            bench[key] = knobs[knob]
    if "cg1" in knobs:
        # the same two square units as the committed CG1, each at half the capacitance
        side = round(math.sqrt(knobs["cg1"] * 1e-12 / MIM_UNITS / 2e-15) - 0.15, 2)
        cells["buffers"]["devices"]["CG1"].update(w=side, l=side, count=MIM_UNITS)
        design.check_device("buffers", "CG1", cells["buffers"]["devices"]["CG1"])
    return cells, sizing


def probe_nodes(text, nodes=NODES):
    """The iip3 deck with the path's nodes written beside RFOUT at both tone powers."""
    nodes = " ".join(nodes)
    for level in NODE_WAVES:
        anchor = f"linearize v(rfout)\nwrdata iip3_{level}.txt v(rfout)"
        if text.count(anchor) != 1:
            raise StudyError("the iip3 template no longer has the lines this study extends")
        text = text.replace(anchor, f"linearize v(rfout) {nodes}\nwrdata iip3_{level}.txt v(rfout)\n"
                                    f"wrdata {NODE_WAVES[level]} {nodes}")
    return text


def low_only(text):
    """The deck without its second two-tone run, which halves the time."""
    start, end = text.find("alterparam tone"), text.find(".endc")
    if start < 0 or end < start:
        raise StudyError("the iip3 template no longer has the second run this study drops")
    return text[:start] + text[end:]


def low_figures(folder):
    """The bench's figures at the lower tone power alone."""
    log = read_log(folder, ("low",))
    try:
        times, values = iip3_fft.read_wave(folder / iip3_fft.WAVES["low"])
        amplitudes = iip3_fft.tones(times, values, log["iip3_f1_hz"], log["iip3_f2_hz"], log["iip3_step_s"])
        iip3, tone_out = iip3_fft.intercept(log["iip3_emf_low_v"], amplitudes, log["iip3_f1_hz"], log["iip3_f2_hz"])
    except iip3_fft.PostError as error:
        raise StudyError(str(error)) from error
    return {"iip3_low_dbm": iip3, "tone_out_low_dbm": tone_out}


def evaluate(job, reread=False):
    corner, variant, bench = job
    knobs = parse_variant(variant)
    cells, sizing = variant_design(knobs)
    folder = STUDY / corner / variant.replace("=", "").replace("+", "_")
    folder.mkdir(parents=True, exist_ok=True)
    paths = list(CELLS)
    if "cg1" in knobs:
        paths[0] = folder / "buffers.spice"
        paths[0].write_text(spice.cell_text("buffers", cells["buffers"]))
    head = short.header(corner, [short.EXTRACTED, *paths])
    vdd = kit.corners()[corner]["vdd"]
    template = "iip3" if bench == "iip3low" else bench
    text = short.render(template, f"{template} short bench, iip3 limit study, {variant}, {corner}", head,
                        short.design_source(sizing), short.design_dut(sizing), vdd=vdd,
                        probes=short.design_probes() if template == "dc" else ())
    if bench not in ("iip3", "iip3low"):
        return job, short.run(bench, folder / bench, text)

    run_folder = folder / bench
    run_folder.mkdir(parents=True, exist_ok=True)
    text = probe_nodes(text)
    if not reread:
        (run_folder / "run.sp").write_text(low_only(text) if bench == "iip3low" else text)
        kit.run(run_folder / "run.sp")
    if bench == "iip3low":
        found = low_figures(run_folder)
        found["split"] = folder_split(run_folder, ("low",))
        return job, found
    try:
        found = iip3_fft.figures(run_folder)
    except iip3_fft.PostError as error:
        raise StudyError(str(error)) from error
    found["split"] = folder_split(run_folder)
    return job, found


# Report

def stage_cells(result):
    chosen = min(result["split"].values(), key=lambda level: level["total_dbm"])
    stages = chosen["stages"]
    cells = [f"{stage['own_iip3_dbm']:.1f}" for stage in stages]
    cells.append(f"{stages[1]['node_iip3_dbm']:.1f}")
    cells += [f"{chosen['total_dbm']:.1f}", f"{chosen['cascade_dbm']:.1f}", f"{chosen['cascade_error_db']:+.2f}"]
    cells += [f"{stage.get('angle_deg', 0):.0f}" for stage in stages[1:]]
    # the follower's own intercept as a peak voltage at its gate
    gate_volts = short.emf_volts(stages[2]["own_iip3_dbm"]) * 10 ** ((stages[0]["gain_db"] + stages[1]["gain_db"]) / 20)
    cells.append(f"{gate_volts:.2f}")
    return cells


def report(results):
    lines = ["| Corner | Variant | Pair (dBm) | Gate (dBm) | Follower (dBm) | At the gate (dBm) | Total (dBm) "
             "| Cascade (dBm) | Error (dB) | Angle gate (deg) | Angle follower (deg) | Follower at its gate (V) "
             "| Apart (dB) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, found in results.items():
        corner, variant = key.split(" ", 1)
        two_tone = found.get("iip3") or found.get("iip3low")
        if two_tone is None:
            continue
        apart = f"{abs(two_tone['iip3_low_dbm'] - two_tone['iip3_high_dbm']):.2f}" if "iip3_high_dbm" in two_tone else ""
        lines.append(f"| {corner} | {variant} | " + " | ".join(stage_cells(two_tone)) + f" | {apart} |")
    lines += ["", "| Corner | Variant | IIP3 (dBm) | Gain to LNAOUT (dB) | Gain to the gate (dB) | S21 (dB) "
                  "| NF (dB) | S11 worst (dB) |", "|---|---|---|---|---|---|---|---|"]
    for key, found in results.items():
        corner, variant = key.split(" ", 1)
        cells = []
        two_tone = found.get("iip3") or found.get("iip3low")
        if two_tone:
            stages = two_tone["split"]["low"]["stages"]
            cells += [f"{two_tone.get('iip3_dbm', two_tone['iip3_low_dbm']):.2f}", f"{stages[0]['gain_db']:.2f}",
                      f"{stages[0]['gain_db'] + stages[1]['gain_db']:.2f}"]
        else:
            cells += ["", "", ""]
        cells.append(f"{found['sparam']['s21_db']:.2f}" if "sparam" in found else "")
        cells.append(f"{found['noise']['nf_db']:.2f}" if "noise" in found else "")
        cells.append(f"{found['sparam']['s11_db']:.1f}" if "sparam" in found else "")
        lines.append(f"| {corner} | {variant} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iip3_limit")
    parser.add_argument("corners", nargs="*", default=["ss_m40", "ff_125", "tt_125"])
    parser.add_argument("--variants", default="present")
    parser.add_argument("--benches", default="iip3")
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--out", help="JSON file of the results, merged with what it already holds")
    parser.add_argument("--report", nargs="+", metavar="FILE", help="print the tables of earlier results")
    parser.add_argument("--reread", action="store_true", help="post-process the two-tone folders already run")
    args = parser.parse_args(argv)

    if args.report:
        results = {}
        for path in args.report:
            results.update(json.loads(Path(path).read_text()))
        print(report(results))
        return 0

    variants = args.variants.split(",")
    for variant in variants:
        parse_variant(variant)
    # the two-tone runs are the long ones, so they go first
    jobs = [(corner, variant, bench) for bench in args.benches.split(",") for corner in args.corners
            for variant in variants]
    out = Path(args.out) if args.out else STUDY / "results.json"
    results = json.loads(out.read_text()) if out.exists() else {}
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        for (corner, variant, bench), found in pool.map(lambda job: evaluate(job, args.reread), jobs):
            results.setdefault(f"{corner} {variant}", {})[bench] = found
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(results, indent=1) + "\n")
            print(f"{corner} {variant} {bench} done", flush=True)
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
