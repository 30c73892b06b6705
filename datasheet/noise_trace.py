#!/usr/bin/env python3
"""ENC of the leakage feedback at 10 nA by path, from the enc_point runs of make enc-sweep."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from shaping import WaveformError  # noqa: E402
from shaping.noise import TRACE, parse_noise_print, quadrature, trace_feedback  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LEAK = 10e-9
RESULT = "enc_point.json"

# the named rows must rebuild the feedback group of the sweep to this share
AGREEMENT = 0.005


def traced_point(folder):
    """Corner and {row: e} of one enc_point run at LEAK, with its group total and 2qI through the channel."""
    result = json.loads((folder / RESULT).read_text())
    print_name = f"noise_sources_{result['gain']}_code{result['code']}_leak{result['leak']:.3g}.txt"
    _, sources = parse_noise_print((folder / print_name).read_text(errors="replace"))
    per_electron = result["per_electron_uv"] * 1e-6
    if not per_electron > 0:
        raise WaveformError(f"{folder}: peak per electron {per_electron} is not positive")
    rows = {name: value / per_electron for name, value in trace_feedback(sources).items()}

    group = result["groups_e"]["feedback"]
    rebuilt = quadrature(value for name, value in rows.items() if name != "in_clamp")
    if abs(rebuilt - group) > AGREEMENT * group:
        raise WaveformError(f"{folder}: the trace adds up to {rebuilt:.1f} e against a feedback group of {group:.1f} e")
    figures = {
        "network": quadrature(rows.values()),
        "feedback_group": group,
        "shot_2qi": result["detector_shot_sim_e"],
        "enc_noise": result["enc_e"],
    }
    return result["corner"], rows, figures


def collect(runs):
    points = {}
    for path in sorted(runs.glob(f"spec/enc_point/*/{RESULT}")):
        leak = json.loads(path.read_text())["leak"]
        if math.isclose(leak, LEAK, rel_tol=1e-6):
            corner, rows, figures = traced_point(path.parent)
            if corner in points:
                raise WaveformError(f"two runs at {corner} and {LEAK * 1e9:g} nA in {runs}")
            points[corner] = (rows, figures)
    if not points:
        raise WaveformError(f"{runs}: no enc_point run at {LEAK * 1e9:g} nA")
    return points


def write(points, path, command):
    corners = [corner for corner in CORNERS if corner in points] + sorted(set(points) - set(CORNERS))
    titles = {
        "network": "network total",
        "feedback_group": "feedback group of the sweep (without the start-up clamp)",
        "shot_2qi": "2qI of 10 nA through the channel",
        "enc_noise": ".noise ENC of the channel at 10 nA",
    }
    with path.open("w", newline="") as handle:
        handle.write(f"# ENC of the leakage feedback at 10 nA by path, Cd = 4 pF, high gain, trimmed code, "
                     f"from datasheet/noise_trace.py ({command})\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "title"] + [f"{corner}_e" for corner in corners])
        for name, title, *_ in TRACE:
            writer.writerow([name, title] + [f"{points[corner][0][name]:.2f}" for corner in corners])
        for name, title in titles.items():
            writer.writerow([name, title] + [f"{points[corner][1][name]:.2f}" for corner in corners])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="signoff sim --out folder of enc_point with 10 nA points")
    parser.add_argument("table", type=Path)
    parser.add_argument("--command", default="make enc-sweep: signoff sim datasheet/noise.toml enc_point, schematic")
    args = parser.parse_args()
    try:
        points = collect(args.runs)
        write(points, args.table, args.command)
    except (OSError, KeyError, ValueError, json.JSONDecodeError) as error:
        print(f"noise_trace: {error}", file=sys.stderr)
        return 1
    print(args.table.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
