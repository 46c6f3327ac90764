"""Device sizes from the gm/ID tables and sizing/budget.toml."""

import argparse
import bisect
import math
import re
import sys
import tomllib
from pathlib import Path

import gmid

BUDGET = gmid.ROOT / "sizing" / "budget.toml"
REFERENCE_CORNER = "tt"
FINGER_MAX_UM = 2.5
FINGER_MIN_UM = 0.15
CHECK_LIMIT = 0.10

TARGETS = ("gm_id", "gm_ms", "cgs_ff", "ratio_of")
REQUIRED = ("name", "block", "type", "l_um", "id_ua")
OPTIONAL = ("vds", "vsb", "finger_max_um", "note")


class BudgetError(Exception):
    pass


# Budget

def load_budget(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    devices = data.get("device", [])
    if not devices:
        raise BudgetError(f"{path}: no [[device]] entries")

    names = set()
    for index, device in enumerate(devices, 1):
        label = device.get("name", f"device {index}")
        unknown = set(device) - set(REQUIRED) - set(OPTIONAL) - set(TARGETS)
        if unknown:
            raise BudgetError(f"{path}: {label}: unknown keys {', '.join(sorted(unknown))}")
        missing = [name for name in REQUIRED if name not in device]
        if missing:
            raise BudgetError(f"{path}: {label}: missing {', '.join(missing)}")
        targets = [name for name in TARGETS if name in device]
        if len(targets) != 1:
            raise BudgetError(f"{path}: {label}: needs exactly one of {', '.join(TARGETS)}")
        if device["type"] not in gmid.TYPES:
            raise BudgetError(f"{path}: {label}: type must be nmos or pmos")
        if device["name"] in names:
            raise BudgetError(f"{path}: {label}: name used twice")
        names.add(device["name"])
        for name in ("l_um", "id_ua", "gm_id", "gm_ms", "cgs_ff", "vds", "finger_max_um"):
            if name in device and not (isinstance(device[name], (int, float)) and device[name] > 0):
                raise BudgetError(f"{path}: {label}: {name} must be a positive number")
        if "vsb" in device and not (isinstance(device["vsb"], (int, float)) and device["vsb"] >= 0):
            raise BudgetError(f"{path}: {label}: vsb must be zero or a positive number")
        device["target"] = targets[0]

    # A replica takes its drain voltage from the device it copies unless it has its own.
    by_name = {device["name"]: device for device in devices}
    for device in devices:
        if device["target"] != "ratio_of":
            continue
        reference = by_name.get(device["ratio_of"])
        if reference is None or reference is device:
            raise BudgetError(f"{path}: {device['name']}: ratio_of names no other device")
        if reference["target"] == "ratio_of":
            raise BudgetError(f"{path}: {device['name']}: ratio_of chains are not supported")
        if (reference["type"], gmid.key(reference["l_um"])) != (device["type"], gmid.key(device["l_um"])):
            raise BudgetError(f"{path}: {device['name']}: ratio_of needs the same type and L as {reference['name']}")
        device.setdefault("vds", reference.get("vds", gmid.DEFAULT_VDS))

    for device in devices:
        device.setdefault("vds", gmid.DEFAULT_VDS)
        device.setdefault("vsb", gmid.DEFAULT_VSB)
        device.setdefault("finger_max_um", FINGER_MAX_UM)
    return devices


# Table curves

class Curve:
    def __init__(self, rows, label):
        self.label = label
        self.rows = sorted(rows, key=lambda row: row["vgs"])
        self.vgs = [row["vgs"] for row in self.rows]
        if len(self.rows) < 2:
            raise gmid.SweepError(f"{label}: fewer than two points")

        # drop the weak-inversion tail
        peak = max(range(len(self.rows)), key=lambda i: self.rows[i]["gm_id"])
        end = peak
        while end + 1 < len(self.rows) and self.rows[end + 1]["gm_id"] < self.rows[end]["gm_id"]:
            end += 1
        self.branch = range(peak, end + 1)
        self.full = range(len(self.rows))

    def at(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise gmid.SweepError(f"{self.label}: VGS {vgs:.4f} V outside the sweep")
        i = min(bisect.bisect_right(self.vgs, vgs) - 1, len(self.vgs) - 2)
        low, high = self.rows[i], self.rows[i + 1]
        fraction = (vgs - self.vgs[i]) / (self.vgs[i + 1] - self.vgs[i])
        point = {name: low[name] + fraction * (high[name] - low[name])
                 for name in ("gm_id", "gm_gds", "cgs_w_ff_um", "ft_ghz")}
        point["id_w_ua_um"] = math.exp(math.log(low["id_w_ua_um"])
                                       + fraction * (math.log(high["id_w_ua_um"]) - math.log(low["id_w_ua_um"])))
        point["vgs"] = vgs
        return point

    def span(self, value_of, indices):
        values = [value_of(self.rows[i]) for i in indices]
        return min(values), max(values)

    def solve(self, value_of, target, indices):
        indices = list(indices)
        for i, j in zip(indices, indices[1:]):
            low, high = value_of(self.rows[i]), value_of(self.rows[j])
            if low != high and (low - target) * (high - target) <= 0:
                fraction = (target - low) / (high - low)
                return self.at(self.vgs[i] + fraction * (self.vgs[j] - self.vgs[i]))
        return None


def log_density(row):
    return math.log(row["id_w_ua_um"])


def cgs_per_current(row):
    return row["cgs_w_ff_um"] / row["id_w_ua_um"]


def curves_for(tables, corner_name):
    curves = {}
    for (name, device_type), rows in tables.items():
        if name != corner_name:
            continue
        groups = {}
        for row in rows:
            groups.setdefault((row["l_um"], row["vds"], row["vsb"]), []).append(row)
        for (length, vds, vsb), group in groups.items():
            label = f"{corner_name} {device_type} L {length:g} um VDS {vds:g} V VSB {vsb:g} V"
            curves[(device_type, length, vds, vsb)] = Curve(group, label)
    return curves


def curve_of(curves, device):
    found = curves.get((device["type"], gmid.key(device["l_um"]), gmid.key(device["vds"]),
                        gmid.key(device["vsb"])))
    if found is None:
        raise gmid.SweepError(f"no table for {device['name']}: {device['type']} L {device['l_um']:g} um "
                              f"VDS {device['vds']:g} V VSB {device['vsb']:g} V")
    return found


# Sizing at the reference corner

def fingers(width, finger_max):
    ng = max(1, math.ceil(width / finger_max - 1e-9))
    if ng > 1 and ng % 2:
        ng += 1
    finger = round(width / ng, 2)
    return ng, finger


def target_point(device, curve, sized):
    id_ua = device["id_ua"]
    target = device["target"]

    if target in ("gm_id", "gm_ms"):
        gm_id = device["gm_id"] if target == "gm_id" else device["gm_ms"] * 1e3 / id_ua
        point = curve.solve(lambda row: row["gm_id"], gm_id, curve.branch)
        if point is None:
            low, high = curve.span(lambda row: row["gm_id"], curve.branch)
            return None, f"gm/ID {gm_id:.2f} outside the table, {low:.2f} to {high:.2f}"
        return point, None

    if target == "cgs_ff":
        ratio = device["cgs_ff"] / id_ua
        point = curve.solve(cgs_per_current, ratio, curve.branch)
        if point is None:
            low, high = curve.span(cgs_per_current, curve.branch)
            return None, (f"Cgs {device['cgs_ff']:g} fF out of reach at {id_ua:g} uA, "
                          f"table gives {low * id_ua:.0f} to {high * id_ua:.0f} fF")
        return point, None

    reference = sized[device["ratio_of"]]
    if reference["problem"]:
        return None, f"{device['ratio_of']} is not sized"
    density = reference["id_ua"] / reference["w_um"]
    point = curve.solve(log_density, math.log(density), curve.full)
    if point is None:
        return None, f"ID/W {density:.3g} uA/um of {device['ratio_of']} outside the table"
    return point, None


def size_device(device, curve, sized):
    result = {name: device[name] for name in ("name", "block", "type", "l_um", "id_ua", "vds", "vsb")}
    result.update(problem=None, target=device["target"])

    point, problem = target_point(device, curve, sized)
    if problem:
        result["problem"] = problem
        return result

    if device["target"] == "ratio_of":
        reference = sized[device["ratio_of"]]
        width = reference["w_um"] * device["id_ua"] / reference["id_ua"]
    else:
        width = device["id_ua"] / point["id_w_ua_um"]
    ng, finger = fingers(width, device["finger_max_um"])
    if finger < FINGER_MIN_UM:
        result["problem"] = f"W {width:.3f} um needs a finger below {FINGER_MIN_UM} um"
        return result
    width = round(ng * finger, 2)

    # Figures are taken again at the rounded width, where the device really sits.
    actual = curve.solve(log_density, math.log(device["id_ua"] / width), curve.full)
    if actual is None:
        result["problem"] = f"ID/W at W {width:.2f} um outside the table"
        return result

    result.update(
        w_um=width, ng=ng, finger_um=finger, vgs=actual["vgs"], gm_id=actual["gm_id"],
        gm_ms=actual["gm_id"] * device["id_ua"] * 1e-3, ft_ghz=actual["ft_ghz"],
        gm_gds=actual["gm_gds"], cgs_ff=actual["cgs_w_ff_um"] * width,
    )
    return result


def size_all(devices, curves):
    sized = {}
    ordered = ([device for device in devices if device["target"] != "ratio_of"]
               + [device for device in devices if device["target"] == "ratio_of"])
    for device in ordered:
        sized[device["name"]] = size_device(device, curve_of(curves, device), sized)
    return [sized[device["name"]] for device in devices]


def at_corner(result, curve, corner):
    density = result["id_ua"] / result["w_um"]
    point = curve.solve(log_density, math.log(density), curve.full)
    if point is None:
        return {"problem": f"ID/W {density:.3g} uA/um beyond the sweep"}
    note = f"VGS above vdd {corner['vdd']:g} V" if point["vgs"] > corner["vdd"] else ""
    return {
        "problem": None, "vgs": point["vgs"], "gm_ms": point["gm_id"] * result["id_ua"] * 1e-3,
        "ft_ghz": point["ft_ghz"], "note": note,
    }


# Printing

def print_table(headers, rows):
    widths = [max(len(header), *(len(row[i]) for row in rows)) for i, header in enumerate(headers)]
    numeric = [all(re.fullmatch(r"[-+0-9.]*", row[i]) for row in rows) for i in range(len(headers))]

    def line(cells):
        parts = [cell.rjust(width) if right else cell.ljust(width)
                 for cell, width, right in zip(cells, widths, numeric)]
        return "  ".join(parts).rstrip()

    print(line(headers))
    print(line(["-" * width for width in widths]))
    for row in rows:
        print(line(row))


def sizing_rows(results):
    rows = []
    for result in results:
        head = [result["name"], result["block"], result["type"], f"{result['l_um']:.2f}", f"{result['id_ua']:g}",
                f"{result['vsb']:g}"]
        if result["problem"]:
            rows.append(head + [""] * 9 + [f"error: {result['problem']}"])
            continue
        rows.append(head + [
            f"{result['gm_id']:.2f}", f"{result['w_um']:.2f}", f"{result['ng']}", f"{result['finger_um']:.2f}",
            f"{result['gm_ms']:.2f}", f"{result['vgs']:.3f}", f"{result['ft_ghz']:.1f}", f"{result['gm_gds']:.1f}",
            f"{result['cgs_ff']:.1f}", "ok",
        ])
    return rows


SIZING_HEADERS = ["device", "block", "type", "L um", "ID uA", "VSB V", "gm/ID", "W um", "ng", "W/ng um",
                  "gm mS", "VGS V", "fT GHz", "gm/gds", "Cgs fF", "status"]


def corner_rows(results, corners, tables):
    rows = []
    failures = 0
    for corner in corners:
        if corner["name"] == REFERENCE_CORNER:
            continue
        curves = curves_for(tables, corner["name"])
        for result in results:
            if result["problem"]:
                continue
            figures = at_corner(result, curve_of(curves, result), corner)
            head = [result["name"], corner["name"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}"]
            if figures["problem"]:
                failures += 1
                rows.append(head + [""] * 5 + [f"error: {figures['problem']}"])
                continue
            change = 100 * (figures["gm_ms"] / result["gm_ms"] - 1)
            rows.append(head + [
                f"{figures['vgs']:.3f}", f"{figures['vgs'] - result['vgs']:+.3f}", f"{figures['gm_ms']:.2f}",
                f"{change:+.1f}", f"{figures['ft_ghz']:.1f}", figures["note"] or "ok",
            ])
    return rows, failures


CORNER_HEADERS = ["device", "corner", "vdd V", "temp C", "VGS V", "dVGS V", "gm mS", "dgm %", "fT GHz", "status"]


# Check by simulation

def check_deck(results, corner):
    lines = [
        f"gm/ID sizing check at {corner['name']}",
        "",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        "",
    ]
    vectors = []
    for index, result in enumerate(results, 1):
        sign = 1 if result["type"] == "nmos" else -1
        source = result["vsb"]
        lines += [
            f"* {result['name']}",
            f"Vs{index} s{index} 0 {sign * source:.4f}",
            f"Vd{index} d{index} 0 {sign * (source + result['vds']):.4f}",
            f"Vg{index} g{index} 0 {sign * (source + result['vgs']):.6f}",
            f"X{index} d{index} g{index} s{index} 0 sg13_lv_{result['type']} w={result['w_um']:.2f}u "
            f"l={result['l_um']:g}u ng={result['ng']}",
            "",
        ]
        vectors += [f"@n.x{index}.nsg13_lv_{result['type']}[{quantity}]"
                    for quantity in ("ids", "gm", "cgs", "cgsol")]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {vector}" for vector in vectors]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), vectors


def check(results, corners):
    corner = next(each for each in corners if each["name"] == REFERENCE_CORNER)
    sized = [result for result in results if not result["problem"]]
    if not sized:
        raise gmid.SweepError("no sized device to check")

    text, vectors = check_deck(sized, corner)
    log = gmid.run_ngspice(gmid.BUILD / "check", text, "check.sp")
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [vector for vector in vectors if vector not in values]
    if missing:
        raise gmid.SweepError(f"check run printed no {missing[0]}")

    rows = []
    failures = 0
    for index, result in enumerate(sized, 1):
        prefix = f"@n.x{index}.nsg13_lv_{result['type']}"
        id_ua = values[f"{prefix}[ids]"] * 1e6
        gm_ms = values[f"{prefix}[gm]"] * 1e3
        cgs_ff = (values[f"{prefix}[cgs]"] + values[f"{prefix}[cgsol]"]) * 1e15

        if result["target"] == "gm_id":
            gm_budget = result["budget"] * result["id_ua"] * 1e-3
        elif result["target"] == "gm_ms":
            gm_budget = result["budget"]
        else:
            gm_budget = result["gm_ms"]
        cgs_budget = result["budget"] if result["target"] == "cgs_ff" else result["cgs_ff"]

        errors = {
            "id": id_ua / result["id_ua"] - 1,
            "gm": gm_ms / gm_budget - 1,
            "cgs": cgs_ff / cgs_budget - 1,
        }
        judged = ["id", "gm"] + (["cgs"] if result["target"] == "cgs_ff" else [])
        worst = max(abs(errors[name]) for name in judged)
        status = "ok" if worst <= CHECK_LIMIT else f"error: over {100 * CHECK_LIMIT:g}%"
        failures += worst > CHECK_LIMIT
        rows.append([
            result["name"], f"{result['w_um']:.2f}", f"{result['ng']}", f"{result['vgs']:.4f}",
            f"{id_ua:.1f}", f"{100 * errors['id']:+.2f}", f"{gm_ms:.3f}", f"{100 * errors['gm']:+.2f}",
            f"{cgs_ff:.1f}", f"{100 * errors['cgs']:+.2f}", status,
        ])
    return rows, failures


CHECK_HEADERS = ["device", "W um", "ng", "VGS V", "ID uA", "ID err %", "gm mS", "gm err %",
                 "Cgs fF", "Cgs err %", "status"]


def main():
    parser = argparse.ArgumentParser(description="Size devices from the gm/ID tables")
    parser.add_argument("--budget", type=Path, default=BUDGET, help="device budget file")
    parser.add_argument("--check", action="store_true", help="simulate each sized device at its bias point")
    parser.add_argument("--sweep", action="store_true", help="sweep the tables even when current")
    arguments = parser.parse_args()

    try:
        devices = load_budget(arguments.budget)
        corners, tables = gmid.ensure_tables(
            lengths=[device["l_um"] for device in devices],
            drain_voltages=[device["vds"] for device in devices],
            source_bulk_voltages=[device["vsb"] for device in devices],
            force=arguments.sweep,
            log=lambda text: print(text, file=sys.stderr),
        )
        if not any(corner["name"] == REFERENCE_CORNER for corner in corners):
            raise gmid.SweepError(f"no {REFERENCE_CORNER} corner in {gmid.LIMITS}")

        results = size_all(devices, curves_for(tables, REFERENCE_CORNER))
        for device, result in zip(devices, results):
            result["budget"] = device[device["target"]]
        failures = sum(1 for result in results if result["problem"])

        print(f"Sizes at {REFERENCE_CORNER}, W/ng at most the finger limit, bulk at vss or vdd")
        print_table(SIZING_HEADERS, sizing_rows(results))
        print()

        print(f"Same W and ID at the other corners, change against {REFERENCE_CORNER}")
        rows, corner_failures = corner_rows(results, corners, tables)
        print_table(CORNER_HEADERS, rows)
        failures += corner_failures

        if arguments.check:
            print()
            print(f"Simulated at the table VGS, {REFERENCE_CORNER}, against the budget")
            rows, check_failures = check(results, corners)
            print_table(CHECK_HEADERS, rows)
            failures += check_failures
    except (gmid.SweepError, BudgetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if failures:
        print(f"\n{failures} row(s) in error", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
