import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_compare  # noqa: E402

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "necora_design.params"


def test_welch_white_density():
    dt = 1e-6
    sigma = 1e-3
    samples = np.random.default_rng(5).normal(0.0, sigma, 2 ** 19)
    frequency, power = noise_compare.welch(samples, dt)
    band = (frequency > 1e3) & (frequency < 4e5)
    assert np.mean(power[band]) == pytest.approx(2 * sigma ** 2 * dt, rel=0.03)


def test_welch_tone_power():
    dt = 1e-6
    time = np.arange(2 ** 18) * dt
    samples = 0.01 * np.sin(2 * np.pi * 1e3 * time)
    frequency, power = noise_compare.welch(samples, dt)
    peak = (frequency > 900) & (frequency < 1100)
    assert np.sum(power[peak]) * (frequency[1] - frequency[0]) == pytest.approx(0.01 ** 2 / 2, rel=0.02)


def test_welch_short_record_fails():
    with pytest.raises(ValueError):
        noise_compare.welch(np.zeros(100), 1e-6)


def test_band_total_white_and_flicker():
    frequency = np.geomspace(10, 1e5, 81)
    assert noise_compare.band_total(frequency, np.full(81, 20e-9)) == pytest.approx(20e-9 * math.sqrt(9900), rel=1e-3)
    assert noise_compare.band_total(frequency, np.sqrt(1e-12 / frequency)) == pytest.approx(
        math.sqrt(1e-12 * math.log(100)), rel=1e-3)


def test_band_total_needs_the_band():
    frequency = np.geomspace(200, 1e5, 41)
    with pytest.raises(ValueError):
        noise_compare.band_total(frequency, np.ones(41))


def test_rms_difference_both_orders():
    reference = np.array([1.0, 2.0, 3.0])
    assert noise_compare.rms_difference_db(2 * reference, reference) == pytest.approx(6.0206, abs=1e-3)
    assert noise_compare.rms_difference_db(reference / 2, reference) == pytest.approx(6.0206, abs=1e-3)
    assert noise_compare.rms_difference_db([1.0, 2.0], [2.0, 1.0]) == pytest.approx(6.0206, abs=1e-3)


def test_model_gain_of_code_82():
    params = noise_compare.read_params(DESIGN)
    gain = noise_compare.model_gain(params, 82, False, [1.0])[0]
    assert 20 * math.log10(gain) == pytest.approx(39.9911, abs=1e-3)
    loaded = noise_compare.model_gain(params, 82, False, [1.0], rsource=100.0)[0]
    assert 20 * math.log10(gain / loaded) == pytest.approx(20 * math.log10(1.01), abs=1e-3)


def test_model_gain_at_20_khz():
    params = {("ri_ohm", 82): 10e3, ("rf_ohm", 82): 990e3, ("a0_db", 0): 300.0, ("gbw_hz", 0): 4e6,
              ("cf_low_f", 0): 1e-18, ("cf_wide_f", 0): 1e-18}
    dc = noise_compare.model_gain(params, 82, False, [1e-3])[0]
    at_pole = noise_compare.model_gain(params, 82, False, [40e3])[0]
    assert 20 * math.log10(dc / at_pole) == pytest.approx(3.0103, abs=1e-3)

    # with Cf, against the loop written out: -wu Zf / (s (Zi + Zf) + wu Zi)
    params[("cf_low_f", 0)] = 1e-12
    s = 2j * math.pi * 20e3
    unity = 2 * math.pi * 4e6
    zi = 10e3 + 100.0
    zf = 990e3 / (1 + s * 990e3 * 1e-12)
    expected = abs(unity * zf / (s * (zi + zf) + unity * zi))
    got = noise_compare.model_gain(params, 82, False, [20e3], rsource=100.0)[0]
    assert got == pytest.approx(expected, rel=1e-6)


def test_compare_white_record(tmp_path):
    dt = 1e-6
    density = 2e-6
    samples = np.random.default_rng(9).normal(0.0, density / math.sqrt(2 * dt), 2 ** 19)
    record = tmp_path / "record.txt"
    record.write_text("# model output noise, time step %g s\n" % dt + "\n".join("%.6e" % v for v in samples))
    spectrum = tmp_path / "spectrum.txt"
    frequency = np.geomspace(10, 1e5, 81)
    rows = ["frequency inoise_spectrum onoise_spectrum"]
    rows += [" %.6e %.6e %.6e" % (f, density / 100, density * 2) for f in frequency]
    spectrum.write_text("\n".join(rows) + "\n")
    result = noise_compare.compare(record, spectrum, DESIGN, 82, False, 0.0)
    assert result["rms_difference_db"] == pytest.approx(6.02, abs=0.5)
    assert result["model_out_uv"] == pytest.approx(density * math.sqrt(9900) * 1e6, rel=0.03)
    assert result["transistor_out_uv"] == pytest.approx(2 * density * math.sqrt(9900) * 1e6, rel=1e-3)
    assert result["points"] == 41


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        noise_compare.read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(ValueError):
        noise_compare.read_spectrum(CASES / "empty.txt")


def test_record_without_header_fails():
    with pytest.raises(ValueError):
        noise_compare.read_record(CASES / "noise_record_no_header.txt")


def test_missing_file_fails():
    with pytest.raises(OSError):
        noise_compare.read_record(CASES / "nonexistent.txt")
