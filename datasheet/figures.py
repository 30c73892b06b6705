"""Measurements for the datasheet runs: CSA step, peaks of a pulse train, baseline drift, rate limits."""

import numpy as np

from shaping import WaveformError, measure_pulse
from shaping.waveform import checked_record

# each pulse of a train is measured from this long before its arrival
GUARD = 0.2e-6


def csa_step(time, csa, arrival, delay=0.3e-6, window=None):
    """Fall of the CSA output from its level before the charge to its level `delay` after it, in V.

    The level before is the mean of the whole record up to the charge, or of its last `window`.
    """
    time, csa = checked_record(time, csa, least=3)
    before = time < arrival
    if window is not None:
        before &= time >= arrival - window
    if np.count_nonzero(before) < 2:
        raise WaveformError(f"fewer than two samples before the charge at {arrival:g} s")
    moment = arrival + delay
    if moment > time[-1]:
        raise WaveformError(f"the record ends before {moment:g} s")
    return float(np.mean(csa[before]) - np.interp(moment, time, csa))


def train_peaks(time, out, arrivals):
    """Peak of each pulse of a train above the level before the first one, and the level before each pulse.

    Each pulse is measured between its own arrival and the next one, so the last
    pulse needs a record that runs on past its peak.
    """
    time, out = checked_record(time, out, least=3)
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size < 1 or np.any(np.diff(arrivals) <= 0):
        raise WaveformError("arrivals must rise")
    if arrivals[-1] >= time[-1]:
        raise WaveformError("the record ends before the last pulse")
    first = time < arrivals[0]
    if np.count_nonzero(first) < 2:
        raise WaveformError("fewer than two samples before the first pulse")
    baseline = float(np.mean(out[first]))

    peaks, levels = [], []
    ends = list(arrivals[1:]) + [time[-1] + 1]
    for start, end in zip(arrivals, ends):
        keep = (time >= start - GUARD) & (time < end)
        figures = measure_pulse(time[keep], out[keep], start)
        levels.append(float(np.interp(start, time, out)) - baseline)
        peaks.append(figures.peak + figures.baseline - baseline)
    return np.array(peaks), np.array(levels), baseline


def within(peaks, levels, peak_share=0.01, level_limit=10e-3):
    """True when every peak is within peak_share of the first and every level within level_limit of zero."""
    peaks = np.asarray(peaks, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if peaks.size < 2 or levels.size != peaks.size:
        raise WaveformError("a train needs at least two pulses and one level for each")
    if not peaks[0] > 0:
        raise WaveformError(f"first peak {peaks[0]:g} V is not positive")
    worst_peak = float(np.max(np.abs(peaks / peaks[0] - 1)))
    worst_level = float(np.max(np.abs(levels)))
    return worst_peak <= peak_share and worst_level <= level_limit


def highest_passing(values, passes):
    """Largest value that passes with every smaller value passing too, or None when the smallest fails."""
    values = list(values)
    passes = list(passes)
    if not values or len(values) != len(passes):
        raise WaveformError("one verdict for each value is needed")
    order = np.argsort(values)
    best = None
    for index in order:
        if not passes[index]:
            break
        best = values[index]
    return best


def tail_time(time, out, arrival, share=0.01, level_limit=10e-3):
    """Time from the arrival after which out stays within share of its peak and level_limit of its baseline.

    A second pulse that arrives later than this sits on less than that much of the first one's tail.
    """
    time, out = checked_record(time, out, least=3)
    pulse = measure_pulse(time, out, arrival)
    bound = min(share * pulse.peak, level_limit)
    late = time > pulse.peak_time
    outside = np.flatnonzero(late & (np.abs(out - pulse.baseline) > bound))
    if not outside.size:
        return float(pulse.peak_time - arrival)
    if outside[-1] == time.size - 1:
        raise WaveformError("the record ends before the tail is within its bound")
    return float(time[outside[-1] + 1] - arrival)
