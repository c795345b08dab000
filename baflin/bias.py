"""Hand figures of lna_core's pair bias: the PTAT core, the reference, the replica and the currents they draw.

The core is a beta multiplier: MC2 is several MC1 in parallel with RC in its source, and the pfet mirror MC3,
MC4 forces equal currents, so the loop settles where VGS(MC1) - VGS(MC2) = I RC. The reference diode MY takes
a PTAT share from MO less an IREF share through MI. MQ copies it into the diode MRQ, a scaled copy of ML2,
and the amplifier holds the replica's drain VR on MRQ's VQ, so MRP and MR carry the reference times the
width ratios and ML1, at MR's own gate and drain voltage, carries that times ML1 over MR.
"""
import math

import numpy as np
from scipy.optimize import brentq

from baflin import design, ekv, gmid, kit

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


class BiasError(ValueError):
    pass


def width(device):
    return device["w"] * device["nf"] * int(device.get("count", 1))


def ratio(devices, output, reference):
    """Current of output over reference in a mirror of equal lengths."""
    out, ref = devices[output], devices[reference]
    if not math.isclose(out["l"], ref["l"]) or out["kind"] != ref["kind"]:
        raise BiasError(f"{output} and {reference} are not a mirror of one kind and length")
    return width(out) / width(ref)


def vgs(device, current, corner, vds=gmid.VDS):
    """VGS (VSG for a pfet) of a device at a drain current and drain voltage, from the device tables.

    The tables hold VDS at 0.6 V, and a lower drain voltage asks a little more of the gate, gds / gm per volt.
    """
    table = gmid.table_of(device["kind"], device["l"], corner)
    level = current / (table["i_spec_sq"] * width(device) / device["l"])
    found = gmid.lookup(device["kind"], device["l"], corner, "vgs", level)
    drain = gmid.lookup(device["kind"], device["l"], corner, "gds_id", level) / gmid.lookup(
        device["kind"], device["l"], corner, "gm_id", level)
    return found - drain * (vds - gmid.VDS)


def core_current(devices, corner):
    """Branch current of the beta multiplier at a corner.

    MC2's source sits I RC above the bulk, which raises its VGS by gmb/gm of that, so the loop settles where
    VGS(MC1) - VGS(MC2) = I RC (1 + gmb/gm). MC1's drain sits at its own gate and MC2's at VDD less MC3's VSG.
    """
    temp = ekv.params(NFET, 0.15, corner)["temp"]
    vdd = kit.corners()[corner]["vdd"]
    # the fit has gmb/gm at 0.5 um, the nearest length it holds
    body = ekv.params(NFET, 0.5, corner)["gmb_ratio"]
    resistor = devices["RC"]
    ohms = design.high_po_ohms(resistor["w"], resistor["l"], temp)
    small, large = devices["MC1"], devices["MC2"]
    if width(large) <= width(small):
        raise BiasError("MC2 must be wider than MC1 for the core to have a state with current")

    def error(current):
        gate = vgs(small, current, corner)
        gate = vgs(small, current, corner, gate)
        source = current * ohms
        drain = vdd - vgs(devices["MC3"], current, corner) - source
        return gate - vgs(large, current, corner, drain) - source * (1 + body)

    # the search stays where all three devices are inside their tables
    spans = []
    for device in (small, large, devices["MC3"]):
        table = gmid.table_of(device["kind"], device["l"], corner)
        unit = table["i_spec_sq"] * width(device) / device["l"]
        spans.append((table["ic"][0] * unit, table["ic"][-1] * unit))
    low, high = max(span[0] for span in spans) * 1.0001, min(span[1] for span in spans) * 0.9999
    try:
        return brentq(error, low, high)
    except ValueError:
        raise BiasError(f"the core has no operating point inside the device tables at {corner}") from None


def early(device, current, corner):
    """gds / ID of a device at a drain current, from the tables."""
    table = gmid.table_of(device["kind"], device["l"], corner)
    level = current / (table["i_spec_sq"] * width(device) / device["l"])
    return gmid.lookup(device["kind"], device["l"], corner, "gds_id", level)


def reference_current(devices, iref, corner):
    """Current of the reference diode MY: MO's PTAT share less MI's share of IREF.

    Each mirror output runs at the diode MY's voltage rather than at its own input's, which its gds / ID
    corrects, so the figure is found by a few passes from the plain ratios.
    """
    core = core_current(devices, corner)
    vdd = kit.corners()[corner]["vdd"]
    ptat = core * ratio(devices, "MO", "MC3")
    share = iref * ratio(devices, "MI", "MU1")
    for _ in range(4):
        found = ptat - share
        if found <= 0:
            raise BiasError(f"the IREF share exceeds the PTAT share at {corner}, so the reference carries nothing")
        node = vgs(devices["MY"], found, corner)
        source_side = vgs(devices["MC3"], core, corner)
        ptat = core * ratio(devices, "MO", "MC3") * (
            1 + early(devices["MC3"], core, corner) * (vdd - node - source_side))
        ptat_side = vgs(devices["MU1"], iref, corner)
        share = iref * ratio(devices, "MI", "MU1") * (1 + early(devices["MU1"], iref, corner) * (node - ptat_side))
    return ptat - share


def replica_current(devices, iref, corner):
    """MRQ's current: MY's copied by MQ, whose drain sits at VQ (VDD less MRQ's VSG) rather than at MY's gate."""
    reference = reference_current(devices, iref, corner)
    vdd = kit.corners()[corner]["vdd"]
    found = reference * ratio(devices, "MQ", "MY")
    for _ in range(3):
        drain = vdd - vgs(devices["MRQ"], found, corner)
        found = reference * ratio(devices, "MQ", "MY") * (
            1 + early(devices["MY"], reference, corner) * (drain - vgs(devices["MY"], reference, corner)))
    return found


def pair_current(devices, iref, corner):
    """ML1's current: MRQ's, scaled by MRP over MRQ and by ML1 over MR."""
    return replica_current(devices, iref, corner) * width(devices["MRP"]) / width(devices["MRQ"]) * width(
        devices["ML1"]) / width(devices["MR"])


def own_current(devices, iref, corner):
    """What the bias draws from VDD besides IREF and the pair: the core, MO, MRQ, MRP, the level shifters and the
    amplifier's tail. The start-up sense branch MU3 is left out, since it carries only MU2's trickle."""
    core = core_current(devices, corner)
    replica = replica_current(devices, iref, corner)
    drawn = 2 * core + core * ratio(devices, "MO", "MC3") + replica
    drawn += replica * width(devices["MRP"]) / width(devices["MRQ"])
    for name in ("MBR", "MBQ"):
        drawn += core * ratio(devices, name, "MC3")
    return drawn + core * ratio(devices, "MT", "MC1")


def slope(devices, iref, cold="tt_m40", hot="tt_125"):
    """Exponent s of the pair current against absolute temperature between two corners, I ~ T^s."""
    currents = [pair_current(devices, iref, corner) for corner in (cold, hot)]
    temps = [ekv.params(NFET, 0.15, corner)["temp"] + 273.15 for corner in (cold, hot)]
    return float(np.log(currents[1] / currents[0]) / np.log(temps[1] / temps[0]))
