"""Fits of the channel model's parameters to block waveforms and noise spectra."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls
from scipy.signal import lti, lsim

from .waveform import WaveformError, checked_record

FEMTO = 1e15


@dataclass(frozen=True)
class CsaFit:
    gain: float  # V per fC, positive for the falling step
    rise: float
    loss: float
    recover: float
    decay: float
    rms_error: float


@dataclass(frozen=True)
class ShaperFit:
    gain: float
    tau: float
    lag: float
    rms_error: float


def _response(numerator, denominator, time, impulse, edge=0.0):
    """Impulse or ramped-step response of a rational transfer at the given times (0 before time 0)."""
    time = np.asarray(time, dtype=float)
    result = np.zeros_like(time)
    if not np.any(time > 0):
        return result
    # lsim wants an even grid, so solve on one and interpolate
    grid = np.linspace(0.0, float(np.max(time)), 4001)
    system = lti(numerator, denominator)
    if impulse:
        _, response = system.impulse(T=grid)
    else:
        drive = np.clip(grid / edge, 0.0, 1.0) if edge > 0 else np.ones_like(grid)
        _, response, _ = lsim(system, drive, grid)
    inside = time >= 0
    result[inside] = np.interp(time[inside], grid, response)
    return result


def csa_transfer(gain, rise, loss, recover, decay):
    """Charge to CSA output: the decay of the held charge, a share `loss` that is recovered
    with `recover`, and the rise. Output in V per C."""
    numerator = np.polymul([-gain * FEMTO * decay], [recover * (1 - loss), 1.0])
    denominator = np.polymul(np.polymul([decay, 1.0], [recover, 1.0]), [rise, 1.0])
    return numerator, denominator


def csa_impulse(time, gain, charge, rise, loss, recover, decay):
    """CSA output change after a charge impulse at time 0."""
    numerator, denominator = csa_transfer(gain, rise, loss, recover, decay)
    return charge * _response(numerator, denominator, time, impulse=True)


def crrc_step(time, gain, tau, lag, step, edge=0.0):
    """Output change of G s tau / ((1 + s tau)^2 (1 + s lag)) after an input step with a linear
    edge; it inverts."""
    denominator = np.polymul(np.polymul([tau, 1.0], [tau, 1.0]), [lag, 1.0])
    return step * _response([-gain * tau, 0.0], denominator, time, impulse=False, edge=edge)


def _checked(time, value, arrival, span):
    time, value = checked_record(time, value)
    before = time < arrival
    inside = (time >= arrival) & (time <= arrival + span)
    if np.count_nonzero(before) < 2:
        raise WaveformError("fewer than two samples before the arrival")
    if time[-1] < arrival + span:
        raise WaveformError(f"record ends {arrival + span - time[-1]:.3g} s short of the fit window")
    return float(np.mean(value[before])), time[inside] - arrival, value[inside]


def fit_csa(time, value, arrival, charge, span=6e-6):
    """Gain, rise, recovered loss and decay of the CSA output after an exact charge at `arrival`."""
    if charge <= 0:
        raise WaveformError("charge must be positive")
    level, moments, samples = _checked(time, value, arrival, span)
    change = samples - level
    deepest = -float(np.min(change))
    if deepest < 1e-3:
        raise WaveformError(f"no falling step: largest fall {deepest:.3g} V")
    guess = [deepest / (charge * FEMTO), 20e-9, 0.1, 0.5e-6, 300e-6]
    low = [1e-6, 1e-10, 0.0, 1e-8, 10e-6]
    high = [1.0, 1e-6, 0.9, 20e-6, 10e-3]

    def residual(params):
        return csa_impulse(moments, params[0], charge, *params[1:]) - change

    found = least_squares(residual, guess, bounds=(low, high),
                          x_scale=[guess[0], 1e-8, 0.1, 1e-7, 1e-4])
    if not found.success:
        raise WaveformError(f"CSA fit did not converge: {found.message}")
    gain, rise, loss, recover, decay = (float(value) for value in found.x)
    rms = float(np.sqrt(np.mean(found.fun**2)))
    return CsaFit(gain=gain, rise=rise, loss=loss, recover=recover, decay=decay, rms_error=rms / deepest)


def fit_shaper(time, value, arrival, step, edge=0.0, span=None):
    """Gain, time constant and lag of the shaper from its response to an input step.

    The fit runs to 1.6 times the peak time unless `span` is given: the shaper's late
    tail falls faster than a CR-RC, and a fit that follows it misplaces the peak.
    """
    if step == 0:
        raise WaveformError("step must not be zero")
    if span is None:
        level, _, _ = _checked(time, value, arrival, 0.0)
        later = np.asarray(time, dtype=float) >= arrival
        change = np.abs(np.asarray(value, dtype=float)[later] - level)
        span = 1.6 * float(np.asarray(time, dtype=float)[later][np.argmax(change)] - arrival)
    level, moments, samples = _checked(time, value, arrival, span)
    change = samples - level
    top = float(np.max(np.abs(change)))
    if top < 1e-3:
        raise WaveformError(f"no pulse: largest excursion {top:.3g} V")
    peak_time = float(moments[np.argmax(np.abs(change))])
    guess = [np.e * top / abs(step), max(peak_time, 1e-8), 10e-9]

    def residual(params):
        return crrc_step(moments, params[0], params[1], params[2], step, edge) - change

    found = least_squares(residual, guess, bounds=([0.1, 1e-8, 1e-10], [100.0, 1e-4, 1e-6]),
                          x_scale=[guess[0], guess[1], 1e-8])
    if not found.success:
        raise WaveformError(f"shaper fit did not converge: {found.message}")
    rms = float(np.sqrt(np.mean(found.fun**2)))
    return ShaperFit(gain=float(found.x[0]), tau=float(found.x[1]), lag=float(found.x[2]),
                     rms_error=rms / top)


def fit_noise(frequency, measured, unit_spectra, band=(1e3, 1e7)):
    """Non-negative weights of unit noise sources whose sum matches a measured spectrum.

    `measured` and every entry of `unit_spectra` are power densities on the same
    frequencies. The fit weighs each frequency by the measured value, so it matches
    in relative terms across the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < len(unit_spectra) + 2:
        raise WaveformError("too few frequencies inside the noise fit band")
    if not np.all(measured[inside] > 0):
        raise WaveformError("measured noise is not positive inside the band")
    columns = []
    for name, spectrum in unit_spectra.items():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != frequency.shape or not np.all(np.isfinite(spectrum)):
            raise WaveformError(f"unit spectrum {name} does not match the frequencies")
        columns.append(spectrum[inside] / measured[inside])
    weights, _ = nnls(np.array(columns).T, np.ones(np.count_nonzero(inside)))
    return dict(zip(unit_spectra, (float(weight) for weight in weights)))
