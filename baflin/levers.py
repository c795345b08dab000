"""The levers on NF at 125 C chosen together: the match's Q (Lg and Rf), the Cn switches' width and ML2's share.

Every combination on the grid is first predicted by the hand model of the noise figure, with its Cn set again
by hand and its S11 moved by ngspice's residual on the committed design. The best predictions that keep S11
are then laid out, extracted, given their Cn on the extraction as make size does, and measured at the seven
corners. The best measured combination that meets S11, S21 and the supply is kept.
"""
import argparse
import copy
import itertools
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from baflin import design, kit, noise, short, sizing

GENERATOR = "python -m baflin.levers"
BUILD = design.ROOT / "build" / "levers"
GRID = {"lg_nh": (22.0, 27.0, 33.0), "rf_ohms": (2500.0, 3000.0, 3500.0, 4000.0, 5000.0, 6000.0),
        "switch_scale": (1.0, 1.5, 2.0), "ml2_fingers": (10, 20, 30)}
HOT = ("ss_125", "tt_125", "ff_125")
MEASURED = 3
SUPPLY_LIMIT_MA = sizing.SUPPLY_AIM_MA - sizing.ACC_MA


class LeverError(ValueError):
    pass


def points(grid=GRID):
    keys = list(grid)
    return [dict(zip(keys, values)) for values in itertools.product(*(grid[key] for key in keys))]


def change_of(point, feedback):
    return {"lg_nh": point["lg_nh"], "rf_length": noise.rf_length(point["rf_ohms"], feedback),
            "switch_scale": point["switch_scale"], "ml2_fingers": point["ml2_fingers"]}


def predicted(job):
    """Hand NF at the hot corners and tt_27 and the worst S11 of one point, or why it has none."""
    point, cells, bench, wiring, residuals = job
    feedback = cells["lna_core"]["devices"]["RF"]
    try:
        found = noise.lever_point(cells, bench, wiring, change_of(point, feedback), (*HOT, "tt_27"))
    except (noise.NoiseError, sizing.SizingError, design.DesignError) as error:
        return {"point": point, "refused": str(error)}
    return {"point": point, "nf_db": found["nf_db"], "worst_nf_db": max(found["nf_db"][corner] for corner in HOT),
            "s11_db": noise.corrected_s11(found, residuals), "cn": found["cn"]}


def predict(cells, bench, wiring, residuals, grid=GRID, jobs=2):
    """Every point of the grid by hand; those that keep S11 first, best NF first."""
    work = [(point, cells, bench, wiring, residuals) for point in points(grid)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(predicted, work))
    return sorted(rows, key=rank)


def rank(row):
    if "refused" in row:
        return (2, 0.0)
    return (0 if row["s11_db"] <= sizing.S11_AIM_DB else 1, row["worst_nf_db"])


def apply(sized, point):
    """A copy of the sizing with the point's levers: ML2 and its replica, the switches, Lg and Rf."""
    moved = copy.deepcopy(sized)
    core = moved["sizes"]["lna_core"]
    core["ML2"] = dict(core["ML2"], nf=int(point["ml2_fingers"]))
    core.update(sizing.pair(core, moved["bench"]["iref_ua"] * 1e-6))
    for name in ("MS1", "MS2"):
        core[name] = dict(core[name], w=sizing.on_grid(sized["sizes"]["lna_core"][name]["w"] * point["switch_scale"]))
    core["RF"] = dict(core["RF"], w=sizing.RF_WIDTH, l=sizing.feedback_length(point["rf_ohms"]))
    moved["bench"]["lg_nh"] = point["lg_nh"]
    moved["levers"] = dict(point, chosen_by=GENERATOR)
    return moved


def measure(sized, folder, rounds=sizing.ROUNDS, log=print):
    """The point laid out and extracted, its Cn set on the extraction, and the short benches at the corners."""
    sizing.set_cn(sized, sizing.setting_totals(sized["sizes"]["lna_core"]), Path(folder), rounds, log)
    found = sizing.back_end_figures(sized, Path(folder) / "corners", list(kit.corners()), ("sparam", "noise", "dc"),
                                    "levers")
    return summary(found)


def summary(found):
    """Worst figures over the corners of a measured point."""
    return {"worst_nf_db": max(found[corner]["nf_db"] for corner in HOT),
            "nf_db": {corner: found[corner]["nf_db"] for corner in found},
            "s11_db": max(found[corner]["s11_db"] for corner in found),
            "s21_db": min(found[corner]["s21_db"] for corner in found),
            "idd_ma": max(found[corner]["idd_ma"] for corner in found)}


def meets(measured):
    return (measured["s11_db"] <= sizing.S11_AIM_DB and measured["s21_db"] >= sizing.S21_AIM_DB
            and measured["idd_ma"] <= SUPPLY_LIMIT_MA)


def choose(rows):
    """The measured row of least NF at the hot corners that meets S11, S21 and the supply, or None."""
    kept = [row for row in rows if "measured" in row and meets(row["measured"])]
    return min(kept, key=lambda row: row["measured"]["worst_nf_db"]) if kept else None


def label(point):
    return (f"Lg {point['lg_nh']:g} nH, Rf {point['rf_ohms'] / 1e3:g} kOhm, switches x{point['switch_scale']:g}, "
            f"ML2 {point['ml2_fingers']} fingers")


def table(rows):
    lines = ["| Levers | Hand NF at 125 C (dB) | Hand S11 (dB) | NF at 125 C (dB) | S11 (dB) | S21 (dB) | Supply (mA) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = row.get("measured")
        cells = [f"{row['worst_nf_db']:.2f}", f"{row['s11_db']:.1f}"]
        cells += ([f"{measured['worst_nf_db']:.2f}", f"{measured['s11_db']:.1f}", f"{measured['s21_db']:.1f}",
                   f"{measured['idd_ma']:.2f}"] if measured else ["", "", "", ""])
        lines.append(f"| {label(row['point'])} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run(sizing_path=design.SIZING, count=MEASURED, grid=GRID, jobs=2, build=BUILD, log=print):
    cells, sized = design.load(sizing_path)
    text = noise.extracted_text()
    wiring = noise.lumped(text)
    residuals = noise.s11_residuals(cells, sized, wiring, list(HOT) + ["tt_27"], jobs=jobs, build=Path(build))
    rows = predict(cells, sized["bench"], wiring, residuals, grid, jobs)
    kept = [row for row in rows if "refused" not in row and row["s11_db"] <= sizing.S11_AIM_DB]
    refused = [row for row in rows if "refused" in row]
    log(f"{len(rows)} points, {len(kept)} keep S11 by hand, {len(refused)} refused")
    if not kept:
        raise LeverError("no point of the grid keeps S11 by hand")
    for number, row in enumerate(kept[:count], start=1):
        moved = apply(sized, row["point"])
        log(f"measuring {label(row['point'])}")
        try:
            row["measured"] = measure(moved, Path(build) / f"point{number}", log=log)
            row["sized"] = moved
        except (sizing.SizingError, short.BenchError, kit.KitError) as error:
            row["refused_measured"] = str(error)
            log(f"  refused: {error}")
    return rows, kept[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--sizing", default=str(design.SIZING))
    parser.add_argument("--measure", type=int, default=MEASURED, help="how many of the best predictions to measure")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--write", help="write the chosen point's sizing to this file")
    args = parser.parse_args(argv)
    try:
        rows, measured = run(args.sizing, args.measure, jobs=args.jobs)
    except (LeverError, noise.NoiseError, sizing.SizingError, design.DesignError, kit.KitError, short.BenchError) as error:
        print(f"levers: {error}", file=sys.stderr)
        return 2
    print(table(measured))
    (BUILD / "rows.json").write_text(json.dumps([{key: row[key] for key in row if key != "sized"} for row in rows],
                                                indent=1) + "\n")
    best = choose(measured)
    if best is None:
        print("levers: no measured point meets S11, S21 and the supply", file=sys.stderr)
        return 1
    print(f"chosen: {label(best['point'])}")
    if args.write:
        Path(args.write).write_text(json.dumps(best["sized"], indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
