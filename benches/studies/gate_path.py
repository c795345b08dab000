"""Study: extracted resistance from the RFIN and VSS ports to the terminals on those nets.

Run from the project's root after `make netlist layout` and `signoff extract signoff/vglna.toml lna_core`:
python benches/studies/gate_path.py [build/extracted/lna_core.spice]
"""
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from baflin import extraction  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCHES = {"SW1": "ms1", "SW2": "ms2"}


def net(node):
    """Magic names a net's pieces NET__..., so the net is the part before."""
    return node.split("__")[0]


def read(path):
    """The resistors, the wiring capacitance on RFIN, and the terminal groups of RFIN and VSS by name."""
    resistors = []
    groups = defaultdict(list)
    rfin_farads = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "CcRrXx":
            continue
        if fields[0][0] in "Cc":
            if "RFIN" in (net(fields[1]), net(fields[2])):
                rfin_farads += float(fields[3])
        elif fields[0][0] in "Rr":
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif len(fields) >= 4 and fields[3] == MIM:
            top, bottom = fields[1:3]
            for own, other in ((top, bottom), (bottom, top)):
                if net(own) in ("RFIN", "VSS"):
                    groups[(net(own), f"cap_{net(other).lower()}")].append(own)
        elif len(fields) >= 6 and fields[5] == NFET:
            drain, gate, source, _ = fields[1:5]
            if net(drain) == "VSS":
                drain, source = source, drain
            if net(gate) == "RFIN":
                groups[("RFIN", "gates")].append(gate)
                groups[("VSS", "ml1_sources")].append(source)
            elif net(gate) in SWITCHES:
                groups[("VSS", f"{SWITCHES[net(gate)]}_sources")].append(source)
    if ("RFIN", "gates") not in groups:
        raise SystemExit(f"{path}: no {NFET} with its gate on RFIN")
    return resistors, groups, rfin_farads


def resistance(resistors, port, targets):
    """Resistance from port to each target alone and to the targets tied together, through the resistors of
    the port's net alone, so a finger's poly and contacts count and a device's channel does not."""
    return extraction.resistance([edge for edge in resistors if net(edge[0]) == net(port)], [port], targets)


def main(argv):
    path = argv[1] if len(argv) > 1 else EXTRACTED
    resistors, groups, rfin_farads = read(path)
    gates = groups[("RFIN", "gates")]
    each, tied = resistance(resistors, "RFIN", gates)
    fingers = sorted(each)
    print(f"fingers = {len(gates)}")
    print(f"rfin_to_gates_ohm = {tied:.2f}")
    print(f"rfin_to_one_gate_ohm = {fingers[0]:.1f} to {fingers[-1]:.1f}")
    for (port, name), nodes in sorted(groups.items()):
        if name != "gates":
            print(f"{port.lower()}_to_{name}_ohm = {resistance(resistors, port, nodes)[1]:.2f}")
    print(f"rfin_wiring_ff = {rfin_farads * 1e15:.1f}")


if __name__ == "__main__":
    main(sys.argv)
