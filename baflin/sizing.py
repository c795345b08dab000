"""First sizing of the signal path at maximum gain.

ML1's fingers come from the current budget, and the pair's bias replicates a few of them with the same share
of ML2, so the replica runs at the pair's own densities. The bias's reference keeps the pair where the first
sizing had it at tt_27 and takes the largest slope with temperature that the supply at 125 C allows. Lg comes
from the hand match and the ladders' R from the hand equations. The rest is set on the extracted cell with the
back end in place. Each Cn round lays lna_core out, extracts it, finds the deepest S11 of each setting and
moves the setting's capacitance onto its target. Rf steps down from the hand match's value until the bands
meet S11 at every corner. The level diode MV puts MB1's source midway between the two saturation edges at
tt_27, and MB1 is the most instances that keep S21 at its aim at every corner. A change of MB1 moves the load
on LNAOUT, so all of it is set again until MB1 settles.
"""
import argparse
import copy
import functools
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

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

# The pair's bias. The kit's corner models shift a device's threshold by an amount that grows as its total
# width shrinks, so a one-finger MR read 12 % off ML1 at ss and ff at -40 C; four fingers keep it within 3 %.
REPLICA_FINGERS = 4
# MRQ carries the reference at a quarter of MRP's width, so MRP and MR carry four times the reference
REPLICA_SCALE = 4
# The first sizing's pair current at tt_27. The bias keeps it and sets only the slope with temperature.
PAIR_TYPICAL = 1.26e-3
# the supply aim less the ACC's share, at the worst 125 C corner
SUPPLY_AIM_MA = 5.5
ACC_MA = 0.4
REFERENCE_CORNERS = ("tt_27", "tt_125", "ss_125", "ff_125")
REFERENCE_ROUNDS = 8
REFERENCE_TOLERANCE = 0.005
SUPPLY_TOLERANCE_MA = 0.01
REFERENCE_FINGER_MIN = 0.42
# a 10 nm step of MI's width moves the pair by about 0.5 %, so widths keep Magic's 5 nm grid
GRID_UM = 0.005
# the 1.14 V crossings, where the bias has least headroom
LOW_SUPPLY_CORNERS = ("ss_m40_vdd_low", "ff_125_vdd_low")

# The three settings share 450 to 900 MHz in equal steps of log frequency, each centred on its target. The span
# reaches past the band because the ff corners pull the low setting's lower edge above 470 MHz and the high
# setting's upper edge below 880 MHz. A lower low setting costs NF at 500 MHz, because it puts more Cn on the gate.
EDGES_MHZ = [450.0 * (900.0 / 450.0) ** (step / 3) for step in range(4)]
TARGET_MHZ = {setting: math.sqrt(low * high) for setting, low, high in zip(match.SETTINGS, EDGES_MHZ, EDGES_MHZ[1:])}
HAND_TARGET_DB = -13.0
ROUNDS = 5
TOLERANCE_MHZ = 10.0
LOOK_SWEEP = "ac lin 42 470meg 880meg"
WIDE_SWEEP = "ac lin 81 400meg 1200meg"
BOND_HENRY = 1e-9
# Rf is res_high_po, because ngspice gives the body of a res_xhigh_po no noise and would leave Rf's out of NF
RF_WIDTH = 1.41
# Rf steps down from the hand match's value until the extracted bands meet S11 with this margin
RF_STEP_OHMS = 200.0
RF_MIN_OHMS = 1000.0
S11_AIM_DB = -10.5
MIM_DENSITY = 2e-15
MIM_SIDE_MAX = 30.0
MIM_SIDE_MIN = 2.0

# back end at maximum gain; MB1's series switch takes 0.5 dB of the 1 dB that the first budget kept over the
# limit
S21_AIM_DB = 12.5
LADDER_COST_DB = 0.5
LADDER_WIDTH = 5.73
LADDER_OHMS = (100.0, 3000.0, 10.0)
# Two-tone runs at ss_m40 found IIP3 flat beyond six instances of MB1, while S21 keeps falling
FOLLOWER_MAX = 6
LOAD_OHMS = 50.0
SETTLE_PASSES = 3
# one bench a core this process may use; more only share the same cores at a cost in cache
JOBS = min(4, len(os.sched_getaffinity(0)))
LEVEL_ROUNDS = 4
LEVEL_TOLERANCE_V = 0.01
LEVEL_KIND = "pfet_01v8_lvt"
LEVEL_CORNER = "tt_27"
LEVEL_FINGER_MAX = 10.0
# what build() writes in the build tree, kept beside each trial so that the kept Rf step can be put back
BUILT = ("build/netlist/lna_core.spice", "build/netlist/buffers.spice", "build/netlist/attenuator.spice",
         "build/layout/lna_core", "build/gds/lna_core.gds", "build/signoff/vglna.extract.lna_core",
         "build/extracted/lna_core.spice")

# Bench figures of the sizing run in progress, by everything that enters their decks. size() sets it, so that a
# bench it asks for twice on the same netlists runs once. It is None outside size().
remembered = None


class SizingError(ValueError):
    pass


# Rules

def pair(sizes, iref):
    """ML1's finger count from the pair's current at IREF's density, and the replica of the pair.

    MR is REPLICA_FINGERS of ML1's fingers and MRP the same share of ML2, so the replica runs at the pair's
    own densities and MRP's drain sits at LNAOUT's level. MRQ is MRP over REPLICA_SCALE.
    """
    ml1, ml2 = sizes["ML1"], sizes["ML2"]
    fingers = round(PAIR_CURRENT / iref)
    if fingers < REPLICA_FINGERS:
        raise SizingError(f"IREF of {iref * 1e6:g} uA leaves the pair's {PAIR_CURRENT * 1e3:g} mA fewer fingers "
                          f"than the replica's {REPLICA_FINGERS}")
    # MRP is REPLICA_SCALE fingers of MRQ, so the narrow-width effect of MRQ's finger is in both
    finger = round(ml2["w"] * ml2["nf"] * REPLICA_FINGERS / fingers / REPLICA_SCALE, 3)
    return {"ML1": dict(ml1, nf=fingers), "MR": {"w": ml1["w"], "l": ml1["l"], "nf": REPLICA_FINGERS},
            "MRP": {"w": finger, "l": ml2["l"], "nf": REPLICA_SCALE},
            "MRQ": {"w": finger, "l": ml2["l"], "nf": 1}}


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
    if side < MIM_SIDE_MIN:
        raise SizingError(f"{farads * 1e12:.3f} pF needs a MIM side under 2 um")
    side = round(side, 2)
    return {"w": side, "l": side, "count": count} if count > 1 else {"w": side, "l": side}


def mim_value(size):
    return design.mim_farads(size["w"], size["l"]) * int(size.get("count", 1))


def setting_totals(core):
    """Cn at RFIN in the low, mid and high settings: all three steps, CN0 and CN1, and CN0 alone."""
    cn0, cn1, cn2 = (mim_value(core[name]) for name in ("CN0", "CN1", "CN2"))
    return [cn0 + cn1 + cn2, cn0 + cn1, cn0]


def feedback_length(ohms):
    """Length of the res_high_po feedback resistor that gives these ohms at 27 C."""
    length = round(design.high_po_length(RF_WIDTH, ohms), 2)
    if length < 0.5:
        raise SizingError(f"Rf of {ohms:.0f} ohm needs a res_high_po shorter than 0.5 um")
    return length


def corrected_totals(totals, measured_mhz, lg):
    """Each setting's Cn total moved so that its deepest S11 lands on its target frequency.

    The gate node resonates with Lg and the bond wire, so its capacitance at the measured frequency
    is 1 / (w^2 L), and a move from f to the target needs that capacitance times (f / target)^2 - 1.
    """
    inductance = lg + BOND_HENRY
    found, fixed = [], []
    for setting, total in zip(match.SETTINGS, totals):
        frequency = measured_mhz[setting] * 1e6
        node = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
        found.append(total + node * ((measured_mhz[setting] / TARGET_MHZ[setting]) ** 2 - 1))
        fixed.append(node - total)

    # each setting's own step, high first, must be a MIM the kit can draw
    least = design.mim_farads(MIM_SIDE_MIN, MIM_SIDE_MIN)
    for setting, name, step in zip(reversed(match.SETTINGS), ("CN0", "CN1", "CN2"), match.steps_from_settings(found)):
        if step < least:
            why = (f"RFIN already holds {fixed[2] * 1e12:.3f} pF besides Cn" if setting == "high" else
                   f"its target needs only {step * 1e12:.3f} pF more than the {match.SETTINGS[match.SETTINGS.index(setting) + 1]} setting")
            raise SizingError(f"the {setting} setting cannot reach {TARGET_MHZ[setting]:.0f} MHz: {name} would be "
                              f"{step * 1e12:.3f} pF, less than the least MIM of {least * 1e12:.3f} pF, because {why}")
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


def back_end_figures(sized, folder, corners, benches, label, jobs=JOBS, schematic=False, corners_path=kit.LIMITS):
    """Short benches at each corner on the extracted lna_core, or its schematic, with the sizing's own buffers and
    attenuator."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sized, indent=2) + "\n")
    cells, _ = design.load(path)
    netlists = [] if schematic else [short.EXTRACTED]
    for cell in ("lna_core", "buffers", "attenuator") if schematic else ("buffers", "attenuator"):
        netlist = folder / f"{cell}.spice"
        netlist.write_text(spice.cell_text(cell, cells[cell]))
        netlists.append(netlist)

    benches = (benches,) if isinstance(benches, str) else tuple(benches)

    def figures(corner):
        return short.design_figures(corner, benches, netlists, sized, folder / corner, label, corners_path)

    if remembered is None:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return dict(zip(corners, pool.map(figures, corners)))

    # the label only names the deck, so it stays out of the key
    extraction = None
    if not schematic and short.EXTRACTED.exists():
        extraction = hashlib.sha256(short.EXTRACTED.read_bytes()).hexdigest()
    keys = {corner: (json.dumps(sized, sort_keys=True), benches, corner, schematic, str(corners_path), extraction)
            for corner in corners}
    missing = [corner for corner in corners if keys[corner] not in remembered]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner, found in zip(missing, pool.map(figures, missing)):
            remembered[keys[corner]] = found
    return {corner: dict(remembered[keys[corner]]) for corner in corners}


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


# The pair's bias

def hottest(found):
    """The corner other than tt_27 with the largest supply."""
    return max((corner for corner in found if corner != "tt_27"), key=lambda corner: found[corner]["idd_ma"])


def reference_widths(sized, found):
    """MO's and MI's widths that put the pair at PAIR_TYPICAL at tt_27 and the worst supply on its aim.

    Around the present widths MY's current moves with MO's width by MO's current per um and against MI's by
    MI's, and the pair, the replica and MRQ follow MY. MO's own current adds to the supply. The two conditions
    are solved on that linear model at tt_27 and at the corner of the largest supply.
    """
    core = sized["sizes"]["lna_core"]
    mo, mi = core["MO"], core["MI"]
    width_mo, width_mi = mo["w"] * mo["nf"], mi["w"] * mi["nf"]
    typical, hot = found["tt_27"], found[hottest(found)]

    # rows in uA of pair and of supply per um of MO and of MI
    pair_gain = 1000 * typical["pair_ma"] / typical["my_ua"]
    follow = (1000 * hot["pair_ma"] + hot["mr_ua"] + hot["mrq_ua"]) / hot["my_ua"]
    per_mo, per_mi = hot["mo_ua"] / width_mo, hot["mi_ua"] / width_mi
    rows = [[pair_gain * typical["mo_ua"] / width_mo, -pair_gain * typical["mi_ua"] / width_mi],
            [(follow + 1) * per_mo, -follow * per_mi]]
    wanted = [1e6 * PAIR_TYPICAL - 1000 * typical["pair_ma"], 1000 * (SUPPLY_AIM_MA - ACC_MA - hot["idd_ma"])]
    try:
        change_mo, change_mi = np.linalg.solve(np.array(rows), np.array(wanted))
    except np.linalg.LinAlgError:
        raise SizingError("the reference's widths have no solution on the linear model") from None
    width_mo, width_mi = width_mo + change_mo, width_mi + change_mi
    if width_mo / mo["nf"] < REFERENCE_FINGER_MIN or width_mi / mi["nf"] < REFERENCE_FINGER_MIN:
        raise SizingError(f"the reference needs MO of {width_mo:.2f} um and MI of {width_mi:.2f} um, below the "
                          f"kit's {REFERENCE_FINGER_MIN} um finger")
    return {"MO": dict(mo, w=on_grid(width_mo / mo["nf"])), "MI": dict(mi, w=on_grid(width_mi / mi["nf"]))}


def on_grid(value):
    return round(math.floor(value / GRID_UM + 0.5) * GRID_UM, 3)


def reference(sized, folder, log=print):
    """Rounds of the bias bench on the schematic lna_core until the pair and the worst supply sit on their aims.

    The pair current at tt_27 stays where the first sizing had it, and the slope with temperature is the largest
    that keeps the worst 125 C supply, with the ACC's share added, at SUPPLY_AIM_MA.
    """
    for round_number in range(1, REFERENCE_ROUNDS + 1):
        found = back_end_figures(sized, Path(folder) / f"reference{round_number}", list(REFERENCE_CORNERS), "bias",
                                 "pair bias", schematic=True)
        hot = hottest(found)
        pair_error = found["tt_27"]["pair_ma"] / (1e3 * PAIR_TYPICAL) - 1
        supply = found[hot]["idd_ma"] + ACC_MA
        log(f"reference round {round_number}: pair {found['tt_27']['pair_ma']:.3f} mA at tt_27, supply with the "
            f"ACC {supply:.3f} mA at {hot}")
        if abs(pair_error) <= REFERENCE_TOLERANCE and abs(supply - SUPPLY_AIM_MA) <= SUPPLY_TOLERANCE_MA:
            return found
        sized["sizes"]["lna_core"].update(reference_widths(sized, found))
    raise SizingError(f"the reference does not settle in {REFERENCE_ROUNDS} rounds")


def bias_margins(sized, folder):
    """(margin, device, corner) of the bias transistor with least saturation margin over the seven corners and the
    two 1.14 V crossings, from the bias bench on the schematic lna_core."""
    found = back_end_figures(sized, Path(folder) / "margins", list(kit.corners()), "bias", "pair bias",
                             schematic=True)
    found.update(back_end_figures(sized, Path(folder) / "margins", list(LOW_SUPPLY_CORNERS), "bias", "pair bias",
                                  schematic=True, corners_path=short.CROSSINGS))
    least = min(((value, name[:-len("_margin_v")].upper(), corner) for corner, figures in found.items()
                 for name, value in figures.items() if name.endswith("_margin_v") and not name.startswith(
                     ("sink", "follower"))), key=lambda item: item[0])
    if least[0] < 0:
        raise SizingError(f"{least[1]} is out of saturation by {-least[0] * 1000:.0f} mV at {least[2]}")
    return least, found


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
    """Netlists, layout and extraction of the sizing in the build tree, with a copy of them kept beside it."""
    writers = [[str(HDL21_PYTHON), "-m", "baflin", "netlist", cell, "--writer", "hdl21", "--out", "build/netlist",
                "--sizing", str(sizing_path)] for cell in ("lna_core", "buffers", "attenuator")]
    writers.append([sys.executable, "-m", "baflin", "layout", "lna_core", "--sizing", str(sizing_path)])

    # the netlists and the layout write apart, so they run together; the extraction reads all of them
    with ThreadPoolExecutor(max_workers=len(writers)) as pool:
        for failure in pool.map(build_step, writers):
            if failure:
                raise SizingError(failure)
    failure = build_step(["signoff", "extract", "signoff/vglna.toml", "lna_core"])
    if failure:
        raise SizingError(failure)
    keep_build(Path(sizing_path).parent / "built")


def build_step(command):
    """Runs one step of build() in the project's root; what went wrong, or None."""
    try:
        result = subprocess.run(command, cwd=design.ROOT, capture_output=True, text=True)
    except OSError as error:
        return f"{command[0]}: {error}"
    if result.returncode != 0:
        return f"{' '.join(command[:4])} failed: {(result.stdout + result.stderr).strip()[-300:]}"
    return None


def keep_build(folder, root=design.ROOT):
    """Copies what build() wrote in the build tree to folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    copy_built(Path(root), folder, "the build wrote no {name}")


def restore_build(folder, root=design.ROOT):
    """Puts a build that keep_build() copied to folder back in the build tree."""
    copy_built(Path(folder), Path(root), f"no kept {{name}} in {folder}")


def copy_built(source_root, target_root, missing):
    """Each of build()'s outputs from one tree to the other, a folder replacing the one it lands on."""
    for name in BUILT:
        source, target = source_root / name, target_root / name
        if not source.exists():
            raise SizingError(missing.format(name=name))
        if target.is_dir():
            shutil.rmtree(target)
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, symlinks=True)
        else:
            shutil.copy2(source, target)


def look(sizing, folder):
    """What lna_core_look prints at tt_27 with the sizing's bench and the back end on LNAOUT."""
    bench = sizing["bench"]
    head = short.header("tt_27", [short.EXTRACTED, short.NETLISTS / "buffers.spice",
                                  short.NETLISTS / "attenuator.spice"])
    back_end = [f"IBIAS VDD IBIAS {bench['level_ua']:g}u", f"IB1 VDD IB1 {bench['sink_reference_ua']:g}u",
                "IB2 VDD IB2 0", "IB3 VDD IB3 0", "IB4 VDD IB4 0",
                "X2 VDD VSS LNAOUT IBIAS IB1 IB2 IB3 IB4 RFOUT OUT2 OUT3 OUT4 VDD VSS buffers",
                "X3 VSS OUT2 OUT3 OUT4 RFOUT attenuator", "RLOAD RFOUT VSS 50"]
    lines = []
    swept = False
    for line in LOOK.read_text().splitlines():
        if line.strip() == LOOK_SWEEP:
            # a wider sweep, so that a setting far off its target still shows its deepest point
            lines.append(line.replace(LOOK_SWEEP, WIDE_SWEEP))
            swept = True
        elif line.startswith("CLOAD"):
            lines += back_end
        elif line.startswith("LG "):
            lines.append(f"LG LGIN LGR {bench['lg_nh']:g}n")
        elif line.startswith("RLG "):
            lines.append(f"RLG LGR PAD {2 * math.pi * 500e6 * bench['lg_nh'] * 1e-9 / 40:.4g}")
        elif line.startswith("IREF "):
            lines.append(f"IREF VDD IREF {bench['iref_ua']:g}u")
        else:
            lines.append(line)
    if not swept:
        raise SizingError(f"lna_core_look has no line {LOOK_SWEEP!r} to widen")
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


def trial_folder(folder, ohms):
    return Path(folder) / f"rf{ohms:.0f}"


def feedback_trial(sized, totals, ohms, folder, corners, rounds, log=print):
    """A copy of the sizing with Rf at ohms and its Cn set again, its totals, and whether it meets S11_AIM_DB."""
    trial = copy.deepcopy(sized)
    trial["sizes"]["lna_core"]["RF"] = dict(trial["sizes"]["lna_core"]["RF"], w=RF_WIDTH, l=feedback_length(ohms))
    folder = trial_folder(folder, ohms)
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
                # the build tree holds the rejected step, so the kept one's last build is put back
                restore_build(trial_folder(folder, ohms) / "built")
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

def remembering(function):
    """Runs function with the bench figures remembered for the length of the call."""
    @functools.wraps(function)
    def wrapper(*args, **kwargs):
        global remembered
        remembered = {}
        try:
            return function(*args, **kwargs)
        finally:
            remembered = None
    return wrapper


def set_cn(sized, totals, folder, rounds, log=print):
    """Rounds of layout, extraction and the deepest S11 until each Cn setting sits on its target."""
    core = sized["sizes"]["lna_core"]
    lg = sized["bench"]["lg_nh"] * 1e-9
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    for round_number in range(1, rounds + 1):
        for name, value in zip(("CN0", "CN1", "CN2"), match.steps_from_settings(totals)):
            core[name] = mim(value)
        totals = setting_totals(core)
        path.write_text(json.dumps(sized, indent=2) + "\n")
        build(path)
        measured = deepest(sized, folder / f"round{round_number}")
        log(f"round {round_number}: deepest S11 at " + ", ".join(f"{setting} {measured[setting]:.0f}"
                                                                  for setting in match.SETTINGS) + " MHz")
        if on_target(measured):
            return totals
        totals = corrected_totals(totals, measured, lg)
    raise SizingError(f"Cn is not on target after {rounds} rounds")


@remembering
def size(sizing_path=design.SIZING, out=None, build_folder=BUILD, rounds=ROUNDS, log=print):
    cells, _ = design.load(sizing_path)
    sized = copy.deepcopy(json.loads(Path(sizing_path).read_text()))
    core = sized["sizes"]["lna_core"]
    bench = sized["bench"]

    core.update(pair(core, bench["iref_ua"] * 1e-6))
    sized["sizes"]["buffers"].update(sink_mirror(sized["sizes"]["buffers"]))

    # the pair's bias, on the schematic, before anything is laid out
    build_folder = Path(build_folder)
    reference(sized, build_folder / "bias", log)
    (least, device, corner), _ = bias_margins(sized, build_folder / "bias")
    log(f"bias: least saturation margin {least * 1000:.0f} mV, {device} at {corner}")

    # hand match on the new pair, unless the levers were chosen together (python -m baflin.levers), whose Lg
    # stays and whose Rf is the ceiling
    trial = {**cells["lna_core"], "devices": {name: {**cells["lna_core"]["devices"][name], **core[name]}
                                               for name in cells["lna_core"]["devices"]}}
    best = hand_match(trial, bench)
    if "levers" in sized:
        best = dict(best, rf=sized["levers"]["rf_ohms"])
        log(f"levers: Lg {bench['lg_nh']:g} nH and Rf up to {best['rf']:.0f} ohm as chosen together")
    else:
        bench["lg_nh"] = round(best["lg"] * 1e9, 1)
    incoming_rf = design.high_po_ohms(core["RF"]["w"], core["RF"]["l"]) if core["RF"].get("w") == RF_WIDTH else None
    log(f"hand match: Lg {bench['lg_nh']:g} nH, Rf {best['rf']:.0f} ohm, "
        f"settings {'/'.join(f'{value * 1e12:.3f}' for value in best['setting_totals'])} pF")

    # The extracted rounds start from the Cn that the sizing already has, so that a sizing already on
    # target comes back unchanged. Rounds that start elsewhere can settle on other steps inside the tolerance.
    if all(name in core for name in ("CN0", "CN1", "CN2")):
        totals = setting_totals(core)
    else:
        totals = list(best["setting_totals"])

    # back end and Cn until MB1 settles
    build_folder.mkdir(parents=True, exist_ok=True)
    corners = list(kit.corners())
    for settle in range(1, SETTLE_PASSES + 1):
        followers, back = back_end_case(sized)
        ohms = ladder_ohms(followers, back, corners)
        sized["sizes"]["attenuator"] = ladder_sizes(sized["sizes"]["attenuator"], ohms)
        log(f"ladders: R {ohms:g} ohm with MB1 as {followers[0]['instances']}")
        sized, totals = feedback(sized, totals, best["rf"], incoming_rf, build_folder / f"pass{settle}", corners,
                                 rounds, log)
        incoming_rf = design.high_po_ohms(RF_WIDTH, sized["sizes"]["lna_core"]["RF"]["l"])
        follower_level(sized, build_folder / f"pass{settle}", corners, log)
        count = follower_count(sized, build_folder / f"pass{settle}", corners, log)
        if count == followers[0]["instances"]:
            break
        sized["sizes"]["buffers"]["MB1"]["count"] = count
    else:
        raise SizingError(f"MB1 does not settle in {SETTLE_PASSES} passes")

    sized["source"] = f"written by {GENERATOR}: pair and its replica from the current budget, the bias's " \
                      f"reference on the pair at tt_27 and the supply at 125 C, Lg from the hand match, the ladders' " \
                      f"R from the hand equations, Cn set on the extracted lna_core at tt_27, Rf on S11 and MB1 on " \
                      f"S21 at the seven corners, MV on the follower's headroom"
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
