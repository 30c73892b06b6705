"""Integral nonlinearity of peak against charge."""

import numpy as np
from scipy.stats import linregress

from .waveform import WaveformError


def inl_percent(charges, peaks, full_scale):
    """Worst deviation from a least-squares line with offset, in % of full scale."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or charges.ndim != 1:
        raise WaveformError("charges and peaks must be one-dimensional and of equal length")
    if charges.size < 3:
        raise WaveformError(f"INL needs at least three points, got {charges.size}")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise WaveformError("non-finite charge or peak")
    if np.unique(charges).size != charges.size:
        raise WaveformError("repeated charge")
    if full_scale <= 0:
        raise WaveformError("full scale must be positive")

    line = linregress(charges, peaks)
    slope, offset = line.slope, line.intercept
    if slope <= 0:
        raise WaveformError("peak does not rise with charge")
    residual = peaks - (slope * charges + offset)
    return float(100 * np.max(np.abs(residual)) / full_scale)
