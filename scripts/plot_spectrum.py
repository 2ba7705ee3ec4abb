#!/usr/bin/env python3
"""Output spectrum plot."""

import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

from run_files import RunError, arguments, caption, need, post_figures
from bessel import spectrum, waves

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# The hd bench's record: time, out, cm1 to cm4, reference, and the post script's window
TONE_HZ, CYCLES, POINTS, COLUMNS = 10e6, 8, 1024, 7
SHOWN_HZ = 160e6
FLOOR_DBC = -140


def levels(path):
    """Every DFT bin of the output over the record's last eight periods, in dBc, from bin 1."""
    try:
        data = waves.read_columns(path, COLUMNS)
        time, output = data[:, 0], data[:, 1]
        period = CYCLES / TONE_HZ
        samples = spectrum.resample(time, output, time[-1] - period, period, POINTS)
        amplitudes = spectrum.amplitudes(samples, 1, POINTS // 2 - 1)
    except waves.WaveError as error:
        raise RunError(str(error)) from None
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    return 20 * np.log10(np.maximum(amplitudes, 1e-30) / amplitudes[CYCLES - 1])


def main():
    parser = arguments("plot the output spectrum of the hd bench's 10 MHz tone")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    folder = Path(options.run) / "spec" / "hd" / options.corner
    try:
        print(f"plot_spectrum: reading {folder / 'hd.dat'}", flush=True)
        dbc = levels(folder / "hd.dat")
        hd2, hd3 = need(post_figures(folder / "post.log"), folder / "post.log", "hd2_dbc", "hd3_dbc")

        # Check the bins against the bench's own harmonics, which the same DFT gave
        for order, printed in ((2, hd2), (3, hd3)):
            if not math.isclose(dbc[order * CYCLES - 1], printed, abs_tol=0.01):
                raise RunError(f"{folder}: HD{order} reads {dbc[order * CYCLES - 1]:.3f} dBc, "
                               f"post.log printed {printed:g}")
        text = caption(options.run, options.label)
    except RunError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1

    frequency = TONE_HZ / CYCLES * np.arange(1, len(dbc) + 1)
    shown = frequency <= SHOWN_HZ
    figure, axes = plt.subplots(figsize=(8, 4.6), dpi=100)
    axes.vlines(frequency[shown] / 1e6, FLOOR_DBC, np.maximum(dbc[shown], FLOOR_DBC),
                color="#1f5fbf", linewidth=1.2)

    # Label the harmonics
    for order in range(2, int(SHOWN_HZ / TONE_HZ) + 1):
        level = dbc[order * CYCLES - 1]
        if level > FLOOR_DBC + 10:
            axes.annotate(f"{level:.1f}", (order * TONE_HZ / 1e6, level), xytext=(0, 4),
                          textcoords="offset points", ha="center", fontsize=7.5)

    axes.set_xlim(0, SHOWN_HZ / 1e6)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xticks(np.arange(0, SHOWN_HZ / 1e6 + 1, 20))
    axes.set_xlabel("frequency, MHz")
    axes.set_ylabel("level, dBc")
    axes.set_title(f"Output spectrum, 10 MHz tone at {options.corner} without mismatch, "
                   f"HD2 {hd2:.1f} dBc, HD3 {hd3:.1f} dBc", fontsize=11)
    axes.grid(True, color="#e5e5e5", linewidth=0.6)
    figure.text(0.01, 0.005, text, fontsize=7.5, color="#444444")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.out, metadata={"Software": None}, pil_kwargs={"optimize": True})
    print(f"plot_spectrum: wrote {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
