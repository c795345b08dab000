"""Noise figure at maximum gain, 500 MHz, low Cn setting: ngspice's budget by group, a hand model of it, and levers.

The hand model is a nodal solve of the whole path at 500 MHz. Every device's small-signal values and channel
noise factor come from the device tables at its own drain current, the wiring of lna_core enters as lumped
values read from the extraction, and each noise current is injected where it sits, so Rf's feedback, the
Miller path and the back end all act on it as they act on the signal.
"""
import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from baflin import bias, design, ekv, equations, extraction, gmid, kit, match, short, sizing, switch

BOLTZMANN = ekv.BOLTZMANN
T0 = 290.0
SOURCE_OHMS = 50.0
FREQ = 500e6
BUILD = design.ROOT / "build" / "noise"
BACK_END = (short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice")
SUM_TOLERANCE = 0.01

# the comparison with ngspice
NF_LIMIT_DB = 0.5
SHARE_LIMIT = 0.30
LARGEST = 3
CORNERS = ("ss_125", "tt_27")
LEVER_CORNERS = ("ss_125", "tt_125", "ff_125", "tt_27")

GROUPS = ("ML1 channel", "ML2", "Cn switches", "MR mirror", "pair bias", "Rf", "RB1", "RB2", "wiring rfin",
          "wiring cn", "wiring vss", "wiring other", "Lg loss", "bond wire", "back end buffers", "back end attenuator")
ROLES = {"ML1": "ML1 channel", "ML2": "ML2", "MR": "MR mirror", "bias": "pair bias", "MS": "Cn switches", "RF": "Rf",
         "RB1": "RB1", "RB2": "RB2"}
WIRING = {"rfin": "wiring rfin", "cn": "wiring cn", "vss": "wiring vss"}

# lumped wiring of the hand model: the resistance from a port to a set of terminals tied together
WIRING_PATHS = {
    "gate": "RFIN port to ML1 gates",
    "cc": "RFIN port to CC plates",
    "cf": "RFIN port to CF plate",
    "cn0_top": "RFIN port to CN0 plate",
    "cn1_top": "RFIN port to CN1 plate",
    "cn2_top": "RFIN port to CN2 plate",
    "cn0_bottom": "VSS port to CN0 plate",
    "cn1": "CN1 plate to MS1 drains",
    "cn2": "CN2 plate to MS2 drains",
    "ms1_source": "VSS port to MS1 sources",
    "ms2_source": "VSS port to MS2 sources",
    "ml1_source": "VSS port to ML1 sources",
    "ml1_bulk": "VSS port to ML1 bulk",
    "ml1_drain": "LNAOUT port to ML1 drains",
    "ml2_drain": "LNAOUT port to ML2 drains",
    "ml2_source": "VDD port to ML2 sources",
    "ml2_gate": "CC plates to ML2 gates",
}
# where the wiring capacitance of each extracted net lands in the hand model; None is AC ground
PLACES = {"RFIN": "rfin", "LNAOUT": "lnaout", "gp": "gp_plate", "fb": "fb", "x1": "cn1", "x2": "cn2",
          "IREF": "iref", "VSS": None, "VDD": None, "SW1": None, "SW2": None,
          # the bias's nets are quiet at 500 MHz, NB being held by MCB
          **dict.fromkeys(extraction.GROUPS["bias"])}
SHORT_OHMS = 1e-3

# The followers' source sits about 0.6 V above the substrate, so they are read from the 0.7 V tables
FOLLOWER_VSB = 0.7
FOLLOWER_KIND = "nfet_03v3_nvt"
# MB1's series switch, closed at maximum gain with its gate at VDD
CLOSED_AT_MAX_GAIN = ("MX1",)

# levers
# A PTAT reference is set at 27 C, so the pair current tilts with temperature: +20 % at 125 C, about the
# step that the supply line leaves at ff_125 (0.27 to 0.34 mA on 1.6 mA).
PTAT_TILT = 0.2
LEVER_LG_NH = (18.0, 22.0, 27.0, 33.0, 39.0)
LEVER_RF_OHMS = tuple(range(2000, 12001, 1000)) + (7950,)
NAMED_MATCH = (27.0, 7950.0)
SWITCH_SCALES = (0.5, 2.0, 4.0)
ML2_FINGERS = (20, 30, 50)
# Cn is set again as make size sets it, each setting's deepest S11 on its target at tt_27, but to 1 MHz
CN_CORNER = "tt_27"
CN_ROUNDS = 8
CN_TOLERANCE_MHZ = 1.0
CN_SCAN_HZ = np.arange(350e6, 1100e6 + 1, 1e6)


class NoiseError(ValueError):
    pass


def noise_factor(output_density, gain_squared):
    """F from the output noise density (V^2/Hz) and |H|^2 from the source EMF, with the source at T0."""
    if not (math.isfinite(output_density) and output_density >= 0 and math.isfinite(gain_squared)
            and gain_squared > 0):
        raise NoiseError(f"cannot form F from an output noise of {output_density} and |H|^2 of {gain_squared}")
    return 1 + output_density / (gain_squared * 4 * BOLTZMANN * T0 * SOURCE_OHMS)


def db(factor):
    return 10 * math.log10(factor)


def extracted_text(path=None):
    path = Path(path or short.EXTRACTED)
    if not path.exists():
        raise NoiseError(f"no extraction {path}; run make netlist layout and signoff extract signoff/vglna.toml "
                         f"lna_core first")
    return path.read_text()


# ngspice's budget

CONTROL = """
.control
set numdgt = 7
set sqrnoise
ac lin 1 500meg 500meg
let gain = mag(v(rfout) / v(emf))
set plot_gain = $curplot

* one summary point gives each generator's density at 500 MHz, squared with sqrnoise
noise v(rfout) vs lin 1 500meg 500meg 1
setplot noise1
let gain_squared = {$plot_gain}.gain ^ 2
print all > contributions.txt
.endc

.end
"""


def contributions(text):
    """Output noise density of each generator (V^2/Hz), the total and |H|^2 from ngspice's print of noise1.

    A device prints its total and its parts (NAME.id, NAME_thermal and so on); only the totals are kept.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        matched = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not matched:
            raise NoiseError(f"line {number}: cannot read the noise line {line!r}")
        name, value = matched.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise NoiseError(f"line {number}: cannot read the value in {line!r}") from None
        if not math.isfinite(values[name]) or values[name] < 0:
            raise NoiseError(f"line {number}: {line.strip()!r} is not a noise density")
    for name in ("onoise_spectrum", "gain_squared"):
        if name not in values:
            raise NoiseError(f"no {name} in the noise output")

    def part(name):
        return any(name[:cut] in values for cut in (name.rfind("."), name.rfind("_")) if cut > 0)

    generators = {name: value for name, value in values.items()
                  if name.startswith("onoise") and name != "onoise_spectrum" and not part(name)}
    parts = {name: {other[len(name) + 1:]: value for other, value in values.items()
                    if other.startswith(name) and other[len(name):len(name) + 1] in (".", "_")}
             for name in generators}
    if not generators:
        raise NoiseError("no noise generator in the noise output")
    total = values["onoise_spectrum"]
    summed = sum(generators.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"the generators sum to {summed:.4g} V^2/Hz against a total of {total:.4g}")
    return generators, total, values["gain_squared"], parts


def wiring_groups(text):
    """Net group of every wiring resistor by name; a resistor between two groups is refused."""
    found = {}
    for name, first, second, _ in extraction.parasitic_resistors(text):
        groups = {extraction.group_of(first), extraction.group_of(second)}
        if len(groups) != 1:
            raise NoiseError(f"the wiring resistor {name} joins the groups {' and '.join(sorted(groups))}")
        found[name] = groups.pop()
    return found


def label(generator, roles, wiring):
    """The budget group of one ngspice noise generator of the short noise bench."""
    matched = re.fullmatch(r"onoise_r\.x1\.(rw\d+)", generator)
    if matched:
        name = "R" + matched.group(1)[1:]
        if name not in wiring:
            raise NoiseError(f"{generator}: no such wiring resistor in the extraction")
        return WIRING.get(wiring[name], "wiring other")
    matched = re.match(r"onoise(?:\.m|_r)\.x1\.(x\d+)\.", generator)
    if matched:
        name = "X" + matched.group(1)[1:]
        if name not in roles or roles[name]["role"] not in ROLES:
            raise NoiseError(f"{generator}: no such noisy device in the extraction")
        return ROLES[roles[name]["role"]]
    if re.match(r"onoise(?:\.m|_r)\.x2\.", generator):
        return "back end buffers"
    if re.match(r"onoise(?:\.m|_r)\.x3\.", generator):
        return "back end attenuator"
    if generator == "onoise_rlg":
        return "Lg loss"
    if generator == "onoise_rbond":
        return "bond wire"
    raise NoiseError(f"no group for the noise generator {generator}")


def grouped(generators, total, gain_squared, roles, wiring):
    """Budget record: NF, total, |H|^2, output noise by group, and each wiring resistor's share."""
    groups = dict.fromkeys(GROUPS, 0.0)
    resistors = {}
    for generator, value in generators.items():
        groups[label(generator, roles, wiring)] += value
        matched = re.fullmatch(r"onoise_r\.x1\.rw(\d+)", generator)
        if matched:
            resistors["Rw" + matched.group(1)] = value / total
    factor = noise_factor(total, gain_squared)
    return {"nf_db": db(factor), "factor": factor, "total_v2_hz": total, "gain_squared": gain_squared,
            "groups": groups, "resistors": resistors}


# the operating point of the design, for the pair current and LNAOUT
DC_PROBES = """op
let lnaout_v = v(lnaout)
echo "lnaout_v = $&lnaout_v"
"""
# probes of that many fingers to a line
PROBES_A_LINE = 10


def pair_probes(roles):
    """Probes that sum ML1's fingers of the extraction into pair_a, since the supply also feeds the bias."""
    fingers = sorted(name.lower() for name, entry in roles.items() if entry["role"] == "ML1")
    if not fingers:
        raise NoiseError("the extraction has no ML1 finger")
    lines = ["let pair_a = 0"]
    for start in range(0, len(fingers), PROBES_A_LINE):
        terms = " + ".join(f"@m.x1.{name}.msky130_fd_pr__nfet_01v8_lvt[id]" for name in fingers[start:start + PROBES_A_LINE])
        lines.append(f"let pair_a = pair_a + {terms}")
    return "\n".join([*lines, 'echo "pair_a = $&pair_a"']) + "\n"


def ngspice_deck(corner, extracted, sized, roles):
    head = short.header(corner, [extracted, *BACK_END])
    deck = short.render("noise", f"noise budget by group, lna_core extracted, {corner}", head,
                        short.design_source(sized), short.design_dut(sized), vdd=kit.corners()[corner]["vdd"])
    control = CONTROL.lstrip("\n").replace("set sqrnoise\n", "set sqrnoise\n" + DC_PROBES + pair_probes(roles))
    return deck[:deck.index(".control")] + control


def ngspice_budget(corner, extracted=None, build=BUILD, sizing_path=design.SIZING):
    """ngspice's noise budget of the short noise bench at one corner, by group."""
    extracted = Path(extracted or short.EXTRACTED)
    text = extracted_text(extracted)
    roles = extraction.devices(text)
    wiring = wiring_groups(text)
    _, sized = design.load(sizing_path)
    folder = Path(build) / "ngspice" / corner
    folder.mkdir(parents=True, exist_ok=True)
    printed = folder / "contributions.txt"
    printed.unlink(missing_ok=True)
    (folder / "run.sp").write_text(ngspice_deck(corner, extracted, sized, roles))
    point = kit.figures(kit.run(folder / "run.sp"), ("lnaout_v", "pair_a"))
    if not printed.exists():
        raise NoiseError(f"{corner}: ngspice wrote no {printed}")
    generators, total, gain_squared, _ = contributions(printed.read_text())
    return dict(grouped(generators, total, gain_squared, roles, wiring), pair_ma=point["pair_a"] * 1e3,
                lnaout_v=point["lnaout_v"])


def ngspice_budgets(corners, jobs=2, **options):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(corners, pool.map(lambda corner: ngspice_budget(corner, **options), corners)))


# Device values from the tables

def fit_of(kind, length, corner):
    """The EKV fit of this kind and length, or of the nearest length fitted for the kind.

    Only gmb and the junction capacitance are taken from it, and only the level diode MV (L = 1 um) has
    no fit of its own; its bulk is tied to its source, so neither matters there.
    """
    try:
        return ekv.params(kind, length, corner)
    except ekv.ModelError:
        table = json.loads(ekv.PARAMS.read_text())["corners"][corner]["devices"]
        lengths = [float(name.split("/")[1]) for name in table if name.split("/")[0] == kind]
        if not lengths:
            raise
        return ekv.params(kind, min(lengths, key=lambda value: abs(value - length)), corner)


def operating_point(kind, width, length, current, corner, vsb=0.0):
    """Small-signal values and the channel noise factor of a device at its drain current, from the tables."""
    entry = gmid.table_of(kind, length, corner, vsb)
    level = current / (entry["i_spec_sq"] * width / length)

    def quantity(name):
        return gmid.lookup(kind, length, corner, name, level, vsb=vsb)

    fit = fit_of(kind, length, corner)
    gm = quantity("gm_id") * current
    return {"ic": level, "current": current, "gm": gm, "gmb": fit["gmb_ratio"] * gm,
            "gds": quantity("gds_id") * current, "cgs": quantity("cgs_w") * width, "cgd": quantity("cgd_w") * width,
            "cj": fit["cj_rev"] * width, "gamma": quantity("gamma"), "vgs": quantity("vgs")}


def off_point(kind, width, length, corner):
    """A device with no current: overlaps and junctions only."""
    fit = fit_of(kind, length, corner)
    return {"ic": 0.0, "current": 0.0, "gm": 0.0, "gmb": 0.0, "gds": 0.0, "cgs": fit["cov"] * width,
            "cgd": fit["cov"] * width, "cj": fit["cj_rev"] * width, "gamma": 0.0}


def idle_follower(width, length, corner):
    """An idle native follower: its source floats up towards VDD, so only its capacitances are left."""
    state = fit_of(FOLLOWER_KIND, length, corner).get("idle")
    if state is None:
        raise NoiseError(f"no idle state fitted for {FOLLOWER_KIND} at {corner}")
    return {"ic": 0.0, "current": 0.0, "gm": 0.0, "gmb": 0.0, "gds": 0.0, "cgs": state["cgs"] * width,
            "cgd": state["cgd"] * width, "cj": state["cj"] * width, "gamma": 0.0}


def mirrored(reference, ratio, mirror, drain_volts):
    """Output of a mirror whose output drain sits at drain_volts and whose reference at its own VGS.

    The output conductance is the reference device's own gds/ID from the tables, at the level that both
    devices share. The EKV fit's Early voltage, a median over IC 1 to 30, gave a pair current 17 % too high
    at tt_27, where the pair sits at IC 0.2.
    """
    return reference * ratio * (1 + mirror["gds"] / mirror["current"] * (drain_volts - mirror["vgs"]))


def lnaout_volts(core, current, corner):
    """LNAOUT at DC: ML2 is a diode through RB2, so LNAOUT is VDD less ML2's VSG at the pair current."""
    ml2 = core["ML2"]
    vdd = kit.corners()[corner]["vdd"]
    return vdd - operating_point(ml2["kind"], bias.width(ml2), ml2["l"], current, corner)["vgs"]


def pair_current(cells, bench, corner):
    """The pair's drain current. Every other part of the model takes it from here.

    With the pair bias in the cell it is the bias's hand figure. A cell of the earlier form copies IREF by ML1
    over MR, with ML1's drain at LNAOUT and MR's at its own VGS.
    """
    core = cells["lna_core"]["devices"]
    if "MY" in core:
        return bias.pair_current(core, bench["iref_ua"] * 1e-6, corner)
    ml1, reference_device = core["ML1"], core["MR"]
    reference = bench["iref_ua"] * 1e-6
    ratio = (bias.width(ml1) / ml1["l"]) / (bias.width(reference_device) / reference_device["l"])
    mirror = operating_point(reference_device["kind"], bias.width(reference_device), reference_device["l"],
                             reference, corner)
    try:
        return brentq(lambda current: current - mirrored(reference, ratio, mirror,
                                                         lnaout_volts(core, current, corner)),
                      0.3 * reference * ratio, 2.0 * reference * ratio, xtol=1e-9)
    except ValueError as error:
        raise NoiseError(f"no pair current balances the mirror at {corner}: {error}") from error


def sink_current(cells, bench, corner):
    """MB1's sink: IB1 times MS1 over MR1, with MS1's drain at MB1's source, one VGS below the level diode."""
    buffers = cells["buffers"]["devices"]
    sink, reference_device, follower, diode = buffers["MS1"], buffers["MR1"], buffers["MB1"], buffers["MV"]
    reference = bench["sink_reference_ua"] * 1e-6
    ratio = (bias.width(sink) / sink["l"]) / (bias.width(reference_device) / reference_device["l"])
    mirror = operating_point(reference_device["kind"], bias.width(reference_device), reference_device["l"],
                             reference, corner)
    level = operating_point(diode["kind"], bias.width(diode), diode["l"], bench["level_ua"] * 1e-6, corner)["vgs"]

    def source_volts(current):
        return level - operating_point(follower["kind"], bias.width(follower), follower["l"], current, corner,
                                       FOLLOWER_VSB)["vgs"]

    try:
        return brentq(lambda current: current - mirrored(reference, ratio, mirror, source_volts(current)),
                      0.3 * reference * ratio, 2.0 * reference * ratio, xtol=1e-9)
    except ValueError as error:
        raise NoiseError(f"no sink current balances MB1's mirror at {corner}: {error}") from error


@lru_cache(maxsize=None)
def passives(corner):
    found = gmid.load()["corners"]
    if corner not in found:
        raise NoiseError(f"no passives at corner {corner}")
    return found[corner]["mim"], found[corner]["xhigh_po"]


def mim_farads(device, corner):
    mim, _ = passives(corner)
    unit = mim["area"] * device["w"] * device["l"] + mim["perimeter"] * 2 * (device["w"] + device["l"])
    return unit * int(device.get("count", 1))


def xhigh_po_ohms(device, corner):
    _, resistor = passives(corner)
    key = f"{device['w']:g}"
    if key not in resistor:
        raise NoiseError(f"no xhigh_po of width {device['w']} um in the tables")
    return resistor[key]["sheet"] * device["l"] / device["w"] + 2 * resistor[key]["end"]


def resistor_ohms(device, corner, body_noise=False):
    """(ohms, noisy ohms) of a described resistor at a corner.

    ngspice gives no noise for the body of a res_xhigh_po, so unless body_noise is set only its two heads
    are noisy, as in every ngspice bench. A res_high_po is noisy throughout in ngspice too.
    """
    if device["kind"] == "res_xhigh_po":
        ohms = xhigh_po_ohms(device, corner)
        if body_noise:
            return ohms, ohms
        return ohms, 2 * design.xhigh_po_head_ohms(device["w"], kit.corners()[corner]["temp"])
    if device["kind"] == "res_high_po":
        ohms = design.high_po_ohms(device["w"], device["l"], kit.corners()[corner]["temp"])
        return ohms, ohms
    raise NoiseError(f"no resistance for the kind {device['kind']}")


# The extraction as lumped values

def lumped(text):
    """Wiring resistances of the hand model's branches and wiring capacitances between its nodes."""
    found = extraction.path_resistances(text)
    resistances = {}
    for name, path in WIRING_PATHS.items():
        if path not in found:
            raise NoiseError(f"the extraction has no path {path}")
        resistances[name] = {"ohms": found[path]["tied"], "group": WIRING.get(found[path]["group"], "wiring other")}

    def place(node):
        prefix = extraction.prefix_of(node)
        if prefix not in PLACES:
            raise NoiseError(f"node {node} has no place in the hand model")
        return PLACES[prefix]

    return {"resistances": resistances, "capacitances": extraction.capacitances(text, place)}


# The hand model's circuit

class Circuit:
    """Admittances, transconductances and noise currents on named nodes, at a set of frequencies."""

    def __init__(self, freq, kelvin):
        self.freq = np.atleast_1d(np.asarray(freq, dtype=float))
        self.w = 2 * np.pi * self.freq
        self.kelvin = kelvin
        self.nodes = []
        self.stamps = []
        self.noises = []

    def touch(self, *nodes):
        for node in nodes:
            if node is not None and node not in self.nodes:
                self.nodes.append(node)

    def admittance(self, a, b, value):
        if a == b:
            return
        self.touch(a, b)
        self.stamps.append(("admittance", (a, b, value)))

    def transconductance(self, out, out_return, control, control_return, value):
        self.touch(out, out_return, control, control_return)
        self.stamps.append(("transconductance", (out, out_return, control, control_return, value)))

    def noise(self, group, a, b, density):
        if group not in GROUPS:
            raise NoiseError(f"no budget group {group}")
        self.touch(a, b)
        self.noises.append((group, a, b, density))

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * self.w * farads)

    def resistor(self, a, b, ohms, group=None, noisy_ohms=None, factor=1.0):
        """A resistor whose noise is that of noisy_ohms in series with it (all of it by default), times factor."""
        if not ohms > 0:
            raise NoiseError(f"a resistor of {ohms} ohm between {a} and {b}")
        self.admittance(a, b, 1 / ohms + 0 * self.w)
        if group is not None:
            noisy = ohms if noisy_ohms is None else noisy_ohms
            self.noise(group, a, b, factor * 4 * BOLTZMANN * self.kelvin * noisy / ohms ** 2 + 0 * self.w)

    def series(self, a, b, ohms, henry, group=None):
        """R and L in series; R's noise voltage becomes a current across the branch."""
        impedance = ohms + 1j * self.w * henry
        self.admittance(a, b, 1 / impedance)
        if group is not None:
            self.noise(group, a, b, 4 * BOLTZMANN * self.kelvin * ohms / np.abs(impedance) ** 2)

    def mos(self, drain, gate, source, bulk, point, group=None):
        self.capacitor(gate, source, point["cgs"])
        self.capacitor(gate, drain, point["cgd"])
        self.capacitor(drain, bulk, point["cj"])
        self.capacitor(source, bulk, point["cj"])
        self.admittance(drain, source, point["gds"] + 0 * self.w)
        if point["gm"]:
            self.transconductance(drain, source, gate, source, point["gm"])
            self.transconductance(drain, source, bulk, source, point["gmb"])
        if group is not None and point["gm"]:
            self.noise(group, drain, source, 4 * BOLTZMANN * self.kelvin * point["gamma"] * point["gm"] + 0 * self.w)

    def network(self):
        built = equations.Network(self.nodes, points=len(self.freq))
        for kind, arguments in self.stamps:
            getattr(built, kind)(*arguments)
        return built


def transfers(network, out):
    """dV(out)/dI(k) for a current injected into every node k, from one solve of the transposed matrix."""
    size = len(network.index)
    unit = np.zeros((network.matrix.shape[0], size), dtype=complex)
    unit[:, network.index[out]] = 1.0
    solved = np.linalg.solve(np.swapaxes(network.matrix, -1, -2), unit[..., None])[..., 0]
    return {name: solved[:, position] for name, position in network.index.items()}


def injected(transfer, a, b):
    """Transfer of a current that flows from b into a (None is ground)."""
    return (transfer[a] if a is not None else 0) - (transfer[b] if b is not None else 0)


# Hand values of the design at a corner

def hand_parts(corner, cells, bench, wiring, change=None):
    """Every value that the hand circuit needs at one corner; change moves one lever."""
    change = dict(change or {})
    corners = kit.corners()
    if corner not in corners:
        raise NoiseError(f"no corner {corner}")
    core = {name: dict(device) for name, device in cells["lna_core"]["devices"].items()}
    if "ml2_fingers" in change:
        core["ML2"]["nf"] = change["ml2_fingers"]
    cells = dict(cells, lna_core=dict(cells["lna_core"], devices=core))
    vdd = corners[corner]["vdd"]

    tilt = 1 + change.get("ptat", 0.0) * (corners[corner]["temp"] - 27.0) / (125.0 - 27.0)
    current = pair_current(cells, bench, corner) * tilt
    ml1, ml2, reference = core["ML1"], core["ML2"], core["MR"]
    rf = dict(core["RF"], l=change["rf_length"]) if "rf_length" in change else core["RF"]
    lg = change.get("lg_nh", bench["lg_nh"]) * 1e-9

    switches = {}
    for name in ("MS1", "MS2"):
        device = dict(core[name], w=core[name]["w"] * change.get("switch_scale", 1.0))
        width = bias.width(device)
        fit = fit_of(device["kind"], device["l"], corner)
        channel = fit["cox"] * width * device["l"]
        ohms, gamma = switch.on_state(device, vdd, corner)
        switches[name] = {"r_on": ohms, "gamma": gamma,
                          "c_on": channel / 2 + fit["cov"] * width + fit["cj"] * width,
                          "c_off": fit["cov"] * width + fit["cj_rev"] * width}
    body = change.get("body_noise", False)

    resistances = {name: dict(entry) for name, entry in wiring["resistances"].items()}
    for name, entry in resistances.items():
        if entry["group"] in change.get("no_wiring", ()):
            entry["ohms"] = SHORT_OHMS

    steps = change.get("cn") or [mim_farads(core[name], corner) for name in ("CN0", "CN1", "CN2")]
    return {
        "corner": corner,
        "kelvin": corners[corner]["temp"] + 273.15,
        "vdd": vdd,
        "source": dict(match.SOURCE, lg=lg, r_lg=2 * math.pi * FREQ * lg / 40),
        "pair_current": current,
        "lnaout_v": lnaout_volts(core, current, corner),
        "ml1": operating_point(ml1["kind"], bias.width(ml1), ml1["l"], current, corner),
        "ml2": operating_point(ml2["kind"], bias.width(ml2), ml2["l"], current, corner),
        "mr": None if "MY" in core else operating_point(reference["kind"], bias.width(reference), reference["l"],
                                                        bench["iref_ua"] * 1e-6, corner),
        "rf": resistor_ohms(rf, corner, body),
        "rb1": resistor_ohms(core["RB1"], corner, body),
        "rb2": resistor_ohms(core["RB2"], corner, body),
        "cc": mim_farads(core["CC"], corner),
        "cf": mim_farads(core["CF"], corner),
        "cn": list(steps),
        "switches": switches,
        "wiring": resistances,
        "wiring_c": wiring["capacitances"],
        "back_end": back_end_parts(cells, bench, corner, body),
    }


def back_end_parts(cells, bench, corner, body_noise=False):
    """Each device of the buffers and the attenuator with its value at this corner."""
    vdd = kit.corners()[corner]["vdd"]
    sink = sink_current(cells, bench, corner)
    currents = {"MB1": sink, "MS1": sink, "MR1": bench["sink_reference_ua"] * 1e-6, "MV": bench["level_ua"] * 1e-6}
    found = []
    for cell in ("buffers", "attenuator"):
        for name, device in cells[cell]["devices"].items():
            entry = {"cell": cell, "name": name, "device": device}
            kind = device["kind"]
            if kind in design.MOS_KINDS and name in CLOSED_AT_MAX_GAIN:
                fit = fit_of(kind, device["l"], corner)
                width = bias.width(device)
                entry["r_on"], entry["gamma"] = switch.on_state(device, vdd, corner)
                entry["c_on"] = fit["cox"] * width * device["l"] / 2 + (fit["cov"] + fit["cj"]) * width
            elif kind in design.MOS_KINDS:
                width = bias.width(device)
                if kind == FOLLOWER_KIND and name in currents:
                    entry["point"] = operating_point(kind, width, device["l"], currents[name], corner, FOLLOWER_VSB)
                elif kind == FOLLOWER_KIND:
                    entry["point"] = idle_follower(width, device["l"], corner)
                elif name in currents:
                    entry["point"] = operating_point(kind, width, device["l"], currents[name], corner)
                else:
                    entry["point"] = off_point(kind, width, device["l"], corner)
            elif kind in design.RES_KINDS:
                entry["ohms"], entry["noisy_ohms"] = resistor_ohms(device, corner, body_noise)
            elif kind == "cap_mim_m3_1":
                entry["farads"] = mim_farads(device, corner)
            else:
                raise NoiseError(f"{cell}.{name}: no hand value for the kind {kind}")
            found.append(entry)
    if not any(entry["name"] == "MB1" for entry in found):
        raise NoiseError("the buffers have no MB1")
    return found


def back_end_node(cell, net):
    ports = {"VDD": None, "VSS": None, "LNAOUT": "lnaout", "RFOUT": "rfout", "OUT1": "rfout"}
    if net in ports:
        return ports[net]
    if cell == "buffers" and re.fullmatch(r"OUT\d", net):
        return "out" + net[3:]
    if cell == "attenuator" and re.fullmatch(r"IN\d", net):
        return "out" + net[2:]
    return f"{cell}.{net}"


def build(parts, freq, setting="low"):
    """The hand circuit of the whole signal path: port, board, pad, lna_core with its wiring, back end, load."""
    circuit = Circuit(freq, parts["kelvin"])
    source, wiring = parts["source"], parts["wiring"]

    def wire(a, b, name):
        circuit.resistor(a, b, wiring[name]["ohms"], wiring[name]["group"])

    # port, DC block, Lg with its loss, bond wire, pad
    circuit.resistor("port", None, source["rs"])
    circuit.capacitor("port", "lgin", source["c_block"])
    circuit.series("lgin", "pad", source["r_lg"], source["lg"], "Lg loss")
    circuit.series("pad", "rfin", source["r_bond"], source["l_bond"], "bond wire")
    circuit.capacitor("rfin", None, source["c_pad"])

    # ML1 behind its gate, source, body and drain wiring
    wire("rfin", "gate", "gate")
    wire("ml1_source", None, "ml1_source")
    wire("ml1_bulk", None, "ml1_bulk")
    wire("ml1_drain", "lnaout", "ml1_drain")
    circuit.mos("ml1_drain", "gate", "ml1_source", "ml1_bulk", parts["ml1"], "ML1 channel")

    # ML2, its gate coupled from RFIN by CC and fed from LNAOUT by RB2
    wire("rfin", "cc", "cc")
    circuit.capacitor("cc", "gp_plate", parts["cc"])
    wire("gp_plate", "gp", "ml2_gate")
    wire("ml2_source", None, "ml2_source")
    wire("ml2_drain", "lnaout", "ml2_drain")
    circuit.mos("ml2_drain", "gp", "ml2_source", None, parts["ml2"], "ML2")
    circuit.resistor("lnaout", "gp", parts["rb2"][0], "RB2", parts["rb2"][1])

    # Rf with its DC block
    wire("rfin", "cf", "cf")
    circuit.capacitor("cf", "fb", parts["cf"])
    circuit.resistor("fb", "lnaout", parts["rf"][0], "Rf", parts["rf"][1])

    # ML1's gate bias: from MR's diode, or from NB, which MCB holds at AC ground
    if parts["mr"] is None:
        circuit.resistor(None, "rfin", parts["rb1"][0], "RB1", parts["rb1"][1])
    else:
        circuit.resistor("iref", "rfin", parts["rb1"][0], "RB1", parts["rb1"][1])
        circuit.mos("iref", "iref", None, None, parts["mr"], "MR mirror")

    # Cn: the fixed step, and the switched steps in series with their switches
    wire("rfin", "cn0_top", "cn0_top")
    circuit.capacitor("cn0_top", "cn0", parts["cn"][0])
    wire("cn0", None, "cn0_bottom")
    closed = {"low": (True, True), "mid": (True, False), "high": (False, False)}[setting]
    for number, on in zip((1, 2), closed):
        state = parts["switches"][f"MS{number}"]
        top, plate, drain, source_node = f"cn{number}_top", f"cn{number}", f"ms{number}_drain", f"ms{number}_source"
        wire("rfin", top, f"cn{number}_top")
        circuit.capacitor(top, plate, parts["cn"][number])
        wire(plate, drain, f"cn{number}")
        wire(source_node, None, f"ms{number}_source")
        if on:
            circuit.resistor(drain, source_node, state["r_on"], "Cn switches", factor=state["gamma"])
            circuit.capacitor(drain, None, state["c_on"])
            circuit.capacitor(source_node, None, state["c_on"])
        else:
            circuit.capacitor(drain, None, state["c_off"])
            circuit.capacitor(source_node, None, state["c_off"])

    # wiring capacitance between the places of the extracted nets; with the bias in the cell IREF is MU1's
    # quiet diode node
    for (a, b), farads in parts["wiring_c"].items():
        if parts["mr"] is None:
            a, b = (None if node == "iref" else node for node in (a, b))
        if a != b:
            circuit.capacitor(a, b, farads)

    # back end, from the described cells
    for entry in parts["back_end"]:
        device, cell = entry["device"], entry["cell"]
        group = "back end buffers" if cell == "buffers" else "back end attenuator"
        if "point" in entry:
            nodes = [back_end_node(cell, device[terminal]) for terminal in ("d", "g", "s", "b")]
            circuit.mos(*nodes, entry["point"], group)
        elif "r_on" in entry:
            drain, source = back_end_node(cell, device["d"]), back_end_node(cell, device["s"])
            circuit.resistor(drain, source, entry["r_on"], group, factor=entry["gamma"])
            circuit.capacitor(drain, None, entry["c_on"])
            circuit.capacitor(source, None, entry["c_on"])
        elif "ohms" in entry:
            circuit.resistor(back_end_node(cell, device["p"]), back_end_node(cell, device["n"]), entry["ohms"], group,
                             entry["noisy_ohms"])
        else:
            circuit.capacitor(back_end_node(cell, device["top"]), back_end_node(cell, device["bot"]), entry["farads"])

    # noiseless load
    circuit.resistor("rfout", None, SOURCE_OHMS)
    return circuit


def circuit_budget(circuit, drive="port", out="rfout"):
    """Output noise by group, total and |H|^2 of a circuit driven by a 1 V EMF behind SOURCE_OHMS at drive.

    The circuit holds the source resistor itself, noiseless; only its first frequency is used.
    """
    network = circuit.network()
    gain = network.voltages({drive: 1 / SOURCE_OHMS})[out][0]
    transfer = transfers(network, out)
    groups = dict.fromkeys(GROUPS, 0.0)
    for group, a, b, density in circuit.noises:
        groups[group] += float(abs(injected(transfer, a, b)[0]) ** 2 * density[0])
    total = sum(groups.values())
    factor = noise_factor(total, abs(gain) ** 2)
    return {"nf_db": db(factor), "factor": factor, "total_v2_hz": total, "gain_squared": float(abs(gain) ** 2),
            "groups": groups}


def hand_budget(parts):
    """The hand model's budget at 500 MHz in the low setting, in the form of ngspice_budget()."""
    found = circuit_budget(build(parts, [FREQ]))
    return dict(found, pair_ma=parts["pair_current"] * 1e3, lnaout_v=parts["lnaout_v"])


def s11(parts, freq, setting):
    """S11 at the port from the port voltage under a 1 V EMF: S11 = 2 v(port) - 1."""
    network = build(parts, freq, setting).network()
    return 2 * network.voltages({"port": 1 / SOURCE_OHMS})["port"] - 1


def worst_s11_db(parts):
    """Best of the three settings at each frequency of 470 to 880 MHz, worst over the band."""
    best = np.min([equations.db(s11(parts, match.GRID, setting)) for setting in match.SETTINGS], axis=0)
    return float(best.max())


# Comparison with ngspice

def shares(budget):
    """Each group's part of the output noise (so of F - 1), checked."""
    groups = budget.get("groups")
    if not isinstance(groups, dict) or set(groups) != set(GROUPS):
        missing = sorted(set(GROUPS) - set(groups or {}))
        extra = sorted(set(groups or {}) - set(GROUPS))
        raise NoiseError(f"the budget's groups differ from the model's: missing {missing}, unknown {extra}")
    values = {name: float(value) for name, value in groups.items()}
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise NoiseError("a group's noise is negative or not finite")
    total = float(budget.get("total_v2_hz", float("nan")))
    if not (math.isfinite(total) and total > 0):
        raise NoiseError(f"a budget with a total of {total}")
    if abs(sum(values.values()) - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"the groups sum to {sum(values.values()):.4g} against a total of {total:.4g}")
    return {name: value / total for name, value in values.items()}


def largest(values, count=LARGEST):
    """The count greatest entries by value, greatest first; ties keep the model's group order."""
    return sorted(values, key=lambda name: (-values[name], GROUPS.index(name) if name in GROUPS else 0))[:count]


def compare(hand, ngspice, nf_limit_db=NF_LIMIT_DB, share_limit=SHARE_LIMIT, count=LARGEST):
    """Hand model against ngspice at one corner: the NF within nf_limit_db, and each of ngspice's count largest
    shares within share_limit of ngspice's share."""
    hand_shares, ngspice_shares = shares(hand), shares(ngspice)
    for budget in (hand, ngspice):
        if not math.isfinite(budget.get("nf_db", float("nan"))):
            raise NoiseError("a budget without a finite NF")
    nf_apart = hand["nf_db"] - ngspice["nf_db"]
    rows = []
    for name in largest(ngspice_shares, count):
        if ngspice_shares[name] <= 0:
            raise NoiseError(f"ngspice gives no noise for {name}, one of its {count} largest groups")
        apart = hand_shares[name] / ngspice_shares[name] - 1
        rows.append({"group": name, "hand": hand_shares[name], "ngspice": ngspice_shares[name], "apart": apart,
                     "within": abs(apart) <= share_limit})
    return {"nf_apart_db": nf_apart, "nf_within": abs(nf_apart) <= nf_limit_db, "largest": rows,
            "passed": abs(nf_apart) <= nf_limit_db and all(row["within"] for row in rows)}


# Levers

def set_cn(parts_at, lg):
    """Cn steps whose settings put each deepest S11 on its target at CN_CORNER, as make size does."""
    steps = list(parts_at(None)["cn"])
    totals = [sum(steps), steps[0] + steps[1], steps[0]]
    for _ in range(CN_ROUNDS):
        parts = parts_at(match.steps_from_settings(totals))
        measured = {}
        for setting in match.SETTINGS:
            response = np.abs(s11(parts, CN_SCAN_HZ, setting))
            measured[setting] = CN_SCAN_HZ[int(np.argmin(response))] / 1e6
        if all(abs(measured[setting] - sizing.TARGET_MHZ[setting]) <= CN_TOLERANCE_MHZ for setting in match.SETTINGS):
            return match.steps_from_settings(totals)
        try:
            totals = sizing.corrected_totals(totals, measured, lg)
        except sizing.SizingError as error:
            raise NoiseError(str(error)) from error
    raise NoiseError(f"Cn is not on target after {CN_ROUNDS} rounds")


def lever_point(cells, bench, wiring, change, corners=LEVER_CORNERS, reset=True):
    """NF and worst S11 at each corner for one change, with Cn set again for it unless reset is False."""
    def parts_at(steps, corner=CN_CORNER):
        moved = dict(change)
        if steps is not None:
            moved["cn"] = steps
        return hand_parts(corner, cells, bench, wiring, moved)

    steps = set_cn(parts_at, change.get("lg_nh", bench["lg_nh"]) * 1e-9) if reset else None
    nf, worst = {}, {}
    for corner in corners:
        parts = parts_at(steps, corner)
        nf[corner] = hand_budget(parts)["nf_db"]
        worst[corner] = worst_s11_db(parts)
    return {"nf_db": nf, "s11_db": worst, "cn": parts["cn"]}


def rf_length(ohms, device):
    """Length of a feedback resistor of the described kind and width that gives these ohms at 27 C."""
    if device["kind"] == "res_high_po":
        return design.high_po_length(device["w"], ohms)
    _, resistor = passives("tt_27")
    entry = resistor[f"{device['w']:g}"]
    return (ohms - 2 * entry["end"]) * device["w"] / entry["sheet"]


def corrected_s11(point, residuals):
    """Worst S11 over the corners, each moved by ngspice's residual on the committed design."""
    return max(point["s11_db"][corner] + residuals[corner] for corner in point["s11_db"])


def levers(cells, bench, wiring, residuals, corners=LEVER_CORNERS):
    """Each lever alone at its reachable end, from the same hand model, with Cn set again by hand."""
    feedback = cells["lna_core"]["devices"]["RF"]
    rows = []

    def add(lever, setting, change, reset=True):
        point = lever_point(cells, bench, wiring, change, corners, reset)
        rows.append({"lever": lever, "setting": setting, "change": change, **point,
                     "worst_s11_db": corrected_s11(point, residuals)})
        return rows[-1]

    add("design", "as committed", {}, reset=False)
    base = add("design", "Cn set again by hand", {})
    add("pair current", f"PTAT tilt, +{100 * PTAT_TILT:g} % at 125 C", {"ptat": PTAT_TILT})
    add("match Q", f"Lg {NAMED_MATCH[0]:g} nH, Rf {NAMED_MATCH[1] / 1e3:g} kOhm",
        {"lg_nh": NAMED_MATCH[0], "rf_length": rf_length(NAMED_MATCH[1], feedback)})

    best, tried = None, 0
    for lg_nh in LEVER_LG_NH:
        for ohms in LEVER_RF_OHMS:
            change = {"lg_nh": lg_nh, "rf_length": rf_length(ohms, feedback)}
            try:
                point = lever_point(cells, bench, wiring, change, corners)
            except NoiseError:
                continue
            tried += 1
            if corrected_s11(point, residuals) <= sizing.S11_AIM_DB and (
                    best is None or point["nf_db"][corners[0]] < best[2]["nf_db"][corners[0]]):
                best = (lg_nh, ohms, point)
    if best is None:
        rows.append({"lever": "match Q", "setting": f"none of {tried} within S11", "change": {}, "nf_db": None,
                     "s11_db": None, "cn": None, "worst_s11_db": None})
    else:
        add("match Q", f"best of {tried} within S11: Lg {best[0]:g} nH, Rf {best[1] / 1e3:g} kOhm",
            {"lg_nh": best[0], "rf_length": rf_length(best[1], feedback)})

    for scale in SWITCH_SCALES:
        add("Cn switch width", f"x{scale:g}", {"switch_scale": scale})
    for group in ("wiring rfin", "wiring cn", "wiring vss"):
        add("wiring to zero", group.split()[1], {"no_wiring": (group,)})
    add("wiring to zero", "rfin, cn and vss", {"no_wiring": ("wiring rfin", "wiring cn", "wiring vss")})
    for fingers in ML2_FINGERS:
        add("ML2 fingers", f"{fingers}", {"ml2_fingers": fingers})

    for row in rows:
        if row["nf_db"] is not None:
            row["change_db"] = {corner: row["nf_db"][corner] - base["nf_db"][corner] for corner in corners}
    return rows


def s11_residuals(cells, sized, wiring, corners, jobs=2, build=BUILD):
    """ngspice's worst S11 less the hand model's, on the committed design at each corner."""
    def run(corner):
        return short.design_figures(corner, ("sparam",), [short.EXTRACTED, *BACK_END], sized,
                                    Path(build) / "sparam" / corner, "committed design for the S11 residual")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(corners, pool.map(run, corners)))
    return {corner: found[corner]["s11_db"]
            - worst_s11_db(hand_parts(corner, cells, sized["bench"], wiring)) for corner in corners}


# Tables

def shares_table(hand, ngspice, corners):
    heads = " | ".join(f"Hand {corner} | ngspice {corner}" for corner in corners)
    lines = [f"| Group | {heads} |", "|---|" + "---|---|" * len(corners)]
    for name in largest(shares(ngspice[corners[0]]), len(GROUPS)):
        cells = []
        for corner in corners:
            cells += [f"{100 * shares(hand[corner])[name]:.1f} %", f"{100 * shares(ngspice[corner])[name]:.1f} %"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    cells = []
    for corner in corners:
        cells += [f"{hand[corner]['nf_db']:.2f} dB", f"{ngspice[corner]['nf_db']:.2f} dB"]
    lines.append("| NF | " + " | ".join(cells) + " |")
    cells = []
    for corner in corners:
        cells += [f"{10 * math.log10(budget['gain_squared']):.2f} dB" for budget in (hand[corner], ngspice[corner])]
    lines.append("| Gain from the EMF | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def verdict_lines(results):
    lines = []
    for corner, result in results.items():
        found = [f"NF {result['nf_apart_db']:+.2f} dB"]
        found += [f"{row['group']} {100 * row['apart']:+.0f} %" for row in result["largest"]]
        lines.append(f"{corner}: {'within' if result['passed'] else 'outside'} the limits ({', '.join(found)})")
    return lines


def levers_table(rows, corners):
    lines = [f"| Lever | Setting | {' | '.join(corners)} | Worst S11 |", "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        if row["nf_db"] is None:
            cells = ["" for _ in corners] + [""]
        elif row["lever"] == "design":
            cells = [f"{row['nf_db'][corner]:.2f} dB" for corner in corners] + [f"{row['worst_s11_db']:.1f} dB"]
        else:
            cells = [f"{row['change_db'][corner]:+.2f} dB" for corner in corners] + [f"{row['worst_s11_db']:.1f} dB"]
        lines.append(f"| {row['lever']} | {row['setting']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.noise")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the comparison with ngspice")
    parser.add_argument("--levers", action="store_true", help="also what each lever can still give, by hand")
    parser.add_argument("--lever-corners", default=",".join(LEVER_CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        cells, sized = design.load()
        wiring = lumped(extracted_text())
        hand = {corner: hand_budget(hand_parts(corner, cells, sized["bench"], wiring)) for corner in corners}
        bodies = {corner: hand_budget(hand_parts(corner, cells, sized["bench"], wiring, {"body_noise": True}))
                  for corner in corners}
        ngspice = ngspice_budgets(corners, args.jobs)
        results = {corner: compare(hand[corner], ngspice[corner]) for corner in corners}
        print(shares_table(hand, ngspice, corners))
        print()
        print("\n".join(verdict_lines(results)))
        print("NF with the noise of the xhigh_po bodies, which ngspice leaves out: "
              + ", ".join(f"{corner} {bodies[corner]['nf_db']:.2f} dB" for corner in corners))
        record = {"hand": hand, "hand_with_bodies": bodies, "ngspice": ngspice, "comparison": results}
        if args.levers:
            lever_corners = args.lever_corners.split(",")
            residuals = s11_residuals(cells, sized, wiring, lever_corners, args.jobs)
            rows = levers(cells, sized["bench"], wiring, residuals, lever_corners)
            print()
            print(levers_table(rows, lever_corners))
            print("S11 residual (ngspice less hand, committed design): "
                  + ", ".join(f"{corner} {value:+.2f} dB" for corner, value in residuals.items()))
            record.update(levers=rows, s11_residuals=residuals)
    except (NoiseError, extraction.ExtractionError, switch.SwitchError, short.BenchError, kit.KitError,
            design.DesignError, ekv.ModelError, gmid.GmidError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "budget.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    return 0 if all(result["passed"] for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
