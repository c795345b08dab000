import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from baflin import design, kit, short

POST = short.POST["iip3"]
PLAIN_HEADER = ".temp 27\n.param vdd = 1.2"
WIRE = "VWIRE PORT RFIN 0"


def bench_run(bench, folder, dut, head=PLAIN_HEADER, source=WIRE, names=None):
    text = short.render(bench, f"{bench} bench on a known circuit", head, source, dut)
    return short.run(bench, folder, text, names)


# IIP3 on a known cubic

A1 = 4.0
A3 = -5333.3


def cubic_iip3_dbm(emf):
    """What the two-tone bench must report for y = A1 x + A3 x^3 behind a matched 50 ohm input."""
    amplitude = emf / 2
    fundamental = abs(A1 * amplitude + 9 / 4 * A3 * amplitude ** 3)
    product = 3 / 4 * abs(A3) * amplitude ** 3
    tone_in = 10 * math.log10(emf ** 2 / 400 * 1e3)
    return tone_in + 10 * math.log10(fundamental / product), 10 * math.log10(fundamental ** 2 / 100 * 1e3)


def test_iip3_bench_on_a_known_cubic(tmp_path):
    dut = f"RT RFIN 0 50 noisy=0\nBCUBE RFOUT 0 V = {A1} * v(rfin) + {A3} * v(rfin) ^ 3"
    found = bench_run("iip3", tmp_path, dut)
    for level, dbm in (("low", short.TONE_DBM[0]), ("high", short.TONE_DBM[1])):
        iip3, tone_out = cubic_iip3_dbm(short.emf_volts(dbm))
        assert found[f"iip3_{level}_dbm"] == pytest.approx(iip3, abs=0.02)
        assert found[f"tone_out_{level}_dbm"] == pytest.approx(tone_out, abs=0.02)
    # the small-signal intercept, sqrt(4/3 A1/|A3|) at the input, is within the compression of the tones
    small_signal = 10 * math.log10(4 / 3 * A1 / abs(A3) / 100 * 1e3)
    assert found["iip3_dbm"] == pytest.approx(small_signal, abs=0.2)
    assert found["iip3_dbm"] == min(found["iip3_low_dbm"], found["iip3_high_dbm"])


# IIP3 post script on written waves

F1, F2 = 500e6, 510e6
STEP = 20e-12


def write_run(folder, products, emf=(0.01, 0.02), fundamental=0.1, log_extra="", drop=None):
    """A run folder as the bench leaves it, with pure tones and chosen third-order products."""
    folder.mkdir(parents=True, exist_ok=True)
    log = [f"iip3_f1_hz = {F1}", f"iip3_f2_hz = {F2}", f"iip3_step_s = {STEP}",
           f"iip3_emf_low_v = {emf[0]}", f"iip3_emf_high_v = {emf[1]}"]
    log = [line for line in log if drop is None or not line.startswith(drop)]
    (folder / "run.log").write_text("\n".join(log) + "\n" + log_extra)
    times = 20e-9 + STEP * np.arange(5001)
    for name, (low_product, high_product) in zip(("iip3_low.txt", "iip3_high.txt"), products):
        wave = (fundamental * (np.cos(2 * np.pi * F1 * times) + np.cos(2 * np.pi * F2 * times))
                + low_product * np.cos(2 * np.pi * (2 * F1 - F2) * times)
                + high_product * np.cos(2 * np.pi * (2 * F2 - F1) * times))
        rows = "\n".join(f"{time:.12e} {value:.12e}" for time, value in zip(times, wave))
        (folder / name).write_text("time v(rfout)\n" + rows + "\n")
    return folder


def post(folder):
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)


def printed(result):
    return kit.figures(result.stdout, ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"))


def expected_iip3(emf, fundamental, product):
    return 10 * math.log10(emf ** 2 / 400 * 1e3) + 10 * math.log10(fundamental / product)


@pytest.mark.parametrize("products", [((1e-3, 2e-3), (4e-3, 8e-3)), ((2e-3, 1e-3), (8e-3, 4e-3))])
def test_post_takes_the_larger_product_in_either_order(tmp_path, products):
    result = post(write_run(tmp_path, products, emf=(0.01, 0.02)))
    found = printed(result)
    assert found["iip3_low_dbm"] == pytest.approx(expected_iip3(0.01, 0.1, 2e-3), abs=1e-3)
    assert found["iip3_high_dbm"] == pytest.approx(expected_iip3(0.02, 0.1, 8e-3), abs=1e-3)


@pytest.mark.parametrize("order", ["low_worse", "high_worse"])
def test_post_reports_the_lower_of_the_two_powers(tmp_path, order):
    # the two powers 0.5 dB apart, either one lower
    worse, better = 1e-3 * 10 ** (0.5 / 10), 1e-3
    products = ((worse, worse), (better, better)) if order == "low_worse" else ((better, better), (worse, worse))
    found = printed(post(write_run(tmp_path, products, emf=(0.01, 0.01))))
    assert found["iip3_dbm"] == pytest.approx(expected_iip3(0.01, 0.1, worse), abs=1e-3)
    assert abs(found["iip3_low_dbm"] - found["iip3_high_dbm"]) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("apart, status", [(0.99, 0), (1.01, 1)])
def test_post_fails_when_the_two_powers_disagree(tmp_path, apart, status):
    products = ((1e-3, 1e-3), (1e-3 * 10 ** (apart / 10),) * 2)
    result = post(write_run(tmp_path, products, emf=(0.01, 0.01)))
    assert result.returncode == status, result.stderr
    if status:
        assert "apart" in result.stderr


@pytest.mark.parametrize("damage, message", [
    ("missing_wave", "cannot read"),
    ("missing_log", "cannot read"),
    ("log_line", "no iip3_emf_high_v"),
    ("twice", "printed twice"),
    ("header", "header"),
    ("row", "cannot read"),
    ("short", "fewer than one window"),
    ("grid", "uniform grid"),
    ("no_product", "no third-order product"),
])
def test_post_fails_on_missing_or_garbled_input(tmp_path, damage, message):
    products = ((0.0, 0.0),) * 2 if damage == "no_product" else ((1e-3, 1e-3),) * 2
    folder = write_run(tmp_path, products, drop="iip3_emf_high_v" if damage == "log_line" else None,
                       log_extra="iip3_f1_hz = 5e8\n" if damage == "twice" else "")
    wave = folder / "iip3_high.txt"
    lines = wave.read_text().splitlines()
    if damage == "missing_wave":
        wave.unlink()
    elif damage == "missing_log":
        (folder / "run.log").unlink()
    elif damage == "header":
        wave.write_text("\n".join(["time v(out)"] + lines[1:]) + "\n")
    elif damage == "row":
        lines[100] = "2.0e-08 nan?"
        wave.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        wave.write_text("\n".join(lines[:4000]) + "\n")
    elif damage == "grid":
        time, value = lines[2000].split()
        lines[2000] = f"{float(time) + STEP / 2:.12e} {value}"
        wave.write_text("\n".join(lines) + "\n")
    result = post(folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_post_without_a_folder_fails():
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# NF on a matched attenuator

def tee_pad(loss_db):
    ratio = 10 ** (loss_db / 20)
    series = 50 * (ratio - 1) / (ratio + 1)
    shunt = 2 * 50 * ratio / (ratio ** 2 - 1)
    return f"RA RFIN MID {series:.9g}\nRB MID RFOUT {series:.9g}\nRC MID 0 {shunt:.9g}"


@pytest.mark.parametrize("loss_db, temp", [(6.0, 27), (10.0, 125)])
def test_noise_bench_on_a_matched_attenuator(tmp_path, loss_db, temp):
    found = bench_run("noise", tmp_path, tee_pad(loss_db), head=f".temp {temp}\n.param vdd = 1.2")
    # an attenuator at T gives F = 1 + (L - 1) T / 290, which is its loss at 290 K
    kelvin = temp + 273.15
    factor = 1 + (10 ** (loss_db / 10) - 1) * kelvin / 290
    assert found["nf_db"] == pytest.approx(10 * math.log10(factor), abs=0.01)
    assert found["gain_emf_db"] == pytest.approx(-loss_db - 20 * math.log10(2), abs=0.01)


def test_noise_bench_fails_without_a_path_to_rfout(tmp_path):
    with pytest.raises(kit.KitError):
        bench_run("noise", tmp_path, "RT RFIN 0 50")


# S-parameters against hand values

R_IN, L_IN, C_FIXED, C_STEPS = 60.0, 10e-9, 4e-12, (3e-12, 2e-12)
GAIN, R_OUT = 3.0, 75.0


def tuned_dut():
    return "\n".join([
        "VSW1 SW1 0 {vdd}",
        "VSW2 SW2 0 {vdd}",
        f"RIN RFIN 0 {R_IN}",
        f"LIN RFIN 0 {L_IN}",
        f"CIN0 RFIN 0 {C_FIXED}",
        f"CIN1 RFIN X1 {C_STEPS[0]}",
        f"CIN2 RFIN X2 {C_STEPS[1]}",
        # ngspice's sw element stays open in AC whatever its control, so each switch is a conductance
        "BS1 X1 0 I = v(x1) * (v(sw1) > 0.6 ? 1e3 : 1e-12)",
        "BS2 X2 0 I = v(x2) * (v(sw2) > 0.6 ? 1e3 : 1e-12)",
        f"EOUT DRIVE 0 RFIN 0 {GAIN}",
        f"ROUT DRIVE RFOUT {R_OUT}",
    ])


def input_impedance(freq, on):
    omega = 2 * math.pi * freq
    capacitance = C_FIXED + sum(step for step, closed in zip(C_STEPS, on) if closed)
    return 1 / (1 / R_IN + 1 / (1j * omega * L_IN) + 1j * omega * capacitance)


def test_sparam_bench_against_hand_values(tmp_path):
    found = bench_run("sparam", tmp_path, tuned_dut())

    # best of the three settings at each frequency, worst over 470 to 880 MHz
    settings = ((True, True), (True, False), (False, False))
    worst = None
    for freq in np.arange(470e6, 881e6, 10e6):
        best = min(20 * math.log10(abs((input_impedance(freq, on) - 50) / (input_impedance(freq, on) + 50)))
                   for on in settings)
        if worst is None or best > worst[0]:
            worst = (best, freq / 1e6)
    assert found["s11_db"] == pytest.approx(worst[0], abs=0.01)
    assert found["s11_mhz"] == pytest.approx(worst[1])

    impedance = input_impedance(500e6, (True, True))
    s21 = 2 * impedance / (impedance + 50) * GAIN * 50 / (50 + R_OUT)
    assert found["s21_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=0.01)
    assert found["s22_db"] == pytest.approx(20 * math.log10((R_OUT - 50) / (R_OUT + 50)), abs=0.01)


def test_sparam_hand_case_has_a_different_best_setting_at_each_end():
    low = [abs(cmath.phase(input_impedance(470e6, on))) for on in ((True, True), (False, False))]
    high = [abs(cmath.phase(input_impedance(880e6, on))) for on in ((True, True), (False, False))]
    assert low[0] < low[1] and high[1] < high[0]


# Runner

def test_render_refuses_an_unknown_bench():
    with pytest.raises(short.BenchError, match="no bench nobench"):
        short.render("nobench", "t", "", "", "")


def test_header_refuses_a_missing_netlist_and_an_unknown_corner(tmp_path):
    with pytest.raises(short.BenchError, match="no netlist"):
        short.header("tt_27", [tmp_path / "missing.spice"])
    with pytest.raises(short.BenchError, match="no corner"):
        short.header("nokit", [])


def test_kit_runs_ngspice_on_one_thread(tmp_path):
    deck = tmp_path / "threads.sp"
    deck.write_text("* threads\nR1 A 0 1\nV1 A 0 1\n.control\nop\necho \"threads = $num_threads\"\n.endc\n.end\n")
    assert kit.figures(kit.run(deck), ("threads",)) == {"threads": 1.0}


def test_emf_of_a_tone():
    # -10 dBm available from 50 ohm is 0.1 mW, so the EMF is sqrt(8 * 50 * 1e-4) = 0.2 V
    assert short.emf_volts(-10.0) == pytest.approx(0.2, rel=1e-9)


def test_level_and_ladder_resistors_by_hand():
    assert design.high_po_ohms(5.73, design.high_po_length(5.73, 300.0)) == pytest.approx(300.0)
    assert design.high_po_ohms(5.73, 4.11, 125.0) > design.high_po_ohms(5.73, 4.11, 27.0)


def test_post_script_runs_on_plain_python():
    # signoff runs the post script with the machine's python3, which need not have numpy
    assert "numpy" not in Path(POST).read_text()


# Supply current and headroom of the design against hand values

def test_dc_bench_on_the_design_against_hand_values(tmp_path):
    from baflin import gmid
    from baflin.netlist import spice

    cells, sizing = design.load()
    paths = [spice.write(cell, tmp_path / "netlist") for cell in ("lna_core", "buffers", "attenuator")]
    head = short.header("tt_27", paths)
    text = short.render("dc", "dc bench on the schematic design", head, short.design_source(sizing),
                        short.design_dut(sizing), probes=short.design_probes())
    found = short.run("dc", tmp_path / "dc", text)
    bench, buffers, core = sizing["bench"], cells["buffers"]["devices"], cells["lna_core"]["devices"]

    def width(device):
        return device["w"] * device["nf"] * device.get("count", 1)

    # the level is MV's VSG at the IBIAS reference, and MS1 copies its reference by the width ratio
    diode = gmid.table_of("pfet_01v8_lvt", buffers["MV"]["l"], "tt_27")
    diode_density = bench["level_ua"] * 1e-6 / width(buffers["MV"])
    diode_ic = np.interp(np.log(diode_density), np.log(diode["id_w"]), np.log(diode["ic"]))
    level = float(np.interp(diode_ic, np.log(diode["ic"]), diode["vgs"]))
    sink = bench["sink_reference_ua"] * 1e-6 * width(buffers["MS1"]) / width(buffers["MR1"])
    assert found["level_v"] == pytest.approx(level, rel=0.02)
    assert found["sink1_ma"] == pytest.approx(sink * 1e3, rel=0.05)

    # MB1's source sits one VGS below the level, at its share of the sink and about 0.7 V above the bulk
    table = gmid.table_of("nfet_03v3_nvt", 0.5, "tt_27", vsb=0.7)
    density = sink / width(buffers["MB1"])
    level_ic = np.interp(np.log(density), np.log(table["id_w"]), np.log(table["ic"]))
    vgs = float(np.interp(level_ic, np.log(table["ic"]), table["vgs"]))
    assert found["sink1_v"] == pytest.approx(level - vgs, abs=0.04)

    # The pair is the bias's reference times the replica's ratios, and the bias draws its core, MO, the
    # replica and the amplifier besides IREF. Every reference is drawn from VDD.
    from baflin import bias
    pair = bias.pair_current(core, bench["iref_ua"] * 1e-6, "tt_27")
    own = bias.own_current(core, bench["iref_ua"] * 1e-6, "tt_27")
    references = (bench["iref_ua"] + bench["level_ua"] + bench["sink_reference_ua"]) * 1e-6
    assert found["idd_ma"] == pytest.approx((pair + own + sink + references) * 1e3, rel=0.05)


def test_bias_bench_reads_every_bias_transistor(tmp_path):
    from baflin.netlist import spice

    cells, sizing = design.load()
    paths = [spice.write(cell, tmp_path / "netlist") for cell in ("lna_core", "buffers", "attenuator")]
    found = short.design_figures("tt_27", ["bias"], paths, sizing, tmp_path, "bias bench")
    devices = cells["lna_core"]["devices"]
    transistors = [name for name, device in devices.items() if device["kind"] in design.MOS_KINDS
                   and name not in short.BIAS_LEFT_OUT]
    assert {f"{name.lower()}_ua" for name in transistors} <= set(found)
    assert {f"{name.lower()}_margin_v" for name in transistors if name not in short.BIAS_SWITCHES} <= set(found)
    assert "mu3_margin_v" not in found and "mcb_ua" not in found

    # the amplifier holds the replica on its target, so MR carries MRQ's current times MRP over MRQ
    assert found["replica_v"] == pytest.approx(found["target_v"], abs=0.01)
    scale = devices["MRP"]["w"] * devices["MRP"]["nf"] / (devices["MRQ"]["w"] * devices["MRQ"]["nf"])
    assert found["mr_ua"] == pytest.approx(found["mrq_ua"] * scale, rel=0.03)
    # and ML1 carries MR's current times ML1 over MR, at MR's own gate and drain voltage
    ratio = devices["ML1"]["nf"] / devices["MR"]["nf"]
    assert found["pair_ma"] * 1000 == pytest.approx(found["mr_ua"] * ratio, rel=0.03)
    # the core's two branches carry the same current
    assert found["mc1_ua"] == pytest.approx(found["mc3_ua"], rel=0.02)


def test_bias_bench_refuses_the_extraction(tmp_path):
    with pytest.raises(short.BenchError, match="schematic"):
        short.design_run("tt_27", "bias", schematic=False, build=tmp_path)


def test_bias_probes_leave_out_the_pair_and_refuse_a_bench_of_no_name():
    cells, _ = design.load()
    lines, names = short.bias_probes(cells["lna_core"])
    assert not any(name.startswith(("ml1_", "ml2_", "ms1_", "ms2_")) for name in names)
    assert len(names) == len(set(names))
    with pytest.raises(short.BenchError):
        short.render("nobench", "t", "", "", "")


# Crossings of resistors and capacitors

def test_specification_corner_loads_the_plain_section():
    assert kit.model_lines({"process": "ss", "vdd": 1.2, "temp": -40}) == [f".lib {kit.models()} ss"]


def test_crossing_swaps_the_resistor_and_capacitor_files():
    lines = kit.model_lines({"process": "ff", "vdd": 1.2, "temp": 125, "res": "high", "cap": "low"})
    text = "\n".join(lines)
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_low.spice" in text
    assert "res_high__cap_low.spice" in text and "nom" not in text and "typical" not in text
    assert all(Path(line.split()[1]).is_absolute() for line in lines if line.startswith(".include"))


@pytest.mark.parametrize("corner", [{"process": "tt", "res": "mid", "cap": "low"},
                                    {"process": "tt", "res": "low"},
                                    {"process": "nokit", "res": "low", "cap": "low"}])
def test_garbled_crossing_fails(corner):
    with pytest.raises(kit.KitError):
        kit.model_lines(dict(corner, vdd=1.2, temp=27))


def test_crossing_refuses_a_library_it_cannot_read(tmp_path, monkeypatch):
    library = tmp_path / "sky130.lib.spice"
    text = kit.models().read_text()
    library.write_text(text.replace(".include continuous/parameters_res_nom.spice", ".include continuous/parameters_res_x.spice", 1))
    monkeypatch.setattr(kit, "models", lambda: library)
    with pytest.raises(kit.KitError):
        kit.model_lines({"process": "tt", "vdd": 1.2, "temp": 27, "res": "low", "cap": "low"})
    library.write_text(text.replace(".lib tt\n", ".lib tt\n.option scale=1\n", 1))
    with pytest.raises(kit.KitError, match="cannot read the line"):
        kit.model_lines({"process": "tt", "vdd": 1.2, "temp": 27, "res": "low", "cap": "low"})


def test_crossing_moves_a_resistor_and_a_capacitor_the_named_way(tmp_path):
    found = {}
    for name, corner in (("typical", {"process": "tt"}), ("high", {"process": "tt", "res": "high", "cap": "high"}),
                         ("low", {"process": "tt", "res": "low", "cap": "low"})):
        deck = tmp_path / name / "run.sp"
        deck.parent.mkdir()
        deck.write_text("\n".join([f"* resistor and MIM at {name}", *kit.model_lines(dict(corner, vdd=1.2, temp=27)),
                                   "V1 A 0 0.01 ac 1", "XR A 0 0 sky130_fd_pr__res_high_po_5p73 L=4.11",
                                   "V2 B 0 0 ac 1", "XC B 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20",
                                   ".control", "op", "let ohms = 0.01 / -i(v1)", "echo \"ohms = $&ohms\"",
                                   "ac lin 1 1meg 1meg", "let farads = mag(i(v2)) / (2 * pi * 1e6)",
                                   "echo \"farads = $&farads\"", ".endc", ".end", ""]))
        found[name] = kit.figures(kit.run(deck), ("ohms", "farads"))
    assert found["low"]["ohms"] < found["typical"]["ohms"] < found["high"]["ohms"]
    assert found["low"]["farads"] < found["typical"]["farads"] < found["high"]["farads"]


# The bias bench's table

def bias_figures(pair, margin_mr, margin_ma1):
    return {"bias": {"pair_ma": pair, "lnaout_v": 0.48, "replica_v": 0.47, "sink1_margin_v": 0.5,
                     "mr_ua": 60.0, "mr_margin_v": margin_mr, "ma1_margin_v": margin_ma1}}


def test_bias_table_puts_each_corner_in_its_column_and_each_device_in_its_row():
    results = {"tt_27": bias_figures(1.255, 0.386, 0.309), "ss_m40": bias_figures(0.842, 0.331, 0.079)}
    lines = short.bias_table(results, ["tt_27", "ss_m40"]).splitlines()
    assert lines[0] == "| Figure | tt_27 | ss_m40 |"
    assert lines[2] == "| Pair current (mA) | 1.255 | 0.842 |"
    assert lines[5:] == ["| MR | 0.386 | 0.331 |", "| MA1 | 0.309 | 0.079 |"]


def test_bias_table_fails_on_a_missing_figure():
    results = {"tt_27": bias_figures(1.255, 0.386, 0.309), "ss_m40": bias_figures(0.842, 0.331, 0.079)}
    del results["ss_m40"]["bias"]["ma1_margin_v"]
    with pytest.raises(KeyError):
        short.bias_table(results, ["tt_27", "ss_m40"])
