"""Fast-compare figures: wrong decisions, cycles to the decision, trip errors and the trimmed cases."""

import dataclasses
import statistics
import sys

from . import decisions as channel
from . import table as tables

# Setup time the registering flop needs, above the worst of the kit's
# sg13g2_dfrbp_1 in its slow Liberty (0.84 ns).
SETUP = 1e-9

# The comparator's inputs are read this long before latch_clk rises, clear
# of the kickback of the evaluation.
LATCH_LEAD = 3e-9

# The input is read this long before the sample instant, because the reset
# switch's charge kicks the vin bus as it opens.
SAMPLE_LEAD = 1e-9

# Rails below this, divided, count as off.
RAIL_OFF = 0.05


@dataclasses.dataclass
class Compare:
    decision: channel.Decision
    fixed: bool
    others_on: bool
    difference: float
    sampled: float
    settled: float


def probe(table, found, logic_supply):
    """Adds what the comparator saw to each decision read by decisions.read."""
    compares = []
    for decision in found:
        flips = [moment for moment in tables.crossings(table, "decision", logic_supply / 2)
                 + tables.crossings(table, "decision", logic_supply / 2, rising=False)
                 if decision.latch < moment <= decision.edge]
        others = [tables.at(table, f"rail{index}", decision.sample) / channel.RATIOS[index]
                  for index in range(4) if index != decision.channel]
        difference = (tables.at(table, "xchannel.replica", decision.latch - LATCH_LEAD)
                      - tables.at(table, "xchannel.top", decision.latch - LATCH_LEAD))
        compares.append(Compare(
            decision,
            fixed=tables.at(table, "random_level", decision.start) < 0.5,
            others_on=min(others) > RAIL_OFF,
            difference=difference,
            sampled=tables.at(table, "xchannel.vin", decision.sample - SAMPLE_LEAD),
            settled=max(flips, default=decision.latch)))
    return compares


def distance(decision, lsb):
    return (decision.vin - (decision.code + decision.trim / 2) * lsb) / lsb


def cycles(compare):
    """Whole cycles from the select's rise to the registering edge, one more if the comparator had not settled a setup time before it."""
    late = compare.decision.edge - compare.settled < SETUP
    return channel.whole_cycles(compare.decision) + late


def trip_errors(compares, lsb):
    """Each channel's trip error from its +1 and -1 LSB compares, e = (dA + dB) / (dA - dB), positive where it reads above early."""
    errors = {}
    for index in range(4):
        near = [compare for compare in compares
                if compare.decision.channel == index and not compare.decision.trim and compare.others_on
                and 0.75 <= abs(distance(compare.decision, lsb)) <= 1.25]
        above = [compare.difference for compare in near if distance(compare.decision, lsb) > 0]
        below = [compare.difference for compare in near if distance(compare.decision, lsb) < 0]
        if not above or not below:
            raise tables.TableError(f"channel {index} has no untrimmed compare 1 LSB on each side of its threshold")
        high, low = statistics.mean(above), statistics.mean(below)
        if high <= low:
            raise tables.TableError(f"channel {index}: the comparator saw {low * 1e3:.3f} mV below threshold and {high * 1e3:.3f} mV above it")
        errors[index] = (high + low) / (high - low)
    return errors


def off_rails_shift(compares, lsb):
    """Shift of channel 0's comparator input, in LSB, when the other three rails are at 0 V."""
    def differences(others_on, side):
        return [compare.difference for compare in compares
                if compare.decision.channel == 0 and not compare.decision.trim and compare.others_on == others_on
                and 0.75 <= side * distance(compare.decision, lsb) <= 1.25]
    above, below, isolated = differences(True, 1), differences(True, -1), differences(False, 1)
    if not above or not below or not isolated:
        raise tables.TableError("channel 0 needs compares 1 LSB above with the other rails on and off, and 1 LSB below")
    gain = (statistics.mean(above) - statistics.mean(below)) / 2
    return (statistics.mean(isolated) - statistics.mean(above)) / gain


def judge(compares, vref):
    lsb = vref / 256
    wrong = trim_wrong = trimmed = 0
    for compare in compares:
        decision = compare.decision
        expected = distance(decision, lsb) > 0
        wrong += decision.above != expected
        trimmed += decision.trim
        trim_wrong += decision.trim and decision.above != expected
    fixed = [compare for compare in compares if compare.fixed]
    if not fixed:
        raise tables.TableError("no compare at a fixed sample instant, so the cycles to a decision are unknown")
    figures = {"wrong": wrong, "cycles": max(map(cycles, fixed)), "trimmed": trimmed, "trim_wrong": trim_wrong,
               "decisions": len(compares),
               "setup_margin_ns": 1e9 * min(compare.decision.edge - compare.settled for compare in compares)}
    errors = trip_errors(compares, lsb)
    for index, error in errors.items():
        figures[f"trip_error{index}_lsb"] = error
    figures["trip_error_lsb"] = max(map(abs, errors.values()))
    sampled = {}
    for compare in compares:
        if compare.others_on:
            sampled.setdefault(compare.decision.channel, []).append((compare.sampled - compare.decision.vin) / lsb)
    for index in sorted(sampled):
        figures[f"sampled_error{index}_lsb"] = statistics.mean(sampled[index])
    figures["sampled_error_lsb"] = max(abs(statistics.mean(values)) for values in sampled.values())
    figures["off_rails_shift_lsb"] = off_rails_shift(compares, lsb)
    return figures


def main(argv=None):
    parser = channel.arguments(__doc__)
    parser.add_argument("--trimmed", type=int, required=True, help="decisions the bench makes with trim_half set")
    options = parser.parse_args(argv)
    try:
        table = tables.read(options.table)
        compares = probe(table, channel.read(table, options.logic), options.logic)
        if len(compares) != options.decisions:
            raise tables.TableError(f"{len(compares)} decisions where the bench makes {options.decisions}")
        figures = judge(compares, options.vref)
        if figures["trimmed"] != options.trimmed:
            raise tables.TableError(f"{figures['trimmed']} trimmed decisions where the bench makes {options.trimmed}")
    except (OSError, tables.TableError) as error:
        print(f"fast: {error}", file=sys.stderr)
        return 1
    for compare in compares:
        decision = compare.decision
        print(f"channel {decision.channel} code {decision.code} trim {int(decision.trim)} vin {decision.vin * 1e3:.3f} mV"
              f" above {int(decision.above)} fixed {int(compare.fixed)} difference {compare.difference * 1e3:.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
