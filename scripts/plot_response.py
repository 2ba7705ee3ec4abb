#!/usr/bin/env python3
"""Trimmed response plot."""

import sys

import matplotlib
import numpy as np

from run_files import RunError, arguments, caption, colour, read_config, read_trim, run_folder
from bessel import post, response, waves

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOW_HZ, HIGH_HZ = 1e6, 200e6
TICKS_MHZ = [1, 2, 5, 10, 20, 40, 70, 100, 200]


def main():
    options = arguments("plot the magnitude and group delay at each corner's trimmed code",
                        mode=True).parse_args()
    try:
        corners = [corner["name"] for corner in read_config(options.config)["corners"]]
        text = caption(options.run, options.label)
        trims = {}
        for corner in corners:
            print(f"plot_response: reading the ac bench at {corner} in mode {options.mode}", flush=True)
            trims[corner] = read_trim(options.run, corner, options.mode)
        target = post.target(run_folder(options.run, "ac", corners[0], options.mode))
    except (RunError, waves.WaveError) as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1

    figure, (magnitude, delay) = plt.subplots(2, 1, sharex=True, figsize=(8, 6.4), dpi=100)
    for corner, trim in trims.items():
        frequency, gain = trim.responses[trim.code]
        label = f"{corner}, code {trim.code}"

        # Magnitude relative to the lowest frequency of the sweep
        band = (frequency >= LOW_HZ) & (frequency <= HIGH_HZ)
        level = 20 * np.log10(np.abs(gain) / np.abs(gain[0]))
        magnitude.semilogx(frequency[band] / 1e6, level[band], color=colour(corner), label=label)

        middle, seconds = response.group_delay(frequency, gain)
        band = (middle >= LOW_HZ) & (middle <= HIGH_HZ)
        delay.semilogx(middle[band] / 1e6, seconds[band] * 1e9, color=colour(corner), label=label)

    magnitude.axhline(-3.0103, color="#999999", linestyle=":", linewidth=1)
    for axes in (magnitude, delay):
        axes.axvline(target / 1e6, color="#999999", linestyle=":", linewidth=1)
        axes.grid(True, which="both", color="#e5e5e5", linewidth=0.6)
    magnitude.set_ylim(-40, 3)
    magnitude.set_ylabel("magnitude, dB from DC")
    magnitude.legend(loc="lower left", fontsize=8)
    magnitude.set_title(f"Response at each corner's trimmed code, mode {options.mode}", fontsize=11)
    delay.set_xlim(LOW_HZ / 1e6, HIGH_HZ / 1e6)
    delay.set_xticks(TICKS_MHZ, [f"{tick:g}" for tick in TICKS_MHZ])
    delay.set_xlabel("frequency, MHz")
    delay.set_ylabel("group delay, ns")
    figure.text(0.01, 0.005, text, fontsize=7.5, color="#444444")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(options.out, metadata={"Software": None}, pil_kwargs={"optimize": True})
    print(f"plot_response: wrote {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
