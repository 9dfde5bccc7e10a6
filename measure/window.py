"""Window-mode figures: wrong decisions of both compares, and the cycles to each.

Each valid strobe of a window channel closes one held sample compared twice.
above is the decision against the undervoltage code and above_high against
the overvoltage code. The first compare is registered on the edge after the
first latch clock that follows the sample instant, the second on the strobe's
own edge, and each counts one cycle more if the comparator had not settled a
setup time before its edge.
"""

import dataclasses

from . import decisions as channel
from . import fast
from . import table as tables


@dataclasses.dataclass
class WindowDecision:
    decision: channel.Decision
    above_high: bool
    first_edge: float
    first_settled: float
    settled: float


def read(table, logic_supply, status_level=0.5):
    period = tables.period(table, "clk", logic_supply / 2)
    edges = tables.crossings(table, "clk", logic_supply / 2)
    latches = tables.crossings(table, "latch_clk", logic_supply / 2)
    flips = sorted(tables.crossings(table, "decision", logic_supply / 2)
                   + tables.crossings(table, "decision", logic_supply / 2, rising=False))
    found = []
    for decision in channel.read(table, logic_supply, status_level):
        own = [moment for moment in latches if decision.sample < moment < decision.edge]
        if len(own) != 2:
            raise tables.TableError(f"channel {decision.channel}: {len(own)} compares on one sample where a window"
                                    " decision makes 2")
        first_edge = min(edge for edge in edges if edge > own[0])

        def settled(latch, edge):
            return max((moment for moment in flips if latch < moment <= edge), default=latch)

        above_high = tables.at(table, f"above_high{decision.channel}", decision.edge + period / 2) > status_level
        found.append(WindowDecision(decision, above_high, first_edge, settled(own[0], first_edge),
                                    settled(own[1], decision.edge)))
    return found


def cycles(start, edge, settled, period):
    count = (edge - start) / period
    if abs(count - round(count)) > 0.2:
        raise tables.TableError(f"a decision came {count:.2f} cycles after its select rose, off the clock")
    return round(count) + (edge - settled < fast.SETUP)


def distance(vin, code, trim, lsb):
    return vin / lsb - (code + trim / 2)


def judge(found, vref, codes, trims, clock_period):
    """codes[channel] = (undervoltage, overvoltage), trims[channel] = (trim_half, trim_high)."""
    lsb = vref / 256
    wrong = 0
    near = set()
    for window in found:
        decision = window.decision
        if decision.channel not in codes:
            raise tables.TableError(f"channel {decision.channel} decided, and the bench set no codes for it")
        for side, code, trim, seen in ((0, codes[decision.channel][0], trims[decision.channel][0], decision.above),
                                       (1, codes[decision.channel][1], trims[decision.channel][1], window.above_high)):
            apart = distance(decision.vin, code, trim, lsb)
            wrong += seen != (apart > 0)
            if 0.75 <= abs(apart) <= 1.25:
                near.add((decision.channel, side, apart > 0))
    for index in codes:
        for side in (0, 1):
            for above in (False, True):
                if (index, side, above) not in near:
                    raise tables.TableError(f"channel {index} has no compare 1 LSB {'above' if above else 'below'}"
                                            f" its {'overvoltage' if side else 'undervoltage'} code")
    return {
        "wrong": wrong,
        "first_cycles": max(cycles(window.decision.start, window.first_edge, window.first_settled, clock_period)
                            for window in found),
        "second_cycles": max(cycles(window.decision.start, window.decision.edge, window.settled, clock_period)
                             for window in found),
        "decisions": len(found),
        "setup_margin_ns": 1e9 * min(min(window.first_edge - window.first_settled, window.decision.edge - window.settled)
                                     for window in found),
    }
