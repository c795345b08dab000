"""Gain at RFOUT through a follower handover, against the offset between the two branches' currents."""
import argparse
import math
import sys

import numpy as np

from baflin import design, ekv, equations, gmid, hand, noise, sizing

# The incoming branch carries I0 / (1 + exp(-x)) and the outgoing one I0 / (1 + exp(x - d)), so d < 0 turns the
# outgoing branch off ahead of the incoming one. Each curve runs from x = d - REACH to REACH in steps of STEP.
STEP = 0.05
REACH = 8.0
OFFSETS = (-12.0, 2.0)
LIMIT_DB = 0.01

# outgoing and incoming follower, 0 for MB1, in the order VCTRL meets them
HANDOVERS = ((3, 2), (2, 1), (1, 0))
# followers whose path the ACC's isolation cuts during each handover. MB1's switch closes on MB2's rising step at
# about 16 % of it, so MB1 stands cut through most of MB3 to MB2.
ISOLATED = {(3, 2): (0,), (2, 1): (), (1, 0): ()}
CUT_OHMS = 1e9

# ngspice on the circuit of benches/studies/handover.sp with the currents on the logistic, tt_27, fall in dB against d
STUDY_FALLS_DB = {0.0: 0.577, -3.0: 0.067}
STUDY_CURRENT = 3e-3


class HandoverError(ValueError):
    pass


# Cases

def study_case():
    """One 100/0.5 um follower a path, 1 pF gate coupling at 0.8 V, and ladders of 150 ohm series, 300 ohm shunt."""
    followers = [{"instances": 1, "w": 10.0, "nf": 10, "l": 0.5, "sink": hand.IDLE, "c_block": block,
                  "sections": sections} for block, sections in zip((12e-12, 4e-12, 4e-12, 4e-12), (0, 2, 4, 6))]
    followers[0]["sink"] = STUDY_CURRENT
    bench = {"vdd": 1.2, "c_gate": 1e-12, "r_gate": 100e3, "v_gate": 0.8, "r_ladder": 150.0, "r_load": 50.0}
    return {"followers": followers, "bench": bench}


def ladder_ohms(attenuator):
    """R of the attenuator's R-2R ladders, which must all be built on the same R."""
    series = [design.resistor_ohms(device) for name, device in attenuator["devices"].items() if name.startswith("RSE")]
    shunt = [design.resistor_ohms(device) for name, device in attenuator["devices"].items() if name.startswith("RSH")]
    if not series or not shunt:
        raise HandoverError("the attenuator has no series or shunt legs")
    resistance = float(np.mean(series))
    if max(abs(value / resistance - 1) for value in series) > 0.01 or \
            max(abs(value / (2 * resistance) - 1) for value in shunt) > 0.01:
        raise HandoverError("the attenuator's legs are not one R-2R ladder within 1 %")
    return resistance


def sized_case(sizing_path=design.SIZING):
    """The committed followers, sinks, gate coupling and ladders, as sizing.back_end_case() reads them."""
    cells, sized = design.load(sizing_path)
    followers, bench = sizing.back_end_case(sized)
    return {"followers": followers, "bench": dict(bench, r_ladder=ladder_ohms(cells["attenuator"]))}


# Follower at its current

def swept_device(follower, corner, gate):
    """A follower's small-signal values from the kit's sweep at its source level, or idle as hand.py has it.

    We read gm, gds, Cgs and Cgd from the gm/ID tables rather than the EKV fit. From 2 to 3 mA the fit's gm
    rises 15 % and the kit's 6 %, and the fit's gds = I / VA is two thirds of the kit's at 3 mA and a
    seventh at 0.1 mA. The fall at a handover comes from that curvature of gain in current, so the fit
    gave 0.37 dB where ngspice gives 0.58.

    Below the tables' lowest IC the device is in weak inversion, so gm, gmb and gds are the lowest row's
    scaled with the current. Its source rises towards the idle level as the current falls, so the
    capacitances move from the lowest row to the idle state's, linearly in log current. A hard switch
    between the two at IDLE shows up as a step of 0.01 dB in the gain, which would pass for a fall.
    """
    idle = hand.follower_device(dict(follower, sink=0.0), corner, gate)
    if follower["sink"] <= hand.IDLE:
        return idle
    instances = int(follower["instances"])
    width = follower["w"] * follower["nf"]
    length = follower["l"]
    current = follower["sink"] / instances
    entry = gmid.table_of(noise.FOLLOWER_KIND, length, corner, noise.FOLLOWER_VSB)
    floor = entry["ic"][0] * (1 + 1e-9) * entry["i_spec_sq"] * width / length
    point = noise.operating_point(noise.FOLLOWER_KIND, width, length, max(current, floor), corner,
                                  noise.FOLLOWER_VSB)
    scale = min(current / floor, 1.0)
    values = {name: point[name] * scale * instances for name in ("gm", "gmb", "gds")}
    share = min(math.log(follower["sink"] / hand.IDLE) / math.log(floor * instances / hand.IDLE), 1.0)
    for name in ("cgs", "cgd", "cj"):
        values[name] = idle[name] + share * (point[name] * instances - idle[name])
    values["ic"] = current / (entry["i_spec_sq"] * width / length)
    return values


# Gain through a handover

def lattice(offset):
    """Offset d in steps of STEP; d must lie on the grid so that both branches share one table."""
    steps = round(offset / STEP) if math.isfinite(offset) else None
    if steps is None or abs(offset - steps * STEP) > 1e-6:
        raise HandoverError(f"offset {offset} is not a multiple of {STEP}")
    return steps


class Handover:
    """One handover of a case at a corner, with both branches tabulated on the grid of x as it is needed."""

    def __init__(self, case, corner, outgoing, incoming, isolated=()):
        self.followers = case["followers"]
        self.bench = case["bench"]
        self.corner = corner
        self.outgoing, self.incoming = outgoing, incoming
        if outgoing == incoming or not {outgoing, incoming} <= set(range(len(self.followers))):
            raise HandoverError(f"no handover from follower {outgoing} to {incoming}")
        self.current = max(follower["sink"] for follower in self.followers)
        idle = hand.with_sinks(self.followers, [hand.IDLE] * len(self.followers))
        self.idle = hand.paths(idle, self.bench, corner, device_of=swept_device)
        for position in isolated:
            if position in (outgoing, incoming):
                raise HandoverError(f"follower {position} carries the handover and cannot be cut")
            # an open series switch: no signal and no load at RFOUT
            record = self.idle[position]
            self.idle[position] = dict(record, gain_follower=0 * record["gain_follower"],
                                       z_follower=0 * record["z_follower"] + CUT_OHMS)
        self.branches = {outgoing: {}, incoming: {}}

    def branch(self, position, steps):
        """Thevenin gain and impedance of one branch with x (or d - x) at steps times STEP on its logistic."""
        found = self.branches[position]
        if steps not in found:
            follower = dict(self.followers[position], sink=self.current / (1 + math.exp(-steps * STEP)))
            record = hand.paths([follower], self.bench, self.corner, device_of=swept_device)[0]
            found[steps] = (record["gain_follower"][0], record["z_follower"][0])
        return found[steps]

    def gain_db(self, offset):
        """(x, gain from LNAOUT to RFOUT in dB) over the curve for offset d."""
        shift = lattice(offset)
        reach = round(REACH / STEP)
        steps = np.arange(shift - reach, reach + 1)
        records = list(self.idle)
        for position, arguments in ((self.incoming, steps), (self.outgoing, shift - steps)):
            values = np.array([self.branch(position, int(step)) for step in arguments])
            records[position] = dict(records[position], gain_follower=values[:, 0], z_follower=values[:, 1])
        response = equations.back_end(np.array([hand.FREQ]), records, self.bench["r_load"])
        return steps * STEP, equations.db(response["gain"])

    def fall_db(self, offset):
        return fall_db(self.gain_db(offset)[1])


def gain_db(case, corner, outgoing, incoming, offset):
    return Handover(case, corner, outgoing, incoming).gain_db(offset)


def fall_db(gains):
    """Largest fall of a gain curve from any point to any later one, in dB; 0 if it never falls."""
    try:
        values = np.asarray(gains, dtype=float)
    except (TypeError, ValueError) as error:
        raise HandoverError(f"the gain curve is not numbers: {error}") from error
    if values.ndim != 1 or values.size == 0:
        raise HandoverError(f"the gain curve must be a non-empty list, not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise HandoverError("the gain curve holds a NaN or an infinity")
    return float(np.max(np.maximum.accumulate(values) - values))


def handover_fall_db(case, corner, outgoing, incoming, offset):
    return Handover(case, corner, outgoing, incoming).fall_db(offset)


# Windows

def name(outgoing, incoming):
    return f"MB{outgoing + 1} to MB{incoming + 1}"


def widest_run(offsets, within):
    """(lowest, highest) offset of the longest run that stays within the limit, or None."""
    best, start = None, None
    for index, inside in enumerate([*within, False]):
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return None if best is None else (float(offsets[best[0]]), float(offsets[best[1]]))


def window(case, corner, limit_db=LIMIT_DB, isolated=None):
    """For each handover, the range of d within OFFSETS over which the fall stays within limit_db, or None.

    isolated maps a handover to the followers cut from RFOUT during it, ISOLATED by default.
    """
    isolated = ISOLATED if isolated is None else isolated
    offsets = np.round(np.arange(lattice(OFFSETS[0]), lattice(OFFSETS[1]) + 1) * STEP, 6)
    found = {}
    for outgoing, incoming in HANDOVERS:
        handover = Handover(case, corner, outgoing, incoming, isolated.get((outgoing, incoming), ()))
        found[name(outgoing, incoming)] = widest_run(offsets, [handover.fall_db(offset) <= limit_db
                                                              for offset in offsets])
    return found


def span(found):
    if found is None:
        return "none"
    low, high = found
    edge = "" if OFFSETS[0] < low and high < OFFSETS[1] else " (scan edge)"
    return f"{low:+.2f} to {high:+.2f}{edge}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.handover")
    parser.add_argument("--sizing", default=str(design.SIZING))
    parser.add_argument("--limit-db", type=float, default=LIMIT_DB)
    args = parser.parse_args(argv)

    try:
        study = Handover(study_case(), "tt_27", 1, 0)
        print("study deck, MB2 to MB1 at tt_27")
        for offset, spice in STUDY_FALLS_DB.items():
            print(f"  d {offset:+.0f}: fall {study.fall_db(offset):.3f} dB, ngspice {spice:.3f} dB")

        case = sized_case(args.sizing)
        print(f"sized back end, R {case['bench']['r_ladder']:.0f} ohm, "
              f"range of d with a fall within {args.limit_db:g} dB")
        print(f"{'corner':<8} " + " ".join(f"{name(*pair):<20}" for pair in HANDOVERS))
        for corner in ekv.corners():
            found = window(case, corner, args.limit_db)
            print(f"{corner:<8} " + " ".join(f"{span(found[name(*pair)]):<20}" for pair in HANDOVERS))
    except (HandoverError, design.DesignError, sizing.SizingError, ekv.ModelError, gmid.GmidError) as error:
        print(f"handover: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
