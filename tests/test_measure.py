from pathlib import Path

import numpy as np
import pytest

from posts import run_post, write_record

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
VDD = "1.8"


def write(folder, name, columns):
    write_record(folder, name, columns, digits=9)


def run(folder, command):
    return run_post(MEASURE, folder, command, vdd=VDD)


def crrc(time, peak, baseline, tau=1e-6, arrival=1e-6):
    x = np.clip((time - arrival) / tau, 0, None)
    return baseline + peak * x * np.exp(1 - x)


def leakage_case(folder, csa_levels=(1.29, 1.23), peaks=(0.76, 0.76), baselines=(0.418, 0.421),
                 decay=(200e-6, 70e-6), overshoot=(0.0, 0.0), step=-0.04):
    time = np.linspace(0, 5e-6, 2501)
    for level, csa, peak, baseline in zip(("0n", "10n"), csa_levels, peaks, baselines):
        write(folder, f"leakage_{level}.txt", {
            "time": time,
            "v(out)": crrc(time, peak, baseline),
            "v(xdut.csa_out)": np.full_like(time, csa),
        })
    slow = np.linspace(0, 2e-3, 4001)
    for level, constant, share in zip(("0n", "10n"), decay, overshoot):
        late = slow - 1e-6
        swing = step * np.exp(-late / constant) - step * share * np.exp(-(((late - 600e-6) / 150e-6) ** 2))
        write(folder, f"decay_{level}.txt", {"time": slow, "v(xdut.csa_out)": 1.29 + np.where(late >= 0, swing, 0.0)})


def test_dead_channel_with_leakage_gives_failing_figures_not_an_error(tmp_path):
    leakage_case(tmp_path, csa_levels=(1.29, 0.05), peaks=(0.76, 0.0))
    slow = np.linspace(0, 2e-3, 4001)
    write(tmp_path, "decay_10n.txt", {"time": slow, "v(xdut.csa_out)": np.full_like(slow, 0.05)})
    code, figures, _ = run(tmp_path, "leakage")
    assert code == 0
    assert figures["peak_ratio"] == [0.0]
    assert "shift_mv" not in figures
    assert len(figures["csa_decay_us"]) == 1


def test_unfinished_pulse_with_leakage_gives_a_failing_ratio(tmp_path):
    leakage_case(tmp_path)
    time = np.linspace(0, 5e-6, 2501)
    rising = 0.418 + np.clip(time - 1e-6, 0, None) * 2e4
    write(tmp_path, "leakage_10n.txt", {"time": time, "v(out)": rising, "v(xdut.csa_out)": np.full_like(time, 1.7)})
    code, figures, _ = run(tmp_path, "leakage")
    assert code == 0
    assert figures["peak_ratio"] == [0.0]
    assert "shift_mv" not in figures


def test_garbled_leakage_record_still_fails(tmp_path):
    leakage_case(tmp_path)
    (tmp_path / "leakage_10n.txt").write_text("time v(out) v(xdut.csa_out)\n0 0.4 nonsense\n")
    code, figures, _ = run(tmp_path, "leakage")
    assert code != 0
    assert "shift_mv" not in figures


def test_leakage_figures(tmp_path):
    leakage_case(tmp_path)
    code, figures, _ = run(tmp_path, "leakage")
    assert code == 0
    assert figures["shift_mv"] == [pytest.approx(3.0, abs=0.01)]
    assert figures["peak_ratio"] == [pytest.approx(1.0, abs=1e-3)]
    assert figures["csa_dc_v"] == [pytest.approx(1.29), pytest.approx(1.23)]
    assert figures["csa_decay_us"] == [pytest.approx(200, rel=0.02), pytest.approx(70, rel=0.02)]


def test_railed_csa_gives_no_shift(tmp_path):
    leakage_case(tmp_path, csa_levels=(1.29, 1.79))
    code, figures, _ = run(tmp_path, "leakage")
    assert code == 0
    assert "shift_mv" not in figures
    assert figures["csa_headroom_v"][1] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("peaks", [(0.76, 0.60), (0.60, 0.76)])
def test_lost_peak_gives_no_shift(tmp_path, peaks):
    leakage_case(tmp_path, peaks=peaks)
    code, figures, _ = run(tmp_path, "leakage")
    assert code == 0
    assert "shift_mv" not in figures


def test_shift_sign_does_not_matter(tmp_path):
    leakage_case(tmp_path, baselines=(0.421, 0.418))
    _, figures, _ = run(tmp_path, "leakage")
    assert figures["shift_mv"] == [pytest.approx(3.0, abs=0.01)]


def test_missing_decay_record_fails(tmp_path):
    leakage_case(tmp_path)
    (tmp_path / "decay_10n.txt").unlink()
    code, figures, error = run(tmp_path, "leakage")
    assert code != 0
    assert "decay_10n.txt" in error


def test_overshoot(tmp_path):
    leakage_case(tmp_path, decay=(60e-6, 50e-6), overshoot=(0.2, 0.05))
    code, figures, _ = run(tmp_path, "leakage")
    assert code == 0
    assert figures["csa_overshoot_pct"] == [pytest.approx(20.0, abs=0.2), pytest.approx(5.0, abs=0.2)]


def test_overshoot_of_a_rising_step(tmp_path):
    leakage_case(tmp_path, decay=(60e-6, 50e-6), overshoot=(0.05, 0.2), step=0.04)
    _, figures, _ = run(tmp_path, "leakage")
    assert figures["csa_overshoot_pct"] == [pytest.approx(5.0, abs=0.2), pytest.approx(20.0, abs=0.2)]


def test_plain_decay_has_no_overshoot(tmp_path):
    leakage_case(tmp_path)
    _, figures, _ = run(tmp_path, "leakage")
    assert figures["csa_overshoot_pct"] == [pytest.approx(0.0, abs=1e-6), pytest.approx(0.0, abs=1e-6)]


def test_decay_record_cut_before_the_return_fails(tmp_path):
    leakage_case(tmp_path, decay=(200e-6, 700e-6))
    code, figures, error = run(tmp_path, "leakage")
    assert code != 0
    assert "too short" in error


def repeat_case(folder, spur=0.012, spur_at=400e-6, baseline=0.418):
    time = np.linspace(0, 1.006e-3, 50301)
    out = crrc(time, 0.76, baseline) + crrc(time, 0.76, 0.0, arrival=1.001e-3)
    out += spur * np.exp(-(((time - spur_at) / 20e-6) ** 2))
    write(folder, "repeat.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": np.full_like(time, 1.29)})


def test_spur(tmp_path):
    repeat_case(tmp_path)
    code, figures, _ = run(tmp_path, "repeat")
    assert code == 0
    assert figures["spur_mv"] == [pytest.approx(12.0, abs=0.05)]
    assert figures["repeat_ratio"] == [pytest.approx(1.0, abs=1e-3)]


def test_dip_counts_as_spur(tmp_path):
    repeat_case(tmp_path, spur=-0.007)
    _, figures, _ = run(tmp_path, "repeat")
    assert figures["spur_mv"] == [pytest.approx(7.0, abs=0.05)]


def test_spur_ignores_the_pulses(tmp_path):
    repeat_case(tmp_path, spur=0.0)
    _, figures, _ = run(tmp_path, "repeat")
    assert figures["spur_mv"] == [pytest.approx(0.0, abs=0.01)]


def test_missing_repeat_record_fails(tmp_path):
    code, figures, error = run(tmp_path, "repeat")
    assert code != 0
    assert "spur_mv" not in figures
    assert "repeat.txt" in error


def powerup_case(folder, settle=12e-3, end=600e-3, csa_late=0.0, out_late=0.0, drift=0.0):
    time = np.linspace(0, end, 60001)
    csa = np.where(time < settle, 1.79, 1.29 + csa_late * (time < 40e-3)) + drift * time / end
    out = 0.418 + np.where(time < settle, 0.02, out_late * (time < 60e-3))
    write(folder, "powerup.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": csa})


def test_settle_time(tmp_path):
    powerup_case(tmp_path)
    code, figures, _ = run(tmp_path, "powerup")
    assert code == 0
    assert figures["settle_ms"] == [pytest.approx(12.0, abs=0.02)]


@pytest.mark.parametrize("late, settle", [(("csa", 0.015), 40.0), (("csa", -0.008), 12.0), (("out", 0.006), 60.0), (("out", -0.004), 12.0)])
def test_settle_windows(tmp_path, late, settle):
    node, offset = late
    powerup_case(tmp_path, **{f"{node}_late": offset})
    _, figures, _ = run(tmp_path, "powerup")
    assert figures["settle_ms"] == [pytest.approx(settle, abs=0.02)]


def test_never_settled_reports_the_record_length(tmp_path):
    powerup_case(tmp_path, settle=1.0)
    _, figures, _ = run(tmp_path, "powerup")
    assert figures["settle_ms"] == [pytest.approx(600.0)]


def test_drifting_end_reports_the_record_length(tmp_path):
    powerup_case(tmp_path, drift=0.02)
    _, figures, _ = run(tmp_path, "powerup")
    assert figures["settle_ms"] == [pytest.approx(600.0)]


def test_garbled_powerup_record_fails(tmp_path):
    powerup_case(tmp_path)
    text = (tmp_path / "powerup.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "powerup.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run(tmp_path, "powerup")
    assert code != 0
    assert "settle_ms" not in figures
    assert "not a number" in error


def escape_case(folder, settle=20e-3, drift=0.0):
    # 50 us steps up to the pulse, as the bench's step limit allows
    time = np.concatenate([np.linspace(0, 200e-3, 4001), np.linspace(200e-3, 200.005e-3, 2101)[1:]])
    csa = np.where(time < settle, 1.79, 1.29) + drift * time / 200e-3
    out = np.where(time < settle, 0.45, 0.418) + crrc(time, 0.76, 0.0, arrival=200e-3)
    write(folder, "escape.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": csa})


def test_escape_settle_time(tmp_path):
    escape_case(tmp_path)
    code, figures, _ = run(tmp_path, "escape")
    assert code == 0
    assert figures["settle_ms"] == [pytest.approx(20.0, abs=0.02)]


def test_escape_pulse_is_not_part_of_the_settling(tmp_path):
    escape_case(tmp_path, settle=55e-3)
    _, figures, _ = run(tmp_path, "escape")
    assert figures["settle_ms"] == [pytest.approx(55.0, abs=0.02)]


def test_escape_still_drifting_reports_the_record_length(tmp_path):
    escape_case(tmp_path, drift=0.02)
    _, figures, _ = run(tmp_path, "escape")
    assert figures["settle_ms"] == [pytest.approx(199.95, abs=0.02)]


def test_missing_escape_record_fails(tmp_path):
    code, figures, error = run(tmp_path, "escape")
    assert code != 0
    assert "settle_ms" not in figures
    assert "escape.txt" in error


def overload_case(folder, back=4e-3, sign=1, stuck=False, check_peak=0.78, bumps=(), out_returns=True):
    coarse = np.concatenate([np.linspace(0, 50e-6, 6), np.linspace(50e-6, 14.95e-3, 15001)[1:]])
    time = np.concatenate([coarse[:-1], np.linspace(14.95e-3, 15.006e-3, 5601)])
    late = time - 50e-6
    swing = np.where(late < 0, 0.0, np.where(late < back - 0.5e-3, 1.0, np.exp(-(late - back + 0.5e-3) / 0.1e-3)))
    if stuck:
        swing = np.where(late < 0, 0.0, 1.0)
    csa = 1.29 - sign * 0.9 * swing
    own = swing * ((late < 1e-3) | (not out_returns))
    out = 0.418 + sign * 0.3 * own + crrc(time, check_peak, 0.0, arrival=15e-3)
    for at, height in bumps:
        out += height * np.exp(-(((time - at) / 50e-6) ** 2))
    write(folder, "overload.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": csa})
    (folder / "overload_check.txt").write_text("0.015\n")
    (folder / "overload_sign.txt").write_text(f"{sign}\n")
    short = np.linspace(0, 5e-6, 2501)
    write(folder, "reference.txt", {"time": short, "v(out)": crrc(short, 0.78, 0.418), "v(xdut.csa_out)": np.full_like(short, 1.29)})


@pytest.mark.parametrize("sign", [1, -1])
def test_overload_recovery(tmp_path, sign):
    overload_case(tmp_path, sign=sign)
    code, figures, _ = run(tmp_path, "overload")
    assert code == 0
    # 0.9 V falls to 10 mV in ln(90) time constants after the knee at 3.5 ms
    assert figures["recover_ms"] == [pytest.approx(3.5 + 0.1 * np.log(90), abs=0.01)]


def test_overload_not_back_reports_the_record_length(tmp_path):
    overload_case(tmp_path, stuck=True)
    _, figures, _ = run(tmp_path, "overload")
    assert figures["recover_ms"] == [pytest.approx(14.95, abs=0.01)]


def test_overload_low_check_pulse_fails(tmp_path):
    overload_case(tmp_path, check_peak=0.6)
    code, figures, error = run(tmp_path, "overload")
    assert code != 0
    assert "0.769 of normal" in error


def test_overload_without_reference_fails(tmp_path):
    overload_case(tmp_path)
    (tmp_path / "reference.txt").unlink()
    code, _, error = run(tmp_path, "overload")
    assert code != 0
    assert "reference.txt" in error


def test_overload_without_check_time_fails(tmp_path):
    overload_case(tmp_path)
    (tmp_path / "overload_check.txt").write_text("garbled\n")
    code, figures, error = run(tmp_path, "overload")
    assert code != 0
    assert "recover_ms" not in figures
    assert "no check pulse time" in error


def test_overload_without_an_excursion_fails(tmp_path):
    time = np.linspace(0, 15.006e-3, 3001)
    write(tmp_path, "overload.txt", {"time": time, "v(out)": np.full_like(time, 0.418), "v(xdut.csa_out)": np.full_like(time, 1.29)})
    (tmp_path / "overload_check.txt").write_text("0.015\n")
    code, figures, error = run(tmp_path, "overload")
    assert code != 0
    assert "recover_ms" not in figures
    assert "never left" in error


@pytest.mark.parametrize("sign", [1, -1])
def test_quiet_bump_after_the_overload(tmp_path, sign):
    overload_case(tmp_path, sign=sign, bumps=[(3e-3, 0.007)])
    code, figures, _ = run(tmp_path, "overload")
    assert code == 0
    assert figures["quiet_mv"] == [pytest.approx(7.0, abs=0.05)]


@pytest.mark.parametrize("bumps", [[(3e-3, 0.009), (8e-3, 0.004)], [(3e-3, 0.004), (8e-3, 0.009)]])
def test_quiet_takes_the_larger_bump(tmp_path, bumps):
    overload_case(tmp_path, bumps=bumps)
    _, figures, _ = run(tmp_path, "overload")
    assert figures["quiet_mv"] == [pytest.approx(9.0, abs=0.05)]


def test_quiet_ignores_dips(tmp_path):
    overload_case(tmp_path, sign=-1, bumps=[(3e-3, -0.02)])
    _, figures, _ = run(tmp_path, "overload")
    assert figures["quiet_mv"] == [pytest.approx(0.0, abs=0.01)]


def test_quiet_skips_the_own_pulse_of_a_hit_sign_overload_only(tmp_path):
    overload_case(tmp_path, sign=1, bumps=[(0.5e-3, 0.02)])
    _, figures, _ = run(tmp_path, "overload")
    assert figures["quiet_mv"] == [pytest.approx(0.0, abs=0.01)]
    overload_case(tmp_path, sign=-1, bumps=[(1.2e-3, 0.02)])
    _, figures, _ = run(tmp_path, "overload")
    assert figures["quiet_mv"] == [pytest.approx(20.0, abs=0.05)]


def test_quiet_when_out_never_returns_is_the_overload_pulse(tmp_path):
    overload_case(tmp_path, stuck=True, out_returns=False)
    code, figures, _ = run(tmp_path, "overload")
    assert code == 0
    assert figures["quiet_mv"] == [pytest.approx(300.0, abs=0.1)]


@pytest.mark.parametrize("sign", [1, -1])
def test_overload_direction_is_the_largest_early_swing(tmp_path, sign):
    overload_case(tmp_path, sign=sign)
    data = np.loadtxt(tmp_path / "overload.txt", skiprows=1)
    time, out, csa = data[:, 0], data[:, 1], data[:, 2]
    # the charge's edge reaches the CSA output through Cf the wrong way before the loop answers
    feedthrough = (time >= 50e-6) & (time < 52e-6)
    csa = np.where(feedthrough, 1.29 + sign * 0.2, csa)
    write(tmp_path, "overload.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": csa})
    code, figures, error = run(tmp_path, "overload")
    assert code == 0, error
    assert "recover_ms" in figures


@pytest.mark.parametrize("text, message", [(None, "no overload sign"), ("garbled", "no overload sign"), ("0", "not 1 or -1"), ("-1", "wrong way")])
def test_overload_sign_must_fit_the_record(tmp_path, text, message):
    overload_case(tmp_path, sign=1)
    sign_file = tmp_path / "overload_sign.txt"
    if text is None:
        sign_file.unlink()
    else:
        sign_file.write_text(text + "\n")
    code, figures, error = run(tmp_path, "overload")
    assert code != 0
    assert "quiet_mv" not in figures
    assert message in error


LEAK_PLAN = "stop = 0.149\nstep = 0.001\nfirst_pulse = 0.0005\nspacing = 0.005\nleak_from = 0\nleak_to = 1E-08\n"


def leak_step_case(folder, csa_back=30.2e-3, ratios=None, end=149e-3, normal=0.78):
    """Pulses every 5 ms from 0.5 ms, none while the CSA output sits railed from the step at 1 ms to csa_back."""
    arrivals = 0.5e-3 + 5e-3 * np.arange(30)
    coarse = np.append(np.arange(0, end, 20e-6), end)
    near = np.any([(coarse > a - 0.2e-6) & (coarse < a + 5.1e-6) for a in arrivals], axis=0)
    time = np.sort(np.concatenate([coarse[~near]] + [np.linspace(a - 0.1e-6, a + 5e-6, 52) for a in arrivals]))
    railed = (time >= 1e-3) & (time < csa_back)
    csa = np.where(railed, 0.1, 1.29)
    out = np.full_like(time, 0.418)
    for index, arrival in enumerate(arrivals):
        if 1e-3 <= arrival < csa_back:
            continue
        out += crrc(time, normal * (ratios or {}).get(index, 1.0), 0.0, arrival=arrival)
        # the pulse's own excursion dips below the band's floor, which must not count
        csa -= (time >= arrival) * 0.45 * np.exp(-np.clip(time - arrival, 0, None) / 100e-6)
    write(folder, "leak_step.txt", {"time": time, "v(out)": out, "v(xdut.csa_out)": csa})
    (folder / "leak_step_plan.txt").write_text(LEAK_PLAN)
    short = np.linspace(0, 5e-6, 2501)
    write(folder, "leak_reference.txt", {"time": short, "v(out)": crrc(short, normal, 0.418), "v(xdut.csa_out)": np.full_like(short, 1.29)})


def test_leak_step_back_when_the_csa_returns(tmp_path):
    leak_step_case(tmp_path)
    code, figures, _ = run(tmp_path, "leak_step")
    assert code == 0
    assert figures["back_ms"] == [pytest.approx(29.2, abs=0.025)]


@pytest.mark.parametrize("ratio", [0.8, 1.2])
def test_leak_step_back_set_by_a_late_pulse(tmp_path, ratio):
    # the pulse at 60.5 ms holds the channel out for the 1 ms of its own excursion
    leak_step_case(tmp_path, ratios={12: ratio})
    code, figures, _ = run(tmp_path, "leak_step")
    assert code == 0
    assert figures["back_ms"] == [pytest.approx(60.5, abs=0.025)]


@pytest.mark.parametrize("csa_back, low, back", [(80.2e-3, 8, 79.2), (20.2e-3, 14, 70.5)])
def test_leak_step_back_takes_the_later_of_csa_and_pulse(tmp_path, csa_back, low, back):
    leak_step_case(tmp_path, csa_back=csa_back, ratios={low: 0.8})
    _, figures, _ = run(tmp_path, "leak_step")
    assert figures["back_ms"] == [pytest.approx(back, abs=0.025)]


def test_leak_step_without_a_disturbance_is_back_at_once(tmp_path):
    leak_step_case(tmp_path, csa_back=1e-3)
    _, figures, _ = run(tmp_path, "leak_step")
    assert figures["back_ms"] == [pytest.approx(0.0)]


@pytest.mark.parametrize("case", [{"csa_back": 1.0}, {"ratios": {29: 0.8}}])
def test_leak_step_never_back_reports_the_record_length(tmp_path, case):
    leak_step_case(tmp_path, **case)
    code, figures, _ = run(tmp_path, "leak_step")
    assert code == 0
    assert figures["back_ms"] == [pytest.approx(148.0)]


def test_leak_step_without_a_normal_pulse_reports_the_record_length(tmp_path):
    leak_step_case(tmp_path)
    short = np.linspace(0, 5e-6, 2501)
    write(tmp_path, "leak_reference.txt", {"time": short, "v(out)": np.full_like(short, 0.418), "v(xdut.csa_out)": np.full_like(short, 1.29)})
    code, figures, _ = run(tmp_path, "leak_step")
    assert code == 0
    assert figures["back_ms"] == [pytest.approx(148.0)]


@pytest.mark.parametrize("damage, message", [
    ("garbled", "not a number"),
    ("short", "record ends"),
    ("no reference", "leak_reference.txt"),
    ("no plan", "leak_step_plan.txt"),
    ("plan without spacing", "no spacing"),
])
def test_leak_step_broken_inputs_fail(tmp_path, damage, message):
    leak_step_case(tmp_path, end=100e-3 if damage == "short" else 149e-3)
    if damage == "garbled":
        lines = (tmp_path / "leak_step.txt").read_text().splitlines()
        lines[700] = lines[700].replace("e", "x", 1)
        (tmp_path / "leak_step.txt").write_text("\n".join(lines) + "\n")
    elif damage == "no reference":
        (tmp_path / "leak_reference.txt").unlink()
    elif damage == "no plan":
        (tmp_path / "leak_step_plan.txt").unlink()
    elif damage == "plan without spacing":
        (tmp_path / "leak_step_plan.txt").write_text(LEAK_PLAN.replace("spacing = 0.005\n", ""))
    code, figures, error = run(tmp_path, "leak_step")
    assert code != 0
    assert "back_ms" not in figures
    assert message in error


def pulse_case(folder, peak=0.78, baseline=0.418, csa=1.29):
    time = np.linspace(0, 5e-6, 2501)
    step = np.where(time >= 1e-6, -0.4 * (1 - np.exp(-(time - 1e-6) / 40e-9)), 0.0)
    write(folder, "pulse.txt", {
        "time": time,
        "v(out)": crrc(time, peak, baseline),
        "v(xdut.csa_out)": csa + step,
    })


def test_pulse_figures(tmp_path):
    pulse_case(tmp_path)
    code, figures, _ = run(tmp_path, "pulse")
    assert code == 0
    assert figures["peak_v"] == [pytest.approx(0.78, rel=2e-3)]
    assert figures["tp_us"] == [pytest.approx(1.0, rel=5e-3)]
    assert figures["baseline_v"] == [pytest.approx(0.418, abs=1e-4)]
    assert figures["csa_dc_v"] == [pytest.approx(1.29, abs=1e-4)]
    assert figures["csa_headroom_v"] == [pytest.approx(0.51, abs=1e-4)]


def test_pulse_without_csa_record_fails(tmp_path):
    time = np.linspace(0, 5e-6, 2501)
    write(tmp_path, "pulse.txt", {"time": time, "v(out)": crrc(time, 0.78, 0.418)})
    code, figures, error = run(tmp_path, "pulse")
    assert code != 0
    assert "v(xdut.csa_out)" in error


def toggle_case(folder, toggled_peak=0.39, held_peak=0.39):
    coarse = np.arange(0, 1.0099e-3, 0.5e-6)
    time = np.concatenate([coarse, np.linspace(1.0099e-3, 1.015e-3, 511)])
    write(folder, "toggle.txt", {"time": time, "v(out)": crrc(time, toggled_peak, 0.418, arrival=1.01e-3),
                                  "v(xdut.csa_out)": np.full_like(time, 1.29)})
    short = np.concatenate([np.arange(0, 19.9e-6, 0.5e-6), np.linspace(19.9e-6, 25e-6, 511)])
    write(folder, "held.txt", {"time": short, "v(out)": crrc(short, held_peak, 0.418, arrival=20e-6),
                               "v(xdut.csa_out)": np.full_like(short, 1.29)})


def test_toggle_ratio_takes_each_record_at_its_own_arrival(tmp_path):
    toggle_case(tmp_path, toggled_peak=0.37)
    code, figures, _ = run(tmp_path, "toggle")
    assert code == 0
    assert figures["toggle_ratio"] == [pytest.approx(0.37 / 0.39, abs=2e-3)]


def test_toggle_without_held_record_fails(tmp_path):
    toggle_case(tmp_path)
    (tmp_path / "held.txt").unlink()
    code, figures, error = run(tmp_path, "toggle")
    assert code != 0
    assert "toggle_ratio" not in figures
    assert "held.txt" in error
