import numpy as np
import pytest

from akarel import post
from akarel.measure import MeasurementError, dac_linearity, farthest, signed_transfer
from conftest import write_record
from test_post import chopped_record, square


def value_of(code):
    magnitude = code % 32
    return -magnitude if code >= 32 else magnitude


def steps_to_transfer(steps):
    return np.concatenate(([0.0], np.cumsum(steps)))


# ordering and linearity

def test_codes_are_ordered_by_signed_value():
    by_code = np.array([value_of(code) for code in range(64)], dtype=float)
    assert np.array_equal(signed_transfer(by_code), np.arange(-31, 32))


def test_wrong_code_count_fails():
    with pytest.raises(MeasurementError, match="codes"):
        signed_transfer(np.arange(63))


def test_ideal_transfer_has_no_dnl():
    nonrising, dnl, step = dac_linearity(0.25e-3 * np.arange(-31, 32))
    assert nonrising == 0
    assert dnl == pytest.approx(0.0, abs=1e-12)
    assert step == pytest.approx(0.25e-3)


@pytest.mark.parametrize("wide, expected", [(1.4, 0.4), (0.6, -0.4)])
def test_dnl_of_one_uneven_step(wide, expected):
    # one step off by 0.4, its two neighbours making up half of it each
    steps = np.ones(62)
    steps[10] = wide
    steps[11] = steps[12] = 1 + (1 - wide) / 2
    nonrising, dnl, step = dac_linearity(steps_to_transfer(steps))
    assert nonrising == 0
    assert dnl == pytest.approx(expected)
    assert step == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(1.3, 0.45), (0.45, 1.3)])
def test_dnl_takes_the_farther_step_in_either_order(first, second):
    steps = np.ones(62)
    steps[5], steps[40] = first, second
    steps[20] += 2 - first - second
    _, dnl, _ = dac_linearity(steps_to_transfer(steps))
    assert dnl == pytest.approx(-0.55)


def test_negative_step_counts():
    steps = np.ones(62)
    steps[30] = -1.0
    steps[31] = 3.0
    nonrising, _, _ = dac_linearity(steps_to_transfer(steps))
    assert nonrising == 1


def test_falling_transfer_counts_every_step():
    nonrising, _, step = dac_linearity(-np.arange(63.0))
    assert nonrising == 62
    assert step < 0


def test_crossed_sign_and_top_bit_give_a_falling_step():
    # d5 and d4 swapped: code 16 (+16) acts as code 32, so +15 to +16 falls by 15 steps
    def crossed(code):
        bit4, bit5 = (code >> 4) & 1, (code >> 5) & 1
        return value_of((code & 0b1111) | (bit5 << 4) | (bit4 << 5))

    by_code = np.array([crossed(code) for code in range(64)], dtype=float)
    transfer = signed_transfer(by_code)
    assert transfer[31 + 16] - transfer[31 + 15] == -15
    nonrising, _, _ = dac_linearity(transfer)
    assert nonrising > 0


def test_flat_transfer_fails():
    with pytest.raises(MeasurementError, match="move"):
        dac_linearity(np.zeros(63))


@pytest.mark.parametrize("values", [(0.3, -0.5), (-0.5, 0.3)])
def test_farthest_keeps_its_sign(values):
    assert farthest(values) == -0.5


# dac_codes records

def dac_records(folder, gm1=20e-6, step_at_gm3=-1.25e-9, offset=3e-9, vdd=3.3, codes=64):
    # Gm3 sinks step_at_gm3 a value, so the correction is -step_at_gm3 / gm1 a value
    sweep = np.array([-0.5e-3, 0.0, 0.5e-3])
    write_record(folder / "dac_gm1.txt", "v-sweep", sweep, {"first": 1e-9 + gm1 * sweep})
    values = np.array([value_of(code) for code in range(codes)], dtype=float)
    write_record(folder / "dac_codes.txt", "v-sweep", np.arange(codes, dtype=float),
                 {"third": offset + step_at_gm3 * values, "supply": np.full(codes, vdd)})


def test_dac_codes_of_a_linear_dac(run_dir):
    dac_records(run_dir)
    figures = post.dac_codes()
    assert figures["nonrising_steps"] == 0
    assert figures["step_uv"] == pytest.approx(62.5)
    assert figures["full_code_min_mv"] == pytest.approx(31 * 62.5e-3)
    assert figures["full_code_per_vdd"] == pytest.approx(31 * 62.5e-6 / 3.3)
    assert figures["code32_uv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gm1_us"] == pytest.approx(20.0)


def test_dac_codes_of_a_reversed_sign_fail_the_steps(run_dir):
    dac_records(run_dir, step_at_gm3=1.25e-9)
    assert post.dac_codes()["nonrising_steps"] == 62


def test_dac_drift_against_tt(run_dir):
    # a full code 1 % above the tt share of vdd
    share = post.TT_FULL_CODE_PER_VDD * 1.01
    dac_records(run_dir, step_at_gm3=-share * 3.0 / 31 * 20e-6, vdd=3.0)
    assert post.dac_codes()["drift_pct"] == pytest.approx(1.0)


def test_dac_codes_with_a_missing_code_fail(run_dir):
    dac_records(run_dir, codes=63)
    with pytest.raises(MeasurementError, match="codes 0 to 63"):
        post.dac_codes()


def test_dac_codes_without_gm1_record_fail(run_dir):
    dac_records(run_dir)
    (run_dir / "dac_gm1.txt").unlink()
    with pytest.raises(MeasurementError, match="no such record"):
        post.dac_codes()


def test_garbled_dac_codes_record_fails(run_dir):
    dac_records(run_dir)
    path = run_dir / "dac_codes.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        post.dac_codes()


# offset_cancel records

def cancel_records(folder, residual_out, gains):
    for sign, left, gain in zip(("positive", "negative"), residual_out, gains):
        def vin(t, sign=sign):
            return np.where(t > 75.5e-6, -5e-3, 0.0) + (4e-3 if sign == "positive" else -4e-3)

        def out(t, left=left, gain=gain):
            return left + gain * np.where(t > 75.5e-6, -5e-3, 0.0) + square(t, 0.005)

        current = {"i(vsense)": lambda t: 95e-6 + 0 * t}
        chopped_record(folder / f"offset_cancel_{sign}.txt", 151e-6, out, vin, extra=current)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_offset_cancel_takes_the_worse_sign(run_dir, order):
    # one step times the gain is 100 * 3.3 / 20460 = 16.13 mV at the output
    residuals = (8e-3, -12e-3)
    gains = (100.5, 98.9)
    cancel_records(run_dir, [residuals[k] for k in order], [gains[k] for k in order])
    figures = post.offset_cancel()
    assert figures["residual_steps"] == pytest.approx(-12e-3 / (100 * 3.3 / 20460), rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(-1.1, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(95.0)


def test_offset_cancel_without_the_second_record_fails(run_dir):
    cancel_records(run_dir, (0.0, 0.0), (100.0, 100.0))
    (run_dir / "offset_cancel_negative.txt").unlink()
    with pytest.raises(MeasurementError, match="no such record"):
        post.offset_cancel()
