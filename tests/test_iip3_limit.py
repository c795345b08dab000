import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from baflin import design, short

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("iip3_limit", ROOT / "benches" / "studies" / "iip3_limit.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

F1, F2 = 500e6, 510e6
STEP = 20e-12
EMF = (short.emf_volts(short.TONE_DBM[0]), short.emf_volts(short.TONE_DBM[1]))
TIMES = 20e-9 + STEP * np.arange(5001)


def delay(gain, steps):
    """A linear stage with a delay of whole steps; every wave here repeats after the last point but one."""
    def stage(wave):
        body = gain * np.roll(wave[:-1], steps)
        return np.append(body, body[0])
    return stage


def write_run(folder, stages, drop=None, garble=None, header=None):
    """A run folder as the study's deck leaves it; stages maps the source EMF wave to LNAOUT, the gate and RFOUT."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join([
        f"iip3_f1_hz = {F1:g}", f"iip3_f2_hz = {F2:g}", f"iip3_step_s = {STEP:g}",
        f"iip3_emf_low_v = {EMF[0]:.6g}", f"iip3_emf_high_v = {EMF[1]:.6g}"]) + "\n")
    for level, emf in zip(("low", "high"), EMF):
        source = emf * (np.sin(2 * math.pi * F1 * TIMES) + np.sin(2 * math.pi * F2 * TIMES))
        lnaout = stages[0](source)
        gate = stages[1](lnaout)
        rfout = stages[2](gate)
        output = ["time v(rfout)"] + [f"{time:.10e} {value:.10e}" for time, value in zip(TIMES, rfout)]
        nodes = [header or "time v(lnaout) v(x2.g1)"]
        nodes += [f"{time:.10e} {a:.10e} {b:.10e}" for time, a, b in zip(TIMES, lnaout, gate)]
        if garble:
            nodes[100] = garble
        (folder / f"iip3_{level}.txt").write_text("\n".join(output) + "\n")
        (folder / f"iip3_{level}_nodes.txt").write_text("\n".join(nodes) + "\n")
    if drop:
        (folder / drop).unlink()
    return folder


def cubic(gain, third):
    return lambda wave: gain * wave + third * wave ** 3


def linear(gain):
    return lambda wave: gain * wave


def intercept_dbm(amplitude):
    """Small-signal intercept of an input amplitude, as available power of the 50 ohm source."""
    return 10 * math.log10(amplitude ** 2 / 400 * 1e3)


def cubic_dbm(gain, third, before=1.0):
    return intercept_dbm(math.sqrt(4 / 3 * abs(gain / third)) / before)


# A cubic behind linear stages

def test_cubic_after_a_known_gain(tmp_path):
    folder = write_run(tmp_path, [linear(3.0), linear(0.8), cubic(0.9, -20.0)])
    found = study.folder_split(folder)
    for level, emf in zip(("low", "high"), EMF):
        amplitude = emf * 3.0 * 0.8
        fundamental = 0.9 * amplitude - 9 / 4 * 20.0 * amplitude ** 3
        product = 3 / 4 * 20.0 * amplitude ** 3
        exact = study.tone_dbm(emf) + 10 * math.log10(fundamental / product)
        stages = found[level]["stages"]
        assert math.isinf(stages[0]["own_iip3_dbm"]) and math.isinf(stages[1]["own_iip3_dbm"])
        assert stages[2]["own_iip3_dbm"] == pytest.approx(exact, abs=0.01)
        assert found[level]["total_dbm"] == pytest.approx(exact, abs=0.01)
        assert found[level]["cascade_error_db"] == pytest.approx(0, abs=0.01)
        assert stages[0]["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    assert found["low"]["stages"][2]["own_iip3_dbm"] == pytest.approx(cubic_dbm(0.9, -20.0, 2.4), abs=0.02)
    assert study.folder_split(folder, ("low",)) == {"low": found["low"]}
    assert study.low_figures(folder)["iip3_low_dbm"] == pytest.approx(found["low"]["total_dbm"], abs=1e-9)


def test_cubic_first_is_carried_through_delays(tmp_path):
    # the delays turn the gains' phase with frequency, which the split must carry to the product bins
    folder = write_run(tmp_path, [cubic(3.0, -400.0), delay(0.8, 3), delay(0.9, 7)])
    found = study.folder_split(folder)
    for level in ("low", "high"):
        stages = found[level]["stages"]
        assert stages[0]["own_iip3_dbm"] == pytest.approx(found[level]["total_dbm"], abs=0.01)
        assert stages[1]["own_iip3_dbm"] > found[level]["total_dbm"] + 30
        assert stages[2]["own_iip3_dbm"] > found[level]["total_dbm"] + 30
    assert found["low"]["total_dbm"] == pytest.approx(cubic_dbm(3.0, -400.0), abs=0.02)


# Two stages with their own intercepts

# about -16 and -10 dBm source-referred, one way round and the other
@pytest.mark.parametrize("first, second", [((3.0, -400.0), (0.9, -3.33)), ((3.0, -100.0), (0.9, -13.3))])
def test_unequal_stages_add_as_the_cascade(tmp_path, first, second):
    folder = write_run(tmp_path, [cubic(*first), delay(1.0, 2), cubic(*second)])
    found = study.folder_split(folder)["low"]
    pair = cubic_dbm(*first)
    follower = cubic_dbm(*second, before=first[0])
    assert abs(pair - follower) > 3
    stages = found["stages"]
    assert stages[0]["own_iip3_dbm"] == pytest.approx(pair, abs=0.05)
    assert stages[2]["own_iip3_dbm"] == pytest.approx(follower, abs=0.05)
    expected = -10 * math.log10(10 ** (-pair / 10) + 10 ** (-follower / 10))
    assert found["total_dbm"] == pytest.approx(expected, abs=0.05)
    assert abs(found["cascade_error_db"]) < 0.05
    assert stages[2]["angle_deg"] < 1


def test_opposite_stages_cancel(tmp_path):
    folder = write_run(tmp_path, [cubic(3.0, 400.0), linear(1.0), cubic(0.9, -3.33)])
    found = study.folder_split(folder)["low"]
    assert found["stages"][2]["angle_deg"] > 179
    assert found["total_dbm"] > found["cascade_dbm"] + study.CASCADE_DB


def test_phasors_agree_with_the_post_script():
    wave = 0.1 * np.sin(2 * math.pi * F1 * TIMES + 0.3) + 0.002 * np.cos(2 * math.pi * (2 * F2 - F1) * TIMES)
    found = study.phasors(TIMES, wave, F1, F2, STEP)
    expected = study.iip3_fft.tones(list(TIMES), list(wave), F1, F2, STEP)
    for frequency, value in expected.items():
        assert abs(found[frequency]) == pytest.approx(value, rel=1e-9, abs=1e-12)


# Missing and garbled input

def test_missing_node_wave_fails(tmp_path):
    folder = write_run(tmp_path, [linear(3.0), linear(0.8), cubic(0.9, -20.0)], drop="iip3_high_nodes.txt")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.folder_split(folder)


def test_missing_log_fails(tmp_path):
    folder = write_run(tmp_path, [linear(3.0), linear(0.8), cubic(0.9, -20.0)], drop="run.log")
    with pytest.raises(study.StudyError):
        study.folder_split(folder)


def test_garbled_line_fails(tmp_path):
    folder = write_run(tmp_path, [linear(3.0), linear(0.8), cubic(0.9, -20.0)], garble="2.1e-08 0.3 nan")
    with pytest.raises(study.StudyError, match="not finite"):
        study.folder_split(folder)
    folder = write_run(tmp_path / "short", [linear(3.0), linear(0.8), cubic(0.9, -20.0)], garble="2.1e-08 0.3")
    with pytest.raises(study.StudyError, match="columns"):
        study.folder_split(folder)


def test_wrong_header_fails(tmp_path):
    folder = write_run(tmp_path, [linear(3.0), linear(0.8), cubic(0.9, -20.0)], header="time v(lnaout) v(g1)")
    with pytest.raises(study.StudyError, match="header"):
        study.folder_split(folder)


def test_no_product_fails(tmp_path):
    folder = write_run(tmp_path, [linear(3.0), linear(0.8), linear(0.9)])
    with pytest.raises(study.StudyError, match="no third-order product"):
        study.folder_split(folder)


# Decks and variants

def test_deck_writes_the_nodes():
    _, sizing = design.load()
    text = short.render("iip3", "t", ".temp 27", short.design_source(sizing), short.design_dut(sizing))
    probed = study.probe_nodes(text)
    for level in ("low", "high"):
        assert f"wrdata iip3_{level}_nodes.txt v(lnaout) v(x2.g1)" in probed
        assert f"wrdata iip3_{level}.txt v(rfout)\n" in probed
    with pytest.raises(study.StudyError):
        study.probe_nodes(text.replace("linearize v(rfout)", "linearize v(rfout) v(rfin)"))


def test_variants():
    cells, sizing = study.variant_design(study.parse_variant("cg1=1+iref=16"))
    device = cells["buffers"]["devices"]["CG1"]
    assert device["count"] * design.mim_farads(device["w"], device["l"]) == pytest.approx(1e-12, rel=0.01)
    assert sizing["bench"]["iref_ua"] == 16
    assert design.load()[1]["bench"]["iref_ua"] == 20
    for text in ("iref", "cg1=1+cg1=2", "nokit=3", "iref=-1"):
        with pytest.raises(study.StudyError):
            study.parse_variant(text)


def test_low_power_deck():
    _, sizing = design.load()
    text = study.probe_nodes(short.render("iip3", "t", ".temp 27", short.design_source(sizing),
                                          short.design_dut(sizing)))
    low = study.low_only(text)
    assert "wrdata iip3_low_nodes.txt" in low and "iip3_high" not in low and low.count("tran ") == 1
    assert low.rstrip().endswith(".end")
    with pytest.raises(study.StudyError):
        study.low_only(text.replace("alterparam tone", "* no second run"))
