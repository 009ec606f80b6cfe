import math

import numpy as np
import pytest

from akarel import model

CODE = 0b0010


def blocks(gm1=100e-6, gm2=100e-6, zt=1e12, beta=0.01, **changes):
    """A corner whose transimpedance has one pole at 1 Hz above a flat zt."""
    frequency = np.logspace(0, 8, 161)
    transfer = np.linspace(-0.04, 0.04, 41)
    parameters = dict(
        temperature=300.0, gm1=gm1, gm2=gm2,
        transfer_input=transfer, transfer_gm1=gm1 * transfer, transfer_gm2=gm2 * transfer,
        zt_frequency=frequency, zt=zt / (1 + 1j * frequency / 1.0),
        hold_output=np.linspace(-3, 3, 61), hold_current=np.linspace(-3, 3, 61) / zt,
        beta={code: beta for code in range(16)},
        fold_noise={}, network_noise={code: 0.0 for code in range(16)},
        supply_frequency=np.array([1e3, 10e6]), sweep_gm1=np.array([gm1, gm1]) + 0j, sweep_gm2=np.array([gm2, gm2]) + 0j,
        supply_input=np.zeros(2, complex), supply_output=np.zeros(2, complex), supply_network=np.zeros(2, complex),
    )
    parameters.update(changes)
    return model.Blocks(**parameters)


def test_design_gain_of_each_code():
    assert [model.design_gain(code) for code in (0b0000, 0b0001, 0b0010, 0b0100, 0b1000, 0b1111)] == [
        20, 50, 100, 200, 30, 320]


def test_gain_with_a_loop_gain_of_99():
    # beta Gm2 Zt0 = 0.01 * 100 uS * 99 Mohm = 99, so the gain is 100 * 99/100
    corner = blocks(zt=99e6)
    assert model.dc_loop_gain(corner, CODE) == pytest.approx(99, rel=1e-4)
    assert model.gain(corner, CODE) == pytest.approx(99.0, rel=1e-4)
    assert model.gain_error_pct(corner, CODE) == pytest.approx(-1.0, abs=1e-3)


def test_gain_follows_the_transconductor_ratio():
    assert model.gain(blocks(gm1=110e-6), CODE) == pytest.approx(110.0, rel=1e-5)
    assert model.gain(blocks(gm2=110e-6), CODE) == pytest.approx(100 / 1.1, rel=1e-5)


def test_linear_transconductors_give_a_straight_line():
    corner = blocks()
    assert model.output_for_input(corner, CODE, 5e-3) == pytest.approx(0.5, rel=1e-5)
    assert model.output_for_input(corner, CODE, -5e-3) == pytest.approx(-0.5, rel=1e-5)
    _, _, deviation = model.linearity(corner, CODE, 10e-3)
    assert np.max(np.abs(deviation)) < 1e-6


def test_compression_of_gm2_alone_bends_the_output_upwards():
    transfer = np.linspace(-0.04, 0.04, 401)
    corner = blocks(transfer_input=transfer, transfer_gm1=100e-6 * transfer,
                    transfer_gm2=100e-6 * 0.02 * np.tanh(transfer / 0.02))
    # Gm2 must be driven harder to match Gm1 at 10 mV, so the gain rises at the ends
    vout = model.output_for_input(corner, CODE, 10e-3)
    expected = 0.02 * math.atanh(10e-3 / 0.02) / 0.01
    assert vout == pytest.approx(expected, rel=1e-4)
    # against the line through both ends, an expanding curve sags towards zero
    vin, _, deviation = model.linearity(corner, CODE, 10e-3)
    quarter = len(vin) // 4
    end = 0.02 * math.atanh(0.5) / 0.01
    sag = (0.02 * math.atanh(vin[quarter] / 0.02) / 0.01 - end * vin[quarter] / 10e-3) / end * 100
    assert deviation[quarter] == pytest.approx(sag, rel=1e-3)
    assert deviation[quarter] > 0 > deviation[-1 - quarter]


def test_noise_sum_of_bridge_fold_current_and_network():
    fold = model.NoiseSource(white=4e-22)
    corner = blocks(fold_noise={"pair": fold}, network_noise={code: 64e-18 for code in range(16)}, gm2=50e-6)
    budget = model.noise_budget(corner, CODE, 20e3)
    assert budget["bridge"] == pytest.approx(4 * model.BOLTZMANN * 300 * 10e3)
    assert budget["pair"] == pytest.approx(4e-22 / 1e-8)
    # the network's 8 nV at Gm2's gates counts against Gm1/Gm2 = 2
    assert math.sqrt(budget["gain network"]) == pytest.approx(4e-9)
    total = math.sqrt(4 * model.BOLTZMANN * 300 * 10e3 + 4e-14 + 16e-18)
    assert model.input_noise(corner, CODE, 20e3) == pytest.approx(total)


def test_flicker_falls_as_one_over_frequency():
    source = model.NoiseSource(white=1.0, flicker=1e3)
    assert source.density(1e3) == pytest.approx(2.0)
    assert source.density(1e4) == pytest.approx(1.1)


def test_chopping_keeps_white_noise_and_moves_flicker():
    white = blocks(fold_noise={"pair": model.NoiseSource(white=1e-20, chopped=True)})
    held = model.input_noise(white, CODE, 100.0)
    assert model.chopped_noise(white, CODE, 100.0)[0] == pytest.approx(held, rel=0.01)

    pink = model.NoiseSource(white=1e-22, flicker=1e-16, chopped=True)
    chopped = blocks(fold_noise={"pair": pink})
    unchopped = blocks(fold_noise={"pair": model.NoiseSource(white=1e-22, flicker=1e-16)})
    assert model.chopped_noise(chopped, CODE, 1.0)[0] < 0.1 * model.chopped_noise(unchopped, CODE, 1.0)[0]


def test_loop_bandwidth_of_a_single_pole():
    # T = 0.01 * 100 uS * 1e10 / (1 + jf) crosses one at 1e4 Hz
    assert model.closed_loop_bandwidth(blocks(zt=1e10), CODE) == pytest.approx(1e4, rel=0.01)


def test_ripple_of_a_fast_and_of_a_slow_loop():
    fast = blocks(zt=1e14)
    assert model.ripple_amplitude(fast, CODE, 100e-6) == pytest.approx(100 * 100e-6, rel=1e-3)
    # bandwidth 1e4 Hz: tau = 15.9 us against a 25 us half period
    slow = blocks(zt=1e10)
    tau = 1 / (2 * math.pi * 1e4)
    assert model.ripple_amplitude(slow, CODE, 100e-6) == pytest.approx(
        100 * 100e-6 * math.tanh(25e-6 / (2 * tau)), rel=0.01)


def test_residual_offset_terms():
    assert model.residual_offset(2e-6, raw_offset=500e-6, duty_error=4e-6) == pytest.approx(2e-6 + 2e-9)
    # 1 fC twice a period at 20 kHz is 40 pA, through 5 kOhm on each side
    assert model.injection_offset(1e-15) == pytest.approx(40e-12 * 10e3)


def test_supply_rejection_held_and_chopped():
    corner = blocks(supply_input=np.array([1e-9, 1e-9], complex))
    assert model.psrr_held_db(corner)[1] == pytest.approx(20 * math.log10(100e-6 / 1e-9))
    network = blocks(supply_network=np.array([1e-4, 1e-4], complex), sweep_gm2=np.array([50e-6, 50e-6], complex))
    assert model.psrr_held_db(network)[1] == pytest.approx(20 * math.log10(100e-6 / 5e-9))
    # chopped, the input stage's ripple is left only by the duty error
    assert model.psrr_chopped_db(corner, duty_error=1e-3)[0] == pytest.approx(20 * math.log10(100e-6 / 1e-12))
    # the output stage's 1 mV a volt through Zt(1 kHz), about 1e12/1e3 ohm
    stage = blocks(supply_output=np.array([1e-3, 1e-3], complex))
    zt = abs(stage.transimpedance(1e3))
    assert model.psrr_chopped_db(stage)[0] == pytest.approx(20 * math.log10(100e-6 * zt / 1e-3))


def test_noise_record_has_the_model_density():
    corner = blocks(fold_noise={"pair": model.NoiseSource(white=1e-22, chopped=True)})
    rate = 200e3
    record = model.noise_record(corner, CODE, 2.0, rate, seed=3)
    frequency, density = model.welch_density(record, rate, 4096)
    band = (frequency > 100) & (frequency < 5e3)
    expected = model.input_noise(corner, CODE, 1e3)
    assert np.mean(density[band] ** 2) == pytest.approx(expected ** 2, rel=0.05)


def test_welch_density_of_a_known_white_record():
    rate = 1e3
    record = np.random.default_rng(5).standard_normal(200_000)
    frequency, density = model.welch_density(record, rate, 1024)
    # unit variance spread over 0 to rate/2
    assert np.mean(density[5:-5] ** 2) == pytest.approx(2 / rate, rel=0.03)


def test_ripple_record_swings_as_the_ripple_amplitude():
    # bandwidth 1e5 Hz, so the square wave settles to 1 - 2e-5 of +-G Vos
    corner = blocks(zt=1e11)
    record = model.ripple_record(corner, CODE, 100e-6, 1e-3, 20e6)
    peak = model.ripple_amplitude(corner, CODE, 100e-6)
    assert peak == pytest.approx(0.01, rel=1e-3)
    assert np.max(record[len(record) // 2:]) == pytest.approx(peak, rel=0.01)
    assert np.min(record[len(record) // 2:]) == pytest.approx(-peak, rel=0.01)


def test_parameters_survive_a_file(tmp_path):
    corner = blocks(fold_noise={"pair": model.NoiseSource(white=1e-22, flicker=1e-18, chopped=True)},
                    supply_input=np.array([1e-9 + 2e-9j, 3e-9j]))
    model.save_blocks(corner, tmp_path / "parameters.json")
    again = model.load_blocks(tmp_path / "parameters.json")
    assert model.gain(again, CODE) == model.gain(corner, CODE)
    assert model.input_noise(again, CODE, 20e3) == model.input_noise(corner, CODE, 20e3)
    assert np.array_equal(again.supply_input, corner.supply_input)
    assert again.fold_noise["pair"].chopped


def test_output_stage_hold_current_takes_its_share():
    # the stage needs vout/99 Mohm, so the output is 99 times 5 mV, not 100
    corner = blocks(zt=99e6)
    assert model.output_for_input(corner, CODE, 5e-3) == pytest.approx(0.495, rel=1e-4)
    # a stage that needs four times the current above 1 V bends the output down there
    output = np.linspace(-3, 3, 601)
    needed = output / 99e6 * np.where(np.abs(output) > 1, 4, 1)
    bent = blocks(zt=99e6, hold_output=output, hold_current=needed)
    assert model.output_for_input(bent, CODE, 2e-3) == pytest.approx(0.198, rel=1e-3)
    assert model.output_for_input(bent, CODE, 12e-3) == pytest.approx(1.2e-6 / (1e-6 + 4 / 99e6), rel=1e-3)
