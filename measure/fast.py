"""Fast-compare figures: wrong decisions, cycles to the decision and the trimmed cases."""

import sys

from . import decisions as channel
from . import table as tables


def judge(found, vref):
    lsb = vref / 256
    wrong = trim_wrong = trimmed = 0
    margin = None
    for decision in found:
        threshold = (decision.code + decision.trim / 2) * lsb
        distance = (decision.vin - threshold) / lsb
        expected = distance > 0
        wrong += decision.above != expected
        trimmed += decision.trim
        trim_wrong += decision.trim and decision.above != expected
        margin = abs(distance) if margin is None else min(margin, abs(distance))
    return {"wrong": wrong, "cycles": max(map(channel.whole_cycles, found)), "trimmed": trimmed,
            "trim_wrong": trim_wrong, "margin_lsb": margin, "decisions": len(found)}


def main(argv=None):
    parser = channel.arguments(__doc__)
    parser.add_argument("--trimmed", type=int, required=True, help="decisions the bench makes with trim_half set")
    options = parser.parse_args(argv)
    try:
        found = channel.read(tables.read(options.table), options.logic)
        if len(found) != options.decisions:
            raise tables.TableError(f"{len(found)} decisions where the bench makes {options.decisions}")
        figures = judge(found, options.vref)
        if figures["trimmed"] != options.trimmed:
            raise tables.TableError(f"{figures['trimmed']} trimmed decisions where the bench makes {options.trimmed}")
    except (OSError, tables.TableError) as error:
        print(f"fast: {error}", file=sys.stderr)
        return 1
    for decision in found:
        print(f"channel {decision.channel} code {decision.code} trim {int(decision.trim)} vin {decision.vin * 1e3:.3f} mV above {int(decision.above)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
