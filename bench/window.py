"""Window compares on the whole channel at the corner signoff runs: both decisions of every channel 1 LSB either side of each code."""

import pathlib
import sys

from measure import table as tables
from measure import window

from . import spice

ROOT = spice.ROOT

# Undervoltage and overvoltage codes, trims and polarity of each channel.
# Channels 1 and 2 trim their two compares differently, and the polarity
# sets which code is compared first.
CODES = {0: (30, 110), 1: (40, 100), 2: (31, 112), 3: (60, 90)}
TRIMS = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (0, 0)}
OVERVOLTAGE = {0: 0, 1: 1, 2: 0, 3: 1}
RATIOS = (20, 13, 7, 5)

# Four rounds of one decision a channel, 1 LSB below and above the
# undervoltage code, then below and above the overvoltage code. A window
# decision takes 5 cycles at a fixed instant, and each rail moves 100 ns after
# its channel's decision.
ROUNDS = ((0, -1), (0, 1), (1, -1), (1, 1))
FIRST_START = 250e-9
CHANNEL_TIME = 500e-9
MOVE = 100e-9
EDGE = 20e-9


def stimulus(vref):
    lsb = vref / 256
    lines = []
    for index in range(4):
        for bit in range(7, -1, -1):
            lines.append(f"Vthreshold{index}_{bit} threshold{index}_{bit}_level 0 {CODES[index][0] >> bit & 1}")
            lines.append(f"Vthreshold_high{index}_{bit} threshold_high{index}_{bit} 0 {CODES[index][1] >> bit & 1}")
        lines.append(f"Vtrim{index} trim{index}_level 0 {TRIMS[index][0]}")
        lines.append(f"Vtrim_high{index} trim_high{index} 0 {TRIMS[index][1]}")
        lines.append(f"Vovervoltage{index} overvoltage{index} 0 {OVERVOLTAGE[index]}")
        points = []
        for round_index, (side, step) in enumerate(ROUNDS):
            level = RATIOS[index] * lsb * (CODES[index][side] + TRIMS[index][side] / 2 + step)
            if round_index:
                moment = FIRST_START + (4 * (round_index - 1) + index + 1) * CHANNEL_TIME + MOVE
                points.append(f"{moment:.4e} {previous:.6f}")
                points.append(f"{moment + EDGE:.4e} {level:.6f}")
            else:
                points.append(f"0 {level:.6f}")
            previous = level
        lines.append(f"Vrail{index} rail{index}_source 0 pwl({' '.join(points)})")
    return lines


def main():
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    vref = float(spice.environment("SIGNOFF_VREF"))
    logic_supply = float(spice.environment("SIGNOFF_VDD"))
    try:
        figures, run_folder = spice.run("window", spice.assemble(ROOT / "bench/window.spice", stimulus(vref)), folder)
        analog_mw, = spice.require(figures, ["analog_mw"], "bench/window.spice")
        table = tables.read(run_folder / "window.txt")
        found = window.read(table, logic_supply)
        if len(found) != 4 * len(ROUNDS):
            raise tables.TableError(f"{len(found)} window decisions where the bench makes {4 * len(ROUNDS)}")
        judged = window.judge(found, vref, CODES, TRIMS, tables.period(table, "clk", logic_supply / 2))
    except (spice.SimulationError, tables.TableError, OSError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    for decision in found:
        print(f"channel {decision.decision.channel} vin {decision.decision.vin * 1e3:.3f} mV"
              f" ({decision.decision.vin / vref * 256:.3f} LSB) above {int(decision.decision.above)}"
              f" above_high {int(decision.above_high)}")
    for name, value in judged.items():
        print(f"{name} = {value:.6g}")
    print(f"analog_mw = {analog_mw:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
