#!/usr/bin/env python3
"""Post-processing of the channel benches: reads the records in $SIGNOFF_DIR and prints figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from shaping import NoPulseError, WaveformError, inl_percent, measure_pulse, read_wrdata  # noqa: E402
from shaping.ratings import device_stress, flatten, parse_netlist, read_raw, stack_nodes, voltages  # noqa: E402

ARRIVAL = 1.0e-6
FULL_SCALE = 0.8
LEAKAGE_LEVELS = ("0n", "10n")
PEAK_WINDOW = (0.9, 1.1)
REPEAT_ARRIVAL = 1.001e-3
TOGGLE_ARRIVAL = 1.01e-3
HELD_ARRIVAL = 20e-6
SPUR_DELAY = 20e-6
ESCAPE_PULSE = 200e-3
OVERLOAD_ARRIVAL = 50e-6
DIRECTION_SPAN = 20e-6
QUIET_WINDOW = 5e-3

# leakage step: the CSA output's own excursion after each pulse, and the record taken round a pulse
PULSE_SETTLE = 1e-3
PULSE_BEFORE = 100e-6
PULSE_AFTER = 50e-6

# power-up: settled within these windows, and the record's last fifth flat to a fifth of them
CSA_SETTLE = 10e-3
OUT_SETTLE = 5e-3
FLAT_SHARE = 0.2

# ratings: nodes that a capacitor kicks, and how many of the worst devices are listed
KICK_NODES = {
    "rearm_kick": "xdut.xcsa.rearm_kick",
    "set_high": "xdut.xcsa.set_high",
    "set_low": "xdut.xcsa.set_low",
    "out_foot": "xdut.xcsa_bias.out_foot",
}
LISTED = 5

# CSA output band: room for the full-scale step below it and for the PMOS cascode load above it
CSA_FLOOR = 0.85
CSA_HEADROOM = 0.35


def supply():
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise WaveformError("SIGNOFF_VDD is not set")
    return float(vdd)


def csa_band():
    return CSA_FLOOR, supply() - CSA_HEADROOM


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def record(name, vectors=("v(out)",)):
    wave = read_wrdata(run_folder() / name)
    for vector in vectors:
        if vector not in wave:
            raise WaveformError(f"{name}: no vector {vector}")
    return wave


def pulse(_args):
    wave = record("pulse.txt", ("v(out)", "v(xdut.csa_out)"))
    figures = measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)
    before = wave["time"] < ARRIVAL
    csa_dc = float(np.mean(wave["v(xdut.csa_out)"][before]))
    print(f"peak_v = {figures.peak:.5f}")
    print(f"tp_us = {figures.peaking_time * 1e6:.5f}")
    print(f"baseline_v = {figures.baseline:.5f}")
    print(f"csa_dc_v = {csa_dc:.5f}")
    print(f"csa_headroom_v = {supply() - csa_dc:.5f}")


def linearity(args):
    charges, peaks = [], []
    for index in range(args.points):
        wave = record(f"linearity_{index}.txt")
        if "v(charge_tag)" not in wave:
            raise WaveformError(f"linearity_{index}.txt: no charge tag")
        charges.append(float(np.mean(wave["v(charge_tag)"])))
        peaks.append(measure_pulse(wave["time"], wave["v(out)"], ARRIVAL).peak)
    for charge, peak in zip(charges, peaks):
        print(f"# {charge * 1e15:7.1f} fC  peak {peak:.5f} V")
    print(f"inl_pct = {inl_percent(charges, peaks, FULL_SCALE):.4f}")


def leakage(_args):
    """A channel that gives no pulse or no CSA step is reported without the figures it lacks, so its rows fail."""
    low, high = csa_band()
    levels = {}
    for level in LEAKAGE_LEVELS:
        wave = record(f"leakage_{level}.txt", ("v(out)", "v(xdut.csa_out)"))
        before = wave["time"] < ARRIVAL
        csa_dc = float(np.mean(wave["v(xdut.csa_out)"][before]))
        try:
            figures = measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)
        except NoPulseError as error:
            print(f"# {level}A: {error}")
            figures = None
        else:
            print(f"# {level}A: baseline {figures.baseline:.5f} V, peak {figures.peak:.5f} V, CSA {csa_dc:.4f} V")
        levels[level] = (figures, csa_dc)
        print(f"csa_dc_v = {csa_dc:.5f}")
        print(f"csa_headroom_v = {float(os.environ['SIGNOFF_VDD']) - csa_dc:.5f}")

    without, with_leakage = levels["0n"][0], levels["10n"][0]
    if without is None:
        print("# no peak_ratio and no shift_mv: no full-scale pulse without leakage")
    else:
        ratio = 0.0 if with_leakage is None else with_leakage.peak / without.peak
        print(f"peak_ratio = {ratio:.5f}")
        in_band = all(low <= csa_dc <= high for _, csa_dc in levels.values())
        if not in_band:
            print(f"# no shift_mv: the CSA output left its band of {low:.2f} to {high:.2f} V")
        elif not PEAK_WINDOW[0] <= ratio <= PEAK_WINDOW[1]:
            print("# no shift_mv: the full-scale peak moved by more than 10% with the leakage")
        else:
            shift = abs(with_leakage.baseline - without.baseline)
            print(f"shift_mv = {shift * 1e3:.4f}")

    for level in LEAKAGE_LEVELS:
        wave = record(f"decay_{level}.txt", ("v(xdut.csa_out)",))
        time, csa = wave["time"], wave["v(xdut.csa_out)"]
        before = time < ARRIVAL
        if np.count_nonzero(before) < 2:
            raise WaveformError(f"decay_{level}.txt: no samples before the pulse")
        signed = csa - np.mean(csa[before])
        excursion = np.abs(signed)
        top = int(np.argmax(excursion))
        if time[top] < ARRIVAL or excursion[top] < 5e-3:
            print(f"# {level}A: no csa_decay_us and no csa_overshoot_pct: no CSA step after the 4 fC pulse")
            continue
        recovered = np.flatnonzero(excursion[top:] < excursion[top] / np.e)
        if recovered.size:
            decay = time[top + recovered[0]] - ARRIVAL
        else:
            decay = time[-1] - ARRIVAL
            print(f"# {level}A: the CSA output is still above 1/e of its step at the record's end")
        print(f"csa_decay_us = {decay * 1e6:.3f}")
        print(f"csa_overshoot_pct = {overshoot_percent(time, signed, top):.3f}")


def overshoot_percent(time, excursion, top):
    """Largest swing past the starting level after the step at index top, in % of the step."""
    step = excursion[top]
    recovered = np.flatnonzero(np.abs(excursion[top:]) < abs(step) / np.e)
    if not recovered.size or time[-1] - time[top] < 4 * (time[top + recovered[0]] - time[top]):
        raise WaveformError("record too short to show the return past the starting level")
    beyond = -np.sign(step) * excursion[top:]
    return max(float(np.max(beyond)), 0.0) / abs(step) * 100


def powerup(_args):
    wave = record("powerup.txt", ("v(out)", "v(xdut.csa_out)"))
    settle_figure(wave["time"], wave["v(out)"], wave["v(xdut.csa_out)"])


def escape(_args):
    wave = record("escape.txt", ("v(out)", "v(xdut.csa_out)"))
    before = wave["time"] < ESCAPE_PULSE
    settle_figure(wave["time"][before], wave["v(out)"][before], wave["v(xdut.csa_out)"][before])
    pulse = _window(wave, ESCAPE_PULSE - 0.5e-3)
    figures = measure_pulse(pulse["time"], pulse["v(out)"], ESCAPE_PULSE)
    print(f"# full-scale peak after the escape {figures.peak:.5f} V")


def settle_figure(time, out, csa):
    """Prints settle_ms: when the CSA output and out last enter their windows round the record's flat end."""
    csa_final, out_final = settled_level(time, csa, CSA_SETTLE), settled_level(time, out, OUT_SETTLE)
    if csa_final is None or out_final is None:
        print(f"# not flat at the record's end: CSA {csa[-1]:.4f} V, out {out[-1]:.5f} V")
        print(f"settle_ms = {time[-1] * 1e3:.3f}")
        return
    low, high = csa_band()
    print(f"# settled levels: out {out_final:.5f} V, CSA {csa_final:.4f} V")
    if not low <= csa_final <= high:
        print(f"# the settled CSA level is outside its band of {low:.2f} to {high:.2f} V")
        print(f"settle_ms = {time[-1] * 1e3:.3f}")
        return
    print(f"settle_ms = {settle_time(time, (csa, out), (csa_final, out_final), (CSA_SETTLE, OUT_SETTLE)) * 1e3:.4f}")


def overload(_args):
    wave = record("overload.txt", ("v(out)", "v(xdut.csa_out)"))
    time, out, csa = wave["time"], wave["v(out)"], wave["v(xdut.csa_out)"]
    idle = time < OVERLOAD_ARRIVAL
    if np.count_nonzero(idle) < 3:
        raise WaveformError("overload.txt: fewer than three samples before the charge")
    csa_idle, out_idle = float(np.mean(csa[idle])), float(np.mean(out[idle]))
    check_at = check_time()
    after = (time >= OVERLOAD_ARRIVAL) & (time < check_at)
    if not np.any(np.abs(csa[after] - csa_idle) >= 10 * CSA_SETTLE):
        raise WaveformError("overload.txt: the CSA output never left its idle level")

    # 100 times full scale at low gain pulls in volts away faster than the loop answers, and the
    # CSA output follows it through Cf for some 0.1 us, so the direction is that of the mean swing
    sign = overload_sign()
    early = after & (time < OVERLOAD_ARRIVAL + DIRECTION_SPAN)
    if np.count_nonzero(early) < 2:
        raise WaveformError("overload.txt: fewer than two samples just after the charge")
    offset = csa[early] - csa_idle
    swing = float(np.sum(np.diff(time[early]) * (offset[1:] + offset[:-1])))
    if np.sign(swing) != -sign:
        raise WaveformError(f"overload.txt: the CSA output moved the wrong way for an overload of sign {sign:+d}")
    back = settle_time(time[after], (csa[after], out[after]), (csa_idle, out_idle), (CSA_SETTLE, OUT_SETTLE))
    print(f"# idle levels: out {out_idle:.5f} V, CSA {csa_idle:.4f} V; before the check pulse out {out[after][-1]:.5f} V, CSA {csa[after][-1]:.4f} V")
    if back >= time[after][-1]:
        print("# not back before the check pulse")
    print(f"recover_ms = {(back - OVERLOAD_ARRIVAL) * 1e3:.4f}")
    quiet_figure(time[after], out[after] - out_idle, sign)
    pulse = _window(wave, check_at - 50e-6)
    check = measure_pulse(pulse["time"], pulse["v(out)"], check_at).peak
    reference = record("reference.txt", ("v(out)", "v(xdut.csa_out)"))
    normal = measure_pulse(reference["time"], reference["v(out)"], ARRIVAL).peak
    print(f"# full-scale peak after the overload {check:.5f} V, without it {normal:.5f} V")
    low, high = PEAK_WINDOW
    if not low <= check / normal <= high:
        raise WaveformError(f"overload.txt: the full-scale peak after the overload is {check / normal:.3f} of normal")


def quiet_figure(time, rise, sign):
    """Prints quiet_mv, the largest rise of out above its idle level between the overload and the check pulse.

    An overload of hit sign makes a pulse of its own, which is skipped. It ends at the first sample,
    after out has risen more than QUIET_WINDOW above its idle level, at which out is again no more
    than QUIET_WINDOW above it. The test is one-sided, so an undershoot that jumps past the window
    between two samples still ends the pulse.
    """
    start = 0
    if sign > 0:
        risen = np.flatnonzero(rise > QUIET_WINDOW)
        if risen.size:
            returned = np.flatnonzero(rise[risen[0]:] <= QUIET_WINDOW)
            if not returned.size:
                print(f"# out is still {rise[-1] * 1e3:.2f} mV above its idle level at the check pulse, so quiet_mv is the overload's own pulse")
                print(f"quiet_mv = {float(np.max(rise)) * 1e3:.4f}")
                return
            start = risen[0] + returned[0]
    largest = start + int(np.argmax(rise[start:]))
    print(f"# largest rise of out after the overload {rise[largest] * 1e3:+.2f} mV at {time[largest] * 1e3:.3f} ms, counted from {time[start] * 1e3:.3f} ms")
    print(f"quiet_mv = {max(float(rise[largest]), 0.0) * 1e3:.4f}")


def run_number(name, what):
    """The one number that the deck wrote to a file of the run folder, and the file's path."""
    path = run_folder() / name
    try:
        return float(path.read_text().strip()), path
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: no {what} ({error})") from None


def check_time():
    value, path = run_number("overload_check.txt", "check pulse time")
    if value <= OVERLOAD_ARRIVAL:
        raise WaveformError(f"{path}: check pulse at {value:g} s, not after the overload")
    return value


def overload_sign():
    value, path = run_number("overload_sign.txt", "overload sign")
    if value not in (1.0, -1.0):
        raise WaveformError(f"{path}: overload sign {value:g}, not 1 or -1")
    return int(value)


def leak_step(_args):
    """Prints back_ms, the time after the leakage step from which the CSA output stays inside its band
    and every full-scale pulse peaks within PEAK_WINDOW of normal (the same pulse at the final leakage
    without a step)."""
    plan = run_plan("leak_step_plan.txt", ("stop", "step", "first_pulse", "spacing", "leak_from", "leak_to"))
    step, stop, spacing = plan["step"], plan["stop"], plan["spacing"]
    if not (0 < plan["first_pulse"] < step < stop and spacing > 0):
        raise WaveformError(f"leak_step_plan.txt: no pulse before a step inside the record ({plan})")
    wave = record("leak_step.txt", ("v(out)", "v(xdut.csa_out)"))
    time, csa = wave["time"], wave["v(xdut.csa_out)"]
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"leak_step.txt: the record ends at {time[-1] * 1e3:.3f} ms, before {stop * 1e3:.3f} ms")
    length = time[-1] - step
    print(f"# leakage from {plan['leak_from'] * 1e9:g} to {plan['leak_to'] * 1e9:g} nA at {step * 1e3:g} ms")

    reference = record("leak_reference.txt", ("v(out)",))
    try:
        normal = measure_pulse(reference["time"], reference["v(out)"], ARRIVAL).peak
    except NoPulseError as error:
        print(f"# no full-scale pulse at the final leakage without the step ({error})")
        print(f"back_ms = {length * 1e3:.4f}")
        return
    print(f"# normal full-scale peak {normal:.5f} V")

    # pulses, each with the CSA output's own excursion after it
    count = int(np.floor((stop - PULSE_AFTER - plan["first_pulse"]) / spacing)) + 1
    arrivals = plan["first_pulse"] + spacing * np.arange(count)
    own = np.zeros(time.shape, dtype=bool)
    failing = np.zeros(time.shape, dtype=bool)
    low_pulses, last_failed = 0, False
    for arrival in arrivals:
        # from 1 us early, because ngspice echoes the plan's times to six digits
        span = (time >= arrival - 1e-6) & (time < arrival + PULSE_SETTLE)
        own |= span
        ratio, note = pulse_ratio(wave, arrival, normal)
        if arrival < step:
            print(f"# pulse at {arrival * 1e3:.3f} ms, before the step: {note}")
            continue
        last_failed = not PEAK_WINDOW[0] <= ratio <= PEAK_WINDOW[1]
        if last_failed:
            low_pulses += 1
            failing |= span
            print(f"# pulse at {arrival * 1e3:.3f} ms: {note}")
    print(f"# {low_pulses} of {np.count_nonzero(arrivals > step)} pulses after the step outside {PEAK_WINDOW[0]:g} to {PEAK_WINDOW[1]:g} of normal")

    # A failing pulse holds the channel out until its own excursion is over, since the CSA band
    # is not judged during a pulse's excursion.
    low, high = csa_band()
    outside = (time >= step) & ~own & ((csa < low) | (csa > high))
    waiting = np.flatnonzero(outside | failing)
    if outside.any():
        print(f"# the CSA output is last outside its band of {low:.2f} to {high:.2f} V at {time[outside][-1] * 1e3:.3f} ms")
    if last_failed or (waiting.size and waiting[-1] == time.size - 1):
        print("# not back by the end of the record")
        print(f"back_ms = {length * 1e3:.4f}")
        return
    back = time[waiting[-1] + 1] if waiting.size else step
    print(f"back_ms = {(back - step) * 1e3:.4f}")


def pulse_ratio(wave, arrival, normal):
    """Peak of the full-scale pulse at arrival over normal, 0 for a pulse that is missing or cannot be measured."""
    keep = (wave["time"] >= arrival - PULSE_BEFORE) & (wave["time"] <= arrival + PULSE_AFTER)
    try:
        ratio = measure_pulse(wave["time"][keep], wave["v(out)"][keep], arrival).peak / normal
    except WaveformError as error:
        return 0.0, f"counted as 0 of normal ({error})"
    return ratio, f"{ratio:.4f} of normal"


def run_plan(name, keys):
    """The run's settings that the deck echoed as 'name = value' lines."""
    path = run_folder() / name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: no run plan ({error})") from None
    values = {}
    for line in lines:
        if not line.strip():
            continue
        key, _, value = line.partition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise WaveformError(f"{path}: not a number in {line.strip()!r}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    return values


def settled_level(time, value, window):
    """Mean of the record's last fifth, or None where it still moves by more than a fifth of the window."""
    if time[-1] <= 0:
        raise WaveformError("the record does not run forward in time")
    tail = time >= time[-1] * (1 - FLAT_SHARE)
    if np.count_nonzero(tail) < 10:
        raise WaveformError("fewer than ten samples in the record's last fifth")
    if np.ptp(value[tail]) > FLAT_SHARE * window:
        return None
    return float(np.mean(value[tail]))


def settle_time(time, records, finals, windows):
    """First time from which every record stays within its window of its settled level."""
    inside = np.ones(time.shape, dtype=bool)
    for value, final, window in zip(records, finals, windows):
        inside &= np.abs(value - final) <= window
    waiting = np.flatnonzero(~inside)
    if not waiting.size:
        return float(time[0])
    if waiting[-1] == time.size - 1:
        return float(time[-1])
    return float(time[waiting[-1] + 1])


def _window(wave, start):
    keep = wave["time"] >= start
    return {name: values[keep] for name, values in wave.items()}


def _in_band(csa, time, before):
    low, high = csa_band()
    level = float(np.mean(csa[time < before][-10:]))
    return level, low <= level <= high


def repeat(_args):
    wave = record("repeat.txt", ("v(out)", "v(xdut.csa_out)"))
    head = {name: values[wave["time"] < 0.5e-3] for name, values in wave.items()}
    first = measure_pulse(head["time"], head["v(out)"], ARRIVAL)
    tail = _window(wave, 0.9e-3)
    second = measure_pulse(tail["time"], tail["v(out)"], REPEAT_ARRIVAL)
    level, in_band = _in_band(wave["v(xdut.csa_out)"], wave["time"], REPEAT_ARRIVAL)
    print(f"# first peak {first.peak:.5f} V, second {second.peak:.5f} V, CSA before the second {level:.4f} V")
    if not in_band:
        print("# the CSA output is out of its band before the second pulse")
    print(f"repeat_ratio = {second.peak / first.peak:.5f}")
    between = (wave["time"] >= first.peak_time + SPUR_DELAY) & (wave["time"] < REPEAT_ARRIVAL)
    if np.count_nonzero(between) < 10:
        raise WaveformError("repeat.txt: fewer than ten samples between the two pulses")
    spur = wave["v(out)"][between] - first.baseline
    largest = int(np.argmax(np.abs(spur)))
    print(f"# largest excursion between the pulses {spur[largest] * 1e3:+.2f} mV at {wave['time'][between][largest] * 1e6:.1f} us")
    print(f"spur_mv = {abs(spur[largest]) * 1e3:.4f}")


def toggle(_args):
    peaks = {}
    for name, arrival in (("toggle", TOGGLE_ARRIVAL), ("held", HELD_ARRIVAL)):
        wave = _window(record(f"{name}.txt", ("v(out)", "v(xdut.csa_out)")), arrival - 15e-6)
        level, in_band = _in_band(wave["v(xdut.csa_out)"], wave["time"], arrival)
        peaks[name] = measure_pulse(wave["time"], wave["v(out)"], arrival).peak
        print(f"# {name}: peak {peaks[name]:.5f} V, CSA before the pulse {level:.4f} V")
        if not in_band:
            print(f"# {name}: the CSA output is out of its band before the pulse")
    print(f"toggle_ratio = {peaks['toggle'] / peaks['held']:.5f}")


def ratings(_args):
    """Prints device_v, the largest |Vgs|, |Vgd| or |Vds| of any MOSFET over the record, the lowest
    voltage of each kick node, and apart from the limit the inner nodes of the long stacks."""
    folder = run_folder()
    texts = []
    for name in ("run.sp", "cells.spice"):
        try:
            texts.append((folder / name).read_text())
        except OSError as error:
            raise WaveformError(f"{folder / name}: no netlist ({error})") from None
    mosfets, others = flatten(*parse_netlist(*texts))
    names, data = read_raw(folder / "ratings.raw")
    time, table = data[:, 0], voltages(names, data)
    stacks = stack_nodes(mosfets, others)

    worst = device_stress(mosfets, table, time, skip=stacks)
    print(f"# {len(mosfets)} MOSFETs over {time[-1] * 1e3:.3f} ms in {time.size} points")
    for item in worst[:LISTED]:
        device = item.device
        print(f"# {device.name} ({device.model}, d {device.drain}, g {device.gate}, s {device.source}): "
              f"|V{item.pair}| {item.volts:.3f} V at {item.time * 1e6:.3f} us")
    print(f"device_v = {worst[0].volts:.4f}")

    for label, node in KICK_NODES.items():
        if node not in table:
            raise WaveformError(f"ratings.raw: no record of kick node {node}")
        lowest = int(np.argmin(table[node]))
        print(f"# {node} lowest at {time[lowest] * 1e6:.3f} us")
        print(f"{label}_min_v = {table[node][lowest]:.4f}")

    # ngspice splits a long device's channel charge quasi-statically, so when one end of a stack
    # steps its inner nodes spike by tens of volts for a few ns; they are no real voltage
    if not stacks:
        raise WaveformError("no inner node of a long stack in the netlist")
    missing = sorted(node for node in stacks if node not in table)
    if missing:
        raise WaveformError(f"ratings.raw: no record of stack node {missing[0]}")
    extremes = sorted(((float(np.max(np.abs(table[node]))), node) for node in stacks), reverse=True)
    for volts, node in extremes[:LISTED]:
        print(f"# inner stack node {node}: |V| up to {volts:.2f} V, not judged")
    print(f"stack_inner_v = {extremes[0][0]:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("pulse").set_defaults(run=pulse)
    lin = commands.add_parser("linearity")
    lin.add_argument("--points", type=int, default=6)
    lin.set_defaults(run=linearity)
    commands.add_parser("leakage").set_defaults(run=leakage)
    commands.add_parser("powerup").set_defaults(run=powerup)
    commands.add_parser("escape").set_defaults(run=escape)
    commands.add_parser("overload").set_defaults(run=overload)
    commands.add_parser("leak_step").set_defaults(run=leak_step)
    commands.add_parser("repeat").set_defaults(run=repeat)
    commands.add_parser("toggle").set_defaults(run=toggle)
    commands.add_parser("ratings").set_defaults(run=ratings)
    args = parser.parse_args()
    try:
        args.run(args)
    except WaveformError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
