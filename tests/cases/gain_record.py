"""Writes a modulator record with a known gain, in the layout that bench/modulator.sp writes.

The loop is the ideal one, v1[n+1] = v1[n] + (x - y[n] VREF)/7 and v2[n+1] = v2[n] + 3.5 v1[n] - y[n] VREF,
so the gain estimate over any whole window is exactly the input. The transistor circuit scales the second
integrator by 1/3, so the record shows v2/3 split about VCM."""

import numpy as np

PERIOD = 1 / 16384
VREF = 0.5
VCM = 0.55
PLACES = (0.001, 0.25, 0.499, 0.501, 0.625, 0.75, 0.999)


def loop(inputs):
    v1, v2, y = [0.0], [0.0], [1.0]
    for x in inputs:
        v1.append(v1[-1] + (x - y[-1] * VREF) / 7)
        v2.append(v2[-1] + 3.5 * v1[-2] - y[-1] * VREF)
        y.append(1.0 if v2[-1] >= 0 else -1.0)
    return np.array(v1), np.array(v2), np.array(y[:-1])


def write(path, cycles=300, level=0.25, applied=None, bit_delay=0, vdd=1.2, second_level=None,
          flipped_bits=(), lost_edges=(), v1_scale=1.0, v2_common=VCM):
    """Returns v1, v2 and the bits that BS shows, one per period.

    applied is the input the loop sees (default: level); the record's vin column always shows level.
    second_level is the size of the second half's input, seen and shown (default: as the first half).
    flipped_bits and lost_edges are periods where BS shows the other bit and where CLKS does not rise;
    the loop runs on regardless. v1_scale scales the v1 column only. v2p and v2n clip at the rails."""
    applied = level if applied is None else applied
    half = cycles // 2
    shown, seen = (level, applied) if second_level is None else (second_level, second_level)
    v1, v2, y = loop([applied] * half + [-seen] * (cycles - half))
    y = np.concatenate([[y[0]] * bit_delay, y])[:cycles]
    y[list(flipped_bits)] *= -1
    with open(path, "w") as stream:
        for n in range(cycles):
            vin = level if n < half else -shown
            for place in PLACES:
                time = (n + place) * PERIOD
                clks = vdd if 0.5 < place and n not in lost_edges else 0.0
                bs = vdd if y[n] > 0 else 0.0
                ramp = min(max((place - 0.5) / 0.125, 0.0), 1.0)
                first = v1_scale * (v1[n] + ramp * (v1[n + 1] - v1[n]))
                second = (v2[n] + ramp * (v2[n + 1] - v2[n])) / 3
                v2p = min(max(v2_common + second / 2, 0.0), vdd)
                v2n = min(max(v2_common - second / 2, 0.0), vdd)
                numbers = (clks, bs, first, vin, v2p, v2n, vdd)
                stream.write("".join(f" {time:.9e} {number:.9e}" for number in numbers) + "\n")
    return v1, v2, y


def rewrite(path, change):
    """Passes the record's lines through change and writes them back."""
    with open(path) as stream:
        lines = stream.readlines()
    with open(path, "w") as stream:
        stream.writelines(change(lines))
