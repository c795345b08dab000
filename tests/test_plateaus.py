import copy
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baflin import design, plateaus  # noqa: E402

CORNER = "tt_27"


@pytest.fixture(scope="module")
def case():
    return plateaus.hand_case()


def peak(branch, currents, s21, switched_in, s22=-5.0):
    return {"branch": branch, "vctrl": 0.1 * branch, "s21_db": s21, "s22_db": s22, "ib_ua": currents[branch - 1],
            "branches_ua": currents, "switched_in": switched_in}


def figures_with(case, measured):
    """Four peaks, each with its branch alone, whose S21 below the top is `measured` (dB, MB2 to MB4)."""
    top = peak(1, [50.0, 0.0, 0.0, 0.0], 15.0, True)
    steps = [top]
    for branch, value in zip((2, 3, 4), measured):
        currents = [0.0] * 4
        currents[branch - 1] = 20.0
        steps.append(peak(branch, currents, 15.0 + value, branch == 2))
    return {"gain_steps": steps}


# Mirrors and inputs

def test_the_committed_sinks_are_sixty_to_one():
    assert plateaus.sink_ratios(design.load()[1]["sizes"]["buffers"]) == [60.0] * 4


def test_a_sink_mirror_of_two_lengths_fails():
    buffers = copy.deepcopy(design.load()[1]["sizes"]["buffers"])
    buffers["MS3"]["l"] = 1.0
    with pytest.raises(plateaus.PlateauError, match="MS3 and MR3"):
        plateaus.sink_ratios(buffers)


@pytest.mark.parametrize("currents", [[50.0, 0.0, 0.0], [50.0, math.nan, 0.0, 0.0], [50.0, -3.0, 0.0, 0.0]])
def test_missing_or_garbled_branch_currents_fail(case, currents):
    with pytest.raises(plateaus.PlateauError, match="four branch currents"):
        plateaus.gain_db(case, CORNER, currents, True)


def test_figures_without_four_peaks_fail(case):
    found = figures_with(case, [-20.0, -35.0, -45.0])
    found["gain_steps"] = found["gain_steps"][:3]
    with pytest.raises(plateaus.PlateauError, match="four branches"):
        plateaus.plateau_rows(found, case, CORNER)


# The hand back end's sense

def test_mb1_cut_takes_its_path_away(case):
    on = plateaus.gain_db(case, CORNER, [50.0, 0.0, 0.0, 0.0], True)
    cut = plateaus.gain_db(case, CORNER, [50.0, 0.0, 0.0, 0.0], False)
    assert on - cut > 30.0


def test_the_paths_fall_in_order_of_their_ladders(case):
    levels = [plateaus.gain_db(case, CORNER, plateaus.own_path([50.0] * 4, number), number == 1)
              for number in range(1, 5)]
    assert levels == sorted(levels, reverse=True)
    # an R-2R section into a matched end halves the voltage, so two sections more cost at least 10 dB here
    assert levels[1] - levels[2] > 10.0


# The plateau's tolerance

def own_values(case):
    found = figures_with(case, [-20.0, -35.0, -45.0])
    return [row["own_path_db"] for row in plateaus.plateau_rows(found, case, CORNER)[1:]]


@pytest.mark.parametrize("offset, within", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_a_plateau_just_past_two_db_is_apart(case, offset, within):
    own = own_values(case)
    found = figures_with(case, [value + offset for value in own])
    rows = plateaus.plateau_rows(found, case, CORNER)
    assert [row["within"] for row in rows[1:]] == [within] * 3
    assert rows[1]["apart_db"] == pytest.approx(offset, abs=1e-9)


# Room for the next branch's tail

def test_the_least_distance_that_keeps_a_plateau_is_found(case, monkeypatch):
    # a tail worth 4.1 dB at its centre that loses 1 dB a unit is within 2 dB from 2.1 units on, so from the
    # grid's 2.25
    def fake_gain(case_, corner, currents, switched_in):
        tail = [value for value in currents if value not in (0.0, 20.0)]
        return 0.0 if not tail else max(4.1 - math.log(case_["full_ua"] / tail[0] - 1), 0.0)

    monkeypatch.setattr(plateaus, "gain_db", fake_gain)
    rows = plateaus.tail_room(figures_with(case, [-20.0, -35.0, -45.0]), case, CORNER)
    assert [row["branch"] for row in rows] == [2, 3]
    assert [row["needed"] for row in rows] == [2.25, 2.25]


def test_a_tail_that_never_fades_enough_has_no_distance(case, monkeypatch):
    monkeypatch.setattr(plateaus, "gain_db", lambda case_, corner, currents, switched_in:
                        0.0 if sum(1 for value in currents if value > 0) == 1 else 5.0)
    found = figures_with(case, [-20.0, -35.0, -45.0])
    assert [row["needed"] for row in plateaus.tail_room(found, case, CORNER)] == [None, None]


# The ladders' trade

def test_the_ladder_trade_reads_against_the_committed_r(case):
    rows = {row["r"]: row for row in plateaus.ladder_trade(case, CORNER)}
    assert rows[540.0]["s21_top_change_db"] == pytest.approx(0.0)
    # a lighter R takes more from MB1's path and matches RFOUT better on the ladder paths
    assert rows[150.0]["s21_top_change_db"] < 0 < rows[900.0]["s21_top_change_db"]
    assert rows[150.0]["s22_db"][3] < rows[540.0]["s22_db"][3] < rows[900.0]["s22_db"][3]


def test_s22_of_a_ladder_path_alone_is_its_divider(case):
    # with only MB4's path on, RFOUT sees 50 ohm against the block; with the followers' own impedance high the
    # block is about the three ladders' outputs in parallel, each near R + 2R || (...), a few hundred ohm
    row = next(row for row in plateaus.ladder_trade(case, CORNER) if row["r"] == 540.0)
    assert -4.0 < row["s22_db"][3] < -1.0
