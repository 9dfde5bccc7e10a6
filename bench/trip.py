"""Model trip points against the transistor channel's, at the corner signoff runs."""

import pathlib
import sys

from measure import trip
from measure import table as tables

from . import dac_capacitance
from . import parameters as model_parameters
from . import spice

ROOT = spice.ROOT

# Two threshold codes a channel, one near each end of its 0.1 to 0.4 V window
CODES = ((30, 112, 31, 110), (110, 31, 112, 30))
RATIOS = (20, 13, 7, 5)

# Round boundaries of the transistor run. Reset lets go before the edge at
# 250 ns, where channel 0 starts. A round is 16 cycles, and the rails and
# thresholds move between the last sample of a round and its end.
FIRST_START = 250e-9
ROUND = 1.6e-6
MOVE = 1.55e-6
EDGE = 20e-9


def stimulus(vref):
    """Threshold levels and rails: each code set gets a round 1 LSB above and a round 1 LSB below."""
    lsb = vref / 256
    change = FIRST_START + ROUND + MOVE
    lines = []
    for index in range(4):
        for bit in range(7, -1, -1):
            first, second = [(code_set[index] >> bit) & 1 for code_set in CODES]
            lines.append(f"Vthreshold{index}_{bit} threshold{index}_{bit}_level 0"
                         f" pwl(0 {first} {change:.4e} {first} {change + EDGE:.4e} {second})")
        points = []
        for round_index in range(4):
            code = CODES[round_index // 2][index]
            side = 1 if round_index % 2 == 0 else -1
            rail = RATIOS[index] * lsb * (code + side)
            start = 0.0 if round_index == 0 else FIRST_START + (round_index - 1) * ROUND + MOVE + EDGE
            if round_index:
                points.append(f"{start - EDGE:.4e} {previous:.6f}")
            points.append(f"{start:.4e} {rail:.6f}")
            previous = rail
        lines.append(f"Vrail{index} rail{index}_source 0 pwl({' '.join(points)})")
    return lines


def main():
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    vref = float(spice.environment("SIGNOFF_VREF"))
    logic_supply = float(spice.environment("SIGNOFF_VDD"))
    lsb = vref / 256
    try:
        parameters, parameter_file = model_parameters.measure_into(folder, "trip")

        figures, run_folder = spice.run("trip", spice.assemble(ROOT / "bench/trip.spice", stimulus(vref)), folder)
        spice.require(figures, ["trip_table"], "bench/trip.spice")
        transistor = trip.transistor_trips(trip.read_table(run_folder / "trip.txt"), logic_supply, lsb,
                                           parameters["offset"])

        program = trip.build_model(folder / "model")
        model = {}
        for codes in CODES:
            model.update(trip.model_trips(program, parameter_file, codes))
        ratios = [parameters[f"ratio{index}"] for index in range(4)]
        found = trip.errors(model, transistor, ratios, lsb)
    except (spice.SimulationError, dac_capacitance.CapacitanceError, model_parameters.ParameterError,
            trip.TripError, tables.TableError, OSError) as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1

    for (index, code), error in found.items():
        print(f"channel {index} code {code}: model {model[(index, code)]:.6f} V,"
              f" transistors {transistor[(index, code)]:.6f} V, {error:+.4f} LSB")
    for index in range(4):
        print(f"error{index}_lsb = {trip.worst({key: value for key, value in found.items() if key[0] == index}):.6g}")
    print(f"offset_mv = {-parameters['offset'] * 1e3:.6g}")
    print(f"error_lsb = {trip.worst(found):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
