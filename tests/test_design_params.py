import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STRING = ROOT / "ip" / "necora_string.spice"


def test_taps_of_the_string():
    ri, rf = design_params.string_resistances(STRING.read_text())
    assert ri[82] == pytest.approx(10000.2)
    assert ri[81] == pytest.approx(10000.2 + 586.4)
    assert rf[0] == pytest.approx(24 * 19832.1)
    assert all(a + b == pytest.approx(ri[0] + rf[0]) for a, b in zip(ri, rf))
    assert all(ri[k] > ri[k + 1] for k in range(82))


def test_committed_file_is_current(tmp_path):
    output = tmp_path / "design.params"
    design_params.main([str(STRING), str(output)])
    assert output.read_text() == (ROOT / "tests" / "cases" / "necora_design.params").read_text()


def test_missing_segment_fails():
    text = "\n".join(line for line in STRING.read_text().splitlines() if not line.startswith("xrs40 "))
    with pytest.raises(ValueError):
        design_params.string_resistances(text)
