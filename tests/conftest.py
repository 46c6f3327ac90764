import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a deck from tests/cases in tmp_path; with raw_name, pass it as the -r output."""

    def run(deck, raw_name=None):
        executable = shutil.which("ngspice")
        if executable is None:
            pytest.fail("ngspice is not on PATH; the simulator tests cannot run")

        command = [executable, "-b"]
        if raw_name:
            command += ["-r", raw_name]
        command.append(str(CASES / deck))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(
            command, cwd=tmp_path, env=environment, capture_output=True, text=True
        )
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck} ({result.returncode}):\n{result.stderr[-2000:]}")
        return tmp_path

    return run
