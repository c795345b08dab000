"""Hand predictions held to ngspice on the cases, and the comparison's own limits."""
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from baflin import acceptance, cases, equations, kit, match

CASES = sorted(cases.CASES.glob("*.json"))


# Comparison limits

@pytest.mark.parametrize("factor, within", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_relative_limit_both_ways(factor, within):
    assert acceptance.compare("relative", "gm", 10e-3 * factor, 10e-3)["within"] is within


@pytest.mark.parametrize("offset, within", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_db_limit_both_ways(offset, within):
    assert acceptance.compare("db", "gain_db", 15.0 + offset, 15.0)["within"] is within


def test_factor_of_two_and_swapped_sign_fail():
    assert not acceptance.compare("relative", "gm", 20e-3, 10e-3)["within"]
    assert not acceptance.compare("relative", "re_zin", -40.0, 40.0)["within"]
    assert not acceptance.compare("db", "gain_db", 15.0 - 6.02, 15.0)["within"]


@pytest.mark.parametrize("kind, predicted, simulated", [
    ("relative", 1.0, 0.0), ("relative", math.nan, 1.0), ("db", 1.0, math.inf), ("ratio", 1.0, 1.0)])
def test_unusable_comparison_raises(kind, predicted, simulated):
    with pytest.raises(cases.CaseError):
        acceptance.compare(kind, "x", predicted, simulated)


# Garbled inputs

def write_case(tmp_path, changes=None, drop=None, text=None, name="lna_core"):
    case = json.loads((cases.CASES / f"{name}.json").read_text())
    case.update(changes or {})
    if drop:
        del case[drop]
    path = tmp_path / "case.json"
    path.write_text(text if text is not None else json.dumps(case))
    return path


@pytest.mark.parametrize("arguments", [
    {"text": '{"name": "cut'},
    {"text": "[]"},
    {"drop": "bench"},
    {"changes": {"kind": "mixer"}},
    {"changes": {"bench": [1.2, 20e-6]}},
    {"changes": {"misses": ["re_zin"]}},
    {"changes": {"freq": "500 MHz"}},
    {"changes": {"misses": {"noise": "not a quantity"}}},
    {"changes": {"sizes": {"ML1": {"w": 2.5, "l": 0.15, "nf": 16}}}},
    {"changes": {"bench": {"vdd": 1.2, "iref": 20e-6, "lg": 22e-9, "c_load": 0.4e-12, "setting": "top"}}},
    {"changes": {"bench": {"vdd": 1.2, "iref": 20e-6, "c_load": 0.4e-12, "setting": "low"}}},
])
def test_garbled_case_fails(tmp_path, arguments):
    with pytest.raises(cases.CaseError):
        cases.load_case(write_case(tmp_path, **arguments))


def test_missing_case_fails(tmp_path):
    with pytest.raises(cases.CaseError):
        cases.load_case(tmp_path / "none.json")


def test_back_end_case_needs_four_followers(tmp_path):
    followers = json.loads((cases.CASES / "followers_max_gain.json").read_text())["followers"]
    with pytest.raises(cases.CaseError):
        cases.load_case(write_case(tmp_path, {"followers": followers[:3]}, name="followers_max_gain"))


@pytest.mark.parametrize("text", [
    "gm_on = 1e-3\n",
    "gm_on = 1e-3\ngain_db = -7\ngain_db = -7\nre_zout = 26\n",
    "gm_on = 1e-3\ngain_db = nan\nre_zout = 26\n",
    "gm_on = 1e-3\ngain_db = 1e-3x\nre_zout = 26\n",
])
def test_unreadable_ngspice_output_fails(text):
    with pytest.raises(kit.KitError):
        kit.figures(text, ["gm_on", "gain_db", "re_zout"])


def test_ngspice_output_is_read():
    figures = kit.figures("note\ngm_on = 1e-3\ngain_db = -7.5\nre_zout = 26\n", ["gm_on", "gain_db", "re_zout"])
    assert figures == {"gm_on": 1e-3, "gain_db": -7.5, "re_zout": 26.0}


# The cases against ngspice

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("acceptance")
    loaded = [cases.load_case(path) for path in CASES]
    # a case a worker, each in its own folder
    with ThreadPoolExecutor(max_workers=2) as pool:
        simulated = list(pool.map(lambda case: acceptance.simulate(case, folder / case["name"]), loaded))
    return {case["name"]: (case, found, acceptance.predict(case)) for case, found in zip(loaded, simulated)}


def case_rows():
    rows = []
    for path in CASES:
        case = json.loads(path.read_text())
        for quantity in cases.quantities(case):
            reason = case.get("misses", {}).get(quantity)
            marks = [pytest.mark.xfail(reason=f"listed miss: {reason}", strict=True)] if reason else []
            rows.append(pytest.param(case["name"], quantity, marks=marks, id=f"{case['name']}-{quantity}"))
    return rows


@pytest.mark.parametrize("name, quantity", case_rows())
def test_prediction_within_tolerance(results, name, quantity):
    case, simulated, predicted = results[name]
    kind = cases.quantities(case)[quantity]
    row = acceptance.compare(kind, quantity, predicted[quantity], simulated[quantity])
    assert row["within"], row


SIGN_CASES = [
    pytest.param("miller_pair", id="miller_pair"),
    pytest.param("lna_core", id="lna_core", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: Rf and 2.9 pF of Cn set the gate's real part here, and the Miller path through about "
        "12 fF of Cgd moves Re[Zin] by 5 %, so a 30 % comparison cannot see the paper's sign"))),
]


@pytest.mark.parametrize("name", SIGN_CASES)
def test_paper_sign_of_the_miller_term_misses(results, name):
    # equation (1) as printed is the derivation with Cgd negated; with that sign the prediction must miss
    case, simulated, _ = results[name]
    parts = match.input_parts(cases.case_cell(case), case["bench"], case["corner"])
    for device in ("ml1", "ml2"):
        parts[device] = dict(parts[device], cgd=-parts[device]["cgd"])
    source = dict(match.SOURCE, lg=case["bench"]["lg"])
    flipped = equations.match([case["freq"]], parts, source, case["bench"]["setting"])
    row = acceptance.compare("relative", "re_zin", float(flipped["zin_cell"][0].real), simulated["re_zin"])
    assert not row["within"], row


def test_fault_shift_against_ngspice(results):
    # the rise of the minimum gain when shunt leg 3 of the -30 dB ladder opens, idle gates grounded
    _, closed_simulated, closed_predicted = results["followers_min_gain_grounded"]
    _, opened_simulated, opened_predicted = results["followers_min_gain_open_leg"]
    simulated = opened_simulated["gain_db"] - closed_simulated["gain_db"]
    predicted = opened_predicted["gain_db"] - closed_predicted["gain_db"]
    assert simulated > 1.0
    row = acceptance.compare("relative", "shift_db", predicted, simulated)
    assert row["within"], row


@pytest.mark.parametrize("changes", [{"open_leg": 6}, {"open_leg": True}, {"open_leg": "3"}, {"idle_gates": "off"}])
def test_garbled_back_end_options_fail(tmp_path, changes):
    with pytest.raises(cases.CaseError):
        cases.load_case(write_case(tmp_path, changes, name="followers_min_gain"))


def test_every_case_is_listed():
    assert {path.stem for path in CASES} >= {"lna_core", "trial_pair", "miller_pair", "followers_max_gain",
                                             "followers_min_gain", "followers_min_gain_grounded",
                                             "followers_min_gain_open_leg"}
    for path in CASES:
        assert Path(path).stem == json.loads(path.read_text())["name"]


# Two-tone arithmetic

def cubic_tones(amplitude, third, lower=1.0, upper=1.0):
    """y = x + third x^3 for two tones; lower and upper scale the products apart from the law."""
    times = acceptance.SETTLE + np.arange(int(round(acceptance.WINDOW / acceptance.STEP))) * acceptance.STEP
    first, second = acceptance.TONES
    tones = amplitude * (np.sin(2 * np.pi * first * times) + np.sin(2 * np.pi * second * times))
    output = tones + third * tones ** 3
    # 2 f1 - f2 and 2 f2 - f1 carry 3/4 third A^3 each; scale them apart to test the averaging
    spacing = second - first
    product = 0.75 * third * amplitude ** 3
    output += (lower - 1) * product * np.sin(2 * np.pi * (first - spacing) * times)
    output += (upper - 1) * product * np.sin(2 * np.pi * (second + spacing) * times)
    return times, output


def compressed_intercept(amplitude, third):
    # y = x + c x^3 with two tones of A: fundamental A (1 + 9/4 c A^2), products 3/4 |c| A^3
    return amplitude * math.sqrt(amplitude * (1 + 2.25 * third * amplitude ** 2) / (0.75 * abs(third) * amplitude ** 3))


def test_intercept_of_a_known_cubic():
    # y = x - 0.1 x^3 has its small-signal intercept at sqrt(4 / 0.3) = 3.651
    times, output = cubic_tones(0.05, -0.1)
    tones = acceptance.tone_amplitudes(times, output)
    assert tones[500e6] == pytest.approx(0.05 * (1 - 0.1 * 9 / 4 * 0.05 ** 2), rel=1e-9)
    assert acceptance.intercept(0.05, tones) == pytest.approx(compressed_intercept(0.05, -0.1), rel=1e-9)
    assert compressed_intercept(0.05, -0.1) == pytest.approx(math.sqrt(4 / 0.3), rel=1e-3)


@pytest.mark.parametrize("lower, upper", [(1.5, 0.5), (0.5, 1.5)])
def test_intercept_averages_both_products(lower, upper):
    times, output = cubic_tones(0.05, -0.1, lower, upper)
    assert acceptance.intercept(0.05, acceptance.tone_amplitudes(times, output)) == pytest.approx(
        compressed_intercept(0.05, -0.1), rel=1e-9)


def test_two_tone_needs_a_whole_window_and_a_product():
    times, output = cubic_tones(0.05, -0.1)
    with pytest.raises(acceptance.CaseError, match="window"):
        acceptance.tone_amplitudes(times[:-7], output[:-7])
    with pytest.raises(acceptance.CaseError, match="no third-order product"):
        acceptance.intercept(0.05, acceptance.tone_amplitudes(*cubic_tones(0.05, 0.0)))


def test_garbled_two_tone_output_fails(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text(" 2.0e-08 1.0e-03\n 2.002e-08 nan\n")
    with pytest.raises(acceptance.CaseError):
        acceptance.read_columns(path, 2)
    path.write_text(" 2.0e-08 1.0e-03 7\n")
    with pytest.raises(acceptance.CaseError):
        acceptance.read_columns(path, 2)
    with pytest.raises(acceptance.CaseError):
        acceptance.read_columns(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("tones", [[0.05], [0.05, -0.02], [0.05, "28 mV"]])
def test_garbled_tone_levels_fail(tmp_path, tones):
    with pytest.raises(cases.CaseError):
        cases.load_case(write_case(tmp_path, {"two_tone": tones}, name="followers_max_gain"))
