"""Tests for the guard ring check on small hand-built layouts."""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from baflin.layout import guard_ring

ROOT = Path(__file__).resolve().parents[1]
PASS_LINE = "guard ring: closed substrate tap ring around ML1 ML2"
NO_RING_LINE = "guard ring: FAIL no closed substrate tap ring around ML1 ML2"

# Outer ring around both devices, 18 um by 7 um with a 1 um wall. Its outer
# edge is 50 um long, so it needs exactly 10 licon.
PAIR_RING = (0, 0, 18, 7)
PAIR_CONTACTS = 10

# Device rings, 0.5 um wide, each closed around one device only
ML1_RING = (2, 2, 6, 5)
ML2_RING = (9.5, 1.5, 14.5, 5.5)


def um(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def draw_ring(cell, layout, outer, width, contacts, gap=None):
    left, bottom, right, top = outer
    sides = [
        (left, bottom, right, bottom + width),
        (left, bottom + width, left + width, top - width),
        (right - width, bottom + width, right, top - width),
    ]

    # top side, optionally cut in the middle
    if gap:
        middle = (left + right) / 2
        sides += [(left, top - width, middle - gap / 2, top), (middle + gap / 2, top - width, right, top)]
    else:
        sides.append((left, top - width, right, top))
    for side in sides:
        for layer in (guard_ring.TAP, guard_ring.PSDM):
            cell.shapes(layout.layer(*layer)).insert(box(*side))

    # licon squares along the bottom side
    centre = bottom + width / 2
    for index in range(contacts):
        x = left + width + 0.5 * index
        cell.shapes(layout.layer(*guard_ring.LICON)).insert(box(x, centre - 0.085, x + 0.17, centre + 0.085))


def write_layout(path, rings=(), devices=("ML1", "ML2"), diffusion=True, taps=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")

    # device cells
    nfet = layout.create_cell("nfet")
    pfet = layout.create_cell("pfet")
    if diffusion:
        nfet.shapes(layout.layer(*guard_ring.DIFF)).insert(box(0, 0, 2, 1))
        pfet.shapes(layout.layer(*guard_ring.DIFF)).insert(box(0, 0, 2, 1))
    pfet.shapes(layout.layer(*guard_ring.PSDM)).insert(box(0, 0, 2, 1))
    pfet.shapes(layout.layer(*guard_ring.NWELL)).insert(box(-0.5, -0.5, 2.5, 1.5))

    # placement, named the way Magic names its instances
    places = {"ML1": (nfet, 3, 3), "ML2": (pfet, 11, 3)}
    for name in devices:
        cell, x, y = places[name]
        name_id = layout.properties_id([[guard_ring.INSTANCE_NAME, name]])
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))), name_id)

    for outer, width, contacts, gap in rings:
        draw_ring(top, layout, outer, width, contacts, gap)
    for tap in taps:
        for layer in (guard_ring.TAP, guard_ring.PSDM):
            top.shapes(layout.layer(*layer)).insert(box(*tap))
    layout.write(str(path))
    return path


def pair_ring(contacts=PAIR_CONTACTS, gap=None):
    return (PAIR_RING, 1, contacts, gap)


def device_ring(outer):
    return (outer, 0.5, 6, None)


def test_closed_ring_passes(tmp_path):
    result = guard_ring.check(write_layout(tmp_path / "closed.gds", [pair_ring()]))
    assert result.ok
    assert result.lines == [PASS_LINE]


def test_closed_ring_with_device_rings_inside_passes(tmp_path):
    rings = [pair_ring(), device_ring(ML1_RING), device_ring(ML2_RING)]
    assert guard_ring.check(write_layout(tmp_path / "nested.gds", rings)).ok


def test_gap_fails(tmp_path):
    result = guard_ring.check(write_layout(tmp_path / "gap.gds", [pair_ring(gap=0.5)]))
    assert not result.ok
    assert result.lines == [NO_RING_LINE]


@pytest.mark.parametrize("outer", [ML1_RING, ML2_RING], ids=["ML1", "ML2"])
def test_ring_around_one_device_fails(tmp_path, outer):
    result = guard_ring.check(write_layout(tmp_path / "one.gds", [device_ring(outer)]))
    assert not result.ok
    assert result.lines == [NO_RING_LINE]


def test_separate_device_rings_fail(tmp_path):
    rings = [device_ring(ML1_RING), device_ring(ML2_RING)]
    result = guard_ring.check(write_layout(tmp_path / "separate.gds", rings))
    assert not result.ok
    assert result.lines == [NO_RING_LINE]


def test_tap_over_device_fails(tmp_path):
    # a tab from the left wall covers ML1, so ML1 is within the outer edge but not in the hole
    path = write_layout(tmp_path / "covered.gds", [pair_ring()], taps=[(1, 2.5, 5.5, 4.5)])
    result = guard_ring.check(path)
    assert not result.ok
    assert result.lines == [NO_RING_LINE]


@pytest.mark.parametrize("contacts", [0, PAIR_CONTACTS - 1])
def test_too_few_contacts_fail(tmp_path, contacts):
    result = guard_ring.check(write_layout(tmp_path / "sparse.gds", [pair_ring(contacts)]))
    assert not result.ok
    assert len(result.lines) == 1
    assert result.lines[0].startswith("guard ring: FAIL ring")
    assert f"carries {contacts} licon, needs {PAIR_CONTACTS}" in result.lines[0]


def test_missing_gds_fails(tmp_path):
    result = guard_ring.check(tmp_path / "absent.gds")
    assert not result.ok
    assert result.lines[0].startswith("guard ring: FAIL no GDS file")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    result = guard_ring.check(path)
    assert not result.ok
    assert result.lines[0].startswith("guard ring: FAIL cannot read")


def test_missing_cell_fails(tmp_path):
    path = write_layout(tmp_path / "closed.gds", [pair_ring()])
    result = guard_ring.check(path, cell="vglna")
    assert not result.ok
    assert result.lines == [f"guard ring: FAIL no cell vglna in {path}"]


def test_missing_instance_fails(tmp_path):
    path = write_layout(tmp_path / "no_ml2.gds", [pair_ring()], devices=("ML1",))
    result = guard_ring.check(path)
    assert not result.ok
    assert result.lines == ["guard ring: FAIL no instance ML2 in lna_core"]


def test_device_without_diffusion_fails(tmp_path):
    path = write_layout(tmp_path / "no_diff.gds", [pair_ring()], diffusion=False)
    result = guard_ring.check(path)
    assert not result.ok
    assert result.lines == ["guard ring: FAIL no diffusion under ML1"]


@pytest.mark.parametrize("gap, code, line", [(None, 0, PASS_LINE), (0.5, 1, NO_RING_LINE)])
def test_command_line(tmp_path, gap, code, line):
    path = write_layout(tmp_path / "ring.gds", [pair_ring(gap=gap)])
    command = [sys.executable, "-m", "baflin.layout.guard_ring", str(path), "--cell", "lna_core",
               "--devices", "ML1", "ML2"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == code
    assert run.stdout.splitlines() == [line]


# Layouts written by Magic itself

def test_built_lna_core_passes_and_loses_its_ring_to_the_fault(tmp_path):
    from baflin.layout import build

    gds = build.write("lna_core", tmp_path / "layout")
    assert guard_ring.check(gds).ok

    patched = tmp_path / "patched"
    patched.mkdir()
    subprocess.run(["cp", "-r", str(ROOT / "baflin"), str(ROOT / "design"), str(patched)], check=True)
    patch = ROOT / "tests" / "faults" / "deleted_guard_ring.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=patched, check=True)
    run = subprocess.run(
        [sys.executable, "-c",
         "import sys; from baflin.layout import build; print(build.write('lna_core', sys.argv[1]))",
         str(tmp_path / "fault")],
        cwd=patched, capture_output=True, text=True, check=True,
    )
    result = guard_ring.check(Path(run.stdout.strip()))
    assert not result.ok
