#!/usr/bin/env python3
"""Datasheet runs on the channel at one corner: charge gain, full-scale pulses, hit and test-pulse rates."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "datasheet"))

from figures import csa_step, highest_passing, tail_time, train_peaks, within  # noqa: E402
from shaping import WaveformError, measure_pulse, read_wrdata  # noqa: E402
from shaping.channel_run import (  # noqa: E402
    ARRIVAL,
    CHANNEL,
    DEFAULT_CODE,
    FIXTURE,
    FULL_SCALE_CHARGE,
    NOMINAL_CINJ,
    TEST_CHARGE,
    Setup,
    SimulationError,
    picked_code,
    run_deck,
)

CSA_DELAY = 0.3e-6


def setup():
    return Setup.from_environment()


def deck(setup, title, gain, code, sources, control, vinj_level=0.0):
    lines = [f"* {title}", f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    lines += [
        f'.include "{CHANNEL}"',
        f'.include "{FIXTURE}"',
        "xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel",
        f".param hg={1 if gain == 'hg' else 0} code={code} cd={setup.cd:.6g} leak=0 vinj_level={vinj_level:.6g}",
        "",
    ]
    lines += sources
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(setup, name, title, gain, code, sources, stop, step="2n", vinj_level=0.0):
    control = [
        "save v(out) v(xdut.csa_out)",
        f"tran {step} {stop:.6g} 0 {step}",
        f"wrdata {name}.txt v(out) v(xdut.csa_out)",
    ]
    text = deck(setup, title, gain, code, sources, control, vinj_level)
    record = run_deck(setup, name, text, f"{name}.txt")
    try:
        wave = read_wrdata(record)
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    for vector in ("v(out)", "v(xdut.csa_out)"):
        if vector not in wave:
            raise SimulationError(f"{record}: no vector {vector}")
    return wave


def exact_source(charge, arrivals):
    """Exact 1 ns current pulses into the detector node, one PWL corner list for the whole train."""
    level = charge / 1e-9
    points = ["0 0"]
    for moment in arrivals:
        points.append(f"{moment:.9g} 0 {moment + 0.1e-9:.9g} {level:.6g}")
        points.append(f"{moment + 1.0e-9:.9g} {level:.6g} {moment + 1.1e-9:.9g} 0")
    return [f"iexact 0 in pwl({' '.join(points)})", "vstrobe strobe_level 0 dc 0"]


def strobe_source(edges):
    """Strobe as a 0..1 PWL with 2 ns edges, starting low; edges are the times of each change."""
    points, level = ["0 0"], 0
    for moment in edges:
        points.append(f"{moment:.9g} {level} {moment + 2e-9:.9g} {1 - level}")
        level = 1 - level
    return [f"vstrobe strobe_level 0 pwl({' '.join(points)})"]


def trimmed_code(setup, gain):
    return picked_code(setup, gain)[0]


# Charge gain and full-scale pulses


def gain(args):
    folder = setup()
    for gain_name in args.gains:
        code = trimmed_code(folder, gain_name)
        print(f"code_{gain_name} = {code}")
        charge = TEST_CHARGE[gain_name]
        for label, used in (("trimmed", code), ("default", DEFAULT_CODE)):
            name = f"exact_{gain_name}_{label}"
            wave = simulate(folder, name, f"{gain_name} exact {charge * 1e15:g} fC at code {used}",
                            gain_name, used, exact_source(charge, [ARRIVAL]), 5e-6)
            pulse = measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)
            step = csa_step(wave["time"], wave["v(xdut.csa_out)"], ARRIVAL, CSA_DELAY)
            print(f"peak_mv_fc_{gain_name}_{label} = {pulse.peak / (charge * 1e15) * 1e3:.5f}")
            print(f"csa_mv_fc_{gain_name}_{label} = {step / (charge * 1e15) * 1e3:.5f}")
            print(f"tp_us_{gain_name}_{label} = {pulse.peaking_time * 1e6:.5f}")

        full = FULL_SCALE_CHARGE[gain_name]
        wave = simulate(folder, f"full_{gain_name}", f"{gain_name} exact full scale at code {code}",
                        gain_name, code, exact_source(full, [ARRIVAL]), ARRIVAL + 5.2e-6)
        pulse = measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)
        print(f"full_peak_v_{gain_name} = {pulse.peak:.5f}")


# Hit rate from periodic exact pulses

# Highest rate first, and the search stops at the first rate that passes, since a lower
# rate only leaves the CSA output more time to recover.
HIT_RATES = (50e3, 20e3, 10e3, 5e3, 2e3, 1e3, 0.5e3)
HIT_COUNT = 6
TAIL_RECORD = 60e-6


def hit_rate(args):
    folder = setup()
    for gain_name in args.gains:
        code = trimmed_code(folder, gain_name)
        full = FULL_SCALE_CHARGE[gain_name]
        print(f"code_{gain_name} = {code}")

        wave = simulate(folder, f"tail_{gain_name}", f"{gain_name} single full-scale pulse with its tail",
                        gain_name, code, exact_source(full, [ARRIVAL]), ARRIVAL + TAIL_RECORD, step="10n")
        tail = tail_time(wave["time"], wave["v(out)"], ARRIVAL)
        print(f"tail_us_{gain_name} = {tail * 1e6:.4f}")
        print(f"pileup_khz_{gain_name} = {1e-3 / tail:.4f}")

        rates, verdicts = [], []
        for rate in HIT_RATES:
            arrivals = [ARRIVAL + index / rate for index in range(HIT_COUNT)]
            name = f"train_{gain_name}_{rate / 1e3:g}k"
            wave = simulate(folder, name, f"{gain_name} {HIT_COUNT} full-scale pulses at {rate / 1e3:g} kHz",
                            gain_name, code, exact_source(full, arrivals), arrivals[-1] + 6e-6, step="50n")
            peaks, levels, _ = train_peaks(wave["time"], wave["v(out)"], arrivals)
            csa = np.interp(np.array(arrivals) - 0.05e-6, wave["time"], wave["v(xdut.csa_out)"])
            steps = [csa_step(wave["time"], wave["v(xdut.csa_out)"], moment, window=0.2e-6) for moment in arrivals]
            passed = within(peaks, levels)
            tag = f"{gain_name}_{rate / 1e3:g}k"
            print(f"worst_peak_pct_{tag} = {float(np.max(np.abs(peaks / peaks[0] - 1))) * 100:.4f}")
            print(f"worst_level_mv_{tag} = {float(np.max(np.abs(levels))) * 1e3:.4f}")
            print(f"lowest_csa_v_{tag} = {float(np.min(csa)):.4f}")
            print(f"smallest_csa_step_v_{tag} = {float(np.min(steps)):.4f}")
            print(f"lowest_csa_out_v_{tag} = {float(np.min(wave['v(xdut.csa_out)'])):.4f}")
            print(f"pass_{tag} = {int(passed)}")
            rates.append(rate)
            verdicts.append(passed)
            if passed:
                break
        best = highest_passing(rates, verdicts)
        if best is None:
            print(f"# {gain_name}: every rate fails, down to {HIT_RATES[-1] / 1e3:g} kHz")
            print(f"hit_rate_below_khz_{gain_name} = {HIT_RATES[-1] / 1e3:g}")
        else:
            print(f"hit_rate_khz_{gain_name} = {best / 1e3:g}")


# Test-pulse rate through the injection

# Strobe high for a short record (the rising edge's charge is still on Cf when it falls)
# and for a long one (the CSA has let the charge go, so the falling edge rails it high).
STROBE_HIGH = (10e-6, 1e-3)
STROBE_DELAYS = {10e-6: (5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6),
                 1e-3: (50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3)}
PEAK_SHARE = 0.01


def pulse_rate(args):
    folder = setup()
    for gain_name in args.gains:
        code = trimmed_code(folder, gain_name)
        vinj = FULL_SCALE_CHARGE[gain_name] / NOMINAL_CINJ
        print(f"code_{gain_name} = {code}")
        for high in STROBE_HIGH:
            found = None
            for delay in STROBE_DELAYS[high]:
                fall = ARRIVAL + high
                second = fall + delay
                name = f"strobe_{gain_name}_{high * 1e6:g}u_{delay * 1e6:g}u"
                wave = simulate(folder, name, f"{gain_name} test pulse {delay * 1e6:g} us after the strobe fell",
                                gain_name, code, strobe_source([ARRIVAL, fall, second]), second + 6e-6,
                                step="50n", vinj_level=vinj)
                first = measure_pulse(wave["time"][wave["time"] < fall], wave["v(out)"][wave["time"] < fall], ARRIVAL)
                late = wave["time"] >= second - 0.5e-6
                again = measure_pulse(wave["time"][late], wave["v(out)"][late], second)
                absolute = again.peak + again.baseline - first.baseline
                ratio = absolute / first.peak
                tag = f"{gain_name}_{high * 1e6:g}u_{delay * 1e6:g}u"
                highest = float(np.max(wave["v(xdut.csa_out)"][(wave["time"] > fall) & (wave["time"] < second)]))
                print(f"peak_ratio_{tag} = {ratio:.5f}")
                print(f"level_mv_{tag} = {(again.baseline - first.baseline) * 1e3:.4f}")
                print(f"csa_high_v_{tag} = {highest:.4f}")
                if abs(ratio - 1) <= PEAK_SHARE:
                    found = delay
                    break
            tag = f"{gain_name}_{high * 1e6:g}u"
            if found is None:
                print(f"# {tag}: no delay up to {STROBE_DELAYS[high][-1] * 1e6:g} us keeps the peak within 1%")
                print(f"recovery_above_us_{tag} = {STROBE_DELAYS[high][-1] * 1e6:g}")
                continue
            print(f"recovery_us_{tag} = {found * 1e6:g}")
            print(f"pulse_rate_khz_{tag} = {1e-3 / (high + found):.5g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("--gain", dest="gains", action="append", choices=("hg", "lg"),
                        help="one gain (repeatable); both by default")
    args = parser.parse_args()
    args.gains = args.gains or ["hg", "lg"]
    try:
        RUNS[args.run](args)
    except (SimulationError, WaveformError) as error:
        print(f"{args.run} failed: {error}", file=sys.stderr)
        return 1
    return 0


RUNS = {"gain": gain, "hit_rate": hit_rate, "pulse_rate": pulse_rate}

if __name__ == "__main__":
    sys.exit(main())
