"""Headroom of every MOS device over one LO period at the locked corners; writes doc/headroom.md."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import (WORK, circuit_state, commit_of, finish, generated_header, minutes,  # noqa: E402
                       netlist_of, run_signoff, scratch_config)
from rfmeas import find_plot, read_raw  # noqa: E402
from startup_post import MOS_CELLS, TOP_CELL, TOP_PATH, instance_nodes, read_subcircuits  # noqa: E402

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
# the bank's switches and inverters work as switches, so they are left out; a block not named
# here is listed under its instance name
SKIPPED_INSTANCES = ("xbank",)
BLOCK_OF_INSTANCE = {"xlna": "LNA", "xbuf": "buffer", "xmix": "mixer", "xbias": "bias"}
LO_PERIOD = 1 / 4.5e9
TARGET_MV = 100.0
MARGINS_FILE = "margins.csv"


def mos_devices():
    """(block, path, PSP instance) of every MOS device in the listed blocks of rx."""
    cells = read_subcircuits()
    found = []

    def walk(instances, path, block):
        for words in instances:
            if not words[0].startswith("x"):
                continue
            _, child = instance_nodes(words)
            here = f"{path}.{words[0]}"
            if child in MOS_CELLS:
                found.append((block, here, f"n.{here}.{MOS_CELLS[child]}"))
            elif child in cells:
                walk(cells[child][1], here, block)

    for words in cells[TOP_CELL][1]:
        name = words[0]
        if name not in SKIPPED_INSTANCES:
            walk([words], TOP_PATH, BLOCK_OF_INSTANCE.get(name, name))
    missing = set(BLOCK_OF_INSTANCE.values()) - {block for block, _, _ in found}
    if missing:
        raise RuntimeError(f"no MOS device found in {', '.join(sorted(missing))}")
    return found


def save_script(devices):
    names = " ".join(f'"@{instance}[{value}]"' for _, _, instance in devices for value in ("vds", "vdss"))
    return f"*ng_script\n.control\nset headroom_probes = ( {names} )\n.endc\n"


def post(folder):
    plot = find_plot(read_raw(folder / "headroom.raw"), "Transient")
    t = plot.scale
    stop = float(t[-1])
    inside = t >= stop - LO_PERIOD
    if inside.sum() < 20:
        raise ValueError("the record holds too few points in its last LO period")
    rows = []
    for block, path, instance in mos_devices():
        # PSP gives vds and vdss of either type with the sign of an NMOS in forward operation
        vds = np.real(plot.vector(f"@{instance}[vds]"))[inside]
        vdss = np.real(plot.vector(f"@{instance}[vdss]"))[inside]
        margin = vds - vdss
        index = int(np.argmin(margin))
        rows.append((block, path, 1e3 * float(margin[index]), 1e3 * float(vds[index]), 1e3 * float(vdss[index])))
    with open(folder / MARGINS_FILE, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["block", "device", "margin_mv", "vds_mv", "vdss_mv"])
        writer.writerows(rows)
    worst = min(rows, key=lambda row: row[2])
    for block, path, margin, _, _ in rows:
        print(f"{block} {path}: least margin {margin:.1f} mV")
    print(f"least margin at {worst[1]}")
    print(f"margin_min_mv = {worst[2]:.2f}")
    print(f"under_target = {sum(row[2] < TARGET_MV for row in rows)}")


def read_margins(path):
    with open(path, newline="") as stream:
        return {row["device"]: row for row in csv.DictReader(stream)}


def main():
    if sys.argv[1:2] == ["--saves"]:
        # ngspice takes '>' on a shell line as its own redirection, so the file is named here
        Path(sys.argv[2]).write_text(save_script(mos_devices()))
        return
    if sys.argv[1:2] == ["--post"]:
        post(Path(os.environ["SIGNOFF_DIR"]))
        return

    work = WORK / "headroom"
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / "headroom.toml", bench="headroom")
    out = work / "runs"
    printout, seconds = run_signoff(config, ["headroom"], out, corners=list(LOCKED), schematic=True)
    netlist = netlist_of(printout)

    margins = {}
    failed = []
    for corner in LOCKED:
        path = out / "spec" / "headroom" / corner / MARGINS_FILE
        if path.exists():
            margins[corner] = read_margins(path)
        else:
            failed.append(corner)
    devices = mos_devices()

    header = ["Block", "Device", *LOCKED, "Least"]
    rows = []
    short = []
    for block, device, _ in devices:
        values = [float(margins[corner][device]["margin_mv"]) if corner in margins and device in margins[corner]
                  else None for corner in LOCKED]
        known = [value for value in values if value is not None]
        least = min(known) if known else None
        if least is not None and least < TARGET_MV:
            short.append(device)
        cells = [f"{value:.0f}" if value is not None else "not run" for value in values]
        rows.append("| " + " | ".join([block, device.removeprefix(f"{TOP_PATH}."), *cells,
                                       f"{least:.0f}" if least is not None else "not run"]) + " |")
    least_all = [(float(row["margin_mv"]), corner, device) for corner, table in margins.items()
                 for device, row in table.items()]
    worst = min(least_all) if least_all else None

    text = generated_header("Headroom of the MOS devices", "make headroom", netlist, commit)
    text += (
        "\nEach figure is vds less vdsat (PSP's vdss) in mV, the least over the last LO period of a "
        "5.3 ns transient with the LO at 0 dBm and the RF port terminated, at the reset tank code. "
        f"The target is at least {TARGET_MV:.0f} mV for every device in the signal path and every bias "
        "replica. Every MOS device of the LNA, the buffer, the mixer and the bias generator is listed, "
        "including the bias core, its mirrors and the start-up device, so some rows need no saturation "
        "by design. The quad devices are switched by the LO, and their least margin falls near the LO "
        "peak, where the device that is on carries the whole tail current at a small vds. The bank's "
        "switches and inverters are left out. "
        f"The run took {minutes(seconds)}.\n\n")
    if worst:
        text += (f"The least margin is {worst[0]:.0f} mV ({worst[2].removeprefix(TOP_PATH + '.')} at {worst[1]}). "
                 f"{len(short)} of {len(devices)} devices are under {TARGET_MV:.0f} mV at some corner.\n\n")
    text += "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"
    if failed:
        text += f"\nThe bench gave no margins at {', '.join(failed)}; the logs are under build/longruns/headroom/runs/spec.\n"
    if worst:
        print(f"least margin {worst[0]:.1f} mV at {worst[1]} ({worst[2]})")
    finish("headroom", text, state, f"no margins at {', '.join(failed)}" if failed else None)


if __name__ == "__main__":
    main()
