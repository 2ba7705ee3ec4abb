#!/usr/bin/env python3
"""Trim map plot and table."""

import sys
from pathlib import Path

from run_files import (CODES, UNTRIMMED_CODE, RunError, arguments, caption, colour, generated_line,
                       need, read_config, read_trim, run_folder)

TICKS_MHZ = [20, 25, 30, 40, 50, 60, 70, 80, 100, 120, 150, 200]


def row_limits(config, name="f3db"):
    for row in config["rows"]:
        if row["name"] == name:
            return row["min"], row["max"]
    raise RunError(f"the configuration has no row {name}")


def temperature_pairs(corners):
    """Pairs of corners that differ in temperature alone, colder first."""
    pairs = []
    for cold in corners:
        for hot in corners:
            same = all(cold.get(key) == hot.get(key) for key in ("process", "vdd", "res", "cap"))
            if same and cold["temp"] < hot["temp"]:
                pairs.append((cold["name"], hot["name"]))
    return pairs


def plot(trims, window, text, out, mode):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.axhspan(*window, color="#dff0d8", label=f"{window[0]:g} to {window[1]:g} MHz")
    for corner, trim in trims.items():
        megahertz = [trim.corner_hz[code] / 1e6 for code in CODES]
        label = f"{corner}, code {trim.code}: {megahertz[trim.code]:.2f} MHz"
        axes.plot(list(CODES), megahertz, "o-", color=colour(corner), markersize=4, label=label)
        axes.plot(trim.code, megahertz[trim.code], "o", color=colour(corner), markersize=11,
                  markerfacecolor="none", markeredgewidth=1.6)

    axes.axvline(UNTRIMMED_CODE, color="#999999", linestyle=":", linewidth=1)
    axes.set_xticks(list(CODES))
    axes.set_yscale("log")
    axes.set_yticks(TICKS_MHZ, [f"{tick:g}" for tick in TICKS_MHZ])
    axes.minorticks_off()
    axes.set_xlabel("trim code (t2 t1 t0), ring: the corner's chosen code")
    axes.set_ylabel("-3 dB frequency, MHz")
    axes.set_title(f"Trim map, mode {mode}", fontsize=11)
    axes.grid(True, color="#e5e5e5", linewidth=0.6)
    axes.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.005, text, fontsize=7.5, color="#444444")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, metadata={"Software": None}, pil_kwargs={"optimize": True})


def list_table(title, widths, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def table(trims, corners, run, label, mode):
    text = f"mode {mode}, {caption(run, label)}"
    by_corner = [("corner", "code", "-3 dB frequency, MHz", "untrimmed (code 3), MHz",
                  "passband gain, dB", "DC group delay, ns", "group delay deviation, %")]
    for corner, trim in trims.items():
        path = run_folder(run, "ac", corner, mode) / "post.log"
        gain, delay, deviation = need(trim.figures, path, "dc_gain_db", "gd_dc_ns", "gd_dev_pct")
        by_corner.append((corner, trim.code, f"{trim.corner_hz[trim.code] / 1e6:.2f}",
                          f"{trim.corner_hz[UNTRIMMED_CODE] / 1e6:.2f}", f"{gain:.2f}",
                          f"{delay:.2f}", f"{deviation:.2f}"))

    # Drift from cold to hot at one code, where two corners differ in temperature alone
    pairs = [pair for pair in temperature_pairs(corners) if all(name in trims for name in pair)]
    by_code = [("code", *trims, *(f"{hot} against {cold}, %" for cold, hot in pairs))]
    for code in CODES:
        cells = []
        for trim in trims.values():
            cell = f"{trim.corner_hz[code] / 1e6:.2f}"
            cells.append(f"**{cell}**" if code == trim.code else cell)
        for cold, hot in pairs:
            drift = trims[hot].corner_hz[code] / trims[cold].corner_hz[code] - 1
            cells.append(f"{100 * drift:+.1f}")
        by_code.append((code, *cells))

    lines = [generated_line("plot_trim.py", run, label), ""]
    lines += list_table(f"Trim and passband by corner, {text}", "12 8 16 16 14 14 16", by_corner)
    lines += list_table(f"-3 dB frequency in MHz by code, {text}",
                        " ".join(["8"] + ["11"] * len(trims) + ["14"] * len(pairs)), by_code)
    lines += ["The chosen code of each corner is in bold. The passband gain is the gain at "
              "100 kHz from the source's open-circuit voltage, at the chosen code."]
    return "\n".join(lines) + "\n"


def main():
    options = arguments("plot the -3 dB frequency of every trim code at each corner", table=True,
                        mode=True).parse_args()
    try:
        config = read_config(options.config)
        window = row_limits(config, "f3db" if options.mode == 0 else f"f3db_mode{options.mode}")
        trims = {}
        for corner in config["corners"]:
            print(f"plot_trim: reading the ac bench at {corner['name']} in mode {options.mode}", flush=True)
            trims[corner["name"]] = read_trim(options.run, corner["name"], options.mode)
        text = caption(options.run, options.label)
        written = (table(trims, config["corners"], options.run, options.label, options.mode)
                   if options.table else None)
    except RunError as error:
        print(f"plot_trim: {error}", file=sys.stderr)
        return 1

    plot(trims, window, text, options.out, options.mode)
    print(f"plot_trim: wrote {options.out}", flush=True)
    if written:
        Path(options.table).write_text(written)
        print(f"plot_trim: wrote {options.table}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
