import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    """Binary and ASCII raw files of a 1 us RC step, made by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.cir", folder)
    subprocess.run(["ngspice", "-b", "rc_step.cir"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"
