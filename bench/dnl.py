"""DNL of the channel model with the DAC capacitances of this mismatch sample.

The row's weights come from the DAC's schematic, which the bench reads itself.
The extraction that signoff hands it gives a second figure, the drawn DAC's
DNL under the same sample, printed under names that begin with drawn_.
"""

import os
import sys
from pathlib import Path

from bench import dac_capacitance
from measure import dnl
from measure import model
from measure import weights

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuit" / "dac.spice"
TYPICAL = ROOT / "model" / "typical.parameters"
# 0.01 LSB a step over the full scale
POINTS = 256 * 100 + 1


class BenchError(Exception):
    pass


def parameters(template, capacitances, path):
    """Writes template's parameter set to path with the ten capacitance lines replaced."""
    try:
        lines = Path(template).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{template}: {error.strerror}") from None
    replaced = set()
    written = ["# The DAC capacitances of this run, the rest as in " + Path(template).name]
    for line in lines:
        words = line.split()
        if words and words[0] in capacitances:
            if len(words) != 2 or words[0] in replaced:
                raise BenchError(f"{template}: unreadable or repeated line {line!r}")
            replaced.add(words[0])
            line = f"{words[0]} {capacitances[words[0]]:.9e}"
        written.append(line)
    missing = sorted(set(capacitances) - replaced)
    if missing:
        raise BenchError(f"{template} lacks " + ", ".join(missing))
    Path(path).write_text("\n".join(written) + "\n")
    return Path(path)


def transfer(parameter_path, directory, points=POINTS):
    """The model's transfer under the sequencer, noiseless, as a file of "VIN CODE" lines."""
    directory = Path(directory)
    output = directory / "transfer.txt"
    output.unlink(missing_ok=True)
    try:
        program = model.build("transfer", directory)
        lines = model.run(program, [f"+parameters={Path(parameter_path).resolve()}", "+noiseless",
                                    f"+points={points}", f"+transfer={output}"])
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    # Any message of the model or the testbench is a fault; only $finish may speak.
    spoken = [line for line in lines if line.strip() and "$finish called" not in line]
    if spoken:
        raise BenchError(f"vvp: {spoken[0]}")
    return output


def measure(header, netlist, directory):
    """The capacitances of one DAC netlist, and the model's DNL and the trim step with them."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    capacitances = dac_capacitance.measure(header, netlist, directory)
    parameter_path = parameters(TYPICAL, capacitances, directory / "dac.parameters")
    figures, _ = dnl.judge(dnl.read(transfer(parameter_path, directory)))
    figures["trim_step_lsb"] = weights.trim_step(capacitances)
    return capacitances, figures


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"dnl: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        schematic = measure(header, SCHEMATIC, directory)
        drawn = measure(header, netlist, directory / "drawn")
    except (dac_capacitance.CapacitanceError, BenchError, dnl.TransferError, weights.WeightsError,
            OSError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    dac_capacitance.report(*schematic)
    dac_capacitance.report(*drawn, prefix="drawn_")
    return 0


if __name__ == "__main__":
    sys.exit(main())
