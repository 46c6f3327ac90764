import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a deck from tests/cases in tmp_path; with raw_name, pass it as the -r output.

    With kit=True the kit's .spiceinit is copied beside the deck, so it finds the models
    through $PDK_ROOT.
    """

    def run(deck, raw_name=None, kit=False):
        executable = shutil.which("ngspice")
        if executable is None:
            pytest.fail("ngspice is not on PATH; the simulator tests cannot run")
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        if kit:
            spiceinit = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
            if "PDK_ROOT" not in os.environ or not spiceinit.is_file():
                pytest.fail(f"the kit's {spiceinit} is missing; set PDK_ROOT to run {deck}")
            shutil.copy(spiceinit, tmp_path / ".spiceinit")
            environment["PDK"] = KIT

        command = [executable, "-b"]
        if raw_name:
            command += ["-r", raw_name]
        command.append(str(CASES / deck))
        result = subprocess.run(
            command, cwd=tmp_path, env=environment, capture_output=True, text=True
        )
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck} ({result.returncode}):\n{result.stderr[-2000:]}")
        return tmp_path

    return run


def _raw_value(value, is_complex):
    if is_complex:
        value = complex(value)
        return f"{value.real!r},{value.imag!r}"
    return repr(float(value))


def _raw_type(name, first):
    if first:
        return "frequency" if "frequency" in name else "time"
    return {"v": "voltage", "i": "current"}.get(name[:2].rstrip("("), "notype")


@pytest.fixture
def write_raw():
    """Write plots as an ASCII raw file; each plot is (plotname, {name: values}), scale first.

    Types follow the name (v( voltage, i( current) unless types gives them.
    """

    def write(path, plots, types=None):
        types = types or {}
        lines = []
        for plotname, vectors in plots:
            names = list(vectors)
            columns = [np.atleast_1d(vectors[name]) for name in names]
            is_complex = any(np.iscomplexobj(column) for column in columns)
            lines += ["Title: synthetic plot", "Date: none", f"Plotname: {plotname}",
                      f"Flags: {'complex' if is_complex else 'real'}",
                      f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
            lines += [f"\t{index}\t{name}\t{types.get(name) or _raw_type(name, index == 0)}"
                      for index, name in enumerate(names)]
            lines.append("Values:")
            for point in range(len(columns[0])):
                values = [_raw_value(column[point], is_complex) for column in columns]
                lines.append(f" {point}\t{values[0]}")
                lines += [f"\t{value}" for value in values[1:]]
            lines.append("")
        Path(path).write_text("\n".join(lines))
        return Path(path)

    return write
