#!/usr/bin/env python3
"""Merge the exactly parallel devices of a Magic extraction into instances with m.

Magic writes one MOSFET a finger and one cap_cmim a unit. The merged netlist has the same
devices, nets and capacitance, and simulates in a fraction of the time."""

import argparse
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_CAPACITORS = {"cap_cmim"}
AREAS = ("ad", "as")
PERIMETERS = ("pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {index}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line.rstrip()))
    return lines


class Device:
    """One X instance: nodes, model and parameters in their written order."""

    def __init__(self, line, where):
        words = line.split()
        self.line = line
        self.where = where
        self.name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if words[1:1 + len(positional)] != positional:
            raise NetlistError(f"{where}: a node after the parameters")
        if len(positional) < 2:
            raise NetlistError(f"{where}: {self.name} has no nodes or no model")
        self.nodes = positional[:-1]
        self.model = positional[-1].lower()
        self.params = []
        for word in words[1 + len(positional):]:
            key, _, text = word.partition("=")
            if not key or not text:
                raise NetlistError(f"{where}: garbled parameter '{word}'")
            self.params.append((key.lower(), text))
        self.count = number(self.get("m", "1"), where)

    def get(self, key, default=None):
        for name, text in self.params:
            if name == key:
                return text
        if default is None:
            raise NetlistError(f"{self.where}: {self.name} has no {key}")
        return default

    def others(self, leave):
        return tuple((key, number(text, self.where)) for key, text in self.params if key not in leave)


class Transistor(Device):
    """A MOSFET with its drain and source in sorted order, so that fingers drawn either way
    compare equal; its junction values follow the swap."""

    def __init__(self, line, where):
        super().__init__(line, where)
        if len(self.nodes) != 4:
            raise NetlistError(f"{where}: {self.name} ({self.model}) has {len(self.nodes)} nodes, not 4")
        self.get("w")
        self.get("l")
        drain, gate, source, bulk = self.nodes
        self.swapped = drain > source
        junction = {key: number(self.get(key, "0"), where) for key in SWAPPED}
        if self.swapped:
            drain, source = source, drain
            junction = {SWAPPED[key]: value for key, value in junction.items()}
        self.junction = junction

        # The kit computes its own junctions for a device written with as=0, so such a device
        # merges only where its junctions are shorted (drain, source and bulk on one net).
        shorted = drain == source == bulk
        if not shorted and (junction["as"] == 0 or junction["ad"] == 0):
            self.key = None
        else:
            self.key = ("mos", self.model, gate, bulk, drain, source, self.others(set(SWAPPED) | {"m"}))

    def merged(self, group):
        total = sum(device.count for device in group)
        mean = {key: sum(device.junction[key] * device.count for device in group) / total for key in SWAPPED}
        if self.swapped:
            mean = {SWAPPED[key]: value for key, value in mean.items()}
        words = [self.name, *self.nodes, self.model]
        for key, text in self.params:
            if key in AREAS:
                words.append(f"{key}={mean[key] / 1e-12:.6g}p")
            elif key in PERIMETERS:
                words.append(f"{key}={mean[key] / 1e-6:.6g}u")
            elif key != "m":
                words.append(f"{key}={text}")
        return " ".join(words + [f"m={total:g}"])


class KitCapacitor(Device):
    """A cap_cmim unit. Its plates are not interchangeable (the kit's series resistor sits on
    the top plate), so only units with the same top plate merge."""

    def __init__(self, line, where):
        super().__init__(line, where)
        if len(self.nodes) != 2:
            raise NetlistError(f"{where}: {self.name} ({self.model}) has {len(self.nodes)} nodes, not 2")
        self.key = ("cap", self.model, *self.nodes, self.others({"m"}))

    def merged(self, group):
        total = sum(device.count for device in group)
        words = [self.name, *self.nodes, self.model]
        words += [f"{key}={text}" for key, text in self.params if key != "m"]
        return " ".join(words + [f"m={total:g}"])


class Capacitor:
    """A plain capacitor of the wiring, which merges with any other between the same two nets."""

    def __init__(self, line, where):
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"{where}: a capacitor takes two nodes and a value")
        self.line = line
        self.name = words[0]
        self.nodes = words[1:3]
        self.value = number(words[3], where)
        self.count = 1
        self.key = ("c", frozenset(self.nodes)) if self.nodes[0] != self.nodes[1] else None

    def merged(self, group):
        return f"{self.name} {' '.join(self.nodes)} {sum(device.value for device in group):.9g}"


def parse(text):
    """The elements of a flat netlist of one .subckt, in order: comment and other lines as
    strings, kit MOSFETs and capacitors and wiring capacitors as objects."""
    items = []
    inside = False
    complete = False
    for index, line in logical_lines(text):
        where = f"line {index}"
        words = line.split()
        if not words or words[0].startswith("*"):
            items.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside or complete:
                raise NetlistError(f"{where}: a second .subckt")
            inside = True
            items.append(line)
        elif head.startswith(".ends"):
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside, complete = False, True
            items.append(line)
        elif not inside:
            raise NetlistError(f"{where}: '{words[0]}' outside the .subckt")
        elif head[0] == "x":
            device = Device(line, where)
            if device.model in MOS:
                items.append(Transistor(line, where))
            elif device.model in KIT_CAPACITORS:
                items.append(KitCapacitor(line, where))
            else:
                items.append(line)
        elif head[0] == "c":
            items.append(Capacitor(line, where))
        elif head[0] == "r":
            if len(words) != 4:
                raise NetlistError(f"{where}: a resistor takes two nodes and a value")
            number(words[3], where)
            items.append(line)
        else:
            raise NetlistError(f"{where}: unknown element '{words[0]}'")
    if not complete:
        raise NetlistError("no complete .subckt")
    return items


def totals(items):
    """Transistor and kit capacitor counts (m summed) and wiring capacitance."""
    found = {"transistors": 0.0, "kit capacitors": 0.0, "wiring capacitance": 0.0}
    for item in items:
        if isinstance(item, Transistor):
            found["transistors"] += item.count
        elif isinstance(item, KitCapacitor):
            found["kit capacitors"] += item.count
        elif isinstance(item, Capacitor):
            found["wiring capacitance"] += item.value
    return found


def merge(text):
    """The merged netlist, and the number of elements of each kind before and after."""
    items = parse(text)
    groups = {}
    for item in items:
        if not isinstance(item, str) and item.key is not None:
            groups.setdefault(item.key, []).append(item)

    # each group is written where its first member stood
    lines = []
    for item in items:
        if isinstance(item, str):
            lines.append(item)
        elif item.key is None:
            lines.append(item.line)
        else:
            group = groups[item.key]
            if group[0] is item:
                lines.append(item.merged(group) if len(group) > 1 else item.line)
    merged = "\n".join(lines) + "\n"

    reread = parse(merged)
    before, after = totals(items), totals(reread)
    for name, value in before.items():
        if abs(after[name] - value) > 1e-6 * abs(value):
            raise NetlistError(f"{name}: {value:g} before merging, {after[name]:g} after")
    kinds = (("transistors", Transistor), ("kit capacitors", KitCapacitor), ("wiring capacitors", Capacitor))
    counts = {name: (sum(isinstance(item, kind) for item in items),
                     sum(isinstance(item, kind) for item in reread)) for name, kind in kinds}
    return merged, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction", help="Magic's flat netlist, such as build/extracted/bank.spice")
    parser.add_argument("output")
    args = parser.parse_args()
    source = Path(args.extraction)
    try:
        if not source.exists():
            raise NetlistError("missing")
        text, counts = merge(source.read_text())
    except NetlistError as problem:
        sys.exit(f"merge_fingers: {source}: {problem}")
    Path(args.output).write_text(f"* {source.name} with its exactly parallel devices merged\n" + text)
    for name, (before, after) in counts.items():
        print(f"{name}: {before} lines into {after}")


if __name__ == "__main__":
    main()
