"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform or figure set that cannot be measured."""


class NoPulseError(WaveformError):
    """A well-formed record that holds no complete pulse."""


def checked_record(time, value, least=1):
    """Time and value as float arrays of one record, or a WaveformError."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise WaveformError("time and value must be one-dimensional and of equal length")
    if time.size < least:
        raise WaveformError(f"fewer than {least} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not rise")
    return time, value


def read_wrdata(path):
    """Return {vector name: array} from an ngspice wrdata file.

    The file must start with a header of vector names (set wr_vecnames) and
    share one scale column (set wr_singlescale). Lines starting with # are
    skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [
        line
        for line in path.read_text(errors="replace").splitlines()
        if not line.lstrip().startswith("#")
    ]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WaveformError(f"{path}: no header of vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns where the header has {len(names)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: only {len(rows)} samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: the scale column {names[0]} does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
