#!/usr/bin/env python3
"""CPU time and time points of a bench, from the ngspice log that signoff leaves in $SIGNOFF_DIR."""

import os
import re
import sys


def total(counts):
    """Sum of a counter that ngspice keeps across runs and starts again after a reset."""
    result, previous = 0, 0
    for count in counts:
        result += count - previous if count >= previous else count
        previous = count
    return result


def stats(text):
    """(CPU seconds, time points), each added up over the runs of one deck."""
    seconds = [float(value) for value in re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)]
    points = [int(value) for value in re.findall(r"(?m)^Transient timepoints = (\d+)", text)]
    if not seconds or not points:
        raise ValueError("the log has no 'rusage time tranpoints' report")
    return total(seconds), total(points)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as stream:
            seconds, points = stats(stream.read())
    except (OSError, ValueError) as error:
        print(f"runstats.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
