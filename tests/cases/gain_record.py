"""Writes a modulator record with a known gain, in the layout that bench/modulator.sp writes.

The loop is the ideal one, v1[n+1] = v1[n] + (x - y[n] VREF)/7 and v2[n+1] = v2[n] + 3.5 v1[n] - y[n] VREF,
so the gain estimate over any whole window is exactly the input."""

import numpy as np

PERIOD = 1 / 16384
VREF = 0.5
PLACES = (0.001, 0.25, 0.499, 0.501, 0.625, 0.75, 0.999)


def loop(inputs):
    v1, v2, y = [0.0], 0.0, [1.0]
    for x in inputs:
        v1.append(v1[-1] + (x - y[-1] * VREF) / 7)
        v2 += 3.5 * v1[-2] - y[-1] * VREF
        y.append(1.0 if v2 >= 0 else -1.0)
    return np.array(v1), np.array(y[:-1])


def write(path, cycles=300, level=0.25, applied=None, bit_delay=0, vdd=1.2):
    """applied is the input the loop sees (default: level); the record's vin column always shows level."""
    applied = level if applied is None else applied
    half = cycles // 2
    v1, y = loop([applied] * half + [-applied] * (cycles - half))
    y = np.concatenate([[y[0]] * bit_delay, y])[:cycles]
    with open(path, "w") as stream:
        for n in range(cycles):
            vin = level if n < half else -level
            for place in PLACES:
                time = (n + place) * PERIOD
                clks = vdd if 0.5 < place else 0.0
                bs = vdd if y[n] > 0 else 0.0
                ramp = min(max((place - 0.5) / 0.125, 0.0), 1.0)
                value = v1[n] + ramp * (v1[n + 1] - v1[n])
                stream.write("".join(f" {time:.9e} {number:.9e}" for number in (clks, bs, value, vin)) + "\n")
    return v1, y
