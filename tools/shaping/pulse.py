"""Baseline, peak and peaking time of a unipolar shaped pulse."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .waveform import NoPulseError, WaveformError, checked_record

# A record counts as truncated unless it falls this far below its peak afterwards
MIN_FALL = 0.02


@dataclass(frozen=True)
class PulseFigures:
    baseline: float
    peak: float
    peaking_time: float
    peak_time: float


def measure_pulse(time, value, arrival, min_peak=1e-3):
    """Measure a positive pulse whose charge arrives at `arrival`.

    The baseline is the mean before the arrival, the peak is taken above it,
    and the peaking time runs from the arrival to the peak.
    """
    time, value = checked_record(time, value)

    before = time < arrival
    if np.count_nonzero(before) < 2:
        raise WaveformError(f"fewer than two samples before the arrival at {arrival:g} s")
    baseline = float(np.mean(value[before]))

    after = np.flatnonzero(time >= arrival)
    if after.size < 3:
        raise WaveformError("fewer than three samples after the arrival")
    signal = value[after] - baseline
    top = int(np.argmax(signal))
    largest = float(signal[top])
    if largest < min_peak:
        raise NoPulseError(
            f"no positive pulse: largest excursion {largest:.3g} V is under {min_peak:g} V"
        )
    if top == signal.size - 1 or np.min(signal[top:]) > (1 - MIN_FALL) * largest:
        raise NoPulseError("record ends before the pulse has passed its peak")

    peak_time, peak = _vertex(time[after], signal, top)
    return PulseFigures(
        baseline=baseline,
        peak=peak,
        peaking_time=peak_time - arrival,
        peak_time=peak_time,
    )


def _vertex(time, signal, top):
    """Refine the sampled maximum with a cubic spline through the flat top."""
    largest = signal[top]
    low = top
    while low > 0 and signal[low - 1] >= 0.995 * largest:
        low -= 1
    high = top
    while high < signal.size - 1 and signal[high + 1] >= 0.995 * largest:
        high += 1
    low, high = max(low - 2, 0), min(high + 2, signal.size - 1)
    if high - low < 3:
        return float(time[top]), float(largest)

    spline = CubicSpline(time[low : high + 1], signal[low : high + 1])
    candidates = [float(time[top])]
    candidates += [float(root) for root in spline.derivative().roots(extrapolate=False)]
    values = [float(spline(moment)) for moment in candidates]
    best = int(np.argmax(values))
    return candidates[best], values[best]
