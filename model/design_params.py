"""Write the model's parameter file from the design values of the gain string."""

import argparse
import re
import sys

SEGMENT = re.compile(r"^x(rbase|rs(\d+)|rtop_\d+)\s.*;\s*([0-9.]+)\s*ohm\s*$")

SCALARS = [
    ("cf_low_f", 1.0e-12),
    ("cf_wide_f", 1.6e-12),
    ("a0_db", 100.0),
    ("gbw_hz", 3.0e6),
    ("en_white_v", 10.05e-9),
    ("en_corner_hz", 12.7e3),
    ("vcm_ratio", 0.5),
    ("vcm_offset_v", 0.0),
    ("vcm_tau_s", 1.5e-3),
    ("outcm_offset_v", 0.0),
    ("temp_c", 27.0),
]


def string_resistances(text):
    base = None
    taps = {}
    top = 0.0
    for line in text.splitlines():
        match = SEGMENT.match(line.strip())
        if not match:
            continue
        ohms = float(match.group(3))
        if match.group(1) == "rbase":
            base = ohms
        elif match.group(2) is not None:
            taps[int(match.group(2))] = ohms
        else:
            top += ohms
    if base is None or sorted(taps) != list(range(82)) or top == 0.0:
        raise ValueError("string netlist lacks its base, tap or top segments")

    # tap k sits at node tk: in -> t82 is the base, t(J+1) -> tJ is segment J, t0 -> out the top
    ri = [base + sum(taps[j] for j in range(k, 82)) for k in range(83)]
    rf = [sum(taps[j] for j in range(k)) + top for k in range(83)]
    return ri, rf


def render(ri, rf):
    lines = [
        "# design values for the model's tests, written by model/design_params.py from the ohm",
        "# comments of ip/necora_string.spice; the op-amp noise is a fit of white plus 1/f to the",
        "# input noise spectrum from 100 Hz to 10 kHz of the model_noise_spectrum testbench at tt",
        "# (extracted core, commit e00d08b), less the strings' thermal noise",
    ]
    lines += ["ri_ohm %d %.1f" % (k, value) for k, value in enumerate(ri)]
    lines += ["rf_ohm %d %.1f" % (k, value) for k, value in enumerate(rf)]
    lines += ["%s 0 %.6g" % (name, value) for name, value in SCALARS]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("string", help="ip/necora_string.spice")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    with open(args.string) as handle:
        ri, rf = string_resistances(handle.read())
    with open(args.output, "w") as handle:
        handle.write(render(ri, rf))
    return 0


if __name__ == "__main__":
    sys.exit(main())
