import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from akarel import post
from akarel.measure import MeasurementError, phase_margin
from conftest import chopper_clock, write_record
from test_measure import trapezoid

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


# loads between the ideal drivers and the amplifier inputs of the case circuit
DIVIDER = (1 / (1 / 10e3 + 1 / 1.001e6)) / (1 / (1 / 10e3 + 1 / 1.001e6) + 100) * (1e6 / 1.001e6)


@pytest.fixture(scope="module")
def probe_records(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("loops")
    shutil.copy(CASES / "two_pole_loops.sp", folder)
    result = subprocess.run(["ngspice", "-b", "two_pole_loops.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def expected_margin(dc_gain, first, second):
    frequency = np.logspace(1, 9, 3201)
    return phase_margin(frequency, two_pole(frequency, DIVIDER * dc_gain, first, second))


def test_differential_probe_pair(probe_records, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(probe_records))
    figures = post.loop()
    crossover, margin = expected_margin(1000, 1e3, 1e6)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fc_khz"] == pytest.approx(crossover / 1e3, rel=0.02)


@pytest.mark.parametrize("order", [("0000", "1111"), ("1111", "0000")])
def test_common_mode_probe_pair_takes_the_worse_code(probe_records, run_dir, order):
    # the common-mode loop of the case circuit under one code, and the
    # differential loop standing in for the other, in both orders
    low_code, high_code = order
    for name, code in (("cm", low_code), ("loop", high_code)):
        shutil.copy(probe_records / f"{name}_v.txt", run_dir / f"cmfb_v_{code}.txt")
        shutil.copy(probe_records / f"{name}_i.txt", run_dir / f"cmfb_i_{code}.txt")
    figures = post.cmfb()
    _, common = expected_margin(300, 10e3, 2e6)
    _, differential = expected_margin(1000, 1e3, 1e6)
    assert figures[f"pm_{low_code}_deg"] == pytest.approx(common, abs=0.5)
    assert figures["pm_deg"] == pytest.approx(min(common, differential), abs=0.5)


# transient records

def chopped_record(path, stop, output, vin, swapped=False, extra=None, seed=3):
    widths = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / 20e-9))
    time = np.concatenate(([0.0], np.cumsum(widths) * stop / widths.sum()))
    ck1, ck2 = chopper_clock(time, swapped=swapped)
    half = 1.65
    vectors = {
        "v(outp)": half + output(time) / 2, "v(outn)": half - output(time) / 2,
        "v(inp)": half + vin(time) / 2, "v(inn)": half - vin(time) / 2,
        "v(ck1)": ck1, "v(ck2)": ck2,
    }
    for name, wave in (extra or {}).items():
        vectors[name] = wave(time)
    write_record(path, "time", time, vectors)


def square(time, amplitude):
    return trapezoid(time, amplitude)


def test_offset_of_chopped_square(run_dir):
    # 3 mV mean output at gain 100 is 30 uV; the input record is not subtracted
    chopped_record(run_dir / "offset.txt", 426e-6,
                   lambda t: 3e-3 + square(t, 0.1), lambda t: 40e-6 + 0 * t)
    figures = post.offset()
    assert figures["vos_uv"] == pytest.approx(30.0, rel=5e-3)
    assert figures["vin_uv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(200.0, rel=1e-3)


def test_negative_offset_reads_as_magnitude(run_dir):
    chopped_record(run_dir / "offset.txt", 426e-6, lambda t: -2e-3 + square(t, 0.1), lambda t: 0 * t)
    figures = post.offset()
    assert figures["vos_uv"] == pytest.approx(20.0, rel=5e-3)
    assert figures["vos_signed_uv"] == pytest.approx(-20.0, rel=5e-3)


def test_offset_with_swapped_clock_fails(run_dir):
    chopped_record(run_dir / "offset.txt", 426e-6, lambda t: 3e-3 + square(t, 0.1),
                   lambda t: 0 * t, swapped=True)
    with pytest.raises(MeasurementError, match="phase 1"):
        post.offset()


def test_step_is_referred_to_measured_input(run_dir):
    # the bridge source moved the input by 4.9 mV and the output by 490 mV:
    # a gain of 100, so 500 mV for a 5 mV step
    def vin(t):
        return np.where(t > 75.5e-6, 4.9e-3, 0.0)

    chopped_record(run_dir / "step.txt", 151e-6, lambda t: 100 * vin(t) + square(t, 0.05), vin)
    figures = post.step()
    assert figures["out_step_mv"] == pytest.approx(500.0, rel=1e-4)
    assert figures["in_step_mv"] == pytest.approx(4.9, rel=1e-4)


def test_step_with_swapped_clock_fails(run_dir):
    chopped_record(run_dir / "step.txt", 151e-6, lambda t: 0 * t, lambda t: 0 * t, swapped=True)
    with pytest.raises(MeasurementError):
        post.step()


def test_gain_error(run_dir):
    def vin(t):
        return np.where(t > 75.5e-6, 5e-3, -5e-3)

    chopped_record(run_dir / "gain.txt", 151e-6, lambda t: 101.0 * vin(t), vin)
    assert post.gain()["error_pct"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("bench, frequency, stop, output, expected", [
    # 15 mV supply ripple and 1.5 mV of output ripple at gain 100: 15 uV at the input, 60 dB
    ("psrr", 1e3, 2.026e-3, 1.5e-3, 60.0),
    # at 2.5 kHz, 0.15 mV of output ripple: 1.5 uV at the input, 80 dB
    ("psrr_cancel", 2.5e3, 826e-6, 0.15e-3, 80.0),
])
def test_psrr_of_known_ripple(run_dir, bench, frequency, stop, output, expected):
    def supply(t):
        return 3.3 + 15e-3 * np.sin(2 * math.pi * frequency * t)

    chopped_record(run_dir / f"{bench}.txt", stop,
                   lambda t: output * np.sin(2 * math.pi * frequency * t + 1.0) + square(t, output * 30),
                   lambda t: 0 * t, extra={"v(sup)": supply})
    assert getattr(post, bench)()["psrr_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order", [(0.5, -1.2), (-1.2, 0.5)])
def test_full_scale_takes_the_larger_error(run_dir, order):
    for code, error in zip(("0100", "1111"), order):
        design = post.DESIGN_GAIN[code]

        def vin(t):
            return np.where(t > 100.5e-6, 1e-2, -1e-2)

        chopped_record(run_dir / f"full_scale_{code}.txt", 202e-6,
                       lambda t: design * (1 + error / 100) * vin(t), vin)
    assert post.full_scale()["error_pct"] == pytest.approx(-1.2, rel=1e-3)


def test_full_scale_of_a_record_cut_short_fails(run_dir):
    for code in ("0100", "1111"):
        chopped_record(run_dir / f"full_scale_{code}.txt", 152e-6, lambda t: 0 * t, lambda t: 1e-2 + 0 * t)
    with pytest.raises(MeasurementError, match="periods"):
        post.full_scale()


def test_noise_is_divided_by_the_measured_gain(run_dir):
    write_record(run_dir / "noise_gain.txt", "frequency", [20e3], {"gain": np.array([60.0 + 80.0j])})
    write_record(run_dir / "noise_out.txt", "frequency", [20e3], {"onoise_spectrum": [3e-6]})
    assert post.noise()["in_nv"] == pytest.approx(30.0, rel=1e-9)


def test_missing_noise_record_fails(run_dir):
    write_record(run_dir / "noise_gain.txt", "frequency", [20e3], {"gain": np.array([100.0 + 0j])})
    with pytest.raises(MeasurementError, match="no such record"):
        post.noise()


def test_garbled_current_record_fails(run_dir):
    (run_dir / "current.txt").write_text(" time i(vsense) v(ck1) v(ck2)\n 0 1e-5 0 0\n 1e-6 ** 0 0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        post.current()


def test_startup_time_and_current(run_dir, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RAMP", "1u")
    time = np.linspace(0, 301e-6, 30101)
    current = np.where(time < 1e-6, 0.0, 90e-6 * (1 - np.exp(-(time - 1e-6) / 5e-6)))
    mid = np.full_like(time, 1.65 + 0.02)
    write_record(run_dir / "startup.txt", "time", time,
                 {"i(vsense)": current, "v(outp)": mid, "v(outn)": mid, "v(sup)": np.full_like(time, 3.3)})
    figures = post.startup()
    assert figures["time_us"] == pytest.approx(5 * math.log(20), rel=0.02)
    assert figures["idd_ua"] == pytest.approx(90.0, rel=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(20.0, rel=1e-3)


def test_main_fails_on_missing_record(run_dir, capsys):
    assert post.main(["post", "loop"]) == 1
    assert "no such record" in capsys.readouterr().err


def test_offset_phases_split(run_dir):
    # 30 mV in phase 1 and -10 mV in phase 2 at gain 100: raw 200 uV, unchopped 100 uV
    time = np.linspace(0, 200e-6, 2001)
    out = np.where(time < 140e-6, 30e-3, -10e-3)
    write_record(run_dir / "offset_phases.txt", "time", time,
                 {"v(outp)": 1.65 + out / 2, "v(outn)": 1.65 - out / 2})
    figures = post.offset_phases()
    assert figures["raw_uv"] == pytest.approx(200.0, rel=1e-6)
    assert figures["unchopped_uv"] == pytest.approx(100.0, rel=1e-6)


def test_gm_ratio(run_dir):
    write_record(run_dir / "gm_ratio.txt", "frequency", [1e3],
                 {"first": np.array([-101e-6 + 0j]), "gm2": np.array([100e-6 + 0j])})
    figures = post.gm_ratio()
    assert figures["ratio_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gm1_us"] == pytest.approx(101.0, rel=1e-9)
