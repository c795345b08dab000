"""IIP3 at the lowest gain: the short two-tone bench with VCTRL held at 0 V and the ACC driving the sinks."""
import argparse
import importlib.util
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from baflin import design, gain_ctrl, kit, short

BUILD = design.ROOT / "build" / "iip3_low"
HAND_DB = 2.0
APART_DB = 5.0

# Set from a power sweep on the schematic (--sweep) at ss_m40, ff_125 and tt_27. The product rises 2.8 to 2.9 dB
# a dB between -57 and -47 dBm. Below that it meets the transient's floor near -175 dBm at RFOUT, and above it the
# idle MB3 and MB2, which set the intercept here, leave their third-order region.
TONE_DBM = (-52.0, -47.0)

# MB4 carries the ACC's first branch at VCTRL = 0 V. Its gate and its output ahead of the ladder are written
# beside LNAOUT, so the split's last stage (OUT4 to RFOUT) holds only what the other paths add.
NODES = ("v(lnaout)", "v(x2.g4)", "v(out4)")
HAND_NAMES = ("iip3_dbm", "pair_dbm", "follower_gate_v", "gate_gain_db")

_spec = importlib.util.spec_from_file_location("iip3_limit", design.ROOT / "benches" / "studies" / "iip3_limit.py")
limit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(limit)

BenchError = short.BenchError


def design_dut(sizing):
    """The gain_ctrl bench's DUT, whose VCTRL source sits at 0 V."""
    text = gain_ctrl.design_dut(sizing)
    if "VVCTRL VCTRL 0 0\n" not in text:
        raise BenchError("the gain_ctrl DUT no longer holds VCTRL at 0 V")
    return text


def render(corner, sizing, cells, tones=TONE_DBM, corners_path=kit.LIMITS):
    """The iip3 short bench on the ACC-driven DUT, with the split's nodes written beside RFOUT."""
    if not math.isclose(tones[1] - tones[0], APART_DB):
        raise BenchError(f"the tone powers {tones} are not {APART_DB:g} dB apart")
    head = short.header(corner, cells, corners_path)
    text = short.render("iip3", f"iip3 short bench at VCTRL = 0 V with the ACC, {corner}", head,
                        short.design_source(sizing), design_dut(sizing), vdd=kit.corners(corners_path)[corner]["vdd"],
                        tones=tones)
    return limit.probe_nodes(text, NODES)


# Figures of a run folder

def follower_gate_volts(stages):
    """The follower's own intercept as a peak voltage at its gate."""
    gain_db = stages[0]["gain_db"] + stages[1]["gain_db"]
    return short.emf_volts(stages[2]["own_iip3_dbm"]) * 10 ** (gain_db / 20)


def read_folder(folder):
    """Figures of a finished corner folder, with the post script's agreement check and the stage split."""
    folder = Path(folder)
    try:
        found = kit.figures(short.post("iip3", folder / "iip3"), short.FIGURES["iip3"])
        split = limit.folder_split(folder / "iip3", nodes=NODES)
        found["s21_db"] = kit.figures((folder / "sparam" / "run.log").read_text(), ("s21_db",))["s21_db"]
        found["seconds"] = float((folder / "iip3" / "seconds.txt").read_text())
    except (OSError, ValueError, kit.KitError, limit.StudyError) as error:
        raise BenchError(f"{folder}: {error}") from error

    # the split at the power that gave the bench's figure
    level = "low" if found["iip3_low_dbm"] <= found["iip3_high_dbm"] else "high"
    stages = split[level]["stages"]
    found.update({
        "apart_db": abs(found["iip3_low_dbm"] - found["iip3_high_dbm"]),
        "level": level,
        "pair_dbm": stages[0]["own_iip3_dbm"],
        "gate_dbm": stages[1]["own_iip3_dbm"],
        "follower_dbm": stages[2]["own_iip3_dbm"],
        "other_paths_dbm": stages[3]["own_iip3_dbm"],
        "follower_gate_v": follower_gate_volts(stages),
        "gate_gain_db": stages[0]["gain_db"] + stages[1]["gain_db"],
        "split": split,
    })
    return found


def run_corner(corner, folder, schematic=False, sizing_path=design.SIZING, tones=TONE_DBM, corners_path=kit.LIMITS,
               cells=None):
    _, sizing = design.load(sizing_path)
    cells = cells or gain_ctrl.cells_for(schematic)
    folder = Path(folder)
    two_tone = folder / "iip3"
    two_tone.mkdir(parents=True, exist_ok=True)
    (two_tone / "run.sp").write_text(render(corner, sizing, cells, tones, corners_path))
    start = time.monotonic()
    kit.run(two_tone / "run.sp")
    (two_tone / "seconds.txt").write_text(f"{time.monotonic() - start:.0f}\n")

    text = short.render("sparam", f"sparam short bench at VCTRL = 0 V with the ACC, {corner}",
                        short.header(corner, cells, corners_path), short.design_source(sizing), design_dut(sizing),
                        vdd=kit.corners(corners_path)[corner]["vdd"])
    short.run("sparam", folder / "sparam", text)
    found = read_folder(folder)
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


# The hand split

def hand_dbm(pair_dbm, follower_gate_v, gate_gain_db):
    """Pair and follower cascaded as intercepts in phase, the follower's carried back through the gain to its gate."""
    follower_dbm = limit.tone_dbm(follower_gate_v / 10 ** (gate_gain_db / 20))
    return -10 * math.log10(10 ** (-pair_dbm / 10) + 10 ** (-follower_dbm / 10))


def hold_to_hand(results, corners, limit_db=HAND_DB):
    """The corner with the lowest IIP3 against the cascade of its own pair and follower."""
    if not corners:
        raise BenchError("no corners to compare")
    for corner in corners:
        if corner not in results:
            raise BenchError(f"no figures for {corner}")
        for name in HAND_NAMES:
            value = results[corner].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{corner}: {name} is {value!r}")
        if results[corner]["follower_gate_v"] <= 0:
            raise BenchError(f"{corner}: the follower's intercept at its gate is not positive")
    lowest = min(corners, key=lambda corner: results[corner]["iip3_dbm"])
    found = results[lowest]
    hand = hand_dbm(found["pair_dbm"], found["follower_gate_v"], found["gate_gain_db"])
    difference = found["iip3_dbm"] - hand
    return {"corner": lowest, "measured_dbm": found["iip3_dbm"], "hand_dbm": hand, "difference_db": difference,
            "within": abs(difference) <= limit_db}


# Choosing the tone powers

def sweep_point(corner, power, folder, schematic=False, sizing_path=design.SIZING):
    """One tone power alone: the bench's figure there, the output tone and product, and the split."""
    _, sizing = design.load(sizing_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = render(corner, sizing, gain_ctrl.cells_for(schematic), (power, power + APART_DB))
    (folder / "run.sp").write_text(limit.low_only(text))
    kit.run(folder / "run.sp")
    try:
        found = limit.low_figures(folder)
        stages = limit.folder_split(folder, ("low",), NODES)["low"]["stages"]
    except limit.StudyError as error:
        raise BenchError(f"{folder}: {error}") from error
    # the product sits 2 (IIP3 - P) below the tone at the output
    found["product_out_dbm"] = found["tone_out_low_dbm"] - 2 * (found["iip3_low_dbm"] - power)
    found.update(pair_dbm=stages[0]["own_iip3_dbm"], gate_dbm=stages[1]["own_iip3_dbm"],
                 follower_dbm=stages[2]["own_iip3_dbm"], other_paths_dbm=stages[3]["own_iip3_dbm"],
                 follower_gate_v=follower_gate_volts(stages))
    return found


def sweep_table(powers, points):
    lines = ["| Tone (dBm) | Output tone (dBm) | Product (dBm) | Product slope (dB/dB) | IIP3 (dBm) | Pair (dBm) "
             "| Gate (dBm) | MB4 (dBm) | MB4 at its gate (V) | Other paths (dBm) |", "|---|" + "---|" * 9]
    for index, (power, found) in enumerate(zip(powers, points)):
        slope = ""
        if index:
            before = points[index - 1]
            slope = f"{(found['product_out_dbm'] - before['product_out_dbm']) / (power - powers[index - 1]):.2f}"
        lines.append(f"| {power:g} | {found['tone_out_low_dbm']:.2f} | {found['product_out_dbm']:.2f} | {slope} | "
                     f"{found['iip3_low_dbm']:.2f} | {found['pair_dbm']:.1f} | {found['gate_dbm']:.1f} | "
                     f"{found['follower_dbm']:.1f} | {found['follower_gate_v']:.2f} | {found['other_paths_dbm']:.1f} |")
    return "\n".join(lines)


# Report

def table(results, corners, tones=TONE_DBM):
    lines = [f"| Corner | IIP3 (dBm) | At {tones[0]:g} dBm | At {tones[1]:g} dBm | Apart (dB) | Output tone (dBm) "
             "| S21 at 0 V (dB) | Pair (dBm) | Gate (dBm) | MB4 (dBm) | MB4 at its gate (V) | Other paths (dBm) "
             "| Pair and MB4 by hand (dBm) | Run (min) |", "|---|" + "---|" * 13]
    for corner in corners:
        found = results[corner]
        hand = hand_dbm(found["pair_dbm"], found["follower_gate_v"], found["gate_gain_db"])
        lines.append(f"| {corner} | {found['iip3_dbm']:.2f} | {found['iip3_low_dbm']:.2f} | "
                     f"{found['iip3_high_dbm']:.2f} | {found['apart_db']:.2f} | "
                     f"{found['tone_out_low_dbm']:.1f} / {found['tone_out_high_dbm']:.1f} | {found['s21_db']:.2f} | "
                     f"{found['pair_dbm']:.1f} | {found['gate_dbm']:.1f} | {found['follower_dbm']:.1f} | "
                     f"{found['follower_gate_v']:.2f} | {found['other_paths_dbm']:.1f} | {hand:.1f} | "
                     f"{found['seconds'] / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.iip3_low")
    parser.add_argument("--corners", help="corner names, by default all of the specification")
    parser.add_argument("--schematic", action="store_true", help="lna_core's schematic in place of its extraction")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--sizing", default=str(design.SIZING))
    parser.add_argument("--read", action="store_true", help="read the folders of an earlier call, running nothing")
    parser.add_argument("--sweep", metavar="DBM,...", help="single tone powers at the first corner, for choosing them")
    args = parser.parse_args(argv)
    view = "schematic" if args.schematic else "extracted"
    corners = args.corners.split(",") if args.corners else list(kit.corners())

    if args.sweep:
        try:
            powers = [float(word) for word in args.sweep.split(",")]
        except ValueError:
            print(f"iip3_low: cannot read the powers {args.sweep!r}", file=sys.stderr)
            return 1
        out = BUILD / view / "sweep" / corners[0]

        def point(power):
            try:
                return sweep_point(corners[0], power, out / f"{power:g}dbm", args.schematic, args.sizing)
            except (BenchError, kit.KitError, design.DesignError) as error:
                return error

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            points = list(pool.map(point, powers))
        kept = [(power, found) for power, found in zip(powers, points) if not isinstance(found, Exception)]
        (out / "figures.json").write_text(json.dumps({f"{power:g}": found for power, found in kept}, indent=1) + "\n")
        if kept:
            print(sweep_table(*zip(*kept)))
        for power, found in zip(powers, points):
            if isinstance(found, Exception):
                print(f"iip3_low: {power:g} dBm: {found}", file=sys.stderr)
        return 0 if len(kept) == len(powers) else 1

    def one(corner):
        try:
            if args.read:
                return read_folder(BUILD / view / corner)
            return run_corner(corner, BUILD / view / corner, args.schematic, args.sizing)
        except (BenchError, kit.KitError, design.DesignError) as error:
            return error

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = dict(zip(corners, pool.map(one, corners)))
    failed = {corner: found for corner, found in done.items() if isinstance(found, Exception)}
    results = {corner: found for corner, found in done.items() if corner not in failed}
    (BUILD / view).mkdir(parents=True, exist_ok=True)
    (BUILD / view / "figures.json").write_text(json.dumps(results, indent=1) + "\n")
    if results:
        print(table(results, [corner for corner in corners if corner in results]))
    for corner, error in failed.items():
        print(f"iip3_low: {corner}: {error}", file=sys.stderr)
    if failed:
        return 1

    try:
        held = hold_to_hand(results, corners)
    except BenchError as error:
        print(f"iip3_low: {error}", file=sys.stderr)
        return 1
    print(f"\nLowest corner {held['corner']}: {held['measured_dbm']:.2f} dBm, hand split {held['hand_dbm']:.2f} dBm, "
          f"{held['difference_db']:+.2f} dB apart (at most {HAND_DB:g} dB)")
    return 0 if held["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
