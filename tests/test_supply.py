import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from posts import last_values, run_post, write_record
from shaping import WaveformError
from shaping.supply import PULSE_SPAN, band_return, charge_per_volt, doubling_density, step_response

SUPPLY = Path(__file__).resolve().parents[1] / "benches" / "supply.py"


def crrc(time, peak, arrival, tau=1e-6):
    x = np.clip((time - arrival) / tau, 0, None)
    return peak * x * np.exp(1 - x)


# step response

def step_record(extreme=-0.2, shift=2e-3, spur=0.0, spur_at=300e-6):
    time = np.arange(0, 580e-6, 20e-9)
    value = 0.42 + crrc(time, extreme, 20e-6) + shift * (time > 20e-6)
    value += spur * np.exp(-(((time - spur_at) / 5e-6) ** 2))
    return time, value


@pytest.mark.parametrize("extreme", [-0.2, 0.35])
def test_step_extreme_keeps_its_sign(extreme):
    figures = step_response(*step_record(extreme=extreme), 20e-6, 560e-6)
    assert figures.baseline == pytest.approx(0.42, abs=1e-9)
    assert figures.extreme == pytest.approx(extreme + 2e-3, rel=2e-3)
    assert figures.extreme_time == pytest.approx(21e-6, abs=0.1e-6)
    assert figures.shift == pytest.approx(2e-3, rel=1e-3)


def test_step_excursion_finds_a_late_spur():
    figures = step_response(*step_record(shift=0.0, spur=-6e-3), 20e-6, 560e-6)
    assert figures.excursion == pytest.approx(-6e-3, rel=1e-3)
    assert figures.excursion_time == pytest.approx(300e-6, abs=0.1e-6)


def test_step_excursion_starts_after_the_pulse():
    time, value = step_record(shift=0.0)
    figures = step_response(time, value, 20e-6, 560e-6)
    assert figures.extreme_time + PULSE_SPAN > 40e-6
    assert abs(figures.excursion) < 1e-6


def test_step_rise_counts_from_the_final_level():
    time, value = step_record(extreme=-0.3, shift=2e-3, spur=5e-3, spur_at=300e-6)
    figures = step_response(time, value, 20e-6, 560e-6)
    assert figures.rise == pytest.approx(5e-3, rel=1e-3)
    assert figures.rise_time == pytest.approx(300e-6, abs=0.1e-6)


def test_step_rise_ignores_a_dip():
    figures = step_response(*step_record(shift=0.0, spur=-6e-3), 20e-6, 560e-6)
    assert figures.rise == pytest.approx(0.0, abs=1e-6)


def test_step_record_too_short_fails():
    time, value = step_record()
    keep = time < 300e-6
    with pytest.raises(WaveformError):
        step_response(time[keep], value[keep], 20e-6, 560e-6)


def test_step_without_samples_before_fails():
    time, value = step_record()
    keep = time > 19e-6
    with pytest.raises(WaveformError):
        step_response(time[keep], value[keep], 20e-6, 560e-6)


def test_step_garbled_record_fails():
    time, value = step_record()
    value[1000] = np.nan
    with pytest.raises(WaveformError):
        step_response(time, value, 20e-6, 560e-6)


def test_band_return_after_the_last_exit():
    time = np.linspace(0, 5e-3, 5001)
    value = np.full(time.size, 1.2)
    value[(time > 0.1e-3) & (time < 0.6e-3)] = 1.7
    value[(time > 1.0e-3) & (time < 1.5e-3)] = 0.5
    assert band_return(time, value, 0.85, 1.45, 20e-6) == pytest.approx(1.5e-3 - 20e-6, abs=2e-6)
    assert band_return(time, np.full(time.size, 1.2), 0.85, 1.45, 20e-6) == 0.0


def test_band_return_still_outside_at_the_end():
    time = np.linspace(0, 5e-3, 5001)
    value = np.where(time > 1e-3, 1.7, 1.2)
    assert band_return(time, value, 0.85, 1.45, 20e-6) is None
    with pytest.raises(WaveformError):
        band_return(time, value, 1.45, 0.85, 20e-6)


# charge per volt and the doubling noise

def crrc_transfer(frequency, gain, tau=1e-6):
    s = 2j * np.pi * frequency
    return gain * s * tau / (1 + s * tau) ** 2


def test_charge_per_volt_of_a_capacitor():
    frequency = np.logspace(1, 8, 141)
    per_charge = crrc_transfer(frequency, 2e13)
    cd = 4e-12
    supply_gain = -cd * per_charge
    input_gain = per_charge / (2j * np.pi * frequency)
    charge = charge_per_volt(frequency, supply_gain, input_gain)
    assert np.allclose(charge, -cd, rtol=1e-9)


def test_charge_per_volt_rejects_unequal_sweeps():
    frequency = np.logspace(1, 8, 141)
    with pytest.raises(WaveformError):
        charge_per_volt(frequency, np.ones(141), np.ones(140))


def test_doubling_density_of_a_flat_band():
    frequency = np.linspace(1e3, 1e6, 100001)
    supply_gain = np.full(frequency.size, 10.0 + 0j)
    noise = 1e-3
    density = doubling_density(frequency, supply_gain, noise)
    output = density * 10.0 * np.sqrt(frequency[-1] - frequency[0])
    assert output == pytest.approx(np.sqrt(3) * noise, rel=1e-6)
    assert np.hypot(output, noise) == pytest.approx(2 * noise, rel=1e-6)


def test_doubling_density_needs_noise():
    frequency = np.logspace(1, 8, 141)
    with pytest.raises(WaveformError):
        doubling_density(frequency, np.ones(141), 0.0)
    with pytest.raises(WaveformError):
        doubling_density(frequency[::-1], np.ones(141), 1e-3)


# the post-script on the supply_ac records

def write(folder, name, columns):
    write_record(folder, name, columns)


def ac_case(folder, cd=4e-12, per_fc=0.02):
    frequency = np.logspace(1, 9, 161)
    per_charge = crrc_transfer(frequency, 2e13)
    supply_gain = -cd * per_charge
    input_gain = per_charge / (2j * np.pi * frequency)
    write(folder, "supply_gain.txt", {"frequency": frequency, "supply_re": supply_gain.real, "supply_im": supply_gain.imag})
    write(folder, "input_gain.txt", {"frequency": frequency, "input_re": input_gain.real, "input_im": input_gain.imag})
    (folder / "output_noise.txt").write_text("0.0006\n")
    (folder / "run.log").write_text("Note: True gmin stepping completed\n")
    time = np.arange(0, 5e-6, 5e-9)
    write(folder, "probe_pulse.txt", {"time": time, "v(out)": 0.42 + crrc(time, 10 * per_fc, 1e-6)})


def run_ac(folder):
    code, figures, _ = run_post(SUPPLY, folder, "ac", vdd=None)
    return code, last_values(figures)


def test_ac_post_reads_charge_and_enc(tmp_path):
    ac_case(tmp_path)
    code, figures = run_ac(tmp_path)
    assert code == 0
    assert figures["charge_per_mv_fc"] == pytest.approx(-4.0, rel=1e-3)
    enc_fc = 0.6e-3 / 0.02
    assert figures["enc_e"] == pytest.approx(enc_fc * 1e-15 / 1.602176634e-19, rel=1e-3)
    assert figures["doubling_rms_uv"] == pytest.approx(np.sqrt(3) * enc_fc / 4.0 * 1e3, rel=1e-3)
    saved = json.loads((tmp_path / "supply_figures.json").read_text())
    assert saved["sweep"][-1][0] <= 100e6 * (1 + 1e-9)


def test_ac_post_without_noise_fails(tmp_path):
    ac_case(tmp_path)
    (tmp_path / "output_noise.txt").write_text("\n")
    code, figures = run_ac(tmp_path)
    assert code != 0 and not figures


def test_ac_post_with_a_missing_sweep_fails(tmp_path):
    ac_case(tmp_path)
    (tmp_path / "input_gain.txt").unlink()
    code, figures = run_ac(tmp_path)
    assert code != 0 and not figures


# the post-script on the supply_step records

def run_step(folder):
    code, figures, _ = run_post(SUPPLY, folder, "step")
    return code, last_values(figures)


def step_case(folder, per_mv=-4.0, per_fc=0.02, rise_peak=-0.4, late_ratio=0.95):
    small_time = np.arange(0, 110e-6, 10e-9)
    small = 0.42 + crrc(small_time, 10 * per_fc, 5e-6)
    small += crrc(small_time, per_mv * 0.5 * per_fc, 30e-6) + crrc(small_time, -per_mv * 0.5 * per_fc, 70e-6)
    flat = np.full(small_time.size, 1.3)
    write(folder, "supply_small.txt", {"time": small_time, "v(out)": small, "v(xdut.csa_out)": flat})
    time = np.arange(0, 580e-6, 20e-9)
    for sign, peak, ratio in (("rise", rise_peak, late_ratio), ("fall", -per_mv * 10 * per_fc, 1.0)):
        value = 0.42 + crrc(time, peak, 20e-6) + crrc(time, 10 * per_fc * ratio, 560e-6)
        write(folder, f"supply_{sign}.txt", {"time": time, "v(out)": value, "v(xdut.csa_out)": np.full(time.size, 1.3)})
        long_time = np.arange(0, 5e-3, 0.5e-6)
        long_out = 0.42 + crrc(long_time, peak, 20e-6) + 8e-3 * np.exp(-(((long_time - 1.4e-3) / 50e-6) ** 2))
        csa = np.where((long_time > 20e-6) & (long_time < 1.2e-3), 1.72, 1.3)
        write(folder, f"supply_long_{sign}.txt", {"time": long_time, "v(out)": long_out, "v(xdut.csa_out)": csa})
    (folder / "run.log").write_text("Note: True gmin stepping completed\n")


def test_step_post_after_a_failed_operating_point_fails(tmp_path):
    step_case(tmp_path)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    code, figures = run_step(tmp_path)
    assert code != 0 and not figures


def test_step_post_reads_charge_clipping_and_ratio(tmp_path):
    step_case(tmp_path)
    code, figures = run_step(tmp_path)
    assert code == 0
    assert figures["probe_mv_per_fc"] == pytest.approx(20.0, rel=1e-3)
    assert figures["charge_per_mv_rise_fc"] == pytest.approx(-4.0, rel=1e-3)
    assert figures["charge_per_mv_fall_fc"] == pytest.approx(-4.0, rel=1e-3)
    assert figures["step_charge_rise_fc"] == pytest.approx(-20.0, rel=1e-3)
    assert figures["step_clipped_rise"] == 1
    assert figures["step_charge_fall_fc"] == pytest.approx(40.0, rel=1e-3)
    assert figures["step_clipped_fall"] == 0
    assert figures["pulse_ratio_rise"] == pytest.approx(0.95, rel=1e-3)
    assert figures["pulse_ratio_fall"] == pytest.approx(1.0, rel=1e-3)
    assert figures["after_step_excursion_fall_mv"] < 0.01
    assert figures["long_excursion_rise_mv"] == pytest.approx(8.0, rel=1e-3)
    assert figures["csa_return_rise_ms"] == pytest.approx(1.18, abs=1e-3)
    assert figures["long_hit_bump_rise_mv"] == pytest.approx(8.0, rel=1e-3)
    assert figures["long_hit_bump_rise_at_ms"] == pytest.approx(1.4, abs=1e-3)


def test_step_post_with_a_missing_record_fails(tmp_path):
    step_case(tmp_path)
    (tmp_path / "supply_fall.txt").unlink()
    code, figures = run_step(tmp_path)
    assert code != 0 and "pulse_ratio_fall" not in figures


# the datasheet tables

TABLES = Path(__file__).resolve().parents[1] / "tools" / "supply_tables.py"


def saved_run(folder, bench, corner, hg, cd, leak, figures, sweep=None):
    run = folder / "spec" / bench / f"{corner}_cd_{cd}_hg_{hg}_leak_{leak}"
    run.mkdir(parents=True)
    content = {"setting": {"corner": corner, "hg": hg, "cd": cd, "leak": leak}, "figures": figures}
    if sweep is not None:
        content["sweep"] = sweep
    (run / "supply_figures.json").write_text(json.dumps(content))


def table_case(folder, drop=None):
    sys.path.insert(0, str(TABLES.parent))
    import supply_tables

    sweep = [[10.0 ** (1 + k / 20), 4.4, 180.0] for k in range(141)]
    for hg in ("0.0", "1.0"):
        for cd in ("4e-12", "2e-11"):
            step_figures = {name: 1.0 for name in supply_tables.STEP_FIGURES if name != drop}
            saved_run(folder / "step", "supply_step", "tt", hg, cd, "1e-08", step_figures)
            ac_figures = {name: 2.0 for name in supply_tables.AC_FIGURES}
            saved_run(folder / "ac", "supply_ac", "tt", hg, cd, "0.0", ac_figures, sweep)
    (folder / "doc").mkdir()
    return subprocess.run(
        [sys.executable, str(TABLES), str(folder / "step"), str(folder / "ac"), "--doc", str(folder / "doc")],
        capture_output=True,
        text=True,
    )


def test_tables_are_written_with_their_heading(tmp_path):
    done = table_case(tmp_path)
    assert done.returncode == 0, done.stderr
    step_lines = (tmp_path / "doc" / "supply_step.csv").read_text().splitlines()
    assert step_lines[0].startswith("# Generated by tools/supply_tables.py")
    assert len(step_lines) == 2 + 4
    assert step_lines[2].startswith("tt,1,4,10,")
    charge_lines = (tmp_path / "doc" / "supply_charge.csv").read_text().splitlines()
    assert len(charge_lines) == 2 + 71
    assert (tmp_path / "doc" / "supply_charge.png").stat().st_size > 1000


def test_tables_with_a_missing_figure_fail(tmp_path):
    done = table_case(tmp_path, drop="pulse_ratio_rise")
    assert done.returncode != 0
    assert "pulse_ratio_rise" in done.stderr
