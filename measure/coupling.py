"""Coupling into the top plate and the replica from the channel's switching nets.

The top plate carries about 2.2 pF and the replica 1.07 pF, joined through
the input pair's 0.69 pF, so a charge into the replica moves the difference
at the comparator's pins 2.05 times as far as the same charge into the top
plate. An edge on a net that couples C_top into the top plate and C_replica
into the replica therefore moves the decision as C_top - 2.05 C_replica does.
The figure adds that imbalance over every net whose edges fall between the
sample instant and the latch, as if all of them moved together.
"""

import math
import re

REPLICA_WEIGHT = 2.05
TOP = "top"
REPLICA = "replica"

# The channel's controls with edges between the sample instant and the
# latch, and the DAC's driver enable, which follows dac_drive.
SWITCHING = ("track", "dac_drive", "dac_enable",
             "bit7", "bit6", "bit5", "bit4", "bit3", "bit2", "bit1", "bit0",
             "trim_half", "latch_clk", "sel0", "sel1", "sel2", "sel3")

# reset_top falls at the sample instant itself; what it leaves is the
# pedestal, which the replica cancels, so it is printed and not added.
PRINTED = SWITCHING + ("reset_top",)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)


class CouplingError(Exception):
    pass


def value(word):
    """A SPICE number, with an optional scale suffix, in base units."""
    match = VALUE.match(word)
    if not match:
        raise CouplingError(f"{word!r} is not a capacitance")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    if suffix and suffix[0] in SUFFIX:
        return number * SUFFIX[suffix[0]]
    if suffix:
        raise CouplingError(f"{word!r} has an unknown scale")
    return number


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined, and its ports."""
    lines, body, ports = [], None, None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body, ports = [], words[2:]
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body, ports
            body.append(words)
    raise CouplingError(f"no subcircuit {name}")


def couplings(text, name="channel"):
    """{net: [into top, into replica]} in farads, from the capacitors of the subcircuit."""
    body, ports = subcircuit(text, name)
    nodes = set(ports)
    found = {}
    for words in body:
        if words[0][0] in "xXmM":
            nodes.update(word for word in words[1:] if "=" not in word)
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        a, b = words[1], words[2]
        nodes.update((a, b))
        farads = value(words[3])
        if not math.isfinite(farads) or farads < 0:
            raise CouplingError(f"{words[0]} is {words[3]}")
        for index, sensitive in enumerate((TOP, REPLICA)):
            other = b if a == sensitive else a if b == sensitive else None
            if other is not None and other not in (TOP, REPLICA):
                found.setdefault(other, [0.0, 0.0])[index] += farads
    for net in (TOP, REPLICA) + PRINTED:
        if net not in nodes:
            raise CouplingError(f"the netlist has no net {net}")
    if not any(pair[0] for pair in found.values()) or not any(pair[1] for pair in found.values()):
        raise CouplingError("no capacitor touches top or replica; is this an extraction?")
    return found


def imbalance(into_top, into_replica):
    return abs(into_top - REPLICA_WEIGHT * into_replica)


def judge(found):
    """Per-net coupling in fF and the summed imbalance over the switching nets."""
    figures = {}
    total = 0.0
    for net in PRINTED:
        into_top, into_replica = found.get(net, (0.0, 0.0))
        figures[f"{net}_top_ff"] = into_top * 1e15
        figures[f"{net}_replica_ff"] = into_replica * 1e15
        figures[f"{net}_imbalance_ff"] = imbalance(into_top, into_replica) * 1e15
        if net in SWITCHING:
            total += imbalance(into_top, into_replica)
    figures["imbalance_ff"] = total * 1e15
    worst = max(SWITCHING, key=lambda net: imbalance(*found.get(net, (0.0, 0.0))))
    figures["worst_imbalance_ff"] = imbalance(*found.get(worst, (0.0, 0.0))) * 1e15
    return figures, worst
