"""The hand model of the noise figure held to ngspice's budget, the comparison's limits, and the refusals."""
import json

import pytest

from baflin import bias, design, extraction, kit, noise, short, switch

ROOT = design.ROOT
CELL = ROOT / "tests" / "cases" / "extraction_split_cell.spice"


def extracted():
    if not short.EXTRACTED.exists():
        pytest.fail(f"no {short.EXTRACTED.relative_to(ROOT)}: run make netlist layout and "
                    f"signoff extract signoff/vglna.toml lna_core first")
    return short.EXTRACTED.read_text()


# Held to ngspice on the extraction in the build tree

@pytest.fixture(scope="module")
def budgets(tmp_path_factory):
    """ngspice's budget and the hand model's at each corner of the comparison, run once for the module."""
    wiring = noise.lumped(extracted())
    cells, sizing = design.load()
    simulated = noise.ngspice_budgets(noise.CORNERS, jobs=2, build=tmp_path_factory.mktemp("noise"))
    return {corner: (noise.hand_budget(noise.hand_parts(corner, cells, sizing["bench"], wiring)), simulated[corner])
            for corner in noise.CORNERS}


@pytest.mark.parametrize("corner", noise.CORNERS)
def test_hand_model_against_ngspice(corner, budgets):
    hand, found = budgets[corner]
    result = noise.compare(hand, found)
    assert result["nf_within"], f"NF {hand['nf_db']:.2f} dB by hand against {found['nf_db']:.2f} dB"
    for row in result["largest"]:
        assert row["within"], f"{row['group']}: {row['hand']:.3f} by hand against {row['ngspice']:.3f}"


PAIR_MISSES = {
    "tt_27": ("listed miss: the hand pair current is 1.310 mA against 1.216 mA in the extraction (7.7 %) and "
              "1.255 mA in the schematic. MO (4 fingers of 6.15 um) copies the core's MC3 (one of 5 um) 6 % under "
              "their width ratio in ngspice, because the kit's pfet_01v8_lvt at L = 1 um carries less current a um "
              "in wider and more fingers (0.385, 0.348 and 0.326 uA a um for 1 x 5, 1 x 6.15 and 4 x 6.15 um at "
              "VSG = 0.55 V, tt), and the reference's subtraction of MI's share enlarges that to 5.6 % in MY. "
              "bias.ratio scales by width alone."),
}


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=[pytest.mark.xfail(reason=PAIR_MISSES[corner],
                                                                                  strict=True)]
                                                 if corner in PAIR_MISSES else [])
                                    for corner in noise.CORNERS])
def test_hand_pair_current_and_lnaout_against_ngspice(corner, budgets):
    hand, found = budgets[corner]
    assert hand["pair_ma"] == pytest.approx(found["pair_ma"], rel=0.05)
    assert hand["lnaout_v"] == pytest.approx(found["lnaout_v"], abs=0.02)


# The comparison's limits

NGSPICE_SHARES = {"ML1 channel": 0.30, "back end buffers": 0.25, "Cn switches": 0.20, "ML2": 0.10,
                  "wiring other": 0.05}


def budget_of(shares, nf_db=4.0, total=1e-17):
    """A budget record with these shares; the groups not named share what is left."""
    rest = [name for name in noise.GROUPS if name not in shares]
    left = 1 - sum(shares.values())
    groups = {name: total * shares.get(name, left / len(rest)) for name in noise.GROUPS}
    return {"nf_db": nf_db, "total_v2_hz": total, "groups": groups, "gain_squared": 4.0}


def moved(shares, name, factor, keep=("back end buffers", "Cn switches")):
    """The same shares with one group's times factor and the difference taken from the groups outside keep."""
    found = dict(shares)
    found[name] = shares[name] * factor
    free = [other for other in found if other != name and other not in keep]
    spare = sum(found[other] for other in free)
    for other in free:
        found[other] *= (spare - (found[name] - shares[name])) / spare
    return found


@pytest.mark.parametrize("apart, within", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_nf_limit_on_both_sides(apart, within):
    result = noise.compare(budget_of(NGSPICE_SHARES, 4.0 + apart), budget_of(NGSPICE_SHARES, 4.0))
    assert result["nf_within"] is within
    assert result["passed"] is within


@pytest.mark.parametrize("factor, within", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_share_limit_on_both_sides(factor, within):
    hand = budget_of(moved(NGSPICE_SHARES, "ML1 channel", factor))
    result = noise.compare(hand, budget_of(NGSPICE_SHARES))
    row = next(row for row in result["largest"] if row["group"] == "ML1 channel")
    assert row["apart"] == pytest.approx(factor - 1, rel=1e-9)
    assert row["within"] is within
    assert result["passed"] is within


@pytest.mark.parametrize("third, fourth", [("Cn switches", "ML2"), ("ML2", "Cn switches")])
def test_the_three_largest_are_picked_by_value(third, fourth):
    ngspice = dict(NGSPICE_SHARES, **{third: 0.20, fourth: 0.10})
    assert noise.largest(ngspice) == ["ML1 channel", "back end buffers", third]
    assert noise.largest(dict(reversed(list(ngspice.items())))) == ["ML1 channel", "back end buffers", third]

    # the fourth group can be off by half, the third cannot
    keep = ("back end buffers", third, fourth)
    passing = noise.compare(budget_of(moved(ngspice, fourth, 1.5, keep)), budget_of(ngspice))
    assert passing["passed"] and [row["group"] for row in passing["largest"]][2] == third
    failing = noise.compare(budget_of(moved(ngspice, third, 1.5, keep)), budget_of(ngspice))
    assert not failing["passed"]


@pytest.mark.parametrize("damage", ["missing_group", "unknown_group", "no_sum", "negative", "nan_nf", "no_total"])
def test_a_garbled_budget_fails(damage):
    hand = budget_of(NGSPICE_SHARES)
    if damage == "missing_group":
        del hand["groups"]["ML2"]
    elif damage == "unknown_group":
        hand["groups"]["nokit"] = 0.0
    elif damage == "no_sum":
        hand["groups"]["ML2"] *= 2
    elif damage == "negative":
        hand["groups"]["RB1"] = -hand["groups"]["RB1"]
    elif damage == "nan_nf":
        hand["nf_db"] = float("nan")
    else:
        del hand["total_v2_hz"]
    with pytest.raises(noise.NoiseError):
        noise.compare(hand, budget_of(NGSPICE_SHARES))
    with pytest.raises(noise.NoiseError):
        noise.compare(budget_of(NGSPICE_SHARES), hand)


# ngspice's output and its groups

PRINTED = """frequency = 5.0000000e+08
gain_squared = 4.0000000e+00
inoise_spectrum = 1.0000000e-18
onoise.m.x1.x0.msky130_fd_pr__nfet_01v8_lvt = 3.0000000e-18
onoise.m.x1.x0.msky130_fd_pr__nfet_01v8_lvt.id = 2.9000000e-18
onoise.m.x1.x0.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.0000000e-19
onoise_r.x1.rw0 = 1.0000000e-18
onoise_r.x1.rw0_thermal = 1.0000000e-18
onoise_r.x1.rw0_1overf = 0.0000000e+00
onoise_spectrum = 4.0000000e-18
"""


def test_contributions_keep_device_totals():
    generators, total, gain_squared, parts = noise.contributions(PRINTED)
    assert set(generators) == {"onoise.m.x1.x0.msky130_fd_pr__nfet_01v8_lvt", "onoise_r.x1.rw0"}
    assert parts["onoise.m.x1.x0.msky130_fd_pr__nfet_01v8_lvt"] == {"id": 2.9e-18, "1overf": 1e-19}
    assert total == 4e-18 and gain_squared == 4.0


@pytest.mark.parametrize("broken", [
    PRINTED.replace("onoise_spectrum = 4.0000000e-18\n", ""),
    PRINTED.replace("gain_squared = 4.0000000e+00\n", ""),
    PRINTED.replace("onoise_r.x1.rw0 = 1.0000000e-18", "onoise_r.x1.rw0 = 1.0e-18 V^2/Hz"),
    PRINTED.replace("onoise_r.x1.rw0 = 1.0000000e-18", "onoise_r.x1.rw0 = nan"),
    PRINTED.replace("onoise_spectrum = 4.0000000e-18", "onoise_spectrum = 5.0000000e-18"),
    "",
])
def test_noise_output_that_is_garbled_or_does_not_sum_fails(broken):
    with pytest.raises(noise.NoiseError):
        noise.contributions(broken)


def test_groups_of_generators():
    text = CELL.read_text()
    roles = extraction.devices(text)
    wiring = noise.wiring_groups(text)
    assert noise.label("onoise.m.x1.x0.msky130_fd_pr__nfet_01v8_lvt", roles, wiring) == "ML1 channel"
    assert noise.label("onoise.m.x1.x3.msky130_fd_pr__nfet_01v8_lvt", roles, wiring) == "Cn switches"
    assert noise.label("onoise_r.x1.rw7", roles, wiring) == "wiring cn"
    assert noise.label("onoise_r.x1.rw0", roles, wiring) == "wiring rfin"
    assert noise.label("onoise_r.x1.rw6", roles, wiring) == "wiring other"
    assert noise.label("onoise.m.x2.xmb1_0.msky130_fd_pr__nfet_03v3_nvt", roles, wiring) == "back end buffers"
    assert noise.label("onoise_r.x3.xrse2_0.x0.rbody", roles, wiring) == "back end attenuator"
    assert noise.label("onoise_rlg", roles, wiring) == "Lg loss"
    for unknown in ("onoise_r.x1.rw99", "onoise.m.x1.x9.msky130_fd_pr__nfet_01v8_lvt", "onoise_rsomething",
                    "onoise_r.x1.x4.r0"):
        with pytest.raises(noise.NoiseError):
            noise.label(unknown, roles, wiring)


def test_a_wiring_resistor_between_two_nets_fails():
    text = CELL.read_text().replace("Rw8 SW1 SW1__label5xt0 1000", "Rw8 SW1 VSS__label3xt3 1000")
    with pytest.raises(noise.NoiseError, match="joins"):
        noise.wiring_groups(text)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="signoff extract"):
        noise.extracted_text(tmp_path / "lna_core.spice")
    with pytest.raises(noise.NoiseError, match="signoff extract"):
        noise.ngspice_budget("tt_27", extracted=tmp_path / "lna_core.spice", build=tmp_path)


def test_an_extraction_without_the_model_paths_fails():
    # the small case cell has no CC, CF or CN0, so the hand model has nothing to read for them
    with pytest.raises(extraction.ExtractionError):
        noise.lumped(CELL.read_text())


def test_wiring_capacitance_lands_between_places():
    found = extraction.capacitances(CELL.read_text(), lambda node: noise.PLACES[extraction.prefix_of(node)])
    assert found == {(None, "rfin"): pytest.approx(1e-15), (None, "lnaout"): pytest.approx(2e-15),
                     ("cn1", "rfin"): pytest.approx(3e-16)}


# Hand-checkable circuits through the model's own solver

def tee(loss_db):
    ratio = 10 ** (loss_db / 20)
    return 50 * (ratio - 1) / (ratio + 1), 2 * 50 * ratio / (ratio ** 2 - 1)


@pytest.mark.parametrize("loss_db, temp", [(6.0, 27.0), (10.0, 125.0)])
def test_matched_attenuator_by_hand(loss_db, temp):
    kelvin = temp + 273.15
    series, shunt = tee(loss_db)
    circuit = noise.Circuit([noise.FREQ], kelvin)
    circuit.resistor("port", None, 50.0)
    circuit.resistor("port", "mid", series, "Rf")
    circuit.resistor("mid", "rfout", series, "Rf")
    circuit.resistor("mid", None, shunt, "Rf")
    circuit.resistor("rfout", None, 50.0)
    found = noise.circuit_budget(circuit)
    # an attenuator at T gives F = 1 + (L - 1) T / 290, which is its loss at 290 K
    assert found["factor"] == pytest.approx(1 + (10 ** (loss_db / 10) - 1) * kelvin / 290, rel=1e-9)
    assert found["gain_squared"] == pytest.approx(10 ** (-loss_db / 10) / 4, rel=1e-9)


def test_series_resistor_and_its_heads_by_hand():
    # a series R gives F = 1 + R T / (50 T0); with only 20 ohm of it noisy, 1 + 20 T / (50 T0)
    circuit = noise.Circuit([noise.FREQ], 300.0)
    circuit.resistor("port", None, 50.0)
    circuit.resistor("port", "rfout", 100.0, "Rf")
    circuit.resistor("rfout", None, 1e3)
    assert noise.circuit_budget(circuit)["factor"] == pytest.approx(1 + 100 * 300 / (50 * 290), rel=1e-9)
    circuit = noise.Circuit([noise.FREQ], 300.0)
    circuit.resistor("port", None, 50.0)
    circuit.resistor("port", "rfout", 100.0, "Rf", noisy_ohms=20.0)
    circuit.resistor("rfout", None, 1e3)
    assert noise.circuit_budget(circuit)["factor"] == pytest.approx(1 + 20 * 300 / (50 * 290), rel=1e-9)


def test_channel_noise_of_a_transconductor_by_hand():
    # gm into a load R from a gate driven through 50 ohm: F = 1 + gamma / (gm 50) at T = T0
    gm, gamma = 0.04, 1.5
    circuit = noise.Circuit([noise.FREQ], noise.T0)
    circuit.resistor("port", None, 50.0)
    circuit.resistor("port", None, 1e12)
    point = {"gm": gm, "gmb": 0.0, "gds": 0.0, "cgs": 0.0, "cgd": 0.0, "cj": 0.0, "gamma": gamma}
    circuit.mos("rfout", "port", None, None, point, "ML1 channel")
    circuit.resistor("rfout", None, 200.0)
    assert noise.circuit_budget(circuit)["factor"] == pytest.approx(1 + gamma / (gm * 50), rel=1e-6)


def test_an_unknown_group_in_the_circuit_fails():
    circuit = noise.Circuit([noise.FREQ], 300.0)
    with pytest.raises(noise.NoiseError, match="no budget group"):
        circuit.resistor("port", None, 50.0, "nokit")


# The kit facts that the model rests on

def test_xhigh_po_noise_is_its_heads_in_ngspice(tmp_path):
    # ngspice gives the voltage-dependent body no noise, so a 3 kOhm feedback resistor is as noisy as 136 ohm
    deck = tmp_path / "heads.sp"
    deck.write_text("\n".join([
        "* res_xhigh_po noise in ngspice",
        f".lib {kit.models()} tt",
        ".temp 27",
        "I1 0 a 0 ac 1",
        "X1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=2",
        ".control",
        "set sqrnoise",
        "noise v(a) I1 lin 1 1meg 1meg",
        "let density = onoise_spectrum",
        "echo \"density = $&density\"",
        ".endc",
        ".end",
        "",
    ]))
    density = kit.figures(kit.run(deck), ("density",))["density"]
    heads = 2 * design.xhigh_po_head_ohms(1.41, 27.0)
    assert density == pytest.approx(4 * noise.BOLTZMANN * 300.15 * heads, rel=0.01)
    assert design.xhigh_po_ohms(1.41, 2.0, 27.0) > 20 * heads


def test_switch_table_against_ngspice(tmp_path):
    corner = kit.corners()["tt_27"]
    fresh = switch.characterise("tt_27", corner, tmp_path)
    entry = switch.load()["corners"]["tt_27"]
    assert fresh["ohm_um"] == pytest.approx(entry["ohm_um"], rel=1e-3)
    assert fresh["gamma"] == pytest.approx(entry["gamma"], rel=1e-3)


def test_switch_on_state_of_the_design():
    cells, _ = design.load()
    device = cells["lna_core"]["devices"]["MS1"]
    ohms, gamma = switch.on_state(device, 1.2, "ss_125")
    entry = switch.load()["corners"]["ss_125"]
    assert ohms == pytest.approx(entry["ohm_um"] / (device["w"] * device["nf"]))
    assert 0.5 < gamma < 1.5


@pytest.mark.parametrize("damage, message", [
    ("generator", "not written by"), ("corner", "no corner"), ("value", "garbled"), ("negative", "holds"),
    ("kind", "holds nfet_01v8_lvt"), ("gate", "gate at"),
])
def test_a_garbled_switch_table_fails(tmp_path, damage, message):
    table = switch.load()
    device = {"kind": "nfet_01v8_lvt", "w": 5.0, "nf": 8, "l": 0.15}
    vgs = 1.2
    if damage == "generator":
        table["generator"] = "nokit"
    elif damage == "corner":
        del table["corners"]["tt_27"]
    elif damage == "value":
        table["corners"]["tt_27"]["ohm_um"] = "ten"
    elif damage == "negative":
        table["corners"]["tt_27"]["gamma"] = -1.0
    elif damage == "kind":
        device["kind"] = "pfet_01v8_lvt"
    else:
        vgs = 1.14
    path = tmp_path / "switch.json"
    path.write_text(json.dumps(table))
    with pytest.raises(switch.SwitchError, match=message):
        switch.on_state(device, vgs, "tt_27", path)
    with pytest.raises(switch.SwitchError):
        switch.load(tmp_path / "missing.json")


# The bias by hand

def test_pair_current_of_the_biased_cell_is_the_bias_figure():
    from baflin import bias
    cells, sizing = design.load()
    core = cells["lna_core"]["devices"]
    assert noise.pair_current(cells, sizing["bench"], "ss_125") == bias.pair_current(core, 20e-6, "ss_125")


def test_pair_current_of_a_mirror_cell_follows_the_mirror_ratio_and_lnaout():
    from baflin import cases
    _, sizing = design.load()
    bench = sizing["bench"]
    cells = {"lna_core": cases.case_cell(cases.load_case(cases.CASES / "lna_core.json"))}
    current = noise.pair_current(cells, bench, "tt_27")
    core = cells["lna_core"]["devices"]
    reference = bench["iref_ua"] * 1e-6
    mirror = noise.operating_point("nfet_01v8_lvt", bias.width(core["MR"]), 0.15, reference, "tt_27")
    lnaout = noise.lnaout_volts(core, current, "tt_27")
    ratio = bias.width(core["ML1"]) / bias.width(core["MR"])
    assert current == pytest.approx(reference * ratio * (1 + mirror["gds"] / reference * (lnaout - mirror["vgs"])),
                                    rel=1e-6)
    # LNAOUT sits below MR's own VGS, so the pair runs under the plain ratio
    assert lnaout < mirror["vgs"] and current < reference * ratio


@pytest.mark.parametrize("corner, tilt", [("tt_27", 1.0), ("ss_125", 1.0 + noise.PTAT_TILT)])
def test_ptat_lever_tilts_the_pair_current_from_27_c(corner, tilt):
    cells, sizing = design.load()
    bare = {"resistances": {}, "capacitances": {}}
    moved = noise.hand_parts(corner, cells, sizing["bench"], bare, {"ptat": noise.PTAT_TILT})
    assert moved["pair_current"] == pytest.approx(noise.pair_current(cells, sizing["bench"], corner) * tilt,
                                                  rel=1e-9)
