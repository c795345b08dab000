"""The hand fall of the gain at a follower handover, held to the ngspice study and to planted curves."""
import math

import numpy as np
import pytest

from baflin import equations, hand, handover

# ngspice on benches/studies/handover.sp with the currents on the logistic: the fall is 0.0128 dB at d = -4,
# 0.0092 at -4.2, 0.0006 at -6.5 and 0.234 at -6.8, so the 0.01 dB window ends between those pairs
STUDY_EDGES = ((-6.8, -6.5), (-4.2, -4.0))
EDGE_SLACK = 0.5


@pytest.fixture(scope="module")
def study():
    return handover.Handover(handover.study_case(), "tt_27", 1, 0)


@pytest.fixture(scope="module")
def sized():
    return handover.sized_case()


@pytest.fixture(scope="module")
def sized_window(sized):
    return handover.window(sized, "tt_27")


# Against the study

@pytest.mark.parametrize("offset", sorted(handover.STUDY_FALLS_DB))
def test_study_fall_within_30_percent(study, offset):
    spice = handover.STUDY_FALLS_DB[offset]
    assert study.fall_db(offset) == pytest.approx(spice, rel=0.3)


def test_study_window_edges_near_ngspice():
    low, high = handover.window(handover.study_case(), "tt_27")["MB2 to MB1"]
    for edge, (first, last) in zip((low, high), STUDY_EDGES):
        assert first - EDGE_SLACK <= edge <= last + EDGE_SLACK


def test_study_gain_runs_between_the_two_paths(study):
    x, gain = study.gain_db(0.0)
    assert x[0] == pytest.approx(-8.0) and x[-1] == pytest.approx(8.0)
    assert len(x) == round(16 / handover.STEP) + 1
    # MB2 alone is 15.4 dB below MB1 in the study, and the curve starts and ends near those
    assert gain[-1] - gain[0] == pytest.approx(15.4, abs=0.5)


# The fall on planted curves

def test_monotonic_curve_has_no_fall():
    assert handover.fall_db([-30.0, -25.0, -25.0, -12.0, -11.3]) == 0.0


def test_planted_fall_is_found():
    curve = [-30.0, -20.0, -11.28, -11.29, -11.30, -11.29]
    assert handover.fall_db(curve) == pytest.approx(0.02)


@pytest.mark.parametrize("curve", [
    [-20.0, -20.05, -19.0, -12.0, -12.3, -11.0],
    [-20.0, -20.3, -19.0, -12.0, -12.05, -11.0],
], ids=["small first", "large first"])
def test_larger_of_two_falls(curve):
    assert handover.fall_db(curve) == pytest.approx(0.3)


def test_fall_counts_from_the_running_peak():
    # the second dip sits below the first peak, not below its own local peak
    assert handover.fall_db([0.0, -0.1, -0.05, -0.2, 1.0]) == pytest.approx(0.2)


@pytest.mark.parametrize("curve", [[], [-11.0, math.nan, -10.0], [-11.0, math.inf], [[-11.0, -10.0]], ["low"]],
                         ids=["empty", "nan", "infinite", "nested", "text"])
def test_garbled_curve_is_refused(curve):
    with pytest.raises(handover.HandoverError):
        handover.fall_db(curve)


def test_offset_off_the_grid_is_refused(study):
    with pytest.raises(handover.HandoverError):
        study.gain_db(-3.01)


def test_same_follower_is_no_handover(sized):
    with pytest.raises(handover.HandoverError):
        handover.Handover(sized, "tt_27", 1, 1)


# The committed back end

def test_sized_case_reads_the_committed_back_end(sized):
    assert [follower["instances"] for follower in sized["followers"]] == [6, 1, 1, 1]
    assert sized["bench"]["r_ladder"] == pytest.approx(540, rel=0.02)


def test_sized_window_at_tt_27(sized_window):
    low, high = sized_window["MB2 to MB1"]
    assert low < high < 0


def test_without_isolation_the_low_gain_handovers_sit_under_the_idle_floor(sized):
    """Six idle MB1 instances couple LNAOUT to RFOUT through their Cgs at about -32 dB, which is where MB3 and
    MB4 land at full current, so without MB1's switch both handovers are a sum of two paths of equal size in
    changing phase. ngspice on the same bench puts the floor at -31.7 dB and MB3 and MB4 within 0.3 dB of it.
    """
    found = handover.window(sized, "tt_27", isolated={})
    assert found["MB4 to MB3"] is None
    assert found["MB3 to MB2"] is None

    def gain(sinks):
        response = hand.back_end_at(sized["followers"], sized["bench"], "tt_27", sinks,
                                    device_of=handover.swept_device)
        return float(equations.db(response["gain"][0]))

    current = max(follower["sink"] for follower in sized["followers"])
    floor = gain([hand.IDLE] * 4)
    for on in (2, 3):
        assert abs(gain(hand.state_sinks(on, current)) - floor) < 1.0
    assert gain(hand.state_sinks(0, current)) - floor > 20


@pytest.mark.xfail(strict=True, reason="listed miss: with MB1's path cut the hand model finds no window for MB4 to "
                   "MB3 (1.4 dB fall at d = -1.75), because both paths reach their full gain at a few percent of "
                   "their branch and MB3 alone is only 7 dB over MB4 alone; the gain_ctrl bench measures no fall "
                   "because MB2's rising tail covers that handover, which the two-path model leaves out (the ACC "
                   "page's plateau table holds the bench to every path by hand within 2 dB)")
def test_the_isolated_low_gain_window_holds_the_acc_offset(sized):
    found = handover.window(sized, "tt_27")["MB4 to MB3"]
    assert found is not None and found[0] <= -1.75 <= found[1]


def test_window_returns_the_widest_run():
    offsets = np.arange(6) * 1.0
    assert handover.widest_run(offsets, [True, False, True, True, False, True]) == (2.0, 3.0)
    assert handover.widest_run(offsets, [False] * 6) is None
