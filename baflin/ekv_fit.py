"""Fit of the EKV hand model in baflin.ekv to the kit's devices, from ngspice sweeps at every corner."""
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from baflin import ekv, kit

BUILD = kit.ROOT / "build" / "ekv"
GENERATOR = "python -m baflin.ekv_fit"


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    l: float
    finger_w: float
    fingers: int
    vgs_start: float
    idles: bool = False

    @property
    def key(self):
        return ekv.key(self.kind, self.l)

    @property
    def w(self):
        return self.finger_w * self.fingers

    @property
    def pmos(self):
        return self.kind.startswith("pfet")

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}"


# Sizes in um. Finger counts follow the design where it has the device and are 8 elsewhere.
# Every sweep starts low enough to show the weak-inversion plateau of gm/ID at 125 C.
DEVICES = (
    Device("nfet_01v8_lvt", 0.15, 2.5, 16, -0.3),
    Device("pfet_01v8_lvt", 0.35, 10.0, 10, -0.7),
    Device("nfet_03v3_nvt", 0.5, 10.0, 10, -1.2, idles=True),
    Device("nfet_01v8_lvt", 0.5, 5.0, 8, -0.3),
    Device("pfet_01v8", 0.5, 5.0, 8, -0.1),
)

VALUES = ("gm", "gmbs", "gds", "id", "cgs", "cgd", "cgso", "cgdo", "capbs", "capbd", "vth", "vdsat", "vbs")
STEP = 0.005
REVERSE = 0.5

# An idle follower's source floats up to the drain at VDD, with its gate at the follower bias
IDLE_GATE = 0.8
IDLE_VALUES = ("cgso", "csg", "cgdo", "cgd", "capbs")

# Inversion coefficient windows
FIT_WINDOW = (0.05, 50.0)
VA_WINDOW = (1.0, 30.0)
COX_WINDOW = (5.0, 30.0)
ERROR_WINDOW = (0.1, 30.0)
FEWEST_POINTS = 5
TENTH_VOLT = int(round(0.1 / STEP))

# Gate admittance check device and bias
CHECK = Device("nfet_01v8_lvt", 0.15, 2.5, 4, 0.0)
CHECK_VGS = 0.6
CHECK_TOLERANCE = 0.02

NOTE = ("EKV parameters of baflin.ekv fitted to the SKY130 BSIM4 models in ngspice, with VDS at vdd/2 and the bulk "
        "at the source, from saturated points only (BSIM4 vdsat below VDS). Units: i_spec_sq in A (Ispec = "
        "i_spec_sq W / L, W total), va in V, cox in F/um2, cov, cj and cj_rev in F/um of total width, finger_w in um. "
        "cj is at zero bias and cj_rev at 0.5 V of reverse source-bulk bias. gmb_ratio is the median gmbs/gm over IC 1 to "
        "30 at zero source-bulk bias. idle holds the capacitances per um of an idle native follower (gate at the "
        "follower bias, source pulled up to the drain at vdd), with cgs as the gate's drive into the source. vt0 (V) is BSIM4's vth at zero VDS and "
        "VSB, as VGS for the nfets and VSG for the pfets. The gm/ID fit spans the measured gm/ID that IC 0.05 to 50 "
        "gives without velocity saturation. cox is the median over IC 5 to 30, or over the top 0.1 V of the sweep "
        "where it stops below IC 5, and cox_ic is the median IC of the points used. gm_err_max and gm_err_rms are "
        "relative errors of the fitted gm over IC 0.1 to 30.")


# Corners and devices

def select(names, known, what):
    if not names:
        return list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise FitError(f"unknown {what}: {', '.join(unknown)}")
    return list(dict.fromkeys(names))


# Deck

def probe(instance, device, value):
    return f"@m.{instance}.m{device.model}[{value}]"


def sweep_points(device, vdd):
    return int(round((vdd - device.vgs_start) / STEP)) + 1


def operating_figures(devices):
    names = [f"{figure}_{index}" for index in range(1, len(devices) + 1) for figure in ("cj_rev", "vt0")]
    names += [f"idle_{value}_{index}" for index, device in enumerate(devices, 1) if device.idles
              for value in IDLE_VALUES]
    return names


def deck(name, corner, devices, models):
    vdd = corner["vdd"]
    lines = [
        f"* EKV characterisation of the kit's devices at {name}",
        f".lib {models} {corner['process']}",
        f".temp {corner['temp']}",
        f"Vdd vdd 0 {vdd:g}",
        "",
        "* gate admittance check, bulk apart from the driven source",
        f"XC checkd checkg checks 0 {CHECK.model} W={CHECK.w:g} L={CHECK.l:g} nf={CHECK.fingers}",
        f"Vcheckd checkd 0 {vdd / 2:g}",
        f"Vcheckg checkg 0 {CHECK_VGS:g}",
        "Vchecks checks 0 0 ac 1",
    ]

    idler = next((device for device in devices if device.idles), None)
    if idler:
        lines += [
            "",
            "* idle coupling check, gate driven and source held at vdd",
            f"XCI vdd checkig checkis 0 {idler.model} W={idler.w:g} L={idler.l:g} nf={idler.fingers}",
            f"Vcheckig checkig 0 {IDLE_GATE:g} ac 1",
            f"Vcheckis checkis 0 {vdd:g}",
        ]

    for index, device in enumerate(devices, 1):
        size = f"W={device.w:g} L={device.l:g} nf={device.fingers}"
        lines += ["", f"* {device.key}, {device.fingers} fingers of {device.finger_w:g} um"]
        if device.pmos:
            lines += [
                f"XM{index} d{index} g{index} vdd vdd {device.model} {size}",
                f"Vg{index} vdd g{index} 0",
                f"Vd{index} vdd d{index} {vdd / 2:g}",
                f"XR{index} vdd vdd vdd b{index} {device.model} {size}",
                f"Vb{index} b{index} vdd {REVERSE:g}",
                f"XZ{index} vdd vdd vdd vdd {device.model} {size}",
            ]
        else:
            lines += [
                f"XM{index} d{index} g{index} 0 0 {device.model} {size}",
                f"Vg{index} g{index} 0 0",
                f"Vd{index} d{index} 0 {vdd / 2:g}",
                f"XR{index} s{index} s{index} s{index} 0 {device.model} {size}",
                f"Vs{index} s{index} 0 {REVERSE:g}",
                f"XZ{index} 0 0 0 0 {device.model} {size}",
            ]
        if device.idles:
            lines += [
                f"XI{index} vdd i{index} vdd 0 {device.model} {size}",
                f"Vi{index} i{index} 0 {IDLE_GATE:g}",
            ]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines.append(f"let check_model = {probe('xc', CHECK, 'cgso')} - {probe('xc', CHECK, 'cgs')}")
    if idler:
        lines.append(f"let idle_check_model = {probe('xci', idler, 'cgso')} - {probe('xci', idler, 'csg')}")
        lines.append("print idle_check_model")
    for index, device in enumerate(devices, 1):
        lines.append(f"let cj_rev_{index} = {probe(f'xr{index}', device, 'capbs')}")
        lines.append(f"let vt0_{index} = {probe(f'xz{index}', device, 'vth')}")
        if device.idles:
            for value in IDLE_VALUES:
                lines.append(f"let idle_{value}_{index} = {probe(f'xi{index}', device, value)}")
    lines += [
        f"print check_model {' '.join(operating_figures(devices))}",
        "ac lin 1 1meg 1meg",
        "let check_measured = imag(i(vcheckg)) / (2 * pi * 1meg)",
        "print check_measured",
    ]
    if idler:
        lines += [
            "let idle_check_measured = imag(i(vcheckis)) / (2 * pi * 1meg)",
            "print idle_check_measured",
        ]

    for index, device in enumerate(devices, 1):
        probes = " ".join(probe(f"xm{index}", device, value) for value in VALUES)
        start = device.vgs_start
        stop = start + (sweep_points(device, vdd) - 1) * STEP
        lines += [
            f"save {probes}",
            f"dc Vg{index} {start:g} {stop:g} {STEP:g}",
            f"wrdata sweep_{index}.txt {probes}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice output

def read_sweep(path, names, points):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read the sweep: {error}") from error
    if not lines or lines[0].split()[1:] != [name.lower() for name in names]:
        raise FitError(f"{path}: the header does not name {', '.join(names)}")

    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise FitError(f"{path}: cannot parse the line {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}: cannot parse the line {line.strip()!r}") from None
    table = np.array(rows)
    if len(rows) != points:
        raise FitError(f"{path}: {len(rows)} points where {points} were swept")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return table


def simulate(name, corner, devices, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sweep_*.txt"):
        stale.unlink()
    (folder / "deck.sp").write_text(deck(name, corner, devices, kit.models()))
    output = kit.run(folder / "deck.sp")

    checks = ["check_model", "check_measured"]
    if any(device.idles for device in devices):
        checks += ["idle_check_model", "idle_check_measured"]
    figures = kit.figures(output, [*checks, *operating_figures(devices)])
    check_gate(name, figures["check_model"], figures["check_measured"])
    if "idle_check_model" in figures:
        check_gate(name, figures["idle_check_model"], figures["idle_check_measured"])

    sweeps = {}
    for index, device in enumerate(devices, 1):
        names = [probe(f"xm{index}", device, value) for value in VALUES]
        table = read_sweep(folder / f"sweep_{index}.txt", names, sweep_points(device, corner["vdd"]))
        sweeps[device.key] = {"vgs": table[:, 0], **dict(zip(VALUES, table[:, 1:].T)),
                              "cj_rev": figures[f"cj_rev_{index}"], "vt0": figures[f"vt0_{index}"]}
        if device.idles:
            sweeps[device.key]["idle"] = {value: figures[f"idle_{value}_{index}"] for value in IDLE_VALUES}
    return sweeps


def check_gate(name, model, measured):
    # The AC gate current with the source driven matched cgso - cgs within 1.1 % at all seven corners
    # (7.38 fF against 7.40 fF at tt_27). So ngspice's BSIM4 cgs is the intrinsic dQg/dVs, negative
    # and without overlap, and cgso is the overlap alone, positive. We stop if an ngspice disagrees.
    if not measured > 0 or abs(model / measured - 1) > CHECK_TOLERANCE:
        raise FitError(f"{name}: an AC measurement gives {measured:.4g} F where the model's values give {model:.4g} F")


# Fit

def long_channel_level(ic):
    """gm n UT / ID of the EKV model without velocity saturation."""
    return (np.sqrt(1 + 4 * ic) - 1) / (2 * ic)


def fit_current(drain_current, gm, ut, w, l, saturated=None):
    """n, i_spec_sq and lambda_c from gm and ID along a VGS sweep."""
    drain_current = np.asarray(drain_current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if not np.all(drain_current > 0) or not np.all(gm > 0):
        raise FitError("a drain current or gm of the sweep is not positive")
    if saturated is None:
        saturated = np.ones(drain_current.shape, dtype=bool)
    ratio = gm / drain_current
    if ratio[:TENTH_VOLT].min() < 0.99 * ratio.max():
        raise FitError("gm/ID has no weak-inversion plateau at the start of the sweep")
    slope = 1 / (ut * ratio.max())

    # The window is placed by the measured gm/ID, not by the fitted Ispec. A window that moves
    # with Ispec lets the fit drop its worst points by raising Ispec, and it never settles.
    level = ratio * slope * ut
    window = ((level <= long_channel_level(FIT_WINDOW[0])) & (level >= long_channel_level(FIT_WINDOW[1]))
              & saturated)
    if window.sum() < FEWEST_POINTS:
        raise FitError(f"only {window.sum()} saturated points within IC {FIT_WINDOW[0]} to {FIT_WINDOW[1]}")

    def residual(x):
        ic = drain_current[window] / np.exp(x[0])
        return np.log(ekv.gm_over_id(ic, slope, x[1], ut)) - np.log(ratio[window])

    # start where gm/ID is 0.618 of its peak, which is IC = 1 without velocity saturation
    moderate = level < long_channel_level(1.0)
    if not moderate.any():
        raise FitError("gm/ID never falls to 0.618 of its peak")
    start = drain_current[np.argmax(moderate)]
    result = least_squares(residual, [np.log(start), 0.1], bounds=([-np.inf, 0.0], [np.inf, np.inf]))
    if not result.success:
        raise FitError(f"the gm/ID fit failed: {result.message}")
    return {"n": slope, "i_spec_sq": float(np.exp(result.x[0])) * l / w, "lambda_c": float(result.x[1])}


def inside(ic, window, saturated, what):
    chosen = (ic >= window[0]) & (ic <= window[1]) & saturated
    if chosen.sum() < FEWEST_POINTS:
        raise FitError(f"only {chosen.sum()} saturated points within IC {window[0]} to {window[1]} for {what}")
    return chosen


def oxide_points(ic, saturated):
    # The short nfet_01v8_lvt tops out below IC 5 at 125 C, so its cox comes from the last
    # saturated 0.1 V of the sweep instead, and cox_ic records where it was taken
    chosen = (ic >= COX_WINDOW[0]) & (ic <= COX_WINDOW[1]) & saturated
    if chosen.sum() >= FEWEST_POINTS:
        return chosen
    chosen = np.zeros(ic.shape, dtype=bool)
    chosen[np.flatnonzero(saturated)[-TENTH_VOLT:]] = True
    if chosen.sum() < FEWEST_POINTS or ic[chosen].max() > COX_WINDOW[1]:
        raise FitError(f"no saturated points near IC {COX_WINDOW[0]} to {COX_WINDOW[1]} for cox")
    return chosen


def fit_device(device, sweep, temp, vds):
    ut = ekv.thermal_voltage(temp)
    w, l = device.w, device.l
    drain_current = sweep["id"]
    saturated = sweep["vdsat"] < vds
    found = fit_current(drain_current, sweep["gm"], ut, w, l, saturated)
    specific = found["i_spec_sq"] * w / l
    ic = drain_current / specific

    early = drain_current / sweep["gds"]
    charge = ekv.charge_numeric(drain_current, specific)
    with np.errstate(divide="ignore"):
        oxide = -sweep["cgs"] / (w * l * ekv.cgs_numeric(charge))
    oxide_window = oxide_points(ic, saturated)
    predicted = ekv.gm_numeric(drain_current, specific, found["n"], found["lambda_c"], ut)
    error = (predicted / sweep["gm"] - 1)[inside(ic, ERROR_WINDOW, saturated, "the gm error")]

    # BSIM4 gives about 40 % less junction capacitance just on the forward side of vbs = 0
    # (5.6 fF against 9.6 fF for pfet_01v8 at tt_27), so cj is read where the drop across
    # the source resistance holds the junction a little reverse biased
    reverse = inside(ic, VA_WINDOW, saturated & (sweep["vbs"] < 0), "cj")

    values = {
        **found,
        "va": float(np.median(early[inside(ic, VA_WINDOW, saturated, "va")])),
        "gmb_ratio": float(np.median((sweep["gmbs"] / sweep["gm"])[inside(ic, VA_WINDOW, saturated, "gmb_ratio")])),
        "cox": float(np.median(oxide[oxide_window])),
        "cox_ic": float(np.median(ic[oxide_window])),
        "cov": float(np.median(sweep["cgdo"][inside(ic, VA_WINDOW, saturated, "cov")])) / w,
        "cj": float(np.median(sweep["capbs"][reverse])) / w,
        "cj_rev": sweep["cj_rev"] / w,
        "gm_err_max": float(np.abs(error).max()),
        "gm_err_rms": float(np.sqrt(np.mean(error ** 2))),
    }
    for name, value in values.items():
        if not np.isfinite(value) or (value <= 0 and name != "lambda_c"):
            raise FitError(f"{name} = {value}")
    if not np.isfinite(sweep["vt0"]):
        raise FitError(f"vt0 = {sweep['vt0']}")
    values["vt0"] = sweep["vt0"]
    if device.idles:
        values["idle"] = idle_values(sweep["idle"], w)
    return {**values, "finger_w": device.finger_w, "fingers": device.fingers}


def idle_values(figures, w):
    """Capacitances per um of an idle follower, gate at IDLE_GATE, source and drain at VDD.

    BSIM4's charges are not reciprocal. The gate drives the source through
    cgso - csg (an AC gate drive gave 35.40 fF against 35.40 fF for 100 um at
    tt_27), while the source acts back on the gate through cgso - cgs.
    Feedthrough goes the first way, so cgs is taken from csg.
    """
    found = {
        "gate": IDLE_GATE,
        "cgs": (figures["cgso"] - figures["csg"]) / w,
        "cgd": (figures["cgdo"] - figures["cgd"]) / w,
        "cj": figures["capbs"] / w,
    }
    for name, value in found.items():
        if not np.isfinite(value) or value <= 0:
            raise FitError(f"idle {name} = {value}")
    return found


# Table

def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def characterise(name, corner, devices, build):
    sweeps = simulate(name, corner, devices, Path(build) / name)
    fitted = {}
    for device in devices:
        try:
            fitted[device.key] = fit_device(device, sweeps[device.key], corner["temp"], corner["vdd"] / 2)
        except FitError as error:
            raise FitError(f"{device.key} at {name}: {error}") from error
    return fitted


def run(out, corner_names=(), device_keys=(), build=BUILD, limits=kit.LIMITS):
    known_corners = kit.corners(limits)
    known_devices = {device.key: device for device in DEVICES}
    chosen_corners = select(corner_names, known_corners, "corner")
    devices = [known_devices[key] for key in select(device_keys, known_devices, "device")]
    kit.root()

    # A partial run updates the table already at out; a full one writes it afresh
    out = Path(out)
    table = {"generator": GENERATOR, "note": NOTE, "corners": {}}
    if (corner_names or device_keys) and out.exists():
        try:
            table["corners"] = json.loads(out.read_text())["corners"]
        except (OSError, KeyError, json.JSONDecodeError) as error:
            raise FitError(f"cannot read {out} to update it: {error}") from error

    workers = min(len(chosen_corners), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(characterise, name, known_corners[name], devices, build) for name in chosen_corners}
        results = {name: job.result() for name, job in jobs.items()}

    for name in chosen_corners:
        entry = table["corners"].setdefault(name, {})
        entry.update(known_corners[name])
        entry.setdefault("devices", {}).update(results[name])
    table["corners"] = {name: table["corners"][name] for name in known_corners if name in table["corners"]}

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rounded(table), indent=1) + "\n")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(ekv.PARAMS))
    parser.add_argument("--corner", nargs="+", default=[], metavar="NAME")
    parser.add_argument("--device", nargs="+", default=[], metavar="KIND/L")
    args = parser.parse_args(argv)
    try:
        run(args.out, args.corner, args.device)
    except (FitError, kit.KitError) as error:
        print(f"ekv_fit: {error}", file=sys.stderr)
        return 2
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
