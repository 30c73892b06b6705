"""Records for the posts of the benches, and runs of a post in a folder."""

import subprocess
import sys

import numpy as np


def write_record(folder, name, columns, digits=12):
    """An ngspice wrdata file of one scale column and a header of vector names."""
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.{digits}e}" for value in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


def run_post(script, folder, command, vdd="1.8"):
    """Return code, {figure: every value it printed, in order} and stderr of a post run in folder."""
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, str(script), command], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = (part.strip() for part in line.split("="))
            figures.setdefault(name, []).append(float(value))
    return done.returncode, figures, done.stderr


def last_values(figures):
    """The last value printed for each figure."""
    return {name: values[-1] for name, values in figures.items()}


def write_raw(path, columns, flags="real"):
    """An ngspice binary record of the given vectors, time first."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["Title: * test record", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
