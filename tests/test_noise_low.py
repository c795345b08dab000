import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baflin import design, gain_ctrl, kit, noise_low, short  # noqa: E402
from test_gain_ctrl import fixed_sinks_dut  # noqa: E402

GRID = noise_low.GRID
TARGET = noise_low.TARGET_DB
TOLERANCE = noise_low.TOLERANCE_DB
STEPS = noise_low.BISECTION_STEPS


def search(curve, steps=STEPS):
    """The bench's rule on a curve given as a function of VCTRL: the grid's first crossing, then bisection."""
    values = [curve(volts) for volts in GRID]
    index = noise_low.first_crossing(values)
    low, high = (GRID[index - 1], values[index - 1]), (GRID[index], values[index])
    return noise_low.bisect(lambda part: curve(noise_low.part_volts(low[0], high[0], part, steps)), low, high,
                            steps=steps)


def ramp(slope_db_per_v, through_v):
    return lambda volts: TARGET + slope_db_per_v * (volts - through_v)


# The grid's first crossing

@pytest.mark.parametrize("peak", [-2.0001, -9.0])
def test_a_curve_that_never_reaches_the_target_fails(peak):
    with pytest.raises(noise_low.BenchError, match="never reaches -2 dB"):
        search(lambda volts: -30.0 + (peak + 30.0) * volts / 1.2)


def test_a_curve_that_reaches_the_target_at_the_last_point_is_found():
    found = search(ramp(23.0, 1.2))
    assert found["vctrl_v"] == 1.2 and found["s21_db"] == TARGET


def test_a_curve_already_above_the_target_at_the_first_point_fails():
    with pytest.raises(noise_low.BenchError, match="already -1.90 dB"):
        noise_low.first_crossing([-1.9, -1.0, 0.0])


@pytest.mark.parametrize("slopes", [(400.0, 40.0), (40.0, 400.0)])
def test_a_curve_that_crosses_twice_takes_the_lower_vctrl(slopes):
    # up through -2 dB at 0.3034 V, down to -10 dB from 0.55 V, and up through -2 dB again at 0.8057 V
    def curve(volts):
        if volts < 0.55:
            return min(ramp(slopes[0], 0.3034)(volts), 1.0)
        return -10.0 if volts < 0.6 else ramp(slopes[1], 0.8057)(volts)

    found = search(curve)
    assert found["vctrl_v"] == pytest.approx(0.3034, abs=TOLERANCE / slopes[0])
    assert abs(found["s21_db"] - TARGET) <= TOLERANCE


def test_a_crossing_exactly_at_a_grid_point_is_that_point():
    found = search(ramp(50.0, 0.37))
    assert found["vctrl_v"] == 0.37
    assert found["s21_db"] == TARGET and found["probes"] == []


@pytest.mark.parametrize("ends, part", [((-2.01, -1.97), 0), ((-2.04, -1.99), 0), ((-2.2, -1.99), 2 ** STEPS)])
def test_an_end_within_the_tolerance_is_taken_the_lower_first(ends, part):
    found = noise_low.bisect(lambda part: pytest.fail("no probe is needed"), (0.3, ends[0]), (0.31, ends[1]))
    assert found["part"] == part and found["probes"] == []


@pytest.mark.parametrize("values", [[math.nan, -1.0], [-3.0, math.inf], []])
def test_a_broken_curve_fails(values):
    with pytest.raises(noise_low.BenchError):
        noise_low.first_crossing(values)


# Bisection

@pytest.mark.parametrize("slope", [30.0, 2000.0, 40000.0])
def test_bisection_stops_within_the_tolerance_and_the_count(slope):
    curve = ramp(slope, 0.3557)
    found = search(curve)
    assert abs(found["s21_db"] - TARGET) <= TOLERANCE
    assert found["s21_db"] == curve(found["vctrl_v"])
    assert 0 < len(found["probes"]) <= STEPS


@pytest.mark.parametrize("value, probes", [(-2.05, 1), (-2.0501, 2), (-1.9501, 1), (-1.9499, 2)])
def test_the_tolerance_is_inclusive_and_just_past_it_bisects_on(value, probes):
    answers = iter([value, TARGET])
    found = noise_low.bisect(lambda part: next(answers), (0.3, -3.0), (0.31, -1.0))
    assert len(found["probes"]) == probes


@pytest.mark.parametrize("steps, passes", [(3, True), (2, False)])
def test_bisection_fails_one_step_short_of_the_point(steps, passes):
    # the point is an eighth of the way across the interval, which the third probe reaches
    def measure(part):
        fraction = part / 2 ** steps
        return TARGET if fraction == 1 / 8 else (-1.5 if fraction > 1 / 8 else -3.0)

    if passes:
        assert noise_low.bisect(measure, (0.3, -3.0), (0.31, -1.0), steps=steps)["part"] == 1
    else:
        with pytest.raises(noise_low.BenchError, match=f"in {steps} bisection steps"):
            noise_low.bisect(measure, (0.3, -3.0), (0.31, -1.0), steps=steps)


def test_bisection_on_a_jump_fails_without_a_figure():
    with pytest.raises(noise_low.BenchError, match=f"no nearer than 1.000 dB to -2 dB in {STEPS} bisection steps"):
        search(lambda volts: -3.0 if volts < 0.3512345678 else -1.0)


def test_bisection_refuses_ends_that_do_not_cross():
    with pytest.raises(noise_low.BenchError, match="does not rise through"):
        noise_low.bisect(lambda part: TARGET, (0.3, -1.5), (0.31, -1.0))


# The point run against the rule

LOW, HIGH = (0.36, -2.1391), (0.37, -1.8062)
PROBES = [(2 ** (STEPS - 1), -2.0638), (3 * 2 ** (STEPS - 2), -1.9537)]
VCTRL = noise_low.part_volts(0.36, 0.37, PROBES[-1][0])
FIGURES = {"vctrl_v": f"{VCTRL:g}", "s21_db": "-1.9537", "nf_db": "4.71769", "gain_emf_db": "-7.97428",
           "idd_ma": "2.4", "ib1_ua": "0.4", "ib2_ua": "8.2", "ib3_ua": "6.8", "ib4_ua": "0.1", "iso_v": "1.2",
           "isob_v": "3.5E-06"}


def point_log(probes=PROBES, point=None, figures=None):
    figures = dict(FIGURES, **(figures or {}))
    lines = ["ngspice chatter"] + [f"probe {count} {part} {value}" for count, (part, value) in
                                   enumerate(probes, start=1)]
    lines.append(f"point {probes[-1][0] if point is None else point}")
    lines += [f"{name} = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines)


def test_a_point_run_is_read():
    found = noise_low.read_point(point_log(), LOW, HIGH)
    assert found["nf_db"] == 4.71769 and found["s21_db"] == -1.9537
    assert found["vctrl_v"] == VCTRL and found["probes"] == 2


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("nf_db = 4.71769\n", ""), "no nf_db"),
    (lambda text: text.replace("nf_db = 4.71769", "nf_db = nan"), "ngspice gave"),
    (lambda text: text.replace("probe 2 ", "probe 3 "), "skipped a probe"),
    (lambda text: text.replace(" -2.0638", " two"), "cannot parse"),
    (lambda text: text.replace("probe 1 8192", "probe 1 8192.5"), "cannot parse"),
    (lambda text: text.replace("probe 1 8192", "probe 1 4096"), "probed part 4096 where the rule probes part 8192"),
    (lambda text: text.replace("\nprobe 2 12288 -1.9537", ""), "stopped before the rule"),
    (lambda text: text.replace("point 12288", "point 12288 12288"), "cannot parse"),
    (lambda text: text.replace("point 12288", "point 8192"), "not the rule's 12288"),
    (lambda text: text + "\nprobe 1 8192 -2.0638", "printed twice"),
    (lambda text: text.replace("gain_emf_db = -7.97428", "gain_emf_db = -7.99"), "in the noise run"),
    (lambda text: text.replace("s21_db = -1.9537", "s21_db = -1.9538"), "not the rule's"),
])
def test_a_garbled_point_run_fails(damage, message):
    with pytest.raises(noise_low.BenchError, match=message):
        noise_low.read_point(damage(point_log()), LOW, HIGH)


def test_a_point_run_that_probed_past_the_rule_fails():
    text = point_log(PROBES + [(14336, -1.9)], point=12288)
    with pytest.raises(noise_low.BenchError, match="1 more times than the rule"):
        noise_low.read_point(text, LOW, HIGH)


def grid_log(values):
    return "\n".join(["ngspice chatter"] + [f"step {index} {GRID[index]:g} {value}"
                                            for index, value in enumerate(values)])


def test_a_grid_run_is_read_up_to_its_crossing():
    assert noise_low.read_grid(grid_log([-20.0, -10.0, -1.0])) == [-20.0, -10.0, -1.0]
    # a run that never crosses must have printed the whole grid
    assert len(noise_low.read_grid(grid_log([-20.0] * len(GRID)))) == len(GRID)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("step 1 ", "stop 1 "), "skipped points"),
    (lambda text: text.replace("step 1 0.01", "step 1 0.02"), "not a point of the grid"),
    (lambda text: text.replace("-10.0", "minus ten"), "cannot parse"),
    (lambda text: text.replace("-10.0", "-10.0 -9.0"), "cannot parse"),
    (lambda text: text.replace("-10.0", "nan"), "ngspice gave"),
    (lambda text: text + "\nstep 1 0.01 -10.0", "printed twice"),
    (lambda text: text.replace("step 2 0.02 -1.0", ""), "short of the grid's end"),
    (lambda text: text + "\nstep 3 0.03 0.0", "went on past"),
    (lambda text: "ngspice chatter", "printed no step"),
])
def test_a_garbled_or_cut_grid_run_fails(damage, message):
    with pytest.raises(noise_low.BenchError, match=message):
        noise_low.read_grid(damage(grid_log([-20.0, -10.0, -1.0])))


def test_render_refuses_an_unknown_stage():
    _, sizing = design.load()
    with pytest.raises(noise_low.BenchError, match="no stage"):
        noise_low.render("sweep", "tt_27", sizing, "")


# Command line

def test_a_corner_that_fails_gives_no_figure_and_a_failed_exit(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(noise_low, "BUILD", tmp_path)
    assert noise_low.main(["--corners", "nokit_27", "-j", "1"]) == 1
    printed = capsys.readouterr()
    assert "| nokit_27 | no point | | |" in printed.out
    assert "noise_low: nokit_27: no corner nokit_27" in printed.err


def test_the_table_puts_a_row_to_each_corner_in_order():
    results = {"tt_27": {"vctrl_v": 0.3675, "s21_db": -1.9537, "nf_db": 4.71769}}
    lines = noise_low.table(["ss_125", "tt_27"], results, {"ss_125": "S21 never reaches -2 dB"}).splitlines()
    assert lines[2:] == ["| ss_125 | no point | | |", "| tt_27 | 0.3675 | -1.95 | 4.72 |"]


# The bench against the gain_ctrl bench and the noise short bench

def gain_ctrl_s21(folder, paths, sizing, vctrl):
    """S21 of the gain_ctrl deck with its one grid point moved to vctrl."""
    text = gain_ctrl.render("tt_27", sizing, paths, grid=(0.0,))
    assert "alter vvctrl dc = 0.00\n" in text and "echo \"step 0 0.00 " in text
    text = text.replace("alter vvctrl dc = 0.00\n", f"alter vvctrl dc = {vctrl:.9f}\n")
    text = text.replace("echo \"step 0 0.00 ", f"echo \"step 0 {vctrl:.9f} ")
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    names = [name for name, _ in gain_ctrl.margin_probes(design.merged(sizing)["acc"])]
    return gain_ctrl.parse(kit.run(folder / "run.sp"), 1, names)["steps"][0]["s21_db"]


def fixed_sinks_nf(folder, paths, sizing, found):
    assert found["iso_v"] > 1.1 and found["isob_v"] < 0.1, "MB1's switches must be settled for the second bench"
    sinks = [found[f"ib{number}_ua"] for number in range(1, 5)]
    text = short.render("noise", "second simulation, noise_low point", short.header("tt_27", paths[:3]),
                        short.design_source(sizing), fixed_sinks_dut(sizing, sinks, switched_in=True))
    return short.run("noise", folder, text)["nf_db"]


# The bench drives MX1's and MY1's gates from the ACC's inverters, and the second simulation drives them and the
# sink references from ideal sources. At the same sink currents the bench's S21 is 0.29 dB lower at tt_27 (0.24 dB
# with ideal gate drives alone) and its NF 0.27 dB higher, so this tolerance has little room.
NF_APART_DB = 0.3


def test_the_point_matches_the_gain_ctrl_curve_and_the_noise_bench(tmp_path):
    paths = gain_ctrl.cells_for(schematic=True)
    _, sizing = design.load()
    found = noise_low.run("tt_27", tmp_path / "bench", schematic=True)
    assert abs(found["s21_db"] - TARGET) <= TOLERANCE
    assert found["low_v"] <= found["vctrl_v"] <= found["high_v"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        s21 = pool.submit(gain_ctrl_s21, tmp_path / "gain_ctrl", paths, sizing, found["vctrl_v"])
        nf = pool.submit(fixed_sinks_nf, tmp_path / "noise", paths, sizing, found)
        assert s21.result() == pytest.approx(found["s21_db"], abs=0.1)
        assert nf.result() == pytest.approx(found["nf_db"], abs=NF_APART_DB)
