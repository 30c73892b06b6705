"""Pulse measurement and production trim for the retuned-shaper channel."""

from .waveform import NoPulseError, WaveformError, read_wrdata
from .pulse import PulseFigures, measure_pulse
from .linearity import inl_percent
from .trim import TrimTable, pick_code, predicted_tp

__all__ = [
    "NoPulseError",
    "WaveformError",
    "read_wrdata",
    "PulseFigures",
    "measure_pulse",
    "inl_percent",
    "TrimTable",
    "pick_code",
    "predicted_tp",
]
