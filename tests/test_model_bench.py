import numpy as np
import pytest

from akarel import model_bench
from akarel.measure import MeasurementError

RAW = """Title: * case
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xdut.xm1.nsg13_hv_nmos\tvoltage-density
\t2\tonoise_n.xdut.xr1.nr1_body thermal noise\tvoltage-density
\t3\tonoise_n.xbias.xm7.nsg13_hv_pmos\tvoltage-density
Values:
 0\t1.0e+01
\t3.0e-09
\t1.0e-09
\t2.0e-09
 1\t1.0e+02
\t4.0e-09
\t1.0e-09
\t5.0e-09
"""

NETLIST = """* cells
.subckt akarel_input_stage vdd vss inp inn fbp fbn p1 p1b p2 p2b q qb itail foldp foldn
XM1 dl g1p s1 vss sg13_hv_nmos w=0.0001 l=4u ng=4
XM2 xr dl vdd vdd sg13_hv_pmos w=9e-05 l=7u ng=6
Cw0 dl dr 2.2e-14
.ends
.subckt other a b
XM9 a a b b sg13_hv_nmos w=1u l=1u
.ends
"""


def test_raw_file_with_spaces_in_names(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    raw = model_bench.read_raw(path)
    assert list(raw["frequency"]) == [10.0, 100.0]
    assert list(raw["onoise_n.xdut.xr1.nr1_body thermal noise"]) == [1e-9, 1e-9]
    devices = model_bench.device_noise(raw, "xdut.")
    assert list(devices) == ["xm1"]
    assert devices["xm1"] == pytest.approx([9e-18, 16e-18])
    assert model_bench.device_noise(raw, "xbias.")["xm7"] == pytest.approx([4e-18, 25e-18])


def test_raw_file_missing_a_value(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasurementError, match="values"):
        model_bench.read_raw(path)


def test_raw_file_garbled_or_missing(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("3.0e-09", "3.0e-0x"))
    with pytest.raises(MeasurementError, match="not a number"):
        model_bench.read_raw(path)
    path.write_text("Title: nothing\n")
    with pytest.raises(MeasurementError, match="not an ASCII raw file"):
        model_bench.read_raw(path)
    with pytest.raises(MeasurementError, match="no such record"):
        model_bench.read_raw(tmp_path / "absent.raw")


def test_no_device_under_a_prefix(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    with pytest.raises(MeasurementError, match="no device noise"):
        model_bench.device_noise(model_bench.read_raw(path), "xout.")


def test_devices_of_one_subcircuit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = model_bench.subcircuit_devices(path, "akarel_input_stage")
    assert [device["name"] for device in devices] == ["xm1", "xm2"]
    assert devices[0]["gate"] == "g1p" and devices[0]["w"] == pytest.approx(100e-6)
    assert devices[1]["l"] == pytest.approx(7e-6)
    with pytest.raises(MeasurementError, match="no MOS devices"):
        model_bench.subcircuit_devices(path, "akarel_output_stage")


def device(drain, gate, source, model="sg13_hv_nmos"):
    return {"name": "xm1", "drain": drain, "gate": gate, "source": source, "bulk": "vss", "model": model}


@pytest.mark.parametrize("nets, role", [
    (("dl", "g1p", "s1"), "Gm1 pair"),
    (("xr", "g2n", "s2"), "Gm2 pair"),
    (("xr", "dl", "vdd"), "recycling mirrors"),
    (("s1", "itail", "vss"), "tails"),
    (("g1p", "p1b", "inp"), "CH1"),
    (("fbp", "p2", "g2n"), "CH2"),
    (("xr", "qb", "foldn"), "CH3"),
    (("vss", "vss", "vss"), "dummy"),
])
def test_role_of_each_input_stage_device(nets, role):
    assert model_bench.input_stage_role(device(*nets)) == role


def test_unknown_device_is_an_error():
    with pytest.raises(MeasurementError, match="no known role"):
        model_bench.input_stage_role(device("xr", "vcmfb", "vss"))


def test_fit_of_white_and_flicker_noise():
    frequency = np.logspace(1, 6, 26)
    white, flicker = model_bench.fit_noise(frequency, 4e-24 + 2e-20 / frequency)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-20, rel=1e-6)


def test_netlist_values():
    assert model_bench.spice_number("0.45u") == pytest.approx(0.45e-6)
    assert model_bench.spice_number("9e-05") == pytest.approx(90e-6)
    assert model_bench.spice_number("1.3meg") == pytest.approx(1.3e6)
    with pytest.raises(MeasurementError):
        model_bench.spice_number("wide")


def test_raw_offset_of_a_half_a_diode_and_its_mirror():
    devices = [
        {"name": "xa", "drain": "dl", "gate": "g1p", "source": "s1", "model": "sg13_hv_nmos", "w": 100e-6, "l": 4e-6},
        {"name": "xb", "drain": "xl", "gate": "g1p", "source": "s1", "model": "sg13_hv_nmos", "w": 100e-6, "l": 4e-6},
        {"name": "xd", "drain": "dl", "gate": "dl", "source": "vdd", "model": "sg13_hv_pmos", "w": 30e-6, "l": 7e-6},
        {"name": "xo", "drain": "xr", "gate": "dl", "source": "vdd", "model": "sg13_hv_pmos", "w": 90e-6, "l": 7e-6},
    ]
    roles = {"xa": "Gm1 pair", "xb": "Gm1 pair", "xd": "recycling mirrors", "xo": "recycling mirrors"}
    gm = {"xa": 70e-6, "xb": 70e-6, "xd": 37e-6, "xo": 111e-6}
    # Gm1 = (K + 1) gm_a / 2 with K = 3: the half into the diode counts 3/4 of
    # its threshold error, the other half 1/4, and the mirror K gm_d / (2 Gm1)
    gm1 = 140e-6
    pair = 7e-3 / 20
    diode = 4.5e-3 / (210 ** 0.5)
    output = 4.5e-3 / (630 ** 0.5)
    expected = ((0.75 * pair) ** 2 + (0.25 * pair) ** 2 + (3 * 37e-6 * diode / 2 / gm1) ** 2
                + (111e-6 * output / 2 / gm1) ** 2) ** 0.5
    assert model_bench.raw_offset_sigma(devices, roles, gm, gm1) == pytest.approx(expected, rel=1e-6)
