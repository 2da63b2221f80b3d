"""The ideal loop's difference equations, and records in the layout that the model writes."""

import numpy as np

VREF = 0.5


def ideal_loop(x, k=1 / 3):
    """Bits (0 or 1), v1 and v2 of each period, each taken at the start of its period."""
    v1 = v2 = 0.0
    y = -1
    bits, first, second = [], [], []
    for value in x:
        bits.append((y + 1) // 2)
        first.append(v1)
        second.append(v2)
        v1, v2 = v1 + (value - y * VREF) / 7, v2 + k * (3.5 * v1 - y * VREF)
        if v2 > 0:
            y = 1
        elif v2 < 0:
            y = -1
    return np.array(bits), np.array(first), np.array(second)


def write(path, bits, v1, v2):
    with open(path, "w") as stream:
        stream.writelines(f"{bit} {a!r} {b!r}\n" for bit, a, b in zip(bits.tolist(), v1.tolist(), v2.tolist()))
