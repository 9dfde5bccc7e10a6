"""The test round read back from the bench's table: its length, its conversions and its verdict.

The round runs while test_busy is high. Its length is counted in clock periods
from the rise of test_busy to its fall, each a clock edge. Each test
conversion is a valid strobe with code_test high, read half a period after
the edge that set it, and the verdict is test_fail half a period after the
round's end. The carries and bit 0's compare must end "above": the least
replica minus top before their last latch clock is how far the round sits
from failing a good channel.
"""

import argparse
import sys

from . import table as tables
from .fast import LATCH_LEAD

CONVERSIONS = 10
# Steps 0 to 7 end above their last trial
CARRIES = 8


def read(table, logic_supply, status_level=0.5):
    clock_period = tables.period(table, "clk", logic_supply / 2)
    starts = tables.crossings(table, "test_busy", status_level)
    ends = tables.crossings(table, "test_busy", status_level, rising=False)
    if len(starts) != 1:
        raise tables.TableError(f"{len(starts)} rises of test_busy where the bench runs one round")
    if len(ends) != 1 or ends[0] < starts[0]:
        raise tables.TableError("the round does not end within the table")
    start, end = starts[0], ends[0]
    cycles = (end - start) / clock_period
    if abs(cycles - round(cycles)) > 0.2:
        raise tables.TableError(f"the round lasted {cycles:.2f} clock periods, off the clock")

    def bit(name, moment):
        return tables.at(table, name, moment) > status_level

    latches = tables.crossings(table, "latch_clk", logic_supply / 2)
    codes = []
    margins = []
    for strobe in tables.crossings(table, "valid", status_level):
        middle = strobe + clock_period / 2
        if start < strobe <= end + clock_period / 4 and bit("code_test", middle):
            codes.append(sum(bit(f"code{index}", middle) << index for index in range(8)))
            latch = tables.last_before(latches, strobe)
            margins.append(tables.at(table, "xchannel.replica", latch - LATCH_LEAD)
                           - tables.at(table, "xchannel.top", latch - LATCH_LEAD))
    figures = {"fail": int(bit("test_fail", end + clock_period / 2)), "cycles": round(cycles),
               "conversions": len(codes)}
    if len(margins) >= CARRIES:
        figures["carry_margin_mv"] = 1e3 * min(margins[:CARRIES])
    return figures, codes, margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata file of the bench")
    parser.add_argument("--logic", type=float, required=True, help="logic supply in volts")
    options = parser.parse_args(argv)
    try:
        figures, codes, margins = read(tables.read(options.table), options.logic)
        if figures["conversions"] != CONVERSIONS:
            raise tables.TableError(f"{figures['conversions']} test conversions where the round makes {CONVERSIONS}")
    except (OSError, tables.TableError) as error:
        print(f"self_test: {error}", file=sys.stderr)
        return 1
    print("test conversions: " + " ".join(str(code) for code in codes))
    print("replica minus top at the last compare (mV): " + " ".join(f"{1e3 * margin:.3f}" for margin in margins))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
