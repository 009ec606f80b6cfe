import math

import numpy as np
import pytest

from akarel.measure import (
    MeasurementError, check_clock, chopped_mean, clock_edges, period_window, phase_margin, read_table,
    settling_time, sine_amplitude, spice_number, step_overshoot, two_pole_margin, window_mean,
)
from conftest import chopper_clock, write_record


def uneven_time(stop, steps, seed=1):
    """A time axis with the irregular steps of a transient analysis."""
    widths = np.random.default_rng(seed).uniform(0.2, 1.8, steps)
    return np.concatenate(([0.0], np.cumsum(widths) * stop / widths.sum()))


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        read_table(tmp_path / "absent.txt", ["v(outp)"])


@pytest.mark.parametrize("text, message", [
    (" time v(outp)\n 0.0 1.0\n 1e-6 1.2x\n", "not a number"),
    (" time v(outp) v(outn)\n 0.0 1.0 2.0\n 1e-6 1.2\n", "fields"),
    (" time v(outp)\n 0.0 1.0\n 1e-6 nan\n", "NaN"),
    (" time v(outp)\n", "no data line"),
    (" time v(outn)\n 0.0 1.0\n 1e-6 1.1\n", "v\\(outp\\) not found"),
], ids=["garbled number", "short line", "NaN", "empty", "missing vector"])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(path, ["v(outp)"])


def test_complex_vector_read(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, "frequency", [1e3, 2e3], {"gain": np.array([1 + 2j, 3 - 4j])})
    table = read_table(path, ["gain"])
    assert table["gain"][1] == 3 - 4j


# clock and averages

def trapezoid(time, amplitude, edge=200e-9):
    """A chopped square of the given amplitude with linear edges, phase 1 high."""
    phase = np.mod(time - 0.1e-6, 50e-6)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - 25e-6) / edge, 0, 1)
    return amplitude * (2 * (rise - fall) - 1)


def test_chopped_square_gives_its_offset():
    time = uneven_time(602e-6, 40000)
    ck1, ck2 = chopper_clock(time)
    offset = 3e-3
    wave = offset + trapezoid(time, 0.05)
    starts = check_clock(time, ck1, ck2)
    assert chopped_mean(time, wave, starts, 3, 8) == pytest.approx(offset, abs=2e-5)


def test_period_from_ck2_edge_gives_the_offset():
    # phase 2 then phase 1 is as whole a period as phase 1 then phase 2
    time = uneven_time(152e-6, 20000)
    ck1, ck2 = chopper_clock(time)
    offset = -2e-3
    wave = offset + trapezoid(time, 0.05)
    _, seconds = clock_edges(time, ck1, ck2)
    assert seconds[0] == pytest.approx(25.1e-6, abs=1e-8)
    assert window_mean(time, wave, *period_window(seconds, 0, 2)) == pytest.approx(offset, abs=2e-5)


def test_ck2_off_the_chopper_period_fails():
    time = uneven_time(300e-6, 20000)
    ck1, ck2 = chopper_clock(time)
    ck2 = np.where((time > 125e-6) & (time < 150e-6), 0.0, ck2)
    with pytest.raises(MeasurementError, match="ck2 period"):
        clock_edges(time, ck1, ck2)


def test_swapped_clock_fails():
    time = uneven_time(300e-6, 20000)
    ck1, ck2 = chopper_clock(time, swapped=True)
    with pytest.raises(MeasurementError, match="phase 1"):
        check_clock(time, ck1, ck2)


def test_overlapping_clock_fails():
    time = np.linspace(0, 200e-6, 20001)
    ck1, ck2 = chopper_clock(time)
    ck2 = np.where((time > 20e-6) & (time < 30e-6), 3.3, ck2)
    with pytest.raises(MeasurementError, match="overlap"):
        check_clock(time, ck1, ck2)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError, match="outside"):
        window_mean(time, np.ones_like(time), 0.5e-3, 1.5e-3)


def test_too_few_periods_fails():
    time = uneven_time(200e-6, 10000)
    ck1, ck2 = chopper_clock(time)
    starts = check_clock(time, ck1, ck2)
    with pytest.raises(MeasurementError, match="periods"):
        chopped_mean(time, np.zeros_like(time), starts, 2, 8)


def test_sine_amplitude_on_uneven_steps():
    time = uneven_time(2.2e-3, 30000)
    wave = 3.3 + 15e-3 * np.sin(2 * math.pi * 1e3 * time + 0.3) + 2e-3 * np.sin(2 * math.pi * 20e3 * time)
    assert sine_amplitude(time, wave, 1e3, 0.2e-3, 2) == pytest.approx(15e-3, rel=1e-3)


# loop gain

def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 9, 561)
    loop = two_pole(frequency, 1000.0, 1e3, 1e6)
    crossover, margin = phase_margin(frequency, loop)
    # |T| = 1 solved directly
    exact = None
    for f in np.logspace(5, 7, 200001):
        if abs(two_pole(f, 1000.0, 1e3, 1e6)) < 1:
            exact = f
            break
    expected = 180 + math.degrees(np.angle(two_pole(exact, 1000.0, 1e3, 1e6)))
    assert crossover == pytest.approx(exact, rel=1e-2)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_loop_below_unity_fails():
    frequency = np.logspace(2, 9, 100)
    with pytest.raises(MeasurementError, match="unity"):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_overshoot_gives_the_margin_of_its_loop():
    damping, natural = 0.5, 2 * math.pi * 1e6
    frequency = np.logspace(3, 9, 1201)
    s = 2j * math.pi * frequency
    _, margin = phase_margin(frequency, natural ** 2 / (s * (s + 2 * damping * natural)))

    start = 10e-6
    time = np.sort(np.concatenate([np.linspace(0, 20e-6, 4001), uneven_time(20e-6, 3000)]))
    after = np.clip(time - start, 0, None)
    ringing = np.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * natural * after) / ringing * np.sin(ringing * natural * after + math.acos(damping))
    wave = 0.2 + 0.05 * np.where(time < start, 0.0, response)

    overshoot, change = step_overshoot(time, wave, start, settle=2e-6)
    assert change == pytest.approx(0.05, rel=1e-3)
    assert overshoot == pytest.approx(math.exp(-math.pi * damping / ringing), rel=1e-2)
    assert two_pole_margin(overshoot) == pytest.approx(margin, abs=0.5)
    assert 50 < margin < 53


def test_no_overshoot_reads_critical_damping():
    assert two_pole_margin(0.0) == pytest.approx(76.35, abs=0.05)


# start-up

def test_settling_time_of_exponential():
    time = np.linspace(0, 400e-6, 40001)
    start, tau = 100e-6, 10e-6
    wave = np.where(time < start, 0.0, 90e-6 * (1 - np.exp(-(time - start) / tau)))
    settle, final = settling_time(time, wave, start)
    assert final == pytest.approx(90e-6, rel=1e-6)
    assert settle == pytest.approx(tau * math.log(20), rel=1e-2)


def test_dead_current_fails_settling():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasurementError, match="zero"):
        settling_time(time, np.zeros_like(time), 10e-6)


def test_spice_numbers():
    assert spice_number("1u") == pytest.approx(1e-6)
    assert spice_number("1m") == pytest.approx(1e-3)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("3e-6") == pytest.approx(3e-6)
    with pytest.raises(MeasurementError):
        spice_number("fast")
