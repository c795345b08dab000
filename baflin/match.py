"""Input match of lna_core from the hand equations: Lg, Rf and the Cn settings."""
import argparse
import sys

import numpy as np

from baflin import bias, cases, design, ekv, equations

GRID = np.arange(470e6, 880e6 + 1, 10e6)
SPOTS = (470e6, 550e6, 630e6, 700e6, 760e6, 800e6, 880e6)
SETTINGS = ("low", "mid", "high")
E12 = (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2)

# the board and bond wire of the benches
SOURCE = {"rs": 50.0, "c_block": 100e-9, "lg": 22e-9, "lg_q": 40.0, "l_bond": 1e-9, "r_bond": 0.1, "c_pad": 100e-15}


def e12_inductors(low=10e-9, high=100e-9):
    values = [mantissa * decade for decade in (1e-9, 10e-9, 100e-9) for mantissa in E12]
    return [value for value in values if low - 1e-15 <= value <= high + 1e-15]


def mos_size(device):
    return device["w"] * device["nf"], device["l"]


def switch_on_ohms(device, vgs, corner):
    """Triode resistance at zero drain voltage, 1 / (mu Cox W/L (VGS - VT0)), with mu Cox from the fit."""
    width, length = mos_size(device)
    fit = ekv.params(device["kind"], length, corner)
    ut = ekv.thermal_voltage(fit["temp"])
    mobility_cox = fit["i_spec_sq"] / (2 * fit["n"] * ut ** 2)
    overdrive = vgs - fit["vt0"]
    if overdrive <= 0:
        raise ekv.ModelError(f"switch gate drive {vgs} V is below VT0")
    return length / (width * mobility_cox * overdrive)


def input_parts(cell, bench, corner="tt_27", current=None):
    """Small-signal parts of lna_core from its described devices and the bench.

    With the pair bias in the cell, the pair's current is the bias's hand figure and RB1 reaches AC ground
    at NB, which MCB holds. A cell of the earlier form, whose MR is a diode on IREF, has IREF times the
    mirror's W/L ratio, and RB1 reaches AC ground through MR's 1/gm. A given current overrides either.
    """
    devices = cell["devices"]
    ml1, ml2, mirror = devices["ML1"], devices["ML2"], devices["MR"]
    biased = "MY" in devices
    if current is None and biased:
        current = bias.pair_current(devices, bench["iref"], corner)
    elif current is None:
        ratio = (mos_size(ml1)[0] / mos_size(ml1)[1]) / (mos_size(mirror)[0] / mos_size(mirror)[1])
        current = bench["iref"] * ratio

    def point(device, drain_current):
        width, length = mos_size(device)
        return ekv.point(device["kind"], width, length, drain_current, corner)

    def mim(device):
        return design.mim_farads(device["w"], device["l"]) * int(device.get("count", 1))

    temp = ekv.params(ml1["kind"], ml1["l"], corner)["temp"]

    def resistor(device):
        return design.resistor_ohms(device, temp)

    switch = point(devices["MS1"], 1e-9)
    return {
        "current": current,
        "ml1": point(ml1, current),
        "ml2": point(ml2, current),
        "cc": mim(devices["CC"]),
        "cf": mim(devices["CF"]),
        "rf": resistor(devices["RF"]),
        "rb1": resistor(devices["RB1"]) + (0.0 if biased else 1 / point(mirror, bench["iref"])["gm"]),
        "rb2": resistor(devices["RB2"]),
        "cn": [mim(devices["CN0"]), mim(devices["CN1"]), mim(devices["CN2"])],
        "r_switch": switch_on_ohms(devices["MS1"], bench["vdd"], corner),
        "c_switch_off": switch["cj"] + switch["cgd"],
        "c_load": bench["c_load"],
    }


def s11_curves(parts, source, shunts):
    """S11 over the grid for each extra shunt capacitance at RFIN, as a (shunts, grid) array.

    The cell is solved once with no Cn; each shunt then adds to its admittance.
    """
    bare = dict(parts, cn=[0.0, 0.0, 0.0])
    w = 2 * np.pi * GRID
    y_cell = 1 / equations.input_cell(GRID, bare, "high")["zin"]
    y_node = y_cell + 1j * w * source["c_pad"]
    series_part = equations.source_side(GRID, source)
    z_port = series_part + 1 / (y_node[None, :] + 1j * w[None, :] * np.asarray(shunts)[:, None])
    return equations.db((z_port - source["rs"]) / (z_port + source["rs"]))


def run_through(passing, start):
    """Last index of the passing run that holds start, or None."""
    if not passing[start]:
        return None
    end = start
    while end + 1 < len(passing) and passing[end + 1]:
        end += 1
    return end


def cover(curves, shunts, target_db):
    """Greedy cover of the grid by three settings, lowest band first.

    Each setting takes the shunt whose passing run holds the first frequency
    not yet covered and reaches highest. Returns the shunts, low to high band,
    or None when the three cannot cover the grid.
    """
    passing = curves <= target_db
    start = 0
    chosen = []
    for _ in SETTINGS:
        best = None
        for position in range(len(shunts)):
            end = run_through(passing[position], start)
            if end is not None and (best is None or end > best[1]):
                best = (position, end)
        if best is None:
            return None
        chosen.append(float(shunts[best[0]]))
        start = best[1] + 1
        if start >= len(GRID):
            break
    if start < len(GRID):
        return None
    while len(chosen) < len(SETTINGS):
        chosen.append(chosen[-1])
    return chosen


def steps_from_settings(settings):
    """CN0, CN1 and CN2 from the total Cn of the low, mid and high settings."""
    low, mid, high = settings
    return [high, mid - high, low - mid]


def evaluate(parts, source, setting_totals):
    """S11, Re[Zin] and gains of a finished match, in each setting."""
    built = dict(parts, cn=steps_from_settings(setting_totals))
    result = {}
    for setting in SETTINGS:
        response = equations.match(GRID, built, source, setting)
        result[setting] = {
            "s11_db": equations.db(response["s11"]),
            "re_zin": response["zin_cell"].real,
            "to_gate": np.abs(response["to_gate"]),
            "to_lnaout_db": equations.db(response["to_lnaout"]),
        }
    best = np.minimum.reduce([result[setting]["s11_db"] for setting in SETTINGS])
    worst = int(np.argmax(best))
    at_500 = int(np.argmin(np.abs(GRID - 500e6)))
    return {
        "settings": result,
        "cn": built["cn"],
        "worst_s11_db": float(best[worst]),
        "worst_s11_hz": float(GRID[worst]),
        "gain_500_db": float(result["low"]["to_lnaout_db"][at_500]),
        "to_gate_500": float(result["low"]["to_gate"][at_500]),
    }


def search(parts, inductors, feedback_resistors, target_db=-13.0, shunts=None, source=SOURCE):
    """Best match by gain at 500 MHz among those that cover the band at target_db.

    The switches and their off capacitance are left out of the cover, which
    uses one ideal capacitor a setting; evaluate() puts them back.
    """
    if shunts is None:
        shunts = np.arange(0.0, 4.0e-12 + 1e-15, 10e-15)
    best = None
    for inductance in inductors:
        trial_source = dict(source, lg=inductance)
        for resistance in feedback_resistors:
            trial = dict(parts, rf=resistance)
            curves = s11_curves(trial, trial_source, shunts)
            settings = cover(curves, shunts, target_db)
            if settings is None or settings[0] < settings[1] or settings[1] < settings[2]:
                continue
            scored = evaluate(trial, trial_source, settings)
            scored.update(lg=inductance, rf=resistance, setting_totals=settings)
            if best is None or scored["gain_500_db"] > best["gain_500_db"]:
                best = scored
    return best


def spot_table(result):
    """Rows of S11 and Re[Zin] at the spot frequencies, one per setting."""
    rows = []
    for setting in SETTINGS:
        data = result["settings"][setting]
        for frequency in SPOTS:
            index = int(np.argmin(np.abs(GRID - frequency)))
            rows.append((setting, frequency / 1e6, float(data["s11_db"][index]), float(data["re_zin"][index])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.match")
    parser.add_argument("case", help="a case file of tests/cases with an lna_core")
    parser.add_argument("--target", type=float, default=-13.0, help="S11 the cover must reach, dB")
    parser.add_argument("--c-rfin", type=float, default=0.0, help="extracted capacitance at RFIN, F")
    parser.add_argument("--r-gate", type=float, default=0.0, help="extracted gate resistance, ohm")
    parser.add_argument("--fingers", type=int, nargs="+", help="ML1 finger counts to try at the case's current")
    parser.add_argument("--corner", default="tt_27")
    args = parser.parse_args(argv)

    try:
        case = cases.load_case(args.case)
        cell = cases.case_cell(case)
        base = input_parts(cell, case["bench"], args.corner)
        resistors = np.round(np.geomspace(500, 20000, 21), -1)
        fingers = args.fingers or [cell["devices"]["ML1"]["nf"]]
        results = []
        for count in fingers:
            trial_cell = {**cell, "devices": {**cell["devices"], "ML1": {**cell["devices"]["ML1"], "nf": count}}}
            parts = input_parts(trial_cell, case["bench"], args.corner, current=base["current"])
            parts.update(c_rfin=args.c_rfin, r_gate=args.r_gate)
            results.append((count, parts, search(parts, e12_inductors(), resistors, args.target)))
    except (cases.CaseError, ekv.ModelError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 2

    print("ml1_fingers gm_pair_ms cgs_pair_ff lg_nh rf_ohm cn_pf worst_s11_db at_mhz to_gate gain_500_db")
    for count, parts, best in results:
        head = (f"{count} {(parts['ml1']['gm'] + parts['ml2']['gm']) * 1e3:.2f} "
                f"{(parts['ml1']['cgs'] + parts['ml2']['cgs']) * 1e15:.0f}")
        if best is None:
            print(f"{head} no cover at {args.target} dB")
            continue
        steps = "/".join(f"{value * 1e12:.2f}" for value in best["cn"])
        print(f"{head} {best['lg'] * 1e9:.0f} {best['rf']:.0f} {steps} {best['worst_s11_db']:.2f} "
              f"{best['worst_s11_hz'] / 1e6:.0f} {best['to_gate_500']:.2f} {best['gain_500_db']:.2f}")

    found = [entry for entry in results if entry[2] is not None]
    if not found:
        print(f"match: no Lg and Rf cover 470 to 880 MHz at {args.target} dB", file=sys.stderr)
        return 1
    count, _, best = max(found, key=lambda entry: entry[2]["gain_500_db"])
    print(f"best: ML1 with {count} fingers")
    print("setting mhz s11_db re_zin_ohm")
    for setting, frequency, s11, resistance in spot_table(best):
        print(f"{setting} {frequency:.0f} {s11:.2f} {resistance:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
