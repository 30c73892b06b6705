#!/usr/bin/env python3
"""Post-processing of the supply benches: reads the records in $SIGNOFF_DIR and prints figures."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from shaping import WaveformError, measure_pulse, read_wrdata  # noqa: E402
from shaping.supply import DOUBLING, band_return, charge_per_volt, doubling_density, step_response  # noqa: E402

ELECTRON = 1.602176634e-19
PROBE_CHARGE = 10e-15

# supply_step.sp
SMALL_PROBE_AT = 5e-6
SMALL_STEPS = {"rise": (30e-6, 70e-6, 0.5e-3), "fall": (70e-6, 110e-6, -0.5e-3)}
STEP_AT = 20e-6
PROBE_AT = 560e-6
STEP = 10e-3

# CSA output band, as in measure.py
CSA_FLOOR = 0.85
CSA_HEADROOM = 0.35

# a 10 mV step whose charge per mV falls this far under the small step's has clipped
CLIP_SHARE = 0.9

# supply_ac.sp
AC_PROBE_AT = 1e-6
SWEEP_TOP = 100e6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def record(name, vectors):
    wave = read_wrdata(run_folder() / name)
    for vector in vectors:
        if vector not in wave:
            raise WaveformError(f"{name}: no vector {vector}")
    return wave


def operating_point():
    """Fails when ngspice gave up on the operating point, since a transient start leaves the hold loop anywhere."""
    log = run_folder() / "run.log"
    if not log.is_file():
        raise WaveformError("no run.log beside the records")
    if "Transient op started" in log.read_text(errors="replace"):
        raise WaveformError("the operating point failed and ngspice started from a transient one")


def setting():
    return {key: os.environ.get(f"SIGNOFF_{key.upper()}", "") for key in ("corner", "hg", "cd", "leak")}


def save(figures, **extra):
    path = run_folder() / "supply_figures.json"
    path.write_text(json.dumps({"setting": setting(), "figures": figures} | extra, indent=1))


def step(_args):
    operating_point()
    figures = {}
    small = record("supply_small.txt", ("v(out)", "v(xdut.csa_out)"))
    early = small["time"] < SMALL_STEPS["rise"][0]
    reference = measure_pulse(small["time"][early], small["v(out)"][early], SMALL_PROBE_AT)
    per_fc = reference.peak / (PROBE_CHARGE * 1e15)
    figures["probe_mv_per_fc"] = per_fc * 1e3

    small_rate = {}
    for sign, (start, until, height) in SMALL_STEPS.items():
        response = step_response(small["time"], small["v(out)"], start, until)
        small_rate[sign] = response.extreme / per_fc / (height * 1e3)
        figures[f"charge_per_mv_{sign}_fc"] = small_rate[sign]

    for sign, height in (("rise", STEP), ("fall", -STEP)):
        wave = record(f"supply_{sign}.txt", ("v(out)", "v(xdut.csa_out)"))
        time, out, csa = wave["time"], wave["v(out)"], wave["v(xdut.csa_out)"]
        response = step_response(time, out, STEP_AT, PROBE_AT)
        charge = response.extreme / per_fc
        late = time >= PROBE_AT - 10e-6
        probe = measure_pulse(time[late], out[late], PROBE_AT)
        before = time < STEP_AT
        figures[f"csa_dc_{sign}_v"] = float(np.mean(csa[before]))
        csa_offset = float(np.mean(csa[(time >= PROBE_AT - 10e-6) & (time < PROBE_AT)]) - np.mean(csa[before]))
        clipped = abs(charge / (height * 1e3)) < CLIP_SHARE * abs(small_rate[sign])
        print(f"# {sign}: out {response.extreme * 1e3:+.2f} mV at {response.extreme_time * 1e6:.2f} us, "
              f"largest after it {response.excursion * 1e3:+.3f} mV at {response.excursion_time * 1e6:.1f} us, "
              f"CSA {csa_offset * 1e3:+.1f} mV off its level at the probe")
        if clipped:
            print(f"# {sign}: the 10 mV pulse is clipped, so its charge reads low")
        figures[f"step_charge_{sign}_fc"] = charge
        figures[f"step_clipped_{sign}"] = int(clipped)
        figures[f"after_step_excursion_{sign}_mv"] = abs(response.excursion) * 1e3
        figures[f"baseline_shift_{sign}_mv"] = response.shift * 1e3
        figures[f"csa_offset_{sign}_mv"] = csa_offset * 1e3
        figures[f"pulse_ratio_{sign}"] = probe.peak / reference.peak

    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise WaveformError("SIGNOFF_VDD is not set")
    for sign in ("rise", "fall"):
        wave = record(f"supply_long_{sign}.txt", ("v(out)", "v(xdut.csa_out)"))
        time, out, csa = wave["time"], wave["v(out)"], wave["v(xdut.csa_out)"]
        response = step_response(time, out, STEP_AT, time[-1])
        back = band_return(time, csa, CSA_FLOOR, float(vdd) - CSA_HEADROOM, STEP_AT)
        print(f"# {sign}, long record: largest excursion of out {response.excursion * 1e3:+.3f} mV "
              f"at {response.excursion_time * 1e3:.3f} ms, largest rise over its final level "
              f"{response.rise * 1e3:.3f} mV at {response.rise_time * 1e3:.3f} ms, CSA at {csa[-1]:.4f} V at the end")
        if back is None:
            print(f"# {sign}: the CSA output is still outside its band at the end of the record")
            back = time[-1] - STEP_AT
        figures[f"long_excursion_{sign}_mv"] = abs(response.excursion) * 1e3
        figures[f"csa_return_{sign}_ms"] = back * 1e3
        figures[f"long_hit_bump_{sign}_mv"] = response.rise * 1e3
        figures[f"long_hit_bump_{sign}_at_ms"] = response.rise_time * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    save(figures)


def ac(_args):
    operating_point()
    supply = record("supply_gain.txt", ("supply_re", "supply_im"))
    current = record("input_gain.txt", ("input_re", "input_im"))
    frequency = supply["frequency"]
    if current["frequency"].shape != frequency.shape or not np.allclose(current["frequency"], frequency):
        raise WaveformError("the two sweeps have different frequencies")
    supply_gain = supply["supply_re"] + 1j * supply["supply_im"]
    input_gain = current["input_re"] + 1j * current["input_im"]
    per_mv = charge_per_volt(frequency, supply_gain, input_gain) * 1e12

    try:
        noise = float((run_folder() / "output_noise.txt").read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise WaveformError("no readable noise total in output_noise.txt") from None
    pulse = record("probe_pulse.txt", ("v(out)",))
    per_fc = measure_pulse(pulse["time"], pulse["v(out)"], AC_PROBE_AT).peak / (PROBE_CHARGE * 1e15)
    enc_fc = noise / per_fc

    # mid-band: where out per input charge is largest
    center = int(np.argmax(np.abs(input_gain * frequency)))
    mid_band = per_mv[center]
    density = doubling_density(frequency, supply_gain, noise)
    rms = DOUBLING * enc_fc / abs(mid_band.real) * 1e-3
    figures = {
        "center_khz": frequency[center] / 1e3,
        "charge_per_mv_fc": mid_band.real,
        "noise_uv": noise * 1e6,
        "enc_e": enc_fc * 1e-15 / ELECTRON,
        "doubling_density_nv": density * 1e9,
        "doubling_rms_uv": rms * 1e6,
        "doubling_band_khz": (rms / density) ** 2 / 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    inside = frequency <= SWEEP_TOP * (1 + 1e-9)
    sweep = [[float(f), float(abs(q)), float(np.degrees(np.angle(q)))] for f, q in zip(frequency[inside], per_mv[inside])]
    save(figures, sweep=sweep)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("step").set_defaults(run=step)
    commands.add_parser("ac").set_defaults(run=ac)
    args = parser.parse_args()
    try:
        args.run(args)
    except WaveformError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
