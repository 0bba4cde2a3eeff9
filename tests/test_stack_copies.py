from pathlib import Path

import pytest

import stack_copies as sc
from stack_copies import StackError

CASES = Path(__file__).resolve().parent / "cases"
AMP = (CASES / "stack_amp.spice").read_text()
SCHEMATIC = (CASES / "stack_core_schematic.spice").read_text()
EXTRACTED = (CASES / "stack_core_extracted.spice").read_text()


def stack(core, vip="xdut.vgn", vin="xdut.vgp"):
    return sc.find_stack(sc.flatten(*sc.read_netlists([core, AMP])), vip, vin, "vdd", "0")


def sizes(device):
    return {key: device.params[key] for key in ("w", "l", "ng")}


@pytest.mark.parametrize("core, inner", [(SCHEMATIC, "xdut.xcore.xota."), (EXTRACTED, "xdut.xcore.xota_")])
def test_stack_found_by_connections(core, inner):
    roles, nets = stack(core)
    assert nets["sp"] == inner + "sp" and nets["sn"] == inner + "sn"
    assert (nets["v1n"], nets["v1p"]) == (inner + "v1n", inner + "v1p")
    assert sizes(roles["ptail"]) == {"w": "288u", "l": "24u", "ng": "72"}
    assert sizes(roles["ntail"]) == {"w": "48u", "l": "8u", "ng": "12"}
    for role in ("pp1", "pp2", "np1", "np2"):
        assert sizes(roles[role]) == {"w": "112u", "l": "2.3u", "ng": "8"}
    assert roles["pp1"].gate == roles["np1"].gate == "xdut.vgn"
    assert roles["ptail"].gate == "xdut.xcore.ibp"
    assert roles["ntail"].gate == "xdut.cmfb"


def test_inputs_in_the_other_order_swap_the_sides():
    roles, nets = stack(EXTRACTED, vip="xdut.vgp", vin="xdut.vgn")
    assert roles["pp1"].gate == "xdut.vgp"
    assert (nets["v1n"], nets["v1p"]) == ("xdut.xcore.xota_v1p", "xdut.xcore.xota_v1n")


def test_copies_sit_on_buffered_nets():
    lines = sc.copies(*stack(EXTRACTED))
    assert "estack_sp stack_sp 0 xdut.xcore.xota_sp 0 1" in lines
    assert "estack_ptail_g stack_ptail_g 0 xdut.xcore.ibp 0 1" in lines
    assert "xrptail stack_sp stack_ptail_g stack_vdd stack_vdd sg13_lv_pmos w=288u l=24u ng=72" in lines
    assert "xrpp1 stack_v1n stack_vip stack_sp stack_sp sg13_lv_pmos w=112u l=2.3u ng=8" in lines
    assert "xrnp2 stack_v1p stack_vin stack_sn 0 sg13_lv_nmos w=112u l=2.3u ng=8" in lines
    assert "xrntail stack_sn stack_ntail_g 0 0 sg13_lv_nmos w=48u l=8u ng=12" in lines
    # no copy reads a net of the core straight
    assert all(word.startswith("stack_") or word in ("0", "sg13_lv_pmos", "sg13_lv_nmos") or "=" in word
               for line in lines if line.startswith("xr") for word in line.split()[1:])


def test_schematic_and_extracted_give_the_same_copies():
    def devices(core):
        return [line for line in sc.copies(*stack(core)) if line.startswith("xr")]
    assert devices(SCHEMATIC) == devices(EXTRACTED)


def without(text, start):
    return "\n".join(line for line in text.split("\n") if not line.startswith(start))


@pytest.mark.parametrize("name", ["Xm7 ", "Xm0 ", "Xm5 ", "Xm1 "])
def test_missing_device_fails(name):
    with pytest.raises(StackError):
        stack(without(EXTRACTED, name))


def test_second_tail_fails():
    extra = EXTRACTED.replace(".ends core", "Xm20 xota_sn cmi vss vss sg13_lv_nmos w=8u l=8u ng=2\n.ends core")
    with pytest.raises(StackError, match="nMOS tail"):
        stack(extra)


def test_pairs_on_different_outputs_fail():
    crossed = EXTRACTED.replace("Xm5 xota_v1n vip", "Xm5 xota_v1p vip").replace("Xm4 xota_sn vin xota_v1p",
                                                                                 "Xm4 xota_sn vin xota_v1n")
    with pytest.raises(StackError):
        stack(crossed)


@pytest.mark.parametrize("garbled", [
    EXTRACTED.replace("Xm7 vss cmi xota_sn vss", "Xm7 vss cmi xota_sn"),
    EXTRACTED.replace("Xm7 vss cmi xota_sn vss sg13_lv_nmos w=48u l=8u", "Xm7 vss cmi xota_sn vss sg13_lv_nmos l=8u"),
    EXTRACTED.replace(".ends core", ""),
    EXTRACTED.replace(".subckt core vdd vss vip vin vop von cmi", ".subckt core vdd vss vip vin vop von"),
    "+ w=1u\n" + EXTRACTED,
    "",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(StackError):
        stack(garbled)


def test_main_writes_the_copies_and_fails_on_a_missing_file(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(EXTRACTED)
    target = tmp_path / "stack_copies.inc"
    roles = sc.main(target, [core, CASES / "stack_amp.spice"], "xdut.vgn", "xdut.vgp", "vdd", "0")
    assert roles["ntail"].name == "xdut.xcore.xm7"
    assert sum(line.startswith("xr") for line in target.read_text().split("\n")) == 6
    with pytest.raises(OSError):
        sc.main(target, [tmp_path / "missing.spice"], "xdut.vgn", "xdut.vgp", "vdd", "0")


def test_headroom_bench_stops_on_a_netlist_without_the_stack(tmp_path, monkeypatch):
    import headroom_bench

    netlist = tmp_path / "cells.spice"
    core = EXTRACTED.replace(".subckt core vdd vss vip vin vop von cmi",
                             ".subckt necora_core vdd vss vip vin vop von vcm cmo1 cmi sop son")
    netlist.write_text(without(core, "Xm0 "))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(StackError, match="pMOS tail"):
        headroom_bench.main()
    assert not (tmp_path / "headroom.sp").exists()
