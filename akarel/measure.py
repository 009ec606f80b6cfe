"""Figures of the Akarel testbenches, computed from ngspice records."""

import math
from pathlib import Path

import numpy as np

CHOPPER_PERIOD = 50e-6


class MeasurementError(Exception):
    """A record that cannot give a figure."""


# records

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (1u, 2.5meg)."""
    text = text.strip().lower()
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * SPICE_SCALE[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"not a SPICE number: {text!r}") from None


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of the scale and each named vector. A complex vector
    takes two columns under one name and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data line")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")

    table = {"scale": data[:, 0]}
    for name in names:
        columns = [index for index, title in enumerate(header) if title == name]
        if len(columns) == 1:
            table[name] = data[:, columns[0]]
        elif len(columns) == 2:
            table[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise MeasurementError(f"{path}: vector {name} not found")
    return table


# clock

def subcircuit_devices(netlist, name):
    """MOS instances of one subcircuit: name, drain, gate, source, bulk, model, W, L."""
    devices = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            continue
        if word == ".ends":
            inside = False
            continue
        if inside and word.startswith("x") and len(fields) >= 6 and fields[5] in MOS_MODELS:
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            devices.append({
                "name": fields[0].lower(), "drain": fields[1], "gate": fields[2], "source": fields[3],
                "bulk": fields[4], "model": fields[5],
                "w": spice_number(parameters["w"]), "l": spice_number(parameters["l"]),
            })
    if not devices:
        raise MeasurementError(f"{netlist}: no MOS devices in subcircuit {name}")
    return devices


def device_table(path, prefix):
    """Operating-point figures of the devices that ngspice's show command wrote.

    show prints its devices in blocks of columns, a row of names and one row
    for each parameter, and writes ????????? where a device has no such
    parameter. Returns {instance: {parameter: value}} for the MOS devices whose
    name starts with prefix (n.xdut.xout.), keyed by the instance name that
    follows the prefix.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name} is missing")
    table = {}
    names = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            names = None
            continue
        if fields[0] == "device":
            names = fields[1:]
            continue
        if names is None or fields[0] == "model" or len(fields) != len(names) + 1:
            continue
        for name, text in zip(names, fields[1:]):
            if not name.startswith(prefix) or "?" in text:
                continue
            instance, dot, _ = name[len(prefix):].partition(".")
            if not dot:
                raise MeasurementError(f"{path.name}: device name {name} is cut before its model")
            try:
                table.setdefault(instance, {})[fields[0]] = float(text)
            except ValueError:
                raise MeasurementError(f"{path.name}: unreadable {fields[0]} of {name}: {text!r}") from None
    if not table:
        raise MeasurementError(f"{path.name}: no devices under {prefix}")
    return table


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upward, interpolated."""
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, ck1, ck2, period=CHOPPER_PERIOD):
    """Check that the record opens in phase 1 and that ck1 and ck2 never overlap.

    Returns the rising edges of ck1 and those of ck2. Each starts a whole
    chopper period: phase 1 then phase 2 from a ck1 edge, phase 2 then
    phase 1 from a ck2 edge. The record may open with ck1 already high.
    """
    high = 0.5 * max(ck1.max(), ck2.max())
    if high <= 0:
        raise MeasurementError("clock record is flat")
    if np.any((ck1 > high) & (ck2 > high)):
        raise MeasurementError("ck1 and ck2 overlap")
    starts = rising_edges(time, ck1, high)
    seconds = rising_edges(time, ck2, high)
    if len(starts) == 0 or len(seconds) == 0:
        raise MeasurementError("no clock edge in the record")
    opens_high = ck1[0] > high and ck2[0] < high
    if not opens_high and (starts[0] > 0.05 * period or seconds[0] < starts[0]):
        raise MeasurementError("the record does not open in phase 1 (ck1 and ck2 swapped?)")
    for name, edges in (("ck1", starts), ("ck2", seconds)):
        steps = np.diff(edges)
        if len(steps) and np.max(np.abs(steps - period)) > 0.01 * period:
            raise MeasurementError(f"{name} period differs from the chopper period")
    return starts, seconds


def check_clock(time, ck1, ck2, period=CHOPPER_PERIOD):
    """As clock_edges, returning the rising edges of ck1 alone."""
    return clock_edges(time, ck1, ck2, period)[0]


# averages

def integral(time, wave):
    """Trapezoidal integral on the given steps."""
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)))


def window_mean(time, wave, start, stop):
    """Time average of wave from start to stop, on the simulator's own steps."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return integral(t, v) / (stop - start)


def period_window(edges, first, periods):
    """Start and end of whole chopper periods, from clock edge number first of edges."""
    if first + periods >= len(edges):
        raise MeasurementError(f"record holds {len(edges)} periods, {first + periods + 1} needed")
    return edges[first], edges[first + periods]


def chopped_mean(time, wave, starts, first, periods):
    """Mean of wave over whole chopper periods, from ck1 rising edge number first."""
    return window_mean(time, wave, *period_window(starts, first, periods))


def sine_amplitude(time, wave, frequency, start, periods):
    """Amplitude of the component at frequency over whole periods from start.

    The Fourier integrals run on the simulator's own steps, so a fast
    chopper edge between two steps does not alias into the result.
    """
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("sine window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    phase = 2 * math.pi * frequency * t
    scale = 2.0 / (stop - start)
    a = scale * integral(t, v * np.sin(phase))
    b = scale * integral(t, v * np.cos(phase))
    return float(math.hypot(a, b))


# loop gain

def tian_loop_gain(vv, iv, vi, ii):
    """Loop gain from the two runs of a Tian probe.

    vv, iv: probe node voltage and probe current with the voltage source driven;
    vi, ii: the same with the current source driven.
    """
    return -1.0 / (1.0 - 1.0 / (2.0 * (iv * vi - vv * ii) + vv + ii))


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin in degrees of a loop gain."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if magnitude[0] < 1.0 or len(crossings) == 0:
        raise MeasurementError("loop gain never crosses unity from above")
    k = crossings[0]
    x0, x1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    share = x0 / (x0 - x1)
    crossover = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    angle -= 360.0 * round(phase[0] / 360.0)
    return crossover, 180.0 + angle


def step_overshoot(time, wave, start, settle=5e-6):
    """Overshoot of a step at start, as a fraction of the step.

    The level before is the mean over settle before start, the final level the mean
    over the last settle of the record. A response that never passes its final
    level reads zero.
    """
    before = window_mean(time, wave, start - settle, start)
    final = window_mean(time, wave, time[-1] - settle, time[-1])
    change = final - before
    if change == 0:
        raise MeasurementError("the step does not move the output")
    after = time > start
    peak = np.max((wave[after] - before) / change)
    return max(peak - 1.0, 0.0), change


def two_pole_margin(overshoot):
    """Phase margin in degrees of the two-pole unity-feedback loop with this step overshoot."""
    if overshoot <= 0:
        damping = 1.0
    else:
        log = math.log(overshoot)
        damping = -log / math.sqrt(math.pi ** 2 + log ** 2)
    square = damping ** 2
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * square ** 2) - 2 * square)))


# start-up

def settling_time(time, wave, start, tolerance=0.05):
    """Time after start until wave stays within tolerance of its final value.

    The final value is the mean over the last tenth of the record.
    """
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = float(np.mean(wave[tail]))
    if final == 0:
        raise MeasurementError("final value is zero")
    outside = np.nonzero((time >= start) & (np.abs(wave - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= time[-1] - 0.1 * (time[-1] - start):
        raise MeasurementError("wave has not settled before the end of the record")
    return float(time[last + 1] - start), final


# offset DAC

DAC_MAGNITUDES = 31


def signed_transfer(by_code):
    """Reorder the 64 sign-magnitude codes into the signed values -31 to +31.

    by_code[c] is the figure at code c (d5 the sign, d4..d0 the magnitude);
    value 0 is taken from code 0, and code 32, its negative twin, is left out.
    """
    by_code = np.asarray(by_code, dtype=float)
    if by_code.shape != (2 * (DAC_MAGNITUDES + 1),):
        raise MeasurementError(f"{len(by_code)} codes, {2 * (DAC_MAGNITUDES + 1)} expected")
    negative = by_code[DAC_MAGNITUDES + 1 + np.arange(DAC_MAGNITUDES, 0, -1)]
    positive = by_code[: DAC_MAGNITUDES + 1]
    return np.concatenate((negative, positive))


def dac_linearity(transfer):
    """Steps of a transfer ordered by value, in units of its mean step.

    Returns the number of steps that do not rise, the differential
    nonlinearity farthest from zero (signed) and the mean step. A transfer
    that falls overall has a negative mean step, and its steps then count
    as not rising.
    """
    transfer = np.asarray(transfer, dtype=float)
    if len(transfer) < 3:
        raise MeasurementError("a transfer needs at least three values")
    mean_step = (transfer[-1] - transfer[0]) / (len(transfer) - 1)
    if mean_step == 0:
        raise MeasurementError("the transfer does not move")
    steps = np.diff(transfer)
    dnl = steps / abs(mean_step) - 1
    worst = dnl[np.argmax(np.abs(dnl))]
    return int(np.sum(steps <= 0)), float(worst), float(mean_step)


def farthest(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])
