"""gm/ID tables of the sg13_lv devices, swept in ngspice."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "gmid_sweep.sp"
LIMITS = ROOT / "signoff" / "ampvane.limits.toml"
BUILD = ROOT / "build" / "gmid"

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TYPES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0)
DEFAULT_VDS = 0.4
DEFAULT_VSB = 0.0
# cascode and quad sources sit above vss
SOURCE_BULK_VOLTAGES = (0.0, 0.3)
VGS_MIN = 0.1
VGS_STEP = 0.002
WORKERS = 3
QUANTITIES = ("ids", "gm", "gds", "cgs", "cgg", "cgsol", "cgdol", "vds", "vsb", "l", "w")

COLUMNS = (
    "corner", "process", "temp_c", "vdd", "type", "l_um", "w_um", "ng", "vds", "vsb", "vgs",
    "id_ua", "gm_ms", "gds_ms", "cgs_ff", "cgg_ff", "ft_ghz",
    "id_w_ua_um", "gm_id", "gm_gds", "cgs_w_ff_um",
)


class SweepError(Exception):
    pass


def key(value):
    return round(float(value), 4)


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)

    corners = []
    for entry in data.get("corner", []):
        try:
            corner = {
                "name": str(entry["name"]),
                "process": str(entry["process"]),
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
            }
        except KeyError as missing:
            raise SweepError(f"{path}: corner {entry.get('name', '?')} has no {missing}")
        if corner["process"] not in PROCESSES:
            raise SweepError(f"{path}: corner {corner['name']} has unknown process {corner['process']}")
        corners.append(corner)

    if not corners:
        raise SweepError(f"{path}: no [[corner]] entries")
    return corners


def deck_fingers():
    fingers = {}
    for device_type in TYPES:
        match = re.search(rf"^X{device_type[0]}\s.*\bsg13_lv_{device_type}\b.*\bng=(\d+)", DECK.read_text(), re.MULTILINE)
        if not match:
            raise SweepError(f"{DECK}: no ng on the {device_type} reference device")
        fingers[device_type] = int(match.group(1))
    return fingers


def table_path(corner_name, device_type):
    return BUILD / f"{corner_name}_{device_type}.csv"


# ngspice runs

def fill_deck(corner, grid, vgs_max):
    text = DECK.read_text()
    tokens = {
        "<process>": corner["process"],
        "<temp>": f"{corner['temp']:g}",
        "<lengths>": " ".join(f"{length:g}" for length in grid["lengths"]),
        "<drain_voltages>": " ".join(f"{vds:g}" for vds in grid["drain_voltages"]),
        "<source_bulk_voltages>": " ".join(f"{vsb:g}" for vsb in grid["source_bulk_voltages"]),
        "<vgs_min>": f"{VGS_MIN:g}",
        "<vgs_max>": f"{vgs_max:g}",
        "<vgs_step>": f"{VGS_STEP:g}",
    }
    body = [line for line in text.splitlines() if not line.startswith("*")]
    for token in tokens:
        if not any(token in line for line in body):
            raise SweepError(f"{DECK}: token {token} not found")
        text = text.replace(token, tokens[token])
    return text


def run_ngspice(run_dir, deck_text, deck_name):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"{spiceinit} not found")

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / deck_name).write_text(deck_text)
    shutil.copy(spiceinit, run_dir / ".spiceinit")

    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(
        ["ngspice", "-b", deck_name], cwd=run_dir, env=environment,
        capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SweepError(f"ngspice failed in {run_dir}: {first}")
    return log


def run_corner(corner, grid, vgs_max):
    run_dir = BUILD / "run" / corner["name"]
    run_ngspice(run_dir, fill_deck(corner, grid, vgs_max), "gmid_sweep.sp")
    return parse_sweep(run_dir / "sweep.txt", corner, grid, vgs_max)


# wrdata output

def parse_sweep(path, corner, grid, vgs_max):
    if not path.is_file():
        raise SweepError(f"{path} not written")

    pattern = re.compile(r"@n\.x([np])\.nsg13_lv_[np]mos\[(\w+)\]")
    fingers = deck_fingers()
    columns = None
    rows = {device_type: [] for device_type in TYPES}
    floor = {}
    above_floor = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v-sweep":
            columns = {}
            for index, name in enumerate(fields[1:], 1):
                match = pattern.fullmatch(name)
                if not match:
                    raise SweepError(f"{path}:{number}: unexpected vector {name}")
                device_type = "nmos" if match.group(1) == "n" else "pmos"
                columns[(device_type, match.group(2))] = index
            missing = [f"{device_type}[{quantity}]" for device_type in TYPES for quantity in QUANTITIES
                       if (device_type, quantity) not in columns]
            if missing:
                raise SweepError(f"{path}:{number}: vectors missing: {' '.join(missing)}")
            above_floor = {device_type: False for device_type in TYPES}
            continue
        if columns is None:
            raise SweepError(f"{path}:{number}: data before the header")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: unparsed line: {line.strip()}")
        if len(values) != len(columns) + 1 or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: bad row: {line.strip()}")
        for device_type in TYPES:
            point = {quantity: values[columns[(device_type, quantity)]] for quantity in QUANTITIES}
            vgs = abs(values[0])

            # Deep in weak inversion with the bulk reverse biased, leakage can make gm negative.
            # Such points are dropped while they lead a sweep and are an error anywhere else.
            if min(point["ids"], point["gm"], point["gds"]) <= 0:
                if above_floor[device_type]:
                    raise SweepError(
                        f"{path}:{number}: {device_type} ID, gm or gds not positive at VGS {vgs:g} V"
                    )
                bias = (device_type, key(point["l"] * 1e6), key(abs(point["vds"])), key(abs(point["vsb"])))
                floor[bias] = floor.get(bias, 0) + 1
                continue
            above_floor[device_type] = True
            rows[device_type].append(table_row(corner, device_type, fingers[device_type], vgs, point))

    # points per bias
    points = round((vgs_max - VGS_MIN) / VGS_STEP) + 1
    for device_type in TYPES:
        counts = {}
        for row in rows[device_type]:
            bias = (key(row["l_um"]), key(row["vds"]), key(row["vsb"]))
            counts[bias] = counts.get(bias, 0) + 1
        for bias in grid_points(grid):
            dropped = floor.get((device_type, *bias), 0)
            found = counts.get(bias, 0) + dropped
            if found != points or dropped > points // 2:
                raise SweepError(
                    f"{path}: {device_type} L {bias[0]:g} um VDS {bias[1]:g} V VSB {bias[2]:g} V "
                    f"has {found} points, expected {points}, {dropped} of them below the leakage floor"
                )
    return rows


def table_row(corner, device_type, ng, vgs, point):
    w_um = point["w"] * 1e6
    id_ua = point["ids"] * 1e6
    gm_ms = point["gm"] * 1e3
    gds_ms = point["gds"] * 1e3

    # PSP reports the overlap capacitances apart, so they are added here.
    cgs_ff = (point["cgs"] + point["cgsol"]) * 1e15
    cgg_ff = (point["cgg"] + point["cgsol"] + point["cgdol"]) * 1e15

    return {
        "corner": corner["name"],
        "process": corner["process"],
        "temp_c": corner["temp"],
        "vdd": corner["vdd"],
        "type": device_type,
        "l_um": key(point["l"] * 1e6),
        "w_um": w_um,
        "ng": ng,
        "vds": key(abs(point["vds"])),
        "vsb": key(abs(point["vsb"])),
        "vgs": round(vgs, 6),
        "id_ua": id_ua,
        "gm_ms": gm_ms,
        "gds_ms": gds_ms,
        "cgs_ff": cgs_ff,
        "cgg_ff": cgg_ff,
        "ft_ghz": gm_ms * 1e-3 / (2 * math.pi * cgg_ff * 1e-15) / 1e9,
        "id_w_ua_um": id_ua / w_um,
        "gm_id": gm_ms * 1e3 / id_ua,
        "gm_gds": gm_ms / gds_ms,
        "cgs_w_ff_um": cgs_ff / w_um,
    }


# Table files

def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.9g}" if isinstance(row[name], float) else row[name])
                             for name in COLUMNS})
    temporary.replace(path)


def read_table(path):
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SweepError(f"{path}: columns differ from {', '.join(COLUMNS)}")
        for number, record in enumerate(reader, 2):
            try:
                row = {name: float(record[name]) for name in COLUMNS if name not in ("corner", "process", "type")}
            except (TypeError, ValueError):
                raise SweepError(f"{path}:{number}: unparsed row")
            row.update(corner=record["corner"], process=record["process"], type=record["type"])
            row["l_um"] = key(row["l_um"])
            row["vds"] = key(row["vds"])
            row["vsb"] = key(row["vsb"])
            rows.append(row)
    if not rows:
        raise SweepError(f"{path}: empty")
    return rows


def grid_points(grid):
    return [(length, vds, vsb) for length in grid["lengths"] for vds in grid["drain_voltages"]
            for vsb in grid["source_bulk_voltages"]]


def current_table(corner, device_type, grid):
    path = table_path(corner["name"], device_type)
    if not path.is_file():
        return "missing", None
    if path.stat().st_mtime < DECK.stat().st_mtime:
        return "older than the deck", None
    try:
        rows = read_table(path)
    except SweepError as error:
        return str(error), None
    first = rows[0]
    if (first["process"], first["temp_c"], first["vdd"]) != (corner["process"], corner["temp"], corner["vdd"]):
        return "corner settings changed", None
    have = {(row["l_um"], row["vds"], row["vsb"]) for row in rows}
    if any(bias not in have for bias in grid_points(grid)):
        return "lacks a length, drain voltage or source-bulk voltage", None
    return None, rows


# Sweep

def sweep(corners, grid, vgs_max, log=print):
    log(f"gm/ID sweep: {', '.join(corner['name'] for corner in corners)}; "
        f"L {' '.join(f'{length:g}' for length in grid['lengths'])} um; "
        f"VDS {' '.join(f'{vds:g}' for vds in grid['drain_voltages'])} V; "
        f"VSB {' '.join(f'{vsb:g}' for vsb in grid['source_bulk_voltages'])} V")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(corner, pool.submit(run_corner, corner, grid, vgs_max)) for corner in corners]
        results = [(corner, job.result()) for corner, job in jobs]

    for corner, rows in results:
        for device_type in TYPES:
            write_table(table_path(corner["name"], device_type), rows[device_type])


def ensure_tables(lengths=(), drain_voltages=(), source_bulk_voltages=(), force=False, log=print):
    corners = load_corners()
    grid = {
        "lengths": sorted({key(length) for length in (*LENGTHS_UM, *lengths)}),
        "drain_voltages": sorted({key(vds) for vds in (DEFAULT_VDS, *drain_voltages)}),
        "source_bulk_voltages": sorted({key(vsb) for vsb in (*SOURCE_BULK_VOLTAGES, *source_bulk_voltages)}),
    }

    tables = {}
    stale = []
    for corner in corners:
        for device_type in TYPES:
            reason, rows = ("forced", None) if force else current_table(corner, device_type, grid)
            if reason:
                log(f"table {corner['name']}_{device_type}: {reason}")
                stale.append(corner)
                break
            tables[(corner["name"], device_type)] = rows

    if stale:
        sweep(stale, grid, max(corner["vdd"] for corner in corners), log)
        for corner in stale:
            for device_type in TYPES:
                tables[(corner["name"], device_type)] = read_table(table_path(corner["name"], device_type))
    return corners, tables


def main():
    parser = argparse.ArgumentParser(description="Sweep the gm/ID tables into build/gmid")
    parser.add_argument("--force", action="store_true", help="sweep even when the tables are current")
    parser.add_argument("--vds", type=float, nargs="*", default=[], help="drain voltages besides 0.4 V")
    parser.add_argument("--vsb", type=float, nargs="*", default=[], help="source-bulk voltages besides 0 and 0.3 V")
    parser.add_argument("--lengths", type=float, nargs="*", default=[], help="lengths in um besides the standard set")
    arguments = parser.parse_args()
    try:
        ensure_tables(arguments.lengths, arguments.vds, arguments.vsb, arguments.force)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
