"""Differential nonlinearity of a converter's transfer, from a slow ramp.

The code transition levels come from the cumulative histogram of the ramp
(IEEE 1241): the transition into code k lies midway between the inputs that
close the sorted run of conversions below k and open the run at or above it.
Each code's width is the distance between its two transitions, the LSB is the
average width of codes 1 to 254, and a missing code has no width, DNL -1.
"""

import argparse
import math
import sys
from pathlib import Path

CODES = 256
RESOLUTION = 0.02


class TransferError(Exception):
    pass


def read(path):
    """The (input, code) pairs of a transfer file, which must close with "points N"."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TransferError(f"{path}: {error.strerror}") from None
    found = []
    closed = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if closed:
            raise TransferError(f"{path}, line {number}: text after the closing line")
        if words[0] == "points" and len(words) == 2:
            if not words[1].isdigit() or int(words[1]) != len(found):
                raise TransferError(f"{path}, line {number}: closes with {words[1]} points after {len(found)}")
            closed = True
            continue
        if len(words) != 2:
            raise TransferError(f"{path}, line {number}: {line!r} is not an input and a code")
        try:
            vin = float(words[0])
            code = int(words[1])
        except ValueError:
            raise TransferError(f"{path}, line {number}: {line!r} is not an input and a code") from None
        if not math.isfinite(vin) or not 0 <= code < CODES:
            raise TransferError(f"{path}, line {number}: {line!r} is out of range")
        found.append((vin, code))
    if not found:
        raise TransferError(f"{path}: no conversions")
    if not closed:
        raise TransferError(f"{path}: no closing line, the transfer is cut short")
    return found


def transitions(found):
    """Transition levels T[1] to T[255], by input; T[0] is None."""
    ordered = sorted(found)
    inputs = [vin for vin, _ in ordered]
    counts = [0] * CODES
    for _, code in ordered:
        counts[code] += 1
    if counts[0] == 0 or counts[CODES - 1] == 0:
        raise TransferError("the ramp does not reach both code 0 and code 255")
    levels = [None]
    below = 0
    for code in range(1, CODES):
        below += counts[code - 1]
        levels.append(0.5 * (inputs[below - 1] + inputs[below]))
    return levels


def judge(found, resolution=RESOLUTION):
    levels = transitions(found)
    lsb = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    if lsb <= 0:
        raise TransferError("the transfer spans no input")
    inputs = sorted(vin for vin, _ in found)
    step = max(later - earlier for earlier, later in zip(inputs, inputs[1:])) / lsb
    if step > resolution:
        raise TransferError(f"the ramp steps by up to {step:.4f} LSB, coarser than {resolution} LSB")
    dnl = {code: (levels[code + 1] - levels[code]) / lsb - 1 for code in range(1, CODES - 1)}
    worst = max(dnl, key=lambda code: abs(dnl[code]))
    return {
        "dnl_lsb": abs(dnl[worst]),
        "dnl_code": worst,
        "dnl_signed_lsb": dnl[worst],
        "missing_codes": sum(1 for code in dnl if levels[code + 1] == levels[code]),
        "resolution_lsb": step,
    }, dnl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("transfer", help='file of "VIN CODE" lines closed by "points N"')
    parser.add_argument("--resolution", type=float, default=RESOLUTION, help="coarsest ramp step allowed, in LSB")
    options = parser.parse_args(argv)
    try:
        figures, _ = judge(read(options.transfer), options.resolution)
    except TransferError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
