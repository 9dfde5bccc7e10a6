"""Coupling into the top plate and the replica, read from the drawn channel's extracted capacitors."""

import sys
from pathlib import Path

from bench import spice
from measure import coupling


def text(path, seen=()):
    """The netlist with its includes inlined."""
    path = Path(path).resolve()
    if path in seen:
        return ""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(text(path.parent / words[1].strip("'\""), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def main():
    try:
        found = coupling.couplings(text(spice.environment("SIGNOFF_NETLIST")))
        figures, worst = coupling.judge(found)
    except (spice.SimulationError, coupling.CouplingError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"worst net: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
