"""Short benches of the signal path at maximum gain, at the corners, on the extracted input pair."""
import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from baflin import design, kit

TEMPLATES = design.ROOT / "benches" / "short"
POST = {"iip3": design.ROOT / "benches" / "iip3_fft.py"}
BUILD = design.ROOT / "build" / "short"
EXTRACTED = design.ROOT / "build" / "extracted" / "lna_core.spice"
CROSSINGS = design.ROOT / "signoff" / "crossings.toml"
NETLISTS = design.ROOT / "build" / "netlist"

FIGURES = {
    "sparam": ("s11_db", "s11_mhz", "s21_db", "s22_db"),
    "noise": ("nf_db", "gain_emf_db"),
    "iip3": ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "tone_out_low_dbm", "tone_out_high_dbm"),
    "dc": ("idd_ma", "lnaout_v", "level_v", "sink1_ma", "sink1_v", "sink1_margin_v", "follower1_margin_v",
           "sink2_margin_v", "sink3_margin_v", "sink4_margin_v"),
}

# lna_core's bias: the start-up pair are switches by design and MCB is a capacitor, so no margin is asked of them
BIAS_LEFT_OUT = ("ML1", "ML2", "MS1", "MS2", "MCB")
BIAS_SWITCHES = ("MU3", "MU4")

# two-tone timing: 100 ns is one period of the 10 MHz spacing
TONE_DBM = (-47.0, -42.0)
STEP = 20e-12
SETTLE = 20e-9
WINDOW = 100e-9
POST_GUARD_SECONDS = 120


class BenchError(ValueError):
    pass


def emf_volts(dbm, ohms=50.0):
    """EMF amplitude of a source whose available power is dbm."""
    return math.sqrt(8 * ohms * 10 ** (dbm / 10) * 1e-3)


# Deck parts for the design

def design_source(sizing):
    lg = sizing["bench"]["lg_nh"]
    return "\n".join([
        "* off-chip DC block, Lg with w*L/40 at 500 MHz in series, pad and bond wire",
        "CBLK PORT LGIN 100n",
        f"LG LGIN LGR {lg:g}n",
        f"RLG LGR PAD {2 * math.pi * 500e6 * lg * 1e-9 / 40:.4g}",
        "LBOND PAD BOND 1n",
        "RBOND BOND RFIN 0.1",
        "CPAD RFIN 0 100f",
    ])


def design_dut(sizing):
    bench = sizing["bench"]
    return "\n".join([
        "* supplies and band select, low setting",
        "VVDD VDD 0 {vdd}",
        "VSW1 SW1 0 {vdd}",
        "VSW2 SW2 0 {vdd}",
        "",
        "* references, all drawn from VDD; the whole follower reference goes to MB1's sink",
        f"IREF VDD IREF {bench['iref_ua']:g}u",
        f"IBIAS VDD IBIAS {bench['level_ua']:g}u",
        f"IB1 VDD IB1 {bench['sink_reference_ua']:g}u",
        "IB2 VDD IB2 0",
        "IB3 VDD IB3 0",
        "IB4 VDD IB4 0",
        "",
        "X1 VDD 0 RFIN LNAOUT SW1 SW2 IREF lna_core",
        "* MB1's path switched in, as the ACC leaves it at maximum gain",
        "X2 VDD 0 LNAOUT IBIAS IB1 IB2 IB3 IB4 RFOUT OUT2 OUT3 OUT4 VDD 0 buffers",
        "X3 0 OUT2 OUT3 OUT4 RFOUT attenuator",
    ])


def design_probes():
    lines = [
        "let lnaout_v = v(lnaout)",
        "let level_v = v(ibias)",
        "echo \"lnaout_v = $&lnaout_v\"",
        "echo \"level_v = $&level_v\"",
    ]
    sink = "msky130_fd_pr__nfet_01v8_lvt"
    for number in range(1, 5):
        lines += [
            f"let sink{number}_margin_v = v(x2.s{number}) - @m.x2.xms{number}.{sink}[vdsat]",
            f"echo \"sink{number}_margin_v = $&sink{number}_margin_v\"",
        ]
    lines += [
        f"let sink1_ma = 1000 * @m.x2.xms1.{sink}[id]",
        "let sink1_v = v(x2.s1)",
        "let follower1_margin_v = v(vdd) - v(x2.s1) - @m.x2.xmb1_0.msky130_fd_pr__nfet_03v3_nvt[vdsat]",
        "echo \"sink1_ma = $&sink1_ma\"",
        "echo \"sink1_v = $&sink1_v\"",
        "echo \"follower1_margin_v = $&follower1_margin_v\"",
    ]
    return lines


def bias_probes(cell):
    """Probes of the pair current, the replica's two nodes and every bias transistor of the schematic lna_core.

    Magic renumbers the devices of an extraction, so these read the schematic alone.
    """
    lines = ["let pair_ma = 1000 * @m.x1.xml1.msky130_fd_pr__nfet_01v8_lvt[id]", "let replica_v = v(x1.vr)",
             "let target_v = v(x1.vq)"]
    names = ["pair_ma", "replica_v", "target_v"]
    for name, device in cell["devices"].items():
        if device["kind"] not in design.MOS_KINDS or name in BIAS_LEFT_OUT:
            continue
        point = f"@m.x1.x{name.lower()}.m{design.model_name(device)}"
        lines += [f"let {name.lower()}_ua = 1e6 * abs({point}[id])"]
        names.append(f"{name.lower()}_ua")
        if name not in BIAS_SWITCHES:
            lines += [f"let {name.lower()}_margin_v = abs({point}[vds]) - abs({point}[vdsat])"]
            names.append(f"{name.lower()}_margin_v")
    return lines + [f"echo \"{name} = $&{name}\"" for name in names], tuple(names)


def header(corner, cells, corners_path=kit.LIMITS):
    """Models, temperature and supply of one corner, and the cells' netlists."""
    found = kit.corners(corners_path)
    if corner not in found:
        raise BenchError(f"no corner {corner}")
    lines = [*kit.model_lines(found[corner]), f".temp {found[corner]['temp']}",
             f".param vdd = {found[corner]['vdd']}"]
    for path in cells:
        if not Path(path).exists():
            raise BenchError(f"no netlist {path}; run make netlist, make layout and signoff extract first")
        lines.append(f".include {path}")
    return "\n".join(lines)


# Rendering and running

def render(bench, title, head, source, dut, vdd=1.2, probes=(), tones=TONE_DBM):
    if bench not in FIGURES and bench != "bias":
        raise BenchError(f"no bench {bench}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    # the bias bench is the dc bench with the bias's own probes
    template = "dc" if bench == "bias" else bench
    return env.get_template(f"{template}.sp.j2").render(
        title=title, header=head, source=source, dut=dut, vdd=vdd, probes=list(probes),
        tone_low=f"{emf_volts(tones[0]):.6g}", tone_high=f"{emf_volts(tones[1]):.6g}",
        step=f"{STEP:g}", settle=f"{SETTLE:g}", stop=f"{SETTLE + WINDOW:g}",
    )


def run(bench, folder, text, names=None):
    """Runs one rendered bench in its own folder and returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    printed = kit.run(deck)
    if bench in POST:
        printed = post(bench, folder)
    return kit.figures(printed, names or FIGURES[bench])


def post(bench, folder):
    """What the bench's post script prints for a finished run folder; a script that fails fails the bench."""
    try:
        result = subprocess.run([sys.executable, str(POST[bench]), str(folder)], capture_output=True, text=True,
                                timeout=POST_GUARD_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{bench}: post script did not finish: {error}") from error
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench}: post script failed: {result.stderr.strip()}")
    return result.stdout


def design_figures(corner, benches, cells, sizing, folder, label, corners_path=kit.LIMITS):
    """The design's DUT with these cells' netlists, run through several benches in folder/BENCH."""
    head = header(corner, cells, corners_path)
    found = {}
    for bench in benches:
        probes, names = (design_probes(), FIGURES["dc"]) if bench == "dc" else ((), None)
        if bench == "bias":
            extra, extra_names = bias_probes(design.merged(sizing)["lna_core"])
            probes, names = design_probes() + extra, FIGURES["dc"] + extra_names
        text = render(bench, f"{bench} short bench, {label}, {corner}", head, design_source(sizing), design_dut(sizing),
                      vdd=kit.corners(corners_path)[corner]["vdd"], probes=probes)
        found.update(run(bench, Path(folder) / bench, text, names))
    return found


def design_run(corner, bench, schematic=False, sizing_path=design.SIZING, build=BUILD, corners_path=kit.LIMITS):
    if bench == "bias" and not schematic:
        raise BenchError("the bias bench reads the schematic lna_core; run it with --schematic")
    _, sizing = design.load(sizing_path)
    core = NETLISTS / "lna_core.spice" if schematic else EXTRACTED
    view = "schematic" if schematic else "extracted"
    return design_figures(corner, [bench], [core, NETLISTS / "buffers.spice", NETLISTS / "attenuator.spice"], sizing,
                          Path(build) / view / corner, f"lna_core {view} with buffers and attenuator at maximum gain",
                          corners_path)


def table(results, corners):
    """Markdown table of the main figures, a row per corner."""
    columns = [("S11 worst (dB)", "sparam", "s11_db"), ("at MHz", "sparam", "s11_mhz"),
               ("S21 (dB)", "sparam", "s21_db"), ("NF (dB)", "noise", "nf_db"),
               ("IIP3 (dBm)", "iip3", "iip3_dbm"), ("IIP3 apart (dB)", "iip3", None),
               ("S22 (dB)", "sparam", "s22_db"), ("Supply (mA)", "dc", "idd_ma"),
               ("LNAOUT (V)", "dc", "lnaout_v"), ("Sink margin (V)", "dc", "sink1_margin_v")]
    present = [column for column in columns if column[1] in results[corners[0]]]
    lines = ["| Corner | " + " | ".join(column[0] for column in present) + " |",
             "|---|" + "---|" * len(present)]
    for corner in corners:
        cells = []
        for _, bench, name in present:
            figures = results[corner][bench]
            if name is None:
                cells.append(f"{abs(figures['iip3_low_dbm'] - figures['iip3_high_dbm']):.2f}")
            elif name == "s11_mhz":
                cells.append(f"{figures[name]:.0f}")
            else:
                cells.append(f"{figures[name]:.2f}" if name.endswith("_v") else f"{figures[name]:.1f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def bias_table(results, corners):
    """Markdown table of the bias bench: the pair current, LNAOUT and VR, then each bias transistor's saturation
    margin, a row per figure and a column per corner."""
    first = results[corners[0]]["bias"]
    rows = [("Pair current (mA)", "pair_ma", "{:.3f}"), ("LNAOUT (V)", "lnaout_v", "{:.3f}"),
            ("VR (V)", "replica_v", "{:.3f}")]
    rows += [(name[:-len("_margin_v")].upper(), name, "{:.3f}") for name in first
             if name.endswith("_margin_v") and not name.startswith(("sink", "follower"))]
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, name, form in rows:
        lines.append(f"| {label} | " + " | ".join(form.format(results[corner]["bias"][name]) for corner in corners)
                     + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin.short")
    parser.add_argument("--corners", help="corner names, by default all of the specification or of the crossings")
    parser.add_argument("--crossings", action="store_true", help="the corners of signoff/crossings.toml")
    parser.add_argument("--benches", default=",".join(FIGURES))
    parser.add_argument("--schematic", action="store_true", help="lna_core's schematic in place of its extraction")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--sizing", default=str(design.SIZING), help="the sizing file whose bench values to use")
    args = parser.parse_args(argv)
    corners_path = CROSSINGS if args.crossings else kit.LIMITS
    corners = args.corners.split(",") if args.corners else list(kit.corners(corners_path))
    benches = args.benches.split(",")

    jobs = [(corner, bench) for corner in corners for bench in benches]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(lambda job: design_run(*job, schematic=args.schematic, sizing_path=args.sizing,
                                                        corners_path=corners_path), jobs))
    except (BenchError, kit.KitError, design.DesignError) as error:
        print(f"short: {error}", file=sys.stderr)
        return 1
    results = {corner: {} for corner in corners}
    for (corner, bench), figures in zip(jobs, done):
        results[corner][bench] = figures

    view = "schematic" if args.schematic else "extracted"
    (BUILD / view).mkdir(parents=True, exist_ok=True)
    name = "crossings.json" if args.crossings else "figures.json"
    (BUILD / view / name).write_text(json.dumps(results, indent=1) + "\n")
    if any(bench != "bias" for bench in benches):
        print(table(results, corners))
    if "bias" in benches:
        print(bias_table(results, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
