"""ENOB of the model with its parameters and noise estimate measured at the corner."""

import pathlib
import sys

from measure import enob
from measure import model

from . import dac_capacitance
from . import parameters as model_parameters
from . import spice

# A sine that no conversion rate divides, 1024 conversions a channel
FREQUENCY = 10277.3
CONVERSIONS = 1024
SEED = 1


def main():
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    try:
        parameters, parameter_file = model_parameters.measure_into(folder, "enob")
        program = model.build("enob", folder / "model")
        lines = model.run(program, [f"+parameters={parameter_file}", f"+seed={SEED}",
                                    f"+frequency={FREQUENCY}", f"+conversions={CONVERSIONS}"])
        samples = enob.read(lines)
        if len(samples) < 4 * CONVERSIONS:
            raise enob.EnobError(f"{len(samples)} conversions where the bench makes {4 * CONVERSIONS}")
        bits, sinad = enob.enob(samples, FREQUENCY)
    except (spice.SimulationError, dac_capacitance.CapacitanceError, model_parameters.ParameterError,
            model.ModelError, enob.EnobError, OSError) as error:
        print(f"enob: {error}", file=sys.stderr)
        return 1

    print("noise_estimate: the model's comparator noise is an estimate from .noise of the preamp with an assumed"
          " latch share, and its kT/C is computed, so this ENOB is an estimate")
    print(f"noise_uv = {parameters['noise'] * 1e6:.6g}")
    print(f"sinad_db = {sinad:.6g}")
    print(f"enob = {bits:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
