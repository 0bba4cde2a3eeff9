#!/usr/bin/env python3
"""Joins the fingers of each MOS that Magic extracts one by one into devices with ng fingers.

The extracted core holds every finger as its own instance (382 for 74 schematic devices), which
made each operating point about three times slower. Fingers are joined when they share model,
length, gate, bulk and the pair of source and drain nets; widths, areas and perimeters add up,
and the source and drain areas follow the finger's orientation. Where the schematic has several
devices on the same nets (two triode devices in parallel, say), the fingers are dealt out to that
many devices with the schematic's finger counts, so that a mismatch run still draws each of
them on its own. Every other line is kept as it is.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words, name):
    try:
        return dict(word.split("=", 1) for word in words)
    except ValueError:
        raise NetlistError(f"unreadable device line: {name}") from None


def signature(model, length, gate, bulk, drain, source):
    return (model, round(value(length) * 1e9), gate, bulk) + tuple(sorted((drain, source)))


def subcircuits(lines):
    """Subcircuit name: (ports, body lines), continuation lines joined."""
    joined = []
    for line in lines:
        line = line.split("$")[0].split(";")[0]
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def schematic_devices(cells, top):
    """Finger counts of the schematic's MOS devices by signature, in the extracted netlist's names."""
    devices = {}

    def walk(cell, nets, prefix):
        ports, body = cells[cell]
        for words in body:
            name = words[0]
            if not name.lower().startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            model, pins = plain[-1], plain[:-1]
            local = [nets.get(pin, prefix + pin) for pin in pins]
            if model in MOS:
                params = parameters([word for word in words[1:] if "=" in word], name)
                key = signature(model, params["l"], local[1], local[3], local[0], local[2])
                devices.setdefault(key, []).append(int(value(params.get("ng", "1"))))
            elif model in cells:
                child_ports = cells[model][0]
                if len(child_ports) != len(local):
                    raise NetlistError(f"{name}: {len(local)} nets for the {len(child_ports)} ports of {model}")
                walk(model, dict(zip(child_ports, local)), prefix + name + "_")

    if top not in cells:
        raise NetlistError(f"the schematic holds no subcircuit {top}")
    walk(top, {port: port for port in cells[top][0]}, "")
    return devices


def merge(lines, counts=None):
    """Merged netlist lines, and the counts of fingers read and devices written.

    counts maps a signature to the finger counts of the schematic devices that share it.
    """
    counts = counts or {}
    out = []
    groups = {}
    for line in lines:
        words = line.split()
        if not (line.startswith(("X", "x")) and len(words) > 5 and words[5] in MOS):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = parameters(words[6:], name)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        if int(value(params.get("ng", "1"))) != 1 or value(params.get("m", "1")) != 1:
            raise NetlistError(f"{name} is not a single finger")
        low, high = sorted((drain, source))
        key = (model, params["l"], gate, bulk, low, high, params.get("pre_layout", "0"))
        if key not in groups:
            groups[key] = []
            out.append(key)
        ad, as_, pd, ps = (value(params[k]) for k in ("ad", "as", "pd", "ps"))
        if drain != low:
            ad, as_, pd, ps = as_, ad, ps, pd
        groups[key].append((value(params["w"]), ad, as_, pd, ps))

    text = []
    devices = 0
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, length, gate, bulk, drain, source, pre_layout = item
        fingers = groups[item]
        shares = counts.get(signature(model, length, gate, bulk, drain, source), [len(fingers)])
        if len(shares) > 1 and sum(shares) != len(fingers):
            raise NetlistError(f"{len(fingers)} fingers on {gate} between {drain} and {source}, "
                               f"against {sum(shares)} in {len(shares)} schematic devices")
        if len(shares) == 1:
            shares = [len(fingers)]
        start = 0
        for share in shares:
            chunk = fingers[start:start + share]
            start += share
            w, ad, as_, pd, ps = (sum(column) for column in zip(*chunk))
            text.append(
                f"Xm{devices} {drain} {gate} {source} {bulk} {model} w={w * 1e6:.6g}u l={length} "
                f"ng={len(chunk)} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} pre_layout={pre_layout}"
            )
            devices += 1
    return text, sum(len(fingers) for fingers in groups.values()), devices


def main(source, target, schematics=(), top=None):
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    counts = {}
    if schematics:
        schematic_lines = []
        for path in schematics:
            schematic_lines += Path(path).read_text().splitlines()
        counts = schematic_devices(subcircuits(schematic_lines), top)
    text, fingers, devices = merge(lines, counts)
    Path(target).write_text("* generated by tools/merge_fingers.py from " + Path(source).name + "\n"
                            + "\n".join(text) + "\n")
    print(f"wrote {target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--schematic", nargs="*", default=[], help="the schematic files of the extracted cell")
    parser.add_argument("--top", help="the extracted cell's subcircuit")
    args = parser.parse_args()
    if args.schematic and not args.top:
        sys.exit("merge_fingers: --schematic needs --top")
    try:
        main(args.extracted, args.merged, args.schematic, args.top)
    except (OSError, NetlistError, KeyError, IndexError) as error:
        sys.exit(f"merge_fingers: {error}")
