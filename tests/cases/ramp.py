"""Transfers of a made-up converter whose code widths are given, for the DNL tests."""

import bisect

CODES = 256


def levels(widths):
    """Transitions T[1] to T[255] in units of one nominal width, T[1] = 1; widths maps code to width."""
    found = [1.0]
    for code in range(1, CODES - 1):
        found.append(found[-1] + widths.get(code, 1.0))
    return found


def lines(widths, step=0.01):
    """A ramp from 0 to one unit past T[255], offset half a step so that no point lands on a transition."""
    transitions = levels(widths)
    count = int((transitions[-1] + 1) / step) + 1
    text = []
    for index in range(count):
        vin = (index + 0.5) * step
        text.append(f"{vin:.9e} {bisect.bisect_right(transitions, vin)}")
    return text


def write(path, widths, step=0.01):
    text = lines(widths, step)
    path.write_text("\n".join(text + [f"points {len(text)}"]) + "\n")
    return path
