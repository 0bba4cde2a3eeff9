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


def main(folder):
    tran = read_columns(folder / "thd_tran.txt", 3)
    ac = read_columns(folder / "thd_ac.txt", 3)
    output = phasors(tran[:, 0], tran[:, 1], FREQUENCY, CYCLES, HARMONICS)
    bus = phasors(tran[:, 0], tran[:, 2], FREQUENCY, CYCLES, HARMONICS)
    gain = complex(ac[0, 1], ac[0, 2])
    if abs(ac[0, 0] - 3 * FREQUENCY) > 1e-6 * FREQUENCY:
        raise RecordError(f"open-loop gain taken at {ac[0, 0]} Hz, expected {3 * FREQUENCY}")
    print(f"thd_db = {thd_db(output):.3f}")
    print(f"hd3_db = {hd3_db(output):.3f}")
    print(f"ol_hd3_db = {open_loop_hd3_db(output, bus, gain):.3f}")
    print(f"vout_pp_v = {2 * abs(output[0]):.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        sys.exit(1)
