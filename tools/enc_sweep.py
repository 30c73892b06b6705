#!/usr/bin/env python3
"""ENC against detector capacitance and leakage, broken down by block, for the datasheet."""

import argparse
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from shaping import WaveformError  # noqa: E402
from shaping.channel_run import (  # noqa: E402
    DEFAULT_CODE,
    ELECTRON,
    ENC_CHARGE,
    Setup,
    SimulationError,
    environment,
    exact_pulse,
    exact_pulse_with_leakage,
    injected_pulse,
    noise_sources,
    picked_code,
)
from shaping.noise import (  # noqa: E402
    GROUPS,
    breakdown_enc,
    instance_noise,
    parallel_noise_enc,
    parse_noise_print,
    quadrature,
    shot_noise_enc,
)

CONFIG = "datasheet/noise.toml"
RESULT = "enc_point.json"
TARGET = "make enc-sweep"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CD_SWEEP = (0.5e-12, 1e-12, 2e-12, 4e-12, 7e-12, 10e-12, 15e-12, 20e-12)
CD_LOW_GAIN = (4e-12, 20e-12)
LEAKAGE = (0.0, 10e-9)

# CSA output band of the csa_dc and csa_headroom rows; outside it the point is railed
CSA_LOWEST = 0.85
CSA_HEADROOM = 0.35

# one signoff sim call per set of points: name, corners, {parameter: values}
RUNS = (
    ("cd_hg", ("tt",), {"cd": CD_SWEEP, "hg": (1,), "leak": (0.0,)}),
    ("cd_lg", ("tt",), {"cd": CD_LOW_GAIN, "hg": (0,), "leak": (0.0,)}),
    ("leakage", CORNERS, {"cd": (4e-12,), "hg": (1,), "leak": LEAKAGE}),
)

GROUP_TITLES = {
    "input_white": "input device, white",
    "input_flicker": "input device, 1/f",
    "feedback": "leakage feedback and Cf switches",
    "csa_other": "rest of the CSA",
    "shaper": "shaper",
    "bias": "bias block",
    "inject": "injection",
    "fixture": "pin drivers (fixture)",
}


class SweepError(RuntimeError):
    """A sweep that could not run or left a point without figures."""


# point: one corner, Cd, gain and leakage, run by signoff


def point():
    setup = Setup.from_environment()
    folder = setup.folder
    gain = "hg" if float(environment("SIGNOFF_HG", "1")) > 0.5 else "lg"
    leak = float(environment("SIGNOFF_LEAK", "0"))
    vdd = float(environment("SIGNOFF_VDD"))

    # production trim at zero leakage, as benches/trim.py does it
    code, untrimmed = picked_code(setup, gain)
    trimmed = untrimmed if code == DEFAULT_CODE else injected_pulse(setup, gain, code)

    noise = noise_sources(setup, gain, code, leak)
    total, csa_level = noise.total, noise.csa_level
    if not CSA_LOWEST <= csa_level <= vdd - CSA_HEADROOM:
        raise SimulationError(
            f"CSA output at {csa_level:.3f} V in the noise operating point, outside "
            f"{CSA_LOWEST} to {vdd - CSA_HEADROOM:.2f} V, so the hold loop is railed"
        )
    print_total, sources = parse_noise_print(noise.text)
    if not math.isclose(print_total, total, rel_tol=1e-6):
        raise SimulationError(f"noise totals disagree: {print_total} and {total}")

    pulse = exact_pulse(setup, gain, code) if leak == 0 else exact_pulse_with_leakage(setup, gain, code, leak)
    per_electron = pulse.peak / (ENC_CHARGE / ELECTRON)
    enc, groups = breakdown_enc(total, sources, per_electron)
    shot = shot_noise_enc(leak, trimmed.peaking_time)
    shot_through_channel = parallel_noise_enc(leak, noise.frequency, noise.transfer, per_electron)
    devices = {name: value / per_electron for name, value in instance_noise(sources).items()}

    figures = {
        "corner": environment("SIGNOFF_CORNER"),
        "gain": gain,
        "cd": setup.cd,
        "leak": leak,
        "code": code,
        "tp_us": trimmed.peaking_time * 1e6,
        "csa_level_v": csa_level,
        "noise_uv": total * 1e6,
        "per_electron_uv": per_electron * 1e6,
        "enc_e": enc,
        "groups_e": groups,
        "detector_shot_e": shot,
        "detector_shot_sim_e": shot_through_channel,
        "enc_with_shot_e": quadrature((enc, shot)),
        "devices_e": devices,
    }
    (folder / RESULT).write_text(json.dumps(figures, indent=1) + "\n")
    print(f"code = {code}")
    for name in ("tp_us", "csa_level_v", "noise_uv", "enc_e", "detector_shot_e", "detector_shot_sim_e",
                 "enc_with_shot_e"):
        print(f"{name} = {figures[name]:.5g}")
    for group, value in groups.items():
        print(f"enc_{group}_e = {value:.5g}")


# sweep: every point through signoff, then the tables and the plot


def run_points(name, corners, parameters, jobs, out):
    folder = out / name
    command = ["signoff", "sim", "-j", str(jobs), CONFIG, "enc_point", "--corner", ",".join(corners),
               "--out", str(folder)]
    for parameter, values in parameters.items():
        command += ["--at", f"{parameter}=" + ",".join(f"{value:g}" for value in values)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, check=False)
    results = [json.loads(path.read_text()) for path in sorted(folder.glob(f"spec/enc_point/*/{RESULT}"))]
    expected = len(corners) * math.prod(len(values) for values in parameters.values())
    if done.returncode != 0 or len(results) != expected:
        raise SweepError(
            f"{name}: signoff sim exited with {done.returncode} and left {len(results)} of {expected} "
            f"points, see {folder}/spec/enc_point"
        )
    return results


def trim_reference(jobs, out):
    """enc_e of benches/trim.py at Cd = 4 pF, high gain, every corner."""
    folder = out / "trim"
    command = ["signoff", "sim", "-j", str(jobs), CONFIG, "trim", "--corner", ",".join(CORNERS),
               "--out", str(folder)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, check=False)
    reference = {}
    for corner in CORNERS:
        log = folder / "spec" / "trim" / corner / "trim.log"
        figures = dict(line.split() for line in log.read_text().splitlines()) if log.is_file() else {}
        if "enc_e" not in figures:
            raise SweepError(f"trim at {corner} left no enc_e in {log} (signoff exit {done.returncode})")
        reference[corner] = float(figures["enc_e"])
    return reference


def find(results, **match):
    found = [result for result in results if all(result[key] == value for key, value in match.items())]
    if len(found) != 1:
        raise SweepError(f"{len(found)} points for {match}")
    return found[0]


def header(handle, what):
    handle.write(f"# {what}, from tools/enc_sweep.py ({TARGET}: signoff sim {CONFIG} enc_point, schematic)\n")


def write_cd_table(path, results):
    with path.open("w", newline="") as handle:
        header(handle, "ENC against Cd at tt, trimmed code, no leakage, broken down by block")
        writer = csv.writer(handle)
        writer.writerow(["gain", "cd_pf", "code", "tp_us", "noise_uv", "enc_e"] + [f"{g}_e" for g in GROUPS])
        for result in sorted(results, key=lambda r: (r["gain"], r["cd"])):
            writer.writerow(
                [result["gain"], f"{result['cd'] * 1e12:g}", result["code"], f"{result['tp_us']:.4f}",
                 f"{result['noise_uv']:.2f}", f"{result['enc_e']:.1f}"]
                + [f"{result['groups_e'][g]:.1f}" for g in GROUPS]
            )


def write_leakage_table(path, results, reference):
    with path.open("w", newline="") as handle:
        header(handle, "ENC at Cd = 4 pF, high gain, trimmed code, every corner, with 0 and 10 nA of detector leakage")
        writer = csv.writer(handle)
        writer.writerow(["corner", "leak_na", "code", "tp_us", "csa_level_v", "enc_noise_e", "feedback_e",
                         "detector_shot_e", "detector_shot_sim_e", "enc_total_e", "trim_enc_e"])
        for corner in CORNERS:
            for leak in LEAKAGE:
                result = find(results, corner=corner, leak=leak)
                writer.writerow(
                    [corner, f"{leak * 1e9:g}", result["code"], f"{result['tp_us']:.4f}",
                     f"{result['csa_level_v']:.3f}", f"{result['enc_e']:.1f}", f"{result['groups_e']['feedback']:.1f}",
                     f"{result['detector_shot_e']:.1f}", f"{result['detector_shot_sim_e']:.1f}",
                     f"{result['enc_with_shot_e']:.1f}",
                     f"{reference[corner]:.2f}" if leak == 0 else ""]
                )


def write_device_table(path, result, count=15):
    devices = sorted(result["devices_e"].items(), key=lambda item: -item[1])[:count]
    with path.open("w", newline="") as handle:
        header(handle, f"Largest instances at Cd = 4 pF, high gain, tt, code {result['code']}, no leakage")
        writer = csv.writer(handle)
        writer.writerow(["instance", "enc_e", "share_of_power_pct"])
        for name, value in devices:
            writer.writerow([name, f"{value:.1f}", f"{100 * (value / result['enc_e']) ** 2:.1f}"])


def plot_cd(path, results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    results = sorted(results, key=lambda r: r["cd"])
    cd = [r["cd"] * 1e12 for r in results]
    figure, axes = plt.subplots(figsize=(7.0, 4.6), dpi=100)
    axes.plot(cd, [r["enc_e"] for r in results], "k-o", linewidth=2, label="total")
    for group in GROUPS:
        values = [r["groups_e"][group] for r in results]
        if max(values) < 1:
            continue
        axes.plot(cd, values, "-o", markersize=3, label=GROUP_TITLES[group])
    axes.set_xlabel("detector capacitance Cd (pF)")
    axes.set_ylabel("ENC (electrons rms, parts add in quadrature)")
    axes.set_title("ENC at high gain, tt, trimmed code, no leakage (.noise)")
    axes.set_xlim(0, 21)
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def sweep(jobs, out, doc):
    out.mkdir(parents=True, exist_ok=True)
    results = {name: run_points(name, corners, parameters, jobs, out) for name, corners, parameters in RUNS}
    reference = trim_reference(jobs, out)

    # same decks as benches/trim.py, so the zero-leakage ENC must agree with it
    for corner in CORNERS:
        enc = find(results["leakage"], corner=corner, leak=0.0)["enc_e"]
        if not math.isclose(enc, reference[corner], rel_tol=0.005):
            raise SweepError(f"ENC at {corner} is {enc:.2f} e here and {reference[corner]:.2f} e from trim.py")
    typical = find(results["cd_hg"], cd=4e-12)
    if not math.isclose(typical["enc_e"], reference["tt"], rel_tol=0.005):
        raise SweepError(f"ENC at tt, 4 pF is {typical['enc_e']:.2f} e in the sweep, {reference['tt']:.2f} e from trim.py")

    write_cd_table(doc / "enc_cd.csv", results["cd_hg"] + results["cd_lg"])
    write_leakage_table(doc / "enc_leakage.csv", results["leakage"], reference)
    write_device_table(doc / "enc_devices.csv", typical)
    plot_cd(doc / "enc_cd.png", results["cd_hg"])
    for name in ("enc_cd.csv", "enc_leakage.csv", "enc_devices.csv"):
        print(f"\n{doc / name}:\n" + (doc / name).read_text(), end="")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", nargs="?", choices=("sweep", "point"), default="sweep",
                        help="sweep: every point through signoff, then doc/; point: the bench signoff runs")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "enc_sweep")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    try:
        if arguments.mode == "point":
            point()
        else:
            sweep(arguments.jobs, arguments.out, arguments.doc)
    except (SimulationError, WaveformError, SweepError, OSError, ValueError) as error:
        print(f"enc_sweep {arguments.mode} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
