from pathlib import Path

import numpy as np
import pytest

from akarel import dual_nodesets, post
from akarel.measure import MeasurementError
from conftest import chopper_clock, write_record
from test_measure import trapezoid

BENCH = Path(__file__).parent.parent / "bench"
STEP = 3.3 / 20460  # the DAC's step at the input at 3.3 V


def dual_record(path, stop, outputs, inputs, extra=None, square=0.01, seed=5):
    """A dual record: outputs and inputs map a and b to waves of time, each
    output chopped with a small square on top."""
    widths = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / 20e-9))
    time = np.concatenate(([0.0], np.cumsum(widths) * stop / widths.sum()))
    ck1, ck2 = chopper_clock(time)
    half = 1.65
    vectors = {}
    for side in ("a", "b"):
        out = outputs[side](time) + trapezoid(time, square)
        vin = inputs[side](time)
        vectors[f"v(outp{side})"] = half + out / 2
        vectors[f"v(outn{side})"] = half - out / 2
        vectors[f"v(inp{side})"] = half + vin / 2
        vectors[f"v(inn{side})"] = half - vin / 2
    vectors["v(ck1)"], vectors["v(ck2)"] = ck1, ck2
    for name, wave in (extra or {}).items():
        vectors[name] = wave(time)
    write_record(path, "time", time, vectors)


def step_inputs():
    """-5 mV on both bridges; a steps to 0 at 75.5 us and back at 150.5 us, b at 175.5 us."""
    def a(t):
        return np.where((t > 75.5e-6) & (t < 150.5e-6), 0.0, -5e-3)

    def b(t):
        return np.where(t > 175.5e-6, 0.0, -5e-3)

    return {"a": a, "b": b}


def step_records(folder, gains=(100.0, 20.0), moved_steps=(0.0, 0.0)):
    """Records of dual_step for channels that follow (input - code steps) times
    their gain, with their levels moved by some DAC steps times the gain."""
    inputs = step_inputs()
    codes = {"a": 20, "b": 0}
    outputs = {
        side: (lambda t, side=side, gain=gain, moved=moved:
               gain * (inputs[side](t) - (codes[side] + moved) * STEP))
        for side, gain, moved in zip(("a", "b"), gains, moved_steps)
    }
    dual_record(folder / "dual_step.txt", 251e-6, outputs, inputs, extra={"i(vsense)": lambda t: 196e-6 + 0 * t})
    time = np.linspace(0, 76e-6, 7601)
    ck1, ck2 = chopper_clock(time)
    write_record(folder / "dual_off.txt", "time", time,
                 {"i(vsense)": 2e-9 + 0 * time, "v(ck1)": ck1, "v(ck2)": ck2})


def test_dual_step_of_ideal_channels(run_dir):
    step_records(run_dir)
    figures = post.dual_step()
    assert figures["step_a_mv"] == pytest.approx(500.0, rel=1e-4)
    assert figures["step_b_mv"] == pytest.approx(100.0, rel=1e-4)
    # the square's corners between time points leave a few microvolts
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["level_error_steps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(196.0)
    assert figures["idd_off_ua"] == pytest.approx(0.002)


@pytest.mark.parametrize("gains, expected", [((104.0, 20.0), 4.0), ((100.0, 18.8), -6.0)])
def test_dual_step_error_of_either_channel(run_dir, gains, expected):
    step_records(run_dir, gains=gains)
    assert post.dual_step()["step_error_pct"] == pytest.approx(expected, rel=1e-3)


def test_shared_dac_bit_moves_the_level_and_not_the_step(run_dir):
    # channel b's DAC at code 16 in place of 0, as with its d4 on a's net
    step_records(run_dir, moved_steps=(0.0, 16.0))
    figures = post.dual_step()
    assert figures["level_error_steps"] == pytest.approx(-16.0, rel=1e-4)
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_dual_step_without_the_en_low_record_fails(run_dir):
    step_records(run_dir)
    (run_dir / "dual_off.txt").unlink()
    with pytest.raises(MeasurementError, match="no such record"):
        post.dual_step()


def test_dual_step_cut_short_fails(run_dir):
    inputs = step_inputs()
    dual_record(run_dir / "dual_step.txt", 200e-6, {"a": inputs["a"], "b": inputs["b"]}, inputs,
                extra={"i(vsense)": lambda t: 0 * t})
    with pytest.raises(MeasurementError, match="periods"):
        post.dual_step()


def gain_record(folder, gain_a, gain_b):
    write_record(folder / "dual_gain.txt", "frequency", [1e3],
                 {"gain_a": np.array([gain_a], dtype=complex), "gain_b": np.array([gain_b], dtype=complex)})


def test_dual_gain_of_both_channels(run_dir):
    gain_record(run_dir, 100.5 * np.exp(-0.01j), -19.8)
    figures = post.dual_gain()
    assert figures["gain_a"] == pytest.approx(100.5)
    assert figures["gain_b"] == pytest.approx(19.8)
    assert figures["error_pct"] == pytest.approx(-1.0)


def test_dual_gain_sees_b_at_a_gain_code(run_dir):
    # channel b's g1 on channel a's net: b reads 100 in place of 20
    gain_record(run_dir, 100.0, 100.0)
    assert post.dual_gain()["error_pct"] == pytest.approx(400.0)


def test_crosstalk_refers_b_change_to_its_input(run_dir):
    def a(t):
        return np.where(t > 150.5e-6, 10e-3, -10e-3)

    def b_out(t):
        # 20 uV at b's output after the step, 0.2 uV at its input
        return np.where(t > 150.5e-6, 20e-6, 0.0) - 1e-5

    dual_record(run_dir / "crosstalk.txt", 301e-6, {"a": lambda t: 100 * a(t), "b": b_out},
                {"a": a, "b": lambda t: 0 * t}, square=1e-5)
    figures = post.crosstalk()
    assert figures["change_uv"] == pytest.approx(0.2, rel=1e-3)
    assert figures["a_step_v"] == pytest.approx(2.0, rel=1e-4)
    assert figures["b_level_mv"] == pytest.approx(-0.01, rel=1e-3)


def toggled(time, start, edges, width=2e-9):
    """A wave from 0 or 1 that toggles at each edge, with linear edges."""
    wave = np.full_like(time, float(start))
    sign = -1.0 if start else 1.0
    for at in edges:
        wave += sign * np.clip((time - at) / width + 0.5, 0, 1)
        sign = -sign
    return wave


def clock_record(folder, dead_ns, duty_ns):
    """p1, p2 and q of the dual clock bench: each phase ends 10 ns after the
    other clock rises and the new one starts dead_ns later; q follows 50 ns
    after the phases, with its last fall late by half of duty_ns."""
    time = np.linspace(0, 152e-6, 304001)
    dead = dead_ns * 1e-9
    ends = np.array([25.1e-6, 50.1e-6, 75.5e-6, 100.5e-6, 125.5e-6, 150.5e-6]) + 10e-9
    p1 = toggled(time, 1, [t + (dead if k % 2 else 0) for k, t in enumerate(ends)])
    p2 = toggled(time, 0, [t + (0 if k % 2 else dead) for k, t in enumerate(ends)])
    q_edges = ends + 50e-9
    q_edges[4] += duty_ns * 0.5e-9
    q = toggled(time, 1, q_edges)
    write_record(folder / "dual_clock.txt", "time", time,
                 {"v(xdut.p1)": 3.3 * p1, "v(xdut.p2)": 3.3 * p2, "v(xdut.q)": 3.3 * q})


def test_dual_clock_dead_times_and_duty(run_dir):
    clock_record(run_dir, 90.0, 3.0)
    figures = post.dual_clock()
    assert figures["dead_p1p2_ns"] == pytest.approx(90.0, abs=0.01)
    assert figures["dead_p2p1_ns"] == pytest.approx(90.0, abs=0.01)
    assert figures["q_duty_error_g1000_ns"] == pytest.approx(3.0, abs=0.01)


def test_dual_clock_with_a_stuck_q_fails(run_dir):
    clock_record(run_dir, 90.0, 0.0)
    table = (run_dir / "dual_clock.txt").read_text().splitlines()
    header = table[0].split()
    column = header.index("v(xdut.q)")
    rows = []
    for line in table[1:]:
        fields = line.split()
        fields[column] = "3.3"
        rows.append(" " + " ".join(fields))
    (run_dir / "dual_clock.txt").write_text("\n".join([table[0], *rows]) + "\n")
    with pytest.raises(MeasurementError, match="q crosses"):
        post.dual_clock()


def test_nodesets_of_the_dual_are_the_generator_output():
    assert (BENCH / "dual_held_op.inc").read_text() == "\n".join(dual_nodesets.lines()) + "\n"


def test_nodesets_name_each_amplifier_node_in_both_channels():
    amplifier = [line for line in (BENCH / "held_amp.inc").read_text().splitlines() if line.startswith(".nodeset")]
    lines = dual_nodesets.lines()
    for side in ("a", "b"):
        moved = [line for line in lines if f"v(xdut.x{side}." in line]
        assert len(moved) == len(amplifier)
        assert sum(f"v(outp{side})" in line for line in moved) == 1
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert all("v(outp)" not in line and "v(xdut.xbias" not in line for line in nodesets)
    assert lines[-1] == ".include $ROOT/bench/held_clock.inc"
