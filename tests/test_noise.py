import math

import numpy as np
import pytest

from shaping import WaveformError
from shaping.noise import (
    breakdown_enc,
    group_of,
    grouped_noise,
    instance_noise,
    parallel_noise_enc,
    parse_noise_print,
    shot_noise_enc,
)

INPUT = "onoise_total.m.xdut.xcsa.xinput.msky130_fd_pr__pfet_01v8_lvt"
MIRROR = "onoise_total.m.xdut.xcsa.xmirror.msky130_fd_pr__nfet_01v8"
RIN = "onoise_total_r.xdut.xshaper.xrinma.rbody"
DEGEN = "onoise_total_r.xdut.xcsa_bias.xhold_ground_degen.rbody"


def noise_print(total=None):
    """A small noise2 print in V rms: 3, 4 (input), 2 (mirror), 1 and 2 (resistors), 0.5 (pin driver)."""
    lines = {
        INPUT: 5.0,
        INPUT + ".1overf": 3.0,
        INPUT + ".id": 4.0,
        INPUT + ".rd": 0.0,
        MIRROR: 2.0,
        MIRROR + ".id": 2.0,
        RIN: 1.0,
        RIN + "_thermal": 1.0,
        RIN + "_1overf": 0.0,
        DEGEN: 2.0,
        DEGEN + "_thermal": 2.0,
        "onoise_total_rhg": 0.5,
        "onoise_total_rhg_thermal": 0.5,
    }
    if total is None:
        total = math.sqrt(sum(value**2 for name, value in lines.items() if name in (INPUT, MIRROR, RIN, DEGEN)) + 0.25)
    text = [f"inoise_total = {1e3 * total:e}", f"onoise_total = {total:e}"]
    text += [f"{name} = {value:e}" for name, value in lines.items()]
    text += [line.replace("onoise", "inoise", 1) for line in text[2:]]
    return "\n".join(text) + "\n"


def test_sources_and_groups():
    total, sources = parse_noise_print(noise_print())
    assert total == pytest.approx(math.sqrt(25 + 4 + 1 + 4 + 0.25))
    assert sources[("xdut.xcsa.xinput.msky130_fd_pr__pfet_01v8_lvt", "1overf")] == 3.0
    assert len(sources) == 8
    groups = grouped_noise(sources)
    assert groups["input_flicker"] == pytest.approx(3.0)
    assert groups["input_white"] == pytest.approx(4.0)
    assert groups["feedback"] == pytest.approx(math.sqrt(4 + 4))
    assert groups["shaper"] == pytest.approx(1.0)
    assert groups["fixture"] == pytest.approx(0.5)
    assert groups["csa_other"] == 0.0 and groups["bias"] == 0.0


def test_breakdown_in_electrons_adds_up():
    total, sources = parse_noise_print(noise_print())
    enc, groups = breakdown_enc(total, sources, per_electron=0.01)
    assert enc == pytest.approx(100 * total)
    assert groups["input_white"] == pytest.approx(400.0)
    assert math.sqrt(sum(value**2 for value in groups.values())) == pytest.approx(enc)


def test_breakdown_fails_when_a_source_is_missing():
    total, sources = parse_noise_print(noise_print(total=10.0))
    with pytest.raises(WaveformError, match="add up"):
        breakdown_enc(total, sources, per_electron=0.01)


def test_instances_sum_their_sources():
    _, sources = parse_noise_print(noise_print())
    instances = instance_noise(sources)
    assert instances["xcsa.xinput"] == pytest.approx(5.0)
    assert instances["xshaper.xrinma"] == pytest.approx(1.0)
    assert instances["rhg"] == pytest.approx(0.5)


@pytest.mark.parametrize(
    "device, part, group",
    [
        ("xdut.xcsa.xinput.msky130_fd_pr__pfet_01v8_lvt", "id", "input_white"),
        ("xdut.xcsa.xinput.msky130_fd_pr__pfet_01v8_lvt", "rbpb", "input_white"),
        ("xdut.xcsa.xinput.msky130_fd_pr__pfet_01v8_lvt", "1overf", "input_flicker"),
        ("xdut.xcsa.xmirror.msky130_fd_pr__nfet_01v8", "id", "feedback"),
        ("xdut.xcsa.xcf_switch_p.msky130_fd_pr__pfet_01v8", "id", "feedback"),
        ("xdut.xcsa.xdrain_feed_copy3.msky130_fd_pr__nfet_01v8", "id", "feedback"),
        ("xdut.xcsa_bias.xvrefk_shift.msky130_fd_pr__pfet_01v8", "id", "feedback"),
        ("xdut.xcsa.xsource.msky130_fd_pr__pfet_01v8", "id", "feedback"),
        ("xdut.xcsa.xfreeze_n.msky130_fd_pr__nfet_01v8", "id", "feedback"),
        ("xdut.xcsa.xrefill_gate.msky130_fd_pr__pfet_01v8", "id", "feedback"),
        ("xdut.xcsa.xsink_degen.rbody", "thermal", "csa_other"),
        ("xdut.xcsa.xsink.msky130_fd_pr__nfet_01v8", "id", "csa_other"),
        ("xdut.xcsa.xclamp.msky130_fd_pr__pfet_01v8", "id", "csa_other"),
        ("xdut.xcsa_bias.xsink_filter.rbody", "thermal", "csa_other"),
        ("xdut.xshaper.xpair_a.msky130_fd_pr__pfet_01v8_lvt", "id", "shaper"),
        ("xdut.xbias.xrd0.rbody", "thermal", "bias"),
        ("xdut.xinject.xmgnd.msky130_fd_pr__nfet_01v8", "id", "inject"),
        ("rstrobe", "thermal", "fixture"),
    ],
)
def test_groups_by_instance_name(device, part, group):
    assert group_of(device, part) == group


def test_unknown_block_fails():
    with pytest.raises(WaveformError, match="no breakdown group"):
        group_of("xdut.xnew.xm1.msky130_fd_pr__nfet_01v8", "id")


def test_print_without_total_fails():
    text = "\n".join(line for line in noise_print().splitlines() if not line.startswith("onoise_total ="))
    with pytest.raises(WaveformError, match="no onoise_total"):
        parse_noise_print(text)


def test_print_without_devices_fails():
    with pytest.raises(WaveformError, match="per-device"):
        parse_noise_print("inoise_total = 8.2e-01\nonoise_total = 6.7e-04\n")


def test_garbled_value_fails():
    with pytest.raises(WaveformError, match="unreadable"):
        parse_noise_print(noise_print().replace("4.000000e+00", "4.0x0e+00", 1))


def test_stray_line_fails():
    with pytest.raises(WaveformError, match="neither"):
        parse_noise_print(noise_print() + "onoise_total.m.xdut.xcsa.xlone.msky130_fd_pr__nfet_01v8 = 1.0e-06\n")


def test_shot_noise_of_10_na_at_1_us():
    assert shot_noise_enc(10e-9, 1e-6) == pytest.approx(339.6, abs=0.5)


def test_shot_noise_scales_with_current_and_time():
    base = shot_noise_enc(10e-9, 1e-6)
    assert shot_noise_enc(40e-9, 1e-6) == pytest.approx(2 * base)
    assert shot_noise_enc(10e-9, 0.25e-6) == pytest.approx(base / 2)
    assert shot_noise_enc(0.0, 1e-6) == 0.0


@pytest.mark.parametrize("current, tau", [(-1e-9, 1e-6), (1e-9, 0.0), (float("nan"), 1e-6)])
def test_shot_noise_rejects_bad_input(current, tau):
    with pytest.raises(WaveformError):
        shot_noise_enc(current, tau)


def crrc_channel(tau=1e-6, cf=100e-15, gain=5.0):
    """Ideal integrator on Cf and CR-RC of tau: transfer in V/A and the peak per electron."""
    frequency = np.logspace(1, 9, 161)
    omega = 2 * np.pi * frequency
    transfer = gain * tau / cf / (1 + (omega * tau) ** 2)
    return frequency, transfer, gain * 1.602176634e-19 / cf / math.e


def test_shot_noise_through_an_ideal_crrc_matches_the_formula():
    frequency, transfer, per_electron = crrc_channel()
    enc = parallel_noise_enc(10e-9, frequency, transfer, per_electron)
    assert enc == pytest.approx(shot_noise_enc(10e-9, 1e-6), rel=0.01)


def test_shot_noise_through_a_crrc_grows_with_tau():
    frequency, transfer, per_electron = crrc_channel(tau=4e-6)
    assert parallel_noise_enc(10e-9, frequency, transfer, per_electron) == pytest.approx(679, rel=0.01)


def test_shot_noise_through_a_channel_rejects_a_garbled_transfer():
    frequency, transfer, per_electron = crrc_channel()
    transfer[40] = np.nan
    with pytest.raises(WaveformError):
        parallel_noise_enc(10e-9, frequency, transfer, per_electron)
    with pytest.raises(WaveformError):
        parallel_noise_enc(10e-9, frequency[::-1], transfer, per_electron)
