import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from shaping import WaveformError
from shaping.noise import TRACE, parse_noise_print, trace_feedback

TRACE_SCRIPT = Path(__file__).resolve().parents[1] / "datasheet" / "noise_trace.py"

MIRROR = "xdut.xcsa.xmirror.msky130_fd_pr__nfet_01v8_lvt"
LINE = "xdut.xcsa_bias.xhold_ground_degen.rbody"
FOLD = "xdut.xcsa.xfold_mirror.msky130_fd_pr__nfet_01v8"
TIMER = "xdut.xcsa.xtimer_sink.msky130_fd_pr__nfet_01v8"
CLAMP = "xdut.xcsa.xclamp.msky130_fd_pr__pfet_01v8"
INPUT = "xdut.xcsa.xinput.msky130_fd_pr__pfet_01v8_lvt"


def sources():
    return {
        (MIRROR, "id"): 3.0,
        (MIRROR, "1overf"): 0.4,
        (MIRROR, "igs"): 0.1,
        (LINE, "thermal"): 2.0,
        (FOLD, "id"): 1.0,
        (TIMER, "id"): 0.2,
        (CLAMP, "id"): 0.05,
        (INPUT, "id"): 5.0,
    }


def test_trace_sorts_sources_by_path():
    rows = trace_feedback(sources())
    assert set(rows) == {name for name, *_ in TRACE}
    assert rows["mirror_thermal"] == pytest.approx(3.0)
    assert rows["mirror_flicker"] == pytest.approx(0.4)
    assert rows["mirror_other"] == pytest.approx(0.1)
    assert rows["source_line"] == pytest.approx(2.0)
    assert rows["source_branch"] == pytest.approx(1.0)
    assert rows["rest"] == pytest.approx(0.2)
    assert rows["in_clamp"] == pytest.approx(0.05)
    # the input device is not part of the network
    total = math.sqrt(sum(value**2 for value in rows.values()))
    assert total == pytest.approx(math.sqrt(9 + 0.16 + 0.01 + 4 + 1 + 0.04 + 0.0025))


def test_trace_without_a_last_catch_all_row_fails():
    with pytest.raises(WaveformError, match="last trace row"):
        trace_feedback(sources(), rows=TRACE[:-1])


def noise_print(values):
    """A noise2 print with one device line per device and one line per source."""
    devices = {}
    for (device, part), value in values.items():
        devices[device] = devices.get(device, 0.0) + value * value
    total = math.sqrt(sum(devices.values()))
    lines = [f"onoise_total = {total:e}"]
    for device, power in devices.items():
        prefix = "onoise_total.m." if ".m" in device else "onoise_total_r."
        lines.append(f"{prefix}{device} = {math.sqrt(power):e}")
    for (device, part), value in values.items():
        if ".m" in device:
            lines.append(f"onoise_total.m.{device}.{part} = {value:e}")
        else:
            lines.append(f"onoise_total_r.{device}_{part} = {value:e}")
    return "\n".join(lines) + "\n"


def point(folder, corner, leak=1e-8, feedback=None, per_electron_uv=1e4):
    run = folder / "spec" / "enc_point" / f"{corner}_cd_4e-12_hg_1.0_leak_{leak}"
    run.mkdir(parents=True)
    values = sources()
    _, parsed = parse_noise_print(noise_print(values))
    rows = trace_feedback(parsed)
    group = math.sqrt(sum(value**2 for name, value in rows.items() if name != "in_clamp")) / (per_electron_uv * 1e-6)
    result = {
        "corner": corner, "gain": "hg", "leak": leak, "code": 6, "per_electron_uv": per_electron_uv,
        "enc_e": 700.0, "groups_e": {"feedback": group if feedback is None else feedback},
        "detector_shot_sim_e": 320.0,
    }
    (run / "enc_point.json").write_text(json.dumps(result))
    (run / f"noise_sources_hg_code6_leak{leak:.3g}.txt").write_text(noise_print(values))
    return run


def run_trace(folder):
    table = folder / "trace.csv"
    done = subprocess.run([sys.executable, str(TRACE_SCRIPT), str(folder), str(table)], capture_output=True, text=True)
    return done, table


def test_trace_table_in_electrons(tmp_path):
    point(tmp_path, "tt")
    point(tmp_path, "ff_hot")
    point(tmp_path, "tt", leak=0.0)
    done, table = run_trace(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = table.read_text().splitlines()
    assert lines[1] == "row,title,tt_e,ff_hot_e"
    assert lines[2] == "mirror_thermal,\"held mirror, channel thermal\",300.00,300.00"
    assert any(line.startswith("shot_2qi,") and line.endswith(",320.00,320.00") for line in lines)


def test_trace_that_misses_the_feedback_group_fails(tmp_path):
    point(tmp_path, "tt", feedback=500.0)
    done, _ = run_trace(tmp_path)
    assert done.returncode != 0
    assert "adds up" in done.stderr


def test_trace_without_a_noise_print_fails(tmp_path):
    run = point(tmp_path, "tt")
    (run / "noise_sources_hg_code6_leak1e-08.txt").unlink()
    done, _ = run_trace(tmp_path)
    assert done.returncode != 0


def test_trace_without_a_10_na_run_fails(tmp_path):
    point(tmp_path, "tt", leak=0.0)
    done, _ = run_trace(tmp_path)
    assert done.returncode != 0
    assert "no enc_point run" in done.stderr
