"""Gain steps of the curve against the ladders: each branch's peak beside its own path by hand."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from baflin import design, ekv, equations, gain_ctrl, gmid, hand, handover, kit, sizing

# each plateau within this of its own path by hand, and the gain just after MX1 closes within ISO_TOLERANCE_DB
PLATEAU_TOLERANCE_DB = 2.0
ISO_TOLERANCE_DB = 1.0
LADDER_TRADE_OHMS = (150.0, 300.0, 540.0, 900.0)
# the next branch's centre is searched this far from a peak, in its slope units
TAIL_REACH = 12.0
TAIL_STEP = 0.25


class PlateauError(ValueError):
    pass


def sink_ratios(buffers):
    """Each follower's sink over its reference diode, from the mirror's widths at one length."""
    ratios = []
    for number in range(1, 5):
        sink, reference = buffers[f"MS{number}"], buffers[f"MR{number}"]
        if sink["l"] != reference["l"]:
            raise PlateauError(f"MS{number} and MR{number} differ in length, so their ratio is not their widths'")
        ratios.append(sink["w"] * sink["nf"] / (reference["w"] * reference["nf"]))
    return ratios


def hand_case(sizing_path=design.SIZING):
    _, sized = design.load(sizing_path)
    case = handover.sized_case(sizing_path)
    return dict(case, ratios=sink_ratios(sized["sizes"]["buffers"]), full_ua=sized["bench"]["sink_reference_ua"])


def response(case, corner, branches_ua, switched_in):
    """The hand back end with each follower's sink at its branch current times its mirror, MB1 cut or not."""
    if len(branches_ua) != 4 or not all(np.isfinite(value) and value >= -0.01 for value in branches_ua):
        raise PlateauError(f"four branch currents are needed, not {branches_ua}")
    sinks = [max(value * 1e-6 * ratio, hand.IDLE) for value, ratio in zip(branches_ua, case["ratios"])]
    records = hand.paths(hand.with_sinks(case["followers"], sinks), case["bench"], corner,
                         device_of=handover.swept_device)
    if not switched_in:
        # MX1 open and MY1 closed: MB1 reaches RFOUT neither as signal nor as load
        records[0] = dict(records[0], gain_follower=0 * records[0]["gain_follower"],
                          z_follower=0 * records[0]["z_follower"] + handover.CUT_OHMS)
    return equations.back_end(np.array([hand.FREQ]), records, case["bench"]["r_load"])


def gain_db(case, corner, branches_ua, switched_in):
    return float(equations.db(response(case, corner, branches_ua, switched_in)["gain"][0]))


def own_path(branches_ua, number):
    """The branch currents with every branch but one at zero."""
    return [value if index == number - 1 else 0.0 for index, value in enumerate(branches_ua)]


def plateau_rows(found, case, corner):
    """Each branch's peak: its share of a full branch, S21 below maximum gain, and the hand values."""
    steps = found["gain_steps"]
    if [step["branch"] for step in steps] != [1, 2, 3, 4]:
        raise PlateauError("the figures hold no peak for each of the four branches")
    top = steps[0]
    hand_top = gain_db(case, corner, own_path(top["branches_ua"], 1), True)
    rows = []
    for step in steps:
        own = gain_db(case, corner, own_path(step["branches_ua"], step["branch"]), step["switched_in"]) - hand_top
        whole = response(case, corner, step["branches_ua"], step["switched_in"])
        every = float(equations.db(whole["gain"][0])) - hand_top
        measured = step["s21_db"] - top["s21_db"]
        rows.append({"branch": step["branch"], "vctrl": step["vctrl"], "share": step["ib_ua"] / case["full_ua"],
                     "switched_in": step["switched_in"], "measured_db": measured, "own_path_db": own,
                     "every_path_db": every, "apart_db": measured - own,
                     "within": abs(measured - own) <= PLATEAU_TOLERANCE_DB, "s22_db": step["s22_db"],
                     "s22_hand_db": float(equations.db(whole["s22"][0]))})
    return rows


def tail_room(found, case, corner, reach=TAIL_REACH):
    """For MB2's and MB3's peaks: how far the next branch's logistic stands off now, and how far it must.

    Distances are in the next branch's slope units, from its centre back to the peak, read as
    ln((1 - f) / f) of its share f of a full branch. The least distance that keeps the peak within
    PLATEAU_TOLERANCE_DB of its own path comes from the hand back end with every other branch as measured.
    """
    rows = []
    for step in found["gain_steps"][1:3]:
        number = step["branch"]
        currents = list(step["branches_ua"])
        share = min(max(currents[number - 2] / case["full_ua"], 1e-12), 1 - 1e-12)
        alone = gain_db(case, corner, own_path(currents, number), step["switched_in"])
        needed = None
        for distance in np.arange(0.0, reach + 1e-9, TAIL_STEP):
            trial = list(currents)
            trial[number - 2] = case["full_ua"] / (1 + np.exp(distance))
            if abs(gain_db(case, corner, trial, step["switched_in"]) - alone) <= PLATEAU_TOLERANCE_DB:
                needed = float(distance)
                break
        rows.append({"branch": number, "present": float(np.log((1 - share) / share)), "needed": needed})
    return rows


def iso_edge(found, case, corner):
    """S21 below maximum gain on either side of MX1's closing, measured and as the hand phasor sum."""
    top = found["gain_steps"][0]
    hand_top = gain_db(case, corner, own_path(top["branches_ua"], 1), True)
    before, after = found["iso_branches_ua"]
    return {"measured_db": tuple(value - top["s21_db"] for value in found["iso_s21_db"]),
            "hand_db": (gain_db(case, corner, before, False) - hand_top, gain_db(case, corner, after, True) - hand_top)}


def ladder_trade(case, corner, resistances=LADDER_TRADE_OHMS):
    """S21 at maximum gain against the committed R, and S22 with each path alone on, for other ladders' R."""
    followers = case["followers"]
    current = max(follower["sink"] for follower in followers)
    rows = []
    for ohms in resistances:
        bench = dict(case["bench"], r_ladder=ohms)
        states = []
        for on in range(4):
            sinks = hand.state_sinks(on, current)
            records = hand.paths(hand.with_sinks(followers, sinks), bench, corner, device_of=handover.swept_device)
            if on:
                records[0] = dict(records[0], gain_follower=0 * records[0]["gain_follower"],
                                  z_follower=0 * records[0]["z_follower"] + handover.CUT_OHMS)
            states.append(equations.back_end(np.array([hand.FREQ]), records, bench["r_load"]))
        rows.append({"r": ohms, "s21_top_db": float(equations.db(states[0]["gain"][0])),
                     "steps_db": [float(equations.db(state["gain"][0] / states[0]["gain"][0])) for state in states[1:]],
                     "s22_db": [float(equations.db(state["s22"][0])) for state in states]})
    committed = next((row for row in rows if abs(row["r"] - case["bench"]["r_ladder"]) < 1.0), None)
    for row in rows:
        row["s21_top_change_db"] = None if committed is None else row["s21_top_db"] - committed["s21_top_db"]
    return rows


# Tables

def plateau_table(results, case):
    lines = ["| Corner | Branch | VCTRL (V) | Share of a full branch | MB1's path | S21 below maximum, measured (dB) | "
             "Own path by hand (dB) | Every path by hand (dB) | Apart (dB) | S22, measured and by hand (dB) |",
             "|---|" + "---|" * 9]
    for corner, found in results.items():
        for row in plateau_rows(found, case, corner):
            lines.append(f"| {corner} | MB{row['branch']} | {row['vctrl']:.2f} | {100 * row['share']:.0f} % | "
                         f"{'in' if row['switched_in'] else 'out'} | {row['measured_db']:.1f} | "
                         f"{row['own_path_db']:.1f} | {row['every_path_db']:.1f} | {row['apart_db']:+.1f} | "
                         f"{row['s22_db']:.1f}, {row['s22_hand_db']:.1f} |")
    return "\n".join(lines)


def room_table(results, case):
    lines = ["| Corner | MB2's peak to MB1's centre, now and needed (units) | MB3's peak to MB2's centre, now and "
             "needed (units) |", "|---|---|---|"]
    for corner, found in results.items():
        cells = [f"{row['present']:.1f}, " + ("more than the reach" if row["needed"] is None else f"{row['needed']:.2f}")
                 for row in tail_room(found, case, corner)]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def iso_table(results, case):
    lines = ["| Corner | MY1 lets go (V) | MX1 closes (V) | IB2's peak (V) | S21 below maximum before and after, "
             "measured (dB) | By hand (dB) |", "|---|" + "---|" * 5]
    for corner, found in results.items():
        edge = iso_edge(found, case, corner)
        lines.append(f"| {corner} | {found['isob_off_v']:.2f} | {found['iso_on_v']:.2f} | "
                     f"{found['gain_steps'][1]['vctrl']:.2f} | {edge['measured_db'][0]:.1f} to "
                     f"{edge['measured_db'][1]:.1f} | {edge['hand_db'][0]:.1f} to {edge['hand_db'][1]:.1f} |")
    return "\n".join(lines)


def trade_table(case, corner):
    lines = [f"| R (ohm) | S21 at maximum gain against {case['bench']['r_ladder']:.0f} ohm (dB) | "
             "MB2, MB3, MB4 alone below maximum (dB) | S22 at maximum gain (dB) | S22 with MB2, MB3, MB4 alone (dB) |",
             "|---|---|---|---|---|"]
    for row in ladder_trade(case, corner):
        change = "" if row["s21_top_change_db"] is None else f"{row['s21_top_change_db']:+.2f}"
        lines.append(f"| {row['r']:.0f} | {change} | {', '.join(f'{value:.1f}' for value in row['steps_db'])} | "
                     f"{row['s22_db'][0]:.1f} | {', '.join(f'{value:.1f}' for value in row['s22_db'][1:])} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.plateaus")
    parser.add_argument("folder", nargs="?", default=str(gain_ctrl.BUILD / "extracted"),
                        help="a gain_ctrl run's folder, with one folder per corner")
    parser.add_argument("--sizing", default=str(design.SIZING))
    args = parser.parse_args(argv)
    try:
        case = hand_case(args.sizing)
        judged = gain_ctrl.judged(design.load(args.sizing)[0]["acc"])
        folder = Path(args.folder)
        corners = [corner for corner in kit.corners() if (folder / corner).is_dir()]
        if not corners:
            raise PlateauError(f"no corner's run in {folder}")
        results = {corner: gain_ctrl.read_folder(folder / corner, judged_names=judged) for corner in corners}
        print(plateau_table(results, case))
        print()
        print(room_table(results, case))
        print()
        print(iso_table(results, case))
        print()
        print(trade_table(case, "tt_27"))
    except (PlateauError, gain_ctrl.BenchError, design.DesignError, sizing.SizingError, handover.HandoverError,
            ekv.ModelError, gmid.GmidError, kit.KitError) as error:
        print(f"plateaus: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
