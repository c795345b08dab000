"""gain_ctrl short bench: S21 and S22 at 500 MHz on a VCTRL grid, with the ACC driving the follower sinks."""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from baflin import design, kit, short

BUILD = design.ROOT / "build" / "gain_ctrl"
STEP_V = 0.01
GRID = tuple(round(STEP_V * index, 2) for index in range(121))
MC_CORNER = "tt_27"

# the start-up, the isolation's comparator and its inverters switch by design, so no saturation margin is asked
# of them
ACC_SWITCHES = ("MU2", "MU3", "NM7", "MX7", "NM8", "MX8", "MI1", "MJ1", "MI2", "MJ2", "MI3", "MJ3", "MI4", "MJ4", "MI5",
                "MJ5")
# a device below this drain current is off, and an off device has no saturation to lose
CONDUCTING_UA = 0.05
# ISO and ISOB swing rail to rail; a drive that moves less than half of 1.2 V has not switched
LOGIC_SWING_V = 1.2

BenchError = short.BenchError


def design_dut(sizing):
    bench = sizing["bench"]
    return "\n".join([
        "* supplies, band select in the low setting, and the gain control",
        "VVDD VDD 0 {vdd}",
        "VSW1 SW1 0 {vdd}",
        "VSW2 SW2 0 {vdd}",
        "VVCTRL VCTRL 0 0",
        "",
        "* references, all drawn from VDD",
        f"IREF VDD IREF {bench['iref_ua']:g}u",
        f"IBIAS VDD IBIAS {bench['level_ua']:g}u",
        f"IACC VDD IACC {bench['acc_reference_ua']:g}u",
        "",
        "X1 VDD 0 RFIN LNAOUT SW1 SW2 IREF lna_core",
        "X4 VDD 0 VCTRL IACC A1 A2 A3 A4 ISO ISOB acc",
        "",
        "* each sink reference through an ammeter and a link that the floor run cuts",
        *[line for number in range(1, 5) for line in (f"VIB{number} A{number} L{number} 0",
                                                      f"RIB{number} L{number} IB{number} 1m")],
        "",
        "X2 VDD 0 LNAOUT IBIAS IB1 IB2 IB3 IB4 RFOUT OUT2 OUT3 OUT4 ISO ISOB buffers",
        "X3 0 OUT2 OUT3 OUT4 RFOUT attenuator",
    ])


def margin_probes(acc):
    """(name, expression) of every ACC transistor's saturation margin, switches left out."""
    probes = []
    for name, device in acc["devices"].items():
        if device["kind"] not in design.MOS_KINDS or name in ACC_SWITCHES:
            continue
        point = f"@m.x4.x{name.lower()}.m{design.model_name(device)}"
        probes.append((name.lower(), f"abs({point}[vds]) - abs({point}[vdsat])"))
        probes.append((f"{name.lower()}_ua", f"1e6 * abs({point}[id])"))
    return probes


def judged(acc):
    """Margin names that are judged: a diode-connected device is saturated by its own connection."""
    return [name for name, _ in margin_probes(acc)
            if not name.endswith("_ua") and acc["devices"][name.upper()]["d"] != acc["devices"][name.upper()]["g"]]


def header(corner, cells, seed=None, corners_path=kit.LIMITS):
    """short.header, or with a seed the process's mismatch section and that seed."""
    if seed is None:
        return short.header(corner, cells, corners_path)
    found = kit.corners(corners_path)
    if corner not in found:
        raise BenchError(f"no corner {corner}")
    if int(seed) < 1:
        raise BenchError(f"a mismatch seed is 1 or more, not {seed}")
    lines = [f".lib {kit.models()} {found[corner]['process']}_mm", f".option seed={int(seed)}",
             f".temp {found[corner]['temp']}", f".param vdd = {found[corner]['vdd']}"]
    for path in cells:
        if not Path(path).exists():
            raise BenchError(f"no netlist {path}; run make netlist, make layout and signoff extract first")
        lines.append(f".include {path}")
    return "\n".join(lines)


def render(corner, sizing, cells, grid=GRID, seed=None, corners_path=kit.LIMITS):
    acc = design.merged(sizing)["acc"]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(short.TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    title = f"gain_ctrl short bench, {corner}" + (f", mismatch seed {seed}" if seed is not None else "")
    return env.get_template("gain_ctrl.sp.j2").render(
        title=title, header=header(corner, cells, seed, corners_path), source=short.design_source(sizing),
        dut=design_dut(sizing), grid=[f"{value:.2f}" for value in grid], margins=margin_probes(acc))


# Reading what the deck printed

STEP_NAMES = ("vctrl", "s21_db", "s22_db", "idd_ma", "ib1_ua", "ib2_ua", "ib3_ua", "ib4_ua", "iso_v", "isob_v")


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"cannot parse the line {line.strip()!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"ngspice gave {line.strip()!r}")
    return value


def parse(text, count, margin_names):
    """Steps, margins and the floor from the deck's output; every step must be there exactly once."""
    steps, margins, floors = {}, {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("step", "margins", "floor"):
            continue
        if words[0] == "floor":
            if len(words) != 2:
                raise BenchError(f"cannot parse the line {line.strip()!r}")
            floors.append(number(words[1], line))
            continue
        width = len(STEP_NAMES) if words[0] == "step" else len(margin_names)
        if len(words) != width + 2:
            raise BenchError(f"cannot parse the line {line.strip()!r}")
        index = int(number(words[1], line))
        table = steps if words[0] == "step" else margins
        if index in table:
            raise BenchError(f"{words[0]} {index} printed twice")
        table[index] = [number(word, line) for word in words[2:]]
    if len(floors) != 1:
        raise BenchError(f"the floor was printed {len(floors)} times")
    for name, table in (("step", steps), ("margins", margins)):
        missing = sorted(set(range(count)) - set(table))
        if missing or len(table) != count:
            raise BenchError(f"{name} lines missing for {len(missing)} of {count} grid points")
    return {"steps": [dict(zip(STEP_NAMES, steps[index])) for index in range(count)],
            "margins": [dict(zip(margin_names, margins[index])) for index in range(count)],
            "floor_db": floors[0]}


def worst_drop(values):
    """Largest fall from any earlier value to a later one, with the two indices (0.0 for a curve that never falls)."""
    if not values:
        raise BenchError("an empty curve has no fall")
    best, peak_index, found = 0.0, 0, (0, 0)
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise BenchError(f"point {index} of the curve is {value}")
        if value > values[peak_index]:
            peak_index = index
        if values[peak_index] - value > best:
            best, found = values[peak_index] - value, (peak_index, index)
    return best, found


def branches(step):
    return [step[f"ib{number}_ua"] for number in range(1, 5)]


def one_edge(values, rising):
    """Index of the one grid point where a logic level first passes mid-rail; it must cross exactly once."""
    middle = 0.5 * (max(values) + min(values))
    if max(values) - min(values) < 0.5 * LOGIC_SWING_V:
        raise BenchError(f"the switch drive never switches (it spans {max(values) - min(values):.2f} V)")
    above = [value > middle for value in values]
    crossings = [index for index in range(1, len(values)) if above[index] != above[index - 1]]
    if len(crossings) != 1 or above[crossings[0]] != rising:
        raise BenchError(f"the switch drive crosses mid-rail {len(crossings)} times, or the wrong way")
    return crossings[0]


def switch_edges(steps):
    """Where MY1 lets go (ISOB falls) and MX1 closes (ISO rises); MY1 must let go first."""
    release = one_edge([step["isob_v"] for step in steps], rising=False)
    close = one_edge([step["iso_v"] for step in steps], rising=True)
    if release >= close:
        raise BenchError(f"MY1 lets go at {steps[release]['vctrl']:.2f} V, not before MX1 closes at "
                         f"{steps[close]['vctrl']:.2f} V")
    return {"isob_index": release, "iso_index": close, "isob_off_v": steps[release]["vctrl"],
            "iso_on_v": steps[close]["vctrl"]}


def figures(parsed, judged_names=None):
    steps = parsed["steps"]
    s21 = [step["s21_db"] for step in steps]
    drop, (start, end) = worst_drop(s21)
    least = {}
    for index, row in enumerate(parsed["margins"]):
        for name, value in row.items():
            if name.endswith("_ua") or row[f"{name}_ua"] < CONDUCTING_UA:
                continue
            if judged_names is not None and name not in judged_names:
                continue
            if name not in least or value < least[name][0]:
                least[name] = (value, steps[index]["vctrl"])

    # a gain step is where one branch carries the most current
    edges = switch_edges(steps)
    gain_steps = []
    for number_ in range(1, 5):
        index = max(range(len(steps)), key=lambda k: steps[k][f"ib{number_}_ua"])
        gain_steps.append({"branch": number_, "vctrl": steps[index]["vctrl"], "s21_db": s21[index],
                           "s22_db": steps[index]["s22_db"], "ib_ua": steps[index][f"ib{number_}_ua"],
                           "branches_ua": branches(steps[index]), "switched_in": index >= edges["iso_index"]})
    return {
        "range_db": s21[-1] - s21[0],
        "worst_drop_db": drop,
        "drop_from_v": steps[start]["vctrl"],
        "drop_to_v": steps[end]["vctrl"],
        "s21_max_db": s21[-1],
        "s21_min_db": s21[0],
        "floor_db": parsed["floor_db"],
        "floor_below_max_db": s21[-1] - parsed["floor_db"],
        "idd_ma": max(step["idd_ma"] for step in steps),
        "s22_worst_db": max(step["s22_db"] for step in steps),
        "gain_steps": gain_steps,
        "least_margin_v": {name: value for name, (value, _) in least.items()},
        "least_margin_at_v": {name: where for name, (_, where) in least.items()},
        "ib_max_ua": [max(step[f"ib{number_}_ua"] for step in steps) for number_ in range(1, 5)],
        **edges,
        "iso_step_db": s21[edges["iso_index"]] - s21[edges["iso_index"] - 1],
        "iso_s21_db": (s21[edges["iso_index"] - 1], s21[edges["iso_index"]]),
        "iso_branches_ua": (branches(steps[edges["iso_index"] - 1]), branches(steps[edges["iso_index"]])),
    }


def read_folder(folder, count=len(GRID), margin_names=None, judged_names=None):
    """Figures of a finished run folder; a missing or garbled log fails."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.exists():
        raise BenchError(f"no run log in {folder}")
    if margin_names is None:
        names_path = folder / "margin_names.json"
        if not names_path.exists():
            raise BenchError(f"no margin_names.json in {folder}")
        margin_names = json.loads(names_path.read_text())
    return figures(parse(log.read_text(), count, margin_names), judged_names)


def cells_for(schematic):
    core = short.NETLISTS / "lna_core.spice" if schematic else short.EXTRACTED
    return [core, short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice", short.NETLISTS / "acc.spice"]


def run(corner, folder, sizing_path=design.SIZING, schematic=False, seed=None, grid=GRID, corners_path=kit.LIMITS):
    cells, sizing = design.load(sizing_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = render(corner, sizing, cells_for(schematic), grid, seed, corners_path)
    names = [name for name, _ in margin_probes(cells["acc"])]
    (folder / "margin_names.json").write_text(json.dumps(names) + "\n")
    (folder / "run.sp").write_text(text)
    kit.run(folder / "run.sp")
    found = read_folder(folder, len(grid), names, judged(cells["acc"]))
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


def table(results):
    lines = ["| Corner | Range (dB) | Worst fall (dB) | at VCTRL (V) | Floor below max (dB) | S21 max (dB) | "
             "Supply (mA) | S22 worst (dB) | MY1 lets go (V) | MX1 closes (V) | IB2's peak (V) | S21 step at MX1 (dB) | "
             "Least ACC margin (mV) |", "|---|" + "---|" * 12]
    for corner, found in results.items():
        name = min(found["least_margin_v"], key=found["least_margin_v"].get)
        lines.append(f"| {corner} | {found['range_db']:.2f} | {found['worst_drop_db']:.4f} | "
                     f"{found['drop_from_v']:.2f} to {found['drop_to_v']:.2f} | {found['floor_below_max_db']:.1f} | "
                     f"{found['s21_max_db']:.2f} | {found['idd_ma']:.2f} | {found['s22_worst_db']:.1f} | "
                     f"{found['isob_off_v']:.2f} | {found['iso_on_v']:.2f} | {found['gain_steps'][1]['vctrl']:.2f} | "
                     f"{found['iso_step_db']:+.2f} | {1000 * found['least_margin_v'][name]:.0f} ({name.upper()}) |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.gain_ctrl")
    parser.add_argument("--corners", help="corner names, by default all of the specification")
    parser.add_argument("--schematic", action="store_true", help="lna_core's schematic in place of its extraction")
    parser.add_argument("--samples", type=int, default=0, help=f"mismatch samples at {MC_CORNER} instead")
    parser.add_argument("--seed", type=int, default=1, help="the first sample's seed")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--sizing", default=str(design.SIZING))
    parser.add_argument("--read", action="store_true", help="read the run folders of an earlier call, running nothing")
    args = parser.parse_args(argv)
    view = "schematic" if args.schematic else "extracted"

    if args.samples:
        jobs = [(f"seed{seed}", MC_CORNER, seed) for seed in range(args.seed, args.seed + args.samples)]
        out = BUILD / view / f"mc_seed{args.seed}"
    else:
        corners = args.corners.split(",") if args.corners else list(kit.corners())
        jobs = [(corner, corner, None) for corner in corners]
        out = BUILD / view
    def one(job):
        if args.read:
            return read_folder(out / job[0], judged_names=judged(design.load(args.sizing)[0]["acc"]))
        return run(job[1], out / job[0], args.sizing, args.schematic, job[2])

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(one, jobs))
    except (BenchError, kit.KitError, design.DesignError) as error:
        print(f"gain_ctrl: {error}", file=sys.stderr)
        return 1
    results = {job[0]: found for job, found in zip(jobs, done)}
    (out / "figures.json").write_text(json.dumps(results, indent=1) + "\n")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
