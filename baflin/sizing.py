"""First sizing of the signal path at maximum gain.

The pair's current comes from the current budget and its mirror is one of ML1's own fingers, so the
mirror tracks ML1 over process. Lg comes from the hand match and the ladders' R from the hand equations.
The rest is set on the extracted cell with the back end in place. Each Cn round lays lna_core out,
extracts it, finds the deepest S11 of each setting and moves the setting's capacitance onto its
target. Rf steps down from the hand match's value until the bands meet S11 at every corner. The level
diode MV puts MB1's source midway between the two saturation edges at tt_27, and MB1 is the most
instances that keep S21 at its aim at every corner. A change of MB1 moves the load on LNAOUT, so all
of it is set again until MB1 settles.
"""
import argparse
import copy
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from baflin import design, ekv, equations, gmid, hand, kit, match, short
from baflin.netlist import spice

BUILD = design.ROOT / "build" / "sizing"
HDL21_PYTHON = design.ROOT / ".venv-hdl21" / "bin" / "python"
LOOK = design.ROOT / "benches" / "lna_core_look.sp"
GENERATOR = "python -m baflin.sizing"

# current budget at maximum gain
PAIR_CURRENT = 1.6e-3
SINK_CURRENT = 3.0e-3
SINK_RATIO = 60

# The three settings share 460 to 900 MHz in equal steps of log frequency, each centred on its target.
# The span reaches past the band because the ff corners pull the high setting's upper edge below 880 MHz.
# A lower low setting costs NF at 500 MHz, because it puts more Cn on the gate.
EDGES_MHZ = [460.0 * (900.0 / 460.0) ** (step / 3) for step in range(4)]
TARGET_MHZ = {setting: math.sqrt(low * high) for setting, low, high in zip(match.SETTINGS, EDGES_MHZ, EDGES_MHZ[1:])}
HAND_TARGET_DB = -13.0
ROUNDS = 5
TOLERANCE_MHZ = 10.0
BOND_HENRY = 1e-9
RF_WIDTH = 1.41
# Rf steps down from the hand match's value until the extracted bands meet S11 with this margin
RF_STEP_OHMS = 200.0
RF_MIN_OHMS = 1000.0
S11_AIM_DB = -10.5
MIM_DENSITY = 2e-15
MIM_SIDE_MAX = 30.0

# back end at maximum gain
S21_AIM_DB = 13.0
LADDER_COST_DB = 0.5
LADDER_WIDTH = 5.73
LADDER_OHMS = (100.0, 3000.0, 10.0)
# Two-tone runs at ss_m40 found IIP3 flat beyond six instances of MB1, while S21 keeps falling
FOLLOWER_MAX = 6
LOAD_OHMS = 50.0
SETTLE_PASSES = 3
JOBS = 4
LEVEL_ROUNDS = 4
LEVEL_TOLERANCE_V = 0.01
LEVEL_KIND = "pfet_01v8_lvt"
LEVEL_CORNER = "tt_27"
LEVEL_FINGER_MAX = 10.0


class SizingError(ValueError):
    pass


# Rules

def pair(sizes, iref):
    """ML1's finger count from the pair's current, and MR as one finger of ML1."""
    ml1 = sizes["ML1"]
    fingers = round(PAIR_CURRENT / iref)
    if fingers < 1:
        raise SizingError(f"IREF of {iref * 1e6:g} uA is more than the pair's {PAIR_CURRENT * 1e3:g} mA")
    return {"ML1": dict(ml1, nf=fingers), "MR": {"w": ml1["w"], "l": ml1["l"], "nf": 1}}


def sink_mirror(sizes):
    """The reference device of each sink is one of its fingers, SINK_RATIO to one."""
    found = {}
    for number in range(1, 5):
        sink = sizes[f"MS{number}"]
        found[f"MS{number}"] = dict(sink, nf=SINK_RATIO)
        found[f"MR{number}"] = {"w": sink["w"], "l": sink["l"], "nf": 1}
    return found


def mim(farads):
    """Square cap_mim_m3_1 units of at most 30 um a side that give this capacitance."""
    if not farads > 0:
        raise SizingError(f"no MIM for {farads} F")
    count = 1
    while True:
        side = math.sqrt(farads / count / MIM_DENSITY) - 0.15
        if side <= MIM_SIDE_MAX:
            break
        count += 1
    if side < 2.0:
        raise SizingError(f"{farads * 1e12:.3f} pF needs a MIM side under 2 um")
    side = round(side, 2)
    return {"w": side, "l": side, "count": count} if count > 1 else {"w": side, "l": side}


def mim_value(size):
    return design.mim_farads(size["w"], size["l"]) * int(size.get("count", 1))


def feedback_length(ohms):
    """Length of the res_xhigh_po feedback resistor that gives these ohms at 27 C."""
    return round(brentq(lambda length: design.xhigh_po_ohms(RF_WIDTH, length) - ohms, 0.5, 100.0), 2)


def corrected_totals(totals, measured_mhz, lg):
    """Each setting's Cn total moved so that its deepest S11 lands on its target frequency.

    The gate node resonates with Lg and the bond wire, so its capacitance at the measured frequency
    is 1 / (w^2 L), and a move from f to the target needs that capacitance times (f / target)^2 - 1.
    """
    inductance = lg + BOND_HENRY
    found = []
    for setting, total in zip(match.SETTINGS, totals):
        frequency = measured_mhz[setting] * 1e6
        node = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
        found.append(total + node * ((measured_mhz[setting] / TARGET_MHZ[setting]) ** 2 - 1))
    if not found[0] >= found[1] >= found[2] > 0:
        raise SizingError(f"the settings' capacitances are out of order: {[value * 1e12 for value in found]} pF")
    return found


def on_target(measured_mhz):
    return all(abs(measured_mhz[setting] - TARGET_MHZ[setting]) <= TOLERANCE_MHZ for setting in match.SETTINGS)


# Back end

def ladder_sections(attenuator):
    """Sections of the ladders behind MB2 to MB4, counted from their series resistors."""
    found = []
    for number in range(2, 5):
        count = sum(1 for name in attenuator if name.startswith(f"RSE{number}_"))
        if count == 0 or count != sum(1 for name in attenuator if name.startswith(f"RSH{number}_")):
            raise SizingError(f"ladder {number} has no sections or unequal series and shunt legs")
        found.append(count)
    return found


def back_end_case(sized):
    """Followers and bench of the hand equations for the sizing's back end, MB1 carrying the whole sink."""
    try:
        buffers = sized["sizes"]["buffers"]
        bench = sized["bench"]
        rg = buffers["RG1"]
        followers = []
        for number, sections in zip(range(1, 5), [0, *ladder_sections(sized["sizes"]["attenuator"])]):
            device = buffers[f"MB{number}"]
            followers.append({"instances": int(device.get("count", 1)), "w": device["w"], "nf": device["nf"],
                              "l": device["l"], "sink": SINK_CURRENT if number == 1 else hand.IDLE,
                              "c_block": mim_value(buffers[f"CD{number}"]), "sections": sections})
        # An idle follower's source floats up to VDD, so only its capacitances enter. They come from the
        # fit at its own gate level, which need not be the level that MV sets.
        idle_gate = ekv.params("nfet_03v3_nvt", buffers["MB2"]["l"], "tt_27")["idle"]["gate"]
        case = {"vdd": 1.2, "c_gate": mim_value(buffers["CG1"]), "r_gate": design.xhigh_po_ohms(rg["w"], rg["l"]),
                "v_gate": idle_gate, "r_load": LOAD_OHMS}
    except KeyError as error:
        raise SizingError(f"the sizing has no {error.args[0]} for the back end") from error
    return followers, case


def ladder_cost_db(followers, bench, corner, ohms):
    """S21 that the three idle ladders take from MB1's path at RFOUT."""
    on = hand.state_sinks(0, SINK_CURRENT)
    loaded = hand.back_end_at(followers, bench, corner, on, r_ladder=ohms)
    alone = equations.back_end(np.array([hand.FREQ]), hand.paths(hand.with_sinks(followers[:1], on[:1]), bench,
                                                                 corner, r_ladder=ohms), bench["r_load"])
    return float(equations.db(alone["gain"][0]) - equations.db(loaded["gain"][0]))


def ladder_ohms(followers, bench, corners):
    """The least R on the grid at which the idle ladders cost at most LADDER_COST_DB at every corner."""
    low, high, step = LADDER_OHMS
    for ohms in np.arange(low, high + step / 2, step):
        if max(ladder_cost_db(followers, bench, corner, ohms) for corner in corners) <= LADDER_COST_DB:
            return float(round(ohms, 6))
    raise SizingError(f"no R up to {high:g} ohm keeps the ladders' cost within {LADDER_COST_DB} dB")


def ladder_sizes(attenuator, ohms):
    lengths = {"RSE": round(design.high_po_length(LADDER_WIDTH, ohms), 2),
               "RSH": round(design.high_po_length(LADDER_WIDTH, 2 * ohms), 2)}
    return {name: dict(device, w=LADDER_WIDTH, l=lengths[name[:3]]) for name, device in attenuator.items()}


def back_end_figures(sized, folder, corners, benches, label, jobs=JOBS):
    """Short benches at each corner on the extracted lna_core, with the sizing's own buffers and attenuator."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sized, indent=2) + "\n")
    cells, _ = design.load(path)
    netlists = []
    for cell in ("buffers", "attenuator"):
        netlist = folder / f"{cell}.spice"
        netlist.write_text(spice.cell_text(cell, cells[cell]))
        netlists.append(netlist)

    benches = (benches,) if isinstance(benches, str) else tuple(benches)

    def figures(corner):
        return short.design_figures(corner, benches, [short.EXTRACTED, *netlists], sized, folder / corner, label)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(corners, pool.map(figures, corners)))


def lowest_s21(sized, count, folder, corners):
    """(S21, corner) at the corner with the least S21, with MB1 as count instances."""
    trial = copy.deepcopy(sized)
    trial["sizes"]["buffers"]["MB1"]["count"] = count
    found = back_end_figures(trial, folder, corners, "sparam", f"MB1 as {count} instances")
    corner = min(found, key=lambda name: found[name]["s21_db"])
    return found[corner]["s21_db"], corner


def follower_count(sized, folder, corners, log=print):
    """The most MB1 instances that keep S21 at S21_AIM_DB at every corner.

    A wider follower is more linear, but its gate capacitance loads LNAOUT through CG, so S21 falls with it.
    """
    for count in range(FOLLOWER_MAX, 0, -1):
        s21, corner = lowest_s21(sized, count, Path(folder) / f"mb1_{count}", corners)
        log(f"MB1 as {count}: S21 {s21:.2f} dB at {corner}")
        if s21 >= S21_AIM_DB:
            return count
    raise SizingError(f"no MB1 of 1 to {FOLLOWER_MAX} instances reaches S21 of {S21_AIM_DB} dB")


def margins(sized, folder, corners):
    """The least saturation margin of MB1's sink and of MB1 itself over the corners, from the dc bench."""
    found = back_end_figures(sized, folder, corners, "dc", "follower level")
    sink = min(found, key=lambda name: found[name]["sink1_margin_v"])
    follower = min(found, key=lambda name: found[name]["follower1_margin_v"])
    return (found[sink]["sink1_margin_v"], sink), (found[follower]["follower1_margin_v"], follower), found


def level_width(sized, volts):
    """Total width of the level diode MV whose VSG at the bench's IBIAS is this level at LEVEL_CORNER."""
    device = sized["sizes"]["buffers"]["MV"]
    entry = gmid.table_of(LEVEL_KIND, device["l"], LEVEL_CORNER)
    vgs, ic = np.array(entry["vgs"]), np.array(entry["ic"])
    if not vgs[0] <= volts <= vgs[-1]:
        raise SizingError(f"no width of {LEVEL_KIND} gives a level of {volts:.3f} V at {LEVEL_CORNER}")
    level_ic = math.exp(np.interp(volts, vgs, np.log(ic)))
    return sized["bench"]["level_ua"] * 1e-6 / (level_ic * entry["i_spec_sq"]) * device["l"]


def level_diode(width):
    """MV's fingers for a total width, none wider than LEVEL_FINGER_MAX."""
    fingers = max(1, math.ceil(width / LEVEL_FINGER_MAX - 1e-9))
    return {"w": round(width / fingers, 2), "nf": fingers}


def follower_level(sized, folder, corners, log=print):
    """MV sized so that MB1's source sits midway between its sink's saturation edge and its own at LEVEL_CORNER.

    The level is MV's VSG, which falls with temperature, so the sink keeps its headroom at -40 C and MB1
    its own at 125 C. Each round moves the level by half the difference of the two margins and reads
    MV's width for it from the device tables.
    """
    device = sized["sizes"]["buffers"]["MV"]
    for round_number in range(1, LEVEL_ROUNDS + 1):
        (sink, sink_corner), (follower, follower_corner), found = margins(sized, Path(folder) / f"level{round_number}",
                                                                          corners)
        at = found[LEVEL_CORNER]
        log(f"level {at['level_v']:.3f} V at {LEVEL_CORNER}: sink margin {at['sink1_margin_v']:.3f} V, MB1 margin "
            f"{at['follower1_margin_v']:.3f} V; least {sink:.3f} V at {sink_corner} and {follower:.3f} V at "
            f"{follower_corner}")
        offset = (at["sink1_margin_v"] - at["follower1_margin_v"]) / 2
        if abs(offset) <= LEVEL_TOLERANCE_V:
            return device
        device.update(level_diode(level_width(sized, at["level_v"] - offset)))
    raise SizingError(f"the follower level does not settle in {LEVEL_ROUNDS} rounds")


# Hand match

def hand_match(cell, bench):
    """Lg, Rf and the setting totals of Cn from the hand equations at tt_27."""
    case_bench = {"vdd": 1.2, "iref": bench["iref_ua"] * 1e-6, "c_load": bench["lna_load_pf"] * 1e-12}
    parts = match.input_parts(cell, case_bench, "tt_27")
    resistors = np.round(np.geomspace(500, 20000, 21), -1)
    best = match.search(parts, match.e12_inductors(), resistors, HAND_TARGET_DB)
    if best is None:
        raise SizingError(f"the hand match finds no cover at {HAND_TARGET_DB} dB")
    return best


# Layout, extraction and the deepest S11 of each setting

def build(sizing_path):
    commands = [[str(HDL21_PYTHON), "-m", "baflin", "netlist", cell, "--writer", "hdl21", "--out", "build/netlist",
                 "--sizing", str(sizing_path)] for cell in ("lna_core", "buffers", "attenuator")]
    commands += [
        [sys.executable, "-m", "baflin", "layout", "lna_core", "--sizing", str(sizing_path)],
        ["signoff", "extract", "signoff/vglna.toml", "lna_core"],
    ]
    for command in commands:
        try:
            result = subprocess.run(command, cwd=design.ROOT, capture_output=True, text=True)
        except OSError as error:
            raise SizingError(f"{command[0]}: {error}") from error
        if result.returncode != 0:
            raise SizingError(f"{' '.join(command[:4])} failed: {(result.stdout + result.stderr).strip()[-300:]}")


def look(sizing, folder):
    """What lna_core_look prints at tt_27 with the sizing's bench and the back end on LNAOUT."""
    bench = sizing["bench"]
    head = short.header("tt_27", [short.EXTRACTED, short.NETLISTS / "buffers.spice",
                                  short.NETLISTS / "attenuator.spice"])
    back_end = [f"IBIAS VDD IBIAS {bench['level_ua']:g}u", f"IB1 VDD IB1 {bench['sink_reference_ua']:g}u",
                "IB2 VDD IB2 0", "IB3 VDD IB3 0", "IB4 VDD IB4 0",
                "X2 VDD VSS LNAOUT IBIAS IB1 IB2 IB3 IB4 RFOUT OUT2 OUT3 OUT4 buffers",
                "X3 VSS OUT2 OUT3 OUT4 RFOUT attenuator", "RLOAD RFOUT VSS 50"]
    lines = []
    for line in LOOK.read_text().splitlines():
        if line.startswith("CLOAD"):
            lines += back_end
        elif line.startswith("LG "):
            lines.append(f"LG LGIN LGR {bench['lg_nh']:g}n")
        elif line.startswith("RLG "):
            lines.append(f"RLG LGR PAD {2 * math.pi * 500e6 * bench['lg_nh'] * 1e-9 / 40:.4g}")
        elif line.startswith("IREF "):
            lines.append(f"IREF VDD IREF {bench['iref_ua']:g}u")
        else:
            lines.append(line)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join([lines[0], head, *lines[1:]]) + "\n")
    return kit.run(deck)


def deepest(sizing, folder):
    """Frequency of the deepest S11 of each setting at tt_27, from lna_core_look with the back end on LNAOUT."""
    names = [f"s11_{setting}_min_mhz" for setting in match.SETTINGS]
    found = kit.figures(look(sizing, folder), names)
    return {setting: found[f"s11_{setting}_min_mhz"] for setting in match.SETTINGS}


# Feedback resistor on the extracted bands

def worst_s11(sized, folder, corners):
    """(S11, corner) at the corner where the best-of-three S11 is worst."""
    found = back_end_figures(sized, folder, corners, "sparam", "match")
    corner = max(found, key=lambda name: found[name]["s11_db"])
    return found[corner]["s11_db"], corner


def feedback_trial(sized, totals, ohms, folder, corners, rounds, log=print):
    """A copy of the sizing with Rf at ohms and its Cn set again, its totals, and whether it meets S11_AIM_DB."""
    trial = copy.deepcopy(sized)
    trial["sizes"]["lna_core"]["RF"] = dict(trial["sizes"]["lna_core"]["RF"], w=RF_WIDTH, l=feedback_length(ohms))
    folder = Path(folder) / f"rf{ohms:.0f}"
    trial_totals = set_cn(trial, list(totals), folder, rounds, log)
    s11, corner = worst_s11(trial, folder / "s11", corners)
    log(f"Rf {ohms:.0f} ohm: S11 {s11:.2f} dB at {corner}")
    return trial, trial_totals, s11 <= S11_AIM_DB


def feedback(sized, totals, ceiling, incoming, folder, corners, rounds, log=print):
    """The highest Rf on the RF_STEP_OHMS grid, up to the hand match's, whose bands meet S11_AIM_DB everywhere.

    Rf's own noise hardly shows, so a lower Rf costs a little gain for wider bands. The search starts from
    the sizing's own Rf, so that a sizing already at the rule costs one step above it.
    """
    top = math.floor(ceiling / RF_STEP_OHMS + 1e-9) * RF_STEP_OHMS
    ohms = top if incoming is None else min(top, round(incoming / RF_STEP_OHMS) * RF_STEP_OHMS)
    found = feedback_trial(sized, totals, ohms, folder, corners, rounds, log)
    if found[2]:
        while ohms + RF_STEP_OHMS <= top:
            above = feedback_trial(sized, totals, ohms + RF_STEP_OHMS, folder, corners, rounds, log)
            if not above[2]:
                # the build tree holds the rejected step, so the kept one is laid out again
                path = Path(folder) / "kept.json"
                path.write_text(json.dumps(found[0], indent=2) + "\n")
                build(path)
                break
            found, ohms = above, ohms + RF_STEP_OHMS
        return found[0], found[1]
    while ohms - RF_STEP_OHMS >= RF_MIN_OHMS:
        ohms -= RF_STEP_OHMS
        found = feedback_trial(sized, totals, ohms, folder, corners, rounds, log)
        if found[2]:
            return found[0], found[1]
    raise SizingError(f"no Rf down to {RF_MIN_OHMS:g} ohm meets S11 of {S11_AIM_DB} dB at every corner")


# The whole sizing

def set_cn(sized, totals, folder, rounds, log=print):
    """Rounds of layout, extraction and the deepest S11 until each Cn setting sits on its target."""
    core = sized["sizes"]["lna_core"]
    lg = sized["bench"]["lg_nh"] * 1e-9
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    for round_number in range(1, rounds + 1):
        for name, value in zip(("CN0", "CN1", "CN2"), match.steps_from_settings(totals)):
            core[name] = mim(value)
        totals = [mim_value(core["CN0"]) + mim_value(core["CN1"]) + mim_value(core["CN2"]),
                  mim_value(core["CN0"]) + mim_value(core["CN1"]), mim_value(core["CN0"])]
        path.write_text(json.dumps(sized, indent=2) + "\n")
        build(path)
        measured = deepest(sized, folder / f"round{round_number}")
        log(f"round {round_number}: deepest S11 at " + ", ".join(f"{setting} {measured[setting]:.0f}"
                                                                  for setting in match.SETTINGS) + " MHz")
        if on_target(measured):
            return totals
        totals = corrected_totals(totals, measured, lg)
    raise SizingError(f"Cn is not on target after {rounds} rounds")


def size(sizing_path=design.SIZING, out=None, build_folder=BUILD, rounds=ROUNDS, log=print):
    cells, _ = design.load(sizing_path)
    sized = copy.deepcopy(json.loads(Path(sizing_path).read_text()))
    core = sized["sizes"]["lna_core"]
    bench = sized["bench"]

    core.update(pair(core, bench["iref_ua"] * 1e-6))
    sized["sizes"]["buffers"].update(sink_mirror(sized["sizes"]["buffers"]))

    # hand match on the new pair
    trial = {**cells["lna_core"], "devices": {name: {**cells["lna_core"]["devices"][name], **core[name]}
                                               for name in cells["lna_core"]["devices"]}}
    best = hand_match(trial, bench)
    bench["lg_nh"] = round(best["lg"] * 1e9, 1)
    incoming_rf = design.xhigh_po_ohms(core["RF"]["w"], core["RF"]["l"]) if core["RF"].get("w") == RF_WIDTH else None
    log(f"hand match: Lg {bench['lg_nh']:g} nH, Rf {best['rf']:.0f} ohm, "
        f"settings {'/'.join(f'{value * 1e12:.3f}' for value in best['setting_totals'])} pF")

    # The extracted rounds start from the Cn that the sizing already has, so that a sizing already on
    # target comes back unchanged. Rounds that start elsewhere can settle on other steps inside the tolerance.
    if all(name in core for name in ("CN0", "CN1", "CN2")):
        totals = [mim_value(core["CN0"]) + mim_value(core["CN1"]) + mim_value(core["CN2"]),
                  mim_value(core["CN0"]) + mim_value(core["CN1"]), mim_value(core["CN0"])]
    else:
        totals = list(best["setting_totals"])

    # back end and Cn until MB1 settles
    build_folder = Path(build_folder)
    build_folder.mkdir(parents=True, exist_ok=True)
    corners = list(kit.corners())
    for settle in range(1, SETTLE_PASSES + 1):
        followers, back = back_end_case(sized)
        ohms = ladder_ohms(followers, back, corners)
        sized["sizes"]["attenuator"] = ladder_sizes(sized["sizes"]["attenuator"], ohms)
        log(f"ladders: R {ohms:g} ohm with MB1 as {followers[0]['instances']}")
        sized, totals = feedback(sized, totals, best["rf"], incoming_rf, build_folder / f"pass{settle}", corners,
                                 rounds, log)
        incoming_rf = design.xhigh_po_ohms(RF_WIDTH, sized["sizes"]["lna_core"]["RF"]["l"])
        follower_level(sized, build_folder / f"pass{settle}", corners, log)
        count = follower_count(sized, build_folder / f"pass{settle}", corners, log)
        if count == followers[0]["instances"]:
            break
        sized["sizes"]["buffers"]["MB1"]["count"] = count
    else:
        raise SizingError(f"MB1 does not settle in {SETTLE_PASSES} passes")

    sized["source"] = f"written by {GENERATOR}: pair and mirror from the current budget, Lg from the hand match, " \
                      f"the ladders' R from the hand equations, Cn set on the extracted lna_core at tt_27, Rf on " \
                      f"S11 and MB1 on S21 at the seven corners, MV on the follower's headroom"
    text = json.dumps(sized, indent=2) + "\n"
    if out is not None:
        Path(out).write_text(text)
    return sized


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--sizing", default=str(design.SIZING), help="the description to start from")
    parser.add_argument("--out", default=str(design.SIZING))
    args = parser.parse_args(argv)
    try:
        size(args.sizing, args.out)
    except (SizingError, design.DesignError, kit.KitError, short.BenchError, ekv.ModelError, gmid.GmidError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
