"""Waveform tables written by ngspice's wrdata, and the edges in them."""

import math
from pathlib import Path


class TableError(Exception):
    pass


def read(path):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with # are notes and are skipped.
    """
    text = Path(path).read_text().splitlines()
    lines = [line.split() for line in text if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows of data")
    names = [_bare(word) for word in lines[0]]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a column name repeats")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise TableError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise TableError(f"{path}, line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number}: {word} in column {name}")
            columns[name].append(value)
    time = columns.get("time")
    if time is None or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise TableError(f"{path}: no rising time column")
    return columns


def _bare(word):
    word = word.lower()
    return word[2:-1] if word.startswith("v(") and word.endswith(")") else word


def column(table, name):
    if name not in table:
        raise TableError(f"the table has no column {name}")
    return table[name]


def crossings(table, name, level, rising=True):
    """Times where a column crosses a level, interpolated between rows."""
    time, values = table["time"], column(table, name)
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def at(table, name, moment):
    """A column's value at a moment, interpolated between rows."""
    time, values = table["time"], column(table, name)
    if not time[0] <= moment <= time[-1]:
        raise TableError(f"{moment:g} s lies outside the table")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def last_before(times, moment):
    earlier = [time for time in times if time < moment]
    if not earlier:
        raise TableError(f"no edge before {moment:g} s")
    return earlier[-1]


def period(table, name, level):
    edges = crossings(table, name, level)
    if len(edges) < 3:
        raise TableError(f"fewer than three rising edges on {name}")
    steps = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    return steps[len(steps) // 2]
