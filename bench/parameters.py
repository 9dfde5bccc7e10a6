"""The model's parameter set from block runs at the corner that signoff runs."""

import math
import pathlib
import sys

from . import dac_capacitance
from . import spice

ROOT = spice.ROOT
BOLTZMANN = 1.380649e-23

# The noise bench refers every share to the divided input through the
# in-channel gain, and prints the latch's share as assumed.
NOISE_FIGURES = ("gain", "preamp_uv", "latch_uv", "ktc_replica_uv")
# bench/tracking.spice holds every rail at these codes through its own ratio
TRACKING_CODES = (30, 112)


class ParameterError(Exception):
    pass


def read(path):
    """A parameter file as a dictionary, or an error naming the line that does not read."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2 or words[0] in values:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise ParameterError(f"cannot read {line!r} in {path}") from None
    return values


def front_end(figures, channel):
    """Ratio and input offset of a channel from its tracked input at the bottom and the top code."""
    names = [f"{kind}{channel}_{code}" for code in TRACKING_CODES for kind in ("rail", "tracked")]
    rail_low, tracked_low, rail_high, tracked_high = spice.require(figures, names, "bench/tracking.spice")
    if not 0 < rail_low < rail_high:
        raise ParameterError(f"channel {channel} was tracked at rails of {rail_low} V and {rail_high} V")
    ratio = (tracked_high - tracked_low) / (rail_high - rail_low)
    if not 0 < ratio < 1:
        raise ParameterError(f"channel {channel} tracks with a ratio of {ratio}")
    return ratio, tracked_low - ratio * rail_low


def measure(folder):
    """Every parameter of the model, each from a block run at this corner."""
    folder = pathlib.Path(folder)

    # front end of each channel, tracked input against the rail at two codes
    tracking = spice.run("tracking", spice.assemble(ROOT / "bench/tracking.spice"), folder)[0]
    fronts = [front_end(tracking, index) for index in range(4)]

    # DAC capacitances
    capacitances = dac_capacitance.measure(spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"),
                                           folder)

    # in-channel gain, so the parasitic on the top plate
    gain, = spice.require(spice.run("sampler", spice.assemble(ROOT / "bench/sampler.spice"), folder)[0],
                          ["gain"], "bench/sampler.spice")
    if not 0.2 < gain < 1.0:
        raise ParameterError(f"in-channel gain {gain} is not a charge-sharing gain")

    # comparator offset, the input difference (replica minus top) where it flips
    offset_mv, = spice.require(spice.run("offset", spice.assemble(ROOT / "bench/offset.spice"), folder)[0],
                               ["offset_mv"], "bench/offset.spice")

    # noise at the comparator's pins and the replica's capacitance, an estimate from .noise
    noise_gain, preamp_uv, latch_uv, replica_uv = spice.require(
        spice.run("noise", spice.assemble(ROOT / "bench/noise.spice"), folder)[0], NOISE_FIGURES, "bench/noise.spice")

    # decision delay
    delay_ns, = spice.require(spice.run("decision", spice.assemble(ROOT / "bench/decision.spice"), folder)[0],
                              ["delay_ns"], "bench/decision.spice")

    temperature = float(spice.environment("SIGNOFF_TEMP"))
    kelvin = temperature + 273.15
    array = sum(capacitances.values())
    parameters = {f"ratio{index}": ratio for index, (ratio, _) in enumerate(fronts)}
    parameters.update(capacitances)
    parameters["parasitic"] = array * (1 / gain - 1)
    parameters["replica"] = BOLTZMANN * kelvin / (replica_uv * 1e-6 * noise_gain) ** 2
    parameters["vref"] = float(spice.environment("SIGNOFF_VREF"))
    parameters["vcm"] = float(spice.environment("SIGNOFF_VCM"))
    parameters["offset"] = -offset_mv * 1e-3
    parameters["noise"] = math.hypot(preamp_uv, latch_uv) * 1e-6 * noise_gain
    parameters["temperature"] = temperature
    parameters["delay"] = delay_ns * 1e-9
    parameters.update({f"input_offset{index}": offset for index, (_, offset) in enumerate(fronts)})
    return parameters


def write(parameters, path, note):
    lines = [f"# {line}" for line in note] + [f"{name} {value:.9g}" for name, value in parameters.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def measure_into(folder, bench):
    """The parameter set of this corner, also written to the run's folder as model.parameters."""
    parameters = measure(folder)
    path = pathlib.Path(folder) / "model.parameters"
    write(parameters, path, [f"measured by the {bench} bench at {spice.environment('SIGNOFF_CORNER')}"])
    return parameters, path


def main():
    """Writes the parameter set of this corner, for make model-parameters."""
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    corner = spice.environment("SIGNOFF_CORNER")
    try:
        parameters = measure(folder)
        write(parameters, folder / "model.parameters",
              [f"Generated by make model-parameters from the block runs of bench/parameters.py at {corner}:",
               "every block extracted. noise is an estimate from .noise with an",
               "assumed latch share, as the noise bench prints it."])
    except (spice.SimulationError, dac_capacitance.CapacitanceError, ParameterError, OSError) as error:
        print(f"parameters: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
