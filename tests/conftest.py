# ==================================================================================================
# conftest.py  Shared fixtures of the tests
# ==================================================================================================
import os
import shutil
import subprocess

import pytest


@pytest.fixture(scope="session")
def python_exe():
    """The Python with the klayout module; a missing one fails the test, never skips it."""
    path = os.environ.get("PYTHON_EXE")
    if not path or not shutil.which(path):
        pytest.fail("PYTHON_EXE is not set to the Python that has the klayout module")
    probe = subprocess.run([path, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{path} has no klayout module: {probe.stderr.strip()}")
    return path
