import math

import numpy as np
import pytest

from baflin import design, gain_ctrl, iip3_low, kit, short
from baflin.netlist import spice

F1, F2 = 500e6, 510e6
STEP = 20e-12
TIMES = 20e-9 + STEP * np.arange(5001)
EMF = tuple(short.emf_volts(dbm) for dbm in iip3_low.TONE_DBM)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iip3_low_netlist")
    return [spice.write(cell, folder) for cell in ("lna_core", "buffers", "attenuator", "acc")]


def deck(netlists, corner="tt_27"):
    _, sizing = design.load()
    return iip3_low.render(corner, sizing, netlists)


# The deck

def test_dut_holds_vctrl_at_zero_and_takes_the_sinks_from_the_acc(netlists):
    text = deck(netlists)
    lines = text.splitlines()
    assert lines[0].startswith("* iip3 short bench at VCTRL = 0 V")
    assert [line for line in lines if "VCTRL" in line.split()[:3] and line.startswith("V")] == ["VVCTRL VCTRL 0 0"]
    assert "X4 VDD 0 VCTRL IACC A1 A2 A3 A4 ISO ISOB acc" in lines
    assert f"IACC VDD IACC {design.load()[1]['bench']['acc_reference_ua']:g}u" in lines

    # every sink reference comes from an ACC output through its ammeter and link, never from a source of its own
    for number in range(1, 5):
        assert f"VIB{number} A{number} L{number} 0" in lines
        assert f"RIB{number} L{number} IB{number} 1m" in lines
        assert not any(line.startswith(f"IB{number} ") for line in lines)
    assert "X2 VDD 0 LNAOUT IBIAS IB1 IB2 IB3 IB4 RFOUT OUT2 OUT3 OUT4 ISO ISOB buffers" in lines
    assert not any(line.endswith("VDD 0 buffers") for line in lines)
    assert any(line.endswith("acc.spice") for line in lines if line.startswith(".include"))


def test_deck_has_the_chosen_tones_and_the_template_timing(netlists):
    text = deck(netlists)
    assert iip3_low.TONE_DBM[1] - iip3_low.TONE_DBM[0] == 5.0
    assert f"iip3_emf_low_v = {EMF[0]:.6g}" in text and f"iip3_emf_high_v = {EMF[1]:.6g}" in text
    stop = short.SETTLE + short.WINDOW
    assert text.count(f"tran {short.STEP:g} {stop:g} {short.SETTLE:g} {short.STEP:g}") == 2
    for level in ("low", "high"):
        assert f"wrdata iip3_{level}.txt v(rfout)\n" in text
        assert f"wrdata iip3_{level}_nodes.txt v(lnaout) v(x2.g4) v(out4)" in text


def test_deck_refuses_tones_not_five_db_apart(netlists):
    _, sizing = design.load()
    with pytest.raises(short.BenchError, match="not 5 dB apart"):
        iip3_low.render("tt_27", sizing, netlists, tones=(-52.0, -48.0))


def test_dut_refuses_a_gain_ctrl_dut_that_moves_vctrl(monkeypatch):
    _, sizing = design.load()
    moved = gain_ctrl.design_dut(sizing).replace("VVCTRL VCTRL 0 0\n", "VVCTRL VCTRL 0 0.6\n")
    monkeypatch.setattr(gain_ctrl, "design_dut", lambda sizing: moved)
    with pytest.raises(short.BenchError, match="VCTRL"):
        iip3_low.design_dut(sizing)


def test_unknown_corner_fails(netlists):
    with pytest.raises(short.BenchError, match="no corner"):
        deck(netlists, "nokit")


# The hand split

def test_hand_adds_equal_intercepts_and_carries_the_follower_back_through_its_gain():
    gate = short.emf_volts(-10.0) * 10.0
    assert iip3_low.hand_dbm(-10.0, gate, 20.0) == pytest.approx(-10 - 10 * math.log10(2), abs=1e-9)
    # 6 dB more gain in front of the same follower costs 6 dB of its share
    alone = iip3_low.hand_dbm(100.0, gate, 26.0)
    assert alone == pytest.approx(-16.0, abs=1e-6)


def figures(iip3, pair=-10.0, gate_v=2.0, gain=15.0):
    return {"iip3_dbm": iip3, "pair_dbm": pair, "follower_gate_v": gate_v, "gate_gain_db": gain}


def hand_of(found):
    return iip3_low.hand_dbm(found["pair_dbm"], found["follower_gate_v"], found["gate_gain_db"])


@pytest.mark.parametrize("values", [(-12.0, -14.0), (-14.0, -12.0)])
def test_the_lowest_corner_is_picked_in_either_order(values):
    results = {"tt_27": figures(values[0], pair=-8.0), "ss_m40": figures(values[1], pair=-9.0)}
    held = iip3_low.hold_to_hand(results, ["tt_27", "ss_m40"])
    lowest = "tt_27" if values[0] < values[1] else "ss_m40"
    assert held["corner"] == lowest
    assert held["measured_dbm"] == min(values)
    assert held["hand_dbm"] == pytest.approx(hand_of(results[lowest]))


@pytest.mark.parametrize("offset, within", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_the_comparison_holds_to_two_db(offset, within):
    found = figures(0.0)
    found["iip3_dbm"] = hand_of(found) + offset
    held = iip3_low.hold_to_hand({"tt_27": found, "ff_125": figures(found["iip3_dbm"] + 3)}, ["tt_27", "ff_125"])
    assert held["corner"] == "tt_27"
    assert held["difference_db"] == pytest.approx(offset, abs=1e-9)
    assert held["within"] is within


def test_a_missing_corner_fails():
    with pytest.raises(short.BenchError, match="no figures for ss_125"):
        iip3_low.hold_to_hand({"tt_27": figures(-12.0)}, ["tt_27", "ss_125"])
    with pytest.raises(short.BenchError):
        iip3_low.hold_to_hand({}, [])


@pytest.mark.parametrize("name, value", [("iip3_dbm", math.nan), ("iip3_dbm", "-12.0"), ("pair_dbm", None),
                                         ("gate_gain_db", math.inf), ("follower_gate_v", True),
                                         ("follower_gate_v", -1.0)])
def test_a_garbled_figure_fails(name, value):
    found = figures(-12.0)
    found[name] = value
    with pytest.raises(short.BenchError):
        iip3_low.hold_to_hand({"tt_27": figures(-13.0), "ss_m40": found}, ["tt_27", "ss_m40"])


def test_a_missing_figure_fails():
    found = figures(-12.0)
    del found["gate_gain_db"]
    with pytest.raises(short.BenchError, match="gate_gain_db"):
        iip3_low.hold_to_hand({"ss_m40": found}, ["ss_m40"])


# Reading a corner folder

PAIR = (3.0, -100.0)
FOLLOWER = (0.7, -0.5)
GATE = 0.9


def cubic(gain, third):
    return lambda wave: gain * wave + third * wave ** 3


def cubic_volts(gain, third):
    return math.sqrt(4 / 3 * abs(gain / third))


def write_corner(folder, other_third=-3.4, pair_high=None):
    """A corner folder as run_corner leaves it: the pair, MB4's gate and MB4 cubic or linear, and the other paths
    adding their own cubic from LNAOUT at RFOUT."""
    two_tone = folder / "iip3"
    two_tone.mkdir(parents=True)
    (two_tone / "run.log").write_text("\n".join([
        f"iip3_f1_hz = {F1:g}", f"iip3_f2_hz = {F2:g}", f"iip3_step_s = {STEP:g}",
        f"iip3_emf_low_v = {EMF[0]:.6g}", f"iip3_emf_high_v = {EMF[1]:.6g}"]) + "\n")
    for level, emf in zip(("low", "high"), EMF):
        source = emf * (np.sin(2 * math.pi * F1 * TIMES) + np.sin(2 * math.pi * F2 * TIMES))
        pair = cubic(*(pair_high if level == "high" and pair_high else PAIR))
        lnaout = pair(source)
        gate = GATE * lnaout
        out4 = cubic(*FOLLOWER)(gate)
        rfout = 0.03 * out4 + cubic(0.01, other_third)(lnaout)
        (two_tone / f"iip3_{level}.txt").write_text(
            "time v(rfout)\n" + "".join(f"{time:.10e} {value:.10e}\n" for time, value in zip(TIMES, rfout)))
        (two_tone / f"iip3_{level}_nodes.txt").write_text("time v(lnaout) v(x2.g4) v(out4)\n" + "".join(
            f"{time:.10e} {a:.10e} {b:.10e} {c:.10e}\n" for time, a, b, c in zip(TIMES, lnaout, gate, out4)))
    (two_tone / "seconds.txt").write_text("1234\n")
    (folder / "sparam").mkdir()
    (folder / "sparam" / "run.log").write_text("s11_db = -11.2\ns21_db = -27.10\ns22_db = -2.4\n")
    return folder


def test_read_folder_splits_pair_follower_and_the_other_paths(tmp_path):
    found = iip3_low.read_folder(write_corner(tmp_path))
    assert found["s21_db"] == -27.10 and found["seconds"] == 1234
    assert found["apart_db"] < 1
    assert found["pair_dbm"] == pytest.approx(iip3_low.limit.tone_dbm(cubic_volts(*PAIR)), abs=0.05)
    assert found["follower_gate_v"] == pytest.approx(cubic_volts(*FOLLOWER), rel=0.01)
    assert found["gate_gain_db"] == pytest.approx(20 * math.log10(PAIR[0] * GATE), abs=0.01)
    assert math.isinf(found["gate_dbm"])

    # the other paths set the figure, and the pair and MB4 alone do not explain it
    assert found["other_paths_dbm"] < found["pair_dbm"] - 10
    held = iip3_low.hold_to_hand({"tt_27": found}, ["tt_27"])
    assert held["difference_db"] < -iip3_low.HAND_DB and not held["within"]


def test_read_folder_meets_the_hand_when_the_other_paths_are_linear(tmp_path):
    found = iip3_low.read_folder(write_corner(tmp_path, other_third=0.0))
    # the other paths carry the pair's product in their own ratio, which leaves a small share at their stage
    assert found["other_paths_dbm"] > found["iip3_dbm"] + 10
    held = iip3_low.hold_to_hand({"tt_27": found}, ["tt_27"])
    assert held["within"] and abs(held["difference_db"]) < 0.5


def test_read_folder_fails_when_the_two_powers_disagree(tmp_path):
    # a pair four times as nonlinear at the higher power moves its figure by 6 dB
    folder = write_corner(tmp_path, other_third=0.0, pair_high=(PAIR[0], 4 * PAIR[1]))
    with pytest.raises(short.BenchError, match="apart"):
        iip3_low.read_folder(folder)


@pytest.mark.parametrize("damage", ["iip3/iip3_low_nodes.txt", "iip3/iip3_high.txt", "iip3/run.log",
                                    "sparam/run.log", "iip3/seconds.txt", "garbled seconds", "garbled nodes"])
def test_read_folder_fails_on_a_missing_or_garbled_file(tmp_path, damage):
    folder = write_corner(tmp_path)
    if damage == "garbled seconds":
        (folder / "iip3" / "seconds.txt").write_text("ten\n")
    elif damage == "garbled nodes":
        path = folder / "iip3" / "iip3_high_nodes.txt"
        lines = path.read_text().splitlines()
        lines[200] = lines[200].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    else:
        (folder / damage).unlink()
    with pytest.raises(short.BenchError):
        iip3_low.read_folder(folder)


# One real two-tone run: the schematic lna_core at ss_m40, about 25 s on one core

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory, netlists):
    folder = tmp_path_factory.mktemp("iip3_low_run")
    return iip3_low.run_corner("ss_m40", folder, schematic=True, cells=netlists)


def test_schematic_run_meets_the_post_check_at_the_lowest_gain(schematic_run):
    found = schematic_run
    assert found["apart_db"] <= 1.0
    # with tones this small their gain is S21, though at 500 and 510 MHz against S21's 500 MHz alone
    assert found["tone_out_low_dbm"] - iip3_low.TONE_DBM[0] == pytest.approx(found["s21_db"], abs=0.3)
    assert found["s21_db"] < -20
    assert abs(found["split"][found["level"]]["cascade_error_db"]) < iip3_low.limit.CASCADE_DB


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: at VCTRL = 0 V the idle MB3 and MB2, at 8 and 0.2 uA in weak inversion, set IIP3 (-25.65 dBm at "
    "ss_m40 on the schematic, their own share -25.6 dBm), while the pair (-9.4 dBm) and MB4 cascade to -9.9 dBm"))
def test_schematic_run_meets_the_hand_split(schematic_run):
    assert iip3_low.hold_to_hand({"ss_m40": schematic_run}, ["ss_m40"])["within"]
