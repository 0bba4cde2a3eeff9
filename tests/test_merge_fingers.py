import pytest

import merge_fingers
from merge_fingers import NetlistError, merge, schematic_devices, subcircuits

FINGERS = [
    ".subckt cell d g s vss",
    "X0 d g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=4u l=1u pre_layout=0",
    "X1 s g d vss sg13_lv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=4u l=1u pre_layout=0",
    "X2 d g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=4u l=2u pre_layout=0",
    "C0 d vss 1.5e-15",
    ".ends",
]


def fields(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_join_with_their_orientation():
    text, fingers, devices = merge(FINGERS)
    assert (fingers, devices) == (3, 2)
    joined = fields(text[1])
    assert text[1].split()[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert joined["ng"] == "2"
    assert float(joined["w"].rstrip("u")) == pytest.approx(8.0)
    # the second finger is turned round, so its source area lands on d
    assert float(joined["ad"]) == pytest.approx(0.2e-12 + 0.7e-12)
    assert float(joined["as"]) == pytest.approx(0.3e-12 + 0.5e-12)
    assert float(joined["pd"]) == pytest.approx(2e-6 + 7e-6)
    assert fields(text[2])["l"] == "2u" and fields(text[2])["ng"] == "1"
    assert text[3] == "C0 d vss 1.5e-15"


def test_order_of_fingers_does_not_change_the_result():
    forward = merge(FINGERS)[0][1]
    backward = merge([FINGERS[0], FINGERS[2], FINGERS[1]] + FINGERS[3:])[0][1]
    assert fields(forward) == fields(backward)


def test_garbled_device_line_fails():
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos w=4u l=1u ad=0.2p as=0.3p pd=2u"])
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos ad=0.2x pd=2u as=0.3p ps=3u w=4u l=1u"])
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=4u l=1u ng=2"])


def test_file_without_a_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(NetlistError):
        merge_fingers.main(empty, tmp_path / "out.spice")
    with pytest.raises(OSError):
        merge_fingers.main(tmp_path / "missing.spice", tmp_path / "out.spice")


SCHEMATIC = [
    ".subckt top a b vss",
    "xinner a b vss inner",
    ".ends",
    ".subckt inner p q vss",
    "xr1 mid p vss vss sg13_lv_nmos w=0.6u l=18u ng=1 $ one of two in parallel",
    "xr2 mid p vss vss sg13_lv_nmos w=0.6u l=18u ng=1",
    "xf q p mid vss sg13_lv_nmos w=8u l=1u",
    "+ ng=2",
    ".ends",
]
PARALLEL = [
    ".subckt top a b vss",
    "X0 xinner_mid a vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.6u l=18u pre_layout=0",
    "X1 vss a xinner_mid vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.6u l=18u pre_layout=0",
    "X2 b a xinner_mid vss sg13_lv_nmos ad=0.4p pd=4u as=0.4p ps=4u w=4u l=1u pre_layout=0",
    "X3 b a xinner_mid vss sg13_lv_nmos ad=0.4p pd=4u as=0.4p ps=4u w=4u l=1u pre_layout=0",
    ".ends",
]


def test_schematic_names_follow_the_extraction():
    devices = schematic_devices(subcircuits(SCHEMATIC), "top")
    assert devices[("sg13_lv_nmos", 18000, "a", "vss", "vss", "xinner_mid")] == [1, 1]
    assert devices[("sg13_lv_nmos", 1000, "a", "vss", "b", "xinner_mid")] == [2]


def test_separate_schematic_devices_stay_apart():
    counts = schematic_devices(subcircuits(SCHEMATIC), "top")
    text, fingers, devices = merge(PARALLEL, counts)
    assert (fingers, devices) == (4, 3)
    triode = [line for line in text if "l=18u" in line]
    assert len(triode) == 2 and all(fields(line)["ng"] == "1" for line in triode)
    follower = [line for line in text if "l=1u" in line]
    assert len(follower) == 1 and fields(follower[0])["ng"] == "2"
    # without the schematic the two triode devices become one
    assert merge(PARALLEL)[2] == 2


def test_finger_count_against_the_schematic_fails():
    counts = {("sg13_lv_nmos", 18000, "a", "vss", "vss", "xinner_mid"): [1, 2]}
    with pytest.raises(NetlistError):
        merge(PARALLEL, counts)
    with pytest.raises(NetlistError):
        schematic_devices(subcircuits(SCHEMATIC), "missing")
