"""Per-device output noise from ngspice, grouped by block, and ENC from it."""

import math
import re

import numpy as np

from .waveform import WaveformError

ELECTRON = 1.602176634e-19

# onoise_total.m.xdut.xcsa.xinput.msky130_fd_pr__pfet_01v8_lvt.1overf = 1.486175e-04
LINE = re.compile(r"^\s*(onoise_total[^\s=]*)\s*=\s*(\S+)\s*$", re.M)

GROUPS = (
    "input_white",
    "input_flicker",
    "feedback",
    "csa_other",
    "shaper",
    "bias",
    "inject",
    "fixture",
)

# leakage feedback of the CSA: pair, held mirror, hold aids and their windows, Cf switches
FEEDBACK = {
    "xcsa": re.compile(
        r"^x(pair_|sub_|fold_|source$|source_diode$|freeze|park|mirror$|hold_|timer_|hg_|power_on_|"
        r"window_|rail_|railed_|low_|high_|high$|set_|expired|rearm|drain|floor|keep_|refill|cf_switch_|cf_park$)"
    ),
    "xcsa_bias": re.compile(r"^x(in_replica|vrefk_|out_shift|out_lift|shift_hg_|headroom_|hold_ground_)"),
}

BLOCKS = {"xshaper": "shaper", "xbias": "bias", "xinject": "inject"}


def parse_noise_print(text):
    """Total and {(device, part): V rms} from `print all` of an ngspice noise2 plot.

    The plot holds the total, one line per device and one per noise source of that
    device. Only the sources are returned, since the device lines are their sums.
    """
    values = {}
    for name, value in LINE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise WaveformError(f"unreadable noise value {value!r} for {name}") from None
    if "onoise_total" not in values:
        raise WaveformError("no onoise_total in the noise print")
    total = values.pop("onoise_total")
    if not math.isfinite(total) or total <= 0:
        raise WaveformError(f"onoise_total {total} is not positive")

    # MOS sources end in .part, resistor sources in _part
    sources = {}
    devices = set()
    for name, value in values.items():
        base = _base(name)
        if base in values:
            if not math.isfinite(value) or value < 0:
                raise WaveformError(f"{name} = {value} is not a noise value")
            sources[(_device(base), name[len(base) + 1:])] = value
            devices.add(base)
    if not sources:
        raise WaveformError("no per-device noise in the print (noise needs pts_per_summary)")
    stray = sorted(name for name in values if name not in devices and _base(name) not in values)
    if stray:
        raise WaveformError(f"noise lines that are neither a device nor a source: {', '.join(stray[:5])}")
    return total, sources


def _base(name):
    cut = max(name.rfind("."), name.rfind("_"))
    base = name[:cut]
    return None if base == "onoise_total" else base


def _device(base):
    """Element path of a device line: m.xdut.xcsa.xinput.msky130... -> xdut.xcsa.xinput.msky130..."""
    rest = base[len("onoise_total"):].lstrip("._")
    return rest.split(".", 1)[1] if "." in rest else rest


def group_of(device, part):
    """Breakdown group of one noise source."""
    path = device.split(".")
    if path[0] != "xdut":
        return "fixture"
    if len(path) < 3:
        raise WaveformError(f"{device}: not inside a block of the channel")
    block, instance = path[1], path[2]
    if block in FEEDBACK:
        if FEEDBACK[block].match(instance):
            return "feedback"
        if block == "xcsa" and instance == "xinput":
            return "input_flicker" if part == "1overf" else "input_white"
        return "csa_other"
    if block in BLOCKS:
        return BLOCKS[block]
    raise WaveformError(f"{device}: no breakdown group for block {block}")


def grouped_noise(sources):
    """{group: V rms}, summed in quadrature, with every group present."""
    power = dict.fromkeys(GROUPS, 0.0)
    for (device, part), value in sources.items():
        power[group_of(device, part)] += value * value
    return {group: math.sqrt(value) for group, value in power.items()}


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def shot_noise_enc(current, tau):
    """ENC in electrons rms of the shot noise of a DC current into a CR-RC of time constant tau."""
    if not current >= 0 or not tau > 0:
        raise WaveformError(f"shot noise needs current >= 0 and tau > 0, not {current}, {tau}")
    return math.sqrt(math.e**2 / 8 * 2 * ELECTRON * current * tau) / ELECTRON


def breakdown_enc(total, sources, per_electron, tolerance=0.01):
    """ENC of the total and of every group, in electrons rms, from output noise in V rms.

    per_electron is the peak on out in V for one electron. The groups must add up in
    quadrature to the total within `tolerance`, else a source was lost or counted twice.
    """
    if not per_electron > 0:
        raise WaveformError(f"peak per electron {per_electron} is not positive")
    groups = {group: value / per_electron for group, value in grouped_noise(sources).items()}
    enc = total / per_electron
    summed = quadrature(groups.values())
    if abs(summed - enc) > tolerance * enc:
        raise WaveformError(f"the groups add up to {summed:.4g} e against a total of {enc:.4g} e")
    return enc, groups


def instance_noise(sources):
    """{instance of the channel (block.instance): V rms}, every source of its devices in quadrature."""
    power = {}
    for (device, _part), value in sources.items():
        path = device.split(".")
        instance = ".".join(path[1:3]) if path[0] == "xdut" else path[0]
        power[instance] = power.get(instance, 0.0) + value * value
    return {instance: math.sqrt(value) for instance, value in power.items()}


def parallel_noise_enc(current, frequency, transfer, per_electron):
    """ENC in electrons rms of the shot noise of `current` into in, through the channel's own transfer.

    transfer is |out / current into in| in V/A at each frequency in Hz, per_electron the peak
    on out in V for one electron.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = 2 * ELECTRON * current * np.asarray(transfer, dtype=float) ** 2
    if frequency.size < 2 or frequency.shape != power.shape or np.any(np.diff(frequency) <= 0):
        raise WaveformError("the transfer needs rising frequencies, one value at each")
    if not np.all(np.isfinite(power)) or not per_electron > 0:
        raise WaveformError("the transfer or the peak per electron is not usable")
    return math.sqrt(float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))) / per_electron


# The feedback network at 10 nA by path, for the datasheet's trace. Each source goes to the
# first row whose block, instance and part match; part None matches every part. The start-up
# clamp sits on in but belongs to csa_other in GROUPS, so the trace covers the feedback group
# and that one device.
TRACE = (
    ("mirror_thermal", "held mirror, channel thermal", "xcsa", r"xmirror$", ("id",)),
    ("mirror_flicker", "held mirror, 1/f", "xcsa", r"xmirror$", ("1overf",)),
    ("mirror_other", "held mirror, gate and body", "xcsa", r"xmirror$", None),
    ("source_line", "15 MOhm source line", "xcsa_bias", r"xhold_ground_degen$", None),
    ("line_base", "base of the line (1 uA leg, 0.1 V resistor)", "xcsa_bias", r"xhold_ground_(leg|base)$", None),
    ("references", "pair gate references (shifters, lifts, headroom trim)", "xcsa_bias", r"x", None),
    ("hold_pair", "hold node: pair out and sub units", "xcsa", r"xpair_(out\d+|sub)$", None),
    ("hold_sub", "hold node: sub mirror", "xcsa", r"xsub_", None),
    ("hold_freeze", "hold node: freeze switch and park", "xcsa", r"x(freeze_[np]|park|park_limit)$", None),
    ("hold_keeper", "hold node: keeper and its replicas on the base", "xcsa", r"xkeep_", None),
    ("hold_drain", "hold node: drain pair", "xcsa", r"xdrain(_(tail|switch|off|out|ref|low_diode|low_mirror|high_diode))?$", None),
    ("hold_refill", "hold node: refill", "xcsa", r"xrefill", None),
    ("source_branch", "pair source branch and its fold into in", "xcsa", r"x(pair_source\d+|fold_diode|fold_mirror|source_diode|source)$", None),
    ("in_floor", "in: floor clamp", "xcsa", r"xfloor", None),
    ("in_drain_feed", "in: drain feed", "xcsa", r"xdrain_feed", None),
    ("in_low_sense", "in: low sense", "xcsa", r"xlow_(sense|diode|copy|sink)$", None),
    ("in_cf_switch", "in: Cf switches and plate park", "xcsa", r"xcf_", None),
    ("in_clamp", "in: start-up clamp", "xcsa", r"xclamp$", None),
    ("rest", "timers, flags and logic", None, None, None),
)


def trace_feedback(sources, rows=TRACE):
    """{row: V rms} of the feedback group and the start-up clamp, every source of a row in quadrature.

    A feedback source that no named row takes falls to the last row, whose block is None.
    """
    compiled = [(name, block, re.compile(pattern) if pattern else None, parts) for name, _, block, pattern, parts in rows]
    if compiled[-1][1] is not None:
        raise WaveformError("the last trace row must take what the others leave")
    power = {name: 0.0 for name, *_ in compiled}
    for (device, part), value in sources.items():
        path = device.split(".")
        if path[0] != "xdut" or len(path) < 3:
            continue
        feedback = group_of(device, part) == "feedback"
        for name, block, pattern, parts in compiled:
            if block is None:
                if feedback:
                    power[name] += value * value
                break
            if path[1] == block and pattern.match(path[2]) and (parts is None or part in parts):
                if feedback or name == "in_clamp":
                    power[name] += value * value
                break
    return {name: math.sqrt(value) for name, value in power.items()}
