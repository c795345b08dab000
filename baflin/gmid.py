"""Device tables against the inversion level, swept in ngspice at every corner, and their reader."""
import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from baflin import ekv, ekv_fit, kit

TABLE = Path(__file__).parent / "data" / "gmid.json"
BUILD = kit.ROOT / "build" / "gmid"
GENERATOR = "python -m baflin.gmid"
WORKERS = 2

VDS = 0.6
FOLLOWER_VSB = 0.7
STEP = ekv_fit.STEP
NOISE_HZ = 500e6
SENSE_OHMS = 1.0
IC_GRID = np.geomspace(0.03, 100.0, 24)
FEWEST_POINTS = 6

PROBES = ("id", "gm", "gds", "cgs", "cgd", "cgso", "cgdo", "vdsat")
QUANTITIES = ("vgs", "gm_id", "id_w", "gds_id", "cgs_w", "cgd_w", "ft", "gamma", "vdsat")

MIM_UNITS = ((20.0, 20.0), (10.0, 10.0))
MIM_HZ = 1e6
RES_WIDTHS = {0.35: "0p35", 1.41: "1p41"}
RES_LENGTHS = (2.0, 20.0)
RES_VOLTS = 0.01


class GmidError(ValueError):
    pass


def key(kind, l, vsb=0.0):
    name = ekv.key(kind, l)
    return f"{name}/vsb{vsb:g}" if vsb else name


@dataclass(frozen=True)
class Device(ekv_fit.Device):
    vsb: float = 0.0

    @property
    def key(self):
        return key(self.kind, self.l, self.vsb)


# Sizes in um, about 20 um wide for the 1.8 V devices. Finger widths follow the EKV fit's device
# of the same kind, because its i_spec_sq moves with finger width (2.70 uA on 5 um fingers against
# 4.24 uA on 2.5 um for the short nfet_01v8_lvt at tt_27). The kit bins the nvt only at L = 0.5,
# 0.6 and 0.8 um, and at 0.8 um only for 0.42 um fingers, so its long device has narrow fingers.
DEVICES = (
    Device("nfet_01v8_lvt", 0.15, 2.5, 8, -0.3),
    Device("nfet_01v8_lvt", 0.5, 5.0, 4, -0.3),
    Device("nfet_01v8_lvt", 1.0, 5.0, 4, -0.3),
    Device("pfet_01v8_lvt", 0.35, 10.0, 2, -0.7),
    Device("pfet_01v8_lvt", 0.5, 10.0, 2, -0.7),
    Device("pfet_01v8_lvt", 1.0, 10.0, 2, -0.7),
    Device("pfet_01v8", 0.15, 5.0, 4, -0.7),
    Device("pfet_01v8", 0.5, 5.0, 4, -0.1),
    Device("nfet_03v3_nvt", 0.5, 10.0, 10, -1.2),
    Device("nfet_03v3_nvt", 0.8, 0.42, 48, -1.2),
    Device("nfet_03v3_nvt", 0.5, 10.0, 10, -1.2, vsb=FOLLOWER_VSB),
    Device("nfet_03v3_nvt", 0.8, 0.42, 48, -1.2, vsb=FOLLOWER_VSB),
)

NOTE = (
    "Device tables of the SKY130 BSIM4 models in ngspice against the inversion coefficient IC = ID / (i_spec_sq W / L), "
    "W total in um, L in um. Every device has |VDS| = 0.6 V with the bulk at the source, and the nvt keys ending in "
    "/vsb0.7 have the source 0.7 V above the bulk. i_spec_sq (A) is the EKV fit of baflin/data/ekv.json at the same "
    "corner and key where it has one (i_spec_from ekv.json). Elsewhere it is fitted to this sweep by ekv_fit.fit_current, "
    "the same fit as ekv_fit (i_spec_from fit), and the vsb0.7 keys take the value of their zero-VSB key. VGS is swept in "
    "5 mV steps up to vdd and every quantity is interpolated linearly in log IC onto the points of ic_grid that the sweep "
    "reaches. ic_swept gives the IC span of the sweep, and grid points outside it are left out, never extrapolated. "
    "Units and definitions: vgs in V (VSG for the pfets), gm_id and gds_id in 1/V, id_w in A/um, cgs_w and cgd_w in F/um "
    "with Cgs = cgso - cgs and Cgd = cgdo - cgd from BSIM4's operating point (overlap plus intrinsic), ft in Hz as "
    "gm / (2 pi (Cgs + Cgd)), vdsat as BSIM4's |vdsat| in V. gamma is S_id / (4 k T gm), with S_id the drain current noise "
    "at noise_hz from an ngspice noise analysis, the drain current copied by a current-controlled current source into a "
    "1 ohm noisy=0 resistor with the drain held at its DC voltage, and T the corner's temperature. mim is cap_mim_m3_1 "
    "from an AC run at 1 MHz on two square units, reduced to area (F/um2) and perimeter (F/um) terms. xhigh_po is "
    "res_xhigh_po at 10 mV across two lengths per width, reduced to ohms per square of the drawn width (sheet) and "
    "half the resistance left at zero length (end, ohm), which is negative where the model's length trim outweighs "
    "its end resistance. finger_w is the width of one finger in um and fingers their count."
)


# Deck

def probe(index, device, value):
    return ekv_fit.probe(f"xm{index}", device, value)


def sweep_points(device, vdd):
    return int(round((vdd - device.vgs_start) / STEP)) + 1


def device_lines(index, device):
    size = f"W={device.w:g} L={device.l:g} nf={device.fingers}"
    sense = [
        f"Vm{index} e{index} d{index} 0",
        f"F{index} 0 o{index} Vm{index} 1",
        f"Ro{index} o{index} 0 {SENSE_OHMS:g} noisy=0",
    ]
    if device.pmos:
        return [
            f"XM{index} d{index} g{index} vdd vdd {device.model} {size}",
            f"Vg{index} vdd g{index} {device.vgs_start:g} ac 1",
            f"Vd{index} vdd e{index} {VDS:g}",
            *sense,
        ]
    source = f"s{index}" if device.vsb else "0"
    lines = [
        f"XM{index} d{index} g{index} {source} 0 {device.model} {size}",
        f"Vg{index} g{index} {source} {device.vgs_start:g} ac 1",
        f"Vd{index} e{index} {source} {VDS:g}",
        *sense,
    ]
    if device.vsb:
        lines.append(f"Vs{index} s{index} 0 {device.vsb:g}")
    return lines


def figure_names():
    names = ["check_model", "check_measured", "drain_check_model", "drain_check_measured"]
    names += [f"mim_{index}" for index in range(1, len(MIM_UNITS) + 1)]
    names += [f"res_{index}" for index in range(1, len(resistors()) + 1)]
    return names


def resistors():
    return [(w, l) for w in RES_WIDTHS for l in RES_LENGTHS]


def deck(name, corner, models):
    vdd = corner["vdd"]
    check = ekv_fit.CHECK
    check_size = f"W={check.w:g} L={check.l:g} nf={check.fingers}"
    lines = [
        f"* Device tables of the kit at {name}",
        f".lib {models} {corner['process']}",
        f".temp {corner['temp']}",
        f"Vdd vdd 0 {vdd:g}",
        "",
        "* gate capacitance checks, source driven and drain driven",
        f"XC checkd checkg checks 0 {check.model} {check_size}",
        f"Vcheckd checkd 0 {VDS:g}",
        f"Vcheckg checkg 0 {ekv_fit.CHECK_VGS:g}",
        "Vchecks checks 0 0 ac 1",
        f"XK checkkd checkkg 0 0 {check.model} {check_size}",
        f"Vcheckkd checkkd 0 {VDS:g} ac 1",
        f"Vcheckkg checkkg 0 {ekv_fit.CHECK_VGS:g}",
        "",
        "* passives",
    ]
    for index, (w, l) in enumerate(MIM_UNITS, 1):
        lines += [f"XMIM{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g}",
                  f"Vmim{index} mim{index} 0 0 ac 1"]
    for index, (w, l) in enumerate(resistors(), 1):
        lines += [f"XRES{index} res{index} 0 0 sky130_fd_pr__res_xhigh_po_{RES_WIDTHS[w]} L={l:g}",
                  f"Vres{index} res{index} 0 {RES_VOLTS:g}"]

    for index, device in enumerate(DEVICES, 1):
        lines += ["", f"* {device.key}, {device.fingers} fingers of {device.finger_w:g} um", *device_lines(index, device)]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines.append(f"let check_model = {ekv_fit.probe('xc', check, 'cgso')} - {ekv_fit.probe('xc', check, 'cgs')}")
    lines.append(f"let drain_check_model = {ekv_fit.probe('xk', check, 'cgdo')} - {ekv_fit.probe('xk', check, 'cgd')}")
    for index in range(1, len(resistors()) + 1):
        lines.append(f"let res_{index} = {RES_VOLTS:g} / -i(vres{index})")
    lines.append(f"print check_model drain_check_model {' '.join(f'res_{i}' for i in range(1, len(resistors()) + 1))}")
    lines += [
        f"ac lin 1 {MIM_HZ:g} {MIM_HZ:g}",
        f"let check_measured = imag(i(vcheckg)) / (2 * pi * {MIM_HZ:g})",
        f"let drain_check_measured = imag(i(vcheckkg)) / (2 * pi * {MIM_HZ:g})",
    ]
    for index in range(1, len(MIM_UNITS) + 1):
        lines.append(f"let mim_{index} = -imag(i(vmim{index})) / (2 * pi * {MIM_HZ:g})")
    lines.append(f"print check_measured drain_check_measured {' '.join(f'mim_{i}' for i in range(1, len(MIM_UNITS) + 1))}")

    for index, device in enumerate(DEVICES, 1):
        probes = " ".join(probe(index, device, value) for value in PROBES)
        stop = device.vgs_start + (sweep_points(device, vdd) - 1) * STEP
        lines += [
            f"save {probes}",
            f"dc Vg{index} {device.vgs_start:g} {stop:g} {STEP:g}",
            f"wrdata sweep_{index}.txt {probes}",
        ]

    # One noise analysis a bias point at the VGS of the DC sweep, appended to one file a device.
    # save all undoes the sweeps' save list, which would leave the noise analysis without its output.
    lines += ["save all", "unset wr_vecnames", "set appendwrite"]
    for index, device in enumerate(DEVICES, 1):
        for point in range(sweep_points(device, vdd)):
            lines += [
                f"alter Vg{index} dc = {device.vgs_start + point * STEP:.4f}",
                f"noise v(o{index}) Vg{index} lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                f"wrdata noise_{index}.txt onoise_spectrum",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice output

def read_noise(path, points):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()]
        table = np.array([[float(field) for field in row] for row in rows])
    except (OSError, ValueError) as error:
        raise GmidError(f"cannot read the noise of {path}: {error}") from error
    if table.shape != (points, 2):
        raise GmidError(f"{path}: {table.shape} values where {points} points of 2 columns were run")
    if not np.all(np.isfinite(table)) or not np.allclose(table[:, 0], NOISE_HZ):
        raise GmidError(f"{path}: a frequency other than {NOISE_HZ:g} Hz or a value that is not finite")
    return table[:, 1]


def simulate(name, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("sweep_*.txt"), *folder.glob("noise_*.txt")]:
        stale.unlink()
    (folder / "deck.sp").write_text(deck(name, corner, kit.models()))
    figures = kit.figures(kit.run(folder / "deck.sp"), figure_names())
    ekv_fit.check_gate(name, figures["check_model"], figures["check_measured"])
    ekv_fit.check_gate(name, figures["drain_check_model"], figures["drain_check_measured"])

    sweeps = {}
    for index, device in enumerate(DEVICES, 1):
        points = sweep_points(device, corner["vdd"])
        names = [probe(index, device, value) for value in PROBES]
        try:
            table = ekv_fit.read_sweep(folder / f"sweep_{index}.txt", names, points)
        except ekv_fit.FitError as error:
            raise GmidError(f"{device.key} at {name}: {error}") from error
        sweeps[device.key] = {"vgs": table[:, 0], **dict(zip(PROBES, table[:, 1:].T)),
                              "noise": read_noise(folder / f"noise_{index}.txt", points)}
    return sweeps, figures


# Tables

def specific_currents(name, sweeps, temp):
    """i_spec_sq of every device key at a corner, from ekv.json or fitted to the sweep."""
    try:
        fitted = json.loads(ekv.PARAMS.read_text())["corners"][name]["devices"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise GmidError(f"cannot read the EKV fit at {name}: {error}") from error

    found = {}
    for device in DEVICES:
        base = ekv.key(device.kind, device.l)
        if base in fitted:
            try:
                found[device.key] = (float(fitted[base]["i_spec_sq"]), "ekv.json")
            except (KeyError, TypeError, ValueError) as error:
                raise GmidError(f"the EKV fit of {base} at {name} is garbled: {error!r}") from error
        elif device.vsb:
            found[device.key] = found[base]
        else:
            sweep = sweeps[device.key]
            try:
                fit = ekv_fit.fit_current(sweep["id"], sweep["gm"], ekv.thermal_voltage(temp), device.w, device.l,
                                          sweep["vdsat"] < VDS)
            except ekv_fit.FitError as error:
                raise GmidError(f"{device.key} at {name}: {error}") from error
            found[device.key] = (fit["i_spec_sq"], "fit")
    for name_key, (value, _) in found.items():
        if not (math.isfinite(value) and value > 0):
            raise GmidError(f"{name_key} at {name}: i_spec_sq = {value}")
    return found


def tabulate(device, sweep, i_spec_sq, temp):
    w = device.w
    current = sweep["id"]
    gm = sweep["gm"]
    cgs = sweep["cgso"] - sweep["cgs"]
    cgd = sweep["cgdo"] - sweep["cgd"]
    values = {
        "vgs": sweep["vgs"],
        "gm_id": gm / current,
        "id_w": current / w,
        "gds_id": sweep["gds"] / current,
        "cgs_w": cgs / w,
        "cgd_w": cgd / w,
        "ft": gm / (2 * np.pi * (cgs + cgd)),
        "gamma": (sweep["noise"] / SENSE_OHMS) ** 2 / (4 * ekv.BOLTZMANN * (temp + 273.15) * gm),
        "vdsat": np.abs(sweep["vdsat"]),
    }
    ic = current / (i_spec_sq * w / device.l)

    # Leakage flattens the bottom of the sweep, so only the rising run that ends at the top is used
    falls = np.flatnonzero(~(np.diff(current) > 0))
    start = falls[-1] + 1 if falls.size else 0
    kept = IC_GRID[(IC_GRID >= ic[start]) & (IC_GRID <= ic[-1])]
    if kept.size < FEWEST_POINTS:
        raise GmidError(f"{device.key}: the sweep spans IC {ic[start]:.3g} to {ic[-1]:.3g}, "
                        f"{kept.size} points of the grid")
    span = np.arange(start, len(ic))
    window = slice(span[ic[span] <= kept[0]][-1], span[ic[span] >= kept[-1]][0] + 1)

    # Cgd may go negative (BSIM4's cgd outgrows the overlap in the short pfet_01v8), so it is not held to a sign
    for name in ("id_w", "gm_id", "cgs_w", "ft", "gamma"):
        if not np.all(values[name][window] > 0):
            raise GmidError(f"{device.key}: {name} is not positive within the table")
    table = {
        "finger_w": device.finger_w,
        "fingers": device.fingers,
        "vsb": device.vsb,
        "i_spec_sq": i_spec_sq,
        "ic_swept": [float(ic[start]), float(ic[-1])],
        "ic": kept.tolist(),
    }
    for name in QUANTITIES:
        found = np.interp(np.log(kept), np.log(ic[window]), values[name][window])
        if not np.all(np.isfinite(found)):
            raise GmidError(f"{device.key}: {name} is not finite within the table")
        table[name] = found.tolist()
    return table


def passives(figures):
    units = np.array([[w * l, 2 * (w + l)] for w, l in MIM_UNITS])
    farads = np.array([figures[f"mim_{index}"] for index in range(1, len(MIM_UNITS) + 1)])
    area, perimeter = np.linalg.solve(units, farads)
    mim = {"area": float(area), "perimeter": float(perimeter),
           "units": [{"w": w, "l": l, "farads": value} for (w, l), value in zip(MIM_UNITS, farads.tolist())]}

    xhigh_po = {}
    measured = {size: figures[f"res_{index}"] for index, size in enumerate(resistors(), 1)}
    shortest, longest = RES_LENGTHS
    for w in RES_WIDTHS:
        per_um = (measured[(w, longest)] - measured[(w, shortest)]) / (longest - shortest)
        xhigh_po[f"{w:g}"] = {
            "sheet": per_um * w,
            "end": (measured[(w, shortest)] - per_um * shortest) / 2,
            "units": [{"l": l, "ohms": measured[(w, l)]} for l in RES_LENGTHS],
        }
    for value in [area, perimeter, *farads, *measured.values()]:
        if not (math.isfinite(value) and value > 0):
            raise GmidError(f"a passive came out at {value}")
    return mim, xhigh_po


def characterise(name, corner, build):
    sweeps, figures = simulate(name, corner, Path(build) / name)
    specific = specific_currents(name, sweeps, corner["temp"])
    devices = {}
    for device in DEVICES:
        i_spec_sq, origin = specific[device.key]
        try:
            devices[device.key] = {**tabulate(device, sweeps[device.key], i_spec_sq, corner["temp"]),
                                   "i_spec_from": origin}
        except GmidError as error:
            raise GmidError(f"{error} at {name}") from error
    mim, xhigh_po = passives(figures)
    return {**corner, "devices": devices, "mim": mim, "xhigh_po": xhigh_po}


# Writing

def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, dict):
        return {name: rounded(item) for name, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def dumps(table):
    # one line per array keeps the file short and its diffs readable
    text = json.dumps(rounded(table), indent=1)
    return re.sub(r"\[[^\[\]{}\"]*\]", lambda match: json.dumps(json.loads(match.group(0))), text) + "\n"


def run(out=TABLE, build=BUILD, limits=kit.LIMITS):
    corners = kit.corners(limits)
    kit.root()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(characterise, name, corner, build) for name, corner in corners.items()}
        results = {name: job.result() for name, job in jobs.items()}
    table = {"generator": GENERATOR, "note": NOTE, "vds": VDS, "noise_hz": NOISE_HZ,
             "ic_grid": IC_GRID.tolist(), "corners": results}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dumps(table))
    return table


# Reading

def load(path=TABLE, limits=kit.LIMITS):
    """The whole table, checked: every corner, device key and quantity, equal lengths, finite values."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GmidError(f"cannot read the device tables: {error}") from error
    if not isinstance(table, dict) or table.get("generator") != GENERATOR:
        raise GmidError(f"{path} was not written by {GENERATOR}")
    corners = table.get("corners")
    if not isinstance(corners, dict):
        raise GmidError(f"{path} holds no corners")

    for name in kit.corners(limits):
        if name not in corners:
            raise GmidError(f"{path} has no corner {name}")
        corner = corners[name]
        try:
            devices = corner["devices"]
            for device in DEVICES:
                if device.key not in devices:
                    raise GmidError(f"{path} has no {device.key} at {name}")
                check_arrays(devices[device.key], f"{device.key} at {name}")
            positive = [corner["mim"]["area"], corner["mim"]["perimeter"]]
            positive += [corner["xhigh_po"][f"{w:g}"]["sheet"] for w in RES_WIDTHS]
            ends = [corner["xhigh_po"][f"{w:g}"]["end"] for w in RES_WIDTHS]
        except (KeyError, TypeError) as error:
            raise GmidError(f"{path} is garbled at {name}: {error!r}") from error
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in positive + ends) \
                or min(positive) <= 0:
            raise GmidError(f"{path}: a passive at {name} is not a finite number of the right sign")
    return table


def check_arrays(entry, where):
    arrays = {}
    for name in ("ic", *QUANTITIES):
        if name not in entry:
            raise GmidError(f"{where} has no {name}")
        try:
            arrays[name] = np.array(entry[name], dtype=float)
        except (TypeError, ValueError) as error:
            raise GmidError(f"{where}: {name} is not a list of numbers") from error
        if arrays[name].ndim != 1 or not np.all(np.isfinite(arrays[name])):
            raise GmidError(f"{where}: {name} holds a value that is not finite")
    lengths = {name: len(values) for name, values in arrays.items()}
    if len(set(lengths.values())) != 1 or lengths["ic"] < 2:
        raise GmidError(f"{where}: arrays of unequal length {lengths}")
    if not np.all(np.diff(arrays["ic"]) > 0) or arrays["ic"][0] <= 0:
        raise GmidError(f"{where}: ic does not rise")


@lru_cache(maxsize=None)
def _loaded(path, stamp):
    return load(path)


def table_of(kind, l, corner, vsb=0.0, path=TABLE):
    path = Path(path)
    try:
        stamp = path.stat().st_mtime_ns
    except OSError as error:
        raise GmidError(f"cannot read the device tables: {error}") from error
    corners = _loaded(path, stamp)["corners"]
    if corner not in corners:
        raise GmidError(f"no device tables at corner {corner}")
    name = key(kind, l, vsb)
    if name not in corners[corner]["devices"]:
        raise GmidError(f"no device table for {name}")
    return corners[corner]["devices"][name]


def lookup(kind, l, corner, quantity, at, by="ic", vsb=0.0, path=TABLE):
    """One quantity at an inversion coefficient (by="ic") or at a gm/ID in 1/V (by="gm_id")."""
    entry = table_of(kind, l, corner, vsb, path)
    if quantity not in ("ic", *QUANTITIES):
        raise GmidError(f"no quantity {quantity}")
    if not (isinstance(at, (int, float)) and math.isfinite(at) and at > 0):
        raise GmidError(f"cannot look up at {at}")
    values = np.log(entry["ic"]) if quantity == "ic" else np.array(entry[quantity], dtype=float)

    if by == "ic":
        axis, target = np.log(entry["ic"]), math.log(at)
    elif by == "gm_id":
        # pfet_01v8 has a hump in gm/ID that peaks between IC 0.35 and 0.72, so one gm/ID can mean
        # two levels. Only the run that falls to the top of the table is used, turned round for np.interp.
        ratio = np.array(entry["gm_id"], dtype=float)
        rises = np.flatnonzero(np.diff(ratio) >= 0)
        start = rises[-1] + 1 if rises.size else 0
        axis, target = ratio[start:][::-1], float(at)
        values = values[start:][::-1]
    else:
        raise GmidError(f"cannot look up by {by}")
    if not axis[0] <= target <= axis[-1]:
        low, high = (entry["ic"][0], entry["ic"][-1]) if by == "ic" else (axis[0], axis[-1])
        raise GmidError(f"{by} = {at:g} is outside the table of {key(kind, l, vsb)} at {corner} ({low:g} to {high:g})")
    found = float(np.interp(target, axis, values))
    return math.exp(found) if quantity == "ic" else found


# Summaries

def summary(corner, path=TABLE, levels=(1.0, 10.0)):
    """Markdown rows of gm/ID, ID/W, fT and gamma for every device key at a corner."""
    table = load(path)
    if corner not in table["corners"]:
        raise GmidError(f"no device tables at corner {corner}")
    header = "| Device | IC | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gamma |"
    lines = [header, "|---|---|---|---|---|---|"]
    for device in DEVICES:
        for level in levels:
            try:
                row = [lookup(device.kind, device.l, corner, quantity, level, vsb=device.vsb, path=path)
                       for quantity in ("gm_id", "id_w", "ft", "gamma")]
                cells = [f"{row[0]:.1f}", f"{row[1] * 1e6:.3g}", f"{row[2] / 1e9:.3g}", f"{row[3]:.2f}"]
            except GmidError:
                top = table["corners"][corner]["devices"][device.key]["ic"][-1]
                cells = [f"beyond the sweep (top IC {top:.3g})", "", "", ""]
            lines.append(f"| {device.key} | {level:g} | {' | '.join(cells)} |")
    return "\n".join(lines)


def passive_summary(path=TABLE):
    table = load(path)
    lines = ["| Corner | MIM area (fF/um2) | MIM perimeter (aF/um) | xhigh_po 0.35 sheet (ohm/sq) | 0.35 end (ohm) "
             "| 1.41 sheet (ohm/sq) | 1.41 end (ohm) |", "|---|---|---|---|---|---|---|"]
    for name, corner in table["corners"].items():
        mim, resistor = corner["mim"], corner["xhigh_po"]
        lines.append(f"| {name} | {mim['area'] * 1e15:.3f} | {mim['perimeter'] * 1e18:.1f} | "
                     f"{resistor['0.35']['sheet']:.0f} | {resistor['0.35']['end']:.1f} | "
                     f"{resistor['1.41']['sheet']:.0f} | {resistor['1.41']['end']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--show", metavar="CORNER", help="print the table summary at a corner instead of sweeping")
    parser.add_argument("--passives", action="store_true", help="print the passives at every corner instead of sweeping")
    args = parser.parse_args(argv)
    try:
        if args.show or args.passives:
            if args.show:
                print(summary(args.show, args.out))
            if args.passives:
                print(passive_summary(args.out))
            return 0
        run(args.out)
    except (GmidError, ekv_fit.FitError, kit.KitError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
