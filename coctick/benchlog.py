"""Bench log figures"""

import math
import re

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) *=(.*)$")


class BenchLogError(ValueError):
    """A figure line that does not give one finite number, or a figure printed twice."""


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
