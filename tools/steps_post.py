#!/usr/bin/env python3
"""Post-processing of bench/steps.sp: the smallest and largest gain step over the 83 codes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError  # noqa: E402

CODES = 83


def read_gains(path):
    """Gain magnitude in dB by code from the dc sweep (input step, code, output, input), two rows a code."""
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or not fields[0][0] in "+-.0123456789":
                continue
            if len(fields) != 4:
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected 4")
            try:
                _, code, output, source = (float(field) for field in fields)
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {error}") from None
            rows.setdefault(int(round(code)), []).append((output, source))
    gains = {}
    for code, points in rows.items():
        if len(points) != 2:
            raise RecordError(f"{path}: code {code} has {len(points)} points, expected 2")
        (output_low, input_low), (output_high, input_high) = points
        if input_high == input_low:
            raise RecordError(f"{path}: code {code} has no input step")
        magnitude = abs((output_high - output_low) / (input_high - input_low))
        if not math.isfinite(magnitude) or magnitude <= 0:
            raise RecordError(f"{path}: code {code} gain {magnitude}")
        gains[code] = 20.0 * math.log10(magnitude)
    missing = sorted(set(range(CODES)) - set(gains))
    if missing:
        raise RecordError(f"{path}: codes missing: {missing[:5]}")
    extra = sorted(set(gains) - set(range(CODES)))
    if extra:
        raise RecordError(f"{path}: codes out of range: {extra[:5]}")
    return np.array([gains[code] for code in range(CODES)])


def steps(gains_db):
    return np.diff(gains_db)


def main(folder):
    gains_db = read_gains(folder / "steps_sweep.txt")
    step = steps(gains_db)
    error = gains_db - (-1.0 + 0.5 * np.arange(CODES))
    print(f"step_min_db = {step.min():.4f}")
    print(f"step_max_db = {step.max():.4f}")
    print(f"step_boundary_db = {step[41]:.4f}")
    print(f"gain_error_max_db = {np.abs(error).max():.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"steps_post: {error}", file=sys.stderr)
        sys.exit(1)
