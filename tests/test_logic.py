import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from logic import BenchError, parse_figures  # noqa: E402


def run_bench(root, folder, path=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(root / "benches" / "logic.py"), str(folder)],
                          capture_output=True, text=True, env=environment)


def printed(result):
    assert result.returncode == 0, result.stderr
    return parse_figures(result.stdout)


def require_tools(*names):
    for name in names:
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH; the logic tests cannot run")


# figure parsing
def test_good_output():
    text = (CASES / "logic_good.log").read_text()
    assert parse_figures(text) == {"failures": 1, "unknown_outputs": 0}


@pytest.mark.parametrize(
    "case, message",
    [
        ("logic_missing.log", "no unknown_outputs line"),
        ("logic_garbled.log", "cannot read a count"),
        ("logic_duplicated.log", "more than once"),
    ],
)
def test_bad_output_raises(case, message):
    with pytest.raises(BenchError, match=message):
        parse_figures((CASES / case).read_text())


def test_empty_output_raises():
    with pytest.raises(BenchError, match="no failures or unknown_outputs line"):
        parse_figures("")


# whole bench
def test_clean_register_passes(tmp_path):
    require_tools("iverilog", "vvp")
    assert printed(run_bench(ROOT, tmp_path)) == {"failures": 0, "unknown_outputs": 0}


def test_missing_simulator_fails(tmp_path):
    result = run_bench(ROOT, tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "not on PATH" in result.stderr
    assert "failures" not in result.stdout


def scratch_copy(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    for name in ("logic.py", "logic_tb.sv"):
        shutil.copy(ROOT / "benches" / name, copy / "benches")
    return copy


def mutate(copy, old, new):
    source = copy / "rtl" / "tank_code_register.sv"
    text = source.read_text()
    assert text.count(old) == 1, f"'{old}' is not in the register exactly once"
    source.write_text(text.replace(old, new))


def test_bit_order_fault_is_caught(tmp_path):
    require_tools("iverilog", "vvp", "patch")
    copy = scratch_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "register_lsb_first.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    result = run_bench(copy, tmp_path / "work")
    assert printed(result)["failures"] > 0
    assert "FAIL code 3 trim 6 shifted code[3] first, after le" in result.stderr


def test_swapped_fields_are_caught(tmp_path):
    require_tools("iverilog", "vvp")
    copy = scratch_copy(tmp_path)
    mutate(copy, "code <= shift[6:3];", "code <= shift[3:0];")
    mutate(copy, "trim <= shift[2:0];", "trim <= shift[6:4];")

    result = run_bench(copy, tmp_path / "work")
    assert printed(result)["failures"] > 0
    assert "FAIL code 3 trim 6 shifted code[3] first, after le" in result.stderr


def test_wrong_trim_reset_is_caught(tmp_path):
    require_tools("iverilog", "vvp")
    copy = scratch_copy(tmp_path)
    mutate(copy, "localparam logic [2:0] RESET_TRIM = 3'b100;", "localparam logic [2:0] RESET_TRIM = 3'b000;")

    result = run_bench(copy, tmp_path / "work")
    assert printed(result)["failures"] > 0
    assert "FAIL power-up, during reset" in result.stderr


def test_unreset_trim_counts_unknown_outputs(tmp_path):
    require_tools("iverilog", "vvp")
    copy = scratch_copy(tmp_path)
    mutate(copy, "trim <= RESET_TRIM;", "")

    figures = printed(run_bench(copy, tmp_path / "work"))
    assert figures["unknown_outputs"] > 0


def test_reset_that_reloads_on_release_is_caught(tmp_path):
    require_tools("iverilog", "vvp")
    copy = scratch_copy(tmp_path)
    # a latch that follows le while it is high reloads the outputs as rst_n rises
    mutate(copy, "always_ff @(posedge le or negedge rst_n) begin",
           "always @(le or rst_n or shift) begin")
    mutate(copy, "end else begin\n            code", "end else if (le) begin\n            code")

    result = run_bench(copy, tmp_path / "work")
    assert printed(result)["failures"] > 0
    assert "FAIL reset while le is high, after reset" in result.stderr
