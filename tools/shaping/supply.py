"""Supply-step response and supply-to-charge transfer of the channel."""

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, checked_record

# The step's own pulse counts as over this long after its extreme, as in the repeat bench
PULSE_SPAN = 20e-6
BASELINE_SPAN = 10e-6

# A supply noise of sqrt(3) times the own output noise makes the total twice the own
DOUBLING = np.sqrt(3.0)


@dataclass(frozen=True)
class StepFigures:
    baseline: float
    extreme: float
    extreme_time: float
    excursion: float
    excursion_time: float
    shift: float
    rise: float
    rise_time: float


def step_response(time, value, step_at, until):
    """Out around a supply step at `step_at`, up to `until` (the next event or the record's end).

    The baseline is the mean over the BASELINE_SPAN before the step. The extreme is the
    signed largest excursion from it within PULSE_SPAN of the step. The excursion is the
    largest one from PULSE_SPAN after the extreme until `until`, signed, and the shift is
    the mean over the last BASELINE_SPAN before `until`, less the baseline. The rise is the
    largest excursion of hit polarity (out above that final level) in the same span, or 0.
    """
    time, value = checked_record(time, value)
    if until <= step_at + PULSE_SPAN + BASELINE_SPAN:
        raise WaveformError("the window after the step is too short to see its pulse pass")
    if time[-1] + 1.5 * (time[-1] - time[-2]) < until:
        raise WaveformError(f"the record ends at {time[-1]:g} s, before {until:g} s")

    if time[0] > step_at - BASELINE_SPAN:
        raise WaveformError(f"the record starts at {time[0]:g} s, too late for a baseline before the step")
    before = (time >= step_at - BASELINE_SPAN) & (time < step_at)
    if np.count_nonzero(before) < 2:
        raise WaveformError(f"fewer than two samples before the step at {step_at:g} s")
    baseline = float(np.mean(value[before]))

    pulse = (time >= step_at) & (time < step_at + PULSE_SPAN)
    if np.count_nonzero(pulse) < 3:
        raise WaveformError("fewer than three samples in the step's pulse")
    signed = value[pulse] - baseline
    top = int(np.argmax(np.abs(signed)))
    extreme, extreme_time = float(signed[top]), float(time[pulse][top])

    quiet = (time >= extreme_time + PULSE_SPAN) & (time < until)
    if np.count_nonzero(quiet) < 10:
        raise WaveformError("fewer than ten samples after the step's pulse")
    after = value[quiet] - baseline
    largest = int(np.argmax(np.abs(after)))

    tail = (time >= until - BASELINE_SPAN) & (time < until)
    shift = float(np.mean(value[tail])) - baseline
    highest = int(np.argmax(after))
    return StepFigures(
        baseline=baseline,
        extreme=extreme,
        extreme_time=extreme_time,
        excursion=float(after[largest]),
        excursion_time=float(time[quiet][largest]),
        shift=shift,
        rise=max(float(after[highest]) - shift, 0.0),
        rise_time=float(time[quiet][highest]),
    )


def band_return(time, value, low, high, start):
    """Time from `start` until `value` is inside low..high for the rest of the record.

    Returns None when the record ends outside the band.
    """
    time, value = checked_record(time, value)
    if low >= high:
        raise WaveformError("the band is empty")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise WaveformError(f"fewer than two samples after {start:g} s")
    outside = np.flatnonzero(after & ((value < low) | (value > high)))
    if not outside.size:
        return 0.0
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1] - start)


def _check_sweep(frequency, *gains):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise WaveformError("the sweep needs at least three frequencies")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveformError("frequencies must be positive and rising")
    checked = []
    for gain in gains:
        gain = np.asarray(gain, dtype=complex)
        if gain.shape != frequency.shape:
            raise WaveformError("a transfer and its frequencies differ in length")
        if not np.all(np.isfinite(gain)):
            raise WaveformError("non-finite transfer")
        checked.append(gain)
    return frequency, checked


def charge_per_volt(frequency, supply_gain, input_gain):
    """Equivalent input charge per volt of supply (C/V, complex), from out/vdd and out/i_in.

    out/i_in times j*2*pi*f is out per coulomb, so out/vdd over it is the charge that a
    volt of supply puts on the input at that frequency.
    """
    frequency, (supply_gain, input_gain) = _check_sweep(frequency, supply_gain, input_gain)
    per_charge = input_gain * 2j * np.pi * frequency
    if np.any(per_charge == 0):
        raise WaveformError("out per input charge is zero at some frequency")
    return supply_gain / per_charge


def doubling_density(frequency, supply_gain, output_noise):
    """White supply noise (V/sqrt(Hz)) whose output noise is sqrt(3) times `output_noise` (V rms)."""
    frequency, (supply_gain,) = _check_sweep(frequency, supply_gain)
    if not np.isfinite(output_noise) or output_noise <= 0:
        raise WaveformError(f"output noise {output_noise} is not positive")
    power = float(np.trapezoid(np.abs(supply_gain) ** 2, frequency))
    if power <= 0:
        raise WaveformError("out does not respond to the supply")
    return DOUBLING * output_noise / np.sqrt(power)
