import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))

from figures import csa_step, highest_passing, tail_time, train_peaks, within  # noqa: E402
from shaping import WaveformError  # noqa: E402
from tables import figures  # noqa: E402

TAU = 1e-6


def crrc(time, arrival, peak):
    x = np.clip((time - arrival) / TAU, 0, None)
    return peak * x * np.exp(1 - x)


def test_csa_step_is_the_fall_after_the_charge():
    time = np.linspace(0, 3e-6, 3001)
    csa = 1.3 - 0.4 * (time >= 1e-6)
    assert csa_step(time, csa, 1e-6) == pytest.approx(0.4, abs=1e-9)
    assert csa_step(time, 2.6 - csa, 1e-6) == pytest.approx(-0.4, abs=1e-9)


def test_csa_step_window_ignores_earlier_pulses():
    time = np.linspace(0, 10e-6, 10001)
    csa = 1.3 - 0.4 * (time >= 1e-6) - 0.3 * (time >= 5e-6)
    assert csa_step(time, csa, 5e-6, window=0.2e-6) == pytest.approx(0.3, abs=1e-9)
    assert csa_step(time, csa, 5e-6) == pytest.approx(0.38, abs=2e-3)


def test_csa_step_needs_the_record_after_the_charge():
    time = np.linspace(0, 1.1e-6, 1101)
    with pytest.raises(WaveformError):
        csa_step(time, np.ones_like(time), 1e-6)


def test_train_peaks_sees_pile_up():
    time = np.linspace(0, 12e-6, 12001)
    arrivals = [1e-6, 5e-6]
    out = 0.42 + crrc(time, arrivals[0], 0.8) + crrc(time, arrivals[1], 0.8)
    peaks, levels, baseline = train_peaks(time, out, arrivals)
    assert baseline == pytest.approx(0.42)
    assert peaks[0] == pytest.approx(0.8, rel=1e-3)
    assert peaks[1] > 1.05 * peaks[0]
    assert levels[1] == pytest.approx(0.8 * 4 * np.exp(-3), rel=1e-3)
    assert not within(peaks, levels)


def test_train_peaks_far_apart_pass():
    time = np.linspace(0, 60e-6, 30001)
    arrivals = [1e-6, 31e-6]
    out = 0.42 + crrc(time, arrivals[0], 0.8) + crrc(time, arrivals[1], 0.8)
    peaks, levels, _ = train_peaks(time, out, arrivals)
    assert within(peaks, levels)
    assert not within(peaks * [1, 0.98], levels)
    assert not within(peaks, levels + [0, 0.011])


def test_train_needs_its_last_pulse_in_the_record():
    time = np.linspace(0, 6e-6, 6001)
    with pytest.raises(WaveformError):
        train_peaks(time, 0.42 + crrc(time, 1e-6, 0.8), [1e-6, 7e-6])


def test_tail_time_of_a_crrc_pulse():
    time = np.linspace(0, 40e-6, 40001)
    out = 0.42 + crrc(time, 1e-6, 0.8)
    # x exp(1 - x) falls to 0.01 at x = 7.64 and to 0.005 at x = 8.43
    assert tail_time(time, out, 1e-6) == pytest.approx(7.638e-6, rel=2e-3)
    # a 10 mV bound is tighter than 1% of 2 V
    out = 0.42 + crrc(time, 1e-6, 2.0)
    assert tail_time(time, out, 1e-6) == pytest.approx(8.430e-6, rel=2e-3)


def test_tail_time_fails_on_a_truncated_record():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(WaveformError):
        tail_time(time, 0.42 + crrc(time, 1e-6, 0.8), 1e-6)


def test_highest_passing_in_either_order():
    assert highest_passing([50, 20, 10, 5], [False, False, True, True]) == 10
    assert highest_passing([5, 10, 20, 50], [True, True, False, False]) == 10
    assert highest_passing([50, 20], [False, False]) is None
    with pytest.raises(WaveformError):
        highest_passing([50, 20], [False])


def test_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code_hg = 6\n# note\npeak_mv_fc_hg_trimmed = 21.42\nmeas x = 1 from=2\n")
    assert figures(log) == {"code_hg": 6.0, "peak_mv_fc_hg_trimmed": 21.42}
    with pytest.raises(WaveformError):
        figures(tmp_path / "missing.log")
    log.write_text("garbled output\n")
    with pytest.raises(WaveformError):
        figures(log)
