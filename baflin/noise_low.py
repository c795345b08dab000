"""noise_low short bench: the VCTRL where S21 at 500 MHz is -2 dB with the ACC driving the sinks, and NF there."""
import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2

from baflin import design, gain_ctrl, kit, short

BUILD = design.ROOT / "build" / "noise_low"
GRID = gain_ctrl.GRID
TARGET_DB = -2.0
TOLERANCE_DB = 0.05
# 14 halvings of a 10 mV interval come to 0.6 uV. Where -2 dB falls on MX1's closing edge (the cold corners with
# the schematic lna_core) S21 moves by about 1.5 dB in 40 uV, and 8 halvings missed the tolerance there.
BISECTION_STEPS = 14
# the point run measures S21 again in its noise run, which must land on the same value
SAME_POINT_DB = 0.01

FIGURES = ("vctrl_v", "s21_db", "nf_db", "gain_emf_db", "idd_ma", "ib1_ua", "ib2_ua", "ib3_ua", "ib4_ua", "iso_v",
           "isob_v")

BenchError = short.BenchError


# The search rule

def first_crossing(values, target=TARGET_DB):
    """Index of the first grid point at or above target; the point before it must be below."""
    if not values:
        raise BenchError("an empty curve has no crossing")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise BenchError(f"point {index} of the curve is {value}")
        if value >= target:
            if index == 0:
                raise BenchError(f"S21 is already {value:.2f} dB at the grid's first point, so it never rises "
                                 f"through {target:g} dB")
            return index
    best = max(range(len(values)), key=lambda index: values[index])
    raise BenchError(f"S21 never reaches {target:g} dB on the VCTRL grid (at most {values[best]:.2f} dB, "
                     f"at grid point {best})")


def part_volts(low_v, high_v, part, steps=BISECTION_STEPS):
    """VCTRL at a part of the interval, written as the deck writes it so that the ends come out exact."""
    parts = 2 ** steps
    return (low_v * (parts - part) + high_v * part) / parts


def bisect(measure, low, high, target=TARGET_DB, tolerance=TOLERANCE_DB, steps=BISECTION_STEPS):
    """The first point within tolerance of target: the lower end, the upper end, then each midpoint.

    low and high are (VCTRL, S21) at the ends of a rising crossing, and measure(part) gives S21 at part of
    2 ** steps across the interval. Returns the part, its VCTRL and S21, and the probes as (part, S21).
    """
    (low_v, low_db), (high_v, high_db) = low, high
    if not low_db < target <= high_db:
        raise BenchError(f"S21 of {low_db:g} and {high_db:g} dB at {low_v:g} and {high_v:g} V does not rise "
                         f"through {target:g} dB")
    parts = 2 ** steps
    probes = []

    def point(part, value):
        return {"part": part, "vctrl_v": part_volts(low_v, high_v, part, steps), "s21_db": value, "probes": probes}

    if abs(low_db - target) <= tolerance:
        return point(0, low_db)
    if abs(high_db - target) <= tolerance:
        return point(parts, high_db)

    lower, upper = 0, parts
    for _ in range(steps):
        part = (lower + upper) // 2
        value = measure(part)
        if not math.isfinite(value):
            raise BenchError(f"S21 is {value} at {part_volts(low_v, high_v, part, steps):.6f} V")
        probes.append((part, value))
        if abs(value - target) <= tolerance:
            return point(part, value)
        if value >= target:
            upper = part
        else:
            lower = part
    nearest = min(probes, key=lambda probe: abs(probe[1] - target))
    raise BenchError(f"S21 came no nearer than {abs(nearest[1] - target):.3f} dB to {target:g} dB in {steps} "
                     f"bisection steps between {low_v:g} and {high_v:g} V (S21 {nearest[1]:.4f} dB at "
                     f"{part_volts(low_v, high_v, nearest[0], steps):.6f} V)")


def replayed(probes, low, high):
    """The rule's point for the probes that the point run printed; the run must have probed as the rule does."""
    left = list(probes)

    def measure(part):
        if not left:
            raise BenchError(f"the point run stopped before the rule, which probes part {part}")
        printed_part, value = left.pop(0)
        if printed_part != part:
            raise BenchError(f"the point run probed part {printed_part} where the rule probes part {part}")
        return value

    found = bisect(measure, low, high)
    if left:
        raise BenchError(f"the point run probed {len(left)} more times than the rule")
    return found


# Reading what the decks printed

def whole(word, line):
    value = gain_ctrl.number(word, line)
    if value != int(value):
        raise BenchError(f"cannot parse the line {line.strip()!r}")
    return int(value)


def read_grid(text, grid=GRID, target=TARGET_DB):
    """S21 of the grid run's points from the first on; the run goes up to its first point at or above target."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "step":
            continue
        if len(words) != 4:
            raise BenchError(f"cannot parse the line {line.strip()!r}")
        index = whole(words[1], line)
        if not 0 <= index < len(grid) or abs(gain_ctrl.number(words[2], line) - grid[index]) > 1e-9:
            raise BenchError(f"the line {line.strip()!r} is not a point of the grid")
        if index in values:
            raise BenchError(f"step {index} printed twice")
        values[index] = gain_ctrl.number(words[3], line)
    if not values:
        raise BenchError("the grid run printed no step")
    count = len(values)
    if sorted(values) != list(range(count)):
        raise BenchError(f"the grid run skipped points below {grid[max(values)]:.2f} V")
    curve = [values[index] for index in range(count)]
    early = [index for index in range(count - 1) if curve[index] >= target]
    if early:
        raise BenchError(f"the grid run went on past S21 = {curve[early[0]]} dB at {grid[early[0]]:.2f} V")
    if count < len(grid) and curve[-1] < target:
        raise BenchError(f"the grid run ends at {grid[count - 1]:.2f} V, below {target:g} dB and short of the "
                         f"grid's end")
    return curve


def read_point(text, low, high):
    """Figures of the point run, which must have bisected exactly as the rule does."""
    probes, points = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("probe", "point"):
            continue
        if words[0] == "point":
            if len(words) != 2:
                raise BenchError(f"cannot parse the line {line.strip()!r}")
            points.append(whole(words[1], line))
            continue
        if len(words) != 4:
            raise BenchError(f"cannot parse the line {line.strip()!r}")
        count = whole(words[1], line)
        if count in probes:
            raise BenchError(f"probe {count} printed twice")
        probes[count] = (whole(words[2], line), gain_ctrl.number(words[3], line))
    if sorted(probes) != list(range(1, len(probes) + 1)):
        raise BenchError("the point run skipped a probe")
    found = replayed([probes[count] for count in sorted(probes)], low, high)

    if points != [found["part"]]:
        raise BenchError(f"the point run took parts {points}, not the rule's {found['part']}")
    try:
        figures = kit.figures(text, FIGURES)
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    if abs(figures["vctrl_v"] - found["vctrl_v"]) > 1e-6 or figures["s21_db"] != found["s21_db"]:
        raise BenchError(f"the point run printed {figures['vctrl_v']} V and {figures['s21_db']} dB, not the rule's "
                         f"{found['vctrl_v']:.6f} V and {found['s21_db']} dB")
    again = figures["gain_emf_db"] + 20 * math.log10(2)
    if abs(again - found["s21_db"]) > SAME_POINT_DB:
        raise BenchError(f"S21 in the noise run is {again:.4f} dB, not the point's {found['s21_db']} dB")
    return {**figures, "vctrl_v": found["vctrl_v"], "probes": len(found["probes"])}


# Decks and runs

def render(stage, corner, sizing, head, low=None, high=None, grid=GRID):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(short.TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    values = {"stage": stage, "title": f"noise_low short bench, {corner}, {stage} run", "header": head,
              "source": short.design_source(sizing), "dut": gain_ctrl.design_dut(sizing), "target": f"{TARGET_DB:g}"}
    if stage == "grid":
        values["grid"] = [f"{value:.2f}" for value in grid]
    elif stage == "point":
        values.update(tolerance=f"{TOLERANCE_DB:g}", steps=BISECTION_STEPS, parts=2 ** BISECTION_STEPS,
                      low_v=f"{low[0]:.2f}", high_v=f"{high[0]:.2f}", low_db=f"{low[1]:.4f}",
                      high_db=f"{high[1]:.4f}")
    else:
        raise BenchError(f"no stage {stage}")
    return env.get_template("noise_low.sp.j2").render(**values)


def ran(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    return kit.run(folder / "run.sp")


def run(corner, folder, sizing_path=design.SIZING, schematic=False, corners_path=kit.LIMITS):
    _, sizing = design.load(sizing_path)
    folder = Path(folder)
    head = gain_ctrl.header(corner, gain_ctrl.cells_for(schematic), corners_path=corners_path)

    # the grid up to its first crossing
    curve = read_grid(ran(folder / "grid", render("grid", corner, sizing, head)))
    index = first_crossing(curve)
    low, high = (GRID[index - 1], curve[index - 1]), (GRID[index], curve[index])

    # bisection inside that interval, and the noise figure at the point
    found = read_point(ran(folder / "point", render("point", corner, sizing, head, low, high)), low, high)
    found.update(grid_points=len(curve), low_v=low[0], high_v=high[0])
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


def corner_run(job):
    """One corner in a worker process: its figures, or the message that ended it."""
    corner, folder, sizing_path, schematic = job
    try:
        return run(corner, folder, sizing_path, schematic), None
    except (BenchError, kit.KitError, design.DesignError) as error:
        return None, str(error)


def table(corners, results, failures):
    lines = ["| Corner | VCTRL (V) | S21 there (dB) | NF (dB) |", "|---|---|---|---|"]
    for corner in corners:
        if corner in failures:
            lines.append(f"| {corner} | no point | | |")
            continue
        found = results[corner]
        lines.append(f"| {corner} | {found['vctrl_v']:.4f} | {found['s21_db']:.2f} | {found['nf_db']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.noise_low")
    parser.add_argument("--corners", help="corner names, by default all of the specification")
    parser.add_argument("--schematic", action="store_true", help="lna_core's schematic in place of its extraction")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--sizing", default=str(design.SIZING))
    args = parser.parse_args(argv)
    corners = args.corners.split(",") if args.corners else list(kit.corners())
    out = BUILD / ("schematic" if args.schematic else "extracted")

    jobs = [(corner, str(out / corner), args.sizing, args.schematic) for corner in corners]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(corner_run, jobs))
    results = {corner: found for corner, (found, _) in zip(corners, done) if found is not None}
    failures = {corner: message for corner, (_, message) in zip(corners, done) if message is not None}

    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").write_text(json.dumps({**results, **{corner: {"failed": message} for corner, message
                                                                    in failures.items()}}, indent=1) + "\n")
    print(table(corners, results, failures))
    for corner, message in failures.items():
        print(f"noise_low: {corner}: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
