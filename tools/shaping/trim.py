"""Production trim: pick the peaking-time code from one measured pulse."""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waveform import WaveformError

TARGET_TP = 1.00e-6
CODES = 16


@dataclass(frozen=True)
class TrimTable:
    """Nominal peaking time per code for one gain."""

    gain: str
    tp: tuple

    def __post_init__(self):
        if len(self.tp) != CODES:
            raise WaveformError(f"{self.gain} table has {len(self.tp)} codes, not {CODES}")
        values = np.asarray(self.tp, dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise WaveformError(f"{self.gain} table has a non-positive peaking time")
        if np.any(np.diff(values) <= 0):
            raise WaveformError(f"{self.gain} table does not rise with the code")

    @classmethod
    def load(cls, path, gain):
        """Read the `gain` column of a code,hg,lg table in seconds."""
        path = Path(path)
        if not path.is_file():
            raise WaveformError(f"{path}: no such trim table")
        with path.open(newline="") as handle:
            rows = [row for row in csv.DictReader(_data_lines(handle))]
        if not rows or gain not in rows[0]:
            raise WaveformError(f"{path}: no column {gain!r}")
        try:
            by_code = {int(row["code"]): float(row[gain]) for row in rows}
        except (KeyError, TypeError, ValueError) as error:
            raise WaveformError(f"{path}: unreadable row ({error})") from None
        if sorted(by_code) != list(range(CODES)):
            raise WaveformError(f"{path}: codes are not 0 to {CODES - 1}")
        return cls(gain=gain, tp=tuple(by_code[code] for code in range(CODES)))


def predicted_tp(measured_tp, default_code, table):
    """Peaking time at every code, scaled from one pulse at the default code."""
    _check_code(default_code)
    if not np.isfinite(measured_tp) or measured_tp <= 0:
        raise WaveformError(f"measured peaking time {measured_tp!r} is not positive")
    nominal = np.asarray(table.tp, dtype=float)
    return measured_tp * nominal / nominal[default_code]


def pick_code(measured_tp, default_code, table, target=TARGET_TP):
    """Code whose predicted peaking time is nearest the target (lower code on a tie)."""
    error = np.abs(predicted_tp(measured_tp, default_code, table) - target)
    return int(np.argmin(error))


def _check_code(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise WaveformError(f"code {code!r} is outside 0 to {CODES - 1}")


def _data_lines(handle):
    for line in handle:
        if line.strip() and not line.startswith("#"):
            yield line
