import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"


def two_pole(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_injection(folder, frequency, gain):
    # with C = 0, T = (C - B) / (1 + B - C) gives B = -T / (1 + T)
    voltage = -gain / (1 + gain)
    for suffix, values in (("v", voltage), ("i", np.zeros_like(voltage))):
        lines = ["frequency re im"] + [f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(frequency, values)]
        (folder / f"loop_dm_block_{suffix}.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(TOOLS / "block_ota_post.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=60)


def figure(output, name):
    line = next(line for line in output.splitlines() if line.startswith(f"{name} = "))
    return float(line.split("=")[1])


def test_margin_of_a_known_loop(tmp_path):
    frequency = np.logspace(1, 9, 161)
    write_injection(tmp_path, frequency, two_pole(frequency, 1e4, 100.0, 1e6))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    # this loop crosses unity at 786 kHz with about 52 degrees
    crossing = 786e3
    expected = 180 - math.degrees(math.atan(crossing / 100.0) + math.atan(crossing / 1e6))
    assert figure(result.stdout, "pm_deg") == pytest.approx(expected, abs=0.5)
    assert figure(result.stdout, "fc_khz") == pytest.approx(crossing / 1e3, rel=0.02)


def test_missing_or_garbled_record_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    frequency = np.logspace(1, 9, 161)
    write_injection(tmp_path, frequency, two_pole(frequency, 1e4, 100.0, 1e6))
    (tmp_path / "loop_dm_block_i.txt").write_text("frequency re im\n10 0 not-a-number\n")
    assert run(tmp_path).returncode != 0
