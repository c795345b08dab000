"""Runs of the tool in copies of the project, started with the session."""
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from baflin import design

LEFT_OUT = shutil.ignore_patterns("build", ".git", ".venv", ".venv-hdl21", "__pycache__", ".pytest_cache")


def pytest_configure(config):
    config.addinivalue_line("markers", "in_copy(arguments): the test reads python ARGUMENTS run in a copy of the "
                                       "project, started with the session")


class CopyRun:
    """Python with these arguments in its own copy of the project, which lays out and extracts in its own build tree."""

    def __init__(self, folder, arguments):
        self.folder = Path(folder)
        self.copy = self.folder / "project"
        shutil.copytree(design.ROOT, self.copy, symlinks=True, ignore=LEFT_OUT)
        (self.copy / ".venv-hdl21").symlink_to(design.ROOT / ".venv-hdl21")
        self.stdout = (self.folder / "stdout.txt").open("w")
        self.stderr = (self.folder / "stderr.txt").open("w")
        self.process = subprocess.Popen([sys.executable, *arguments], cwd=self.copy, stdout=self.stdout,
                                        stderr=self.stderr, text=True, start_new_session=True,
                                        env=dict(os.environ, PYTHONPATH=str(self.copy)))

    def finish(self):
        """Waits for the run; its return code and what it printed."""
        returncode = self.process.wait()
        self.stdout.close()
        self.stderr.close()
        return subprocess.CompletedProcess(self.process.args, returncode, (self.folder / "stdout.txt").read_text(),
                                           (self.folder / "stderr.txt").read_text())

    def stop(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGTERM)
            self.process.wait()
        self.stdout.close()
        self.stderr.close()


@pytest.fixture(scope="session", autouse=True)
def copy_runs(request, tmp_path_factory):
    """The runs of the selected in_copy tests, by test.

    They start before the first test, so that they use the core that the rest of the suite leaves idle, and a
    run still going when the session ends is stopped.
    """
    runs = {}
    try:
        for item in request.session.items:
            marker = item.get_closest_marker("in_copy")
            if marker is not None:
                runs[item.nodeid] = CopyRun(tmp_path_factory.mktemp(item.name[:40]), marker.args[0])
        yield runs
    finally:
        for run in runs.values():
            run.stop()


@pytest.fixture
def copy_run(request, copy_runs):
    return copy_runs[request.node.nodeid]
