"""Conversion error: the worst distance between the divided input and the centre of its code."""

import sys

from . import decisions as channel
from . import table as tables


def judge(found, vref):
    lsb = vref / 256
    errors = [abs(decision.vin / lsb - (decision.code + 0.5 + decision.trim / 2)) for decision in found]
    return {"error_lsb": max(errors), "conversions": len(found), "cycles": max(map(channel.whole_cycles, found))}


def main(argv=None):
    options = channel.arguments(__doc__).parse_args(argv)
    try:
        found = channel.read(tables.read(options.table), options.logic)
        if len(found) != options.decisions:
            raise tables.TableError(f"{len(found)} conversions where the bench makes {options.decisions}")
        figures = judge(found, options.vref)
    except (OSError, tables.TableError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for decision in found:
        print(f"channel {decision.channel} code {decision.code} vin {decision.vin * 1e3:.3f} mV ({decision.vin / options.vref * 256:.3f} LSB)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
