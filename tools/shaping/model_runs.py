"""Block runs that set the channel model's parameters, and runs of the model itself."""

import os

import numpy as np

from .channel_run import ARRIVAL, FIXTURE, ROOT, SimulationError, base_params, channel_deck, run_deck
from .waveform import WaveformError, read_wrdata

OSDI = ROOT / "build" / "model" / "channel.osdi"
STEP_RECORD = 7e-6
SHAPER_STEP = -0.4
# about the CSA's own edge, so the shaper's input stage does not slew
SHAPER_EDGE = 100e-9
NOISE_SWEEP = "dec 20 10 1g"

# the shaper and its bias as spice/channel.spice wires them
SHAPER_BLOCKS = [
    "xbias ibias hg icsa ishaper ktail vref vdd 0 bias",
    "xshaper csa_out out out trim0 trim1 trim2 trim3 ishaper vref vdd 0 shaper",
    "* the CSA's bias diode, a load on ktail, and a stepped source for the CSA output",
    "xicsa_load icsa icsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58",
    "rktail_load ktail 0 1meg",
    "* the fixture's detector and strobe are unused here",
    "rin_park in 0 1meg",
    "vstrobe strobe_level 0 dc 0",
    "vdrive csa_out 0 pwl(0 {drive_level} {step_at} {drive_level} {step_at + drive_edge} {drive_level + drive_step})",
]
PINS = "in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0"


def _deck(title, includes, elements, params, control):
    lines = [f"* {title}"] + [f'.include "{path}"' for path in includes]
    lines += [f'.include "{FIXTURE}"', ""] + elements + [""]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def _transistor_includes(setup):
    includes = [setup.header]
    if setup.netlist is not None:
        includes.append(setup.netlist)
    return includes


def _record(path, vectors):
    try:
        wave = read_wrdata(path)
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    for vector in vectors:
        if vector not in wave:
            raise SimulationError(f"{path}: no vector {vector}")
    return wave


def csa_block(setup, gain, code, charge):
    """CSA output, input level and supply current around an exact charge, the shaper as its load."""
    name = f"csa_block_{gain}"
    params = base_params(setup, gain, code) | {"vinj_level": 0, "strobe_at": "10", "exact_charge": f"{charge:.6g}"}
    vectors = ["v(xdut.csa_out)", "v(in)", "i(vsupply)"]
    control = [f"save {' '.join(vectors)}", f"tran 2n {ARRIVAL + STEP_RECORD:g} 0 5n",
               f"wrdata {name}.txt {' '.join(vectors)}"]
    deck = channel_deck(setup, f"CSA output, {gain}, exact {charge:g} C", params, control)
    return _record(run_deck(setup, name, deck, f"{name}.txt"), ["time"] + vectors)


def shaper_block(setup, code, drive_level, step=SHAPER_STEP):
    """Shaper output after a step on its input, from a source at the CSA's output level."""
    name = f"shaper_block_code{code}" + ("" if step == SHAPER_STEP else f"_step{abs(step) * 1e3:.0f}mv")
    params = base_params(setup, "hg", code) | {
        "drive_level": f"{drive_level:.6g}", "drive_step": f"{step:.6g}", "drive_edge": f"{SHAPER_EDGE:g}",
        "step_at": f"{ARRIVAL:g}"}
    control = ["save v(out)", "tran 2n 5u 0 5n", f"wrdata {name}.txt v(out)"]
    deck = _deck(f"shaper block, code {code}", _transistor_includes(setup), SHAPER_BLOCKS, params, control)
    return _record(run_deck(setup, name, deck, f"{name}.txt"), ["time", "v(out)"])


def channel_noise(setup, gain, code):
    """Output noise density of the transistor channel, V^2/Hz against frequency."""
    name = f"channel_noise_{gain}"
    params = base_params(setup, gain, code) | {"vinj_level": 0, "strobe_at": "10"}
    control = [f"noise v(out) inoise {NOISE_SWEEP}", "setplot noise1",
               f"wrdata {name}.txt onoise_spectrum"]
    deck = channel_deck(setup, f"channel output noise, {gain}", params, control)
    return _spectrum(run_deck(setup, name, deck, f"{name}.txt"))


def _spectrum(path):
    wave = _record(path, ["frequency", "onoise_spectrum"])
    return wave["frequency"], wave["onoise_spectrum"] ** 2


def model_instance(params):
    fields = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return [f"nchannel {PINS} channel_model", f".model channel_model channel {fields}"]


def _model_deck(title, params, elements, settings, control, vdd=None):
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; build the model with `make model`")
    vdd = vdd or os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise SimulationError("no supply given and SIGNOFF_VDD is not set")
    settings = {"vdd": vdd} | settings
    control = [f"pre_osdi {OSDI}"] + control
    return _deck(title, [], model_instance(params) + elements, settings, control)


def model_pulse(setup, params, gain, code, charge, vdd=None):
    """Model output after an exact charge, with the same fixture as the transistors."""
    name = f"model_pulse_{gain}"
    elements = ["vstrobe strobe_level 0 dc 0",
                f"iexact 0 in pulse(0 {{exact_charge / 1n}} {ARRIVAL:g} 0.1n 0.1n 0.9n 1)"]
    settings = base_params(setup, gain, code) | {"exact_charge": f"{charge:.6g}"}
    control = ["save v(out)", "tran 2n 5u 0 5n", f"wrdata {name}.txt v(out)"]
    deck = _model_deck(f"model pulse, {gain}", params, elements, settings, control, vdd)
    return _record(run_deck(setup, name, deck, f"{name}.txt"), ["time", "v(out)"])


def model_noise(setup, params, gain, code, tag="model"):
    """Output noise density of the model, V^2/Hz against frequency."""
    name = f"{tag}_noise_{gain}"
    elements = ["vstrobe strobe_level 0 dc 0", "inoise 0 in dc 0 ac 1"]
    control = [f"noise v(out) inoise {NOISE_SWEEP}", "setplot noise1", f"wrdata {name}.txt onoise_spectrum"]
    deck = _model_deck(f"model output noise, {gain}", params, elements, base_params(setup, gain, code), control)
    return _spectrum(run_deck(setup, name, deck, f"{name}.txt"))


def band_rms(frequency, density, low=10.0, high=1e9):
    """rms of a power density integrated over [low, high] by the trapezoid rule in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("fewer than two noise points inside the band")
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))
