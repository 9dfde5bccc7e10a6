"""DNL and trim step of the drawn DAC from the plate capacitances of its extracted netlist, no mismatch."""

import sys
from pathlib import Path

from bench import dac_capacitance, spice
from measure import weights


def main():
    try:
        directory = Path(spice.environment("SIGNOFF_DIR"))
        capacitances = dac_capacitance.measure(spice.environment("SIGNOFF_HEADER"),
                                               spice.environment("SIGNOFF_NETLIST"), directory)
        figures = weights.judge(capacitances)
        figures["trim_step_lsb"] = weights.trim_step(capacitances)
    except (spice.SimulationError, dac_capacitance.CapacitanceError, weights.WeightsError, OSError) as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    dac_capacitance.report(capacitances, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
