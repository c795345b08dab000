"""The analog control circuit alone: its taps, its branch currents against VCTRL and its own current, by corner."""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from baflin import design, kit, short

BUILD = design.ROOT / "build" / "acc"
TAPS = ("T1", "T2", "T3", "T4", "T5", "T6")
# the tap string from the top: RT6 sits between T6 and T5, RT1 between T1 and VSS
STRING = ("RT1", "RT2", "RT3", "RT4", "RT5", "RT6")
# logistic fits use the part of each edge between these fractions of its largest current
FIT_SPAN = (0.15, 0.85)


class AccError(ValueError):
    pass


def tap_ratios(acc):
    """Each tap over the top tap, from the string's resistances; the string carries one current."""
    ohms = [design.resistor_ohms(acc["devices"][name]) for name in STRING]
    totals = [sum(ohms[:index + 1]) for index in range(len(ohms))]
    return [total / totals[-1] for total in totals]


def deck(corner, acc_netlist, reference_ua, step=0.01):
    head = short.header(corner, [acc_netlist])
    probes = " ".join(f"v(x4.{tap.lower()})" for tap in TAPS)
    return "\n".join([
        f"* the ACC alone at {corner}, its outputs into diodes like the followers' sink references",
        head,
        "VVDD VDD 0 {vdd}".replace("{vdd}", str(kit.corners()[corner]["vdd"])),
        "VVCTRL VCTRL 0 0",
        f"IACC VDD IACC {reference_ua:g}u",
        "X4 VDD 0 VCTRL IACC A1 A2 A3 A4 ISO ISOB acc",
        *[f"VIB{number} A{number} IB{number} 0" for number in range(1, 5)],
        *[f"XD{number} IB{number} IB{number} 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1" for number in range(1, 5)],
        ".control",
        "set wr_singlescale",
        f"dc vvctrl 0 1.2 {step:g}",
        f"wrdata sweep.txt i(vib1) i(vib2) i(vib3) i(vib4) i(vvdd) v(iso) v(isob) {probes}",
        ".endc",
        ".end",
    ])


def logistic_fit(vctrl, current, rising):
    """(slope unit, centre) of one edge of a branch current, from its logit between FIT_SPAN."""
    full = float(np.max(current))
    if not full > 0:
        raise AccError("a branch never conducts")
    fraction = np.clip(current / full, 1e-9, 1 - 1e-9)
    chosen = (fraction > FIT_SPAN[0]) & (fraction < FIT_SPAN[1])
    chosen &= (np.gradient(current) > 0) if rising else (np.gradient(current) < 0)
    if np.count_nonzero(chosen) < 3:
        raise AccError("too few points on the edge to fit")
    slope, offset = np.polyfit(vctrl[chosen], np.log(fraction[chosen] / (1 - fraction[chosen])), 1)
    return abs(1 / slope), -offset / slope


def read_sweep(path):
    path = Path(path)
    if not path.exists():
        raise AccError(f"no sweep in {path.parent}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise AccError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 1 + 7 + len(TAPS) or not np.all(np.isfinite(data)):
        raise AccError(f"{path} has {data.shape[1]} columns or a value that is not a number")
    return data


def characterise(data):
    vctrl = data[:, 0]
    branches = [data[:, 1 + index] * 1e6 for index in range(4)]
    own_ua = -data[:, 5] * 1e6
    iso = data[:, 6]
    isob = data[:, 7]
    taps = data[0, 8:]
    fall_unit, fall_centre = logistic_fit(vctrl, branches[3], rising=False)
    rise_unit, rise_centre = logistic_fit(vctrl, branches[0], rising=True)
    crossing = np.flatnonzero(iso > 0.5 * (iso.max() + iso.min()))
    release = np.flatnonzero(isob < 0.5 * (isob.max() + isob.min()))
    isolation = float(vctrl[crossing[0]]) if crossing.size else math.nan
    return {
        "taps_v": [float(value) for value in taps],
        "peak_ua": [float(branch.max()) for branch in branches],
        "at_zero_ua": [float(branch[0]) for branch in branches],
        "at_top_ua": [float(branch[-1]) for branch in branches],
        "fall4_unit_mv": 1000 * fall_unit, "fall4_centre_v": fall_centre,
        "rise1_unit_mv": 1000 * rise_unit, "rise1_centre_v": rise_centre,
        "isolation_v": isolation,
        "release_v": float(vctrl[release[0]]) if release.size else math.nan,
        # MX1's closing counted back from T5 in the upper pairs' own slope unit
        "isolation_units_before_t5": (float(taps[4]) - isolation) / rise_unit,
        "supply_max_ua": float(own_ua.max()),
        "own_ua": float(np.max(own_ua - sum(branches))),
    }


def run(corner, folder, sizing_path=design.SIZING, acc_netlist=None):
    _, sizing = design.load(sizing_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, acc_netlist or short.NETLISTS / "acc.spice",
                                        sizing["bench"]["acc_reference_ua"]))
    kit.run(folder / "run.sp")
    return characterise(read_sweep(folder / "sweep.txt"))


def table(results, acc):
    ratios = tap_ratios(acc)
    lines = ["| Corner | T1 to T6 (V) | T1/T6 measured, by hand | MB4's fall: unit (mV), centre (V) | "
             "MB1's rise: unit (mV), centre (V) | Peaks IB1 to IB4 (uA) | MY1 lets go, MX1 closes (V) | "
             "MX1 before T5 (units) | Own current (uA) | With its outputs (uA) |",
             "|---|" + "---|" * 9]
    for corner, found in results.items():
        taps = found["taps_v"]
        lines.append(f"| {corner} | {' '.join(f'{value:.3f}' for value in taps)} | "
                     f"{taps[0] / taps[-1]:.3f}, {ratios[0]:.3f} | "
                     f"{found['fall4_unit_mv']:.1f}, {found['fall4_centre_v']:.3f} | "
                     f"{found['rise1_unit_mv']:.1f}, {found['rise1_centre_v']:.3f} | "
                     f"{' '.join(f'{value:.1f}' for value in found['peak_ua'])} | "
                     f"{found['release_v']:.2f}, {found['isolation_v']:.2f} | {found['isolation_units_before_t5']:.1f} | "
                     f"{found['own_ua']:.0f} | {found['supply_max_ua']:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.acc")
    parser.add_argument("--corners", help="corner names, by default all of the specification")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corners = args.corners.split(",") if args.corners else list(kit.corners())
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(lambda corner: run(corner, BUILD / corner), corners))
        acc = design.load()[0]["acc"]
    except (AccError, kit.KitError, short.BenchError, design.DesignError) as error:
        print(f"acc: {error}", file=sys.stderr)
        return 1
    results = dict(zip(corners, done))
    (BUILD / "figures.json").write_text(json.dumps(results, indent=1) + "\n")
    print(table(results, acc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
