"""The device tables held to a fresh ngspice run, their lookups, and the reader's refusals."""
import json
import math

import numpy as np
import pytest

from baflin import design, ekv, gmid, kit

CORNER = "tt_27"
KIND, LENGTH = "nfet_01v8_lvt", 0.15
POINT = 10


@pytest.fixture(scope="module")
def table():
    return gmid.load()


@pytest.fixture(scope="module")
def entry(table):
    return table["corners"][CORNER]["devices"][gmid.key(KIND, LENGTH)]


# Fresh ngspice run

def test_table_point_against_ngspice(entry, tmp_path):
    # The drain is fed through a 1 ohm noisy=0 resistor here, where the generator copies the drain
    # current with an F source, so the noise is read a second way. The drop across it is under 1 mV.
    w = entry["finger_w"] * entry["fingers"]
    device = f"m.xm1.msky130_fd_pr__{KIND}"
    (tmp_path / "point.sp").write_text(
        f"* {KIND} L = {LENGTH} at one point of the table\n"
        f".lib {kit.models()} tt\n"
        ".temp 27\n"
        f"XM1 d g 0 0 sky130_fd_pr__{KIND} W={w:g} L={LENGTH} nf={entry['fingers']}\n"
        f"Vg g 0 {entry['vgs'][POINT]} ac 1\n"
        "Vd e 0 0.6\n"
        "Rsense e d 1 noisy=0\n"
        ".control\n"
        "op\n"
        f"let drain = @{device}[id]\n"
        f"let gm = @{device}[gm]\n"
        f"let gate_source = @{device}[cgso] - @{device}[cgs]\n"
        "print drain gm gate_source\n"
        "noise v(e, d) Vg lin 1 500meg 500meg\n"
        "let sense_noise = onoise_spectrum\n"
        "print sense_noise\n"
        ".endc\n"
        ".end\n"
    )
    figures = kit.figures(kit.run(tmp_path / "point.sp"), ["drain", "gm", "gate_source", "sense_noise"])

    assert figures["drain"] / w == pytest.approx(entry["id_w"][POINT], rel=0.01)
    assert figures["gm"] / figures["drain"] == pytest.approx(entry["gm_id"][POINT], rel=0.01)
    assert figures["gate_source"] / w == pytest.approx(entry["cgs_w"][POINT], rel=0.01)
    gamma = figures["sense_noise"] ** 2 / (4 * ekv.BOLTZMANN * (27 + 273.15) * figures["gm"])
    assert gamma == pytest.approx(entry["gamma"][POINT], rel=0.05)


def test_committed_table(table):
    assert table["generator"] == gmid.GENERATOR
    assert gmid.TABLE.stat().st_size < 1e6
    assert list(table["corners"]) == list(kit.corners())


# Lookups

def test_lookup_on_and_between_grid_points(entry):
    ic = entry["ic"]
    assert gmid.lookup(KIND, LENGTH, CORNER, "gm_id", ic[POINT]) == entry["gm_id"][POINT]
    assert gmid.lookup(KIND, LENGTH, CORNER, "vgs", ic[POINT]) == entry["vgs"][POINT]

    between = np.geomspace(ic[POINT], ic[POINT + 1], 7)
    found = [gmid.lookup(KIND, LENGTH, CORNER, "id_w", level) for level in between]
    assert np.all(np.diff(found) > 0)
    assert found[0] == entry["id_w"][POINT] and found[-1] == entry["id_w"][POINT + 1]


def test_lookup_outside_the_table_fails(entry):
    for level in (entry["ic"][0] / 2, entry["ic"][-1] * 1.01):
        with pytest.raises(gmid.GmidError, match="outside the table"):
            gmid.lookup(KIND, LENGTH, CORNER, "ft", level)
    with pytest.raises(gmid.GmidError, match="outside the table"):
        gmid.lookup(KIND, LENGTH, CORNER, "ic", max(entry["gm_id"]) + 1, by="gm_id")


def test_lookup_by_falling_gm_over_id(entry):
    high, low = 18.0, 8.0
    ic_high = gmid.lookup(KIND, LENGTH, CORNER, "ic", high, by="gm_id")
    ic_low = gmid.lookup(KIND, LENGTH, CORNER, "ic", low, by="gm_id")
    assert ic_high < ic_low
    for level, ic in ((low, ic_low), (high, ic_high)):
        assert gmid.lookup(KIND, LENGTH, CORNER, "gm_id", ic) == pytest.approx(level, rel=0.01)
    on_grid = gmid.lookup(KIND, LENGTH, CORNER, "ic", entry["gm_id"][POINT], by="gm_id")
    assert on_grid == pytest.approx(entry["ic"][POINT], rel=1e-12)


def test_wrong_device_or_quantity_fails():
    with pytest.raises(gmid.GmidError, match="no device table for nokit/0.15"):
        gmid.lookup("nokit", 0.15, CORNER, "gm_id", 1.0)
    with pytest.raises(gmid.GmidError, match="no device tables at corner"):
        gmid.lookup(KIND, LENGTH, "tt_300", "gm_id", 1.0)
    with pytest.raises(gmid.GmidError, match="no quantity"):
        gmid.lookup(KIND, LENGTH, CORNER, "beta", 1.0)


# Refusals of the reader

def broken_copy(tmp_path, name, change):
    table = json.loads(gmid.TABLE.read_text())
    change(table)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(table))
    return path


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="cannot read"):
        gmid.load(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(gmid.TABLE.read_text()[:5000])
    with pytest.raises(gmid.GmidError, match="cannot read"):
        gmid.load(garbled)


def test_damaged_table_fails(tmp_path):
    device = gmid.key(KIND, LENGTH)

    def without_corner(table):
        del table["corners"]["ss_125"]

    def with_nan(table):
        table["corners"][CORNER]["devices"][device]["gamma"][3] = math.nan

    def with_short_array(table):
        table["corners"][CORNER]["devices"][device]["cgd_w"].pop()

    def without_quantity(table):
        del table["corners"][CORNER]["devices"][device]["ft"]

    for change, message in ((without_corner, "no corner ss_125"), (with_nan, "not finite"),
                            (with_short_array, "unequal length"), (without_quantity, "has no ft")):
        with pytest.raises(gmid.GmidError, match=message):
            gmid.load(broken_copy(tmp_path, change.__name__, change))


# Passives against the hand values

def test_passives_match_the_hand_values(table):
    # 5 %, wide enough for the 0.5 % that the resistor's temperature term gives between 25 and 27 C
    corner = table["corners"][CORNER]
    mim = corner["mim"]
    for w, l in ((10.0, 10.0), (20.0, 20.0), (30.0, 30.0)):
        farads = mim["area"] * w * l + mim["perimeter"] * 2 * (w + l)
        assert farads == pytest.approx(design.mim_farads(w, l), rel=0.05)
    for w, l in ((0.35, 10.0), (0.35, 20.0), (1.41, 1.8), (1.41, 20.0)):
        resistor = corner["xhigh_po"][f"{w:g}"]
        ohms = resistor["sheet"] * l / w + 2 * resistor["end"]
        assert ohms == pytest.approx(design.xhigh_po_ohms(w, l, corner["temp"]), rel=0.05)
