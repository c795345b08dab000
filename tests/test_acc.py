import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baflin import acc, design  # noqa: E402
from baflin.netlist import spice  # noqa: E402

TAPS = [0.14, 0.21, 0.31, 0.38, 0.48, 0.55]


def logistic(vctrl, centre, unit, rising=True):
    sign = 1.0 if rising else -1.0
    return 1.0 / (1.0 + np.exp(-sign * (vctrl - centre) / unit))


def sweep(release=0.32, close=0.36, unit=0.04):
    """Columns as the deck writes them: VCTRL, four branch currents, the supply, ISO, ISOB and the six taps."""
    vctrl = np.round(np.arange(0, 1.2001, 0.01), 2)
    full = 50e-6
    ib4 = full * logistic(vctrl, TAPS[0], unit, rising=False)
    ib3 = full * (logistic(vctrl, TAPS[1], unit) - logistic(vctrl, TAPS[2], unit))
    ib2 = full * (logistic(vctrl, TAPS[3], unit) - logistic(vctrl, TAPS[4], unit))
    ib1 = full * logistic(vctrl, TAPS[5], unit)
    supply = -(ib1 + ib2 + ib3 + ib4 + 70e-6)
    iso = np.where(vctrl >= close, 1.2, 0.0)
    isob = np.where(vctrl >= release, 0.0, 1.2)
    taps = np.tile(TAPS, (vctrl.size, 1))
    return np.column_stack([vctrl, ib1, ib2, ib3, ib4, supply, iso, isob, taps])


# Fits and edges

@pytest.mark.parametrize("rising", [True, False])
def test_a_logistic_edge_gives_back_its_unit_and_centre(rising):
    vctrl = np.round(np.arange(0, 1.2001, 0.01), 2)
    unit, centre = acc.logistic_fit(vctrl, 50.0 * logistic(vctrl, 0.5, 0.045, rising), rising)
    # the fit reads each edge against the branch's largest current, which a logistic only nears
    assert unit == pytest.approx(0.045, rel=1e-3)
    assert centre == pytest.approx(0.5, abs=1e-3)


def test_a_branch_that_never_conducts_has_no_fit():
    vctrl = np.arange(0, 1.2, 0.01)
    with pytest.raises(acc.AccError, match="never conducts"):
        acc.logistic_fit(vctrl, np.zeros_like(vctrl), True)


def test_a_step_too_sharp_for_the_grid_has_no_fit():
    vctrl = np.arange(0, 1.2, 0.01)
    with pytest.raises(acc.AccError, match="too few points"):
        acc.logistic_fit(vctrl, np.where(vctrl > 0.5, 1.0, 0.0), True)


def test_a_sweep_is_read_into_the_acc_figures():
    found = acc.characterise(sweep())
    assert found["taps_v"] == pytest.approx(TAPS)
    # MB4's branch starts at 97 % of its tail, so its fitted centre sits a few mV high
    assert found["fall4_centre_v"] == pytest.approx(TAPS[0], abs=5e-3)
    assert found["rise1_centre_v"] == pytest.approx(TAPS[5], abs=1e-3)
    assert (found["release_v"], found["isolation_v"]) == (0.32, 0.36)
    assert found["isolation_units_before_t5"] == pytest.approx((TAPS[4] - 0.36) / 0.04, rel=1e-3)
    assert found["own_ua"] == pytest.approx(70.0)


def test_the_largest_supply_and_peaks_are_taken_whatever_the_order():
    data = sweep()
    found = acc.characterise(data)
    flipped = acc.characterise(np.column_stack([data[:, :5], data[::-1, 5], data[:, 6:]]))
    assert found["supply_max_ua"] == flipped["supply_max_ua"]
    assert found["peak_ua"][0] == pytest.approx(max(data[:, 1]) * 1e6)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "no sweep"),
    (lambda path: path.write_text("0.0 1 2\n0.01 1 2\n"), "columns"),
    (lambda path: path.write_text(path.read_text().replace("e-05", "e-O5", 1)), "cannot read"),
    (lambda path: path.write_text(path.read_text() + " ".join(["nan"] * 14) + "\n"), "not a number"),
])
def test_a_missing_or_garbled_sweep_fails(tmp_path, damage, message):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, sweep())
    damage(path)
    with pytest.raises(acc.AccError, match=message):
        acc.read_sweep(path)


# The taps by hand and in ngspice

def test_the_tap_ratios_follow_the_string():
    ratios = acc.tap_ratios(design.load()[0]["acc"])
    assert ratios[-1] == 1.0
    assert ratios == sorted(ratios)
    assert ratios[0] == pytest.approx(0.254, abs=0.002)


def test_the_taps_in_ngspice_are_the_string_by_hand(tmp_path):
    netlist = spice.write("acc", tmp_path / "netlist")
    found = acc.run("tt_27", tmp_path / "run", acc_netlist=netlist)
    ratios = acc.tap_ratios(design.load()[0]["acc"])
    measured = [value / found["taps_v"][-1] for value in found["taps_v"]]
    assert measured == pytest.approx(ratios, abs=0.005)
    # MY1 lets go before MX1 closes, and both before T5
    assert found["release_v"] < found["isolation_v"] < found["taps_v"][4]
    assert not math.isnan(found["isolation_units_before_t5"])
