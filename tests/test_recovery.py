import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from posts import last_values, run_post, write_record

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))

import recovery  # noqa: E402

RECOVERY = Path(__file__).resolve().parents[1] / "datasheet" / "recovery.py"
VDD = "1.8"


def write(folder, name, columns):
    write_record(folder, name, columns)


def run(folder, command):
    code, figures, error = run_post(RECOVERY, folder, command, vdd=VDD)
    return code, last_values(figures), error


def crrc(time, peak, arrival, tau=1e-6):
    x = np.clip((time - arrival) / tau, 0, None)
    return peak * x * np.exp(1 - x)


# burst

LAST_HIT = 0.95e-3


def burst_case(folder, delay=2e-3, back=1.5e-3, ratio=1.0, normal=0.78):
    """CSA railed at 0.25 V from the first hit until `back` after the last, then at 1.3 V; one check pulse."""
    check = LAST_HIT + delay
    stop = check + 6e-6
    coarse = np.arange(0, check - 5.5e-6, 1e-6)
    time = np.concatenate([coarse, np.linspace(check - 5e-6, stop, 2201)])
    csa = np.where((time > 50e-6) & (time < LAST_HIT + back), 0.25, 1.3)
    out = 0.42 + crrc(time, normal * ratio, check)
    write(folder, "burst.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": csa})
    plan = f"stop = {stop:.9g}\nlast_hit = {LAST_HIT:.9g}\ncheck = {check:.9g}\nhits = 10\nspacing = 1E-04\n"
    (folder / "burst_plan.txt").write_text(plan)
    short = np.linspace(0, 5e-6, 2501)
    write(folder, "reference.txt", {"time": short, "v(out)": crrc(short, normal, 1e-6) + 0.42,
                                    "v(xdut.csa_out)": np.full_like(short, 1.3)})


def test_burst_check_after_the_band_return(tmp_path):
    burst_case(tmp_path)
    code, figures, error = run(tmp_path, "burst")
    assert code == 0, error
    assert figures["check_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["csa_before_v"] == pytest.approx(1.3)
    assert figures["band_ms"] == pytest.approx(1.5, abs=0.002)
    assert figures["lowest_csa_v"] == pytest.approx(0.25)
    assert figures["normal"] == 1


def test_burst_check_while_the_csa_is_railed(tmp_path):
    burst_case(tmp_path, delay=1e-3)
    _, figures, _ = run(tmp_path, "burst")
    assert figures["band_ms"] == pytest.approx(1.0)
    assert figures["normal"] == 0


def test_burst_low_check_is_not_normal(tmp_path):
    burst_case(tmp_path, ratio=0.85)
    _, figures, _ = run(tmp_path, "burst")
    assert figures["check_ratio"] == pytest.approx(0.85, abs=1e-3)
    assert figures["normal"] == 0


def test_burst_without_reference_fails(tmp_path):
    burst_case(tmp_path)
    (tmp_path / "reference.txt").unlink()
    code, figures, error = run(tmp_path, "burst")
    assert code != 0 and not figures
    assert "reference.txt" in error


def test_burst_with_a_garbled_plan_fails(tmp_path):
    burst_case(tmp_path)
    (tmp_path / "burst_plan.txt").write_text("stop = 0.003\nlast_hit = soon\n")
    code, figures, error = run(tmp_path, "burst")
    assert code != 0 and not figures
    assert "not a number" in error


# gain switch

SWITCH = 10e-6
PULSE = 1.01e-3


def switch_case(folder, settle_tau=2e-3, ratio=1.0, glitch=0.27):
    """CSA 100 mV under its idle level after the switch, back with settle_tau; a glitch on out of 50 us."""
    time = np.concatenate([np.linspace(0, SWITCH, 11), np.linspace(SWITCH, 40e-3, 40001)[1:]])
    after = np.clip(time - SWITCH, 0, None)
    csa = 1.297 - 0.1 * np.exp(-after / settle_tau) * (time >= SWITCH)
    out = 0.42 + glitch * np.exp(-after / 10e-6) * (time >= SWITCH)
    write(folder, "settle.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": csa})
    (folder / "gain_switch_plan.txt").write_text(f"switch = {SWITCH:.9g}\npulse = {PULSE:.9g}\n")
    short = np.linspace(0, PULSE + 5e-6, 50001)
    for charge, peak in (("100f", 0.4), ("20f", 0.08)):
        held = 0.42 + crrc(short, peak, 20e-6)
        write(folder, f"held_{charge}.txt", {"time": short, "v(out)": held, "v(xdut.csa_out)": np.full_like(short, 1.297)})
        switched = 0.42 + crrc(short, peak * ratio, PULSE)
        write(folder, f"switch_{charge}.txt", {"time": short, "v(out)": switched, "v(xdut.csa_out)": np.full_like(short, 1.25)})


def test_switch_settling_and_pulses(tmp_path):
    switch_case(tmp_path)
    code, figures, error = run(tmp_path, "gain_switch")
    assert code == 0, error
    # 100 mV falls to 10 mV in ln(10) time constants
    assert figures["settle_ms"] == pytest.approx(2 * np.log(10), abs=0.002)
    assert figures["csa_offset_1ms_mv"] == pytest.approx(-100 * np.exp(-0.5), abs=0.05)
    assert figures["out_peak_mv"] == pytest.approx(270, abs=0.5)
    assert figures["out_back_us"] == pytest.approx(10 * np.log(270 / 5), abs=1.5)
    assert figures["ratio_100fc"] == pytest.approx(1.0, abs=1e-3)
    assert figures["ratio_20fc"] == pytest.approx(1.0, abs=1e-3)


def test_switch_not_settled_reports_the_record_length(tmp_path):
    switch_case(tmp_path, settle_tau=40e-3, ratio=0.95)
    _, figures, _ = run(tmp_path, "gain_switch")
    assert figures["settle_ms"] == pytest.approx(40 - 0.01, abs=0.002)
    assert figures["ratio_100fc"] == pytest.approx(0.95, abs=1e-3)


def test_switch_without_held_record_fails(tmp_path):
    switch_case(tmp_path)
    (tmp_path / "held_20f.txt").unlink()
    code, figures, error = run(tmp_path, "gain_switch")
    assert code != 0 and "settle_ms" not in figures
    assert "held_20f.txt" in error


# tables from the signoff log

def burst_line(hg, delay, normal=1, failure=None):
    head = f"burst tt delay={delay} hg={hg} leak=0.0 spacing=0.0001: "
    if failure:
        return head + failure
    return head + f"check_ratio=0.98, csa_before_v=1.29, band_ms=1.2, lowest_csa_v=0.25, normal={normal}"


def test_blind_time_is_the_delay_from_which_every_check_is_normal():
    log = "\n".join([
        burst_line(1.0, 0.0005, normal=0), burst_line(1.0, 0.001, normal=1),
        burst_line(1.0, 0.002, failure="the post of bench burst exited with 1: recovery: no pulse"),
        burst_line(1.0, 0.003), burst_line(1.0, 0.005),
        burst_line(0.0, 0.0005), burst_line(0.0, 0.001),
        "row burst, something else",
    ])
    summary = recovery.blind_times(recovery.parse(log, "burst"))
    high = summary[("tt", 1.0, 0.0, 0.0001)]
    assert high["blind_ms"] == pytest.approx(3.0)
    assert high["failed_runs"] == 1
    assert not high["all_normal"]
    low = summary[("tt", 0.0, 0.0, 0.0001)]
    assert low["blind_ms"] == pytest.approx(0.5)
    assert low["all_normal"]


def test_blind_time_missing_where_the_longest_delay_fails():
    log = "\n".join([burst_line(1.0, 0.001), burst_line(1.0, 0.04, normal=0)])
    summary = recovery.blind_times(recovery.parse(log, "burst"))
    assert summary[("tt", 1.0, 0.0, 0.0001)]["blind_ms"] is None


def test_burst_tables_keep_failed_runs(tmp_path):
    log = tmp_path / "burst.log"
    log.write_text("\n".join([burst_line(1.0, 0.001, normal=0),
                              burst_line(1.0, 0.002, failure="timed out after 60 minutes")]) + "\n")
    done = subprocess.run([sys.executable, str(RECOVERY), "burst_table", str(log), str(tmp_path / "runs.csv"),
                           str(tmp_path / "blind.csv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    runs = [line for line in (tmp_path / "runs.csv").read_text().splitlines() if not line.startswith("#")]
    assert runs[2] == 'tt,1,0,0.0001,0.002,,,,,,"timed out after 60 minutes"'
    blind = [line for line in (tmp_path / "blind.csv").read_text().splitlines() if not line.startswith("#")]
    assert blind[1] == "tt,1,0,0.0001,,0,1,2,,,1"


def test_log_without_runs_fails():
    with pytest.raises(recovery.TableError, match="no burst runs"):
        recovery.parse("gain_switch tt leak=0.0: settle_ms=8.8\n", "burst")
