#!/usr/bin/env python3
"""Channel model against transistors: block runs set the parameters, one exact charge compares them."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from shaping import WaveformError, measure_pulse  # noqa: E402
from shaping.channel_run import (  # noqa: E402
    ARRIVAL,
    DEFAULT_CODE,
    FULL_SCALE_CHARGE,
    TEST_CHARGE,
    Setup,
    SimulationError,
    environment,
    exact_pulse,
)
from shaping.model_fit import fit_csa, fit_noise, fit_shaper  # noqa: E402
from shaping.model_runs import (  # noqa: E402
    SHAPER_EDGE,
    SHAPER_STEP,
    band_rms,
    channel_noise,
    csa_block,
    model_noise,
    model_pulse,
    shaper_block,
)

REFERENCE_CURRENT = 10e-6
BIT_CODES = (1, 2, 4, 8)
UNIT_NOISE = {"series_white": 1e-18, "series_flicker": 1e-12, "parallel_white": 1e-28}


def before(wave, vector):
    early = wave["time"] < ARRIVAL
    return float(np.mean(wave[vector][early]))


def csa_parameters(setup, params, figures):
    for gain in ("hg", "lg"):
        fits = {}
        for charge in (TEST_CHARGE[gain], FULL_SCALE_CHARGE[gain]):
            wave = csa_block(setup, gain, DEFAULT_CODE, charge)
            fits[charge] = fit_csa(wave["time"], wave["v(xdut.csa_out)"], ARRIVAL, charge)
        small, large = TEST_CHARGE[gain], FULL_SCALE_CHARGE[gain]
        fit = fits[large]

        # step(x) = g x (1 - c g x) through both charges, x in fC
        linear, compress = compression(small * 1e15, fits[small].gain, large * 1e15, fit.gain)
        params[f"gain_{gain}"] = linear
        params[f"compress_{gain}"] = compress
        params[f"rise_{gain}"] = fit.rise
        params[f"loss_{gain}"] = fit.loss
        params[f"recover_{gain}"] = fit.recover
        params[f"decay_{gain}"] = fit.decay
        figures[f"csa_gain_{gain}_mv_fc"] = linear * 1e3
        figures[f"csa_compress_{gain}_pct"] = 100 * compress * linear * large * 1e15
        figures[f"csa_rise_{gain}_ns"] = fit.rise * 1e9
        figures[f"csa_loss_{gain}_pct"] = fit.loss * 100
        figures[f"csa_recover_{gain}_us"] = fit.recover * 1e6
        figures[f"csa_decay_{gain}_us"] = fit.decay * 1e6
        figures[f"csa_fit_{gain}_pct"] = max(item.rms_error for item in fits.values()) * 100
        if gain == "hg":
            supply = float(environment("SIGNOFF_VDD"))
            params["input_vsg"] = supply - before(wave, "v(in)")
            params["supply_current"] = -before(wave, "i(vsupply)") - REFERENCE_CURRENT
            level = before(wave, "v(xdut.csa_out)")
    figures["input_vsg_v"] = params["input_vsg"]
    figures["supply_current_ua"] = params["supply_current"] * 1e6
    return level


def compression(small, small_gain, large, large_gain):
    """Linear gain g and compression c of y = g x (1 - c g x) from the gains y/x at two inputs."""
    if not 0 < small < large:
        raise WaveformError("compression needs two rising inputs")
    linear = (small_gain * large - large_gain * small) / (large - small)
    if not linear > 0:
        raise WaveformError(f"gains {small_gain:.4g} and {large_gain:.4g} give no positive linear gain")
    return linear, (linear - large_gain) / (linear**2 * large)


def shaper_parameters(setup, params, figures, level):
    fits = {}
    for code in (0,) + BIT_CODES + (DEFAULT_CODE,):
        wave = shaper_block(setup, code, level)
        fits[code] = fit_shaper(wave["time"], wave["v(out)"], ARRIVAL, SHAPER_STEP, SHAPER_EDGE)
        figures[f"shaper_fit_code{code}_pct"] = fits[code].rms_error * 100
        if code == DEFAULT_CODE:
            params["shaper_lag"] = fits[code].lag
            params["baseline"] = before(wave, "v(out)")
            large = measure_pulse(wave["time"], wave["v(out)"], ARRIVAL).peak

    # the peak at half the step sets the compression; the fitted gains are scaled to the linear one
    half = shaper_block(setup, DEFAULT_CODE, level, step=SHAPER_STEP / 2)
    small = measure_pulse(half["time"], half["v(out)"], ARRIVAL).peak
    linear, compress = compression(0.5, small / 0.5, 1.0, large)
    scale = linear / large
    params["shaper_compress"] = compress
    figures["shaper_compress_pct"] = 100 * compress * linear

    params["tau0"] = fits[0].tau
    params["shaper_gain"] = fits[0].gain * scale
    for bit, code in enumerate(BIT_CODES):
        params[f"tau_bit{bit}"] = fits[code].tau - fits[0].tau
        params[f"gain_bit{bit}"] = (fits[code].gain - fits[0].gain) * scale
        figures[f"tau_bit{bit}_us"] = params[f"tau_bit{bit}"] * 1e6
    figures["tau0_us"] = params["tau0"] * 1e6
    figures["shaper_gain"] = params["shaper_gain"]
    figures["shaper_lag_ns"] = params["shaper_lag"] * 1e9
    figures["baseline_v"] = params["baseline"]

    # the segments add: the default code's own fit against the sum of its bits
    bits = [bit for bit in range(4) if DEFAULT_CODE >> bit & 1]
    summed = params["tau0"] + sum(params[f"tau_bit{bit}"] for bit in bits)
    figures["tau_sum_error_pct"] = 100 * (summed - fits[DEFAULT_CODE].tau) / fits[DEFAULT_CODE].tau


def noise_parameters(setup, params, figures):
    frequency, measured = channel_noise(setup, "hg", DEFAULT_CODE)
    units = {}
    for source, unit in UNIT_NOISE.items():
        trial = params | {name: (unit if name == source else 0.0) for name in UNIT_NOISE}
        unit_frequency, spectrum = model_noise(setup, trial, "hg", DEFAULT_CODE, tag=source)
        if unit_frequency.shape != frequency.shape or not np.allclose(unit_frequency, frequency):
            raise SimulationError("model and transistor noise sweeps differ in frequency")
        units[source] = spectrum
    weights = fit_noise(frequency, measured, units)
    for source, unit in UNIT_NOISE.items():
        params[source] = weights[source] * unit

    _, fitted = model_noise(setup, params, "hg", DEFAULT_CODE)
    transistor = band_rms(frequency, measured)
    model = band_rms(frequency, fitted)
    figures["series_white_nv"] = np.sqrt(params["series_white"]) * 1e9
    figures["series_flicker_uv"] = np.sqrt(params["series_flicker"]) * 1e6
    figures["parallel_white_fa"] = np.sqrt(params["parallel_white"]) * 1e15
    figures["noise_uv"] = transistor * 1e6
    figures["model_noise_uv"] = model * 1e6
    figures["noise_error_pct"] = 100 * (model - transistor) / transistor


def compare(setup, params, figures):
    errors = []
    for gain in ("hg", "lg"):
        charge = FULL_SCALE_CHARGE[gain]
        transistor = exact_pulse(setup, gain, DEFAULT_CODE, charge)
        wave = model_pulse(setup, params, gain, DEFAULT_CODE, charge)
        model = measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)
        error = 100 * (model.peak - transistor.peak) / transistor.peak
        errors.append(abs(error))
        figures[f"peak_{gain}_v"] = transistor.peak
        figures[f"model_peak_{gain}_v"] = model.peak
        figures[f"peak_error_{gain}_pct"] = error
        figures[f"tp_{gain}_us"] = transistor.peaking_time * 1e6
        figures[f"model_tp_{gain}_us"] = model.peaking_time * 1e6
    figures["peak_error_pct"] = max(errors)


def main():
    try:
        setup = Setup.from_environment()
        folder = setup.folder
        params, figures = {}, {}
        level = csa_parameters(setup, params, figures)
        shaper_parameters(setup, params, figures, level)
        noise_parameters(setup, params, figures)
        compare(setup, params, figures)
    except (SimulationError, WaveformError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    # the sweeps read the fitted instance from here
    (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    for name, value in params.items():
        print(f"param {name} {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
