import pytest

from akarel.merge_fingers import merge


def test_fingers_become_one_device():
    lines = [
        ".subckt cell a b g vss",
        "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=25u l=4u pre_layout=0",
        "X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=25u l=4u pre_layout=0",
        "X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=4u pre_layout=0",
        "Cw0 a b 1e-15",
        ".ends cell",
    ]
    merged = merge(lines)
    assert merged[0] == lines[0] and merged[-2:] == lines[-2:]
    devices = [line for line in merged if line.startswith("XM")]
    assert len(devices) == 2
    first = dict(item.split("=") for item in devices[0].split()[6:])
    # X1 is written source first, so its as and ad add to the other side
    assert float(first["w"]) == pytest.approx(50e-6)
    assert first["ng"] == "2"
    assert float(first["ad"]) == pytest.approx(6e-12)
    assert float(first["as"]) == pytest.approx(5e-12)
    assert float(first["pd"]) == pytest.approx(14e-6)
    assert float(first["ps"]) == pytest.approx(14e-6)
    assert first["pre_layout"] == "0"
    assert devices[1].split()[1:5] == ["a", "g", "b", "vss"]


def test_device_with_fingers_is_refused():
    with pytest.raises(ValueError, match="fingers"):
        merge(["X0 a g b vss sg13_hv_nmos w=25u l=4u ng=2"])


def test_dummy_on_one_net_is_dropped():
    lines = [
        ".subckt cell a g vss",
        "X0 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=25u l=4u pre_layout=0",
        "X1 a vss vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=25u l=4u pre_layout=0",
        ".ends cell",
    ]
    merged = merge(lines)
    devices = [line for line in merged if line.startswith("XM")]
    assert len(devices) == 1 and devices[0].split()[1:5] == ["a", "vss", "vss", "vss"]


def test_resistor_dummy_on_one_net_is_dropped():
    lines = [
        ".subckt cell a b vss",
        "X0 vss vss vss rppd l=38.65u w=1u b=0",
        "X1 a vss vss rppd l=38.65u w=1u b=0",
        "X2 a b vss rppd l=38.65u w=1u b=0",
        ".ends cell",
    ]
    assert merge(lines) == [lines[0], lines[2], lines[3], lines[4]]
