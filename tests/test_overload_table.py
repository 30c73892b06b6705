import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))

import overload  # noqa: E402

LOG = """\
overload tt hg=0.0 leak=0.0 sign=-1.0 times=1.0 check_at=0.1: recover_ms=0.41, quiet_mv=3.2
overload tt hg=0.0 leak=0.0 sign=1.0 times=1.0 check_at=0.1: recover_ms=0.52
overload tt hg=1.0 leak=0.0 sign=-1.0 times=1.0 check_at=0.1: recover_ms=0.33
overload tt hg=1.0 leak=0.0 sign=1.0 times=1.0 check_at=0.1: the post of bench overload exited with 1: measure: low
row overload, missed: 0.52 ms
"""


def test_table_keeps_failed_runs_empty(tmp_path):
    table = tmp_path / "overload.csv"
    overload.write(overload.parse(LOG), table)
    rows = [line for line in table.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == (
        "times_full_scale,hg_hit_ms,hg_opposite_ms,lg_hit_ms,lg_opposite_ms,"
        "hg_hit_quiet_mv,hg_opposite_quiet_mv,lg_hit_quiet_mv,lg_opposite_quiet_mv"
    )
    assert rows[1] == "1,,0.330,0.520,0.410,,,,3.200"


def test_missing_run_fails(tmp_path):
    partial = "\n".join(LOG.splitlines()[1:])
    with pytest.raises(overload.SweepError, match="missing"):
        overload.write(overload.parse(partial), tmp_path / "overload.csv")


def test_empty_log_fails():
    with pytest.raises(overload.SweepError, match="no overload runs"):
        overload.parse("row overload, missed\n")
