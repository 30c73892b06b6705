#!/usr/bin/env python3
"""Blind time after a burst of hits and settling after a switch to low gain: posts of datasheet/recovery.toml and their tables."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from shaping import WaveformError, measure_pulse  # noqa: E402
from supply_tables import TableError, circuit_commit  # noqa: E402

ARRIVAL = 1.0e-6
HELD_ARRIVAL = 20e-6
LEVEL_SPAN = 20e-6
SWITCH_SETTLE = 10e-3
SWITCH_CHARGES = ("100f", "20f")


def level_before(time, value, moment):
    """Mean of a record over the LEVEL_SPAN before `moment`."""
    before = (time >= moment - LEVEL_SPAN) & (time < moment)
    if np.count_nonzero(before) < 2:
        raise WaveformError(f"fewer than two samples in the {LEVEL_SPAN * 1e6:g} us before {moment * 1e3:.4f} ms")
    return float(np.mean(value[before]))


def time_back(time, offset, bound, start, what):
    """Time from `start` after which `offset` stays within `bound`, or until the record's end."""
    outside = np.flatnonzero(np.abs(offset) > bound)
    if outside.size and outside[-1] == offset.size - 1:
        print(f"# {what} is still {offset[-1] * 1e3:+.1f} mV off its idle level at the record's end")
        return time[-1] - start
    return (time[outside[-1] + 1] if outside.size else start) - start


# burst: one check pulse a delay after the last hit of the burst


def burst(_args):
    plan = measure.run_plan("burst_plan.txt", ("stop", "last_hit", "check", "hits", "spacing"))
    last_hit, check, stop = plan["last_hit"], plan["check"], plan["stop"]
    if not 0 < last_hit < check < stop:
        raise WaveformError(f"burst_plan.txt: no check after the burst inside the record ({plan})")
    wave = measure.record("burst.txt", ("v(out)", "v(xdut.csa_out)"))
    time, csa = wave["time"], wave["v(xdut.csa_out)"]
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"burst.txt: the record ends at {time[-1] * 1e3:.3f} ms, before {stop * 1e3:.3f} ms")
    delay = check - last_hit
    print(f"# {plan['hits']:g} hits {plan['spacing'] * 1e6:g} us apart, the last at {last_hit * 1e3:.3f} ms, "
          f"the check {delay * 1e3:g} ms later")

    reference = measure.record("reference.txt", ("v(out)",))
    normal = measure_pulse(reference["time"], reference["v(out)"], ARRIVAL).peak
    ratio, note = measure.pulse_ratio(wave, check, normal)
    print(f"# check pulse {note}, normal peak {normal:.5f} V")

    low, high = measure.csa_band()
    level = level_before(time, csa, check)
    waiting = (time > last_hit) & (time < check)
    outside = np.flatnonzero(waiting & ((csa < low) | (csa > high)))
    if not outside.size:
        band = 0.0
    elif level < low or level > high:
        print(f"# the CSA output is outside its band of {low:.2f} to {high:.2f} V at the check")
        band = delay
    else:
        band = time[outside[-1] + 1] - last_hit
    good = measure.PEAK_WINDOW[0] <= ratio <= measure.PEAK_WINDOW[1] and low <= level <= high
    print(f"check_ratio = {ratio:.5f}")
    print(f"csa_before_v = {level:.5f}")
    print(f"band_ms = {band * 1e3:.4f}")
    print(f"lowest_csa_v = {float(np.min(csa[waiting])):.5f}")
    print(f"normal = {int(good)}")


# gain_switch: hg falls; the CSA output's return to its idle level and pulses 1 ms later


def gain_switch(_args):
    plan = measure.run_plan("gain_switch_plan.txt", ("switch", "pulse"))
    switch, arrival = plan["switch"], plan["pulse"]
    if not 0 < switch < arrival:
        raise WaveformError(f"gain_switch_plan.txt: no pulse after the switch ({plan})")

    peaks, idle, out_idle = {}, None, None
    for charge in SWITCH_CHARGES:
        held = measure.record(f"held_{charge}.txt", ("v(out)", "v(xdut.csa_out)"))
        if idle is None:
            idle = level_before(held["time"], held["v(xdut.csa_out)"], HELD_ARRIVAL)
            out_idle = level_before(held["time"], held["v(out)"], HELD_ARRIVAL)
        switched = measure.record(f"switch_{charge}.txt", ("v(out)", "v(xdut.csa_out)"))
        late = switched["time"] >= arrival - 15e-6
        level = level_before(switched["time"], switched["v(xdut.csa_out)"], arrival)
        peaks[charge] = (
            measure_pulse(switched["time"][late], switched["v(out)"][late], arrival).peak,
            measure_pulse(held["time"], held["v(out)"], HELD_ARRIVAL).peak,
        )
        print(f"# {charge}C: peak {peaks[charge][0]:.5f} V after the switch, {peaks[charge][1]:.5f} V with hg held low, "
              f"CSA {(level - idle) * 1e3:+.2f} mV off its idle level before the pulse")
    print(f"# idle levels at low gain: CSA {idle:.4f} V, out {out_idle:.5f} V")

    wave = measure.record("settle.txt", ("v(out)", "v(xdut.csa_out)"))
    time, csa = wave["time"], wave["v(xdut.csa_out)"]
    if time[-1] <= arrival:
        raise WaveformError(f"settle.txt: the record ends at {time[-1] * 1e3:.3f} ms, before the pulses")
    after = time >= switch
    offset = csa[after] - idle
    print(f"csa_offset_1ms_mv = {float(np.interp(arrival, time, csa) - idle) * 1e3:.4f}")
    print(f"csa_offset_end_mv = {float(offset[-1]) * 1e3:.4f}")
    print(f"largest_offset_mv = {float(offset[np.argmax(np.abs(offset))]) * 1e3:.4f}")
    settle = time_back(time[after], offset, SWITCH_SETTLE, switch, "the CSA output")
    print(f"settle_ms = {settle * 1e3:.4f}")

    # the switch's own pulse on out, against out's level with hg held low
    out_offset = wave["v(out)"][after] - out_idle
    print(f"out_peak_mv = {float(np.max(out_offset)) * 1e3:.4f}")
    print(f"out_dip_mv = {float(np.min(out_offset)) * 1e3:.4f}")
    out_back = time_back(time[after], out_offset, measure.OUT_SETTLE, switch, "out")
    print(f"out_back_us = {out_back * 1e6:.3f}")
    for charge, (switched, held) in peaks.items():
        print(f"ratio_{charge}c = {switched / held:.5f}")


# tables from the signoff log

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\S+) (?P<params>[^:]+): (?P<rest>.+)$")
FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+)$")

BURST_FIGURES = ("check_ratio", "csa_before_v", "band_ms", "lowest_csa_v", "normal")
SWITCH_FIGURES = ("settle_ms", "csa_offset_1ms_mv", "largest_offset_mv", "csa_offset_end_mv", "out_peak_mv",
                  "out_dip_mv", "out_back_us", "ratio_100fc", "ratio_20fc")


def parse(text, bench):
    """{(corner, (name, value), ...): {figure: value} or the failure's text} for every run of bench in the log."""
    runs = {}
    for line in text.splitlines():
        found = LINE.match(line.strip())
        if not found or found["bench"] != bench:
            continue
        try:
            params = tuple(sorted((name, float(value)) for name, value in
                                  (item.split("=", 1) for item in found["params"].split())))
        except ValueError:
            raise TableError(f"unreadable settings in {line.strip()!r}") from None
        items = [FIGURE.match(item.strip()) for item in found["rest"].split(",")]
        if all(items):
            runs[(found["corner"], *params)] = {item[1]: float(item[2]) for item in items}
        else:
            runs[(found["corner"], *params)] = found["rest"].strip()
    if not runs:
        raise TableError(f"no {bench} runs in the log")
    return runs


def settings(key, names):
    params = dict(key[1:])
    missing = [name for name in names if name not in params]
    if missing:
        raise TableError(f"a run without {', '.join(missing)}: {key}")
    return params


def run_rows(runs, names, figures):
    """One CSV row a run: corner, settings, figures, and the failure's text where the post failed."""
    rows = []
    for key in sorted(runs):
        params, found = settings(key, names), runs[key]
        cells = [key[0]] + [f"{params[name]:g}" for name in names]
        if isinstance(found, str):
            cells += [""] * len(figures) + ['"' + found.replace('"', "'") + '"']
        else:
            absent = [name for name in figures if name not in found]
            if absent:
                raise TableError(f"{key}: no {', '.join(absent)}")
            cells += [f"{found[name]:.5g}" for name in figures] + [""]
        rows.append(",".join(cells))
    return rows


def blind_times(runs):
    """{(corner, hg, leak, spacing): figures} from the checks at every delay.

    blind_ms is the shortest delay from which every check at that delay and later is normal. A
    failed run counts as a check that is not normal. blind_ms is None where the longest delay still
    fails, and equals the shortest delay where every check is normal.
    """
    series = {}
    for key, found in runs.items():
        params = settings(key, ("hg", "leak", "spacing", "delay"))
        series.setdefault((key[0], params["hg"], params["leak"], params["spacing"]), []).append((params["delay"], found))
    summary = {}
    for setting, checks in sorted(series.items()):
        checks.sort(key=lambda item: item[0])
        good = [not isinstance(found, str) and found.get("normal") == 1 for _, found in checks]
        longest = checks[-1][1]
        if not good[-1]:
            blind = None
        else:
            failing = [index for index, passed in enumerate(good) if not passed]
            blind = checks[failing[-1] + 1][0] if failing else checks[0][0]
        summary[setting] = {
            "blind_ms": None if blind is None else blind * 1e3,
            "all_normal": all(good),
            "shortest_ms": checks[0][0] * 1e3,
            "longest_ms": checks[-1][0] * 1e3,
            "band_ms": None if isinstance(longest, str) else longest["band_ms"],
            "lowest_csa_v": None if isinstance(longest, str) else longest["lowest_csa_v"],
            "failed_runs": sum(isinstance(found, str) for _, found in checks),
        }
    return summary


def heading(target):
    return f"# Generated by datasheet/recovery.py from {target} at {circuit_commit(('spice', 'layout'))}, extracted csa"


def burst_table(args):
    runs = parse(args.log.read_text(errors="replace"), "burst")
    names = ("hg", "leak", "spacing", "delay")
    lines = [heading("make burst") + ", one run a check delay; a failed post keeps its reason",
             ",".join(["corner", *names, *BURST_FIGURES, "failure"])]
    args.table.write_text("\n".join(lines + run_rows(runs, names, BURST_FIGURES)) + "\n")

    lines = [heading("make burst") + "; blind_ms is the shortest check delay from which every check is",
             "# within 10% of normal with the CSA output in its band, empty where the longest delay still fails;",
             "# band_ms and lowest_csa_v are from the run at the longest delay",
             "corner,hg,leak,spacing,blind_ms,all_normal,shortest_ms,longest_ms,band_ms,lowest_csa_v,failed_runs"]
    for (corner, hg, leak, spacing), found in blind_times(runs).items():
        cells = [corner, f"{hg:g}", f"{leak:g}", f"{spacing:g}"]
        for name in ("blind_ms", "all_normal", "shortest_ms", "longest_ms", "band_ms", "lowest_csa_v", "failed_runs"):
            value = found[name]
            cells.append("" if value is None else f"{value:.5g}" if isinstance(value, float) else str(int(value)))
        lines.append(",".join(cells))
    args.summary.write_text("\n".join(lines) + "\n")


def switch_table(args):
    runs = parse(args.log.read_text(errors="replace"), "gain_switch")
    names = ("leak",)
    lines = [heading("make gain-switch") + "; hg falls from high gain at 10 us; a failed post keeps its reason",
             ",".join(["corner", *names, *SWITCH_FIGURES, "failure"])]
    args.table.write_text("\n".join(lines + run_rows(runs, names, SWITCH_FIGURES)) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("burst").set_defaults(run=burst)
    commands.add_parser("gain_switch").set_defaults(run=gain_switch)
    command = commands.add_parser("burst_table")
    command.add_argument("log", type=Path)
    command.add_argument("table", type=Path)
    command.add_argument("summary", type=Path)
    command.set_defaults(run=burst_table)
    command = commands.add_parser("switch_table")
    command.add_argument("log", type=Path)
    command.add_argument("table", type=Path)
    command.set_defaults(run=switch_table)
    args = parser.parse_args()
    try:
        args.run(args)
    except (WaveformError, TableError, OSError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
