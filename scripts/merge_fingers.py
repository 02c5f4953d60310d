#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each."""
import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^([a-z]+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class MergeError(ValueError):
    pass


def statements(text):
    """Lines of the netlist with continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"line {number} continues nothing")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line.rstrip()])
    return joined


def mosfet(number, line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for others."""
    words = line.split()
    model_at = next((k for k, word in enumerate(words) if "fet_" in word), None)
    if model_at is None:
        return None
    if model_at != 5:
        raise MergeError(f"line {number}: a MOS device needs four terminals before its model: {line!r}")
    parameters = {}
    for word in words[6:]:
        found = PARAMETER.match(word.lower())
        value = NUMBER.match(found[2]) if found else None
        if not value:
            raise MergeError(f"line {number}: garbled parameter {word!r}")
        parameters[found[1]] = float(value[1]) * SCALE[value[2]]
    if "m" in parameters or "mult" in parameters:
        raise MergeError(f"line {number}: the netlist already carries m or mult, so it was merged before")
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in parameters]
    if missing:
        raise MergeError(f"line {number}: {' '.join(missing)} missing in {line!r}")
    return (words[0], *words[1:5], words[5], parameters)


def merge(text):
    """The netlist with every group of parallel fingers as one device with m = mult = N.

    A group shares model, gate, bulk, w, l and its channel nodes in either order. Each side's
    junction area and perimeter are summed over the group and divided by N, so that N copies
    carry the fingers' totals. Every other line is kept as it is.
    """
    lines = statements(text)
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise MergeError("the netlist has no .ends, so it was cut short")
    groups, order = {}, []
    for number, line in lines:
        device = mosfet(number, line) if line[:1].lower() == "x" else None
        if device is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        key = (model, gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{side: 0.0 for side in JUNCTIONS}}
            order.append(key)
        group = groups[key]
        # a finger drawn the other way round adds its drain junction to the group's source side
        same = drain == group["drain"]
        group["ad"] += parameters["ad" if same else "as"]
        group["as"] += parameters["as" if same else "ad"]
        group["pd"] += parameters["pd" if same else "ps"]
        group["ps"] += parameters["ps" if same else "pd"]
        group["count"] += 1
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        count = group["count"]
        junctions = " ".join(f"{side}={group[side] / count:.6g}" for side in JUNCTIONS)
        multiple = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"{junctions} w={width:.6g} l={length:.6g}{multiple}")
    return "\n".join(merged) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        sys.exit(2)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
    target.write_text("* merged by scripts/merge_fingers.py from Magic's extraction; do not edit\n" + text)


if __name__ == "__main__":
    main()
