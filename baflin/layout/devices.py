"""Kit devices from Magic's generators, and where their terminals lie."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from baflin import design
from baflin.layout import magic


def gencell_params(device):
    kind = device["kind"]
    if kind in design.MOS_KINDS:
        return {"w": f"{device['w']:g}", "l": f"{device['l']:g}", "nf": int(device["nf"]), "guard": 1}
    if kind in design.RES_KINDS:
        # Magic extracts no resistor at all without its ring
        return {"w": f"{device['w']:g}", "l": f"{device['l']:g}", "guard": 1}
    return {"w": f"{device['w']:g}", "l": f"{device['l']:g}"}


def key(device):
    return (design.model_name(device), tuple(sorted(gencell_params(device).items())))


@dataclass
class Geometry:
    """Terminal shapes of one generated device, relative to its lower left corner."""
    kind: str
    width: int
    height: int
    columns: list = field(default_factory=list)     # MOS source and drain contacts, left to right
    fingers: list = field(default_factory=list)     # MOS channels, left to right
    gates_top: list = field(default_factory=list)
    gates_bottom: list = field(default_factory=list)
    ring_left: tuple = None                          # MOS ring contact strip on the left side
    ends: list = field(default_factory=list)         # resistor heads, bottom then top
    top_plate: tuple = None                          # MIM top plate on metal4
    bottom_plate: tuple = None                       # MIM bottom plate on metal3


def shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def left_side(taps):
    """The ring's left contact strip: leftmost, and the tallest of those."""
    if not taps:
        raise magic.MagicError("device has no tap ring")
    return min(taps, key=lambda r: (r[0], -(r[3] - r[1])))


def geometry(kind, mag_path, use_box):
    """Magic places a generated cell by its FIXED_BBOX where it has one, else by its extent."""
    layers, bbox = magic.read_mag(mag_path)
    bbox = bbox or use_box
    dx, dy = -bbox[0], -bbox[1]
    geo = Geometry(kind=kind, width=bbox[2] - bbox[0], height=bbox[3] - bbox[1])
    if kind in design.MOS_KINDS:
        diff = layers.get("ndiff", []) + layers.get("pdiff", [])
        diff_top = max(r[3] for r in diff)
        diff_bottom = min(r[1] for r in diff)
        for rect in layers.get("viali", []):
            if rect[1] >= diff_top:
                geo.gates_top.append(shift(rect, dx, dy))
            elif rect[3] <= diff_bottom:
                geo.gates_bottom.append(shift(rect, dx, dy))
            else:
                geo.columns.append(shift(rect, dx, dy))
        geo.columns.sort()
        channels = [rect for name, rects in layers.items() if name.startswith(("nmos", "pmos")) for rect in rects]
        geo.fingers = sorted(shift(rect, dx, dy) for rect in channels)
        geo.gates_top.sort()
        geo.gates_bottom.sort()
        taps = layers.get("psubdiffcont", []) + layers.get("nsubdiffcont", [])
        geo.ring_left = shift(left_side(taps), dx, dy)
        if len(geo.columns) < 2 or not geo.gates_top:
            raise magic.MagicError(f"{mag_path}: unexpected MOS layout")
    elif kind in design.RES_KINDS:
        geo.ends = sorted((shift(r, dx, dy) for r in layers.get("viali", [])), key=lambda r: r[1])
        if len(geo.ends) != 2:
            raise magic.MagicError(f"{mag_path}: expected two resistor heads")
        geo.ring_left = shift(left_side(layers.get("psubdiffcont", [])), dx, dy)
    else:
        contact = layers.get("mimcapcontact", [])
        if len(contact) != 1:
            raise magic.MagicError(f"{mag_path}: expected one MIM contact")
        geo.top_plate = shift(contact[0], dx, dy)
        metal3 = layers["metal3"]
        geo.bottom_plate = shift(
            (min(r[0] for r in metal3), min(r[1] for r in metal3),
             max(r[2] for r in metal3), max(r[3] for r in metal3)), dx, dy)
    return geo


def probe(devices, work_dir):
    """Draw each distinct device once and read back its terminal shapes."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    # Cells left on disk by an earlier probe with other sizes broke the next probe (an instance went
    # missing from probe.mag, or a later layout shorted VSS to SW1), so they go first
    for stale in work_dir.glob("*.mag"):
        stale.unlink()
    script = magic.Script("probe")
    names = {}
    x = 0
    for device in devices:
        k = key(device)
        if k in names:
            continue
        names[k] = f"P{len(names)}"
        script.gencell(k[0], names[k], x, 0, dict(k[1]))
        x += magic.um(200)
    script.add("writeall force")
    script.end()
    path = work_dir / "probe.tcl"
    path.write_text(script.text())
    magic.run(path, work_dir)

    cells = {}
    boxes = {}
    current = None
    for line in (work_dir / "probe.mag").read_text().splitlines():
        match = re.match(r"use (\S+)\s+(\S+)", line)
        if match:
            current = match.group(2)
            cells[current] = match.group(1)
        elif line.startswith("box ") and current:
            boxes[current] = tuple(int(v) for v in line.split()[1:5])
    result = {}
    for device in devices:
        k = key(device)
        instance = names[k]
        result[k] = geometry(device["kind"], work_dir / f"{cells[instance]}.mag", boxes[instance])
    return result
