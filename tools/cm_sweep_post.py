#!/usr/bin/env python3
"""Post-processing of bench/cm_sweep.sp: gain error and THD at codes 82 and 0 for one source common mode."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, mean, phasors, read_columns, thd_db  # noqa: E402

FREQUENCY = 1e3
CYCLES = 2
HARMONICS = 10
CODES = (82, 0)


def nominal_gain_db(code):
    return -1.0 + 0.5 * code


def figures(record, code):
    time, output, source = record[:, 0], record[:, 1], record[:, 2]
    out = phasors(time, output, FREQUENCY, CYCLES, HARMONICS)
    into = phasors(time, source, FREQUENCY, CYCLES, 1)[0]
    if abs(into) <= 0:
        raise RecordError(f"code {code}: no input tone")
    gain = 20.0 * math.log10(abs(out[0]) / abs(into))
    common = mean(time, record[:, 3], FREQUENCY, CYCLES, time[-1] - CYCLES / FREQUENCY)
    return {"gain_error_db": gain - nominal_gain_db(code), "thd_db": thd_db(out), "ocm_mv": 1e3 * common}


def worst(results):
    """Largest gain error in magnitude and highest THD over the codes, from {code: figures}."""
    if not results:
        raise RecordError("no code measured")
    return {
        "gain_error_db": max(abs(result["gain_error_db"]) for result in results.values()),
        "thd_db": max(result["thd_db"] for result in results.values()),
    }


def main(folder):
    results = {}
    for code in CODES:
        result = figures(read_columns(folder / f"cm_sweep_c{code}.txt", 4), code)
        results[code] = result
        print(f"gain_error_c{code}_db = {result['gain_error_db']:.4f}")
        print(f"thd_c{code}_db = {result['thd_db']:.3f}")
        print(f"ocm_c{code}_mv = {result['ocm_mv']:.3f}")
    for key, value in worst(results).items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"cm_sweep_post: {error}", file=sys.stderr)
        sys.exit(1)
