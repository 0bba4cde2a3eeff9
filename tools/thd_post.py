#!/usr/bin/env python3
"""Post-processing of bench/thd.sp: prints thd_db, hd3_db, ol_hd3_db and vout_pp_v."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, hd3_db, open_loop_hd3_db, phasors, read_columns, thd_db  # noqa: E402

FREQUENCY = 1e3
CYCLES = 2
HARMONICS = 10


# records with +2 mV and -2 mV of input dc; the figures are the worse of the two
RECORDS = ("plus", "minus")


def figures(tran, gain):
    output = phasors(tran[:, 0], tran[:, 1], FREQUENCY, CYCLES, HARMONICS)
    bus = phasors(tran[:, 0], tran[:, 2], FREQUENCY, CYCLES, HARMONICS)
    return {
        "thd_db": thd_db(output),
        "hd3_db": hd3_db(output),
        "ol_hd3_db": open_loop_hd3_db(output, bus, gain),
        "vout_pp_v": 2 * abs(output[0]),
    }


def worst(results):
    """The highest distortion of each figure over the records, and the lowest swing."""
    keys = results[0].keys()
    return {key: (min if key == "vout_pp_v" else max)(result[key] for result in results) for key in keys}


def main(folder):
    ac = read_columns(folder / "thd_ac.txt", 3)
    if abs(ac[0, 0] - 3 * FREQUENCY) > 1e-6 * FREQUENCY:
        raise RecordError(f"open-loop gain taken at {ac[0, 0]} Hz, expected {3 * FREQUENCY}")
    gain = complex(ac[0, 1], ac[0, 2])
    results = []
    for label in RECORDS:
        result = figures(read_columns(folder / f"thd_tran_{label}.txt", 3), gain)
        results.append(result)
        print(f"thd_{label}_db = {result['thd_db']:.3f}")
    for key, value in worst(results).items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        sys.exit(1)
