"""A copy of the monitor level with deviations drawn into some of its cells: the cases of
design review finding 3 and rows R4 and R5."""

import re
from pathlib import Path

from .montables import MONITOR, TableError

# line 2 carries the loads case and line 3 the span case, both ahead of c3, so that the coarse
# case (c3 and every tap after it) overlaps neither
CASES = (
    ("moncell_fine", "moncell_fine_loads", ("f2_1", "f2_2", "f2_3", "f2_4"),
     {"XM5": 1.25, "XM19": 1.25, "XM21": 1.25, "XM23": 1.25, "XM25": 1.25, "XM27": 1.25},
     "fine line 2 with its switched loads and trim loads drawn 25% large"),
    ("moncell_fine", "moncell_fine_span", ("f3_1", "f3_2", "f3_3", "f3_4"), {"XM19": 1.1},
     "fine line 3 with each signal load drawn 10% large, a span 0.4 step long"),
    ("moncell_coarse", "moncell_coarse_long", ("c3",), {"XM19": 1.075},
     "c3 with its signal load drawn 7.5% large"),
)


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.M | re.S | re.I)
    if not match:
        raise TableError(f"no subckt {name} in the netlist")
    return match.group(0)


def scaled(body, old, new, factors):
    """The subckt body under a new name with the width of each named device scaled."""
    lines = body.replace("\n+", " ").splitlines()
    lines[0] = lines[0].replace(f".subckt {old} ", f".subckt {new} ", 1)
    done = set()
    for n, line in enumerate(lines):
        words = line.split()
        if words and words[0] in factors:
            match = re.search(r"\bw=([0-9.]+)u\b", line)
            if not match:
                raise TableError(f"{old}: {words[0]} has no width in microns")
            width = float(match.group(1)) * factors[words[0]]
            lines[n] = line[:match.start()] + f"w={width:.4f}u" + line[match.end():]
            done.add(words[0])
    if done != set(factors):
        raise TableError(f"{old}: devices {sorted(set(factors) - done)} not found")
    return "\n".join(lines)


def deviated_monitor(netlist, log=None):
    """The monitor level with the cases' cells on their own masters, and those masters."""
    cells = Path(netlist).read_text()
    text = MONITOR.read_text().replace("\n+", " ")
    extra = []
    for old, new, names, factors, about in CASES:
        extra.append(f"* {about}\n" + scaled(subckt(cells, old), old, new, factors))
        for name in names:
            pattern = rf"^(x{name} .*) {old}$"
            text, count = re.subn(pattern, rf"\1 {new}", text, flags=re.M)
            if count != 1:
                raise TableError(f"cell {name} of {old} not found in the monitor level")
        if log is not None:
            log.write(f"case: {about}\n")
    return text.rstrip() + "\n\n" + "\n\n".join(extra) + "\n"
