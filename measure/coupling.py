"""Coupling capacitance from switching nets into the top plate and the replica, read from a flat extraction.

Charge into the replica moves replica minus top about twice as far as the
same charge into the top plate, because the top plate carries about 2.2 pF
and the replica 1.07 pF, joined through the preamp pair's 0.69 pF. An edge
on an aggressor therefore moves the decision by C_top - 2.05 C_replica, and
since each aggressor may switch either way, the figure is the sum of the
magnitudes over the aggressors. Only capacitor lines count: a switch's gate
overlap on the top plate lies in its transistor's model, and the pedestal
row measures that.
"""

import argparse
import math
import re
import sys

REPLICA_WEIGHT = 2.05

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$")

# Positional nodes of each element letter; None takes every positional
# field but the last, which names the model or subcircuit.
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4, "q": None, "x": None}


class CouplingError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text.lower())
    if not match:
        raise CouplingError(f"{text} is not a number")
    number = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if match.group(3) and match.group(3) != "f":
        raise CouplingError(f"{text} is not a capacitance")
    return number


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped, each with its line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        for mark in (" $", "\t$", ";"):
            if mark in stripped:
                stripped = stripped[:stripped.index(mark)].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CouplingError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def cells(text):
    """Each subcircuit's name, ports and element lines."""
    found = {}
    current = None
    for number, line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise CouplingError(f"line {number}: .subckt with no name")
            if current is not None:
                raise CouplingError(f"line {number}: .subckt {words[1]} inside .subckt {current}")
            current = words[1]
            if current in found:
                raise CouplingError(f"line {number}: subcircuit {current} defined twice")
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif words[0] == ".ends":
            if current is None:
                raise CouplingError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current]["lines"].append((number, line))
    if current is not None:
        raise CouplingError(f"subcircuit {current} has no .ends")
    return found


def capacitor(number, line):
    """The two nets of a capacitor line and its value in farads."""
    words = line.lower().split()
    fields = [word[2:] if word.startswith("c=") else word for word in words[3:]]
    if len(words) < 4 or len(fields) != 1:
        raise CouplingError(f"line {number}: not NAME NET NET VALUE: {line}")
    try:
        farads = value(fields[0])
    except CouplingError as error:
        raise CouplingError(f"line {number}: {error}: {line}") from None
    if not math.isfinite(farads) or farads < 0:
        raise CouplingError(f"line {number}: a capacitance of {fields[0]}: {line}")
    return words[1], words[2], farads


def read(text, cell=None):
    """The nets of one flat cell and its capacitance between each pair of them, in farads."""
    found = cells(text)
    if not found:
        raise CouplingError("the netlist holds no subcircuit")
    if cell is None:
        if len(found) != 1:
            raise CouplingError(f"the netlist holds {', '.join(found)}; name the cell")
        cell = next(iter(found))
    cell = cell.lower()
    if cell not in found:
        raise CouplingError(f"the netlist holds no subcircuit {cell}, only {', '.join(found)}")

    nets = set(found[cell]["ports"])
    pairs = {}
    for number, line in found[cell]["lines"]:
        words = line.lower().split()
        letter = words[0][0]
        if letter not in NODES:
            raise CouplingError(f"line {number}: {line.split()[0]} is no extracted element")
        positional = [word for word in words[1:] if "=" not in word]
        if letter == "c":
            first, second, farads = capacitor(number, line)
            nets.update((first, second))
            if first != second:
                key = frozenset((first, second))
                pairs[key] = pairs.get(key, 0.0) + farads
            continue
        count = NODES[letter]
        if len(positional) < (count or 2):
            raise CouplingError(f"line {number}: too few nodes: {line}")
        nodes = positional[:-1] if count is None else positional[:count]
        if letter == "x" and positional and positional[-1] in found:
            # Coupling inside an instance of our own would go unseen.
            raise CouplingError(f"line {number}: {cell} places {positional[-1]}, so it is not flat")
        nets.update(nodes)
    return nets, pairs


def couplings(nets, pairs, top, replica, aggressors, weight=REPLICA_WEIGHT):
    """Each aggressor's capacitance into top and replica, in fF, with C_top - weight C_replica."""
    top, replica = top.lower(), replica.lower()
    aggressors = [name.lower() for name in aggressors]
    if top == replica:
        raise CouplingError(f"the top plate and the replica are both {top}")
    if not math.isfinite(weight) or weight <= 0:
        raise CouplingError(f"a replica weight of {weight}")
    if not aggressors:
        raise CouplingError("no aggressor named")
    repeated = sorted({name for name in aggressors if aggressors.count(name) > 1})
    if repeated:
        raise CouplingError(f"aggressors named twice: {', '.join(repeated)}")
    for name in (top, replica):
        if name in aggressors:
            raise CouplingError(f"{name} is both a victim and an aggressor")
    missing = [name for name in [top, replica] + aggressors if name not in nets]
    if missing:
        raise CouplingError(f"no net {', '.join(missing)} in the netlist")
    rows = {}
    for name in aggressors:
        into_top = 1e15 * pairs.get(frozenset((name, top)), 0.0)
        into_replica = 1e15 * pairs.get(frozenset((name, replica)), 0.0)
        rows[name] = (into_top, into_replica, into_top - weight * into_replica)
    return rows


def judge(rows, between_ff):
    worst = max(rows, key=lambda name: abs(rows[name][2]))
    return {
        "coupling_ff": sum(abs(row[2]) for row in rows.values()),
        "worst_ff": abs(rows[worst][2]),
        "top_ff": sum(row[0] for row in rows.values()),
        "replica_ff": sum(row[1] for row in rows.values()),
        "top_replica_ff": between_ff,
    }, worst


def aggressor_list(texts):
    return [name for text in texts for name in text.split(",") if name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat netlist extracted by Magic")
    parser.add_argument("--cell", help="subcircuit to read; needed when the netlist holds more than one")
    parser.add_argument("--top", required=True, help="net of the top plate")
    parser.add_argument("--replica", required=True, help="net of the replica")
    parser.add_argument("--aggressors", required=True, nargs="+",
                        help="nets that switch between the sample instant and the latch, by spaces or commas")
    parser.add_argument("--weight", type=float, default=REPLICA_WEIGHT,
                        help="move of the decision per fC into the replica over that per fC into the top plate")
    options = parser.parse_args(argv)
    try:
        with open(options.netlist) as handle:
            text = handle.read()
        nets, pairs = read(text, options.cell)
        rows = couplings(nets, pairs, options.top, options.replica, aggressor_list(options.aggressors),
                         options.weight)
        between = 1e15 * pairs.get(frozenset((options.top.lower(), options.replica.lower())), 0.0)
        figures, worst = judge(rows, between)
    except (OSError, UnicodeDecodeError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, (into_top, into_replica, moved) in rows.items():
        print(f"{name}: top {into_top:.4f} fF, replica {into_replica:.4f} fF,"
              f" top - {options.weight:g} replica {moved:+.4f} fF")
    print(f"worst aggressor: {worst}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
