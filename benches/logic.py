"""Logic bench: the tank-code register against its testbench model in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tank_code_register.sv", ROOT / "benches" / "logic_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^\s*(failures|unknown_outputs)\s*=(.*)$")
COUNT = re.compile(r"^\s*(\d+)\s*$")
SHOWN_FAILURES = 20

# hung tool guard
COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """The two counts printed by the testbench, each on exactly one line."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"'{name} = ' is printed more than once")
        number = COUNT.match(value)
        if not number:
            raise BenchError(f"cannot read a count in '{line.strip()}'")
        values[name] = int(number.group(1))

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"the testbench printed no {' or '.join(missing)} line")
    return values


def run_tool(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not finish within {timeout} s") from None
    log = folder / f"{Path(command[0]).name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit code {result.returncode}, see {log}:\n"
                         f"{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def run_bench(folder):
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    absent = [name for name, path in tools.items() if path is None]
    if absent:
        raise BenchError(f"{' and '.join(absent)} not on PATH, so the logic bench cannot run")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic.vvp"
    image.unlink(missing_ok=True)

    run_tool([tools["iverilog"], "-g2012", "-o", str(image), *map(str, SOURCES)],
             folder, COMPILE_TIMEOUT, "iverilog")
    output = run_tool([tools["vvp"], "-n", str(image)], folder, RUN_TIMEOUT, "vvp")

    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"... and {len(failed) - SHOWN_FAILURES} more in {folder / 'vvp.log'}", file=sys.stderr)
    return parse_figures(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder
    if not folder:
        parser.error("give a work folder, or set SIGNOFF_DIR")

    try:
        values = run_bench(Path(folder).resolve())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
