"""Decisions of the channel read back from the bench's table, one for each valid strobe.

The status outputs of the logic are bridged to 0 and 1 V; the buffered controls swing to the
logic supply. Each decision is judged at its sample instant, the fall of reset_top before it.
"""

import argparse
import dataclasses

from . import table as tables

RATIOS = (20, 13, 7, 5)


@dataclasses.dataclass
class Decision:
    channel: int
    above: bool
    code: int
    trim: bool
    vin: float
    cycles: float
    start: float = 0.0
    sample: float = 0.0
    latch: float = 0.0
    edge: float = 0.0


def read(table, logic_supply, status_level=0.5):
    clock_period = tables.period(table, "clk", logic_supply / 2)
    clock_edges = tables.crossings(table, "clk", logic_supply / 2)
    samples = tables.crossings(table, "reset_top", logic_supply / 2, rising=False)
    latches = tables.crossings(table, "latch_clk", logic_supply / 2)
    selects = [tables.crossings(table, f"sel{index}", logic_supply / 2) for index in range(4)]
    found = []
    for strobe in tables.crossings(table, "valid", status_level):
        middle = strobe + clock_period / 2

        def bit(name):
            return tables.at(table, name, middle) > status_level

        channel = 2 * bit("code_channel1") + bit("code_channel0")
        code = sum(bit(f"code{index}") << index for index in range(8))
        edge = tables.last_before(clock_edges, strobe)
        select = tables.last_before(selects[channel], edge)
        start = tables.last_before(clock_edges, select)
        sample = tables.last_before(samples, strobe)
        latch = tables.last_before(latches, strobe)
        trim = tables.at(table, "trim_half", latch) > logic_supply / 2
        vin = tables.at(table, f"rail{channel}", sample) / RATIOS[channel]
        cycles = (edge - start) / clock_period
        found.append(Decision(channel, bit(f"above{channel}"), code, trim, vin, cycles, start, sample, latch, edge))
    return found


def whole_cycles(decision):
    cycles = round(decision.cycles)
    if abs(decision.cycles - cycles) > 0.2:
        raise tables.TableError(f"channel {decision.channel}: the decision came {decision.cycles:.2f} cycles after its select rose, off the clock")
    return cycles


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("table", help="wrdata file of the bench")
    parser.add_argument("--vref", type=float, required=True, help="DAC reference in volts")
    parser.add_argument("--logic", type=float, required=True, help="logic supply in volts")
    parser.add_argument("--decisions", type=int, required=True, help="strobes the bench must give")
    return parser
