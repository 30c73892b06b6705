#!/usr/bin/env python3
"""Datasheet tables and plot of the supply benches, from the figures that benches/supply.py saved."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STEP_FIGURES = (
    "probe_mv_per_fc",
    "charge_per_mv_rise_fc",
    "charge_per_mv_fall_fc",
    "csa_dc_rise_v",
    "step_charge_rise_fc",
    "step_clipped_rise",
    "after_step_excursion_rise_mv",
    "baseline_shift_rise_mv",
    "csa_offset_rise_mv",
    "pulse_ratio_rise",
    "step_charge_fall_fc",
    "step_clipped_fall",
    "after_step_excursion_fall_mv",
    "baseline_shift_fall_mv",
    "csa_offset_fall_mv",
    "pulse_ratio_fall",
    "long_excursion_rise_mv",
    "csa_return_rise_ms",
    "long_excursion_fall_mv",
    "csa_return_fall_ms",
    "long_hit_bump_rise_mv",
    "long_hit_bump_rise_at_ms",
    "long_hit_bump_fall_mv",
    "long_hit_bump_fall_at_ms",
)
AC_FIGURES = (
    "center_khz",
    "charge_per_mv_fc",
    "noise_uv",
    "enc_e",
    "doubling_density_nv",
    "doubling_rms_uv",
    "doubling_band_khz",
)

# every second point of the 20-a-decade sweep keeps the sweep table small
SWEEP_STRIDE = 2


class TableError(RuntimeError):
    """A run folder without the figures that the tables need."""


def circuit_commit(folders=("spice",)):
    """Short hash of HEAD, marked when the circuits in these folders differ from it."""
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError("git rev-parse failed, so the tables cannot name their circuit")
    changed = subprocess.run(["git", "status", "--porcelain", *folders], cwd=root, capture_output=True, text=True)
    marks = " and ".join(f"{folder}/" for folder in folders)
    return done.stdout.strip() + (f" with local changes to {marks}" if changed.stdout.strip() else "")


def load(folder, bench):
    runs = sorted((folder / "spec" / bench).glob("*/supply_figures.json"))
    if not runs:
        raise TableError(f"{folder}: no figures of {bench}")
    loaded = []
    for path in runs:
        try:
            loaded.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise TableError(f"{path}: {error}") from None
    return loaded


def corner_order(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS)), name


def key(run):
    setting = run["setting"]
    return (*corner_order(setting["corner"]), float(setting["leak"] or 0), -float(setting["hg"]), float(setting["cd"]))


def label(setting):
    gain = "hg" if float(setting["hg"]) > 0.5 else "lg"
    return f"{gain} {float(setting['cd']) * 1e12:g} pF"


def setting_columns(setting):
    return [setting["corner"], str(int(float(setting["hg"]))), f"{float(setting['cd']) * 1e12:g}",
            f"{float(setting['leak'] or 0) * 1e9:g}"]


def figure_table(runs, names, path, heading):
    lines = [heading, ",".join(["corner", "hg", "cd_pf", "leak_na", *names])]
    for run in sorted(runs, key=key):
        missing = [name for name in names if name not in run["figures"]]
        if missing:
            raise TableError(f"{run['setting']}: no {', '.join(missing)}")
        values = [f"{run['figures'][name]:.5g}" for name in names]
        lines.append(",".join(setting_columns(run["setting"]) + values))
    path.write_text("\n".join(lines) + "\n")


def sweep_table(runs, path, heading):
    runs = sorted(runs, key=key)
    frequencies = [point[0] for point in runs[0]["sweep"]]
    columns = []
    for run in runs:
        if [point[0] for point in run["sweep"]] != frequencies:
            raise TableError(f"{run['setting']}: a sweep with other frequencies")
        corner, hg, cd, leak = setting_columns(run["setting"])
        columns.append((f"{corner}_hg{hg}_cd{cd}p_leak{leak}n", [point[1] for point in run["sweep"]]))
    lines = [heading, ",".join(["frequency_hz"] + [name for name, _ in columns])]
    for index in range(0, len(frequencies), SWEEP_STRIDE):
        lines.append(",".join([f"{frequencies[index]:.6g}"] + [f"{values[index]:.4g}" for _, values in columns]))
    path.write_text("\n".join(lines) + "\n")


def plot(runs, path, corner):
    chosen = [run for run in sorted(runs, key=key) if run["setting"]["corner"] == corner]
    if not chosen:
        raise TableError(f"no sweep at {corner} for the plot")
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    colours = {}
    for run in chosen:
        name = label(run["setting"])
        leak = float(run["setting"]["leak"] or 0)
        colour = colours.setdefault(name, f"C{len(colours)}")
        frequency = [point[0] for point in run["sweep"]]
        charge = [point[1] for point in run["sweep"]]
        axes.loglog(frequency, charge, color=colour, linestyle="-" if leak == 0 else "--",
                    label=f"{name}, {leak * 1e9:g} nA")
    axes.set_xlim(10, 100e6)
    axes.set_ylim(0.5, 500)
    axes.set_xlabel("supply frequency (Hz)")
    axes.set_ylabel("equivalent input charge (fC per mV)")
    axes.set_title(f"Input charge per mV of supply, {corner}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step_runs", type=Path, help="signoff sim --out folder of supply_step")
    parser.add_argument("ac_runs", type=Path, help="signoff sim --out folder of supply_ac")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("--command", default="make supply-step")
    args = parser.parse_args()
    try:
        steps, sweeps = load(args.step_runs, "supply_step"), load(args.ac_runs, "supply_ac")
        corners = sorted({run["setting"]["corner"] for run in steps + sweeps}, key=corner_order)
        heading = (f"# Generated by tools/supply_tables.py from `{args.command}` (datasheet/supply.toml) "
                   f"at {', '.join(corners)}, on the schematic of commit {circuit_commit()}")
        figure_table(steps, STEP_FIGURES, args.doc / "supply_step.csv", heading)
        figure_table(sweeps, AC_FIGURES, args.doc / "supply_noise.csv", heading)
        sweep_table(sweeps, args.doc / "supply_charge.csv", heading)
        plot(sweeps, args.doc / "supply_charge.png", "tt")
    except (TableError, KeyError, ValueError) as error:
        print(f"supply_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
