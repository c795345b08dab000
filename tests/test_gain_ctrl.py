import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baflin import design, gain_ctrl, kit, plateaus, short  # noqa: E402
from baflin.netlist import spice  # noqa: E402

LIMIT_DB = 0.01


# The worst fall

def rising(count=20):
    return [0.5 * index for index in range(count)]


def test_a_rising_curve_never_falls():
    assert gain_ctrl.worst_drop(rising()) == (0.0, (0, 0))


@pytest.mark.parametrize("fall", [0.02, 0.005])
def test_a_planted_fall_is_found_to_its_size(fall):
    curve = rising()
    curve[10] = curve[9] - fall
    found, where = gain_ctrl.worst_drop(curve)
    assert found == pytest.approx(fall, abs=1e-12)
    assert where == (9, 10)
    assert (found > LIMIT_DB) == (fall > LIMIT_DB)


@pytest.mark.parametrize("falls", [(0.02, 0.005), (0.005, 0.02)])
def test_the_larger_of_two_falls_wins_in_either_order(falls):
    curve = [1.0, 1.0 - falls[0], 2.0, 2.0 - falls[1], 3.0]
    found, where = gain_ctrl.worst_drop(curve)
    assert found == pytest.approx(max(falls), abs=1e-12)
    assert where == ((0, 1) if falls[0] > falls[1] else (2, 3))


def test_a_fall_is_measured_from_the_highest_earlier_point():
    # the curve falls 0.004 dB twice in a row, so 0.008 dB below its peak
    found, where = gain_ctrl.worst_drop([0.0, 1.0, 0.996, 0.992, 2.0])
    assert found == pytest.approx(0.008)
    assert where == (1, 3)


@pytest.mark.parametrize("curve", [[], [0.0, math.nan, 1.0], [0.0, math.inf]])
def test_an_empty_or_broken_curve_fails(curve):
    with pytest.raises(gain_ctrl.BenchError):
        gain_ctrl.worst_drop(curve)


# Reading a run

def printed(count=3, margins=("ma1", "ma1_ua"), s21=None, s22=None, idd=None, margin=None, floor=-40.0, iso=None,
            isob=None):
    s21 = s21 or [float(index) for index in range(count)]
    s22 = s22 or [-10.0] * count
    idd = idd or [4.0] * count
    margin = margin or [0.2] * count
    # MY1 lets go at the second point and MX1 closes at the last
    iso = iso or [0.0] * (count - 1) + [1.2]
    isob = isob or [1.2] + [0.0] * (count - 1)
    lines = ["some ngspice chatter"]
    for index in range(count):
        lines.append(f"margins {index} {margin[index]} 1.0")
        lines.append(f"step {index} {0.01 * index:.2f} {s21[index]} {s22[index]} {idd[index]} "
                     f"{10.0 * index} 2 3 {40 - index} {iso[index]} {isob[index]}")
    lines.append(f"floor {floor}")
    return "\n".join(lines), list(margins)


def test_a_run_is_read_into_figures():
    text, names = printed(s21=[-20.0, 0.0, 15.0], s22=[-3.0, -9.0, -12.0], idd=[4.1, 4.7, 5.2],
                          margin=[0.3, 0.1, 0.2])
    found = gain_ctrl.figures(gain_ctrl.parse(text, 3, names))
    assert found["range_db"] == pytest.approx(35.0)
    assert found["s21_min_db"] == -20.0 and found["s21_max_db"] == 15.0
    assert found["floor_below_max_db"] == pytest.approx(55.0)
    assert found["least_margin_v"] == {"ma1": 0.1}
    assert found["least_margin_at_v"] == {"ma1": 0.01}


@pytest.mark.parametrize("values", [(4.1, 5.2, 4.7), (5.2, 4.1, 4.7)])
def test_supply_and_s22_take_the_greatest_in_either_order(values):
    text, names = printed(s22=[-value for value in values], idd=list(values))
    found = gain_ctrl.figures(gain_ctrl.parse(text, 3, names))
    assert found["idd_ma"] == 5.2
    assert found["s22_worst_db"] == -4.1


@pytest.mark.parametrize("values", [(0.3, 0.05, 0.2), (0.05, 0.3, 0.2)])
def test_the_margin_takes_the_least_in_either_order(values):
    text, names = printed(margin=list(values))
    assert gain_ctrl.figures(gain_ctrl.parse(text, 3, names))["least_margin_v"]["ma1"] == 0.05


def test_an_off_device_has_no_margin_to_lose():
    text, names = printed(margin=[-0.3, 0.2, 0.25])
    text = text.replace("margins 0 -0.3 1.0", "margins 0 -0.3 0.001")
    assert gain_ctrl.figures(gain_ctrl.parse(text, 3, names))["least_margin_v"]["ma1"] == 0.2


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("step 1 ", "stop 1 "), "step lines missing"),
    (lambda text: text.replace("margins 2 ", "margin 2 "), "margins lines missing"),
    (lambda text: text + "\nstep 1 0.01 1 2 3 4 5 6 7 0 0", "printed twice"),
    (lambda text: text.replace("floor -40.0", "floor nan"), "ngspice gave"),
    (lambda text: text.replace("floor -40.0", ""), "floor was printed 0 times"),
    (lambda text: text.replace("step 2 0.02 2.0", "step 2 0.02 two"), "cannot parse"),
    (lambda text: text.replace("margins 0 0.2 1.0", "margins 0 0.2"), "cannot parse"),
])
def test_a_garbled_run_fails(damage, message):
    text, names = printed()
    with pytest.raises(gain_ctrl.BenchError, match=message):
        gain_ctrl.parse(damage(text), 3, names)


# MB1's switches

def test_the_switch_edges_and_the_step_at_mx1_are_read():
    text, names = printed(count=4, s21=[-20.0, -19.0, -12.0, 15.0], iso=[0.0, 0.0, 1.2, 1.2],
                          isob=[1.2, 0.0, 0.0, 0.0])
    found = gain_ctrl.figures(gain_ctrl.parse(text, 4, names))
    assert (found["isob_off_v"], found["iso_on_v"]) == (0.01, 0.02)
    assert found["iso_step_db"] == pytest.approx(7.0)


def test_a_fall_where_mx1_closes_is_a_negative_step():
    text, names = printed(count=4, s21=[-20.0, -19.0, -19.5, 15.0], iso=[0.0, 0.0, 1.2, 1.2],
                          isob=[1.2, 0.0, 0.0, 0.0])
    assert gain_ctrl.figures(gain_ctrl.parse(text, 4, names))["iso_step_db"] == pytest.approx(-0.5)


@pytest.mark.parametrize("iso, isob, message", [
    ([0.0, 0.0, 0.0], [1.2, 0.0, 0.0], "never switches"),
    ([0.0, 1.2, 0.0], [1.2, 0.0, 0.0], "crosses mid-rail 2 times"),
    ([1.2, 1.2, 0.0], [1.2, 0.0, 0.0], "the wrong way"),
    ([0.0, 1.2, 1.2], [1.2, 1.2, 0.0], "not before MX1 closes"),
    ([0.0, 1.2, 1.2], [1.2, 0.0, 0.0], "not before MX1 closes"),
])
def test_a_switch_drive_out_of_order_fails(iso, isob, message):
    text, names = printed(iso=iso, isob=isob)
    with pytest.raises(gain_ctrl.BenchError, match=message):
        gain_ctrl.figures(gain_ctrl.parse(text, 3, names))


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(gain_ctrl.BenchError, match="no run log"):
        gain_ctrl.read_folder(tmp_path / "absent")


def test_a_run_folder_without_its_margin_names_fails(tmp_path):
    text, _ = printed()
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(gain_ctrl.BenchError, match="no margin_names.json"):
        gain_ctrl.read_folder(tmp_path, 3)


def test_a_run_folder_is_read(tmp_path):
    text, names = printed()
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "margin_names.json").write_text(json.dumps(names))
    assert gain_ctrl.read_folder(tmp_path, 3)["range_db"] == pytest.approx(2.0)


def test_a_mismatch_seed_reads_the_mismatch_section():
    head = gain_ctrl.header("tt_27", [], seed=7)
    assert f"{kit.models()} tt_mm" in head and ".option seed=7" in head
    with pytest.raises(gain_ctrl.BenchError, match="seed"):
        gain_ctrl.header("tt_27", [], seed=0)
    with pytest.raises(gain_ctrl.BenchError, match="no corner"):
        gain_ctrl.header("nokit_27", [], seed=1)


def test_every_acc_transistor_but_the_switches_has_a_margin_probe():
    acc = design.load()[0]["acc"]
    probed = {name for name, _ in gain_ctrl.margin_probes(acc) if not name.endswith("_ua")}
    transistors = {name.lower() for name, device in acc["devices"].items() if device["kind"] in design.MOS_KINDS}
    assert probed == transistors - {name.lower() for name in gain_ctrl.ACC_SWITCHES}

    # and every one of them but the diodes is judged
    diodes = {name.lower() for name, device in acc["devices"].items() if device.get("d") == device.get("g")}
    assert set(gain_ctrl.judged(acc)) == probed - diodes
    assert "mz1" in diodes and "mo1" in gain_ctrl.judged(acc)


def test_a_margin_outside_the_judged_names_is_left_out():
    text, names = printed(margin=[-0.3, 0.2, 0.25])
    parsed = gain_ctrl.parse(text, 3, names)
    assert gain_ctrl.figures(parsed, judged_names=[])["least_margin_v"] == {}
    assert gain_ctrl.figures(parsed, judged_names=["ma1"])["least_margin_v"] == {"ma1": -0.3}


# The bench on the schematic lna_core, and on copies with swapped ACC outputs

CELLS = ("lna_core", "buffers", "attenuator", "acc")
CURVE_CORNERS = ("tt_27", "ss_125", "ff_m40")
SWAPS = {"1_2": "swapped_acc_outputs_1_2.patch", "2_3": "swapped_acc_outputs.patch",
         "3_4": "swapped_acc_outputs_3_4.patch"}
# the copy's own description, written by the copy's own writer, through the bench on its full grid
SWAP_SCRIPT = (
    "import json, sys\n"
    "from baflin import gain_ctrl\n"
    "found = gain_ctrl.run(sys.argv[1], 'build/gain_ctrl/' + sys.argv[1], schematic=True)\n"
    "print(json.dumps({'drop': found['worst_drop_db']}))\n")
NETLIST_SCRIPT = (
    "from baflin.netlist import spice\n"
    f"for cell in {CELLS!r}:\n"
    "    spice.write(cell, 'build/netlist')\n")


def in_copy(copy, arguments):
    result = subprocess.run([sys.executable, *arguments], cwd=copy, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(copy)})
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


def patched_copy(folder, patch):
    copy = folder / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".venv-hdl21", ".git"))
    path = ROOT / "tests" / "faults" / patch
    assert "Deliberate test bug" in path.read_text().split("\n")[0]
    result = subprocess.run(["patch", "-p1", "-i", str(path)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    in_copy(copy, ["-c", NETLIST_SCRIPT])
    return copy


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    """The design's curve at three corners and each swap's fall there, twelve runs sharing two workers."""
    folder = tmp_path_factory.mktemp("gain_ctrl")
    paths = [spice.write(cell, folder / "netlist") for cell in CELLS]
    _, sizing = design.load()
    names = [name for name, _ in gain_ctrl.margin_probes(design.merged(sizing)["acc"])]
    copies = {swap: patched_copy(tmp_path_factory.mktemp(f"swap{swap}"), patch) for swap, patch in SWAPS.items()}

    def design_curve(corner):
        run = folder / corner
        run.mkdir()
        (run / "run.sp").write_text(gain_ctrl.render(corner, sizing, paths))
        (run / "margin_names.json").write_text(json.dumps(names))
        kit.run(run / "run.sp")
        return gain_ctrl.parse((run / "run.log").read_text(), len(gain_ctrl.GRID), names)

    def swapped_fall(swap, corner):
        printed = in_copy(copies[swap], ["-c", SWAP_SCRIPT, corner])
        return json.loads(printed.strip().splitlines()[-1])["drop"]

    jobs = [(None, corner) for corner in CURVE_CORNERS] + [(swap, corner) for swap in SWAPS for corner in CURVE_CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda job: design_curve(job[1]) if job[0] is None else swapped_fall(*job), jobs))
    found = dict(zip(jobs, done))
    return {"folder": folder, "paths": paths, "sizing": sizing,
            "parsed": {corner: found[(None, corner)] for corner in CURVE_CORNERS},
            "falls": {job: value for job, value in found.items() if job[0] is not None}}


@pytest.fixture(scope="module")
def schematic_run(curves):
    parsed = curves["parsed"]["tt_27"]
    return curves["folder"], curves["paths"], curves["sizing"], parsed, gain_ctrl.figures(parsed)


def fixed_sinks_dut(sizing, sinks_ua, switched_in):
    """The short benches' DUT with ideal sink references and the isolation held, as a second simulation."""
    text = short.design_dut(sizing)
    for number, current in enumerate(sinks_ua, start=1):
        old = next(line for line in text.splitlines() if line.startswith(f"IB{number} VDD IB{number} "))
        text = text.replace(old, f"IB{number} VDD IB{number} {current:.6g}u")
    if not switched_in:
        text = text.replace("RFOUT OUT2 OUT3 OUT4 VDD 0 buffers", "RFOUT OUT2 OUT3 OUT4 0 VDD buffers")
    return text


def second_sparam(folder, paths, sizing, sinks_ua, switched_in, name):
    head = short.header("tt_27", paths[:3])
    text = short.render("sparam", f"second simulation, {name}", head, short.design_source(sizing),
                        fixed_sinks_dut(sizing, sinks_ua, switched_in))
    # the gain_ctrl deck's microvolt on the load port, which fixes MX1's drain and source
    assert "VOUTP OUTEMF 0 dc 0 ac 0" in text
    return short.run("sparam", folder / name, text.replace("VOUTP OUTEMF 0 dc 0 ac 0", "VOUTP OUTEMF 0 dc 1u ac 0"))


# The bench drives MB1's switches from the ACC's inverters and the second simulation from ideal sources. Their
# gates then differ at 500 MHz, which moves either end by up to about 0.1 dB, far below a factor of 2.
SWITCHED_OUT_DB = 0.2


def test_the_ends_of_the_curve_match_the_short_bench_with_the_same_sinks(schematic_run):
    folder, paths, sizing, parsed, found = schematic_run
    ends = [(parsed["steps"][0], False, "lowest"), (parsed["steps"][-1], True, "highest")]
    s21 = {}
    for step, switched_in, name in ends:
        sinks = [step[f"ib{number}_ua"] for number in range(1, 5)]
        other = second_sparam(folder, paths, sizing, sinks, switched_in, name)
        tolerance = SWITCHED_OUT_DB
        assert step["s21_db"] == pytest.approx(other["s21_db"], abs=tolerance)
        s21[name] = other["s21_db"]
    assert found["range_db"] == pytest.approx(s21["highest"] - s21["lowest"], abs=2 * SWITCHED_OUT_DB)
    assert found["range_db"] > 24.0


@pytest.mark.xfail(strict=True, reason="listed miss: at VCTRL = 1.2 V S22 reads -7.57 dB with MX1's gate driven by the "
                   "ACC's inverter against -7.13 dB with the gate at an ideal VDD (tt_27, schematic lna_core)")
def test_s22_at_the_top_matches_the_short_bench(schematic_run):
    folder, paths, sizing, parsed, _ = schematic_run
    top = parsed["steps"][-1]
    other = second_sparam(folder, paths, sizing, [top[f"ib{number}_ua"] for number in range(1, 5)], True, "s22")
    assert top["s22_db"] == pytest.approx(other["s22_db"], abs=SWITCHED_OUT_DB)


def test_s22_at_the_bottom_matches_the_short_bench(schematic_run):
    folder, paths, sizing, parsed, _ = schematic_run
    bottom = parsed["steps"][0]
    other = second_sparam(folder, paths, sizing, [bottom[f"ib{number}_ua"] for number in range(1, 5)], False,
                          "s22_low")
    assert bottom["s22_db"] == pytest.approx(other["s22_db"], abs=SWITCHED_OUT_DB)


def test_the_floor_matches_the_short_bench_with_no_sink(schematic_run):
    folder, paths, sizing, _, found = schematic_run
    other = second_sparam(folder, paths, sizing, [0.0, 0.0, 0.0, 0.0], False, "floor")
    assert found["floor_db"] == pytest.approx(other["s21_db"], abs=SWITCHED_OUT_DB)


def test_the_supply_is_the_short_bench_and_the_acc_own_current(schematic_run):
    folder, paths, sizing, parsed, found = schematic_run
    top = parsed["steps"][-1]
    sinks = [top[f"ib{number}_ua"] for number in range(1, 5)]
    head = short.header("tt_27", paths[:3])
    text = short.render("dc", "second simulation, supply", head, short.design_source(sizing),
                        fixed_sinks_dut(sizing, sinks, True), probes=short.design_probes())
    rest = short.run("dc", folder / "supply", text)["idd_ma"]

    # the ACC alone, its outputs into diodes, with its own reference
    acc = short.header("tt_27", [paths[3]]) + "\n" + "\n".join([
        "VVDD VDD 0 1.2", "VVCTRL VCTRL 0 1.2", f"IACC VDD IACC {sizing['bench']['acc_reference_ua']:g}u",
        "X4 VDD 0 VCTRL IACC IB1 IB2 IB3 IB4 ISO ISOB acc",
        *[f"XD{number} IB{number} IB{number} 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1" for number in range(1, 5)],
        ".control", "op", "let own_ma = -1000 * i(vvdd)", "echo \"own_ma = $&own_ma\"", ".endc", ".end"])
    (folder / "acc").mkdir(exist_ok=True)
    (folder / "acc" / "run.sp").write_text("* the ACC alone\n" + acc)
    own = kit.figures(kit.run(folder / "acc" / "run.sp"), ["own_ma"])["own_ma"]

    # the short bench already draws the four sink references from VDD
    assert top["idd_ma"] == pytest.approx(rest + own - sum(sinks) * 1e-3, rel=0.01)
    assert found["idd_ma"] >= top["idd_ma"]


def test_the_curve_rises_at_tt_27(schematic_run):
    found = schematic_run[4]
    assert found["worst_drop_db"] <= LIMIT_DB
    assert found["s21_max_db"] > found["s21_min_db"]


# Swapped ACC outputs

def swap_case(swap, corner):
    if swap == "3_4":
        return pytest.param(swap, corner, marks=pytest.mark.xfail(strict=True, reason=(
            "listed miss: with MB3's and MB4's outputs exchanged the curve does not fall (0.0 dB at tt_27, ss_125 "
            "and ff_m40), because MB2's rising tail, 9 dB above MB3's whole path at 5 % of its branch, covers "
            "the exchanged handover")))
    return (swap, corner)


@pytest.mark.parametrize("swap, corner", [swap_case(swap, corner) for swap in SWAPS for corner in CURVE_CORNERS])
def test_swapped_acc_outputs_make_the_gain_fall(curves, swap, corner):
    assert curves["falls"][(swap, corner)] > LIMIT_DB


# MB1's switches and the plateaus against the hand back end

@pytest.mark.parametrize("corner", CURVE_CORNERS)
def test_the_curve_never_falls_and_mx1_raises_it(curves, corner):
    found = gain_ctrl.figures(curves["parsed"][corner])
    assert found["worst_drop_db"] <= LIMIT_DB
    assert found["iso_step_db"] > 0
    assert found["isob_off_v"] < found["iso_on_v"] < found["gain_steps"][1]["vctrl"]


@pytest.fixture(scope="module")
def hand():
    return plateaus.hand_case()


def test_the_gain_where_mx1_closes_is_the_hand_phasor_sum(curves, hand):
    found = gain_ctrl.figures(curves["parsed"]["tt_27"])
    edge = plateaus.iso_edge(found, hand, "tt_27")
    for measured, by_hand in zip(edge["measured_db"], edge["hand_db"]):
        assert measured == pytest.approx(by_hand, abs=plateaus.ISO_TOLERANCE_DB)
    assert edge["hand_db"][1] > edge["hand_db"][0]


def every_path_case(branch, corner):
    if (branch, corner) == (4, "ss_125"):
        return pytest.param(branch, corner, marks=pytest.mark.xfail(strict=True, reason=(
            "listed miss: at VCTRL = 0 V MB4's path stands only 2 dB over the idle followers' feedthrough, so S21 "
            "is a sum of near-equal phasors, and the hand back end puts it 2.5 dB high at ss_125 (1.3 and 0.9 dB "
            "at tt_27 and ff_m40)")))
    return (branch, corner)


@pytest.mark.parametrize("branch, corner", [every_path_case(branch, corner) for branch in (1, 2, 3, 4)
                                            for corner in CURVE_CORNERS])
def test_every_plateau_is_every_path_by_hand(curves, hand, branch, corner):
    row = plateaus.plateau_rows(gain_ctrl.figures(curves["parsed"][corner]), hand, corner)[branch - 1]
    assert row["measured_db"] == pytest.approx(row["every_path_db"], abs=plateaus.PLATEAU_TOLERANCE_DB)


def test_s22_on_mb3_plateau_is_the_hand_value(curves, hand):
    rows = plateaus.plateau_rows(gain_ctrl.figures(curves["parsed"]["tt_27"]), hand, "tt_27")
    assert rows[2]["s22_db"] == pytest.approx(rows[2]["s22_hand_db"], abs=1.0)


PLATEAU_MISSES = {
    2: "listed miss: MB2's peak sits 12 to 17 dB above its own path by hand, because MB1's rising tail "
       "(2.2 to 2.5 units from its centre, where 7 to 10.5 are needed) outweighs MB2's path, 22 dB below maximum",
    3: "listed miss: MB3's peak sits about 10 dB above its own path by hand, because MB2's rising tail "
       "(3.4 to 3.8 units from its centre, where 7.5 to 9.3 are needed) outweighs MB3's path, 37 dB below maximum",
}


MB4_MISS = ("listed miss: MB4's peak is VCTRL = 0 V, the sweep's end, where MB3's branch already carries 0.1 to "
            "0.2 uA; MB3's path is 7 dB over MB4's and MB4's own path only 2 dB over the idle floor, so that tail "
            "puts the peak 2.02 dB over its own path at tt_27 and 2.96 dB at ff_m40 (0.14 dB under at ss_125)")


def plateau_case(branch, corner):
    if branch in PLATEAU_MISSES:
        return pytest.param(branch, corner, marks=pytest.mark.xfail(strict=True, reason=PLATEAU_MISSES[branch]))
    if branch == 4 and corner != "ss_125":
        return pytest.param(branch, corner, marks=pytest.mark.xfail(strict=True, reason=MB4_MISS))
    return (branch, corner)


@pytest.mark.parametrize("branch, corner", [plateau_case(branch, corner) for branch in (1, 2, 3, 4)
                                            for corner in CURVE_CORNERS])
def test_each_plateau_stands_on_its_own_path(curves, hand, branch, corner):
    row = plateaus.plateau_rows(gain_ctrl.figures(curves["parsed"][corner]), hand, corner)[branch - 1]
    assert row["within"]
