#!/usr/bin/env python3
"""Post-processing of bench/block_ota.sp: phase margin of the 40 dB loop around the op-amp alone."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError  # noqa: E402
from loop_post import measure  # noqa: E402
from loopgain import LoopError  # noqa: E402


def main(folder):
    margin, crossing = measure(folder, "dm_block")
    print(f"pm_deg = {margin:.2f}")
    print(f"fc_khz = {crossing / 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError, LoopError) as error:
        print(f"block_ota_post: {error}", file=sys.stderr)
        sys.exit(1)
