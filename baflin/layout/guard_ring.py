"""Guard ring check for the input pair of lna_core, read from the GDS."""

import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

# SKY130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
LICON = (66, 44)
PSDM = (94, 20)

# Magic writes the instance name as this GDS property on every SREF
INSTANCE_NAME = 61

# A ring must carry at least one licon per this length of its outer edge, on
# average. Counting along the outer edge keeps the rule independent of how
# many device rings sit inside the hole.
CONTACT_PITCH_UM = 5.0


@dataclass
class Result:
    ok: bool
    lines: list = field(default_factory=list)


def _fail(reason):
    return Result(False, [f"guard ring: FAIL {reason}"])


def check(gds_path, cell="lna_core", devices=("ML1", "ML2")):
    devices = list(devices)
    names = " ".join(devices)
    if not devices:
        return _fail("no devices named")

    # layout and top cell
    gds_path = str(gds_path)
    if not os.path.isfile(gds_path):
        return _fail(f"no GDS file at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        return _fail(f"cannot read {gds_path} ({error})")
    if not layout.has_cell(cell):
        return _fail(f"no cell {cell} in {gds_path}")
    top = layout.cell(cell)

    def flat(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # diffusion of the named devices
    boxes = {name: [] for name in devices}
    for instance in top.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name in boxes:
            boxes[name].append(instance.bbox())
    diffusion = flat(DIFF)
    pair = db.Region()
    for name in devices:
        if not boxes[name]:
            return _fail(f"no instance {name} in {cell}")
        if len(boxes[name]) > 1:
            return _fail(f"{len(boxes[name])} instances named {name} in {cell}")
        own = diffusion & db.Region(boxes[name][0])
        if own.is_empty():
            return _fail(f"no diffusion under {name}")
        pair += own

    # substrate tap rings and their contacts
    rings = ((flat(TAP) & flat(PSDM)) - flat(NWELL)).merged()
    contacts = flat(LICON)
    pitch = round(CONTACT_PITCH_UM / layout.dbu)
    findings = []

    # Device rings that share a wall with the outer ring merge into one
    # polygon with several holes, so we test against the outer edge rather
    # than against a single hole.
    for polygon in rings.each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        outline = db.Polygon(list(polygon.each_point_hull()))
        if not pair.not_inside(db.Region(outline)).is_empty():
            continue
        if not (pair & ring).is_empty():
            continue
        count = contacts.inside(ring).count()
        needed = -(-outline.perimeter() // pitch)
        if count >= needed:
            return Result(True, [f"guard ring: closed substrate tap ring around {names}"])
        box = polygon.bbox().to_dtype(layout.dbu)
        findings.append(
            f"guard ring: FAIL ring {box} around {names} carries {count} licon, "
            f"needs {needed} (one per {CONTACT_PITCH_UM:g} um of outer edge)")

    return Result(False, findings or [f"guard ring: FAIL no closed substrate tap ring around {names}"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m baflin.layout.guard_ring",
        description="Require a closed, contacted substrate tap ring around the input pair.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--devices", nargs="+", default=["ML1", "ML2"])
    arguments = parser.parse_args(argv)

    result = check(arguments.gds, arguments.cell, arguments.devices)
    for line in result.lines:
        print(line)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
