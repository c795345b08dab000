"""The hand equations against their own algebra, hand arithmetic and a second calculation."""
import math

import numpy as np
import pytest
import sympy as sp

from baflin import equations as eq

POINT = {eq.omega: 2 * math.pi * 500e6, eq.ct: 1.2e-12, eq.cgd: 60e-15, eq.gm: 20e-3, eq.rload: 2e3}


# Input admittance and the paper

def test_solved_admittance_is_the_miller_form():
    forms = eq.pair_forms()
    assert sp.simplify(1 / forms["zin_full"] - forms["yin_miller"]) == 0


def test_simplified_form_is_gm_plus_jwct():
    forms = eq.pair_forms()
    assert sp.simplify(forms["zin_simplified"] - 1 / (eq.gm + eq.j * eq.omega * eq.ct)) == 0


def test_paper_equation_1_has_the_miller_term_reversed():
    derived = eq.pair_forms()["zin_resistive"]
    printed = eq.paper_forms()["equation_1"]
    assert sp.simplify(printed - derived) != 0
    assert sp.simplify(printed - derived.subs(eq.cgd, -eq.cgd)) == 0

    # at a working point the printed form puts the real part far off
    derived_real = complex(derived.subs(POINT)).real
    printed_real = complex(printed.subs(POINT)).real
    assert abs(printed_real - derived_real) > 0.3 * abs(derived_real)


def test_paper_equation_1_has_the_right_limit():
    printed = eq.paper_forms()["equation_1"]
    limit = sp.limit(printed, eq.rload, sp.oo)
    assert sp.simplify(limit - 1 / (eq.gm + eq.j * eq.omega * eq.ct)) == 0


def test_paper_equation_2_has_a_stray_minus():
    forms = eq.paper_forms()
    assert sp.simplify(forms["equation_2_left"] + forms["equation_2_right"]) == 0
    assert sp.simplify(forms["equation_2_right"] - eq.pair_forms()["zin_simplified"]) == 0


def test_real_part_by_hand():
    # gm = 20 mS, Ct = 1.2 pF at 500 MHz: Re = gm / (gm^2 + (w Ct)^2)
    w = 2 * math.pi * 500e6
    expected = 20e-3 / (20e-3 ** 2 + (w * 1.2e-12) ** 2)
    value = complex(eq.pair_forms()["zin_simplified"].subs(POINT)).real
    assert value == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(48.28, abs=0.01)


def cell_parts(**changes):
    device = {"gm": 15e-3, "gds": 1e-3, "cgs": 40e-15, "cgd": 12e-15, "cj": 20e-15}
    parts = {
        "ml1": dict(device), "ml2": dict(device, gm=7e-3, cgs=150e-15, cgd=30e-15),
        "cn": [1.0e-12, 0.3e-12, 0.4e-12], "r_switch": 10.0, "c_switch_off": 30e-15, "rb1": 75e3,
        "cc": 3.6e-12, "rb2": 74e3, "rf": 2.7e3, "cf": 1.8e-12, "c_load": 0.4e-12,
    }
    parts.update(changes)
    return parts


def test_cell_reduces_to_the_two_node_form():
    # a stiff Cc, open bias resistors and ideal switches leave the pair as one device
    parts = cell_parts(cc=1e-3, rb1=1e15, rb2=1e15, r_switch=1e-9)
    freq = np.array([470e6, 500e6, 880e6])
    cell = eq.input_cell(freq, parts, "low")
    ml1, ml2 = parts["ml1"], parts["ml2"]
    pair = eq.pair_numeric()
    arguments = (2 * np.pi * freq, ml1["cgs"] + ml2["cgs"] + sum(parts["cn"]), ml1["cgd"] + ml2["cgd"],
                 ml1["gm"] + ml2["gm"], ml1["gds"] + ml2["gds"], ml1["cj"] + ml2["cj"] + parts["c_load"],
                 parts["rf"], parts["cf"])
    np.testing.assert_allclose(cell["zin"], pair["zin"](*arguments), rtol=1e-6)
    np.testing.assert_allclose(cell["gain"], pair["gain"](*arguments), rtol=1e-6)


def test_gate_resistance_in_series_with_ml1():
    # with gm1 and Cgd1 at zero, ML1's branch is r_gate in series with Cgs1, beside the rest
    freq = np.array([500e6])
    w = 2 * math.pi * 500e6
    passive = dict(cell_parts()["ml1"], gm=0.0, cgd=0.0)
    with_gate = eq.input_cell(freq, cell_parts(ml1=passive, r_gate=150.0))["zin"][0]
    without_ml1 = eq.input_cell(freq, cell_parts(ml1=dict(passive, cgs=0.0)))["zin"][0]
    branch = 1 / with_gate - 1 / without_ml1
    assert branch == pytest.approx(1 / (150.0 + 1 / (1j * w * passive["cgs"])), rel=1e-9)


def test_gain_is_inverting_and_sized_by_gm_over_load():
    # at low frequency with no feedback the gain is -gm / GL
    parts = cell_parts(cc=1e-3, rb1=1e15, rb2=1e15, rf=1e15)
    gain = eq.input_cell(np.array([1e3]), parts, "high")["gain"][0]
    expected = -(15e-3 + 7e-3) / 2e-3
    assert gain.real == pytest.approx(expected, rel=1e-3)


def test_settings_order_the_capacitance():
    freq = np.array([500e6])
    imaginary = [(1 / eq.input_cell(freq, cell_parts(), setting)["zin"][0]).imag for setting in ("high", "mid", "low")]
    assert imaginary[0] < imaginary[1] < imaginary[2]


def test_match_by_hand_with_a_resistor_cell():
    # a cell of 50 ohm and nothing else: S11 is the series part alone
    source = {"rs": 50.0, "c_block": 1.0, "lg": 22e-9, "lg_q": 40.0, "l_bond": 1e-9, "r_bond": 0.1, "c_pad": 1e-30}
    freq = np.array([500e6])
    series_part = eq.source_side(freq, source)[0]
    w = 2 * math.pi * 500e6
    assert series_part.imag == pytest.approx(w * 23e-9 - 1 / w, rel=1e-9)
    assert series_part.real == pytest.approx(w * 22e-9 / 40 + 0.1, rel=1e-9)


# Ladders

def test_symbolic_ladder_agrees_with_numeric():
    symbolic = eq.ladder_abcd(4).subs(eq.series_r, 150.0)
    numeric = eq.ladder_numeric(*eq.ladder(150.0, 4))
    np.testing.assert_allclose([complex(value) for value in symbolic], numeric, rtol=1e-12)


def test_two_sections_into_50_ohm_by_hand():
    # node 1 sees 300 || (150 + 50) = 120 ohm behind 150, and the output is a quarter of node 1
    r_load = 50.0
    node_one = parallel(300.0, 150.0 + r_load)
    expected = node_one / (150.0 + node_one) * r_load / (150.0 + r_load)
    a, b, c, d = eq.ladder_numeric(*eq.ladder(150.0, 2))
    # ideal source at the input: V2 / V1 = ZL / (A ZL + B)
    assert (r_load / (a * r_load + b)).real == pytest.approx(expected, rel=1e-12)
    assert 20 * math.log10(expected) == pytest.approx(-19.08, abs=0.01)


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def test_norton_of_a_path_against_nodal_analysis():
    # source 60 ohm behind 4 pF, then two sections of 150/300 ohm, at 500 MHz
    freq = 500e6
    w = 2 * math.pi * freq
    source_impedance = 60.0 + 1 / (1j * w * 4e-12)
    short, admittance = eq.path_norton(source_impedance, eq.ladder_numeric(*eq.ladder(150.0, 2)))

    network = eq.Network(["a", "b", "c"], points=1)
    network.admittance("a", None, 1 / source_impedance)
    network.admittance("a", None, 1 / 300.0)
    network.admittance("a", "b", 1 / 150.0)
    network.admittance("b", None, 1 / 300.0)
    network.admittance("b", "c", 1 / 150.0)
    network.admittance("c", None, 1 / 50.0)
    nodes = network.voltages({"a": 1 / source_impedance})
    assert nodes["c"][0] == pytest.approx(short / (admittance + 1 / 50.0), rel=1e-9)


def test_open_leg_raises_the_ladder_output():
    closed = eq.ladder_numeric(*eq.ladder(150.0, 6))
    opened = eq.ladder_numeric(*eq.ladder(150.0, 6, open_leg=3))
    assert abs(50.0 / (opened[0] * 50.0 + opened[1])) > abs(50.0 / (closed[0] * 50.0 + closed[1]))


def test_back_end_of_one_resistive_path():
    # a 25 ohm source with a huge block into 50 ohm: gain 2/3, the block's impedance 25 ohm
    path = {"gain_follower": 1.0, "z_follower": 25.0, "c_block": 1.0, "ladder": ([], [])}
    result = eq.back_end(np.array([500e6]), [path])
    assert result["gain"][0] == pytest.approx(2 / 3, rel=1e-9)
    assert result["z_out"][0] == pytest.approx(25.0, rel=1e-9)
    assert result["s22"][0] == pytest.approx(-1 / 3, rel=1e-9)


# Follower

def test_follower_gain_with_body_effect():
    forms = eq.follower_forms()
    expected = (eq.gm + eq.j * eq.omega * eq.cgs) / (
        eq.gm + eq.gmb + eq.gds + eq.ysink + eq.j * eq.omega * (eq.cgs + eq.cj))
    assert sp.simplify(forms["stiff_gain"] - expected) == 0


def test_follower_numbers_by_hand():
    # gm 40 mS, gmb 8 mS, no capacitance: gain 40/48 and impedance 1/48 mS
    device = {"gm": 40e-3, "gmb": 8e-3, "gds": 0.0, "cgs": 1e-30, "cgd": 0.0, "cj": 0.0}
    gain, impedance = eq.follower(np.array([1e3]), device, 1.0, 1e15)
    assert gain[0] == pytest.approx(40 / 48, rel=1e-6)
    assert impedance[0] == pytest.approx(1 / 48e-3, rel=1e-6)


# Linearity

def test_iip3_amplitude_by_hand():
    # y = x - (4/3) x^3 has its intercept at x = 1
    assert eq.iip3_amplitude(1.0, -4 / 3) == pytest.approx(1.0)


def test_available_power_by_hand():
    # 0.2 V of EMF amplitude into 50 ohm: 0.04 / 400 W = 0.1 mW
    assert eq.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)


def test_follower_cubic_against_a_numeric_solution():
    # solve vg = u + n R (a1 u + a2 u^2 + a3 u^3) by Newton at small vg and fit the output
    values = {"a1": 40e-3, "a2": 0.3, "a3": -1.5, "n": 1.2, "r": 40.0}
    c1, c2, c3 = (float(term.subs({eq.a1: values["a1"], eq.a2: values["a2"], eq.a3: values["a3"],
                                   eq.slope_n: values["n"], eq.r_l: values["r"]}))
                  for term in eq.follower_cubic())

    def output(vg):
        u = vg
        for _ in range(60):
            current = values["a1"] * u + values["a2"] * u ** 2 + values["a3"] * u ** 3
            slope = values["a1"] + 2 * values["a2"] * u + 3 * values["a3"] * u ** 2
            u -= (u + values["n"] * values["r"] * current - vg) / (1 + values["n"] * values["r"] * slope)
        return values["r"] * (values["a1"] * u + values["a2"] * u ** 2 + values["a3"] * u ** 3)

    inputs = np.linspace(-0.02, 0.02, 41)
    fitted = np.polyfit(inputs, [output(vg) for vg in inputs], 5)[::-1]
    assert fitted[1] == pytest.approx(c1, rel=1e-6)
    assert fitted[2] == pytest.approx(c2, rel=1e-3)
    assert fitted[3] == pytest.approx(c3, rel=1e-2)


def test_pair_iip3_adds_odd_terms():
    # two equal devices at full coupling: first and third terms both double, so the intercept holds
    single = eq.iip3_amplitude(10e-3, -0.05)
    both = eq.pair_iip3((10e-3, 0.2, -0.05), (10e-3, 0.2, -0.05), 1.0)
    assert both == pytest.approx(single)
    # a weak coupling to a device with no third term raises the intercept
    assert eq.pair_iip3((10e-3, 0.2, -0.05), (10e-3, 0.2, 0.0), 0.5) > single


def test_cascade_by_hand():
    assert eq.cascade_amplitude(1.0, 1.0) == pytest.approx(1 / math.sqrt(2))
    assert eq.cascade_amplitude(0.1, 10.0) < 0.1


def test_volterra_reduces_to_the_resistive_form():
    g1, g3 = eq.follower_volterra()
    c1, _, c3 = eq.follower_cubic()
    same = {eq.z_fund: eq.r_l, eq.z_diff: eq.r_l, eq.z_sum: eq.r_l}
    assert sp.simplify(g1.subs(same) - c1) == 0
    values = {eq.a1: 0.04, eq.a2: 0.3, eq.a3: -1.5, eq.slope_n: 1.2, eq.r_l: 40.0}
    assert complex(g3.subs(same).subs(values)) == pytest.approx(float(c3.subs(values)), rel=1e-12)


def test_volterra_sees_the_difference_frequency():
    # a pure square law (a3 = 0) still makes a third-order product through the load at f1 - f2
    taylor = (0.04, 0.3, 0.0)
    flat = {"fund": 40.0, "diff": 40.0, "sum": 40.0}
    open_at_difference = {"fund": 40.0, "diff": 1300.0, "sum": 40.0}
    assert eq.follower_iip3_volterra(taylor, 1.2, open_at_difference) < eq.follower_iip3_volterra(taylor, 1.2, flat)
