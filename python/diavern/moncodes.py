"""Calibration codes of the Vernier monitor as files, and their comparison element by element.

Two formats are read. The bit format holds the logic's code buses, most significant bit
first: lines "sel B", "trim B" and "off B" with 90, 180 and 48 binary digits, or one line
"codes SEL TRIM OFF" with the three words in binary or in hex (23, 45 and 12 digits, as
Verilog's %h prints them). The element format holds one line a cell, "o1 sel 10 trim 8"
(select in two binary digits, trim 0 to 15), and one line a comparator, "k1 off 4" (0 to 7),
for every element in any order. Lines starting with # are comments, and the keys cycles,
result, fail_elem, limit and end carry a run's notes, which are not compared."""

from dataclasses import dataclass

from .montables import CELLS, CMPS

SEL_BITS, TRIM_BITS, OFF_BITS = 2 * len(CELLS), 4 * len(CELLS), 3 * len(CMPS)
WIDTHS = {"sel": SEL_BITS, "trim": TRIM_BITS, "off": OFF_BITS}
NOTES = ("cycles", "result", "fail_elem", "limit", "end")


class CodeError(ValueError):
    pass


@dataclass
class Codes:
    sel: list
    trim: list
    off: list

    def buses(self):
        """The three buses as integers, cell i at sel[2i+1:2i] and trim[4i+3:4i], comparator k
        at off[3k+2:3k]."""
        sel = sum(value << 2 * i for i, value in enumerate(self.sel))
        trim = sum(value << 4 * i for i, value in enumerate(self.trim))
        off = sum(value << 3 * k for k, value in enumerate(self.off))
        return sel, trim, off


def from_buses(sel, trim, off):
    for name, value in (("sel", sel), ("trim", trim), ("off", off)):
        if not 0 <= value < 1 << WIDTHS[name]:
            raise CodeError(f"{name} does not fit in {WIDTHS[name]} bits")
    return Codes(sel=[sel >> 2 * i & 3 for i in range(len(CELLS))],
                 trim=[trim >> 4 * i & 15 for i in range(len(CELLS))],
                 off=[off >> 3 * k & 7 for k in range(len(CMPS))])


def word(name, text):
    """One bus from binary digits of its exact width, or hex digits of the width Verilog prints."""
    width = WIDTHS[name]
    digits = text.lower()
    if len(digits) == width and set(digits) <= set("01"):
        return int(digits, 2)
    if len(digits) == (width + 3) // 4 and set(digits) <= set("0123456789abcdef"):
        value = int(digits, 16)
        if value >> width:
            raise CodeError(f"{name}: hex word {text} is wider than {width} bits")
        return value
    raise CodeError(f"{name}: expected {width} binary or {(width + 3) // 4} hex digits, got {len(digits)} "
                    f"characters")


def parse(text):
    """Codes and the name of the format read ('bits' or 'elements')."""
    buses, cells, comparators = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or words[0] in NOTES:
            continue
        key = words[0]
        try:
            if key == "codes":
                if len(words) != 4:
                    raise CodeError("a codes line holds sel, trim and off")
                for name, value in zip(("sel", "trim", "off"), words[1:]):
                    add(buses, name, word(name, value))
            elif key in WIDTHS:
                if len(words) != 2:
                    raise CodeError(f"a {key} line holds one word")
                add(buses, key, word(key, words[1]))
            elif key in CELLS:
                if len(words) != 5 or words[1] != "sel" or words[3] != "trim":
                    raise CodeError("a cell line reads NAME sel BB trim N")
                if words[2] not in ("00", "01", "10", "11"):
                    raise CodeError(f"select {words[2]} is not two binary digits")
                add(cells, key, (int(words[2], 2), number_in(words[4], 15, "trim")))
            elif key in CMPS:
                if len(words) != 3 or words[1] != "off":
                    raise CodeError("a comparator line reads NAME off N")
                add(comparators, key, number_in(words[2], 7, "offset code"))
            else:
                raise CodeError(f"unknown key {key}")
        except CodeError as error:
            raise CodeError(f"line {number}: {error}") from None

    if buses and (cells or comparators):
        raise CodeError("the file mixes bus words and element lines")
    if buses:
        missing = [name for name in WIDTHS if name not in buses]
        if missing:
            raise CodeError(f"no {', '.join(missing)} word")
        return from_buses(buses["sel"], buses["trim"], buses["off"]), "bits"
    missing = [name for name in CELLS if name not in cells] + [name for name in CMPS if name not in comparators]
    if missing:
        raise CodeError(f"no codes for {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return Codes(sel=[cells[name][0] for name in CELLS], trim=[cells[name][1] for name in CELLS],
                 off=[comparators[name] for name in CMPS]), "elements"


def add(table, key, value):
    if key in table:
        raise CodeError(f"{key} given twice")
    table[key] = value


def number_in(text, top, what):
    if not text.isdigit() or int(text) > top:
        raise CodeError(f"{what} {text} is not a whole number from 0 to {top}")
    return int(text)


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CodeError(f"{path}: {error.strerror}") from None
    try:
        return parse(text)
    except CodeError as error:
        raise CodeError(f"{path}: {error}") from None


def elements_text(codes, notes=()):
    """The element format, with note lines (comments or notes keys) ahead of the codes."""
    lines = list(notes)
    lines += [f"{name} sel {codes.sel[i]:02b} trim {codes.trim[i]}" for i, name in enumerate(CELLS)]
    lines += [f"{name} off {codes.off[k]}" for k, name in enumerate(CMPS)]
    return "\n".join(lines) + "\n"


def differences(first, second):
    """(element, field, first value, second value, second less first) for every code that
    differs, in the order of the buses; the difference of a select is None."""
    found = []
    for i, name in enumerate(CELLS):
        if first.sel[i] != second.sel[i]:
            found.append((name, "sel", first.sel[i], second.sel[i], None))
        if first.trim[i] != second.trim[i]:
            found.append((name, "trim", first.trim[i], second.trim[i], second.trim[i] - first.trim[i]))
    for k, name in enumerate(CMPS):
        if first.off[k] != second.off[k]:
            found.append((name, "off", first.off[k], second.off[k], second.off[k] - first.off[k]))
    return found
