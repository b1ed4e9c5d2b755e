"""tools/find_python.sh: an interpreter of the version asked for, or a clear failure."""

import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "find_python.sh"


def find(version, **environment):
    return subprocess.run([str(SCRIPT), version], capture_output=True, text=True,
                          env=dict(os.environ, **environment))


def test_the_running_version_is_found():
    import sys
    version = f"{sys.version_info.major}.{sys.version_info.minor}"
    found = find(version)
    assert found.returncode == 0, found.stderr
    assert subprocess.run([found.stdout.strip(), "-c", "import sys; print(sys.version_info[:2])"],
                          capture_output=True, text=True).stdout.strip() == str(tuple(sys.version_info[:2]))


@pytest.mark.parametrize("version", ["2.99", "9.1"])
def test_a_version_that_is_not_there_fails_with_a_message(version):
    found = find(version)
    assert found.returncode == 1
    assert f"no Python {version}" in found.stderr


@pytest.mark.parametrize("version", ["", "3", "three", "3.12.1"])
def test_a_garbled_version_fails(version):
    found = find(version)
    assert found.returncode != 0
    assert found.stdout == ""


def test_pyenv_is_found_without_home(tmp_path):
    """CI empties HOME, where pyenv looks for its root by default; Python 3.12, which KLayout-PEX
    needs and pyenv keeps off PATH, is still found under the root of the pyenv on PATH."""
    found = find("3.12", HOME=str(tmp_path), PYENV_ROOT="")
    assert found.returncode == 0, found.stderr
    assert "/versions/3.12" in found.stdout
