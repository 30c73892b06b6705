import numpy as np
import pytest

from shaping import TrimTable, WaveformError, pick_code, predicted_tp

# tp(code) = tp0 (1 + 0.058 code) plus a fixed 80 ns from the CSA rise
NOMINAL = tuple(0.72e-6 * (1 + 0.058 * code) + 0.08e-6 for code in range(16))
TABLE = TrimTable("hg", NOMINAL)
DEFAULT = 6


def test_nominal_pulse_keeps_the_code_nearest_target():
    expected = int(np.argmin(np.abs(np.array(NOMINAL) - 1e-6)))
    assert pick_code(NOMINAL[DEFAULT], DEFAULT, TABLE) == expected


@pytest.mark.parametrize("scale", [0.75, 0.85, 1.0, 1.15, 1.25])
def test_picked_code_lands_within_half_a_step(scale):
    code = pick_code(scale * NOMINAL[DEFAULT], DEFAULT, TABLE)
    landed = scale * NOMINAL[code]
    assert abs(landed - 1e-6) <= 0.03e-6


def test_slow_part_gets_a_lower_code_than_fast_part():
    slow = pick_code(1.2 * NOMINAL[DEFAULT], DEFAULT, TABLE)
    fast = pick_code(0.8 * NOMINAL[DEFAULT], DEFAULT, TABLE)
    assert slow < DEFAULT < fast
    assert pick_code(0.8 * NOMINAL[DEFAULT], DEFAULT, TABLE) == fast


def test_prediction_scales_with_measurement():
    predicted = predicted_tp(2 * NOMINAL[DEFAULT], DEFAULT, TABLE)
    assert predicted == pytest.approx(2 * np.array(NOMINAL))


def test_end_codes_saturate():
    assert pick_code(3 * NOMINAL[DEFAULT], DEFAULT, TABLE) == 0
    assert pick_code(0.3 * NOMINAL[DEFAULT], DEFAULT, TABLE) == 15


def test_table_from_file(tmp_path):
    path = tmp_path / "tp.csv"
    rows = ["# comment", "code,hg,lg"]
    rows += [f"{code},{NOMINAL[code]},{NOMINAL[code] * 0.98}" for code in reversed(range(16))]
    path.write_text("\n".join(rows) + "\n")
    assert TrimTable.load(path, "hg").tp == pytest.approx(NOMINAL)
    assert TrimTable.load(path, "lg").tp == pytest.approx(tuple(0.98 * x for x in NOMINAL))


@pytest.mark.parametrize("code", [-1, 16, 6.0])
def test_default_code_out_of_range_is_refused(code):
    with pytest.raises(WaveformError, match="outside"):
        pick_code(NOMINAL[DEFAULT], code, TABLE)


def test_bad_measurement_is_refused():
    with pytest.raises(WaveformError, match="not positive"):
        pick_code(float("nan"), DEFAULT, TABLE)


def test_bad_tables_are_refused(tmp_path):
    with pytest.raises(WaveformError, match="not 16|16"):
        TrimTable("hg", NOMINAL[:15])
    with pytest.raises(WaveformError, match="does not rise"):
        TrimTable("hg", NOMINAL[::-1])
    with pytest.raises(WaveformError, match="no such trim table"):
        TrimTable.load(tmp_path / "absent.csv", "hg")
    path = tmp_path / "short.csv"
    path.write_text("code,hg\n" + "\n".join(f"{c},{NOMINAL[c]}" for c in range(15)) + "\n")
    with pytest.raises(WaveformError, match="codes are not"):
        TrimTable.load(path, "hg")
    with pytest.raises(WaveformError, match="no column"):
        TrimTable.load(path, "lg")
