import numpy as np
import pytest

from akarel import model, records
from akarel.measure import MeasurementError
from akarel.plots import printed


def test_line_amplitude_of_a_known_sine():
    rate = records.RATE
    time = np.arange(2 ** 18) / rate
    wave = 3e-4 * np.sin(2 * np.pi * model.CHOPPER_FREQUENCY * time) + 1e-4 * np.sin(
        2 * np.pi * 3 * model.CHOPPER_FREQUENCY * time)
    frequency, density = model.welch_density(wave, rate, 2 ** 14)
    assert records.harmonic(frequency, density, 1) == pytest.approx(3e-4, rel=0.02)
    assert records.harmonic(frequency, density, 3) == pytest.approx(1e-4, rel=0.02)


def test_band_density_of_a_flat_spectrum():
    frequency = np.linspace(0, 1e3, 10001)
    density = np.full(frequency.shape, 5e-9)
    density[(frequency > 95) & (frequency < 105)] = 0
    assert records.band_density(frequency, np.full(frequency.shape, 5e-9), 10.0) == pytest.approx(5e-9)
    assert records.band_density(frequency, density, 100.0) < 5e-9


def test_drift_of_a_step_between_seconds():
    noise = np.zeros(int(records.RECORD_SECONDS * records.RATE))
    noise[int(records.RATE) * 10:] = 2e-8
    peak, sigma = records.drift(noise)
    assert peak == pytest.approx(2e-8)
    assert sigma == pytest.approx(2e-8 * np.sqrt(10 / 60 * 50 / 60))


def test_printed_figure_and_a_missing_one(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("in_nv = 33.5\ntransistor_in_nv = 33.6\n")
    assert printed(log, "transistor_in_nv") == pytest.approx(33.6)
    with pytest.raises(MeasurementError, match="no figure"):
        printed(log, "gain")
    with pytest.raises(FileNotFoundError):
        printed(tmp_path / "absent.log", "in_nv")
