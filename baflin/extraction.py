"""Reading Magic's extraction of lna_core: net groups, device roles and the wiring as lumped values."""
import re

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

# Magic names each piece of a net NET__..., and the Cn switch cells keep their instance names x1 and x2
GROUPS = {
    "rfin": ("RFIN",), "vss": ("VSS",), "lnaout": ("LNAOUT",), "vdd": ("VDD",), "gp": ("gp",), "fb": ("fb",),
    "cn": ("x1", "x2"), "sw": ("SW1", "SW2"), "iref": ("IREF",),
    "bias": ("ng", "pg", "ns", "su", "ref", "vq", "vr", "sr", "sq", "oa", "tail", "nb"),
}
PREFIXES = {prefix: group for group, prefixes in GROUPS.items() for prefix in prefixes}
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTORS = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po")
# nets that a bias transistor may touch
BIAS_NETS = {"bias", "vdd", "vss", "iref"}
RESIDUAL_AMPS = 1e-6


class ExtractionError(ValueError):
    pass


def prefix_of(node):
    return node.split("__")[0]


def group_of(node):
    prefix = prefix_of(node)
    if prefix not in PREFIXES:
        raise ExtractionError(f"node {node} belongs to no net group")
    return PREFIXES[prefix]


# Lines and devices

def read(text):
    """Every line of the extracted cell as (kind, line): comment, subckt, ends, device, r or c."""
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
                raise ExtractionError(f"line {number}: cannot read the value of {line!r}") from None
            for node in fields[1:3]:
                group_of(node)
            lines.append(("r" if fields[0].startswith("Rw") else "c", line))
        else:
            raise ExtractionError(f"line {number}: cannot read {line!r}")
    if heads != {"subckt": 1, "ends": 1}:
        raise ExtractionError("the cell must hold exactly one .subckt and one .ends")
    return lines


def devices(text):
    """Role of each device of the extraction by its instance name, and its terminal nodes."""
    found = {}
    for what, line in read(text):
        if what != "device":
            continue
        fields = line.split()
        models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ExtractionError(f"no model on the device line {line!r}")
        model = fields[models[0]]
        nodes = fields[1:models[0]]
        groups = [group_of(node) for node in nodes]
        if model in (NFET, PFET):
            drain, gate, source, bulk = nodes
            if model == PFET:
                role = "ML2" if "lnaout" in groups[::2] else "bias" if set(groups) <= BIAS_NETS else None
            else:
                role = {"rfin": "ML1", "sw": "MS", "bias": "bias", "iref": "bias"}.get(groups[1])
            if role is None:
                raise ExtractionError(f"no role for the {model[14:]} {fields[0]} with its gate on {gate}")
            found[fields[0]] = {"role": role, "drain": drain, "gate": gate, "source": source, "bulk": bulk}
        elif model == MIM:
            found[fields[0]] = {"role": "MIM", "nodes": nodes}
        elif model.startswith(RESISTORS):
            ends = frozenset(groups[:2])
            role = {frozenset(("lnaout", "fb")): "RF", frozenset(("gp", "lnaout")): "RB2",
                    frozenset(("bias", "rfin")): "RB1", frozenset(("iref", "rfin")): "RB1",
                    frozenset(("bias", "vss")): "bias"}.get(ends)
            if role is None:
                raise ExtractionError(f"no role for the resistor {fields[0]} between {nodes[0]} and {nodes[1]}")
            found[fields[0]] = {"role": role, "nodes": nodes}
        else:
            raise ExtractionError(f"no role for the model {model}")
    return found


def parasitic_resistors(text):
    return [(line.split()[0], line.split()[1], line.split()[2], float(line.split()[3]))
            for what, line in read(text) if what == "r"]


def capacitances(text, place):
    """Wiring capacitance summed between the places of its two nodes, {(a, b): farads} with a <= b.

    place maps a node to a place name, or to None for AC ground; capacitors within one place or from
    ground to ground are left out.
    """
    found = {}
    for what, line in read(text):
        if what != "c":
            continue
        _, first, second, value = line.split()
        ends = [place(first), place(second)]
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends, key=lambda end: "" if end is None else end))
        found[key] = found.get(key, 0.0) + float(value)
    return found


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
            raise ExtractionError(f"no parasitic resistor reaches {target}")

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
            raise ExtractionError(f"{target} is not connected to {sorted(sources)}")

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
        if residual > RESIDUAL_AMPS:
            raise ExtractionError(f"the nodal solve left a residual of {residual:.3g} A")
        return volts[local["TIED"]]

    each = [solve({names[target]}) for target in targets]
    return each, solve({names[target] for target in targets})


def paths(text):
    """The signal-path resistances that matter, as (path, net group, source nodes, target nodes).

    The Cn switches are told apart by the prefix of their gate (SW1, SW2) and their steps by the prefix of
    the bottom plate (x1, x2), so each branch has a path of its own as well as the two together.
    """
    roles = devices(text)

    def terminals(role, terminal, group, gate_prefix=None):
        nodes = []
        for device in roles.values():
            if device["role"] != role or (gate_prefix and prefix_of(device["gate"]) != gate_prefix):
                continue
            if terminal in ("drain", "source"):
                # Magic may swap drain and source, so the terminal on the wanted net is taken
                pair = [device["drain"], device["source"]]
                nodes += [node for node in pair if group_of(node) == group][:1]
            else:
                nodes.append(device[terminal])
        return nodes

    def plates(net_group, other_group, prefix=None, other_prefix=None):
        found = []
        for device in roles.values():
            if device["role"] != "MIM":
                continue
            for node in device["nodes"]:
                others = [other for other in device["nodes"] if other != node]
                if group_of(node) != net_group or other_group not in map(group_of, others):
                    continue
                if prefix is not None and prefix_of(node) != prefix:
                    continue
                if other_prefix is not None and other_prefix not in map(prefix_of, others):
                    continue
                found.append(node)
        return found

    def switch_drains(prefix):
        return [node for node in terminals("MS", "drain", "cn") if prefix_of(node) == prefix]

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
        ("RFIN port to CN1 plate", "rfin", ["RFIN"], plates("rfin", "cn", other_prefix="x1")),
        ("RFIN port to CN2 plate", "rfin", ["RFIN"], plates("rfin", "cn", other_prefix="x2")),
        ("VSS port to CN0 plate", "vss", ["VSS"], plates("vss", "rfin")),
        ("CN1 plate to MS1 drains", "cn", plates("cn", "rfin", "x1"), switch_drains("x1")),
        ("CN2 plate to MS2 drains", "cn", plates("cn", "rfin", "x2"), switch_drains("x2")),
        ("VSS port to MS sources", "vss", ["VSS"], terminals("MS", "source", "vss")),
        ("VSS port to MS1 sources", "vss", ["VSS"], terminals("MS", "source", "vss", "SW1")),
        ("VSS port to MS2 sources", "vss", ["VSS"], terminals("MS", "source", "vss", "SW2")),
        ("SW ports to MS gates", "sw", ["SW1", "SW2"], terminals("MS", "gate", "sw")),
    ]


def path_resistances(text):
    """Each path of paths() through its own group's wiring: {path: {"group", "each", "tied"}}."""
    resistors = parasitic_resistors(text)
    results = {}
    for path, group, sources, targets in paths(text):
        if not sources or not targets:
            raise ExtractionError(f"{path}: no terminals found")
        own = [(a, b, ohms) for _, a, b, ohms in resistors if group_of(a) == group and group_of(b) == group]
        each, tied = resistance(own, sources, targets)
        results[path] = {"group": group, "each": [float(value) for value in each], "tied": float(tied)}
    return results
