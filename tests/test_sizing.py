import json
import math
import os
import shutil
import subprocess
import sys

import pytest

from baflin import design, match, sizing


# Pair and mirrors

def test_pair_takes_its_fingers_from_the_current_and_mirrors_one_of_them():
    sizes = {"ML1": {"w": 2.5, "l": 0.15, "nf": 16}}
    found = sizing.pair(sizes, 20e-6)
    assert found["ML1"] == {"w": 2.5, "l": 0.15, "nf": 80}
    assert found["MR"] == {"w": 2.5, "l": 0.15, "nf": 1}


def test_pair_refuses_a_reference_above_the_pair_current():
    with pytest.raises(sizing.SizingError, match="more than the pair"):
        sizing.pair({"ML1": {"w": 2.5, "l": 0.15, "nf": 16}}, 4e-3)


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


def test_settings_out_of_order_are_refused():
    with pytest.raises(sizing.SizingError, match="out of order"):
        sizing.corrected_totals(totals_at(1.0e-12, 1.5e-12, 0.9e-12), dict(sizing.TARGET_MHZ), 22e-9)


@pytest.mark.parametrize("offset, inside", [(sizing.TOLERANCE_MHZ, True), (sizing.TOLERANCE_MHZ + 0.1, False),
                                            (-sizing.TOLERANCE_MHZ - 0.1, False)])
def test_on_target_holds_to_the_tolerance(offset, inside):
    measured = dict(sizing.TARGET_MHZ, high=sizing.TARGET_MHZ["high"] + offset)
    assert sizing.on_target(measured) is inside


def test_targets_share_the_band_in_equal_steps_of_log_frequency():
    # 460 MHz times (900 / 460)^(k / 3) gives edges at 460, 575.3, 719.6 and 900 MHz
    assert [sizing.TARGET_MHZ[setting] for setting in match.SETTINGS] == pytest.approx([514.4, 643.4, 804.8], abs=0.1)


def test_feedback_resistor_length_gives_its_ohms():
    length = sizing.feedback_length(3800.0)
    assert design.xhigh_po_ohms(sizing.RF_WIDTH, length) == pytest.approx(3800.0, rel=0.002)


# The committed sizing is the tool's own output

def test_make_size_writes_the_committed_sizing(tmp_path):
    # The tool lays the cell out and extracts it in its build folder, so it runs in a copy of the project.
    copy = tmp_path / "project"
    shutil.copytree(design.ROOT, copy, symlinks=True,
                    ignore=shutil.ignore_patterns("build", ".git", ".venv", ".venv-hdl21", "__pycache__", ".pytest_cache"))
    (copy / ".venv-hdl21").symlink_to(design.ROOT / ".venv-hdl21")
    out = tmp_path / "sized.json"
    result = subprocess.run([sys.executable, "-m", "baflin.sizing", "--out", str(out)], cwd=copy,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads(out.read_text()) == json.loads(design.SIZING.read_text())
