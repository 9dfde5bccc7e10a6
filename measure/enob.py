"""Effective number of bits from a sine, by a least-squares fit at the sample instants (IEEE 1241, three-parameter fit)."""

import math


class EnobError(Exception):
    pass


def read(lines):
    """(time, code) of every line "conversion CHANNEL TIME CODE"."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0] != "conversion":
            continue
        try:
            if len(words) != 4:
                raise ValueError
            moment, code = float(words[2]), int(words[3])
        except ValueError:
            raise EnobError(f"cannot read {line!r}") from None
        if not 0 <= code <= 255 or not math.isfinite(moment):
            raise EnobError(f"cannot read {line!r}")
        found.append((moment, code))
    return found


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the fit's 3 by 3 normal equations."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise EnobError("the samples do not fix a sine")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index]
                                              for index in range(row + 1, size))) / rows[row][row]
    return result


def enob(samples, frequency, minimum=256):
    """ENOB and SINAD in dB of codes sampled from a sine of known frequency."""
    if len(samples) < minimum:
        raise EnobError(f"{len(samples)} samples, fewer than {minimum}")
    basis = [(math.sin(2 * math.pi * frequency * moment), math.cos(2 * math.pi * frequency * moment), 1.0)
             for moment, _ in samples]
    matrix = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * code for row, (_, code) in zip(basis, samples)) for i in range(3)]
    sine, cosine, middle = solve(matrix, vector)
    residual = math.sqrt(sum((code - (sine * row[0] + cosine * row[1] + middle)) ** 2
                             for row, (_, code) in zip(basis, samples)) / len(samples))
    if residual == 0:
        raise EnobError("the codes fit the sine exactly, so they cannot be an ADC's")
    signal = math.hypot(sine, cosine) / math.sqrt(2)
    sinad = 20 * math.log10(signal / residual)
    return (sinad - 1.76) / 6.02, sinad
