"""Flow bench for the tank-code register."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "tank_code_register"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\S+) (partially )?unannotated drivers\.\n((?:[ \t]+\S+\n)*)",
                         re.MULTILINE)
UNCONNECTED = re.compile(r"^unconnected driver (\S+)\s*$", re.MULTILINE)
CLOCK = re.compile(r"^create_clock\b.*?-period\s+(\S+)", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\b(.*)$", re.MULTILINE)
LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$", re.MULTILINE)

STA_SCRIPT = """\
{liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical -filter "direction == output" *] {{
  if {{[get_nets -quiet -of_objects $pin] in {{"" NULL}}}} {{
    puts "unconnected driver [get_full_name $pin]"
  }}
}}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4
"""


class FlowError(RuntimeError):
    pass


def folder(kind):
    return WORK_HOME / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable number '{text}' in {where}") from None
    if not math.isfinite(value):
        raise FlowError(f"{where} gives {text}, so nothing was timed or counted")
    return value


def count(text, where):
    value = number(text, where)
    if value < 0 or value != int(value):
        raise FlowError(f"'{text}' in {where} is not a count")
    return int(value)


def last_count(pattern, text, where):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"{where} has no line matching '{pattern.pattern}'")
    return count(found[-1], where)


# Routing

def drc_violations(text, where="the DRC report"):
    """Entries of the detailed router's DRC report, which is empty when clean."""
    entries = len(DRC_ENTRY.findall(text))
    if entries == 0 and text.strip():
        raise FlowError(f"{where} holds text but no violation entries")
    return entries


def route_log_violations(text, where="the routing log"):
    """Last DRC count of the detailed router and nets of its last antenna check."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError(f"{where} does not show detailed routing complete")
    return (last_count(ROUTE_VIOLATIONS, text, where),
            last_count(ANTENNA_NETS, text, where))


def routing_violations(drc_text, log_text):
    drc = drc_violations(drc_text)
    logged, antenna_nets = route_log_violations(log_text)
    if drc != logged:
        raise FlowError(f"the DRC report lists {drc} violations and the routing log {logged}")
    return drc + antenna_nets


# Constraints as applied

def clock_period(sdc_text, where="the final SDC"):
    """Period of the first clock."""
    periods = CLOCK.findall(sdc_text)
    if not periods:
        raise FlowError(f"{where} creates no clock")
    return number(periods[0], where)


def derate_percent(sdc_text, where="the final SDC"):
    """Smallest global derate on cell and net delays, early or late, in percent."""
    margins = []
    covered = set()
    for line in DERATE.findall(sdc_text):
        words = line.split()
        if "-cell_check" in words or any(word.startswith("[") for word in words):
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        values = [word for word in words if not word.startswith("-")]
        if len(sides) != 1 or len(values) != 1:
            raise FlowError(f"unreadable derate 'set_timing_derate{line}' in {where}")
        margins.append(abs(number(values[0], where) - 1) * 100)
        covered.update((sides[0], kind) for kind in kinds or ("cell_delay", "net_delay"))

    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in covered:
                raise FlowError(f"{where} sets no {side} derate on {kind.replace('_', ' ')}s")
    return round(min(margins), 6)


def corner_liberty(log_text, where="the final report log"):
    """Liberty files that the flow read for each corner."""
    files = {}
    for corner, path in LIBERTY.findall(log_text):
        files.setdefault(corner, []).append(path)
    for corner in CORNERS:
        if corner not in files:
            raise FlowError(f"{where} reads no Liberty for the {corner} corner")
    return files


# Timing

def worst_slacks(text, where="the timing report"):
    """Setup and hold slack (ns) of one corner's report."""
    summaries = UNANNOTATED.findall(text)
    if len(summaries) != 2:
        raise FlowError(f"{where} has no parasitic annotation summary")
    # CTS dummy loads drive no net, so they have nothing to annotate.
    unconnected = set(UNCONNECTED.findall(text))
    for found, partial, names in summaries:
        kind = "partially unannotated" if partial else "unannotated"
        listed = names.split()
        if count(found, where) != len(listed):
            raise FlowError(f"{where} has {found} {kind} drivers but names {len(listed)}")
        left = [name for name in listed if partial or name not in unconnected]
        if left:
            raise FlowError(f"{where} has {len(left)} {kind} drivers ({', '.join(left[:5])})")

    slacks = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slacks:
            raise FlowError(f"{where} gives the worst {kind} slack twice")
        slacks[kind] = number(value, where)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{where} has no worst {kind} slack")
    return slacks["max"], slacks["min"]


def run_flow(flow_home):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder(kind), ignore_errors=True)
    WORK_HOME.mkdir(parents=True, exist_ok=True)

    log = WORK_HOME / "make.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK_HOME}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", "finish"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read_text(log).splitlines(keepends=True)[-15:])
        raise FlowError(f"the flow failed ({result.returncode}), see {log}:\n{tail}")


def run_sta(corner, liberty):
    """Times the routed design with one corner's Liberty loaded, as sign-off does."""
    results = folder("results")
    script = folder("reports") / f"sta_{corner}.tcl"
    report = folder("reports") / f"sta_{corner}.rpt"
    inputs = {name: results / f"6_final.{name}" for name in ("odb", "sdc", "spef")}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    script.write_text(STA_SCRIPT.format(liberty="\n".join(f"read_liberty {path}" for path in liberty), **inputs))
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    with open(report, "w") as output:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed ({result.returncode}), see {report}")
    return worst_slacks(read_text(report), report.name)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow")

    start = time.monotonic()
    run_flow(flow_home)
    print(f"flow: make finish took {time.monotonic() - start:.0f} s", file=sys.stderr)

    reports, logs, results = folder("reports"), folder("logs"), folder("results")
    violations = routing_violations(read_text(reports / "5_route_drc.rpt"),
                                    read_text(logs / "5_2_route.log"))
    final_sdc = read_text(results / "6_final.sdc")
    period = clock_period(final_sdc)
    derate = derate_percent(final_sdc)

    liberty = corner_liberty(read_text(logs / "6_report.log"))
    setup, hold = [], []
    for corner in CORNERS:
        corner_setup, corner_hold = run_sta(corner, liberty[corner])
        print(f"flow: {corner} corner setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns",
              file=sys.stderr)
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"period_ns = {period:g}")
    print(f"derate_pct = {derate:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
