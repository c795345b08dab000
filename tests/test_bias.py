import copy
import math

import pytest

from baflin import bias, design


def devices():
    cells, _ = design.load()
    return copy.deepcopy(cells["lna_core"]["devices"])


def test_core_balances_its_two_gate_voltages_against_the_resistor():
    found = devices()
    current = bias.core_current(found, "tt_27")
    drop = bias.vgs(found["MC1"], current, "tt_27") - bias.vgs(found["MC2"], current, "tt_27")
    body = bias.ekv.params(bias.NFET, 0.5, "tt_27")["gmb_ratio"]
    ohms = design.high_po_ohms(found["RC"]["w"], found["RC"]["l"], 27.0)
    # the drain voltages move it by a few percent only
    assert drop == pytest.approx(current * ohms * (1 + body), rel=0.05)
    # weak inversion gives about n UT ln(K) across the resistor, a few tens of mV for K = 4
    assert 0.03 < current * ohms < 0.1


def test_core_current_rises_with_temperature_and_falls_with_its_resistor():
    found = devices()
    assert bias.core_current(found, "tt_125") > bias.core_current(found, "tt_27") > bias.core_current(found, "tt_m40")
    longer = copy.deepcopy(found)
    longer["RC"]["l"] *= 2
    assert bias.core_current(longer, "tt_27") < bias.core_current(found, "tt_27")


def test_reference_is_the_ptat_share_less_the_iref_share():
    found = devices()
    core = bias.core_current(found, "tt_27")
    share = 20e-6 * bias.ratio(found, "MI", "MU1")
    plain = core * bias.ratio(found, "MO", "MC3") - share
    # the mirrors' drain voltages move the plain figure by a few percent
    assert bias.reference_current(found, 20e-6, "tt_27") == pytest.approx(plain, rel=0.05)
    # twice IREF takes the IREF share twice, less what MU1's higher VGS gives back through MI's drain
    assert bias.reference_current(found, 20e-6, "tt_27") - bias.reference_current(found, 40e-6, "tt_27") == \
        pytest.approx(share, rel=0.1)


def test_pair_is_the_replica_through_its_width_ratios():
    found = devices()
    replica = bias.replica_current(found, 20e-6, "tt_27")
    scale = bias.width(found["MRP"]) / bias.width(found["MRQ"]) * bias.width(found["ML1"]) / bias.width(found["MR"])
    assert bias.pair_current(found, 20e-6, "tt_27") == pytest.approx(replica * scale)
    assert scale == pytest.approx(80.0, rel=0.01)
    # MQ's drain sits below MY's gate, so MRQ carries a few percent less than the reference
    assert 0.9 < replica / bias.reference_current(found, 20e-6, "tt_27") < 1.0


def test_slope_is_the_exponent_between_its_corners():
    found = devices()
    currents = [bias.pair_current(found, 20e-6, corner) for corner in ("tt_m40", "tt_125")]
    assert currents[1] / currents[0] == pytest.approx((398.15 / 233.15) ** bias.slope(found, 20e-6))
    assert 1.0 < bias.slope(found, 20e-6) < 2.5


def test_a_core_with_no_gain_is_refused():
    found = devices()
    found["MC2"] = dict(found["MC2"], nf=1)
    with pytest.raises(bias.BiasError, match="wider than MC1"):
        bias.core_current(found, "tt_27")


def test_an_iref_share_above_the_ptat_share_is_refused():
    found = devices()
    found["MI"] = dict(found["MI"], w=found["MI"]["w"] * 10)
    with pytest.raises(bias.BiasError, match="carries nothing"):
        bias.reference_current(found, 20e-6, "tt_27")


@pytest.mark.parametrize("change", [{"l": 2.0}, {"kind": "pfet_01v8_lvt"}])
def test_a_mirror_of_unequal_devices_is_refused(change):
    found = devices()
    found["MI"] = dict(found["MI"], **change)
    with pytest.raises(bias.BiasError, match="not a mirror"):
        bias.ratio(found, "MI", "MU1")


def test_missing_device_fails():
    found = devices()
    del found["RC"]
    with pytest.raises(KeyError):
        bias.core_current(found, "tt_27")
