"""Study: which parasitics of the extracted lna_core cost the noise figure, the gain and the match.

Run from the project's root after `make netlist layout` and `signoff extract signoff/vglna.toml lna_core`:
python benches/studies/extraction_split.py variants|budget|resistance [--corners ...] [--jobs 4] [--variants full,...]
"""
import argparse
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import design, kit, short  # noqa: E402

STUDY = ROOT / "build" / "study_extraction_split"
BACK_END = (short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice")
SCHEMATIC = short.NETLISTS / "lna_core.spice"

# Magic names each piece of a net NET__..., and the Cn switch cells keep their instance names x1 and x2
GROUPS = {
    "rfin": ("RFIN",), "vss": ("VSS",), "lnaout": ("LNAOUT",), "vdd": ("VDD",), "gp": ("gp",), "fb": ("fb",),
    "cn": ("x1", "x2"), "sw": ("SW1", "SW2"), "iref": ("IREF",),
}
PREFIXES = {prefix: group for group, prefixes in GROUPS.items() for prefix in prefixes}
SHORT_OHMS = "1m"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
FEEDBACK = "sky130_fd_pr__res_xhigh_po_1p41"
BIAS = "sky130_fd_pr__res_xhigh_po_0p35"

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
SUM_TOLERANCE = 0.01


class SplitError(ValueError):
    pass


def group_of(node):
    prefix = node.split("__")[0]
    if prefix not in PREFIXES:
        raise SplitError(f"node {node} belongs to no net group")
    return PREFIXES[prefix]


# Reading the extraction

def read(text):
    """Every line of the extracted cell as (kind, fields): comment, subckt, ends, device, r or c."""
    lines = []
    heads = {"subckt": 0, "ends": 0}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("*"):
            lines.append(("comment", line))
            continue
        word = fields[0].lower()
        if word in (".subckt", ".ends"):
            heads[word[1:]] += 1
            lines.append((word[1:], line))
        elif fields[0].startswith("X") and len(fields) >= 4:
            lines.append(("device", line))
        elif re.fullmatch(r"(Rw\d+|C\w+) \S+ \S+ \S+", line.strip()):
            try:
                float(fields[3])
            except ValueError:
                raise SplitError(f"line {number}: cannot read the value of {line!r}") from None
            for node in fields[1:3]:
                group_of(node)
            lines.append(("r" if fields[0].startswith("Rw") else "c", line))
        else:
            raise SplitError(f"line {number}: cannot read {line!r}")
    if heads != {"subckt": 1, "ends": 1}:
        raise SplitError("the cell must hold exactly one .subckt and one .ends")
    return lines


def variant_name(kind, group=None):
    return kind if group is None else f"{kind}_{group}"


def rewrite(text, kind, group=None):
    """The extracted cell with parasitic R shorted (no_r) or parasitic C removed (no_c), on every net or on one
    group's; returns the text and how many elements changed."""
    if kind not in ("full", "no_r", "no_c"):
        raise SplitError(f"no variant kind {kind}")
    if group is not None and group not in GROUPS:
        raise SplitError(f"no net group {group}")
    if kind == "full" and group is not None:
        raise SplitError("the full extraction has no group")

    changed = 0
    out = []
    for what, line in read(text):
        if what in ("r", "c"):
            name, first, second, value = line.split()
            touches = group is None or group in (group_of(first), group_of(second))
            if kind == "no_r" and what == "r" and touches:
                line = f"{name} {first} {second} {SHORT_OHMS}"
                changed += 1
            elif kind == "no_c" and what == "c" and touches:
                changed += 1
                continue
        out.append(line)
    if kind != "full" and not changed:
        raise SplitError(f"{variant_name(kind, group)}: no parasitic element to change")
    return "\n".join(out) + "\n", changed


def devices(text):
    """Role of each device of the extraction by its instance name, and its terminal nodes."""
    found = {}
    for what, line in read(text):
        if what != "device":
            continue
        fields = line.split()
        models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise SplitError(f"no model on the device line {line!r}")
        model = fields[models[0]]
        nodes = fields[1:models[0]]
        groups = [group_of(node) for node in nodes]
        if model in (NFET, PFET):
            drain, gate, source, bulk = nodes
            if model == PFET:
                role = "ML2"
            else:
                role = {"rfin": "ML1", "iref": "MR", "sw": "MS"}.get(groups[1])
                if role is None:
                    raise SplitError(f"no role for the nfet {fields[0]} with its gate on {gate}")
            found[fields[0]] = {"role": role, "drain": drain, "gate": gate, "source": source, "bulk": bulk}
        elif model == MIM:
            found[fields[0]] = {"role": "MIM", "nodes": nodes}
        elif model == FEEDBACK:
            found[fields[0]] = {"role": "RF", "nodes": nodes}
        elif model == BIAS:
            role = "RB2" if "gp" in groups else "RB1" if "iref" in groups else None
            if role is None:
                raise SplitError(f"no role for the bias resistor {fields[0]}")
            found[fields[0]] = {"role": role, "nodes": nodes}
        else:
            raise SplitError(f"no role for the model {model}")
    return found


def parasitic_resistors(text):
    return [(line.split()[0], line.split()[1], line.split()[2], float(line.split()[3]))
            for what, line in read(text) if what == "r"]


# Variants through the short benches

def variant_job(job):
    corner, name, core = job
    _, sizing = design.load()
    found = short.design_figures(corner, ("sparam", "noise"), [core, *BACK_END], sizing, STUDY / corner / name,
                                 f"lna_core {name} with buffers and attenuator at maximum gain")
    return corner, name, found


def variant_names():
    kinds = [("full", None), ("no_r", None), ("no_c", None)]
    kinds += [(kind, group) for group in GROUPS for kind in ("no_r", "no_c")]
    return {"schematic": None, **{variant_name(kind, group): (kind, group) for kind, group in kinds}}


def chosen(names):
    """The variants asked for, in the study's own order; all of them by default."""
    known = variant_names()
    if names is None:
        return known
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise SplitError(f"no variant {', '.join(unknown) or '(none given)'}; known: {', '.join(known)}")
    return {name: known[name] for name in known if name in names}


def variants(corners, jobs, names=None):
    text = short.EXTRACTED.read_text()
    cores = {}
    for name, kind_group in chosen(names).items():
        if kind_group is None:
            cores[name] = SCHEMATIC
            continue
        kind, group = kind_group
        folder = STUDY / "netlists" / name
        folder.mkdir(parents=True, exist_ok=True)
        rewritten, _ = rewrite(text, kind, group)
        (folder / "lna_core.spice").write_text(rewritten)
        cores[name] = folder / "lna_core.spice"

    work = [(corner, name, core) for corner in corners for name, core in cores.items()]
    results = {corner: {} for corner in corners}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, name, found in pool.map(variant_job, work):
            results[corner][name] = found
    (STUDY / "variants.json").write_text(json.dumps(results, indent=1) + "\n")

    lines = ["| Variant | " + " | ".join(f"NF {c} | S21 {c} | S11 {c}" for c in corners) + " |",
             "|---|" + "---|---|---|" * len(corners)]
    for name in cores:
        cells = []
        for corner in corners:
            found = results[corner][name]
            cells += [f"{found['nf_db']:.2f}", f"{found['s21_db']:.2f}", f"{found['s11_db']:.1f}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    print("\n".join(lines))


# Noise budget by element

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
            raise SplitError(f"line {number}: cannot read the noise line {line!r}")
        name, value = matched.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise SplitError(f"line {number}: cannot read the value in {line!r}") from None
        if not math.isfinite(values[name]) or values[name] < 0:
            raise SplitError(f"line {number}: {line.strip()!r} is not a noise density")
    for name in ("onoise_spectrum", "gain_squared"):
        if name not in values:
            raise SplitError(f"no {name} in the noise output")

    def part(name):
        return any(name[:cut] in values for cut in (name.rfind("."), name.rfind("_")) if cut > 0)

    generators = {name: value for name, value in values.items()
                  if name.startswith("onoise") and name != "onoise_spectrum" and not part(name)}
    parts = {name: {other[len(name) + 1:]: value for other, value in values.items()
                    if other.startswith(name) and other[len(name):len(name) + 1] in (".", "_")}
             for name in generators}
    if not generators:
        raise SplitError("no noise generator in the noise output")
    total = values["onoise_spectrum"]
    summed = sum(generators.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise SplitError(f"the generators sum to {summed:.4g} V^2/Hz against a total of {total:.4g}")
    return generators, total, values["gain_squared"], parts


def label(generator, roles, parasitic_groups):
    matched = re.fullmatch(r"onoise_r\.x1\.(rw\d+)", generator)
    if matched:
        name = "R" + matched.group(1)[1:]
        if name not in parasitic_groups:
            raise SplitError(f"{generator}: no such parasitic resistor in the extraction")
        return f"parasitic R on {parasitic_groups[name]}"
    matched = re.match(r"onoise(?:\.m|_r)\.x1\.(x\d+)\.", generator)
    if matched:
        name = "X" + matched.group(1)[1:]
        if name not in roles:
            raise SplitError(f"{generator}: no such device in the extraction")
        return {"ML1": "ML1", "ML2": "ML2", "MR": "MR mirror", "MS": "Cn switches MS1, MS2",
                "RF": "RF feedback resistor", "RB1": "RB1 (ML1 gate bias)", "RB2": "RB2 (ML2 gate bias)"}[
            roles[name]["role"]]
    if re.match(r"onoise(?:\.m|_r)\.x2\.", generator):
        return "back end: buffers"
    if re.match(r"onoise(?:\.m|_r)\.x3\.", generator):
        return "back end: attenuator"
    if generator == "onoise_rlg":
        return "Lg loss resistor"
    if generator == "onoise_rbond":
        return "bond wire"
    raise SplitError(f"no group for the noise generator {generator}")


def budget(corners):
    text = short.EXTRACTED.read_text()
    roles = devices(text)
    parasitic_groups = {}
    for name, first, second, _ in parasitic_resistors(text):
        parasitic_groups[name] = "/".join(sorted({group_of(first), group_of(second)}))

    _, sizing = design.load()
    results = {}
    for corner in corners:
        head = short.header(corner, [short.EXTRACTED, *BACK_END])
        deck = short.render("noise", f"noise contributions, lna_core extracted, {corner}", head,
                            short.design_source(sizing), short.design_dut(sizing), vdd=kit.corners()[corner]["vdd"])
        deck = deck[:deck.index(".control")] + CONTROL.lstrip("\n")
        folder = STUDY / "budget" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "contributions.txt").unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck)
        kit.run(folder / "run.sp")
        printed = folder / "contributions.txt"
        if not printed.exists():
            raise SplitError(f"{corner}: ngspice wrote no {printed}")
        generators, total, gain_squared, parts = contributions(printed.read_text())

        grouped = {}
        for generator, value in generators.items():
            name = label(generator, roles, parasitic_groups)
            if name == "ML1":
                # the drain current's thermal and flicker noise apart from the model's series and body resistors
                channel = sum(parts[generator].get(key, 0.0) for key in ("id", "1overf"))
                if not parts[generator].get("id"):
                    raise SplitError(f"{generator}: no drain current noise")
                grouped["ML1 channel"] = grouped.get("ML1 channel", 0.0) + channel
                value -= channel
                name = "ML1 model series and body resistors"
            grouped[name] = grouped.get(name, 0.0) + value
        reference = gain_squared * 4 * BOLTZMANN * T0 * SOURCE_OHMS
        factor = 1 + total / reference
        single = {}
        for generator, value in generators.items():
            matched = re.fullmatch(r"onoise_r\.x1\.rw(\d+)", generator)
            if matched:
                single["Rw" + matched.group(1)] = value / total
        results[corner] = {"nf_db": 10 * math.log10(factor), "total_v2_hz": total, "gain_squared": gain_squared,
                           "groups": grouped, "largest": sorted(single.items(), key=lambda item: -item[1])[:12]}
    (STUDY / "budget.json").write_text(json.dumps(results, indent=1) + "\n")

    order = sorted(results[corners[0]]["groups"], key=lambda name: -results[corners[0]]["groups"][name])
    lines = ["| Noise source | " + " | ".join(f"Share {c} | NF without it {c}" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for name in order:
        cells = []
        for corner in corners:
            found = results[corner]
            share = found["groups"].get(name, 0.0) / found["total_v2_hz"]
            factor = 1 + found["total_v2_hz"] * (1 - share) / (found["gain_squared"] * 4 * BOLTZMANN * T0 * SOURCE_OHMS)
            cells += [f"{100 * share:.1f} %", f"{10 * math.log10(factor):.2f} dB"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("| All sources | " + " | ".join(f"100 % | {results[c]['nf_db']:.2f} dB" for c in corners) + " |")

    ends = {name: (first, second, ohms) for name, first, second, ohms in parasitic_resistors(text)}
    lines += ["", f"| Parasitic resistor | From | To | Ohm | Share {corners[0]} |", "|---|---|---|---|---|"]
    for name, share in results[corners[0]]["largest"]:
        first, second, ohms = ends[name]
        lines.append(f"| {name} | {first} | {second} | {ohms:.1f} | {100 * share:.2f} % |")
    print("\n".join(lines))


# Resistance from a port to device terminals

def resistance(resistors, sources, targets):
    """Resistance between the source nodes tied together and each target alone, and the targets tied together,
    through the given resistors only."""
    sources, targets = set(sources), list(dict.fromkeys(targets))
    names = {}

    def index(node):
        node = "SOURCE" if node in sources else node
        return names.setdefault(node, len(names))

    index("SOURCE")
    edges = [(index(a), index(b), 1 / ohms) for a, b, ohms in resistors if index(a) != index(b)]
    for target in targets:
        if target not in names:
            raise SplitError(f"no parasitic resistor reaches {target}")

    # keep the part connected to the sources, so that islands of the net leave the matrix regular
    reach = {0}
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    stack = [0]
    while stack:
        for other in neighbours.get(stack.pop(), []):
            if other not in reach:
                reach.add(other)
                stack.append(other)
    for target in targets:
        if names[target] not in reach:
            raise SplitError(f"{target} is not connected to {sorted(sources)}")

    def solve(tied):
        merged = {node: ("TIED" if node in tied else node) for node in reach}
        local = {}
        for node in reach:
            if node != 0:
                local.setdefault(merged[node], len(local))
        rows, columns, values = [], [], []
        for a, b, conductance in edges:
            if a not in reach:
                continue
            ends = [local.get(merged[a]) if a != 0 else None, local.get(merged[b]) if b != 0 else None]
            if ends[0] == ends[1]:
                continue
            for end in ends:
                if end is not None:
                    rows.append(end), columns.append(end), values.append(conductance)
            if None not in ends:
                rows += ends
                columns += ends[::-1]
                values += [-conductance, -conductance]
        matrix = coo_matrix((values, (rows, columns)), shape=(len(local), len(local))).tocsc()
        current = np.zeros(len(local))
        current[local["TIED"]] = 1.0
        volts = splu(matrix).solve(current)
        residual = np.linalg.norm(matrix @ volts - current)
        if residual > 1e-6:
            raise SplitError(f"the nodal solve left a residual of {residual:.3g} A")
        return volts[local["TIED"]]

    each = [solve({names[target]}) for target in targets]
    return each, solve({names[target] for target in targets})


def paths(text):
    """The signal-path resistances that matter, as (path, net group, source nodes, target nodes)."""
    roles = devices(text)

    def terminals(role, terminal, group):
        nodes = []
        for device in roles.values():
            if device["role"] != role:
                continue
            if terminal in ("drain", "source"):
                # Magic may swap drain and source, so the terminal on the wanted net is taken
                pair = [device["drain"], device["source"]]
                nodes += [node for node in pair if group_of(node) == group][:1]
            else:
                nodes.append(device[terminal])
        return nodes

    def plates(net_group, other_group, prefix=None):
        return [node for device in roles.values() if device["role"] == "MIM"
                for node in device["nodes"]
                if group_of(node) == net_group and other_group in map(group_of, device["nodes"])
                and (prefix is None or node.split("__")[0] == prefix)]

    def switch_drains(prefix):
        return [node for node in terminals("MS", "drain", "cn") if node.split("__")[0] == prefix]

    return [
        ("RFIN port to ML1 gates", "rfin", ["RFIN"], terminals("ML1", "gate", "rfin")),
        ("VSS port to ML1 sources", "vss", ["VSS"], terminals("ML1", "source", "vss")),
        ("VSS port to ML1 bulk", "vss", ["VSS"], terminals("ML1", "bulk", "vss")),
        ("LNAOUT port to ML1 drains", "lnaout", ["LNAOUT"], terminals("ML1", "drain", "lnaout")),
        ("LNAOUT port to ML2 drains", "lnaout", ["LNAOUT"], terminals("ML2", "drain", "lnaout")),
        ("VDD port to ML2 sources", "vdd", ["VDD"], terminals("ML2", "source", "vdd")),
        ("CC plates to ML2 gates", "gp", plates("gp", "rfin"), terminals("ML2", "gate", "gp")),
        ("RFIN port to CC plates", "rfin", ["RFIN"], plates("rfin", "gp")),
        ("RFIN port to CF plate", "rfin", ["RFIN"], plates("rfin", "fb")),
        ("RFIN port to CN0 plate", "rfin", ["RFIN"], plates("rfin", "vss")),
        ("RFIN port to CN1 and CN2 plates", "rfin", ["RFIN"], plates("rfin", "cn")),
        ("VSS port to CN0 plate", "vss", ["VSS"], plates("vss", "rfin")),
        ("CN1 plate to MS1 drains", "cn", plates("cn", "rfin", "x1"), switch_drains("x1")),
        ("CN2 plate to MS2 drains", "cn", plates("cn", "rfin", "x2"), switch_drains("x2")),
        ("VSS port to MS sources", "vss", ["VSS"], terminals("MS", "source", "vss")),
        ("SW ports to MS gates", "sw", ["SW1", "SW2"], terminals("MS", "gate", "sw")),
    ]


def resistance_table():
    text = short.EXTRACTED.read_text()
    resistors = parasitic_resistors(text)
    lines = ["| Path | Terminals | Each, least | Each, median | Each, most | All tied |", "|---|---|---|---|---|---|"]
    results = {}
    for path, group, sources, targets in paths(text):
        if not sources or not targets:
            raise SplitError(f"{path}: no terminals found")
        own = [(a, b, ohms) for _, a, b, ohms in resistors if group_of(a) == group and group_of(b) == group]
        each, tied = resistance(own, sources, targets)
        results[path] = {"each": each, "tied": tied}
        lines.append(f"| {path} | {len(targets)} | {min(each):.2f} | {float(np.median(each)):.2f} | "
                     f"{max(each):.2f} | {tied:.2f} |")
    STUDY.mkdir(parents=True, exist_ok=True)
    (STUDY / "resistance.json").write_text(json.dumps(results, indent=1) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/studies/extraction_split.py")
    parser.add_argument("step", choices=("variants", "budget", "resistance"))
    parser.add_argument("--corners", default=None, help="by default tt_27,ss_125,ff_125 (budget: ss_125,tt_27)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--variants", default=None, help="variants step: names such as full,no_r_cn (default: all)")
    args = parser.parse_args(argv)
    try:
        if args.step == "variants":
            names = args.variants.split(",") if args.variants is not None else None
            variants((args.corners or "tt_27,ss_125,ff_125").split(","), args.jobs, names)
        elif args.step == "budget":
            budget((args.corners or "ss_125,tt_27").split(","))
        else:
            resistance_table()
    except (SplitError, short.BenchError, kit.KitError, design.DesignError) as error:
        print(f"extraction_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
