import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests" / "cases" / "extraction_split_cell.spice"

_spec = importlib.util.spec_from_file_location("extraction_split", ROOT / "benches" / "studies" / "extraction_split.py")
split = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(split)


def changed_lines(before, after):
    return sorted(set(before.splitlines()) ^ set(after.splitlines()))


# Netlist rewriting

def test_full_keeps_every_line():
    text = CELL.read_text()
    assert split.rewrite(text, "full") == (text, 0)


def test_no_r_of_one_group_shorts_only_that_group():
    text = CELL.read_text()
    rewritten, count = split.rewrite(text, "no_r", "rfin")
    assert count == 4
    lines = rewritten.splitlines()
    assert "Rw0 RFIN RFIN__label1xn0 1m" in lines
    assert "Rw3 RFIN RFIN__label1xt1 1m" in lines
    assert "Rw4 VSS VSS__label3xt0 1.5" in lines
    assert len(changed_lines(text, rewritten)) == 8
    assert len(lines) == len(text.splitlines())


def test_no_c_of_one_group_drops_the_capacitors_touching_it():
    text = CELL.read_text()
    rewritten, count = split.rewrite(text, "no_c", "rfin")
    assert count == 2
    assert changed_lines(text, rewritten) == ["Cw0 RFIN__label1xt0 VSS 1e-15", "Cw2 x1 RFIN__label1xt1 3e-16"]


def test_switch_cells_form_one_group():
    text = CELL.read_text()
    _, count = split.rewrite(text, "no_c", "cn")
    assert count == 1
    rewritten, count = split.rewrite(text, "no_r", "cn")
    assert count == 1 and "Rw7 x1 x1__a_15209_157t0 1m" in rewritten.splitlines()


def test_every_parasitic_changes_without_a_group():
    text = CELL.read_text()
    assert split.rewrite(text, "no_r")[1] == 9
    rewritten, count = split.rewrite(text, "no_c")
    assert count == 3 and "Cw" not in rewritten


@pytest.mark.parametrize("line", ["Rw9 RFIN", "Rw9 RFIN RFIN__label1xn0 ten", "Q1 RFIN VSS LNAOUT npn",
                                  "Rw9 RFIN other__a_1_1t0 5", "+ w=2.5"])
def test_unreadable_lines_fail(line):
    text = CELL.read_text().replace(".ends lna_core", f"{line}\n.ends lna_core")
    with pytest.raises(split.SplitError):
        split.rewrite(text, "no_r", "rfin")


def test_a_group_without_parasitics_fails():
    with pytest.raises(split.SplitError, match="no parasitic element"):
        split.rewrite(CELL.read_text(), "no_r", "iref")
    with pytest.raises(split.SplitError, match="no net group"):
        split.rewrite(CELL.read_text(), "no_c", "nogroup")


def test_variants_are_chosen_by_name_in_the_study_order():
    assert list(split.chosen(["no_r_cn", "full"])) == ["full", "no_r_cn"]
    assert split.chosen(["schematic"]) == {"schematic": None}
    assert len(split.chosen(None)) == 3 + 2 * len(split.GROUPS) + 1


@pytest.mark.parametrize("names", [["full", "no_r_nogroup"], []])
def test_an_unknown_or_empty_variant_list_fails(names):
    with pytest.raises(split.SplitError, match="no variant"):
        split.chosen(names)


def test_a_cell_without_its_ends_fails():
    with pytest.raises(split.SplitError):
        split.rewrite(CELL.read_text().replace(".ends lna_core\n", ""), "full")


def test_roles_and_resistance_to_the_gates():
    text = CELL.read_text()
    roles = split.devices(text)
    assert [roles[name]["role"] for name in ("X0", "X1", "X2", "X3", "X4")] == ["ML1", "ML1", "ML2", "MS", "MIM"]
    path = {entry[0]: entry for entry in split.paths(text)}["RFIN port to ML1 gates"]
    resistors = [(a, b, ohms) for _, a, b, ohms in split.parasitic_resistors(text) if a.startswith("RFIN")]
    each, tied = split.resistance(resistors, path[2], path[3])
    assert each == pytest.approx([30.0, 30.0])
    assert tied == pytest.approx(20.0)


# Noise contributions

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
    generators, total, gain_squared, parts = split.contributions(PRINTED)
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
def test_broken_contributions_fail(broken):
    with pytest.raises(split.SplitError):
        split.contributions(broken)


def test_labels_of_generators():
    text = CELL.read_text()
    roles = split.devices(text)
    groups = {name: split.group_of(first) for name, first, _, _ in split.parasitic_resistors(text)}
    assert split.label("onoise.m.x1.x0.msky130_fd_pr__nfet_01v8_lvt", roles, groups) == "ML1"
    assert split.label("onoise_r.x1.rw7", roles, groups) == "parasitic R on cn"
    assert split.label("onoise_rlg", roles, groups) == "Lg loss resistor"
    for unknown in ("onoise_r.x1.rw99", "onoise.m.x1.x9.msky130_fd_pr__nfet_01v8_lvt", "onoise_rsomething"):
        with pytest.raises(split.SplitError):
            split.label(unknown, roles, groups)


def test_ngspice_prints_contributions_that_sum(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = "contributions of two resistors\nVS EMF 0 dc 0 ac 1\nR1 EMF RFOUT 1k\nR2 RFOUT 0 3k\n" + split.CONTROL
    (tmp_path / "run.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    generators, total, gain_squared, _ = split.contributions((tmp_path / "contributions.txt").read_text())
    assert set(generators) == {"onoise_r1", "onoise_r2"}
    assert gain_squared == pytest.approx(0.75 ** 2, rel=1e-5)
    # R1's noise reaches the output through R2's divider and R2's through R1's, so R1 gives three times as much
    assert total / (4 * 1.380649e-23 * 300.15 * 750) == pytest.approx(1, rel=1e-3)
    assert generators["onoise_r1"] / generators["onoise_r2"] == pytest.approx(3, rel=1e-5)
