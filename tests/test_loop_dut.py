import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# where the loop bench opens ip/necora.spice: core outputs and the stage-1 common-mode join
OPENED = {("outp", "opa_p"), ("outn", "opa_n"), ("s1cm", "s1o"), ("s1cm", "s1i")}


def instances(text):
    """(cell, nets) of each subcircuit instance, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [(line.split()[-1], line.split()[1:-1]) for line in joined.splitlines()
            if line.split() and line.split()[0].lower().startswith("x")]


def differences(top_text, bench_text):
    body = top_text.split("\n", 1)[1].rsplit(".ends", 1)[0]
    found = [line for line in body.splitlines() if line.strip() and line[0].lower() not in "x+*"]
    top, bench = instances(body), instances(bench_text)
    if [cell for cell, _ in top] != [cell for cell, _ in bench]:
        found.append("cells differ")
        return found
    for (cell, top_nets), (_, bench_nets) in zip(top, bench):
        if len(top_nets) != len(bench_nets):
            found.append(f"{cell}: port count")
            continue
        for top_net, bench_net in zip(top_nets, bench_nets):
            same = bench_net == ("0" if top_net == "vss" else top_net)
            if not same and not (cell == "necora_core" and (top_net, bench_net) in OPENED):
                found.append(f"{cell}: {top_net} against {bench_net}")
    return found


def test_loop_bench_builds_the_same_amplifier_as_the_top_level():
    top = (ROOT / "ip" / "necora.spice").read_text()
    bench = (ROOT / "bench" / "loop_dut.inc").read_text()
    assert differences(top, bench) == []


def test_a_drifted_loop_bench_is_found():
    top = (ROOT / "ip" / "necora.spice").read_text()
    bench = (ROOT / "bench" / "loop_dut.inc").read_text()
    assert differences(top, bench.replace("vcm wide_range vdd 0", "vcm wide_range vdd vdd", 1))
    assert differences(top.replace(".ends", "xextra a 0 cparasitic c=1f\n.ends"), bench)
