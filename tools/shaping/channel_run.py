"""Whole-channel decks for the production trim, its table and the ENC figure."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .pulse import measure_pulse
from .trim import TrimTable, pick_code
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = ROOT / "spice" / "channel.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
TRIM_TABLE = ROOT / "data" / "tp_table.csv"

ELECTRON = 1.602176634e-19
NOMINAL_CINJ = 150e-15
ARRIVAL = 1.0e-6
DEFAULT_CODE = 6
TEST_CHARGE = {"hg": 20e-15, "lg": 100e-15}
FULL_SCALE_CHARGE = {"hg": 40e-15, "lg": 208e-15}
ENC_CHARGE = 10e-15

# ngspice prints these when a run is worthless even though it exits 0
FAILURE = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
    r"unable to open input file|undefined parameter|too (few|many) parameters"
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable record."""


def environment(name, default=None):
    """A setting that signoff passes to a command bench."""
    value = os.environ.get(name) or default
    if value is None:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


@dataclass(frozen=True)
class Setup:
    """Where the decks come from and where they run."""

    header: Path
    netlist: Path | None
    folder: Path
    cd: float = 4e-12

    @classmethod
    def from_environment(cls):
        """The decks, run folder and Cd of a command bench run by signoff."""
        return cls(
            header=Path(environment("SIGNOFF_HEADER")),
            netlist=Path(environment("SIGNOFF_NETLIST")),
            folder=Path(environment("SIGNOFF_DIR")),
            cd=float(environment("SIGNOFF_CD", "4e-12")),
        )


def channel_deck(setup, title, params, control):
    """Every deck has the same elements, so a mismatch seed draws the same sample in each."""
    lines = [f"* {title}", f'.include "{setup.header}"']
    if setup.netlist is not None:
        lines.append(f'.include "{setup.netlist}"')
    lines += [
        f'.include "{CHANNEL}"',
        f'.include "{FIXTURE}"',
        "xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel",
        "",
        "* test sources: on-chip injection at the strobe edge, exact detector pulse, noise input",
        "vstrobe strobe_level 0 pwl(0 0 {strobe_at} 0 {strobe_at + 2n} 1)",
        "iexact 0 in pulse(0 {exact_charge / 1n} 1u 0.1n 0.1n 0.9n 1)",
        "inoise 0 in dc 0 ac 1",
        "",
        ".param strobe_at=1u exact_charge=0",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(setup, name, text, record):
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(text)
    out = setup.folder / record
    out.unlink(missing_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=setup.folder,
            stdout=handle,
            stderr=subprocess.STDOUT,
            timeout=1800,
            check=False,
        )
    output = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(output):
        first = FAILURE.search(output)
        reason = first.group(0).strip() if first else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {log}")
    if not out.is_file():
        raise SimulationError(f"{name}: ngspice wrote no {record}, see {log}")
    return out


def base_params(setup, gain, code):
    return {"hg": 1 if gain == "hg" else 0, "code": code, "cd": f"{setup.cd:.6g}", "leak": 0}


def injected_pulse(setup, gain, code, charge=None):
    """Peak and peaking time of one pulse through the on-chip injection."""
    charge = TEST_CHARGE[gain] if charge is None else charge
    params = base_params(setup, gain, code) | {"vinj_level": f"{charge / NOMINAL_CINJ:.6g}"}
    name = f"pulse_{gain}_code{code}"
    control = ["save v(out)", "tran 2n 5u 0 5n", f"wrdata {name}.txt v(out)"]
    record = run_deck(setup, name, channel_deck(setup, f"{gain} pulse at code {code}", params, control), f"{name}.txt")
    return _measure(record)


def picked_code(setup, gain):
    """The production trim: the code picked from one injected pulse at the default code, and that pulse."""
    untrimmed = injected_pulse(setup, gain, DEFAULT_CODE)
    return pick_code(untrimmed.peaking_time, DEFAULT_CODE, TrimTable.load(TRIM_TABLE, gain)), untrimmed


def exact_pulse(setup, gain, code, charge=ENC_CHARGE):
    """Peak and peaking time of an exact 1 ns current pulse in the detector model."""
    params = base_params(setup, gain, code) | {"vinj_level": 0, "strobe_at": "10", "exact_charge": f"{charge:.6g}"}
    name = f"exact_{gain}_code{code}"
    control = ["save v(out)", "tran 2n 5u 0 5n", f"wrdata {name}.txt v(out)"]
    record = run_deck(setup, name, channel_deck(setup, f"{gain} exact pulse at code {code}", params, control), f"{name}.txt")
    return _measure(record)


def output_noise(setup, gain, code):
    """Integrated output noise on out, in V rms, from .noise between 10 Hz and 1 GHz."""
    params = base_params(setup, gain, code) | {"vinj_level": 0, "strobe_at": "10"}
    name = f"noise_{gain}_code{code}"
    control = [
        "noise v(out) inoise dec 20 10 1g",
        "setplot noise2",
        f"echo $&onoise_total > {name}.txt",
    ]
    record = run_deck(setup, name, channel_deck(setup, f"{gain} output noise at code {code}", params, control), f"{name}.txt")
    try:
        value = float(record.read_text().split()[0])
    except (IndexError, ValueError):
        raise SimulationError(f"{name}: unreadable noise total in {record}") from None
    if not value > 0:
        raise SimulationError(f"{name}: noise total {value} is not positive")
    return value


def _measure(record):
    try:
        wave = read_wrdata(record)
        if "v(out)" not in wave:
            raise WaveformError(f"{record}: no vector v(out)")
        return measure_pulse(wave["time"], wave["v(out)"], ARRIVAL)
    except WaveformError as error:
        raise SimulationError(str(error)) from None


@dataclass(frozen=True)
class NoiseSources:
    """One .noise run: total and per-source print of noise2, and the transfer from in to out."""

    total: float
    text: str
    csa_level: float
    frequency: object
    transfer: object


def noise_sources(setup, gain, code, leak=0.0):
    """Output noise on out by noise source, with the CSA output level, at the operating point with `leak`.

    total is in V rms, csa_level in V and transfer in V/A (out over a current into in) at each frequency.
    """
    params = base_params(setup, gain, code) | {"vinj_level": 0, "strobe_at": "10", "leak": f"{leak:.6g}"}
    name = f"noise_sources_{gain}_code{code}_leak{leak:.3g}"
    control = [
        "op",
        f"print v(xdut.csa_out) > {name}_op.txt",
        # the last argument makes ngspice keep every device's integrated noise in noise2
        "noise v(out) inoise dec 20 10 1g 1",
        "setplot noise1",
        f"wrdata {name}_spectrum.txt onoise_spectrum inoise_spectrum",
        "setplot noise2",
        f"print all > {name}.txt",
    ]
    title = f"{gain} output noise by source at code {code}, {leak:.3g} A leakage"
    record = run_deck(setup, name, channel_deck(setup, title, params, control), f"{name}.txt")
    text = record.read_text(errors="replace")
    levels = setup.folder / f"{name}_op.txt"
    total = re.search(r"(?m)^\s*onoise_total\s*=\s*(\S+)\s*$", text)
    level = re.search(r"(?m)^\s*v\(xdut\.csa_out\)\s*=\s*(\S+)", levels.read_text() if levels.is_file() else "")
    if total is None or level is None:
        raise SimulationError(f"{name}: no noise total in {record.name} or no CSA level in {levels.name}")
    try:
        spectrum = read_wrdata(setup.folder / f"{name}_spectrum.txt")
        frequency = spectrum["frequency"]
        transfer = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
        return NoiseSources(float(total.group(1)), text, float(level.group(1)), frequency, transfer)
    except (KeyError, ValueError, ZeroDivisionError, WaveformError) as error:
        raise SimulationError(f"{name}: unreadable noise figures ({error})") from None

def exact_pulse_with_leakage(setup, gain, code, leak, charge=ENC_CHARGE):
    """exact_pulse from the operating point with `leak` of detector leakage."""
    params = base_params(setup, gain, code) | {
        "vinj_level": 0,
        "strobe_at": "10",
        "exact_charge": f"{charge:.6g}",
        "leak": f"{leak:.6g}",
    }
    name = f"exact_{gain}_code{code}_leak{leak:.3g}"
    control = ["save v(out)", "tran 2n 5u 0 5n", f"wrdata {name}.txt v(out)"]
    title = f"{gain} exact pulse at code {code}, {leak:.3g} A leakage"
    record = run_deck(setup, name, channel_deck(setup, title, params, control), f"{name}.txt")
    return _measure(record)
