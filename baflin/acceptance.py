"""Hand predictions against ngspice on the cases of tests/cases."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from baflin import ekv, equations, hand, kit, match
from baflin.cases import CASES, CaseError, case_cell, load_case, quantities
from baflin.netlist import spice

# acceptance tolerances of the tool's predictions
LIMITS = {"relative": 0.30, "db": 2.0}
NGSPICE_GUARD_SECONDS = 300


# Predictions

def predict(case):
    corner = case["corner"]
    freq = case["freq"]
    bench = case["bench"]
    if case["kind"] == "input":
        parts = match.input_parts(case_cell(case), bench, corner)
        source = dict(match.SOURCE, lg=bench["lg"])
        response = equations.match(np.array([freq]), parts, source, bench["setting"])
        return {
            "gm_ml1": parts["ml1"]["gm"],
            "gm_ml2": parts["ml2"]["gm"],
            "re_zin": float(response["zin_cell"][0].real),
            "s11_db": float(equations.db(response["s11"][0])),
            "gain_db": float(equations.db(response["to_lnaout"][0])),
        }

    paths = hand.paths(case["followers"], bench, corner, freq, open_leg=case.get("open_leg"),
                       isolate_idle=case.get("idle_gates") == "grounded")
    response = equations.back_end(np.array([freq]), paths, bench["r_load"])
    on = max(case["followers"], key=lambda follower: follower["sink"])
    found = {
        "gm_on": hand.follower_device(on, corner, bench["v_gate"])["gm"],
        "re_zout": float(response["z_out"][0].real),
        "gain_db": float(equations.db(response["gain"][0])),
    }
    if "two_tone" in case:
        found["iip3_dbv"] = float(20 * np.log10(hand.follower_linearity(case["followers"], bench, corner, freq)["iip3"]))
    return found


# ngspice

def corner_of(name):
    """Process section and temperature of a corner of the locked specification."""
    found = kit.corners()
    if name not in found:
        raise CaseError(f"no corner {name}")
    return found[name]["process"], found[name]["temp"]


def input_deck(case, cell_file):
    bench = case["bench"]
    low = {"low": (1, 1), "mid": (1, 0), "high": (0, 0)}[bench["setting"]]
    vdd = bench["vdd"]
    lg_loss = 2 * math.pi * 500e6 * bench["lg"] / match.SOURCE["lg_q"]
    return f"""
.include {cell_file}
VVDD VDD 0 {vdd}
VSW1 SW1 0 {vdd * low[0]}
VSW2 SW2 0 {vdd * low[1]}
IREF VDD IREF {bench['iref']}
VS EMF 0 dc 0 ac 1
RS EMF PORT 50
CBLK PORT LGIN 100n
LG LGIN LGR {bench['lg']}
RLG LGR PAD {lg_loss}
LBOND PAD BOND 1n
RBOND BOND PADNODE 0.1
CPAD PADNODE 0 100f
VPROBE PADNODE RFIN 0
X1 VDD 0 RFIN LNAOUT SW1 SW2 IREF lna_core
CLOAD LNAOUT 0 {bench['c_load']}
.control
op
let gm_ml1 = @m.x1.xml1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_ml2 = @m.x1.xml2.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_ml1 = @m.x1.xml1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "gm_ml1 = $&gm_ml1"
echo "gm_ml2 = $&gm_ml2"
echo "id_ml1 = $&id_ml1"
ac lin 1 {case['freq']} {case['freq']}
let zin = v(rfin) / i(vprobe)
let re_zin = real(zin)
let gain_db = db(v(lnaout) / v(emf))
let zport = v(port) / ((v(emf) - v(port)) / 50)
let s11_db = db((zport - 50) / (zport + 50))
echo "s11_db = $&s11_db"
echo "re_zin = $&re_zin"
echo "gain_db = $&gain_db"
.endc
"""


def back_end_deck(case):
    bench = case["bench"]
    lines = [
        f"VVDD VDD 0 {bench['vdd']}",
        f"VBIAS BIAS 0 {bench['v_gate']}",
        "VLNA LNAOUT 0 dc 0 ac 1",
        "IPROBE 0 RFOUT dc 0 ac 0",
        f"RLOAD RFOUT 0 {bench['r_load']}",
    ]
    on = max(range(4), key=lambda position: case["followers"][position]["sink"])
    gm_terms = []
    grounded = case.get("idle_gates") == "grounded"
    for number, follower in enumerate(case["followers"], start=1):
        drive = "0" if grounded and follower["sink"] <= hand.IDLE else "LNAOUT"
        lines += [f"CG{number} {drive} G{number} {bench['c_gate']}", f"RB{number} G{number} BIAS {bench['r_gate']}"]
        for instance in range(int(follower["instances"])):
            name = f"xmb{number}_{instance}"
            lines.append(f"{name.upper()} VDD G{number} S{number} 0 sky130_fd_pr__nfet_03v3_nvt "
                         f"W={follower['w'] * follower['nf']:g} L={follower['l']:g} nf={int(follower['nf'])}")
            if number - 1 == on:
                gm_terms.append(f"@m.{name}.msky130_fd_pr__nfet_03v3_nvt[gm]")
        lines.append(f"ISINK{number} S{number} 0 {follower['sink']}")
        sections = int(follower["sections"])
        first = "RFOUT" if sections == 0 else f"L{number}_0"
        lines.append(f"CBLK{number} S{number} {first} {follower['c_block']}")
        for section in range(sections):
            here = f"L{number}_{section}"
            after = "RFOUT" if section == sections - 1 else f"L{number}_{section + 1}"
            if not (sections == 6 and section == case.get("open_leg")):
                lines.append(f"RSH{number}_{section} {here} 0 {2 * bench['r_ladder']}")
            lines.append(f"RSE{number}_{section} {here} {after} {bench['r_ladder']}")
    freq = case["freq"]
    return "\n".join(lines) + f"""
.control
op
let gm_on = {' + '.join(gm_terms)}
echo "gm_on = $&gm_on"
ac lin 1 {freq} {freq}
let gain_db = db(v(rfout) / v(lnaout))
echo "gain_db = $&gain_db"
alter vlna acmag = 0
alter iprobe acmag = 1
ac lin 1 {freq} {freq}
let z_block = 1 / (1 / v(rfout) - 1 / {bench['r_load']})
let re_zout = real(z_block)
echo "re_zout = $&re_zout"
.endc
"""


TONES = (500e6, 510e6)
WINDOW = 100e-9
SETTLE = 20e-9
STEP = 20e-12


def two_tone_deck(case, amplitude, output):
    """The back-end deck with LNAOUT driven by two equal tones, RFOUT written on a uniform grid."""
    body = back_end_deck(case)
    body = body[:body.index(".control")]
    body = body.replace("VLNA LNAOUT 0 dc 0 ac 1",
                        f"VLNA LNAOUT TONE dc 0 sin(0 {amplitude} {TONES[0]})\n"
                        f"VTONE TONE 0 dc 0 sin(0 {amplitude} {TONES[1]})")
    return body + f"""
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
tran {STEP} {SETTLE + WINDOW} {SETTLE}
linearize v(rfout)
wrdata {output} v(rfout)
.endc
"""


def tone_amplitudes(times, values):
    """Amplitudes at 490, 500, 510 and 520 MHz over exactly one window, by projection on each bin."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    chosen = (times >= SETTLE - STEP / 2) & (times < SETTLE + WINDOW - STEP / 2)
    count = int(round(WINDOW / STEP))
    if chosen.sum() != count:
        raise CaseError(f"two-tone window holds {chosen.sum()} points, not {count}")
    spacing = TONES[1] - TONES[0]
    found = {}
    for frequency in (TONES[0] - spacing, TONES[0], TONES[1], TONES[1] + spacing):
        phase = np.exp(-2j * np.pi * frequency * times[chosen])
        found[frequency] = 2 * abs(np.sum(values[chosen] * phase)) / count
    return found


def intercept(amplitude, tones):
    """Input intercept amplitude from one two-tone run: A sqrt(fundamental / third-order product)."""
    spacing = TONES[1] - TONES[0]
    fundamental = (tones[TONES[0]] + tones[TONES[1]]) / 2
    product = (tones[TONES[0] - spacing] + tones[TONES[1] + spacing]) / 2
    # a product at the double-precision floor of the projection means the stage is linear or absent
    if not product > 1e-12 * fundamental:
        raise CaseError("no third-order product in the two-tone run")
    return amplitude * np.sqrt(fundamental / product)


def two_tone(case, folder, amplitudes):
    """IIP3 amplitude at LNAOUT from two runs whose tones differ; they must agree within 1 dB."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.models()
    section, temp = corner_of(case["corner"])
    found = []
    for number, amplitude in enumerate(amplitudes):
        output = f"tones_{number}.txt"
        deck = folder / f"tones_{number}.sp"
        deck.write_text(f"* two tones on {case['name']}\n.lib {models} {section}\n.temp {temp}\n"
                        f"{two_tone_deck(case, amplitude, output)}\n.end\n")
        kit.run(deck, NGSPICE_GUARD_SECONDS)
        data = read_columns(folder / output, 2)
        found.append(intercept(amplitude, tone_amplitudes(data[:, 0], data[:, 1])))
    spread = abs(20 * np.log10(found[0] / found[-1]))
    if spread > 1.0:
        raise CaseError(f"{case['name']}: two-tone intercepts differ by {spread:.2f} dB, past the third-order region")
    return float(np.mean(found))


def read_columns(path, columns):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise CaseError(f"cannot read {Path(path).name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise CaseError(f"{Path(path).name}: not {columns} columns of numbers")
    return data


def simulate(case, folder):
    """Runs the case in ngspice with the kit's models, in its own folder, on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    section, temp = corner_of(case["corner"])

    if case["kind"] == "input":
        (folder / "cell.spice").write_text(spice.cell_text("lna_core", case_cell(case)))
        body = input_deck(case, "cell.spice")
        names = ["gm_ml1", "gm_ml2", "id_ml1", "re_zin", "s11_db", "gain_db"]
    else:
        body = back_end_deck(case)
        names = ["gm_on", "gain_db", "re_zout"]
    deck = folder / "case.sp"
    deck.write_text(f"* acceptance case {case['name']}\n.lib {kit.models()} {section}\n.temp {temp}\n{body}\n.end\n")

    found = kit.figures(kit.run(deck, NGSPICE_GUARD_SECONDS), names)
    if "two_tone" in case:
        found["iip3_dbv"] = float(20 * np.log10(two_tone(case, folder, case["two_tone"])))
    return found


# Comparison

def compare(kind, name, predicted, simulated):
    """One row: (name, predicted, simulated, error, limit, within)."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise CaseError(f"{name}: not a number ({predicted}, {simulated})")
    if kind == "relative":
        if simulated == 0:
            raise CaseError(f"{name}: simulated value is zero")
        error = abs(predicted - simulated) / abs(simulated)
    elif kind == "db":
        error = abs(predicted - simulated)
    else:
        raise CaseError(f"{name}: unknown comparison {kind!r}")
    limit = LIMITS[kind]
    return {"name": name, "predicted": predicted, "simulated": simulated, "error": error,
            "limit": limit, "within": error <= limit}


def check(case, folder):
    simulated = simulate(case, folder)
    predicted = predict(case)
    return [compare(kind, name, predicted[name], simulated[name]) for name, kind in quantities(case).items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.acceptance")
    parser.add_argument("cases", nargs="*", help="case files (default: every file in tests/cases)")
    parser.add_argument("--out", default="build/acceptance")
    args = parser.parse_args(argv)

    paths = [Path(path) for path in args.cases] or sorted(CASES.glob("*.json"))
    failed = False
    print("case quantity predicted simulated error limit result")
    for path in paths:
        try:
            case = load_case(path)
            rows = check(case, Path(args.out) / case["name"])
        except (CaseError, ekv.ModelError, kit.KitError) as error:
            print(f"acceptance: {error}", file=sys.stderr)
            return 2
        for row in rows:
            listed = row["name"] in case.get("misses", {})
            result = "within" if row["within"] else ("listed miss" if listed else "MISS")
            failed |= not row["within"] and not listed
            print(f"{case['name']} {row['name']} {row['predicted']:.4g} {row['simulated']:.4g} "
                  f"{row['error']:.3g} {row['limit']:g} {result}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
