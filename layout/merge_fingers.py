"""Merge the fingers of an extracted netlist into one device each; capacitors and other lines pass through."""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(words):
    """(drain, gate, source, bulk, model, parameters) of an X line whose model is a kit MOS, else None."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[4] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            parameters[name.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{words[0]} has no w or l")
    for name in ("w", "l", *SUMMED):
        if name in parameters:
            spice_number(parameters[name])
    for name in ("ng", "m"):
        if spice_number(parameters.get(name, "1")) != 1:
            raise NetlistError(f"{words[0]} already has {name}={parameters[name]}")
    return (*nodes, parameters)


def merge(text):
    """(netlist, fingers, devices): every group of fingers on the same four nets, model, length and width merged."""
    lines = logical_lines(text)
    subckts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise NetlistError("expected exactly one .subckt ... .ends block")

    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        words = line.split()
        inside = subckts[0] < index < ends[0]
        mos = parse_mos(words) if inside and words and words[0][0].lower() == "x" else None
        if mos is None:
            kept.append((index, line))
            continue
        drain, gate, source, bulk, model, parameters = mos
        # drain and source in either order are one device
        low, high = sorted((drain, source))
        swapped = (low, high) != (drain, source)
        others = tuple(sorted((name, value) for name, value in parameters.items()
                              if name not in SUMMED and name != "w"))
        key = (low, gate, high, bulk, model, parameters["w"], others)
        if key not in groups:
            groups[key] = {"index": index, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        drain_side, source_side = ("as", "ad") if swapped else ("ad", "as")
        drain_perimeter, source_perimeter = ("ps", "pd") if swapped else ("pd", "ps")
        group["ad"] += spice_number(parameters.get(drain_side, "0"))
        group["as"] += spice_number(parameters.get(source_side, "0"))
        group["pd"] += spice_number(parameters.get(drain_perimeter, "0"))
        group["ps"] += spice_number(parameters.get(source_perimeter, "0"))

    merged = []
    for number, key in enumerate(order):
        low, gate, high, bulk, model, width, others = key
        group = groups[key]
        count = group["count"]
        # We write m, not ng, because PSP gives the inner fingers of an ng device other edge and stress
        # terms than lone fingers (0.6 dB of chain gain), while m is an exact parallel copy.
        fields = [f"XM{number}", low, gate, high, bulk, model, f"w={width}", f"m={count}"]
        fields += [f"{name}={group[name] / count:.6g}" for name in SUMMED]
        fields += [f"{name}={value}" for name, value in others if name not in ("ng", "m")]
        merged.append((group["index"], " ".join(fields)))

    out = sorted(kept + merged, key=lambda item: item[0])
    return "\n".join(line for _, line in out) + "\n", sum(group["count"] for group in groups.values()), len(order)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = map(Path, arguments)
    if not source.is_file():
        sys.exit(f"{source} is missing; run `signoff extract signoff/mixer_core.toml` first")
    try:
        text, fingers, devices = merge(source.read_text())
    except NetlistError as error:
        sys.exit(f"{source}: {error}")
    if fingers == 0:
        sys.exit(f"{source} holds no MOS finger")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by layout/merge_fingers.py from {source.name}, do not edit\n" + text)
    print(f"wrote {target}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
