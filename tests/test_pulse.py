from pathlib import Path

import numpy as np
import pytest

from shaping import WaveformError, measure_pulse, read_wrdata

CASES = Path(__file__).parent / "cases"
ARRIVAL = 0.5e-6
TAU = 0.97e-6
GAIN = 0.615
BASELINE = 0.418


def crrc(time, gain=GAIN, tau=TAU, arrival=ARRIVAL, baseline=BASELINE):
    x = np.clip((time - arrival) / tau, 0, None)
    return baseline + gain * x * np.exp(1 - x)


def test_analytic_pulse_from_file():
    wave = read_wrdata(CASES / "crrc_pulse.txt")
    figures = measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)
    assert figures.baseline == pytest.approx(BASELINE, abs=1e-6)
    assert figures.peak == pytest.approx(GAIN, rel=1e-3)
    assert figures.peaking_time == pytest.approx(TAU, rel=5e-3)


@pytest.mark.parametrize("tau", [0.5e-6, 1.0e-6, 2.0e-6])
def test_peaking_time_follows_tau(tau):
    time = np.linspace(0, 10e-6, 4001)
    figures = measure_pulse(time, crrc(time, tau=tau), ARRIVAL)
    assert figures.peaking_time == pytest.approx(tau, rel=3e-3)


def test_gain_doubles_peak():
    time = np.linspace(0, 6e-6, 2001)
    single = measure_pulse(time, crrc(time), ARRIVAL).peak
    double = measure_pulse(time, crrc(time, gain=2 * GAIN), ARRIVAL).peak
    assert double / single == pytest.approx(2, rel=1e-3)


def test_arrival_is_the_reference_edge():
    time = np.linspace(0, 6e-6, 2001)
    late = measure_pulse(time, crrc(time, arrival=1.0e-6), 1.0e-6)
    assert late.peaking_time == pytest.approx(TAU, rel=5e-3)
    assert late.peak_time == pytest.approx(1.0e-6 + TAU, rel=5e-3)


def test_negative_pulse_is_refused():
    time = np.linspace(0, 6e-6, 2001)
    with pytest.raises(WaveformError, match="no positive pulse"):
        measure_pulse(time, 2 * BASELINE - crrc(time), ARRIVAL)


def test_truncated_record_is_refused():
    wave = read_wrdata(CASES / "crrc_truncated.txt")
    with pytest.raises(WaveformError, match="before the pulse has passed its peak"):
        measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)


def test_no_baseline_samples_is_refused():
    time = np.linspace(ARRIVAL, 6e-6, 2001)
    with pytest.raises(WaveformError, match="before the arrival"):
        measure_pulse(time, crrc(time), ARRIVAL)


def test_garbled_file_is_refused():
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(CASES / "crrc_garbled.txt")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_wrdata(tmp_path / "absent.txt")


def test_file_without_header_is_refused(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 0.4\n1e-9 0.4\n2e-9 0.4\n")
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(path)


def test_short_row_is_refused(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(out)\n0 0.4\n1e-9\n2e-9 0.4\n3e-9 0.4\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path)


@pytest.mark.parametrize("step", [20e-9, 100e-9])
def test_coarse_record_keeps_peak_and_time(step):
    time = np.arange(0, 6e-6, step)
    figures = measure_pulse(time, crrc(time), ARRIVAL)
    assert figures.peak == pytest.approx(GAIN, rel=1e-4)
    assert figures.peaking_time == pytest.approx(TAU, rel=1e-4)
