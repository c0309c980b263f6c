"""Bench log figures and the open items list"""

import math
import re

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) *=(.*)$")


class BenchLogError(ValueError):
    """A figure line that does not give one finite number, a figure printed twice, or an open item without a reason."""


def read_figures(text, what):
    """{name: value} of every 'name = value' line of a bench log; what names the log in errors."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line.rstrip())
        if not match:
            continue
        name, word = match[1], match[2].strip()
        try:
            value = float(word)
        except ValueError:
            raise BenchLogError(f"{what} line {number} gives {name} the value {word!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchLogError(f"{what} line {number} gives {name} the value {word!r}, not a finite number")
        if name in figures:
            raise BenchLogError(f"{what} line {number} prints {name} a second time")
        figures[name] = value
    return figures


def read_pending(text, what):
    """[(key, reason)] of every row of the open items list, in order; a row without a reason raises."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise BenchLogError(f"{what} line {number}: the key {parts[0]} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows
