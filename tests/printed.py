"""Reading the `name = value` lines that our ngspice decks print."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(text, names, what):
    """{name: value}; each name must be printed once, as a finite number. what names the deck in messages."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise AssertionError(f"{what} printed {name} {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise AssertionError(f"{what} printed {name} = {values[0]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise AssertionError(f"{what} printed {name} = {values[0]}")
    return figures
