import numpy as np
import pytest

from shaping import WaveformError
from shaping.model_fit import crrc_step, csa_impulse, fit_csa, fit_noise, fit_shaper

ARRIVAL = 1e-6
TIME = np.linspace(0, 8e-6, 3201)


def shaper_record(gain=5.5, tau=0.85e-6, lag=40e-9, step=-0.4, edge=100e-9, level=0.42):
    return level + crrc_step(TIME - ARRIVAL, gain, tau, lag, step, edge)


def csa_record(gain=10e-3, charge=40e-15, rise=45e-9, loss=0.09, recover=1e-6, decay=300e-6, level=1.3):
    return level + csa_impulse(TIME - ARRIVAL, gain, charge, rise, loss, recover, decay)


def test_crrc_peaks_at_g_over_e_at_tau():
    moments = np.linspace(0, 5e-6, 5001)
    response = crrc_step(moments, 5.0, 1e-6, 1e-12, -0.1)
    assert np.max(response) == pytest.approx(5.0 * 0.1 / np.e, rel=1e-3)
    assert moments[np.argmax(response)] == pytest.approx(1e-6, rel=5e-3)


def test_csa_step_falls_by_gain_times_charge():
    moments = np.linspace(0, 5e-6, 5001)
    response = csa_impulse(moments, 10e-3, 20e-15, 10e-9, 0.0, 1e-6, 1.0)
    assert response[-1] == pytest.approx(-0.2, rel=1e-3)


@pytest.mark.parametrize("gain,tau", [(5.5, 0.85e-6), (4.0, 0.6e-6), (6.5, 1.3e-6)])
def test_shaper_fit_recovers_gain_and_tau(gain, tau):
    fit = fit_shaper(TIME, shaper_record(gain, tau), ARRIVAL, -0.4, 100e-9)
    assert fit.gain == pytest.approx(gain, rel=0.01)
    assert fit.tau == pytest.approx(tau, rel=0.01)


def test_swapped_step_sign_leaves_a_large_misfit():
    fit = fit_shaper(TIME, shaper_record(), ARRIVAL, 0.4, 100e-9)
    assert fit.rms_error > 0.3


@pytest.mark.parametrize("gain,loss", [(10e-3, 0.09), (2e-3, 0.02)])
def test_csa_fit_recovers_gain_and_loss(gain, loss):
    fit = fit_csa(TIME, csa_record(gain=gain, loss=loss), ARRIVAL, 40e-15)
    assert fit.gain == pytest.approx(gain, rel=0.01)
    assert fit.loss == pytest.approx(loss, abs=0.01)
    assert fit.rms_error < 0.01


def test_csa_fit_needs_a_falling_step():
    rising = 2 * 1.3 - csa_record()
    with pytest.raises(WaveformError):
        fit_csa(TIME, rising, ARRIVAL, 40e-15)


def test_truncated_record_fails():
    short = TIME < 3e-6
    with pytest.raises(WaveformError):
        fit_csa(TIME[short], csa_record()[short], ARRIVAL, 40e-15)


def test_garbled_record_fails():
    garbled = shaper_record()
    garbled[500] = np.nan
    with pytest.raises(WaveformError):
        fit_shaper(TIME, garbled, ARRIVAL, -0.4, 100e-9)


def test_noise_fit_recovers_known_weights():
    frequency = np.logspace(1, 9, 161)
    units = {
        "white": 1.0 / (1 + (frequency / 1e6) ** 2),
        "flicker": 1e3 / frequency / (1 + (frequency / 1e6) ** 2),
        "parallel": 1e10 / frequency**2 / (1 + (frequency / 1e6) ** 2),
    }
    measured = 3 * units["white"] + 0.5 * units["flicker"] + 2 * units["parallel"]
    weights = fit_noise(frequency, measured, units)
    assert weights["white"] == pytest.approx(3, rel=1e-3)
    assert weights["flicker"] == pytest.approx(0.5, rel=1e-3)
    assert weights["parallel"] == pytest.approx(2, rel=1e-3)


def test_noise_fit_rejects_a_zero_spectrum():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(WaveformError):
        fit_noise(frequency, np.zeros_like(frequency), {"white": np.ones_like(frequency)})
