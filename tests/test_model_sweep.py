import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_sweep  # noqa: E402
from shaping.channel_run import SimulationError  # noqa: E402


def test_missing_corner_fails(tmp_path):
    with pytest.raises(SimulationError):
        model_sweep.fitted(tmp_path, "tt")


def test_non_numeric_instance_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps({"gain_hg": "high"}))
    with pytest.raises(SimulationError):
        model_sweep.fitted(tmp_path, "tt")


def test_fitted_instance_is_read(tmp_path):
    folder = tmp_path / "spec" / "model" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps({"gain_hg": 0.0125, "tau0": 5.1e-7}))
    params, _ = model_sweep.fitted(tmp_path, "ff_hot")
    assert params == {"gain_hg": 0.0125, "tau0": 5.1e-7}


def test_sweep_without_runs_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["model_sweep.py", str(tmp_path / "none"), str(tmp_path)])
    assert model_sweep.main() == 1
    assert "sweep failed" in capsys.readouterr().err
