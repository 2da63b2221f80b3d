"""Runs the real-number SystemVerilog model of the modulator in Icarus Verilog and reads its record."""

import glob
import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_DIR = os.path.join(ROOT, "model")
TOP = "model_testbench"

NAMES = (
    "fs", "vref",
    "cs1", "cdac1", "ci1", "ng1", "a1", "ugf1", "slew1", "clip1",
    "cs2", "cdac2", "ci2", "ng2", "a2", "ugf2", "slew2", "clip2",
    "cmp_offset", "cmp_hysteresis",
    "trim_code", "trim_w0", "trim_w1", "trim_w2", "trim_w3", "trim_w4",
    "vos1", "ktc_sigma", "ota_sigma", "ota_flicker", "flicker_low_hz", "seed",
)
INTEGER_NAMES = ("trim_code", "seed")

# Drawn capacitors with an OTA that is ideal for every practical purpose, and no noise.
# 1e30 leaves p and g exactly 1 and the settling complete in double precision.
IDEAL_PARAMS = {
    "fs": 16384.0, "vref": 0.5,
    "cs1": 1.91e-12, "cdac1": 1.91e-12, "ci1": 7 * 1.91e-12, "ng1": 2.4,
    "a1": 1e30, "ugf1": 1e30, "slew1": 1e30, "clip1": 1e30,
    "cs2": 700e-15, "cdac2": 200e-15, "ci2": 600e-15, "ng2": 1.4,
    "a2": 1e30, "ugf2": 1e30, "slew2": 1e30, "clip2": 1e30,
    "cmp_offset": 0.0, "cmp_hysteresis": 0.0,
    "trim_code": 0, "trim_w0": 0.75e-3, "trim_w1": 1.5e-3, "trim_w2": 3e-3, "trim_w3": 6e-3, "trim_w4": -12e-3,
    "vos1": 0.0, "ktc_sigma": 0.0, "ota_sigma": 0.0, "ota_flicker": 0.0, "flicker_low_hz": 0.1, "seed": 1,
}


class ModelError(Exception):
    pass


def sources():
    files = sorted(glob.glob(os.path.join(MODEL_DIR, "*.sv")))
    if not files:
        raise ModelError(f"no SystemVerilog files in {MODEL_DIR}")
    return files


def compile_model(folder):
    """Compiles the model into folder/model.vvp unless it is there and newer than every source."""
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "model.vvp")
    files = sources()
    if os.path.exists(target) and os.path.getmtime(target) >= max(map(os.path.getmtime, files)):
        return target
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", target] + files,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH") from None
    if done.returncode != 0 or not os.path.exists(target):
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return target


def write_params(path, params):
    with open(path, "w") as stream:
        for name, value in params.items():
            if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
                stream.write(f"{name} {int(value)}\n")
            else:
                stream.write(f"{name} {float(value)!r}\n")


def write_drive(path, x, chop):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) == 0:
        raise ModelError("the drive needs a one-dimensional input of at least one period")
    try:
        chop = np.broadcast_to(np.asarray(chop), x.shape)
    except ValueError:
        raise ModelError(f"{np.size(chop)} chop states for {len(x)} periods") from None
    if not np.all(np.isfinite(x)):
        raise ModelError("the drive holds an input that is not finite")
    if not np.all((chop == 1) | (chop == -1)):
        raise ModelError("every chop state must be +1 or -1")
    with open(path, "w") as stream:
        stream.writelines(f"{value!r} {int(state)}\n" for value, state in zip(x.tolist(), chop.tolist()))


def read_record(path, periods):
    """bs (0 or 1), v1 and v2 of each period from a record that must hold exactly periods lines."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read record {path}: {error.strerror}") from None
    if len(lines) != periods:
        raise ModelError(f"record {path} holds {len(lines)} lines, not {periods}")
    rows = [line.split() for line in lines]
    for number, row in enumerate(rows, 1):
        if len(row) != 3:
            raise ModelError(f"record {path} line {number}: expected bs, v1 and v2")
        if row[0] not in ("0", "1"):
            raise ModelError(f"record {path} line {number}: bit {row[0]!r} is not 0 or 1")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"record {path} holds a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ModelError(f"record {path} holds a value that is not finite")
    return table[:, 0].astype(int), table[:, 1], table[:, 2]


def simulate(folder, params_path, drive_path, record_path):
    """Runs the compiled model on the given files. The record is checked by the caller."""
    model = compile_model(folder)
    if os.path.exists(record_path):
        os.remove(record_path)
    try:
        done = subprocess.run(["vvp", "-n", model, f"+params={params_path}", f"+drive={drive_path}",
                               f"+record={record_path}"],
                              cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH") from None

    # Icarus reports some run-time faults on stderr and still exits 0, so any output there fails.
    if done.returncode != 0 or done.stderr.strip():
        message = "\n".join(line for line in (done.stdout + done.stderr).splitlines() if line.strip())
        raise ModelError(f"vvp exited with {done.returncode}:\n{message}")
    return done.stdout


def run_model(folder, params, x, chop):
    """bs (0 or 1), v1 and v2 of each period for the input x (V) and chop states (+1 or -1)."""
    params_path = os.path.join(folder, "params.txt")
    drive_path = os.path.join(folder, "drive.txt")
    record_path = os.path.join(folder, "record.txt")
    os.makedirs(folder, exist_ok=True)
    write_params(params_path, params)
    write_drive(drive_path, x, chop)
    simulate(folder, params_path, drive_path, record_path)
    return read_record(record_path, len(np.atleast_1d(x)))
