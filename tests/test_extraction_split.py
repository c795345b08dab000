import importlib.util
from pathlib import Path

import pytest

from baflin import extraction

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
    roles = extraction.devices(text)
    assert [roles[name]["role"] for name in ("X0", "X1", "X2", "X3", "X4")] == ["ML1", "ML1", "ML2", "MS", "MIM"]
    path = {entry[0]: entry for entry in extraction.paths(text)}["RFIN port to ML1 gates"]
    resistors = [(a, b, ohms) for _, a, b, ohms in extraction.parasitic_resistors(text) if a.startswith("RFIN")]
    each, tied = extraction.resistance(resistors, path[2], path[3])
    assert each == pytest.approx([30.0, 30.0])
    assert tied == pytest.approx(20.0)


BIAS_LINES = [
    "X5 ng__a_1_1t0 ng__a_1_1t1 VSS__label3xt0 VSS__label3xt0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1",
    "X6 VDD__label0xt0 pg__a_2_2t0 ref__a_3_3t0 VDD__label0xt0 sky130_fd_pr__pfet_01v8_lvt w=8 l=1",
    "X7 RFIN__label1xt0 nb__a_4_4t0 VSS__label3xt0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
    "X8 ns__a_5_5t0 VSS__label3xt0 VSS__label3xt0 sky130_fd_pr__res_high_po_0p35 l=10",
    "X9 LNAOUT__label4xt0 fb__a_6_6t0 VSS__label3xt0 sky130_fd_pr__res_high_po_1p41 l=11.82",
]


def test_bias_devices_rb1_by_its_rfin_end_and_rf_of_either_kind():
    text = CELL.read_text().replace(".ends lna_core", "\n".join([*BIAS_LINES, ".ends lna_core"]))
    roles = extraction.devices(text)
    assert [roles[name]["role"] for name in ("X5", "X6", "X7", "X8", "X9")] == ["bias", "bias", "RB1", "bias", "RF"]


@pytest.mark.parametrize("line", [
    "X9 VDD__label0xt0 LNAOUT__label4xt0 ref__a_3_3t0 VDD__label0xt0 sky130_fd_pr__pfet_01v8_lvt w=8 l=1",
    "X9 ng__a_1_1t0 nb__a_4_4t0 VSS__label3xt0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
    "X9 ng__a_1_1t0 nb__a_4_4t0 VSS__label3xt0 sky130_fd_pr__res_generic_po l=10",
])
def test_a_device_of_no_known_role_fails(line):
    text = CELL.read_text().replace(".ends lna_core", f"{line}\n.ends lna_core")
    with pytest.raises(extraction.ExtractionError, match="no role"):
        extraction.devices(text)
