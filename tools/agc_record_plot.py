#!/usr/bin/env python3
"""Plot of the gain control's speech-like record (model/agc_record_tb.sv) for the datasheet."""

import argparse
import io
import math
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time_s", "code", "output_peak_v", "input_peak_v")
FULL_SCALE_V = 0.4
OVER_V = 0.32
UNDER_V = 0.16
CODES = 83
SIZE_INCHES = (6.4, 4.0)
DPI = 100


class RecordError(Exception):
    pass


def read_record(path):
    """Columns of a record as a dict of arrays, checked for order, range and completeness."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error

    rows = []
    header = None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if header is None:
            if tuple(fields) != COLUMNS:
                raise RecordError(f"{path}:{number}: header {' '.join(fields)}, expected {' '.join(COLUMNS)}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: unparsed line: {line}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    if header is None:
        raise RecordError(f"{path}: no header line")
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two lines of data")
    data = np.array(rows)
    record = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(np.diff(record["time_s"]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    code = record["code"]
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() > CODES - 1:
        raise RecordError(f"{path}: a code is not a whole number from 0 to {CODES - 1}")
    if np.any(record["output_peak_v"] < 0) or np.any(record["input_peak_v"] < 0):
        raise RecordError(f"{path}: a peak is negative")
    return record


def level_dbfs(peak_v):
    """Output peak against full scale (0.4 V peak differential), floored at -80 dBFS."""
    peak = np.asarray(peak_v, dtype=float)
    return 20.0 * np.log10(np.maximum(peak, FULL_SCALE_V * 1e-4) / FULL_SCALE_V)


def summary(record):
    """Loudest output peak, with its time, and the lowest and highest code of the record."""
    index = int(np.argmax(record["output_peak_v"]))
    return {
        "peak_v": float(record["output_peak_v"][index]),
        "peak_time_s": float(record["time_s"][index]),
        "code_min": int(record["code"].min()),
        "code_max": int(record["code"].max()),
    }


def draw(record, out, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator
    from PIL import Image

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    time = record["time_s"]

    top.plot(time, level_dbfs(record["output_peak_v"]), color="C0", label="output peak")
    top.axhline(level_dbfs(OVER_V), color="C3", linestyle=":", label="over")
    top.axhline(level_dbfs(UNDER_V), color="C2", linestyle=":", label="under")
    top.set_ylim(-40, 3)
    top.set_ylabel("output (dBFS)")
    top.set_title("Gain control on a speech-like record, attack 2 ms, release 256 ms (models)")
    top.legend(loc="lower right", ncol=3)

    bottom.step(time, record["code"], where="post", color="C1")
    bottom.yaxis.set_major_locator(MaxNLocator(integer=True))
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (s)")

    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, facecolor="white")
    plt.close(figure)

    # a palette of 64 colours keeps the file small enough for the repository
    buffer.seek(0)
    out.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="record written by model/agc_record_tb.sv")
    parser.add_argument("out", type=Path, help="PNG file, such as doc/datasheet_agc.png")
    parser.add_argument("--label", required=True, help="the run that made the record, such as 'make agc-record at abc1234'")
    args = parser.parse_args()
    record = read_record(args.record)
    draw(record, args.out, args.label)
    facts = summary(record)
    print(f"{args.out}: output peak {facts['peak_v']:.4f} V at {facts['peak_time_s']:.3f} s, "
          f"codes {facts['code_min']} to {facts['code_max']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RecordError, ValueError) as error:
        print(f"agc_record_plot: {error}", file=sys.stderr)
        sys.exit(1)
