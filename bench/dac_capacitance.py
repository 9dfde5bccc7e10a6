"""The DAC's plate capacitances from the schematic, by one small-signal run of ngspice."""

import math
from pathlib import Path

from . import spice

PLATES = {
    "capacitance7": "bot7",
    "capacitance6": "bot6",
    "capacitance5": "bot5",
    "capacitance4": "bot4",
    "capacitance3": "bot3",
    "capacitance2": "bot2",
    "capacitance1": "bot1",
    "capacitance0": "bot0",
    "dummy0": "botd0",
    "dummy1": "botd1",
}
FREQUENCY = 1e6
BOTTOM_LEVEL = 0.25
PREFIX = "plate "


class CapacitanceError(Exception):
    pass


def deck(header, netlist):
    lines = [
        "titer-rail DAC plate capacitances",
        f".include {header}",
        f".include {netlist}",
        "",
        "* top plate driven, every bottom plate held at a mid-window level",
        "Vtop top 0 dc {vcm} ac 1",
    ]
    for plate in PLATES.values():
        lines.append(f"V{plate} {plate} 0 dc {BOTTOM_LEVEL} ac 0")
    lines += [
        "",
        "* drivers off",
        "Vvdd vdd 0 dc {vdd}",
        "Vvref vref 0 dc {vref}",
        "Vdrive dac_drive 0 dc 0",
        "Xdac bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top",
        "+ 0 0 0 0 0 0 0 0 0 dac_drive enable vref vdd 0 dac",
        "",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    # The current of a held plate flows from the top plate into its source's
    # positive node, so its imaginary part is positive.
    for name, plate in PLATES.items():
        lines.append(f"let {name} = imag(i(v{plate})) / (2 * pi * real(frequency))")
        lines.append(f'echo "{PREFIX}{name} $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read(log):
    """The ten capacitances from the run's output, in farads, or an error naming what is missing."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(PREFIX):
            continue
        words = line[len(PREFIX):].split()
        if len(words) != 2 or words[0] not in PLATES:
            raise CapacitanceError(f"unreadable line {line!r}")
        if words[0] in found:
            raise CapacitanceError(f"{words[0]} printed twice")
        try:
            value = float(words[1])
        except ValueError:
            raise CapacitanceError(f"{words[0]} is {words[1]!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CapacitanceError(f"{words[0]} is {value}")
        found[words[0]] = value
    missing = [name for name in PLATES if name not in found]
    if missing:
        raise CapacitanceError("no value for " + ", ".join(missing))
    return found


def measure(header, netlist, directory, name="capacitance"):
    """Runs the deck in its own folder under directory and returns the ten capacitances by name, in farads."""
    try:
        output, folder = spice.execute(name, deck(Path(header).resolve(), Path(netlist).resolve()), directory)
    except spice.SimulationError as error:
        raise CapacitanceError(str(error)) from None
    try:
        return read(output)
    except CapacitanceError as error:
        raise CapacitanceError(f"{error}, see {folder / (name + '.log')}") from None


def report(capacitances, figures, prefix=""):
    """Prints the plate capacitances in fF and the figures made from them, as signoff reads them."""
    for name, value in capacitances.items():
        print(f"{prefix}{name}_ff = {value * 1e15:.6g}")
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")
