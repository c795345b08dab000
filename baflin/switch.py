"""On-resistance and channel noise of the Cn switches, swept in ngspice at every corner, and their reader.

A closed switch sits in deep triode at VDS = 0, which the device tables (saturated at |VDS| = 0.6 V) and the
EKV fit do not cover: match.switch_on_ohms gives 3.3 ohm for MS1 at ss_125 where ngspice gives 39 ohm.
"""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from baflin import ekv, kit

TABLE = Path(__file__).parent / "data" / "switch.json"
BUILD = kit.ROOT / "build" / "switch"
GENERATOR = "python -m baflin.switch"
WORKERS = 2

KIND = "nfet_01v8_lvt"
LENGTH = 0.15
FINGER_W = 5.0
PROBE_VOLTS = 1e-3
NOISE_HZ = 500e6
FIGURES = ("drain_amps", "noise_a2_hz")
NOTE = (
    "One finger of nfet_01v8_lvt, W = 5 um and L = 0.15 um, with its gate at the corner's VDD and source and bulk at "
    "0 V. ohm_um is the on-resistance times the width, from the drain current at 1 mV across it, so it holds the "
    "model's drain and source resistors. gamma is the drain current noise at 500 MHz with the drain held at 0 V, over "
    "4 k T / R_on, with T the corner's temperature; it holds the noise of those resistors too."
)


class SwitchError(ValueError):
    pass


def deck(name, corner, models):
    size = f"W={FINGER_W:g} L={LENGTH:g} nf=1"
    return "\n".join([
        f"* Cn switch on at {name}",
        f".lib {models} {corner['process']}",
        f".temp {corner['temp']}",
        f"Vg g 0 {corner['vdd']} ac 1",
        "",
        "* on-resistance at a small drain voltage",
        f"XR dr g 0 0 sky130_fd_pr__{KIND} {size}",
        f"Vr dr 0 {PROBE_VOLTS:g}",
        "",
        "* drain current noise, the drain held at 0 V and its current copied into 1 ohm",
        f"XN dn g 0 0 sky130_fd_pr__{KIND} {size}",
        "Vn dn 0 0",
        "F1 0 o Vn 1",
        "Ro o 0 1 noisy=0",
        "",
        ".control",
        "set sqrnoise",
        "op",
        "let drain_amps = -i(vr)",
        "echo \"drain_amps = $&drain_amps\"",
        f"noise v(o) Vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let noise_a2_hz = onoise_spectrum",
        "echo \"noise_a2_hz = $&noise_a2_hz\"",
        ".endc",
        ".end",
        "",
    ])


def characterise(name, corner, build=BUILD):
    folder = Path(build) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(name, corner, kit.models()))
    figures = kit.figures(kit.run(folder / "deck.sp"), FIGURES)
    if not (figures["drain_amps"] > 0 and figures["noise_a2_hz"] > 0):
        raise SwitchError(f"{name}: the switch gave {figures}")
    ohms = PROBE_VOLTS / figures["drain_amps"]
    gamma = figures["noise_a2_hz"] / (4 * ekv.BOLTZMANN * (corner["temp"] + 273.15) / ohms)
    return {"vgs": corner["vdd"], "ohm_um": ohms * FINGER_W, "gamma": gamma}


def run(out=TABLE, build=BUILD, limits=kit.LIMITS):
    corners = kit.corners(limits)
    kit.root()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(characterise, name, corner, build) for name, corner in corners.items()}
        results = {name: job.result() for name, job in jobs.items()}
    table = {"generator": GENERATOR, "note": NOTE, "kind": KIND, "l": LENGTH, "finger_w": FINGER_W,
             "corners": {name: {key: float(f"{value:.5g}") for key, value in entry.items()}
                         for name, entry in results.items()}}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(table, indent=1) + "\n")
    return table


def load(path=TABLE):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SwitchError(f"cannot read the switch table: {error}") from error
    if not isinstance(table, dict) or table.get("generator") != GENERATOR or not isinstance(table.get("corners"), dict):
        raise SwitchError(f"{path} was not written by {GENERATOR}")
    return table


def on_state(device, vgs, corner, path=TABLE):
    """(on-resistance in ohm, noise factor over 4kT/R) of a closed switch of this description."""
    table = load(path)
    if device["kind"] != table["kind"] or abs(device["l"] - table["l"]) > 1e-9:
        raise SwitchError(f"the switch table holds {table['kind']} at L = {table['l']}, not {device['kind']} at "
                          f"L = {device['l']}")
    entry = table["corners"].get(corner)
    if not isinstance(entry, dict):
        raise SwitchError(f"the switch table has no corner {corner}")
    try:
        ohm_um, gamma, table_vgs = float(entry["ohm_um"]), float(entry["gamma"]), float(entry["vgs"])
    except (KeyError, TypeError, ValueError) as error:
        raise SwitchError(f"the switch table is garbled at {corner}: {error!r}") from error
    if not all(math.isfinite(value) and value > 0 for value in (ohm_um, gamma)):
        raise SwitchError(f"the switch table at {corner} holds {entry}")
    if abs(table_vgs - vgs) > 1e-9:
        raise SwitchError(f"the switch table was swept with the gate at {table_vgs} V, not {vgs} V")
    return ohm_um / (device["w"] * device["nf"]), gamma


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        run(args.out)
    except (SwitchError, kit.KitError) as error:
        print(f"switch: {error}", file=sys.stderr)
        return 2
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
