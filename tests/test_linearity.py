import numpy as np
import pytest

from shaping import WaveformError, inl_percent

CHARGES = np.array([4, 11.2, 18.4, 25.6, 32.8, 40]) * 1e-15


def test_straight_line_with_offset_has_no_inl():
    peaks = 0.02 + 0.8 / 40e-15 * CHARGES
    assert inl_percent(CHARGES, peaks, 0.8) == pytest.approx(0, abs=1e-9)


def test_known_bow():
    # A bow of +-b about the best line: the fit leaves exactly the bow
    bow = np.array([1, -1, -1, -1, -1, 1]) * 0.004
    line = 0.8 / 40e-15 * CHARGES
    expected = 100 * np.max(np.abs(bow - np.polyval(np.polyfit(CHARGES, bow, 1), CHARGES))) / 0.8
    assert inl_percent(CHARGES, line + bow, 0.8) == pytest.approx(expected, rel=1e-9)
    assert expected > 0.3


def test_worst_point_in_either_order():
    line = 0.8 / 40e-15 * CHARGES
    early = line.copy()
    early[1] += 0.008
    late = line.copy()
    late[4] += 0.008
    assert inl_percent(CHARGES, early, 0.8) == pytest.approx(inl_percent(CHARGES, late, 0.8), rel=0.2)
    assert inl_percent(CHARGES, early, 0.8) > 0.5
    assert inl_percent(CHARGES[::-1], early[::-1], 0.8) == pytest.approx(
        inl_percent(CHARGES, early, 0.8)
    )


def test_full_scale_divides():
    peaks = 0.8 / 40e-15 * CHARGES
    peaks[2] += 0.004
    assert inl_percent(CHARGES, peaks, 0.4) == pytest.approx(2 * inl_percent(CHARGES, peaks, 0.8))


@pytest.mark.parametrize(
    "charges, peaks, message",
    [
        (CHARGES[:2], CHARGES[:2], "at least three"),
        (CHARGES, -CHARGES, "does not rise"),
        (CHARGES, np.where(CHARGES > 3e-14, np.nan, CHARGES), "non-finite"),
        (np.array([4e-15, 4e-15, 8e-15]), np.array([0.1, 0.1, 0.2]), "repeated"),
        (CHARGES, CHARGES[:-1], "equal length"),
    ],
)
def test_bad_sets_are_refused(charges, peaks, message):
    with pytest.raises(WaveformError, match=message):
        inl_percent(charges, peaks, 0.8)
