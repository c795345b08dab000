"""Study: a bias for the input pair (and a PTAT share for MB1's sink) built from IREF, through the short benches.

Run from the project's root after `make netlist layout` and `signoff extract signoff/vglna.toml lna_core`:
    python benches/studies/pair_bias.py [--variants a,b] [--corners a,b] [--skip-iip3] [--skip-startup]
"""
import argparse
import copy
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, kit, short  # noqa: E402
from baflin.netlist import spice  # noqa: E402

STUDY = ROOT / "build" / "study_pair_bias"
DEVICES = Path(__file__).with_name("pair_bias.json")
MOS = {"nfet_01v8_lvt": "msky130_fd_pr__nfet_01v8_lvt", "pfet_01v8_lvt": "msky130_fd_pr__pfet_01v8_lvt"}

# the bench's constant share of IB1 where MO2 adds the PTAT share; it stands for the ACC's reference
SINK_CONSTANT_UA = 25.0

# name: (devices left out of pair_bias.json, size changes, sink reference fed with a PTAT share)
VARIANTS = {
    "present": None,
    "shunt": "shunt",
    "beta11": (("MO2",), {}, False),
    "beta16": (("MO2",), {"MO1": {"nf": 3}}, False),
    "beta22": (("MO2",), {"MO1": {"nf": 4}}, False),
    "beta11_sink": ((), {}, True),
    "beta16_sink": ((), {"MO1": {"nf": 3}}, True),
}

# the start-up devices are switches, so saturation is not asked of them
SWITCHES = ("MU3", "MU4")

STARTUP_RAMP = 20e-6
STARTUP_STOP = 60e-6


def ideal_currents(variant):
    """IREF, IB1 and IBIAS in uA of a variant named ideal_IREF_IB1 or ideal_IREF_IB1_IBIAS, else None."""
    if not variant.startswith("ideal_"):
        return None
    values = [float(part) for part in variant.split("_")[1:]]
    return tuple(values) if len(values) == 3 else (*values, None)


def bias_cell(variant):
    """The bias cell of a variant, merged as design.load merges a cell, or None for the present design."""
    if ideal_currents(variant):
        return None
    recipe = VARIANTS[variant]
    if recipe is None:
        return None
    if recipe == "shunt":
        # a second diode beside MR takes part of IREF, for a constant pair current below 20 uA
        return {"ports": ["VSS", "IREF"],
                "devices": {"MX": {"kind": "nfet_01v8_lvt", "d": "IREF", "g": "IREF", "s": "VSS", "b": "VSS",
                                   "w": 0.42, "l": 0.15, "nf": 1}}}
    left_out, changes, _ = recipe
    described = json.loads(DEVICES.read_text())
    cell = copy.deepcopy(described["cells"]["pair_bias"])
    sizes = copy.deepcopy(described["sizes"]["pair_bias"])
    for name, change in changes.items():
        sizes[name].update(change)
    devices = {}
    for name, device in cell["devices"].items():
        if name in left_out:
            continue
        devices[name] = {**device, **sizes[name]}
        design.check_device("pair_bias", name, devices[name])
    ports = [port for port in cell["ports"] if port != "ISINK" or "MO2" in devices]
    return {"ports": ports, "devices": devices}


def feeds_sink(variant):
    recipe = VARIANTS.get(variant)
    return isinstance(recipe, tuple) and recipe[2]


def dut_text(variant, sizing):
    """The design's DUT with IREF (and IB1) taken through the bias cell; ammeters on its outputs."""
    text = short.design_dut(sizing)
    iref_line = f"IREF VDD IREF {sizing['bench']['iref_ua']:g}u"
    sink_line = f"IB1 VDD IB1 {sizing['bench']['sink_reference_ua']:g}u"
    if iref_line not in text or sink_line not in text:
        raise short.BenchError("the design's DUT no longer has the IREF and IB1 lines this study replaces")
    ideal = ideal_currents(variant)
    if ideal:
        iref, sink, level = ideal
        text = text.replace(iref_line, f"IREF VDD IREF {iref:g}u").replace(sink_line, f"IB1 VDD IB1 {sink:g}u")
        if level is not None:
            text = text.replace(f"IBIAS VDD IBIAS {sizing['bench']['level_ua']:g}u", f"IBIAS VDD IBIAS {level:g}u")
        return text
    cell = bias_cell(variant)
    if cell is None:
        return text
    if VARIANTS[variant] == "shunt":
        return text.replace(iref_line, f"{iref_line}\nXBIAS 0 IREF pair_bias")
    bias = [f"IREF VDD IREFIN {sizing['bench']['iref_ua']:g}u", "VMPAIR PAIROUT IREF 0"]
    if feeds_sink(variant):
        bias += ["XBIAS VDD 0 IREFIN PAIROUT SINKOUT pair_bias", "VMSINK SINKOUT IB1 0"]
        text = text.replace(sink_line, f"IB1 VDD IB1 {SINK_CONSTANT_UA:g}u")
    else:
        bias += ["XBIAS VDD 0 IREFIN PAIROUT pair_bias"]
    return text.replace(iref_line, "\n".join(bias))


def bias_probes(variant):
    """Output currents and, for every transistor of the bias, |VDS| less |vdsat|."""
    cell = bias_cell(variant)
    if cell is None:
        return [], ()
    lines, names = [], []
    if VARIANTS[variant] != "shunt":
        lines += ["let pair_ua = 1e6 * i(vmpair)", "echo \"pair_ua = $&pair_ua\""]
        names.append("pair_ua")
    if feeds_sink(variant):
        lines += ["let share_ua = 1e6 * i(vmsink)", "echo \"share_ua = $&share_ua\""]
        names.append("share_ua")
    if "MC3" in cell["devices"]:
        # the bias's own draw: both core branches and the start-up sense branch (IREF itself not counted)
        own = " + ".join(f"abs(@m.xbias.x{name}.{MOS['pfet_01v8_lvt']}[id])" for name in ("mc3", "mc4", "mu3"))
        lines += [f"let own_ua = 1e6 * ({own})", "echo \"own_ua = $&own_ua\""]
        names.append("own_ua")
    for name, device in cell["devices"].items():
        if device["kind"] not in MOS:
            continue
        point = f"@m.xbias.x{name.lower()}.{MOS[device['kind']]}"
        figure = f"{name.lower()}_margin_v"
        lines += [f"let {figure} = abs({point}[vds]) - abs({point}[vdsat])", f"echo \"{figure} = $&{figure}\""]
        names.append(figure)
    return lines, tuple(names)


def cells_head(corner, folder, variant):
    paths = [short.EXTRACTED, short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice"]
    cell = bias_cell(variant)
    if cell is not None:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "pair_bias.spice"
        path.write_text(spice.cell_text("pair_bias", cell))
        paths.append(path)
    return short.header(corner, paths)


def bench_run(variant, corner, bench):
    _, sizing = design.load()
    folder = STUDY / variant / corner / bench
    head = cells_head(corner, folder, variant)
    extra, extra_names = bias_probes(variant) if bench == "dc" else ([], ())
    probes = short.design_probes() + extra if bench == "dc" else ()
    text = short.render(bench, f"{bench} short bench, lna_core extracted, pair bias {variant}, {corner}", head,
                        short.design_source(sizing), dut_text(variant, sizing),
                        vdd=kit.corners()[corner]["vdd"], probes=probes)
    return short.run(bench, folder, text, short.FIGURES[bench] + extra_names)


def linearity_run(variant, corner):
    """The two-tone bench; where the post script refuses two intercepts more than 1 dB apart, both are kept."""
    try:
        return bench_run(variant, corner, "iip3")
    except short.BenchError as error:
        log = (STUDY / variant / corner / "iip3" / "post.log").read_text()
        found = kit.figures(log, ("iip3_low_dbm", "iip3_high_dbm"))
        found["iip3_dbm"] = min(found.values())
        found["refused"] = str(error)
        return found


def startup_run(variant, corner, delay):
    """Transient from every node at 0 V, VDD and IREF ramped together or IREF after VDD; the last values.

    The source side is left out because the off-chip DC block would hold RFIN for milliseconds through RB1.
    """
    _, sizing = design.load()
    folder = STUDY / variant / corner / f"startup_{'late' if delay else 'together'}"
    head = cells_head(corner, folder, variant)
    vdd = kit.corners()[corner]["vdd"]
    iref = sizing["bench"]["iref_ua"]
    dut = dut_text(variant, sizing).replace("{vdd}", f"{vdd}")
    dut = dut.replace(f"VVDD VDD 0 {vdd}", f"VVDD VDD 0 pwl(0 0 {STARTUP_RAMP:g} {vdd})")
    ramp = f"{delay:g} 0 {delay + STARTUP_RAMP:g} {iref:g}u" if delay else f"{STARTUP_RAMP:g} {iref:g}u"
    dut = dut.replace(f"IREF VDD IREFIN {iref:g}u", f"IREF VDD IREFIN pwl(0 0 {ramp})")
    lines = [f"* start-up of pair bias {variant}, {corner}, IREF {'after' if delay else 'with'} VDD", head,
             "CPAD RFIN 0 100f", dut, "RL RFOUT 0 50",
             ".control", "set numdgt = 6", f"tran 50n {STARTUP_STOP:g} uic",
             "let pair_t = 1e6 * i(vmpair)", "meas tran pair_end_ua find pair_t at=" + f"{STARTUP_STOP:g}",
             f"meas tran pair_before_ua find pair_t at={max(delay, STARTUP_RAMP):g}",
             "let idd_t = -1000 * i(vvdd)", f"meas tran idd_end_ma find idd_t at={STARTUP_STOP:g}",
             ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    printed = kit.run(folder / "run.sp")
    found = {}
    for line in printed.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] in ("pair_end_ua", "pair_before_ua", "idd_end_ma") and parts[1] == "=":
            found[parts[0]] = float(parts[2])
    missing = {"pair_end_ua", "idd_end_ma"} - set(found)
    if missing:
        raise kit.KitError(f"start-up {variant} {corner}: no {', '.join(sorted(missing))}")
    return found


# Tables

def corner_table(results, corners):
    lines = ["| Variant | Figure | " + " | ".join(corners) + " | Spread |", "|---|---|" + "---|" * (len(corners) + 1)]
    rows = [("S21 (dB)", "s21_db", 2), ("NF (dB)", "nf_db", 2), ("S11 worst (dB)", "s11_db", 1),
            ("Supply (mA)", "idd_ma", 2), ("LNAOUT (V)", "lnaout_v", 2), ("Pair bias out (uA)", "pair_ua", 1),
            ("PTAT share (uA)", "share_ua", 1), ("Bias own draw (uA)", "own_ua", 1)]
    for variant, found in results.items():
        for label, name, digits in rows:
            if name not in found[corners[0]]:
                continue
            values = [found[corner][name] for corner in corners]
            spread = f"{max(values) - min(values):.2f}" if name == "s21_db" else ""
            lines.append(f"| {variant} | {label} | " + " | ".join(f"{value:.{digits}f}" for value in values)
                         + f" | {spread} |")
    return "\n".join(lines)


def margin_table(results, corners):
    lines = ["| Variant | Device | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for variant, found in results.items():
        for name in sorted(key for key in found[corners[0]] if key.endswith("_margin_v") and key[0] in "m"
                           and not key.startswith(("sink", "follower"))):
            device = name[:-len("_margin_v")].upper()
            note = " (switch)" if device in SWITCHES else ""
            lines.append(f"| {variant} | {device}{note} | "
                         + " | ".join(f"{found[corner][name]:.3f}" for corner in corners) + " |")
    return "\n".join(lines)


def device_table(variant):
    """Every device of a variant's bias cell with its size, and the drawn gate and resistor body area."""
    cell = bias_cell(variant)
    lines = ["| Device | Kind | Size (um) | Between | Drawn area (um2) |", "|---|---|---|---|---|"]
    total = 0.0
    for name, device in cell["devices"].items():
        if device["kind"] in MOS:
            area = device["w"] * device["nf"] * device["l"]
            size = f"{device['nf']} x {device['w']:g} / {device['l']:g}"
            pins = ", ".join(device[pin] for pin in ("d", "g", "s"))
        else:
            area = device["w"] * device["l"]
            size = f"{device['w']:g} x {device['l']:g}"
            pins = f"{device['p']}, {device['n']}"
        total += area
        lines.append(f"| {name} | {device['kind']} | {size} | {pins} | {area:.1f} |")
    lines.append(f"| all | | | | {total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/studies/pair_bias.py")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--corners", default=",".join(kit.corners()))
    parser.add_argument("--iip3-corners", default="highest,lowest,ss_m40",
                        help="corners of the two-tone runs; highest and lowest stand for each variant's S21 extremes")
    parser.add_argument("--skip-iip3", action="store_true")
    parser.add_argument("--skip-startup", action="store_true")
    parser.add_argument("--out", default=str(STUDY / "figures.json"))
    parser.add_argument("--devices", metavar="VARIANT", help="print the bias cell's devices and stop")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.devices:
        print(device_table(args.devices))
        return 0
    variants = args.variants.split(",")
    corners = args.corners.split(",")

    benches = ("sparam", "noise", "dc")
    jobs = [(variant, corner, bench) for variant in variants for corner in corners for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: bench_run(*job), jobs))
    results = {variant: {corner: {} for corner in corners} for variant in variants}
    for (variant, corner, _), figures in zip(jobs, done):
        results[variant][corner].update(figures)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"corners": results}, indent=1) + "\n")

    # two-tone runs at each variant's highest- and lowest-gain corners, and at ss_m40, the least headroom
    linearity = {}
    if not args.skip_iip3:
        picks = []
        for variant in variants:
            ranked = sorted(corners, key=lambda corner: results[variant][corner]["s21_db"])
            named = {"highest": ranked[-1], "lowest": ranked[0]}
            chosen = [named.get(corner, corner) for corner in args.iip3_corners.split(",")]
            picks += [(variant, corner) for corner in dict.fromkeys(chosen)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda pick: linearity_run(*pick), picks))
        for (variant, corner), figures in zip(picks, found):
            linearity.setdefault(variant, {})[corner] = figures

    startup = {}
    if not args.skip_startup:
        picks = [(variant, corner, delay) for variant in variants
                 if VARIANTS.get(variant) not in (None, "shunt") for corner in corners for delay in (0.0, 20e-6)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda pick: startup_run(*pick), picks))
        for (variant, corner, delay), figures in zip(picks, found):
            startup.setdefault(variant, {}).setdefault(corner, {})["late" if delay else "together"] = figures

    out.write_text(json.dumps({"corners": results, "iip3": linearity, "startup": startup}, indent=1) + "\n")
    print(corner_table(results, corners))
    print()
    for variant, found in linearity.items():
        for corner, figures in found.items():
            refused = ", more than 1 dB apart" if "refused" in figures else ""
            print(f"{variant} {corner}: S21 {results[variant][corner]['s21_db']:.2f} dB, "
                  f"IIP3 {figures['iip3_dbm']:.2f} dBm ({figures['iip3_low_dbm']:.2f} and "
                  f"{figures['iip3_high_dbm']:.2f}{refused})")
    print()
    print(margin_table(results, corners))
    for variant, found in startup.items():
        print()
        for corner, cases in found.items():
            op = results[variant][corner]["pair_ua"]
            print(f"{variant} {corner}: pair bias {op:.2f} uA at the operating point, after the ramp "
                  + ", ".join(f"{cases[case]['pair_end_ua']:.2f} uA ({case})" for case in cases)
                  + f", supply {cases['together']['idd_end_ma']:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
