"""CI's kit check: PDK_ROOT must be set and must hold sky130A."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
UNSET = "PDK_ROOT is not set"
NO_KIT = "holds no sky130A"


def environment(pdk_root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return env


def run(command, pdk_root, cwd):
    return subprocess.run([str(command)], cwd=cwd, env=environment(pdk_root),
                          capture_output=True, text=True, timeout=60)


def test_check_fails_without_pdk_root(tmp_path):
    result = run(ROOT / ".ci" / "check-pdk", None, tmp_path)
    assert result.returncode != 0
    assert UNSET in result.stderr


def test_check_fails_on_a_folder_without_sky130a(tmp_path):
    (tmp_path / "nokit").mkdir()
    result = run(ROOT / ".ci" / "check-pdk", tmp_path, tmp_path)
    assert result.returncode != 0
    assert NO_KIT in result.stderr


def test_check_passes_on_the_machine_kit(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set for the tests")
    result = run(ROOT / ".ci" / "check-pdk", os.environ["PDK_ROOT"], tmp_path)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("kit", ["unset", "empty"])
def test_ci_run_stops_at_the_check(tmp_path, kit):
    # .ci/run alone in an empty tree: if it ever skipped the check, make would fail there
    # at once, without the message, rather than start a whole CI run
    shutil.copytree(ROOT / ".ci", tmp_path / ".ci")
    pdk_root = None if kit == "unset" else tmp_path
    result = run(tmp_path / ".ci" / "run", pdk_root, tmp_path)
    assert result.returncode != 0
    assert (UNSET if kit == "unset" else NO_KIT) in result.stderr
    assert not (tmp_path / ".venv").exists()


def test_ci_names_no_machine_path():
    for path in (ROOT / ".ci").iterdir():
        text = path.read_text()
        assert "/opt/" not in text, path.name
