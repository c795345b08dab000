"""The venvs' interpreter: Python 3.11 or 3.12 by name on PATH, or make stops."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHOICE = ROOT / ".ci" / "venv-python"
REFUSED = "no Python 3.11 or 3.12 on PATH"
REASON = "hdl21 7.0.0 needs Python below 3.13 and baflin 3.11 or newer"


def fake_bin(folder, interpreters):
    # Each fake answers the version query with its output and status. Asked to make a venv
    # (-m venv DIR), it leaves a file at DIR, so a make that goes on past a refusal is seen.
    folder.mkdir()
    for name, (output, status) in interpreters.items():
        script = folder / name
        script.write_text(f"#!/bin/sh\n[ \"$1\" = -m ] && {{ : > \"$3\"; exit 0; }}\n"
                          f"printf '%s' '{output}'\nexit {status}\n")
        script.chmod(0o755)
    return folder


def choose(tmp_path, interpreters, *override):
    path = fake_bin(tmp_path / "bin", interpreters)
    return subprocess.run([str(CHOICE), *override], cwd=tmp_path, env={"PATH": str(path)},
                          capture_output=True, text=True, timeout=60)


def reports(version):
    return (version + "\n", 0)


# just past each limit, and nothing on PATH
@pytest.mark.parametrize("interpreters", [
    {},
    {"python3": reports("3.13")},
    {"python3": reports("3.10")},
    {"python3": reports("3.13"), "python3.12": reports("3.13"), "python3.11": reports("3.10")},
    {"python3.13": reports("3.13"), "python3.10": reports("3.10")},
], ids=["none", "3.13", "3.10", "3.13-and-3.10", "other-names"])
def test_out_of_range_is_refused(tmp_path, interpreters):
    result = choose(tmp_path, interpreters)
    assert result.returncode != 0
    assert REFUSED in result.stderr
    assert REASON in result.stderr
    assert result.stdout == ""


# garbled or failed version queries, all of which name an in-range version somewhere
@pytest.mark.parametrize("output, status", [
    ("", 0),
    ("Python 3.12.1\n", 0),
    ("3.12.1\n", 0),
    ("3.12\n3.13\n", 0),
    ("3.121\n", 0),
    ("3.12\n", 127),
], ids=["empty", "banner", "patch", "two-lines", "digits", "exit-127"])
def test_garbled_version_is_refused(tmp_path, output, status):
    result = choose(tmp_path, {"python3": (output, status)})
    assert result.returncode != 0
    assert REFUSED in result.stderr


@pytest.mark.parametrize("interpreters, chosen", [
    ({"python3": reports("3.12")}, "python3"),
    ({"python3": reports("3.13"), "python3.12": reports("3.12"), "python3.11": reports("3.11")}, "python3.12"),
    ({"python3": reports("3.10"), "python3.11": reports("3.11")}, "python3.11"),
    ({"python3": reports("3.13"), "python3.12": ("3.12\n", 127), "python3.11": reports("3.11")}, "python3.11"),
], ids=["python3", "3.12", "3.11", "broken-3.12"])
def test_in_range_is_taken(tmp_path, interpreters, chosen):
    result = choose(tmp_path, interpreters)
    assert result.returncode == 0, result.stderr
    assert result.stdout == chosen + "\n"


def test_override_in_range_is_taken(tmp_path):
    result = choose(tmp_path, {"python3": reports("3.13"), "python3.12": reports("3.12")}, "python3.12")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "python3.12\n"


def test_override_out_of_range_is_refused(tmp_path):
    # python3 would do, but the named interpreter is the only one tried
    result = choose(tmp_path, {"python3": reports("3.12"), "python3.13": reports("3.13")}, "python3.13")
    assert result.returncode != 0
    assert REFUSED in result.stderr
    assert "python3.13" in result.stderr


@pytest.mark.parametrize("interpreters, arguments", [
    ({"python3": reports("3.13"), "python3.12": reports("3.13"), "python3.11": reports("3.10")}, []),
    ({"python3": reports("3.12"), "python3.13": reports("3.13")}, ["PYTHON3=python3.13"]),
], ids=["path", "override"])
def test_make_venv_stops_before_creating_anything(tmp_path, interpreters, arguments):
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not on PATH")
    tree = tmp_path / "tree"
    for name in ["Makefile", "pyproject.toml", ".ci/venv-python", "baflin/netlist/hdl21-requirements.txt"]:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tree / name)
    path = fake_bin(tmp_path / "bin", interpreters)
    result = subprocess.run([make, "venv", *arguments], cwd=tree, env={"PATH": str(path)},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert REFUSED in result.stderr
    assert not (tree / ".venv").exists()
    assert not (tree / ".venv-hdl21").exists()
