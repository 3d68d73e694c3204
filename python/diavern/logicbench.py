"""Results of the logic simulations: one line per case, and the reset test's count."""

import re


class LogicBenchError(ValueError):
    pass


CASE_LINE = re.compile(r"^case (\S+) failures (\d+)\s*$")
RESET_LINE = re.compile(r"^reset outputs (\d+) unknown (\d+)\s*$")
TIMEOUT_LINE = re.compile(r"^time-out after (\d+) reference cycles")


def case_failures(name, log):
    """Failed checks of case NAME from its simulation log.

    The log must hold exactly one result line for the case, named either NAME or NAME
    without its case_ prefix, and no time-out."""
    short = name[len("case_"):] if name.startswith("case_") else name
    results = []
    for line in log.splitlines():
        if TIMEOUT_LINE.match(line):
            raise LogicBenchError(f"{name}: {line.strip()}")
        match = CASE_LINE.match(line)
        if match:
            if match.group(1) not in (name, short):
                raise LogicBenchError(f"{name}: result line names another case ({match.group(1)})")
            results.append(int(match.group(2)))
    if not results:
        raise LogicBenchError(f"{name}: no result line")
    if len(results) > 1:
        raise LogicBenchError(f"{name}: {len(results)} result lines")
    return results[0]


def reset_unknown(log, outputs):
    """Output bits left unknown by the reset test; outputs is the width the top must have."""
    found = [RESET_LINE.match(line) for line in log.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogicBenchError(f"reset test printed {len(found)} result lines, one expected")
    width, unknown = int(found[0].group(1)), int(found[0].group(2))
    if width != outputs:
        raise LogicBenchError(f"reset test checked {width} output bits, the top has {outputs}")
    if unknown > width:
        raise LogicBenchError(f"reset test counts {unknown} unknown of {width} bits")
    return unknown
