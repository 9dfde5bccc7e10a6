"""Differential nonlinearity of the binary-weighted DAC from its eight bit capacitances.

The DAC's output at code c is proportional to the sum of the capacitances of
the bits set in c. The DNL of code c is the step from code c to code c + 1
over the average step of the whole range, (V(255) - V(0)) / 255, minus 1, for
codes 0 to 254. The half units and the top plate's load scale every step
alike, so they do not enter. The trim step is the switched half unit, dummy1,
over that average step.
"""

import math
import numbers

BITS = 8
CODES = 1 << BITS
NAMES = tuple(f"capacitance{bit}" for bit in range(BITS))
TIE = 1e-9


class WeightsError(Exception):
    pass


def capacitance(capacitances, name):
    """One capacitance by name, a positive finite number."""
    if name not in capacitances:
        raise WeightsError(f"no value for {name}")
    value = capacitances[name]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise WeightsError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise WeightsError(f"{name} is {value}")
    return float(value)


def weights(capacitances):
    """The eight bit capacitances, bit 0 first."""
    return [capacitance(capacitances, name) for name in NAMES]


def dnl(capacitances):
    """The DNL of each code 0 to 254, in LSB."""
    bits = weights(capacitances)
    levels = [sum(weight for bit, weight in enumerate(bits) if code >> bit & 1) for code in range(CODES)]
    step = (levels[-1] - levels[0]) / (CODES - 1)
    return {code: (levels[code + 1] - levels[code]) / step - 1 for code in range(CODES - 1)}


def judge(capacitances):
    values = dnl(capacitances)
    # Rounding splits the ties of a binary array, so the lowest of the codes
    # within TIE of the largest is the worst.
    largest = max(abs(value) for value in values.values())
    worst = min(code for code, value in values.items() if abs(value) >= largest - TIE)
    return {
        "dnl_lsb": abs(values[worst]),
        "dnl_code": worst,
        "dnl_signed_lsb": values[worst],
    }


def trim_step(capacitances):
    """dummy1 over the average unit of the eight bits, in LSB."""
    return capacitance(capacitances, "dummy1") / (sum(weights(capacitances)) / (CODES - 1))
