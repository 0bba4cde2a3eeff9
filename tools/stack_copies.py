#!/usr/bin/env python3
"""Bench-level copies of the op-amp's stage-1 stack, found by their connections.

An extracted netlist renumbers its devices, so a bench cannot probe the stack by name. The
stack is found instead in the netlist that is simulated, schematic or extracted: the pairs are
the MOS gated by the op-amp's inputs, sp and sn the terminals that each pair shares, and the
tails the MOS from sp to the supply and from sn to ground. Each copy gets the size of its
device and buffered copies of its terminal voltages, so it draws nothing from the core."""

import argparse
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GROUND = "0"


class StackError(ValueError):
    pass


class Device:
    def __init__(self, name, model, drain, gate, source, bulk, params):
        self.name = name
        self.model = model
        self.kind = MOS[model]
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.params = params

    def ends(self):
        return {self.drain, self.source}

    def other_end(self, net):
        return self.source if self.drain == net else self.drain


# reading netlists

def statements(text):
    """Word lists of a SPICE text in lower case, continuation lines joined, comments dropped."""
    joined = []
    for line in text.lower().split("\n"):
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise StackError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined if line.strip() and not line.lstrip().startswith("*")]


def read_netlists(texts):
    """Subcircuits by name as (ports, statements), and the statements outside every subcircuit."""
    cells, top, current = {}, [], None
    for text in texts:
        for words in statements(text):
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise StackError(f"unreadable subcircuit line: {' '.join(words)}")
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
            elif words[0] == ".ends":
                if current is None:
                    raise StackError(".ends without .subckt")
                current = None
            elif current is not None:
                cells[current][1].append(words)
            else:
                top.append(words)
        if current is not None:
            raise StackError(f"subcircuit {current} has no .ends")
    return cells, top


def flatten(cells, top):
    """Every MOS below the bench's own instances, with nets named as ngspice names them."""
    found = []

    def walk(body, nets, path):
        for words in body:
            name = words[0]
            if not name.startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise StackError(f"{path}{name} names no model")
            model, pins = plain[-1], plain[:-1]
            local = [pin if pin == GROUND else nets.get(pin, path + pin) for pin in pins]
            if model in MOS:
                if len(local) != 4:
                    raise StackError(f"{path}{name}: {len(local)} nets on a MOS")
                try:
                    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                except ValueError:
                    raise StackError(f"{path}{name}: unreadable parameter") from None
                for key in ("w", "l"):
                    if not params.get(key):
                        raise StackError(f"{path}{name} has no {key}")
                found.append(Device(path + name, model, *local, params))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(local):
                    raise StackError(f"{path}{name}: {len(local)} nets for the {len(ports)} ports of {model}")
                walk(cells[model][1], dict(zip(ports, local)), path + name + ".")

    walk(top, {}, "")
    if not found:
        raise StackError("no MOS below the bench's instances")
    return found


# the stack

def find_stack(devices, vip, vin, vdd, vss=GROUND):
    """Roles ptail, pp1, pp2, np1, np2, ntail and nets sp, sn, v1n, v1p. The pair on vip drives
    v1n, as in the op-amp."""
    vip, vin, vdd, vss = (net.lower() for net in (vip, vin, vdd, vss))
    # dummies (drain on source) and diodes (gate on drain or source) take no role
    active = [d for d in devices if d.drain != d.source and d.gate not in d.ends()]

    def single(candidates, role):
        if len(candidates) != 1:
            names = ", ".join(d.name for d in candidates) or "none"
            raise StackError(f"{role}: {len(candidates)} devices ({names}), not one")
        return candidates[0]

    roles = {}
    for kind in "pn":
        for index, net in (("1", vip), ("2", vin)):
            roles[f"{kind}p{index}"] = single([d for d in active if d.kind == kind and d.gate == net],
                                                f"{kind}MOS pair device on {net}")

    nets = {}
    for kind, common in (("p", "sp"), ("n", "sn")):
        first, second = roles[f"{kind}p1"], roles[f"{kind}p2"]
        shared = first.ends() & second.ends()
        if len(shared) != 1:
            raise StackError(f"the {kind}MOS pair shares {len(shared)} terminals, not one")
        nets[common] = shared.pop()
        nets[f"v1n_{kind}"] = first.other_end(nets[common])
        nets[f"v1p_{kind}"] = second.other_end(nets[common])
    if (nets["v1n_p"], nets["v1p_p"]) != (nets["v1n_n"], nets["v1p_n"]):
        raise StackError("the nMOS pair does not drive the pMOS pair's outputs")
    nets = {"sp": nets["sp"], "sn": nets["sn"], "v1n": nets["v1n_p"], "v1p": nets["v1p_p"]}
    if len(set(nets.values())) != 4 or set(nets.values()) & {vdd, vss, vip, vin}:
        raise StackError(f"the pairs' nets are not distinct: {nets}")

    roles["ptail"] = single([d for d in active if d.kind == "p" and d.ends() == {nets["sp"], vdd}],
                            f"pMOS tail from {nets['sp']} to {vdd}")
    roles["ntail"] = single([d for d in active if d.kind == "n" and d.ends() == {nets["sn"], vss}],
                            f"nMOS tail from {nets['sn']} to {vss}")
    nets.update(vip=vip, vin=vin, vdd=vdd, vss=vss)
    return roles, nets


def copies(roles, nets):
    """Deck lines: one buffer a net, then the copies xrptail, xrpp1, xrpp2, xrnp1, xrnp2, xrntail
    on nodes stack_NET, with the tails' gates on stack_ptail_g and stack_ntail_g."""
    sources = [(f"stack_{key}", nets[key]) for key in ("vdd", "sp", "sn", "v1n", "v1p", "vip", "vin")]
    sources += [("stack_ptail_g", roles["ptail"].gate), ("stack_ntail_g", roles["ntail"].gate)]
    ground = GROUND if nets["vss"] == GROUND else "stack_vss"
    if ground != GROUND:
        sources.append((ground, nets["vss"]))
    node = {net: name for name, net in sources[:5]}
    node[nets["vss"]] = ground

    terminals = {
        "ptail": ("stack_sp", "stack_ptail_g", "stack_vdd"),
        "pp1": ("stack_v1n", "stack_vip", "stack_sp"),
        "pp2": ("stack_v1p", "stack_vin", "stack_sp"),
        "np1": ("stack_v1n", "stack_vip", "stack_sn"),
        "np2": ("stack_v1p", "stack_vin", "stack_sn"),
        "ntail": ("stack_sn", "stack_ntail_g", ground),
    }
    devices = []
    for role, (drain, gate, source) in terminals.items():
        device = roles[role]
        bulk = node.get(device.bulk)
        if bulk is None:
            bulk = f"stack_{role}_b"
            sources.append((bulk, device.bulk))
        sizes = " ".join(f"{key}={device.params[key]}" for key in ("w", "l", "ng", "m") if key in device.params)
        devices.append(f"xr{role} {drain} {gate} {source} {bulk} {device.model} {sizes}")

    lines = ["* stack copies by tools/stack_copies.py"]
    lines += [f"* {role}: {device.name}" for role, device in roles.items()]
    lines += [f"e{name} {name} 0 {net} 0 1" for name, net in sources]
    return lines + devices


def main(target, netlists, vip, vin, vdd, vss):
    texts = [Path(path).read_text() for path in netlists]
    roles, nets = find_stack(flatten(*read_netlists(texts)), vip, vin, vdd, vss)
    Path(target).write_text("\n".join(copies(roles, nets)) + "\n")
    return roles


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("target", help="include file to write")
    parser.add_argument("netlists", nargs="+", help="the simulated netlist, the levels above it and the bench's instance")
    parser.add_argument("--vip", required=True, help="bench-level net on the op-amp's vip")
    parser.add_argument("--vin", required=True, help="bench-level net on the op-amp's vin")
    parser.add_argument("--vdd", default="vdd")
    parser.add_argument("--vss", default=GROUND)
    args = parser.parse_args()
    try:
        for role, device in main(args.target, args.netlists, args.vip, args.vin, args.vdd, args.vss).items():
            print(f"{role}: {device.name}")
    except (OSError, StackError) as error:
        sys.exit(f"stack_copies: {error}")
