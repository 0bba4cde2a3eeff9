#!/usr/bin/env python3
"""Command benches of the real-number model.

`model_bench.py gain` takes the model's parameters from the string and the core at the corner that
signoff sets, runs the model in Icarus at every code and the whole amplifier on transistors at
every code, and prints model.gain_error_db. `model_bench.py law` takes the same parameters at the
corner and prints the model's largest error against the -1 + 0.5 k dB law."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
from function_post import nominal_gain_db as law_db  # noqa: E402
from harmonics import RecordError  # noqa: E402
from noise_compare import read_params as read_model_params  # noqa: E402
from steps_post import read_gains  # noqa: E402

CODES = 83
NOISE_BAND = (100.0, 10e3)
SOURCE_OHM = 100.0
ONE_POLE_HZ = 100e3
TONE_HZ = 20e3


class BenchError(Exception):
    pass


# reading ngspice output

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name}: missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not set(columns) <= set(names):
        raise BenchError(f"{path.name}: header {names} lacks {columns}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise BenchError(f"{path.name}: unparsed line ({error})") from error
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path.name}: empty or ragged")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    return {name: data[:, names.index(name)] for name in columns}


def printed(log, name):
    """The value of `name = number` in an ngspice log; the last one wins."""
    value = None
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            value = float(words[2])
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} not printed")
    return value


# figures from the block runs

def slopes(code, value, step):
    """Per code, the change of value between the two ends of the dc sweep, over the step.
    The sweep runs the inner source fastest, so each code holds two points."""
    code = np.rint(code).astype(int)
    result = np.full(CODES, np.nan)
    for k in range(CODES):
        points = value[code == k]
        if len(points) != 2:
            raise BenchError(f"code {k}: {len(points)} sweep points, not 2")
        result[k] = (points[1] - points[0]) / step
    return result


def string_resistances(code, output, current, step=2e-3):
    """Input and feedback resistance of each tap, with the bus held at a virtual ground: the
    input end moves by step, the input current gives ri and the output's move gives rf / ri."""
    ri = step / np.abs(slopes(code, current, 1.0))
    ratio = -slopes(code, output, step)
    if np.any(ratio <= 0):
        raise BenchError("the output does not move against the input")
    return ri, ratio * ri


def crossing(frequency, magnitude, level):
    """First frequency at which magnitude falls through level, interpolated in log-log."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError(f"no crossing of {level:g}")
    i = below[0]
    f0, f1 = np.log(frequency[i - 1]), np.log(frequency[i])
    m0, m1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    return float(np.exp(f0 + (np.log(level) - m0) * (f1 - f0) / (m1 - m0)))


def one_pole_gbw(frequency, magnitude, at=ONE_POLE_HZ):
    """Gain-bandwidth product read where the loop has one pole. The three-stage gain flattens
    above about 2 MHz, so its unity crossing overstates the closed-loop bandwidth."""
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude)))) * at


def noise_fit(frequency, density, band=NOISE_BAND):
    """White density and 1/f corner of density^2 = white^2 (1 + corner / f), by least squares
    in relative error over the band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise BenchError("too few noise points in the band")
    f, power = frequency[inside], density[inside] ** 2
    basis = np.stack([np.ones_like(f), 1 / f], axis=1) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise BenchError("noise fit gives a negative part")
    return math.sqrt(white), flicker / white


def finite_gain_error(ideal_db, model_db, transistors_db):
    """How far the model falls below the string's own ratio, against how far the transistors do,
    in percent. At dc this fall is the op-amp's finite-gain term alone."""
    values = (ideal_db, model_db, transistors_db)
    if not all(math.isfinite(value) for value in values):
        raise BenchError("finite-gain term: a gain is not finite")
    if ideal_db - transistors_db <= 0:
        raise BenchError("the transistors' gain does not fall below the string's ratio")
    return 100 * ((ideal_db - model_db) / (ideal_db - transistors_db) - 1)


def worst_error(first, second):
    """Largest absolute difference and the code where it falls."""
    error = np.abs(np.asarray(first) - np.asarray(second))
    if len(error) != CODES or not np.all(np.isfinite(error)):
        raise BenchError("gain lists incomplete")
    code = int(np.argmax(error))
    return float(error[code]), code


# parameter files

def read_params(path):
    try:
        return read_model_params(path)
    except ValueError as error:
        raise BenchError(str(error)) from error


def write_params(path, params, note):
    lines = [f"# generated by tools/model_bench.py {note}"]
    for (name, index), value in params.items():
        lines.append(f"{name} {index} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# running the tools

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines += ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
              f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck, name, params=None):
    """Runs a bench deck of the project with the corner's header and netlist in front."""
    lines = (ROOT / deck).read_text().split("\n")
    text = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    if params:
        text.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
    text += lines[1:]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or failed(log):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return log


def failed(log):
    """An ngspice error, an interrupted analysis or a vector that a line asked for and did not get."""
    for line in log.split("\n"):
        text = line.strip().lower()
        if text.startswith("error") or "interrupted" in text or "checkvalid" in text or "no such vector" in text:
            return True
    return False


def icarus(folder, testbench, params_file, rsource):
    """Runs the model with one of its testbenches in model/, compiled once a run folder, and
    returns what the run printed."""
    model = ROOT / "model"
    binary = folder / f"{testbench}.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-s", testbench, "-o", str(binary), str(model / "necora.sv"),
                        str(model / f"{testbench}.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={params_file}", f"+rsource={rsource:g}",
                          f"+vdd={float(os.environ['SIGNOFF_VDD']):g}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / f"{testbench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{testbench}: failed, see {testbench}.log")
    return run.stdout


def parse_densities(text):
    """Lines `density K F D`; lines starting with # are comments."""
    densities = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 4 or words[0] != "density":
                raise ValueError
            code, frequency, density = int(words[1]), float(words[2]), float(words[3])
        except ValueError as error:
            raise BenchError(f"density_tb: unparsed line {line!r}") from error
        densities.setdefault(code, []).append((frequency, density))
    return {code: np.array(points) for code, points in densities.items()}


def parse_tones(text):
    """Lines `tone K F gain_db G` of the model's 20 kHz gains; lines starting with # are comments."""
    tones = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 5 or words[0] != "tone" or words[3] != "gain_db" or float(words[2]) != TONE_HZ:
                raise ValueError
            tones[int(words[1])] = float(words[4])
        except ValueError as error:
            raise BenchError(f"tone_tb: unparsed line {line!r}") from error
    return tones


def largest_magnitude(values):
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError("no figures to compare")
    return max(abs(value) for value in values)


def band_rms(frequency, density, band=NOISE_BAND):
    """rms of a density over the band, trapezoids in frequency on the points inside it."""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or frequency[inside][0] > band[0] * 1.001 or frequency[inside][-1] < band[1] * 0.999:
        raise BenchError("the density does not span the band")
    f, power = frequency[inside], density[inside] ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))


def parse_gains(text):
    """Lines `code K gain_db G` for every code; lines starting with # are comments."""
    gains = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or words[0] != "code" or words[2] != "gain_db":
            raise BenchError(f"gain_tb: unparsed line {line!r}")
        try:
            gains[int(words[1])] = float(words[3])
        except ValueError as error:
            raise BenchError(f"gain_tb: unparsed line {line!r}") from error
    if sorted(gains) != list(range(CODES)):
        raise BenchError("gain_tb: not every code printed")
    return np.array([gains[k] for k in range(CODES)])


# the benches

def string_params(folder, vcm):
    log = ngspice(folder, "bench/model_string.sp", "model_string", {"vcm_dc": vcm})
    sweep = read_table(folder / "model_string_sweep.txt", ["code", "output", "current"])
    ri, rf = string_resistances(sweep["code"], sweep["output"], sweep["current"])
    params = {}
    for k in range(CODES):
        params[("ri_ohm", k)] = ri[k]
    for k in range(CODES):
        params[("rf_ohm", k)] = rf[k]
    params[("cf_low_f", 0)] = printed(log, "cf_low")
    params[("cf_wide_f", 0)] = printed(log, "cf_wide")
    return params


def core_params(folder):
    log = ngspice(folder, "bench/model_core.sp", "model_core")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = printed(log, "vcm_dc")
    gain = read_table(folder / "model_core_gain.txt", ["frequency", "gain_re", "gain_im"])
    magnitude = np.hypot(gain["gain_re"], gain["gain_im"])
    noise = read_table(folder / "model_core_noise.txt", ["frequency", "inoise_spectrum"])
    white, corner = noise_fit(noise["frequency"], noise["inoise_spectrum"])
    supply = read_table(folder / "model_core_supply.txt", ["frequency", "vcm_re", "vcm_im", "outcm_re"])
    ratio = supply["vcm_re"][0]
    print(f"outcm_ratio = {supply['outcm_re'][0]:.6g}")
    pole = crossing(supply["frequency"], np.hypot(supply["vcm_re"], supply["vcm_im"]), abs(ratio) / math.sqrt(2))
    return vcm, {
        ("a0_db", 0): 20 * math.log10(magnitude[0]),
        ("gbw_hz", 0): one_pole_gbw(gain["frequency"], magnitude),
        ("en_white_v", 0): white,
        ("en_corner_hz", 0): corner,
        ("vcm_ratio", 0): ratio,
        ("vcm_offset_v", 0): vcm - ratio * vdd,
        ("vcm_tau_s", 0): 1 / (2 * math.pi * pole),
        ("outcm_offset_v", 0): printed(log, "outcm_dc") - vcm,
        ("temp_c", 0): float(os.environ["SIGNOFF_TEMP"]),
    }


def transistor_gains(folder):
    """Gains in dB from the source and from the pins, read as the steps bench reads its sweep."""
    log = ngspice(folder, "bench/model_amp.sp", "model_amp")
    return read_gains(folder / "model_amp_source.txt"), read_gains(folder / "model_amp_pins.txt"), log


def corner_params(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vcm, params = core_params(folder)
    params.update(string_params(folder, vcm))
    params_file = folder / "necora.params"
    write_params(params_file, params, f"from the core and string runs at {corner}")
    return params, params_file


def bench_gain(folder):
    params, params_file = corner_params(folder)

    model_source = parse_gains(icarus(folder, "gain_tb", params_file, SOURCE_OHM))
    model_pins = parse_gains(icarus(folder, "gain_tb", params_file, 0.0))
    model_noise = parse_densities(icarus(folder, "density_tb", params_file, SOURCE_OHM))
    model_tones = parse_tones(icarus(folder, "tone_tb", params_file, SOURCE_OHM))
    transistors_source, transistors_pins, log = transistor_gains(folder)
    error, code = worst_error(model_source, transistors_source)
    error_pins, code_pins = worst_error(model_pins, transistors_pins)
    ideal_db = 20 * math.log10(params[("rf_ohm", CODES - 1)] / params[("ri_ohm", CODES - 1)])
    finite_gain = finite_gain_error(ideal_db, model_pins[-1], transistors_pins[-1])

    table = ["code transistors_db model_db"]
    table += [f"{k} {transistors_source[k]:.6f} {model_source[k]:.6f}" for k in range(CODES)]
    (folder / "model_gain.txt").write_text("\n".join(table) + "\n")

    print(f"gain_error_db = {error:.5f}")
    print(f"gain_error_code = {code}")
    print(f"gain_error_pins_db = {error_pins:.5f}")
    print(f"gain_error_pins_code = {code_pins}")
    print(f"ideal_c82_db = {ideal_db:.6f}")
    print(f"finite_gain_error_pct = {finite_gain:.2f}")
    for name in ("a0_db", "gbw_hz", "en_white_v", "en_corner_hz", "vcm_ratio", "vcm_tau_s", "cf_low_f", "cf_wide_f"):
        print(f"{name} = {params[(name, 0)]:.6g}")
    noise_errors, tone_errors = [], []
    for code in (82, 0):
        spectrum = read_table(folder / f"model_amp_noise_c{code}.txt", ["frequency", "inoise_spectrum"])
        if code not in model_noise or not np.allclose(model_noise[code][:, 0], spectrum["frequency"], rtol=1e-6):
            raise BenchError(f"code {code}: model and transistor noise on different frequencies")
        transistors = band_rms(spectrum["frequency"], spectrum["inoise_spectrum"])
        model = band_rms(model_noise[code][:, 0], model_noise[code][:, 1])
        name = "model_noise.txt" if code == 82 else f"model_noise_c{code}.txt"
        rows = ["frequency_hz transistors_v model_v"]
        rows += [f"{f:.6g} {t:.6e} {m:.6e}" for f, t, m in
                 zip(spectrum["frequency"], spectrum["inoise_spectrum"], model_noise[code][:, 1])]
        (folder / name).write_text("\n".join(rows) + "\n")
        noise_errors.append(20 * math.log10(model / transistors))
        print(f"noise_c{code}_transistors_uv = {printed(log, f'noise_c{code}_uv'):.4f}")
        print(f"noise_c{code}_model_uv = {1e6 * model:.4f}")
        print(f"noise_c{code}_error_db = {noise_errors[-1]:.3f}")

        if code not in model_tones:
            raise BenchError(f"code {code}: the model printed no 20 kHz gain")
        tone = printed(log, f"tone_c{code}_db")
        tone_errors.append(model_tones[code] - tone)
        print(f"tone_c{code}_transistors_db = {tone:.4f}")
        print(f"tone_c{code}_model_db = {model_tones[code]:.4f}")
    print(f"noise_error_db = {largest_magnitude(noise_errors):.3f}")
    print(f"bandwidth_error_db = {largest_magnitude(tone_errors):.4f}")


def bench_law(folder):
    _, params_file = corner_params(folder)
    gains = parse_gains(icarus(folder, "gain_tb", params_file, 0.0))
    error, code = worst_error(gains, [law_db(k) for k in range(CODES)])
    print(f"law_error_db = {error:.5f}")
    print(f"law_error_code = {code}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("gain", "law"):
        print("usage: model_bench.py gain|law", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    spiceinit(folder)
    try:
        (bench_gain if argv[0] == "gain" else bench_law)(folder)
    except (BenchError, RecordError, subprocess.CalledProcessError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
