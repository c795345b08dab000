"""The match search's cover and its building blocks, on curves made by hand."""
import numpy as np
import pytest

from baflin import match


def test_e12_inductors():
    values = [round(value * 1e9, 6) for value in match.e12_inductors()]
    assert values == [10, 12, 15, 18, 22, 27, 33, 39, 47, 56, 68, 82, 100]


def test_run_through():
    passing = np.array([False, True, True, False, True])
    assert match.run_through(passing, 1) == 2
    assert match.run_through(passing, 4) == 4
    assert match.run_through(passing, 0) is None


def bands(edges):
    """S11 curves of -20 dB inside each (low, high) MHz band and 0 dB outside."""
    grid = match.GRID / 1e6
    return np.array([np.where((grid >= low) & (grid <= high), -20.0, 0.0) for low, high in edges])


@pytest.mark.parametrize("order", [1, -1])
def test_cover_takes_the_band_that_reaches_highest(order):
    # shunt 3 pF covers 470..600, 2.5 pF 470..560, 2 pF 590..760, 1.5 pF 600..800, 1 pF 750..880
    edges = [(470, 600), (470, 560), (590, 760), (600, 800), (750, 880)]
    shunts = np.array([3.0, 2.5, 2.0, 1.5, 1.0])[::order]
    curves = bands(edges[::order])
    assert match.cover(curves, shunts, -10.0) == [3.0, 1.5, 1.0]


def test_cover_fails_on_a_gap():
    curves = bands([(470, 600), (620, 760), (750, 880)])
    assert match.cover(curves, np.array([3.0, 2.0, 1.0]), -10.0) is None


def test_cover_fails_just_past_the_target():
    curves = bands([(470, 650), (640, 880)]) * 0.5
    assert match.cover(curves, np.array([2.0, 1.0]), -10.0) == [2.0, 1.0, 1.0]
    assert match.cover(curves, np.array([2.0, 1.0]), -10.01) is None


def test_steps_from_settings():
    assert match.steps_from_settings([3.0, 2.0, 1.25]) == [1.25, 0.75, 1.0]


def test_switch_resistance_by_hand():
    # 40 um at L 0.15 with 1.2 V on the gate: L / (W mu Cox (VGS - VT0)), mu Cox = Ispec_sq / (2 n UT^2)
    from baflin import ekv
    fit = ekv.params("nfet_01v8_lvt", 0.15)
    ut = ekv.thermal_voltage(27)
    expected = 0.15 / (40 * fit["i_spec_sq"] / (2 * fit["n"] * ut ** 2) * (1.2 - fit["vt0"]))
    device = {"kind": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "nf": 8}
    assert match.switch_on_ohms(device, 1.2, "tt_27") == pytest.approx(expected)
    with pytest.raises(ekv.ModelError):
        match.switch_on_ohms(device, 0.2, "tt_27")
