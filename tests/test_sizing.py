import itertools
import json
import math
import re

import numpy as np
import pytest
from pathlib import Path

from baflin import design, gmid, match, sizing


# Pair and mirrors

PAIR = {"ML1": {"w": 2.5, "l": 0.15, "nf": 16}, "ML2": {"w": 10.0, "l": 0.35, "nf": 10}}


def test_pair_takes_its_fingers_from_the_current_and_a_replica_at_its_densities():
    found = sizing.pair(PAIR, 20e-6)
    assert found["ML1"] == {"w": 2.5, "l": 0.15, "nf": 80}
    assert found["MR"] == {"w": 2.5, "l": 0.15, "nf": sizing.REPLICA_FINGERS}
    # MRP is ML2 scaled as MR is ML1, and MRQ a quarter of it
    assert found["MRP"]["w"] * found["MRP"]["nf"] / 100.0 == pytest.approx(sizing.REPLICA_FINGERS / 80)
    assert found["MRP"]["w"] == found["MRQ"]["w"] and found["MRP"]["nf"] == sizing.REPLICA_SCALE * found["MRQ"]["nf"]
    assert found["MRP"]["l"] == found["MRQ"]["l"] == 0.35


@pytest.mark.parametrize("iref, fingers", [(1.6e-3 / sizing.REPLICA_FINGERS, sizing.REPLICA_FINGERS),
                                           (1.6e-3 / (sizing.REPLICA_FINGERS - 0.6), None)])
def test_pair_refuses_fewer_fingers_than_its_replica(iref, fingers):
    if fingers is None:
        with pytest.raises(sizing.SizingError, match="fewer fingers"):
            sizing.pair(PAIR, iref)
    else:
        assert sizing.pair(PAIR, iref)["ML1"]["nf"] == fingers


def test_sink_reference_is_one_finger_of_its_sink():
    sizes = {f"MS{number}": {"w": 5.0, "l": 0.5, "nf": 12} for number in range(1, 5)}
    found = sizing.sink_mirror(sizes)
    assert found["MS3"]["nf"] == sizing.SINK_RATIO
    assert found["MR3"] == {"w": 5.0, "l": 0.5, "nf": 1}


# MIM units

@pytest.mark.parametrize("picofarads", [0.1, 1.0, 1.8, 1.9, 5.0])
def test_mim_units_give_the_capacitance(picofarads):
    size = sizing.mim(picofarads * 1e-12)
    assert size["w"] == size["l"] <= sizing.MIM_SIDE_MAX
    assert sizing.mim_value(size) == pytest.approx(picofarads * 1e-12, rel=0.005)


def test_mim_splits_just_past_one_full_unit():
    full = design.mim_farads(30.0, 30.0)
    assert "count" not in sizing.mim(full * 0.999)
    assert sizing.mim(full * 1.001)["count"] == 2


@pytest.mark.parametrize("farads", [0.0, -1e-12, 1e-15])
def test_mim_refuses_what_no_unit_can_draw(farads):
    with pytest.raises(sizing.SizingError):
        sizing.mim(farads)


# Moving the settings

def totals_at(low, mid, high):
    return [low, mid, high]


def test_a_setting_on_target_keeps_its_capacitance():
    totals = totals_at(2.7e-12, 1.5e-12, 0.9e-12)
    assert sizing.corrected_totals(totals, dict(sizing.TARGET_MHZ), 22e-9) == pytest.approx(totals)


@pytest.mark.parametrize("offset", [20.0, -20.0])
def test_a_setting_off_target_moves_the_right_way_by_the_resonance(offset):
    totals = totals_at(2.7e-12, 1.5e-12, 0.9e-12)
    measured = dict(sizing.TARGET_MHZ, mid=sizing.TARGET_MHZ["mid"] + offset)
    found = sizing.corrected_totals(totals, measured, 22e-9)
    assert found[0] == pytest.approx(totals[0]) and found[2] == pytest.approx(totals[2])

    # hand value: the node's capacitance at the measured frequency, scaled by (f / target)^2 - 1
    frequency = measured["mid"] * 1e6
    node = 1 / ((2 * math.pi * frequency) ** 2 * 23e-9)
    assert found[1] - totals[1] == pytest.approx(node * ((measured["mid"] / sizing.TARGET_MHZ["mid"]) ** 2 - 1))
    assert (found[1] > totals[1]) == (offset > 0)


def test_settings_out_of_order_are_refused_with_the_setting_named():
    with pytest.raises(sizing.SizingError, match="the low setting cannot reach 505 MHz: CN2 would be -0.500 pF"):
        sizing.corrected_totals(totals_at(1.0e-12, 1.5e-12, 0.9e-12), dict(sizing.TARGET_MHZ), 22e-9)


@pytest.mark.parametrize("high_mhz, reached", [(790.0, True), (700.0, False)])
def test_high_setting_below_its_target_with_too_little_cn0_says_why(high_mhz, reached):
    # With only 0.1 pF in CN0, the high band sits low because of what RFIN holds besides Cn. Moving it
    # up by a few MHz takes little, while moving it from 700 MHz would take more than CN0 has.
    totals = totals_at(2.7e-12, 1.5e-12, 0.1e-12)
    measured = dict(sizing.TARGET_MHZ, high=high_mhz)
    if reached:
        assert sizing.corrected_totals(totals, measured, 22e-9)[2] > 0
    else:
        with pytest.raises(sizing.SizingError, match=r"the high setting cannot reach 802 MHz: CN0 would be .* "
                                                     r"because RFIN already holds \d\.\d+ pF besides Cn"):
            sizing.corrected_totals(totals, measured, 22e-9)


@pytest.mark.parametrize("offset, inside", [(sizing.TOLERANCE_MHZ, True), (sizing.TOLERANCE_MHZ + 0.1, False),
                                            (-sizing.TOLERANCE_MHZ - 0.1, False)])
def test_on_target_holds_to_the_tolerance(offset, inside):
    measured = dict(sizing.TARGET_MHZ, high=sizing.TARGET_MHZ["high"] + offset)
    assert sizing.on_target(measured) is inside


def test_targets_share_the_band_in_equal_steps_of_log_frequency():
    # 450 MHz times 2^(k / 3) gives edges at 450, 567.0, 714.3 and 900 MHz, and each target is the
    # geometric mean of its two edges
    assert [sizing.TARGET_MHZ[setting] for setting in match.SETTINGS] == pytest.approx([505.1, 636.4, 801.8], abs=0.1)


def test_feedback_resistor_length_gives_its_ohms():
    length = sizing.feedback_length(3800.0)
    assert design.high_po_ohms(sizing.RF_WIDTH, length) == pytest.approx(3800.0, rel=0.002)


# Back end

def committed():
    return json.loads(design.SIZING.read_text())


def test_back_end_case_reads_the_followers_and_ladders_of_the_sizing():
    followers, bench = sizing.back_end_case(committed())
    assert [follower["sections"] for follower in followers] == [0, 2, 4, 6]
    assert followers[0]["sink"] == sizing.SINK_CURRENT and followers[1]["sink"] < 1e-6
    assert bench["c_gate"] == pytest.approx(2e-12, rel=0.01)
    assert bench["v_gate"] == pytest.approx(0.8, abs=0.01)
    assert followers[0]["c_block"] == pytest.approx(12e-12, rel=0.01)


@pytest.mark.parametrize("missing", ["CD2", "RG1", "MB3"])
def test_back_end_case_refuses_a_sizing_without_a_part(missing):
    sized = committed()
    del sized["sizes"]["buffers"][missing]
    with pytest.raises(sizing.SizingError, match=missing):
        sizing.back_end_case(sized)


def test_back_end_case_refuses_a_ladder_with_a_missing_leg():
    sized = committed()
    del sized["sizes"]["attenuator"]["RSH3_1"]
    with pytest.raises(sizing.SizingError, match="ladder 3"):
        sizing.back_end_case(sized)


def test_ladder_cost_falls_with_r_and_matches_the_paths_by_hand():
    followers, bench = sizing.back_end_case(committed())
    costs = [sizing.ladder_cost_db(followers, bench, "tt_27", ohms) for ohms in (150.0, 300.0, 600.0)]
    assert costs[0] > costs[1] > costs[2] > 0

    # Three idle ladders in parallel at RFOUT: at 600 ohm each one's input end is nearly open, so its
    # resistance towards RFOUT is about R + 2R || (R + 2R || ...) = 2R, and the three give 400 ohm.
    # MB1's path sees 50 ohm against 50 || 400 ohm through its source impedance.
    _, impedance = sizing.hand.equations.follower(np.array([sizing.hand.FREQ]),
                                                  sizing.hand.follower_device(followers[0], "tt_27", bench["v_gate"]),
                                                  bench["c_gate"], bench["r_gate"])
    source = abs(impedance[0] + 1 / (2j * math.pi * sizing.hand.FREQ * followers[0]["c_block"]))
    loaded = 1 / (1 / 50 + 1 / 400)
    by_hand = 20 * math.log10((50 / (50 + source)) / (loaded / (loaded + source)))
    assert costs[2] == pytest.approx(by_hand, abs=0.1)


def test_ladder_ohms_is_the_least_r_within_the_cost():
    followers, bench = sizing.back_end_case(committed())
    corners = ["tt_27", "ff_125"]
    ohms = sizing.ladder_ohms(followers, bench, corners)
    step = sizing.LADDER_OHMS[2]
    assert max(sizing.ladder_cost_db(followers, bench, corner, ohms) for corner in corners) <= sizing.LADDER_COST_DB
    assert max(sizing.ladder_cost_db(followers, bench, corner, ohms - step)
               for corner in corners) > sizing.LADDER_COST_DB


def test_ladder_ohms_refuses_a_cost_it_cannot_reach(monkeypatch):
    followers, bench = sizing.back_end_case(committed())
    monkeypatch.setattr(sizing, "LADDER_OHMS", (100.0, 200.0, 10.0))
    with pytest.raises(sizing.SizingError, match="no R"):
        sizing.ladder_ohms(followers, bench, ["tt_27"])


def test_ladder_sizes_give_r_and_2r():
    found = sizing.ladder_sizes(committed()["sizes"]["attenuator"], 600.0)
    assert design.high_po_ohms(5.73, found["RSE4_5"]["l"]) == pytest.approx(600.0, abs=1.0)
    assert design.high_po_ohms(5.73, found["RSH2_0"]["l"]) == pytest.approx(1200.0, abs=1.0)


@pytest.mark.parametrize("order", [("tt_27", "ff_125"), ("ff_125", "tt_27")])
def test_lowest_s21_takes_the_least_corner_in_either_order(monkeypatch, tmp_path, order):
    figures = {"tt_27": 16.3, "ff_125": 13.4}
    monkeypatch.setattr(sizing.short, "design_figures",
                        lambda corner, benches, cells, sized, folder, label, *corners_path: {"s21_db": figures[corner]})
    tmp_path = tmp_path / "trial"
    assert sizing.lowest_s21(committed(), 2, tmp_path, list(order)) == (13.4, "ff_125")
    assert "MB1_1" in (tmp_path / "buffers.spice").read_text()
    assert "MB1_2" not in (tmp_path / "buffers.spice").read_text()


@pytest.mark.parametrize("fifth, expected", [(sizing.S21_AIM_DB - 0.01, 4), (sizing.S21_AIM_DB, 5)])
def test_follower_count_is_the_most_at_the_aim(monkeypatch, tmp_path, fifth, expected):
    by_count = {1: 11.5, 2: 13.5, 3: 13.9, 4: 13.8, 5: fifth, 6: sizing.S21_AIM_DB - 0.3}
    monkeypatch.setattr(sizing, "lowest_s21", lambda sized, count, folder, corners: (by_count[count], "ff_125"))
    assert sizing.follower_count(committed(), tmp_path, ["ff_125"], log=lambda text: None) == expected


def test_follower_count_refuses_when_no_count_reaches_the_aim(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "lowest_s21", lambda sized, count, folder, corners: (11.0, "ff_125"))
    with pytest.raises(sizing.SizingError, match="no MB1"):
        sizing.follower_count(committed(), tmp_path, ["ff_125"], log=lambda text: None)


# The committed sizing is the tool's own output

# The tool lays the cell out and extracts it in its build folder, so it runs in a copy of the project
# (tests/conftest.py) and writes its sizing beside the copy.
@pytest.mark.in_copy(["-m", "baflin.sizing", "--out", "../sized.json"])
def test_make_size_writes_the_committed_sizing(copy_run):
    result = copy_run.finish()
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads((copy_run.folder / "sized.json").read_text()) == json.loads(design.SIZING.read_text())


def diode_level(sized):
    """MV's VSG at the bench's IBIAS from the device tables, as the fake dc bench below gives it."""
    device = sized["sizes"]["buffers"]["MV"]
    entry = gmid.table_of(sizing.LEVEL_KIND, device["l"], sizing.LEVEL_CORNER)
    ic = sized["bench"]["level_ua"] * 1e-6 / (entry["i_spec_sq"] * device["w"] * device["nf"] / device["l"])
    return gmid.lookup(sizing.LEVEL_KIND, device["l"], sizing.LEVEL_CORNER, "vgs", ic)


def fake_margins(level_of, reference=0.66):
    """dc figures whose margins move with the level as the bench's do, the sink's up and MB1's down."""
    def figures(corner, benches, cells, sized, folder, label, *corners_path):
        level = diode_level(sized)
        sink, follower = level_of[corner]
        return {"level_v": level, "sink1_margin_v": sink + (level - reference),
                "follower1_margin_v": follower - (level - reference)}
    return figures


def with_diode(width):
    sized = committed()
    sized["sizes"]["buffers"]["MV"] = {"w": width, "l": 1.0, "nf": 1}
    return sized


@pytest.mark.parametrize("order", [("ss_m40", "ff_125"), ("ff_125", "ss_m40")])
def test_margins_take_the_least_of_each_in_either_order(monkeypatch, tmp_path, order):
    sized = with_diode(7.0)
    reference = diode_level(sized)
    monkeypatch.setattr(sizing.short, "design_figures",
                        fake_margins({"ss_m40": (0.56, 0.43), "ff_125": (0.69, 0.16)}, reference))
    (sink, sink_corner), (follower, follower_corner), _ = sizing.margins(sized, tmp_path, list(order))
    assert (sink_corner, follower_corner) == ("ss_m40", "ff_125")
    assert sink == pytest.approx(0.56) and follower == pytest.approx(0.16)


def test_level_width_gives_the_tables_vsg():
    sized = committed()
    width = sizing.level_width(sized, 0.62)
    sized["sizes"]["buffers"]["MV"] = dict(sized["sizes"]["buffers"]["MV"], w=width, nf=1)
    assert diode_level(sized) == pytest.approx(0.62, abs=0.002)
    # a lower level needs a wider diode at the same current
    assert sizing.level_width(sized, 0.58) > width


def test_level_width_refuses_a_level_outside_the_table():
    with pytest.raises(sizing.SizingError, match="no width"):
        sizing.level_width(committed(), 1.5)


@pytest.mark.parametrize("width, fingers", [(7.0, 1), (10.0, 1), (10.01, 2), (30.2, 4)])
def test_level_diode_splits_wide_diodes_into_fingers(width, fingers):
    found = sizing.level_diode(width)
    assert found["nf"] == fingers and found["w"] <= sizing.LEVEL_FINGER_MAX
    assert found["w"] * found["nf"] == pytest.approx(width, abs=0.01 * fingers)


@pytest.mark.parametrize("sink, follower", [(0.52, 0.43), (0.40, 0.55)])
def test_follower_level_centres_the_source_at_the_typical_corner(monkeypatch, tmp_path, sink, follower):
    sized = with_diode(7.0)
    monkeypatch.setattr(sizing.short, "design_figures",
                        fake_margins({"tt_27": (sink, follower), "ss_m40": (0.60, 0.37)}, diode_level(sized)))
    sizing.follower_level(sized, tmp_path, ["tt_27", "ss_m40"], log=lambda text: None)
    figures = fake_margins({"tt_27": (sink, follower)}, diode_level(with_diode(7.0)))("tt_27", (), (), sized, None, "")
    assert abs(figures["sink1_margin_v"] - figures["follower1_margin_v"]) <= 2 * sizing.LEVEL_TOLERANCE_V
    # a sink short of margin needs a higher level, which a narrower diode gives
    assert (sized["sizes"]["buffers"]["MV"]["w"] * sized["sizes"]["buffers"]["MV"]["nf"] < 7.0) == (sink < follower)


def test_follower_level_keeps_a_balanced_diode(monkeypatch, tmp_path):
    sized = with_diode(7.0)
    monkeypatch.setattr(sizing.short, "design_figures", fake_margins({"tt_27": (0.40, 0.385)}, diode_level(sized)))
    sizing.follower_level(sized, tmp_path, ["tt_27"], log=lambda text: None)
    assert sized["sizes"]["buffers"]["MV"] == {"w": 7.0, "l": 1.0, "nf": 1}


def test_follower_level_refuses_a_level_that_does_not_settle(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.short, "design_figures",
                        lambda corner, benches, cells, sized, folder, label, *corners_path: {"level_v": 0.66, "sink1_margin_v": 0.5,
                                                                               "follower1_margin_v": 0.3})
    with pytest.raises(sizing.SizingError, match="does not settle"):
        sizing.follower_level(with_diode(7.0), tmp_path, ["tt_27"], log=lambda text: None)


# Feedback resistor on the extracted bands

def fake_trials(monkeypatch, passing_up_to):
    tried = []
    monkeypatch.setattr(sizing, "build", lambda path: tried.append(("build", json.loads(Path(path).read_text())["rf"])))
    monkeypatch.setattr(sizing, "restore_build", lambda folder: tried.append(("restore", Path(folder).parent.name)))

    def trial(sized, totals, ohms, folder, corners, rounds, log=print):
        tried.append(ohms)
        return {"rf": ohms}, [ohms], ohms <= passing_up_to
    monkeypatch.setattr(sizing, "feedback_trial", trial)
    return tried


def test_feedback_keeps_a_passing_rf_when_the_step_above_fails(monkeypatch, tmp_path):
    tried = fake_trials(monkeypatch, 2800.0)
    sized, totals = sizing.feedback({}, [], 3800.0, 2800.0, tmp_path, ["tt_27"], 1, log=lambda text: None)
    # the rejected step above was the last one laid out, so the kept one's build is put back
    assert sized == {"rf": 2800.0} and tried == [2800.0, 3000.0, ("restore", "rf2800")]


def test_feedback_steps_down_from_a_failing_rf(monkeypatch, tmp_path):
    tried = fake_trials(monkeypatch, 3000.0)
    sized, _ = sizing.feedback({}, [], 3800.0, 3800.0, tmp_path, ["tt_27"], 1, log=lambda text: None)
    assert sized == {"rf": 3000.0} and tried == [3800.0, 3600.0, 3400.0, 3200.0, 3000.0]


def test_feedback_climbs_to_the_hand_value_and_no_further(monkeypatch, tmp_path):
    tried = fake_trials(monkeypatch, 10000.0)
    sized, _ = sizing.feedback({}, [], 3850.0, 3400.0, tmp_path, ["tt_27"], 1, log=lambda text: None)
    assert sized == {"rf": 3800.0} and tried == [3400.0, 3600.0, 3800.0]


def test_feedback_starts_from_the_hand_value_without_an_incoming_rf(monkeypatch, tmp_path):
    tried = fake_trials(monkeypatch, 3600.0)
    sizing.feedback({}, [], 3800.0, None, tmp_path, ["tt_27"], 1, log=lambda text: None)
    assert tried[:2] == [3800.0, 3600.0]


def test_feedback_refuses_when_no_rf_meets_s11(monkeypatch, tmp_path):
    fake_trials(monkeypatch, 0.0)
    with pytest.raises(sizing.SizingError, match="no Rf"):
        sizing.feedback({}, [], 3800.0, 3800.0, tmp_path, ["tt_27"], 1, log=lambda text: None)


@pytest.mark.parametrize("s11, passes", [(sizing.S11_AIM_DB + 0.01, False), (sizing.S11_AIM_DB, True)])
def test_feedback_trial_holds_to_the_s11_aim(monkeypatch, tmp_path, s11, passes):
    monkeypatch.setattr(sizing, "set_cn", lambda sized, totals, folder, rounds, log=print: totals)
    monkeypatch.setattr(sizing, "worst_s11", lambda sized, folder, corners: (s11, "ff_125"))
    trial, _, ok = sizing.feedback_trial(committed(), [1.0], 3000.0, tmp_path, ["ff_125"], 1, log=lambda text: None)
    assert ok is passes
    assert design.high_po_ohms(sizing.RF_WIDTH, trial["sizes"]["lna_core"]["RF"]["l"]) == pytest.approx(3000.0, rel=0.002)


def built_file(root, name):
    """A file of one output of build(), inside it when the output is a folder."""
    return root / name if name.endswith((".spice", ".gds")) else root / name / "inner.txt"


def test_a_kept_build_comes_back_as_it_was(tmp_path):
    root = tmp_path / "project"
    for name in sizing.BUILT:
        built_file(root, name).parent.mkdir(parents=True, exist_ok=True)
        built_file(root, name).write_text(f"kept {name}\n")
    sizing.keep_build(tmp_path / "built", root)

    # a later build rewrites every output and leaves a stale file in a folder
    for name in sizing.BUILT:
        built_file(root, name).write_text("later\n")
    (root / "build" / "layout" / "lna_core" / "stale.mag").write_text("later\n")

    sizing.restore_build(tmp_path / "built", root)
    for name in sizing.BUILT:
        assert built_file(root, name).read_text() == f"kept {name}\n"
    assert not (root / "build" / "layout" / "lna_core" / "stale.mag").exists()


def test_a_missing_kept_build_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no kept"):
        sizing.restore_build(tmp_path / "built", tmp_path / "project")
    with pytest.raises(sizing.SizingError, match="wrote no"):
        sizing.keep_build(tmp_path / "built", tmp_path / "project")


def test_a_sizing_run_simulates_a_bench_once_for_the_same_netlists(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(sizing.short, "design_figures", lambda corner, benches, cells, sized, folder, label,
                        *corners_path: runs.append(corner) or {"s21_db": 13.0})
    extraction = tmp_path / "lna_core.spice"
    extraction.write_text("* first extraction\n")
    monkeypatch.setattr(sizing.short, "EXTRACTED", extraction)
    monkeypatch.setattr(sizing, "remembered", {})
    corners = ["tt_27", "ff_125"]

    sized = committed()
    sizing.back_end_figures(sized, tmp_path / "first", corners, "sparam", "match")
    found = sizing.back_end_figures(sized, tmp_path / "again", corners, "sparam", "MB1 as 6 instances")
    assert runs == corners and found == {corner: {"s21_db": 13.0} for corner in corners}

    # another bench, another sizing or another extraction runs again
    sizing.back_end_figures(sized, tmp_path / "dc", corners, "dc", "follower level")
    sized["sizes"]["buffers"]["MB1"]["count"] = 5
    sizing.back_end_figures(sized, tmp_path / "five", corners, "sparam", "MB1 as 5 instances")
    extraction.write_text("* second extraction\n")
    sizing.back_end_figures(sized, tmp_path / "extracted", corners, "sparam", "match")
    assert runs == corners * 4


def test_benches_outside_a_sizing_run_always_simulate(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(sizing.short, "design_figures", lambda corner, benches, cells, sized, folder, label,
                        *corners_path: runs.append(corner) or {"s21_db": 13.0})
    assert sizing.remembered is None
    for _ in range(2):
        sizing.back_end_figures(committed(), tmp_path, ["tt_27"], "sparam", "match")
    assert runs == ["tt_27", "tt_27"]


@pytest.mark.parametrize("order", [("tt_27", "ff_125"), ("ff_125", "tt_27")])
def test_worst_s11_takes_the_highest_in_either_order(monkeypatch, tmp_path, order):
    figures = {"tt_27": -13.0, "ff_125": -10.3}
    monkeypatch.setattr(sizing.short, "design_figures",
                        lambda corner, benches, cells, sized, folder, label, *corners_path: {"s11_db": figures[corner]})
    assert sizing.worst_s11(committed(), tmp_path, list(order)) == (-10.3, "ff_125")


# The pair's bias

PLANT = {"tt_27": (1.15, 4.6, 3.0), "tt_125": (1.43, 4.8, 2.95), "ss_125": (1.46, 4.7, 3.0),
         "ff_125": (1.42, 4.9, 2.9)}


def plant(swing=None):
    """Bias figures of a linear stand-in: MO's and MI's uA per um, and the supply without the pair and MO."""
    def figures(corner, benches, cells, sized, folder, label, *corners_path):
        core = sized["sizes"]["lna_core"]
        per_mo, per_mi, base = PLANT[corner]
        mo = per_mo * core["MO"]["w"] * core["MO"]["nf"]
        mi = per_mi * core["MI"]["w"] * core["MI"]["nf"]
        reference = mo - mi
        pair = 80 * reference + (next(swing) if swing else 0.0)
        return {"mo_ua": mo, "mi_ua": mi, "my_ua": reference, "mrq_ua": reference, "mr_ua": 4 * reference,
                "pair_ma": pair / 1000, "idd_ma": base + (pair + 5 * reference + mo) / 1000}
    return figures


def test_reference_settles_on_the_pair_and_the_supply(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.short, "design_figures", plant())
    sized = committed()
    found = sizing.reference(sized, tmp_path, log=lambda text: None)
    assert found["tt_27"]["pair_ma"] == pytest.approx(1e3 * sizing.PAIR_TYPICAL, rel=sizing.REFERENCE_TOLERANCE)
    # ss_125 draws most in the stand-in, so it is held at the aim less the ACC's share
    assert found["ss_125"]["idd_ma"] + sizing.ACC_MA == pytest.approx(sizing.SUPPLY_AIM_MA,
                                                                       abs=sizing.SUPPLY_TOLERANCE_MA)
    assert max(found[corner]["idd_ma"] for corner in found) == found["ss_125"]["idd_ma"]


@pytest.mark.parametrize("order", [("tt_27", "ss_125", "ff_125"), ("tt_27", "ff_125", "ss_125")])
def test_hottest_is_the_largest_supply_in_either_order(order):
    supply = {"tt_27": 9.0, "ss_125": 5.1, "ff_125": 5.0}
    assert sizing.hottest({corner: {"idd_ma": supply[corner]} for corner in order}) == "ss_125"


def test_reference_refuses_widths_below_the_kit_finger(monkeypatch, tmp_path):
    figures = plant()
    sized = committed()
    found = {corner: figures(corner, (), (), sized, None, "") for corner in PLANT}
    # a supply already far over its aim can only be met by an MO narrower than the kit allows
    found["ss_125"]["idd_ma"] += 3.0
    with pytest.raises(sizing.SizingError, match="below the kit"):
        sizing.reference_widths(sized, found)


def test_reference_refuses_a_bias_that_does_not_settle(monkeypatch, tmp_path):
    # the pair jumps 80 uA either way from one bench to the next, more than the model can follow
    monkeypatch.setattr(sizing.short, "design_figures", plant(itertools.cycle([80.0] * 4 + [-80.0] * 4)))
    with pytest.raises(sizing.SizingError, match="does not settle"):
        sizing.reference(committed(), tmp_path, log=lambda text: None)


def margins_of(values):
    """Bias figures with one margin per corner for MT and a comfortable one for MA1, plus a sink to leave out."""
    def figures(corner, benches, cells, sized, folder, label, *corners_path):
        return {"mt_margin_v": values.get(corner, 0.3), "ma1_margin_v": 0.3, "sink1_margin_v": -1.0,
                "follower1_margin_v": -1.0}
    return figures


@pytest.mark.parametrize("worst", ["ss_125", "ff_125_vdd_low"])
def test_bias_margins_take_the_least_at_any_corner(monkeypatch, tmp_path, worst):
    monkeypatch.setattr(sizing.short, "design_figures", margins_of({worst: 0.02, "tt_27": 0.05}))
    (least, device, corner), found = sizing.bias_margins(committed(), tmp_path)
    assert (least, device, corner) == (0.02, "MT", worst)
    assert set(found) == set(sizing.kit.corners()) | set(sizing.LOW_SUPPLY_CORNERS)


def test_bias_margins_refuse_a_device_out_of_saturation(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.short, "design_figures", margins_of({"ss_m40_vdd_low": -0.004}))
    with pytest.raises(sizing.SizingError, match="MT is out of saturation by 4 mV at ss_m40_vdd_low"):
        sizing.bias_margins(committed(), tmp_path)


@pytest.mark.parametrize("value, expected", [(2.0624, 2.06), (2.0626, 2.065), (0.4225, 0.425)])
def test_widths_keep_the_grid(value, expected):
    assert sizing.on_grid(value) == pytest.approx(expected)


# The review's probe of the pfet's share: ML2 of fifty fingers with CN0 cut to 15.1 um

PROBE_SCRIPT = """
import json, sys
from pathlib import Path
from baflin import sizing
sized = json.loads(Path(sys.argv[1]).read_text())
core = sized["sizes"]["lna_core"]
totals = [sizing.mim_value(core["CN0"]) + sizing.mim_value(core["CN1"]) + sizing.mim_value(core["CN2"]),
          sizing.mim_value(core["CN0"]) + sizing.mim_value(core["CN1"]), sizing.mim_value(core["CN0"])]
try:
    print(json.dumps(sizing.set_cn(sized, totals, Path("build/probe"), sizing.ROUNDS, log=lambda text: None)))
except sizing.SizingError as error:
    print(error)
    sys.exit(3)
"""


# Each round lays the cell out and extracts it in its build folder, so it runs in a copy of the project.
@pytest.mark.in_copy(["-c", PROBE_SCRIPT, "tests/cases/sizings/probe_ml2_50.json"])
def test_cn_on_the_probe_sizing_converges_or_names_the_setting_and_why(copy_run):
    result = copy_run.finish()
    if result.returncode == 3:
        assert re.fullmatch(r"the (low|mid|high) setting cannot reach \d+ MHz: CN\d would be -?[\d.]+ pF, less than "
                            r"the least MIM of [\d.]+ pF, because .+", result.stdout.strip()), result.stdout
        return
    assert result.returncode == 0, result.stdout + result.stderr
    totals = json.loads(result.stdout.strip().splitlines()[-1])
    steps = match.steps_from_settings(totals)
    assert all(step >= design.mim_farads(sizing.MIM_SIDE_MIN, sizing.MIM_SIDE_MIN) for step in steps)


def test_setting_totals_add_the_steps_that_each_setting_closes():
    core = {"CN0": {"w": 10.0, "l": 10.0}, "CN1": {"w": 20.0, "l": 20.0}, "CN2": {"w": 30.0, "l": 30.0, "count": 2}}
    cn0, cn1, cn2 = (sizing.mim_value(core[name]) for name in ("CN0", "CN1", "CN2"))
    assert cn2 == pytest.approx(2 * design.mim_farads(30.0, 30.0))
    assert sizing.setting_totals(core) == pytest.approx([cn0 + cn1 + cn2, cn0 + cn1, cn0])
    assert match.steps_from_settings(sizing.setting_totals(core)) == pytest.approx([cn0, cn1, cn2])
