import copy

import pytest

from baflin import design, levers, sizing


def row(nf, s11, **point):
    return {"point": dict({"lg_nh": 22.0, "rf_ohms": 3000.0, "switch_scale": 1.0, "ml2_fingers": 10}, **point),
            "worst_nf_db": nf, "s11_db": s11}


def measured(nf, s11=-11.0, s21=14.0, idd=5.0):
    return {"worst_nf_db": nf, "s11_db": s11, "s21_db": s21, "idd_ma": idd}


def test_grid_holds_every_combination():
    found = levers.points({"lg_nh": (22.0, 27.0), "rf_ohms": (3000.0,), "switch_scale": (1.0, 2.0),
                           "ml2_fingers": (10, 20, 30)})
    assert len(found) == 12 and len({tuple(sorted(point.items())) for point in found}) == 12


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_rank_puts_points_that_keep_s11_first_then_least_nf(order):
    rows = [row(3.6, -11.0, lg_nh=27.0), row(3.4, -9.0, lg_nh=33.0), row(3.8, -12.0),
            {"point": {}, "refused": "the high setting cannot reach 805 MHz"}]
    ranked = sorted([rows[index] for index in order], key=levers.rank)
    assert [entry.get("worst_nf_db") for entry in ranked] == [3.6, 3.8, 3.4, None]


def test_rank_holds_the_s11_aim_exactly():
    assert levers.rank(row(3.5, sizing.S11_AIM_DB))[0] == 0
    assert levers.rank(row(3.5, sizing.S11_AIM_DB + 0.01))[0] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_takes_the_least_measured_nf_that_meets_every_aim(order):
    rows = [dict(row(3.0, -11.0), measured=measured(3.6)), dict(row(3.1, -11.0), measured=measured(3.4))]
    assert levers.choose([rows[index] for index in order])["measured"]["worst_nf_db"] == 3.4


@pytest.mark.parametrize("change", [{"s11": sizing.S11_AIM_DB + 0.01}, {"s21": sizing.S21_AIM_DB - 0.01},
                                    {"idd": levers.SUPPLY_LIMIT_MA + 0.01}])
def test_choose_refuses_a_point_just_past_an_aim(change):
    assert levers.choose([dict(row(3.0, -11.0), measured=measured(3.3, **change))]) is None
    kept = dict(row(3.0, -11.0), measured=measured(3.3))
    assert levers.choose([kept, dict(row(3.0, -11.0), measured=measured(3.2, **change))]) is kept


def test_choose_leaves_out_points_that_were_not_measured():
    assert levers.choose([row(3.0, -11.0), dict(row(3.0, -11.0), refused_measured="no Cn")]) is None


def test_apply_moves_ml2_with_its_replica_the_switches_lg_and_rf():
    _, sized = design.load()
    moved = levers.apply(sized, {"lg_nh": 27.0, "rf_ohms": 4000.0, "switch_scale": 2.0, "ml2_fingers": 30})
    core, before = moved["sizes"]["lna_core"], sized["sizes"]["lna_core"]
    assert core["ML2"]["nf"] == 30 and moved["bench"]["lg_nh"] == 27.0
    assert core["MRP"]["w"] * core["MRP"]["nf"] == pytest.approx(3 * before["MRP"]["w"] * before["MRP"]["nf"], rel=0.01)
    assert core["MS1"]["w"] == pytest.approx(2 * before["MS1"]["w"]) and core["MS2"]["nf"] == before["MS2"]["nf"]
    assert design.high_po_ohms(core["RF"]["w"], core["RF"]["l"]) == pytest.approx(4000.0, rel=0.002)
    assert moved["levers"]["chosen_by"] == levers.GENERATOR
    # the sizing it came from is left alone
    assert sized["sizes"]["lna_core"]["ML2"]["nf"] == before["ML2"]["nf"] and "levers" not in sized


def test_apply_refuses_a_point_without_a_lever():
    _, sized = design.load()
    with pytest.raises(KeyError):
        levers.apply(sized, {"lg_nh": 27.0, "rf_ohms": 4000.0, "switch_scale": 2.0})


def test_prediction_of_one_point_carries_its_figures_or_its_refusal():
    cells, sized = design.load()
    bare = {"resistances": {name: {"ohms": 1e-3, "group": "wiring other"} for name in levers.noise.WIRING_PATHS},
            "capacitances": {}}
    residuals = dict.fromkeys((*levers.HOT, "tt_27"), 0.0)
    point = {"lg_nh": 22.0, "rf_ohms": 3000.0, "switch_scale": 1.0, "ml2_fingers": 10}
    found = levers.predicted((point, cells, sized["bench"], bare, residuals))
    assert set(found["nf_db"]) == {*levers.HOT, "tt_27"}
    assert found["worst_nf_db"] == max(found["nf_db"][corner] for corner in levers.HOT)
    # an Lg far too small leaves no Cn that puts the high setting on its target
    far = levers.predicted((dict(point, lg_nh=1.0), cells, sized["bench"], bare, residuals))
    assert "refused" in far
