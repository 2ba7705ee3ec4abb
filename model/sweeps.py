"""Long records of the model: harmonics against frequency and amplitude, two-tone IM3, and
dynamic range.

Run as `python3 -m model.sweeps OUT RUN...`, where each RUN is the folder of one corner's model
bench for one mode (it holds params.json; signoff names the folder of mode 1 CORNER_mode_1).
Each mode's records are taken at its own frequencies, the frequency sweep scaled to its cutoff.  Writes CSV files
with a mode column and a summary into OUT, and the datasheet's plots, one for each mode, and
table when --datasheet FOLDER is given.  Every check of the summary is written, met or not.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .bench import db, tone_of, worst_of
from .filter import Filter
from .params import ParameterError, read

LEVEL = 0.15
STEPS = np.arange(1, 21)
STEPS_PER_CUTOFF = 40
AMPLITUDES = np.array([0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.3])
LIMITS = {"hd3_dbc": -40, "hd2_worst16_dbc": -45, "im3_dbc": -40}
DYNAMIC_RANGE = 48


def harmonics(model, frequency, amplitude):
    third = model.harmonic_distortion(frequency, amplitude)["hd3"]
    second = model.mismatch_hd2(frequency, amplitude)["hd2"]
    return {"hd3_dbc": db(third), "hd2_median_dbc": db(np.median(second)),
            "hd2_worst16_dbc": db(worst_of(second))}


def frequencies(cutoff):
    """Tones of the frequency records and their two-tone spacing: steps of a fortieth of the
    mode's cutoff up to half of it, 1 to 20 MHz 1 MHz apart in mode 0."""
    return cutoff * STEPS / STEPS_PER_CUTOFF, cutoff / STEPS_PER_CUTOFF


def sweep(parameters):
    """Every record of one corner in one mode, as rows of dicts."""
    model = Filter(parameters)
    tone = tone_of(parameters)
    tones, spacing = frequencies(parameters["target_hz"])
    label = {"corner": parameters["corner"], "mode": parameters["mode"]}
    rows = {"frequency": [], "amplitude": [], "two_tone": []}
    for frequency in tones:
        print(f"sweeps {label['corner']} mode {label['mode']}: {frequency / 1e6:g} MHz",
              flush=True)
        row = {**label, "frequency_mhz": frequency / 1e6, "out_mvpp": 2e3 * LEVEL}
        row.update(harmonics(model, frequency, LEVEL))
        # the product 2 f1 - f2 of tones one step apart lies above 0 Hz from the second step on
        if spacing < frequency and frequency + spacing <= tones[-1]:
            row["im3_dbc"] = db(model.intermodulation(frequency, frequency + spacing, LEVEL / 2))
        rows["frequency"].append(row)

    noise = model.noise_rms()
    for amplitude in AMPLITUDES:
        row = {**label, "frequency_mhz": tone / 1e6, "out_mvpp": 2e3 * amplitude}
        row.update(harmonics(model, tone, amplitude))
        thd = np.hypot(10 ** (row["hd3_dbc"] / 20), 10 ** (row["hd2_median_dbc"] / 20))
        row["thd_pct"] = 100 * thd
        row["snr_db"] = db(amplitude / np.sqrt(2) / noise)
        rows["amplitude"].append(row)
        two = {**label, "frequency_mhz": tone / 1e6, "out_mvpp_each": 2e3 * amplitude / 2,
               "im3_dbc": db(model.intermodulation(tone - spacing / 2, tone + spacing / 2,
                                                   amplitude / 2))}
        rows["two_tone"].append(two)

    dynamic = model.dynamic_range(tone, LEVEL)
    summary = {**label, "tone_mhz": tone / 1e6, "noise_uvrms": 1e6 * dynamic["noise"],
               "thd1pct_mvpp": 2e3 * dynamic["amplitude"], "dr_db": dynamic["dr_db"]}
    return rows, summary


def checks(rows, summary):
    """Each limit applied over the records, met or missed, with the worst point."""
    label = {"corner": summary["corner"], "mode": summary["mode"]}
    found = []
    for figure, limit in LIMITS.items():
        points = [row for row in rows["frequency"] if figure in row]
        worst = max(points, key=lambda row: row[figure])
        span = f"{points[0]['frequency_mhz']:g} to {points[-1]['frequency_mhz']:g} MHz"
        found.append({**label, "check": f"{figure} over {span} at 300 mVpp",
                      "limit": limit, "worst": worst[figure],
                      "where": f"{worst['frequency_mhz']:g} MHz",
                      "met": worst[figure] <= limit})
    found.append({**label, "check": "dynamic range at 1% THD", "limit": DYNAMIC_RANGE,
                  "worst": summary["dr_db"], "where": f"{summary['tone_mhz']:g} MHz",
                  "met": summary["dr_db"] >= DYNAMIC_RANGE})
    return found


def write_csv(path, rows):
    names = []
    for row in rows:
        names += [name for name in row if name not in names]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.4f}" if isinstance(v, float) else v) for k, v in row.items()})


def plot(path, records, label):
    """Harmonics of one mode against amplitude and frequency, a line pair for each corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    first = next(iter(records.values()))["amplitude"][0]
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner, rows in records.items():
        amplitude = [row["out_mvpp"] for row in rows["amplitude"]]
        line, = axes[0].plot(amplitude, [row["hd3_dbc"] for row in rows["amplitude"]],
                             label=f"{corner} HD3")
        axes[0].plot(amplitude, [row["hd2_worst16_dbc"] for row in rows["amplitude"]], "--",
                     color=line.get_color(), label=f"{corner} HD2, worst of 16")
        frequency = [row["frequency_mhz"] for row in rows["frequency"]]
        axes[1].plot(frequency, [row["hd3_dbc"] for row in rows["frequency"]],
                     color=line.get_color(), label=f"{corner} HD3")
        axes[1].plot(frequency, [row["hd2_worst16_dbc"] for row in rows["frequency"]], "--",
                     color=line.get_color())
    for axis in axes:
        axis.axhline(-40, color="grey", linewidth=0.8)
        axis.axhline(-45, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(True, linewidth=0.3)
        axis.set_ylabel("dBc")
    axes[0].set_xlabel(f"differential output, mVpp ({first['frequency_mhz']:g} MHz)")
    axes[1].set_xlabel("tone, MHz (300 mVpp)")
    axes[0].legend(fontsize=6)
    mode = f", mode {first['mode']}" if first["mode"] else ""
    figure.suptitle(f"Model{mode}: HD2 (dashed, worst of 16 draws) and HD3. {label}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"sweeps: wrote {path}", flush=True)


def table(path, summaries, found, label):
    lines = [f".. Generated by model/sweeps.py from {label}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - mode", "     - check", "     - limit", "     - worst",
             "     - at", "     - result"]
    for check in found:
        lines += [f"   * - {check['corner']}", f"     - {check['mode']}",
                  f"     - {check['check']}", f"     - {check['limit']:g}",
                  f"     - {check['worst']:.1f}", f"     - {check['where']}",
                  f"     - {'met' if check['met'] else 'missed'}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - mode",
              "     - noise, uVrms", "     - output at 1% THD, mVpp", "     - dynamic range, dB"]
    for summary in summaries:
        lines += [f"   * - {summary['corner']}", f"     - {summary['mode']}",
                  f"     - {summary['noise_uvrms']:.1f}",
                  f"     - {summary['thd1pct_mvpp']:.0f}", f"     - {summary['dr_db']:.1f}"]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"sweeps: wrote {path}", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description="long records of the model")
    parser.add_argument("out")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--datasheet")
    parser.add_argument("--label", default="the model bench's parameter files")
    arguments = parser.parse_args(argv[1:])
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # take mode 0 at every corner first, then mode 1
    records, summaries, found = {}, [], []
    try:
        runs = sorted((read(Path(run) / "params.json") for run in arguments.runs),
                      key=lambda parameters: parameters["mode"])
        for parameters in runs:
            rows, summary = sweep(parameters)
            records[parameters["corner"], parameters["mode"]] = rows
            summaries.append(summary)
            found += checks(rows, summary)
    except (ParameterError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    # write the records of both modes, told apart by their mode column
    for record in ("frequency", "amplitude", "two_tone"):
        write_csv(out / f"{record}.csv", [row for rows in records.values() for row in rows[record]])
    write_csv(out / "summary.csv", summaries)
    write_csv(out / "checks.csv", found)
    for check in found:
        print(f"sweeps {check['corner']} mode {check['mode']}: {check['check']}: "
              f"{check['worst']:.1f} at {check['where']} (limit {check['limit']:g}), "
              f"{'met' if check['met'] else 'missed'}")

    # draw one plot for each mode; mode 0 keeps the datasheet's file name
    if arguments.datasheet:
        folder = Path(arguments.datasheet)
        for mode in sorted({mode for _, mode in records}):
            suffix = f"_mode{mode}" if mode else ""
            plot(folder / f"model_harmonics{suffix}.png",
                 {corner: rows for (corner, each), rows in records.items() if each == mode},
                 arguments.label)
        table(folder / "model_sweeps.rst", summaries, found, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
