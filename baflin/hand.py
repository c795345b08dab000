"""Hand figures of the block from the equations: the paper's claims, the ladders' load, fault shifts, linearity."""
import argparse
import sys

import numpy as np

from baflin import cases, ekv, equations, match

IDLE = 1e-9
FREQ = 500e6
TONE_SPACING = 10e6
ACC_ALLOWANCE = 0.4e-3


# Followers and paths

def follower_device(follower, corner, gate):
    """Small-signal values of a follower's instances together, at its sink current or idle."""
    instances = int(follower["instances"])
    width = follower["w"] * follower["nf"]
    if follower["sink"] <= IDLE:
        single = ekv.idle("nfet_03v3_nvt", width, follower["l"], gate, corner)
    else:
        single = ekv.point("nfet_03v3_nvt", width, follower["l"], follower["sink"] / instances, corner)
    return {name: value * instances if name != "ic" else value for name, value in single.items()}


def with_sinks(followers, sinks):
    return [dict(follower, sink=sink) for follower, sink in zip(followers, sinks)]


def paths(followers, bench, corner, freq=FREQ, r_ladder=None, open_leg=None, isolate_idle=False,
          device_of=follower_device):
    """Path records for equations.back_end(); open_leg opens one shunt leg of the six-section ladder.

    isolate_idle stands for a switch that grounds an idle follower's gate, so
    its feedthrough is gone and its output impedance stays. device_of gives a
    follower's small-signal values, from the EKV fit unless told otherwise.
    """
    resistance = bench["r_ladder"] if r_ladder is None else r_ladder
    built = []
    for follower in followers:
        device = device_of(follower, corner, bench["v_gate"])
        gain, impedance = equations.follower(np.array([freq]), device, bench["c_gate"], bench["r_gate"])
        if isolate_idle and follower["sink"] <= IDLE:
            gain = 0 * gain
        sections = int(follower["sections"])
        leg = open_leg if sections == 6 else None
        built.append({
            "gain_follower": gain,
            "z_follower": impedance,
            "c_block": follower["c_block"],
            "ladder": equations.ladder(resistance, sections, leg),
        })
    return built


def state_sinks(on, current, count=4):
    """Sink currents with follower `on` (0 to 3) carrying the current and the rest idle."""
    return [current if position == on else IDLE for position in range(count)]


def handover_sinks(outgoing, incoming, current, count=4):
    return [current / 2 if position in (outgoing, incoming) else IDLE for position in range(count)]


def back_end_at(followers, bench, corner, sinks, freq=FREQ, **options):
    return equations.back_end(np.array([freq]), paths(with_sinks(followers, sinks), bench, corner, freq, **options),
                              bench["r_load"])


# The paper's claims and the ladders' load

def ladder_study(followers, bench, corner, resistances, freq=FREQ, isolate_idle=False):
    """Path attenuations, impedance at RFOUT in every state, and the S21 that the ladders cost."""
    current = max(follower["sink"] for follower in followers)
    rows = []
    for resistance in resistances:
        states = {}
        for on in range(4):
            response = back_end_at(followers, bench, corner, state_sinks(on, current), freq, r_ladder=resistance,
                                   isolate_idle=isolate_idle)
            states[f"MB{on + 1}"] = response
        for outgoing in (1, 2, 3):
            response = back_end_at(followers, bench, corner, handover_sinks(outgoing, outgoing - 1, current), freq,
                                   r_ladder=resistance, isolate_idle=isolate_idle)
            states[f"MB{outgoing + 1}/MB{outgoing}"] = response

        # MB1 alone, with no ladder at RFOUT at all
        alone = equations.back_end(np.array([freq]),
                                   paths(with_sinks(followers[:1], [current]), bench, corner, freq), bench["r_load"])
        top = float(equations.db(states["MB1"]["gain"][0]))
        rows.append({
            "r": resistance,
            "gain_mb1_db": top,
            "ladder_cost_db": float(equations.db(alone["gain"][0])) - top,
            "attenuation_db": {name: float(equations.db(state["gain"][0])) - top
                               for name, state in states.items() if name != "MB1"},
            "z_out": {name: complex(state["z_out"][0]) for name, state in states.items()},
            "s22_db": {name: float(equations.db(state["s22"][0])) for name, state in states.items()},
        })
    return rows


def fault_shifts(followers, bench, corner, freq=FREQ, r_ladder=None):
    """Rise of the minimum gain, and fall of the range, with each shunt leg of the -30 dB ladder open."""
    current = max(follower["sink"] for follower in followers)
    result = {}
    for isolate in (False, True):
        def gain(on, leg=None):
            response = back_end_at(followers, bench, corner, state_sinks(on, current), freq,
                                   r_ladder=r_ladder, open_leg=leg, isolate_idle=isolate)
            return float(equations.db(response["gain"][0]))

        base_range = gain(0) - gain(3)
        legs = []
        for leg in range(6):
            opened_range = gain(0, leg) - gain(3, leg)
            legs.append({"leg": leg, "min_gain_rise_db": gain(3, leg) - gain(3), "range_db": opened_range,
                         "range_fall_db": base_range - opened_range})
        worst = max(legs, key=lambda row: row["range_fall_db"])
        result["isolated" if isolate else "feedthrough"] = {"range_db": base_range, "legs": legs, "worst_leg": worst["leg"]}
    return result


# Linearity, S21 and current together

def follower_load(followers, bench, corner, sinks, freq=FREQ, on=0):
    """Impedance that follower `on` drives: its DC block, then RFOUT with the other paths and the load."""
    built = paths(with_sinks(followers, sinks), bench, corner, freq)
    others = [path for position, path in enumerate(built) if position != on]
    w = 2 * np.pi * freq
    rest = equations.back_end(np.array([freq]), others, bench["r_load"]) if others else None
    rfout = parallel_load(rest["z_out"][0], bench["r_load"]) if rest else bench["r_load"]
    return 1 / (1j * w * built[on]["c_block"]) + rfout


def source_load(followers, bench, corner, sinks, device, freq, on=0):
    """All that loads the source of follower `on`: its own gds and junction, and what follower_load() gives."""
    w = 2 * np.pi * freq
    outside = follower_load(followers, bench, corner, sinks, freq, on)
    return 1 / (device["gds"] + 1j * w * device["cj"] + 1 / outside)


def parallel_load(first, second):
    return 1 / (1 / first + 1 / second)


def follower_linearity(followers, bench, corner, freq=FREQ):
    """MB1 at maximum gain: IIP3 and sink-limited swing as amplitudes at LNAOUT, with its load and gate coupling."""
    current = max(follower["sink"] for follower in followers)
    sinks = state_sinks(0, current)
    load = follower_load(followers, bench, corner, sinks, freq)
    mb1 = with_sinks(followers, sinks)[0]
    device = follower_device(mb1, corner, bench["v_gate"])
    loaded = equations.follower_loaded(freq, device, bench["c_gate"], bench["r_gate"], load)
    gate_ratio = abs(loaded["gate"][0])

    instances = int(mb1["instances"])
    single = ekv.taylor("nfet_03v3_nvt", mb1["w"] * mb1["nf"], mb1["l"], current / instances, corner)
    # the source pulls the current down by (gm + gmb) per volt, so the body factor is 1 + gmb/gm
    body = 1 + ekv.params("nfet_03v3_nvt", mb1["l"], corner)["gmb_ratio"]
    spacing = TONE_SPACING
    loads = {name: source_load(followers, bench, corner, sinks, device, frequency)
             for name, frequency in (("fund", freq), ("diff", spacing), ("sum", 2 * freq + spacing))}
    at_gate = equations.follower_iip3_volterra(tuple(instances * term for term in single), body, loads)

    # the sink sets the largest downward swing at the source, current times load
    source_per_lnaout = abs(loaded["source"][0])
    return {
        "iip3": at_gate / gate_ratio,
        "swing": current * abs(load) / source_per_lnaout,
        "load": load,
        "gate_ratio": gate_ratio,
    }


def budget(input_case, back_case, corner, freq=FREQ):
    """S21, IIP3 and supply current of the signal path at maximum gain, at one corner."""
    bench = back_case["bench"]
    followers = back_case["followers"]
    current = max(follower["sink"] for follower in followers)
    sinks = state_sinks(0, current)
    w = 2 * np.pi * freq
    follower = follower_linearity(followers, bench, corner, freq)

    # the followers' load on LNAOUT
    admittance = 0j
    for position, each in enumerate(with_sinks(followers, sinks)):
        device = follower_device(each, corner, bench["v_gate"])
        own_load = follower["load"] if position == 0 else 1 / (1j * w * each["c_block"]) + bench["r_load"]
        admittance += equations.follower_loaded(freq, device, bench["c_gate"], bench["r_gate"], own_load)["admittance"][0]

    # input pair and match
    cell = cases.case_cell(input_case)
    parts = match.input_parts(cell, input_case["bench"], corner)
    parts["c_load"] = admittance.imag / w
    source = dict(match.SOURCE, lg=input_case["bench"]["lg"])
    front = equations.match(np.array([freq]), parts, source, input_case["bench"]["setting"])
    back = back_end_at(followers, bench, corner, sinks, freq)
    to_rfout = front["to_lnaout"][0] * back["gain"][0]

    # third-order terms of the pair, ML2 driven through the Cc divider
    ml1, ml2 = cell["devices"]["ML1"], cell["devices"]["ML2"]
    nfet = ekv.taylor(ml1["kind"], ml1["w"] * ml1["nf"], ml1["l"], parts["current"], corner)
    pfet = ekv.taylor(ml2["kind"], ml2["w"] * ml2["nf"], ml2["l"], parts["current"], corner)
    coupling = parts["cc"] / (parts["cc"] + parts["ml2"]["cgs"] + parts["ml2"]["cgd"])
    pair_at_emf = equations.pair_iip3(nfet, pfet, coupling) / abs(front["to_gate"][0])

    follower_at_emf = follower["iip3"] / abs(front["to_lnaout"][0])
    total = equations.cascade_amplitude(pair_at_emf, follower_at_emf)
    swing_at_emf = follower["swing"] / abs(front["to_lnaout"][0])

    supply = parts["current"] + sum(sinks) + ACC_ALLOWANCE + input_case["bench"]["iref"]
    return {
        "corner": corner,
        "s21_db": float(equations.db(2 * to_rfout)),
        "to_lnaout_db": float(equations.db(front["to_lnaout"][0])),
        "back_end_db": float(equations.db(back["gain"][0])),
        "iip3_dbm": float(equations.available_dbm(total)),
        "iip3_pair_dbm": float(equations.available_dbm(pair_at_emf)),
        "iip3_follower_dbm": float(equations.available_dbm(follower_at_emf)),
        "swing_limit_dbm": float(equations.available_dbm(swing_at_emf)),
        "load_ohm": float(abs(follower["load"])),
        "supply_ma": supply * 1e3,
        "pair_ma": parts["current"] * 1e3,
    }


def trade(input_case, back_case, corners, instances, sinks, resistances):
    """S21 at its lowest corner, IIP3 at the highest-gain corner and supply, over MB1's size, sink and R."""
    rows = []
    for count in instances:
        for sink in sinks:
            for resistance in resistances:
                followers = [dict(follower) for follower in back_case["followers"]]
                followers[0].update(instances=count, sink=sink)
                trial = dict(back_case, followers=followers, bench=dict(back_case["bench"], r_ladder=resistance))
                found = [budget(input_case, trial, corner) for corner in corners]
                lowest = min(found, key=lambda row: row["s21_db"])
                highest = max(found, key=lambda row: row["s21_db"])
                rows.append({"instances": count, "sink_ma": sink * 1e3, "r": resistance,
                             "s21_low_db": lowest["s21_db"], "low_corner": lowest["corner"],
                             "s21_high_db": highest["s21_db"], "high_corner": highest["corner"],
                             "iip3_at_high_dbm": highest["iip3_dbm"], "supply_ma": highest["supply_ma"]})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.hand")
    parser.add_argument("--input-case", default=str(cases.CASES / "lna_core.json"))
    parser.add_argument("--back-case", default=str(cases.CASES / "followers_max_gain.json"))
    parser.add_argument("--corner", action="append", help="corners for the budget (default: all seven)")
    args = parser.parse_args(argv)

    try:
        input_case = cases.load_case(args.input_case)
        back_case = cases.load_case(args.back_case)
        corners = args.corner or [name for name in ekv.corners()]
        bench, followers = back_case["bench"], back_case["followers"]

        for isolate in (False, True):
            print(f"== ladders, tt_27, idle gates {'grounded' if isolate else 'coupled'} ==")
            for row in ladder_study(followers, bench, "tt_27", (75.0, 100.0, 150.0, 200.0, 300.0, 450.0, 600.0),
                                    isolate_idle=isolate):
                attenuation = " ".join(f"{name}:{value:.1f}" for name, value in row["attenuation_db"].items())
                impedance = " ".join(f"{name}:{abs(value):.0f}" for name, value in row["z_out"].items())
                s22 = " ".join(f"{name}:{value:.1f}" for name, value in row["s22_db"].items())
                print(f"R {row['r']:.0f}: MB1 path {row['gain_mb1_db']:.2f} dB, "
                      f"ladders cost {row['ladder_cost_db']:.2f} dB")
                print(f"  attenuation dB {attenuation}")
                print(f"  |Zout| ohm {impedance}")
                print(f"  S22 dB {s22}")

        for resistance in (150.0, 300.0):
            print(f"== fault shifts, tt_27, R {resistance:.0f} ==")
            for mode, data in fault_shifts(followers, bench, "tt_27", r_ladder=resistance).items():
                legs = " ".join(f"{row['leg']}:{row['min_gain_rise_db']:.2f}/{row['range_fall_db']:.2f}"
                                for row in data["legs"])
                print(f"{mode}: range {data['range_db']:.2f} dB, leg:rise/fall {legs}, worst leg {data['worst_leg']}")

        print("== budget at maximum gain ==")
        for corner in corners:
            row = budget(input_case, back_case, corner)
            print(" ".join(f"{key}={value:.2f}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in row.items()))
        print("== trade over the corners: MB1 instances, sink, R ==")
        for row in trade(input_case, back_case, corners, (2, 4, 6), (2.4e-3, 3.0e-3, 3.6e-3), (150.0, 300.0)):
            print(" ".join(f"{key}={value:.2f}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in row.items()))
    except (cases.CaseError, ekv.ModelError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
