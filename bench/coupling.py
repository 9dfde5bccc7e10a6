"""Coupling into the top plate and the replica, read from the drawn channel's extracted capacitors."""

import sys
from pathlib import Path

from bench import spice
from measure import coupling

TOP = "top"
REPLICA = "replica"

# The channel's controls with edges between the sample instant and the
# latch, and the DAC's driver enable, which follows dac_drive.
SWITCHING = ("track", "dac_drive", "dac_enable", "bit7", "bit6", "bit5", "bit4", "bit3", "bit2", "bit1", "bit0",
             "trim_half", "latch_clk", "sel0", "sel1", "sel2", "sel3")

# reset_top falls at the sample instant itself. What it leaves is the
# pedestal, which the replica cancels and the pedestal rows measure, so it is
# printed and not added.
PRINTED = ("reset_top",)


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
        nets, pairs = coupling.read(text(spice.environment("SIGNOFF_NETLIST")), "channel")
        rows = coupling.couplings(nets, pairs, TOP, REPLICA, SWITCHING)
        printed = coupling.couplings(nets, pairs, TOP, REPLICA, PRINTED)
        between = 1e15 * pairs.get(frozenset((TOP, REPLICA)), 0.0)
        figures, worst = coupling.judge(rows, between)
        if not figures["top_ff"] + figures["replica_ff"] + between:
            raise coupling.CouplingError("no capacitor touches top or replica; is this an extraction?")
    except (spice.SimulationError, coupling.CouplingError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, (into_top, into_replica, moved) in {**rows, **printed}.items():
        print(f"{name}: top {into_top:.4f} fF, replica {into_replica:.4f} fF,"
              f" top - {coupling.REPLICA_WEIGHT:g} replica {moved:+.4f} fF")
    print(f"worst aggressor: {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
