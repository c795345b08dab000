import ast
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baflin import design  # noqa: E402
from baflin.netlist import spice  # noqa: E402

CELL = "lna_core"
CELLS = ("lna_core", "buffers", "attenuator", "acc")
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "PDK_ROOT is not set"))
RELATIVE = 1e-6


# Netlist reading

def parse_netlist(path, cell=CELL):
    """Ports and instances of the one subcircuit in a SPICE file, instance names in lower case."""
    statements = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert statements, f"{path}: continuation with nothing before it"
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    ports = None
    devices = {}
    for statement in statements:
        tokens = re.findall(r"\w+='[^']*'|\S+", statement)
        head = tokens[0].lower()
        if head == ".subckt":
            assert ports is None, f"{path}: more than one subcircuit"
            assert tokens[1] == cell, f"{path}: subcircuit {tokens[1]}"
            ports = tokens[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    params[key.lower()] = float(value.strip("'"))
            assert head not in devices, f"{path}: {head} twice"
            devices[head] = {"model": words[-1], "nets": words[:-1], "params": params}
        else:
            raise AssertionError(f"{path}: unparsed line: {statement}")
    assert ports is not None, f"{path}: no .subckt"
    return ports, devices


def described_devices(cell_name=CELL, sizing_path=design.SIZING):
    """What the netlist must hold, read straight from the two JSON files."""
    sizing = json.loads(Path(sizing_path).read_text())
    cell = json.loads((ROOT / sizing["cells"]).read_text())[cell_name]
    sizes = sizing["sizes"][cell_name]

    expected = {}
    for name, device in cell["devices"].items():
        size = sizes[name]
        kind = device["kind"]
        count = size.get("count", 1)
        suffixes = [f"_{unit}" for unit in range(count)] if count > 1 else [""]
        if kind in ("res_xhigh_po", "res_high_po"):
            width = f"{size['w']:.2f}".replace(".", "p")
            expected[f"x{name.lower()}"] = {
                "model": f"sky130_fd_pr__{kind}_{width}",
                "nets": [device["p"], device["n"], device["b"]],
                "params": {"l": size["l"]},
            }
        elif kind == "cap_mim_m3_1":
            for suffix in suffixes:
                expected[f"x{name.lower()}{suffix}"] = {
                    "model": "sky130_fd_pr__cap_mim_m3_1",
                    "nets": [device["top"], device["bot"]],
                    "params": {"w": size["w"], "l": size["l"]},
                }
        else:
            for suffix in suffixes:
                expected[f"x{name.lower()}{suffix}"] = {
                    "model": f"sky130_fd_pr__{kind}",
                    "nets": [device[pin] for pin in ("d", "g", "s", "b")],
                    "params": {"w": size["w"] * size["nf"], "l": size["l"], "nf": size["nf"]},
                }
    return cell["ports"], expected


def differences(actual, expected):
    found = []
    for name in sorted(set(actual) | set(expected)):
        if name not in actual or name not in expected:
            found.append(f"{name}: only in {'netlist' if name in actual else 'description'}")
            continue
        have, want = actual[name], expected[name]
        if have["model"] != want["model"]:
            found.append(f"{name}: model {have['model']}, expected {want['model']}")
        if have["nets"] != want["nets"]:
            found.append(f"{name}: nets {have['nets']}, expected {want['nets']}")
        if set(have["params"]) != set(want["params"]):
            found.append(f"{name}: parameters {sorted(have['params'])}, expected {sorted(want['params'])}")
            continue
        for key, value in want["params"].items():
            if abs(have["params"][key] - value) > RELATIVE * abs(value):
                found.append(f"{name}: {key}={have['params'][key]}, expected {value}")
    return found


@pytest.fixture(scope="module")
def fallback(tmp_path_factory):
    return spice.write(CELL, tmp_path_factory.mktemp("fallback"))


# Fallback against the description

@pytest.mark.parametrize("cell", CELLS)
def test_fallback_holds_the_description(cell, tmp_path):
    ports, devices = parse_netlist(spice.write(cell, tmp_path), cell)
    described_ports, expected = described_devices(cell)
    assert ports == described_ports
    assert differences(devices, expected) == []


def test_buffers_hold_four_followers_with_mb1_repeated():
    _, expected = described_devices("buffers")
    followers = sorted(name for name, device in expected.items() if device["model"].endswith("nfet_03v3_nvt"))
    count = design.load()[1]["sizes"]["buffers"]["MB1"]["count"]
    assert count > 1
    assert followers == [f"xmb1_{unit}" for unit in range(count)] + ["xmb2", "xmb3", "xmb4"]
    assert all(expected[name]["params"]["w"] <= design.NVT_MAX_WIDTH for name in followers)


def test_attenuator_ladders_have_two_four_and_six_sections():
    _, expected = described_devices("attenuator")
    shunts = [name for name in expected if name.startswith("xrsh")]
    assert [sum(name.startswith(f"xrsh{path}_") for name in shunts) for path in (2, 3, 4)] == [2, 4, 6]
    assert all(expected[name]["nets"][1] == "VSS" for name in shunts)


def test_comparison_catches_a_size_just_past_the_tolerance(fallback):
    _, devices = parse_netlist(fallback)
    _, expected = described_devices()
    width = devices["xml1"]["params"]["w"]

    devices["xml1"]["params"]["w"] = width * (1 + 0.5 * RELATIVE)
    assert differences(devices, expected) == []
    devices["xml1"]["params"]["w"] = width * (1 + 2 * RELATIVE)
    found = differences(devices, expected)
    assert len(found) == 1 and found[0].startswith("xml1: w=")


def test_comparison_catches_swapped_nets_and_extra_parameters(fallback):
    _, devices = parse_netlist(fallback)
    _, expected = described_devices()
    nets = devices["xml1"]["nets"]
    nets[0], nets[1] = nets[1], nets[0]
    devices["xmr"]["params"]["m"] = 1.0
    del devices["xcn0"]

    found = differences(devices, expected)
    assert len(found) == 3
    assert found[0].startswith("xcn0: only in description")
    assert found[1].startswith("xml1: nets")
    assert found[2].startswith("xmr: parameters")


def test_unparsed_netlist_line_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt {CELL} A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(AssertionError, match="unparsed line"):
        parse_netlist(path)


# Hdl21 generator against the fallback

@pytest.mark.parametrize("cell", CELLS)
def test_hdl21_netlist_matches_fallback(cell, tmp_path):
    if not HDL21_PYTHON.exists():
        pytest.fail(f"no Hdl21 venv at {HDL21_PYTHON} (see baflin/netlist/hdl21-requirements.txt)")
    run = subprocess.run(
        [str(HDL21_PYTHON), "-m", "baflin", "netlist", cell, "--writer", "hdl21", "--out", str(tmp_path / "hdl21")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    written = tmp_path / "hdl21" / f"{cell}.spice"
    assert run.stdout.strip() == str(written)

    # SPICE names are case-blind, and Hdl21 writes the x prefix in lower case
    hdl21_ports, hdl21_devices = parse_netlist(written, cell)
    fallback_ports, fallback_devices = parse_netlist(spice.write(cell, tmp_path / "fallback"), cell)
    assert hdl21_ports == fallback_ports
    assert differences(hdl21_devices, fallback_devices) == []
    _, expected = described_devices(cell)
    assert differences(hdl21_devices, expected) == []


def test_hdl21_generator_imports_nothing_else():
    tree = ast.parse((ROOT / "baflin" / "netlist" / "hdl21_gen.py").read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            imported.update(f"{node.module}.{alias.name}" for alias in node.names)
    assert imported == {"pathlib.Path", "hdl21", "sky130_hdl21", "baflin.design"}


def test_hdl21_generator_fails_on_a_garbled_description(tmp_path):
    if not HDL21_PYTHON.exists():
        pytest.fail(f"no Hdl21 venv at {HDL21_PYTHON}")
    sizing = garbled_sizing(tmp_path, device="ML1", kind="nokit")
    run = subprocess.run(
        [str(HDL21_PYTHON), "-m", "baflin", "netlist", CELL, "--writer", "hdl21",
         "--out", str(tmp_path / "out"), "--sizing", str(sizing)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 2
    assert "unknown kind nokit" in run.stderr
    assert not (tmp_path / "out" / f"{CELL}.spice").exists()


# Garbled descriptions

def garbled_sizing(tmp_path, device, kind=None, size=None, drop_size=False, cell=CELL):
    """A copy of the description with one device changed, as a sizing file."""
    sizing = json.loads(design.SIZING.read_text())
    cells = json.loads((ROOT / sizing["cells"]).read_text())
    if kind is not None:
        cells[cell]["devices"][device]["kind"] = kind
    if size is not None:
        sizing["sizes"][cell][device].update(size)
    if drop_size:
        del sizing["sizes"][cell][device]

    cells_path = tmp_path / "cells.json"
    cells_path.write_text(json.dumps(cells))
    sizing["cells"] = str(cells_path)
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(sizing))
    return sizing_path


@pytest.mark.parametrize("change, message", [
    ({"device": "ML1", "drop_size": True}, "ML1: no size"),
    ({"device": "ML1", "kind": "nokit"}, "unknown kind nokit"),
    ({"device": "RF", "size": {"w": 1.0}}, "width must be one of"),
    ({"device": "RB1", "size": {"l": 0.49}}, "shorter than 0.5"),
    ({"device": "CN1", "size": {"w": 30.01}}, "MIM w outside"),
    ({"device": "CN1", "size": {"l": 1.99}}, "MIM l outside"),
    ({"device": "CC", "size": {"count": 0}}, "bad count"),
    ({"device": "MR", "size": {"nf": 0}}, "bad size"),
    ({"device": "MB1", "size": {"count": 0}, "cell": "buffers"}, "bad size"),
    ({"device": "MB2", "size": {"nf": 11}, "cell": "buffers"}, "wider than 100 um"),
    ({"device": "RSH4_3", "size": {"w": 5.0}, "cell": "attenuator"}, "res_high_po width must be one of"),
    ({"device": "RSE2_0", "drop_size": True, "cell": "attenuator"}, "RSE2_0: no size"),
])
def test_garbled_description_fails(tmp_path, change, message):
    sizing = garbled_sizing(tmp_path, **change)
    cell = change.get("cell", CELL)
    with pytest.raises(design.DesignError, match=message):
        design.load(sizing)
    with pytest.raises(design.DesignError):
        spice.write(cell, tmp_path / "out", sizing)
    assert not (tmp_path / "out" / f"{cell}.spice").exists()


def test_a_follower_of_exactly_100_um_loads(tmp_path):
    cells, _ = design.load(garbled_sizing(tmp_path, device="MB2", size={"w": 10.0, "nf": 10}, cell="buffers"))
    assert cells["buffers"]["devices"]["MB2"]["w"] * cells["buffers"]["devices"]["MB2"]["nf"] == 100.0


@pytest.mark.parametrize("size", [{"l": 0.5}, {"w": 30.0}, {"w": 2.0}])
def test_sizes_at_the_limits_load(tmp_path, size):
    device = "RB1" if "l" in size else "CN1"
    cells, _ = design.load(garbled_sizing(tmp_path, device=device, size=size))
    key, value = next(iter(size.items()))
    assert cells[CELL]["devices"][device][key] == value


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        spice.write(CELL, tmp_path, tmp_path / "missing.json")


def test_unreadable_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"cells": "design/vglna.cells.json", "sizes": {')
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(path)


# Operating point in ngspice

def test_fallback_operating_point(fallback, tmp_path):
    models = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert models.exists(), f"no SKY130 models at {models}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # The kit's ngspice init selects the HSPICE compatibility mode, which it expects; one OpenMP thread
    init = (PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(
        f"* {CELL} DC operating point\n"
        f".lib {models} tt\n"
        f".include {fallback}\n"
        f"XDUT VDD 0 RFIN LNAOUT SW SW IREF {CELL}\n"
        "VDD VDD 0 1.2\n"
        "VSW SW 0 1.2\n"
        "IREF VDD IREF 20u\n"
        ".control\n"
        "op\n"
        "let idd = -i(VDD)\n"
        "print idd v(LNAOUT)\n"
        ".endc\n"
        ".end\n"
    )
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr

    values = dict(re.findall(r"^(idd|v\(lnaout\)) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(values) == {"idd", "v(lnaout)"}, run.stdout + run.stderr
    assert 1e-3 <= float(values["idd"]) <= 4e-3
    assert 0.2 <= float(values["v(lnaout)"]) <= 0.7
