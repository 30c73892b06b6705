#!/usr/bin/env python3
"""Production trim of the channel at one corner and sample, and ENC at the picked code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from shaping import WaveformError  # noqa: E402
from shaping.channel_run import (  # noqa: E402
    DEFAULT_CODE,
    ELECTRON,
    ENC_CHARGE,
    Setup,
    SimulationError,
    exact_pulse,
    injected_pulse,
    output_noise,
    picked_code,
)


def main():
    try:
        setup = Setup.from_environment()
        folder = setup.folder
        figures = {}
        for gain in ("hg", "lg"):
            code, untrimmed = picked_code(setup, gain)
            trimmed = untrimmed if code == DEFAULT_CODE else injected_pulse(setup, gain, code)
            figures[f"code_{gain}"] = code
            figures[f"tp_{gain}_us"] = trimmed.peaking_time * 1e6
            if gain == "hg":
                figures["tp_untrimmed_us"] = untrimmed.peaking_time * 1e6
                noise = output_noise(setup, gain, code)
                per_electron = exact_pulse(setup, gain, code).peak / (ENC_CHARGE / ELECTRON)
                figures["enc_e"] = noise / per_electron
                figures["noise_uv"] = noise * 1e6
        with (folder / "trim.log").open("w") as log:
            for name, value in figures.items():
                log.write(f"{name} {value}\n")
    except (SimulationError, WaveformError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    for name in ("code_hg", "code_lg"):
        print(f"{name} = {figures[name]}")
    for name in ("tp_hg_us", "tp_lg_us", "tp_untrimmed_us", "enc_e", "noise_uv"):
        print(f"{name} = {figures[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
