"""False-trip ratio of fixed-instant over random sampling, from the model with its parameters measured at the corner."""

import pathlib
import sys

from measure import glitch
from measure import model

from . import dac_capacitance
from . import parameters as model_parameters
from . import spice

# Sixteen phases of the disturbance, four channels in each of four runs
RUNS = 4
DECISIONS = 4096
WARM_UP = 64


def main():
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    try:
        parameters, parameter_file = model_parameters.measure_into(folder, "glitch")
        program = model.build("glitch", folder / "model")
        shares = {0: [], 1: []}
        for random_enable in (0, 1):
            for run in range(RUNS):
                phases = [f"+phase{index}={(RUNS * run + index) / (4 * RUNS)}" for index in range(4)]
                lines = model.run(program, [f"+parameters={parameter_file}", f"+seed={run + 1}",
                                            f"+random={random_enable}", f"+decisions={DECISIONS}"] + phases)
                for index, decisions in glitch.read(lines).items():
                    shares[random_enable].append(glitch.flagged(decisions, WARM_UP))
        counted = len(shares[1]) * (DECISIONS - WARM_UP)
        ratio, fixed, random, bound = glitch.ratio(shares[0], shares[1], counted)
    except (spice.SimulationError, dac_capacitance.CapacitanceError, model_parameters.ParameterError,
            model.ModelError, glitch.GlitchError, OSError) as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1

    for phase, (fixed_share, random_share) in enumerate(zip(shares[0], shares[1])):
        print(f"phase {phase}/16: flagged {fixed_share:.4f} fixed, {random_share:.4f} random")
    if bound:
        print(f"glitch: no false trip under random sampling in {counted} decisions, so the ratio is a lower bound")
    print(f"fixed_probability = {fixed:.6g}")
    print(f"random_probability = {random:.6g}")
    print(f"ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
