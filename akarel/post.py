"""Print the figures of one Akarel testbench from the records in $SIGNOFF_DIR.

Usage: python3 -m akarel.post BENCH
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from akarel.measure import (
    CHOPPER_PERIOD, MeasurementError, check_clock, chopped_mean, clock_edges, dac_linearity, device_table,
    farthest, period_window, phase_margin, read_table, rising_edges, settling_time, signed_transfer,
    sine_amplitude, spice_number, step_overshoot, subcircuit_devices, tian_loop_gain, two_pole_margin,
    window_mean,
)

DESIGN_GAIN = {"0000": 20.0, "0010": 100.0, "0100": 200.0, "1111": 320.0}
STEP_INPUT = 5e-3
HELD_STEP_AT = 25e-6

# The DAC's step at the input is vdd / 20460: a unit of 20 mV / 31 at 3.3 V
# at Gm3, divided by 4 (Gm3/Gm1).
DAC_STEP_SHARE = 1 / 20460
# full-code correction over vdd at tt, against which the corners' drift is read
# (dac_codes at tt, schematic DAC and Gm3 with the drawn input stage)
TT_FULL_CODE_PER_VDD = 1.5135e-3


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def transient(name, extra=()):
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(ck1)", "v(ck2)", *extra]
    table = read_table(run_dir() / name, names)
    time = table["scale"]
    out = table["v(outp)"] - table["v(outn)"]
    vin = table["v(inp)"] - table["v(inn)"]
    return table, time, out, vin


def step_gain(time, out, vin, before, after):
    """Gain from the change of the input's mean to that of the output's, each
    over a window of whole chopper periods (start, stop)."""
    out_change = window_mean(time, out, *after) - window_mean(time, out, *before)
    in_change = window_mean(time, vin, *after) - window_mean(time, vin, *before)
    if abs(in_change) < 1e-4:
        raise MeasurementError(f"input moved by only {in_change * 1e3:.3g} mV")
    return out_change / in_change, in_change


def step_windows(table, time):
    """The whole period from ck2's first rising edge, before a step at 75.5 us,
    and the one from ck1's second rising edge, at 100.1 us, after it.

    The chopping benches measure from ck2's first rising edge, 25 us after the
    supply ramp starts: windows 25 to 75 us later read the same gain to 1e-4 %
    and offset to 1e-4 uV (design notes, CPU time back within the budget).
    """
    starts, seconds = clock_edges(time, table["v(ck1)"], table["v(ck2)"])
    return period_window(seconds, 0, 1), period_window(starts, 1, 1)


# benches

def step():
    table, time, out, vin = transient("step.txt")
    gain, in_change = step_gain(time, out, vin, *step_windows(table, time))
    return {"out_step_mv": gain * STEP_INPUT * 1e3, "in_step_mv": in_change * 1e3, "gain": gain}


def offset():
    table, time, out, vin = transient("offset.txt")
    _, seconds = clock_edges(time, table["v(ck1)"], table["v(ck2)"])
    # The offset that CH1 drives across the bridge is the amplifier's own,
    # so v(inp, inn) is printed beside the figure and not subtracted.
    start, stop = period_window(seconds, 0, 8)
    mean_out = window_mean(time, out, start, stop)
    window = (time >= start) & (time <= stop)
    mid = supply() / 2
    swing = max(np.max(np.abs(table["v(outp)"][window] - mid)), np.max(np.abs(table["v(outn)"][window] - mid)))
    return {
        "vos_uv": abs(mean_out) / DESIGN_GAIN["0010"] * 1e6,
        "vos_signed_uv": mean_out / DESIGN_GAIN["0010"] * 1e6,
        "vin_uv": window_mean(time, vin, start, stop) * 1e6,
        "ripple_mv": (np.max(out[window]) - np.min(out[window])) * 1e3,
        "swing_v": swing,
    }


def offset_phases():
    """Offset held in each chopper phase: half their difference is the raw offset
    that chopping modulates, their mean the part that it does not."""
    table = read_table(run_dir() / "offset_phases.txt", ["v(outp)", "v(outn)"])
    time = table["scale"]
    out = table["v(outp)"] - table["v(outn)"]
    first = window_mean(time, out, 80e-6, 100e-6) / DESIGN_GAIN["0010"]
    second = window_mean(time, out, 180e-6, 200e-6) / DESIGN_GAIN["0010"]
    return {"raw_uv": (first - second) / 2 * 1e6, "unchopped_uv": (first + second) / 2 * 1e6}


def gm_ratio():
    table = read_table(run_dir() / "gm_ratio.txt", ["first", "gm2"])
    gm1, gm2 = abs(table["first"][0]), abs(table["gm2"][0])
    return {"gm1_us": gm1 * 1e6, "gm2_us": gm2 * 1e6, "ratio_error_pct": (gm1 / gm2 - 1) * 100}


def gain():
    table, time, out, vin = transient("gain.txt")
    measured, _ = step_gain(time, out, vin, *step_windows(table, time))
    return {"gain": measured, "error_pct": (measured / DESIGN_GAIN["0010"] - 1) * 100}


def psrr(name="psrr.txt", frequency=1e3):
    table, time, out, vin = transient(name, extra=["v(sup)"])
    _, seconds = clock_edges(time, table["v(ck1)"], table["v(ck2)"])
    start = seconds[0]
    ripple = sine_amplitude(time, table["v(sup)"], frequency, start, 2)
    output = sine_amplitude(time, out, frequency, start, 2)
    referred = output / DESIGN_GAIN["0010"]
    return {
        "psrr_db": 20 * math.log10(ripple / referred),
        "supply_ripple_mv": ripple * 1e3,
        "vin_ripple_uv": sine_amplitude(time, vin, frequency, start, 2) * 1e6,
    }


def psrr_cancel():
    return psrr("psrr_cancel.txt", 2.5e3)


def current():
    table = read_table(run_dir() / "current.txt", ["i(vsense)", "v(ck1)", "v(ck2)"])
    time = table["scale"]
    _, seconds = clock_edges(time, table["v(ck1)"], table["v(ck2)"])
    return {"idd_ua": window_mean(time, table["i(vsense)"], *period_window(seconds, 0, 2)) * 1e6}


def noise():
    gain = read_table(run_dir() / "noise_gain.txt", ["gain"])["gain"]
    output = read_table(run_dir() / "noise_out.txt", ["onoise_spectrum"])["onoise_spectrum"]
    density = float(np.abs(output[0]) / np.abs(gain[0]))
    return {"in_nv": density * 1e9, "gain": float(np.abs(gain[0]))}


def psrr_hf():
    table = read_table(run_dir() / "psrr_hf.txt", ["signal", "supply"])
    return {"psrr_db": 20 * math.log10(abs(table["signal"][0]) / abs(table["supply"][0]))}


def loop_margin(voltage_run, current_run):
    first = read_table(run_dir() / voltage_run, ["vv", "iv"])
    second = read_table(run_dir() / current_run, ["vi", "ii"])
    if not np.array_equal(first["scale"], second["scale"]):
        raise MeasurementError("the two probe runs have different frequencies")
    loop = tian_loop_gain(first["vv"], first["iv"], second["vi"], second["ii"])
    return phase_margin(first["scale"], loop)


def loop():
    crossover, margin = loop_margin("loop_v.txt", "loop_i.txt")
    return {"pm_deg": margin, "fc_khz": crossover / 1e3}


def cmfb():
    figures = {}
    margins = []
    for code in ("0000", "1111"):
        crossover, margin = loop_margin(f"cmfb_v_{code}.txt", f"cmfb_i_{code}.txt")
        margins.append(margin)
        figures[f"fc_{code}_khz"] = crossover / 1e3
        figures[f"pm_{code}_deg"] = margin
    figures["pm_deg"] = min(margins)
    return figures


def overshoot():
    table = read_table(run_dir() / "overshoot.txt", ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    time = table["scale"]
    fraction, change = step_overshoot(time, table["v(outp)"] - table["v(outn)"], HELD_STEP_AT)
    return {"overshoot_pct": fraction * 100, "out_step_mv": change * 1e3, "pm_equiv_deg": two_pole_margin(fraction)}


def cm_step():
    """The response to the current step returns to zero as a damped ring, whose
    first undershoot over its peak is the overshoot of the same loop closed."""
    table = read_table(run_dir() / "cm_step.txt", ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    time = table["scale"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    before = window_mean(time, common, HELD_STEP_AT - 5e-6, HELD_STEP_AT)
    after = time > HELD_STEP_AT
    peak = np.max(common[after]) - before
    if peak <= 0:
        raise MeasurementError("the current step does not lift the common mode")
    undershoot = max(before - np.min(common[after]), 0.0) / peak
    final = window_mean(time, common, time[-1] - 5e-6, time[-1]) - before
    return {
        "peak_mv": peak * 1e3,
        "undershoot_pct": undershoot * 100,
        "residual_mv": final * 1e3,
        "pm_equiv_deg": two_pole_margin(undershoot),
    }


def startup():
    table = read_table(run_dir() / "startup.txt", ["i(vsense)", "v(outp)", "v(outn)", "v(sup)"])
    time = table["scale"]
    if "SIGNOFF_RAMP" not in os.environ:
        raise MeasurementError("SIGNOFF_RAMP is not set")
    ramp = spice_number(os.environ["SIGNOFF_RAMP"])
    settle, final = settling_time(time, table["i(vsense)"], ramp)
    tail = time >= time[-1] - 20e-6
    common = np.mean((table["v(outp)"][tail] + table["v(outn)"][tail]) / 2)
    return {
        "time_us": settle * 1e6,
        "idd_ua": final * 1e6,
        "cm_error_mv": (common - supply() / 2) * 1e3,
    }


def full_scale():
    figures = {}
    worst = 0.0
    for code in ("0100", "1111"):
        table, time, out, vin = transient(f"full_scale_{code}.txt")
        # whole periods from ck1's edges at 50.1 and 150.1 us: at full scale the
        # first phase 2 after a change settles more slowly than the gain
        # bench's, so these windows keep a whole period before each
        starts = check_clock(time, table["v(ck1)"], table["v(ck2)"])
        before, after = period_window(starts, 0, 1), period_window(starts, 2, 1)
        measured, _ = step_gain(time, out, vin, before, after)
        error = (measured / DESIGN_GAIN[code] - 1) * 100
        figures[f"error_{code}_pct"] = error
        figures[f"out_{code}_v"] = window_mean(time, out, *after)
        if abs(error) > abs(worst):
            worst = error
    figures["error_pct"] = worst
    return figures


SWITCH_GATES = {"q", "qb", "en", "enb"}


def headroom():
    """Smallest vds - vdss of the output stage, over every device but CH4 and
    the enable switches, which are meant to sit in triode or off.

    The devices are named by their nets as well, because an extracted
    netlist's instance names say nothing of their role. Shorted dummies of a
    drawn layout are left out.
    """
    devices = {d["name"]: d for d in subcircuit_devices(run_dir() / "cells.spice", "akarel_output_stage")}
    table = device_table(run_dir() / "headroom_devices.txt", "n.xdut.xout.")
    missing = set(devices) - set(table)
    if missing:
        raise MeasurementError(f"no operating point for {', '.join(sorted(missing))}")
    # A drawn dummy has its drain on its source and carries no current, so it has no headroom to judge.
    judged = {name: table[name] for name, device in devices.items()
              if device["gate"] not in SWITCH_GATES and device["drain"] != device["source"]}
    for name, figures in judged.items():
        if "vsat" not in figures:
            raise MeasurementError(f"no vsat for {name}")
    worst = min(judged, key=lambda name: judged[name]["vsat"])
    device = devices[worst]
    print(f"headroom: smallest margin at {worst} (drain {device['drain']}, gate {device['gate']}, "
          f"source {device['source']}), vds {judged[worst]['vds']:.3f} V, vdss {judged[worst]['vdss']:.3f} V",
          file=sys.stderr)
    return {"margin_mv": judged[worst]["vsat"] * 1e3, "devices": float(len(judged))}


def clock_stop():
    table, time, out, vin = transient("clock_stop.txt")
    ck1, ck2 = table["v(ck1)"], table["v(ck2)"]
    running = time < 200e-6
    check_clock(time[running], ck1[running], ck2[running])
    restart = 1.2e-3
    later = time >= restart
    starts = check_clock(time[later] - restart, ck1[later], ck2[later]) + restart
    stopped = (time > 200e-6) & (time < restart)
    mid = supply() / 2
    deviation = max(np.max(np.abs(table["v(outp)"][stopped] - mid)), np.max(np.abs(table["v(outn)"][stopped] - mid)))
    gain, _ = step_gain(time, out, vin, period_window(starts, 0, 2), period_window(starts, 3, 2))
    return {"stopped_dev_mv": deviation * 1e3, "out_step_mv": gain * STEP_INPUT * 1e3}


def enable():
    table, time, out, vin = transient("enable.txt", extra=["i(vsense)"])
    starts = check_clock(time, table["v(ck1)"], table["v(ck2)"])
    before = chopped_mean(time, out, starts, 0, 2) / chopped_mean(time, vin, starts, 0, 2)
    after = chopped_mean(time, out, starts, 7, 2) / chopped_mean(time, vin, starts, 7, 2)
    return {
        "idd_off_ua": window_mean(time, table["i(vsense)"], 200e-6, 300e-6) * 1e6,
        "recovery_pct": (after / before - 1) * 100,
    }


def dac_transfer(folder):
    """Correction of every DAC code at the input, as the Gm3 current over Gm1's
    transconductance, ordered by signed value, and the supply."""
    first = read_table(folder / "dac_gm1.txt", ["first"])
    span = first["scale"][-1] - first["scale"][0]
    if span <= 0:
        raise MeasurementError("dac_gm1.txt: the input sweep does not rise")
    gm1 = (first["first"][-1] - first["first"][0]) / span
    if gm1 == 0:
        raise MeasurementError("dac_gm1.txt: Gm1 is zero")
    codes = read_table(folder / "dac_codes.txt", ["third", "supply"])
    if len(codes["scale"]) != 64 or np.any(np.abs(codes["scale"] - np.arange(64)) > 1e-6):
        raise MeasurementError("dac_codes.txt does not hold the codes 0 to 63")
    correction = -(codes["third"] - codes["third"][0]) / gm1
    return correction, gm1, float(np.mean(codes["supply"]))


def dac_codes():
    correction, gm1, vdd = dac_transfer(run_dir())
    transfer = signed_transfer(correction)
    nonrising, dnl, step = dac_linearity(transfer)
    zero = len(transfer) // 2
    up, down = transfer[-1] - transfer[zero], transfer[zero] - transfer[0]
    return {
        "nonrising_steps": nonrising,
        "dnl_worst_lsb": dnl,
        "step_uv": step * 1e6,
        "full_code_min_mv": min(up, down) * 1e3,
        "full_code_per_vdd": (up + down) / 2 / vdd,
        "drift_pct": farthest([up / vdd / TT_FULL_CODE_PER_VDD - 1, down / vdd / TT_FULL_CODE_PER_VDD - 1]) * 100,
        "code32_uv": correction[32] * 1e6,
        "gm1_us": abs(gm1) * 1e6,
    }


def offset_cancel():
    """Output left by a bridge offset of each sign at the DAC's nearest code, in
    DAC steps times the gain, and the gain from the step in the same record."""
    step_out = DESIGN_GAIN["0010"] * supply() * DAC_STEP_SHARE
    residual, error, bridge = {}, {}, {}
    for sign in ("positive", "negative"):
        table, time, out, vin = transient(f"offset_cancel_{sign}.txt", extra=["i(vsense)"])
        before, after = step_windows(table, time)
        residual[sign] = window_mean(time, out, *before) / step_out
        gain, _ = step_gain(time, out, vin, before, after)
        error[sign] = (gain / DESIGN_GAIN["0010"] - 1) * 100
        bridge[sign] = window_mean(time, vin, *before)
        if sign == "positive":
            idd = window_mean(time, table["i(vsense)"], *before)
    return {
        "residual_steps": farthest(list(residual.values())),
        "gain_error_pct": farthest(list(error.values())),
        "bridge_positive_mv": bridge["positive"] * 1e3,
        "bridge_negative_mv": bridge["negative"] * 1e3,
        "idd_ua": idd * 1e6,
    }


def channel_disabled():
    table = read_table(run_dir() / "channel_disabled.txt", ["i(vsense)", "v(ck1)", "v(ck2)"])
    time = table["scale"]
    _, seconds = clock_edges(time, table["v(ck1)"], table["v(ck2)"])
    return {"idd_off_ua": window_mean(time, table["i(vsense)"], *period_window(seconds, 0, 1)) * 1e6}


# the dual's records: each channel's outputs and inputs, then the clock
DUAL_NAMES = ["v(outpa)", "v(outna)", "v(inpa)", "v(inna)", "v(outpb)", "v(outnb)", "v(inpb)", "v(innb)",
              "v(ck1)", "v(ck2)"]


def dual_transient(name, extra=()):
    """The record, its time, its rising edges of ck1 and of ck2 and, for each
    channel, its differential output, its output common mode and its
    differential input."""
    table = read_table(run_dir() / name, [*DUAL_NAMES, *extra])
    time = table["scale"]
    edges = clock_edges(time, table["v(ck1)"], table["v(ck2)"])
    channels = {
        side: {
            "out": table[f"v(outp{side})"] - table[f"v(outn{side})"],
            "cm": (table[f"v(outp{side})"] + table[f"v(outn{side})"]) / 2,
            "vin": table[f"v(inp{side})"] - table[f"v(inn{side})"],
        }
        for side in ("a", "b")
    }
    return table, time, edges, channels


# dual_step: channel a at gain code 0010 and DAC code +20, b at 0000 and code 0,
# both bridges at -5 mV; each channel steps by 5 mV while the other holds
DUAL_STEP = {"a": {"gain": "0010", "code": 20}, "b": {"gain": "0000", "code": 0}}
DUAL_LEVEL_INPUT = -5e-3


def dual_step():
    """Each channel's step against 5 mV times its design gain, its level before
    the step against (-5 mV less its correction) times the gain in DAC steps,
    each output common mode against vdd / 2, and the dual's current, enabled
    and with en low."""
    table, time, (starts, seconds), channels = dual_transient("dual_step.txt", extra=["i(vsense)"])
    step = supply() * DAC_STEP_SHARE
    # both levels from ck2's first edge, then a's step (b holding), then b's
    # step (a back at -5 mV), each from a ck1 edge
    level = period_window(seconds, 0, 1)
    after = {"a": period_window(starts, 1, 1), "b": period_window(starts, 3, 1)}
    figures, errors, levels, commons = {}, [], [], []
    for side, setting in DUAL_STEP.items():
        gain = DESIGN_GAIN[setting["gain"]]
        out = channels[side]["out"]
        before = window_mean(time, out, *level)
        change = window_mean(time, out, *after[side]) - before
        errors.append((change / (STEP_INPUT * gain) - 1) * 100)
        # a positive code takes its steps off the input
        expected = (DUAL_LEVEL_INPUT - setting["code"] * step) * gain
        levels.append((before - expected) / (step * gain))
        for window in (level, after["a"], after["b"]):
            commons.append((window_mean(time, channels[side]["cm"], *window) - supply() / 2) * 1e3)
        figures[f"step_{side}_mv"] = change * 1e3
        figures[f"level_{side}_v"] = before
    figures["step_error_pct"] = farthest(errors)
    figures["level_error_steps"] = farthest(levels)
    figures["cm_error_mv"] = farthest(commons)
    figures["idd_ua"] = window_mean(time, table["i(vsense)"], *level) * 1e6
    off = read_table(run_dir() / "dual_off.txt", ["i(vsense)", "v(ck1)", "v(ck2)"])
    _, seconds = clock_edges(off["scale"], off["v(ck1)"], off["v(ck2)"])
    figures["idd_off_ua"] = window_mean(off["scale"], off["i(vsense)"], *period_window(seconds, 0, 1)) * 1e6
    return figures


def dual_gain():
    """Each channel's gain with the choppers held, against its design gain."""
    table = read_table(run_dir() / "dual_gain.txt", ["gain_a", "gain_b"])
    figures, errors = {}, []
    for side, setting in DUAL_STEP.items():
        gain = float(np.abs(table[f"gain_{side}"][0]))
        figures[f"gain_{side}"] = gain
        errors.append((gain / DESIGN_GAIN[setting["gain"]] - 1) * 100)
    figures["error_pct"] = farthest(errors)
    return figures


def crosstalk():
    """Channel b's chopper-averaged output over two whole periods either side of
    channel a's 20 mV step, referred to b's input, with a's step beside it."""
    _, time, (starts, _), channels = dual_transient("crosstalk.txt")
    before, after = period_window(starts, 0, 2), period_window(starts, 3, 2)
    change = {side: window_mean(time, channels[side]["out"], *after) - window_mean(time, channels[side]["out"], *before)
              for side in ("a", "b")}
    return {
        "change_uv": change["b"] / DESIGN_GAIN["0010"] * 1e6,
        "b_level_mv": window_mean(time, channels["b"]["out"], *before) * 1e3,
        "a_step_v": change["a"],
    }


def first_after(edges, start, name):
    later = edges[edges > start]
    if len(later) == 0:
        raise MeasurementError(f"{name} crosses half the supply nowhere after {start * 1e6:g} us")
    return float(later[0])


def dual_clock():
    """The clock driver's dead times at half the supply with 200 ns gaps in its
    clock, and q's high time less its low time over a period with 1 us gaps,
    as the clock driver bench measures them, here with both channels' load."""
    names = ["v(xdut.p1)", "v(xdut.p2)", "v(xdut.q)"]
    table = read_table(run_dir() / "dual_clock.txt", names)
    time, half = table["scale"], supply() / 2

    def rise(name, start):
        return first_after(rising_edges(time, table[f"v(xdut.{name})"], half), start, name)

    def fall(name, start):
        return first_after(rising_edges(time, -table[f"v(xdut.{name})"], -half), start, name)

    # each phase ends when the other clock rises: ck2 at 25.1 us, ck1 at 50.1, 100.5 and 150.5 us
    return {
        "dead_p1p2_ns": (rise("p2", 25.1e-6) - fall("p1", 25.1e-6)) * 1e9,
        "dead_p2p1_ns": (rise("p1", 50.1e-6) - fall("p2", 50.1e-6)) * 1e9,
        "q_duty_error_g1000_ns": (2 * fall("q", 125.5e-6) - rise("q", 100.5e-6) - rise("q", 150.5e-6)) * 1e9,
    }


BENCHES = {
    "step": step, "offset": offset, "offset_phases": offset_phases, "gm_ratio": gm_ratio, "gain": gain, "psrr": psrr, "current": current,
    "noise": noise, "psrr_hf": psrr_hf, "loop": loop, "cmfb": cmfb, "startup": startup,
    "full_scale": full_scale, "clock_stop": clock_stop, "enable": enable,
    "overshoot": overshoot, "cm_step": cm_step, "headroom": headroom,
    "dac_codes": dac_codes, "offset_cancel": offset_cancel, "psrr_cancel": psrr_cancel,
    "channel_disabled": channel_disabled, "dual_step": dual_step,
    "dual_gain": dual_gain, "crosstalk": crosstalk,
    "dual_clock": dual_clock,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m akarel.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return print_figures(argv[1], figures)


def print_figures(bench, figures):
    """Print each figure as signoff reads it; a figure that is not finite fails the run."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
