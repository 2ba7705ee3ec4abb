"""Long records of the model: harmonics against frequency and amplitude, two-tone IM3, and
dynamic range.

Run as `python3 -m model.sweeps OUT RUN...`, where each RUN is the folder of one corner's model
bench (it holds params.json).  Writes CSV files and a summary into OUT, and the datasheet's plot
and table when --datasheet FOLDER is given.  Every check of the summary is written, met or not.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .bench import TONE, db, worst_of
from .filter import Filter
from .params import ParameterError, read

LEVEL = 0.15
FREQUENCIES = np.arange(1, 21) * 1e6
AMPLITUDES = np.array([0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.3])
SPACING = 1e6
LIMITS = {"hd3_dbc": -40, "hd2_worst16_dbc": -45, "im3_dbc": -40}
DYNAMIC_RANGE = 48


def harmonics(model, frequency, amplitude):
    third = model.harmonic_distortion(frequency, amplitude)["hd3"]
    second = model.mismatch_hd2(frequency, amplitude)["hd2"]
    return {"hd3_dbc": db(third), "hd2_median_dbc": db(np.median(second)),
            "hd2_worst16_dbc": db(worst_of(second))}


def sweep(model, corner):
    """Every record of one corner, as rows of dicts."""
    rows = {"frequency": [], "amplitude": [], "two_tone": []}
    for frequency in FREQUENCIES:
        print(f"sweeps {corner}: {frequency / 1e6:.0f} MHz", flush=True)
        row = {"corner": corner, "frequency_mhz": frequency / 1e6, "out_mvpp": 2e3 * LEVEL}
        row.update(harmonics(model, frequency, LEVEL))
        # the product 2 f1 - f2 of tones 1 MHz apart lies above 0 Hz from 2 MHz on
        if SPACING < frequency and frequency + SPACING <= FREQUENCIES[-1]:
            row["im3_dbc"] = db(model.intermodulation(frequency, frequency + SPACING, LEVEL / 2))
        rows["frequency"].append(row)

    noise = model.noise_rms()
    for amplitude in AMPLITUDES:
        row = {"corner": corner, "frequency_mhz": TONE / 1e6, "out_mvpp": 2e3 * amplitude}
        row.update(harmonics(model, TONE, amplitude))
        thd = np.hypot(10 ** (row["hd3_dbc"] / 20), 10 ** (row["hd2_median_dbc"] / 20))
        row["thd_pct"] = 100 * thd
        row["snr_db"] = db(amplitude / np.sqrt(2) / noise)
        rows["amplitude"].append(row)
        two = {"corner": corner, "out_mvpp_each": 2e3 * amplitude / 2,
               "im3_dbc": db(model.intermodulation(TONE - SPACING / 2, TONE + SPACING / 2,
                                                   amplitude / 2))}
        rows["two_tone"].append(two)

    dynamic = model.dynamic_range(TONE, LEVEL)
    summary = {"corner": corner, "noise_uvrms": 1e6 * dynamic["noise"],
               "thd1pct_mvpp": 2e3 * dynamic["amplitude"], "dr_db": dynamic["dr_db"]}
    return rows, summary


def checks(rows, summary):
    """Each limit applied over the records, met or missed, with the worst point."""
    found = []
    for name, limit in LIMITS.items():
        points = [row for row in rows["frequency"] if name in row]
        worst = max(points, key=lambda row: row[name])
        span = f"{points[0]['frequency_mhz']:.0f} to {points[-1]['frequency_mhz']:.0f} MHz"
        found.append({"corner": summary["corner"], "check": f"{name} over {span} at 300 mVpp",
                      "limit": limit, "worst": worst[name],
                      "where": f"{worst['frequency_mhz']:.0f} MHz",
                      "met": worst[name] <= limit})
    found.append({"corner": summary["corner"], "check": "dynamic range at 1% THD",
                  "limit": DYNAMIC_RANGE, "worst": summary["dr_db"], "where": "10 MHz",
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
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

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
    axes[0].set_xlabel("differential output, mVpp (10 MHz)")
    axes[1].set_xlabel("tone, MHz (300 mVpp)")
    axes[0].legend(fontsize=6)
    figure.suptitle(f"Model: HD2 (dashed, worst of 16 draws) and HD3. {label}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"sweeps: wrote {path}", flush=True)


def table(path, summaries, found, label):
    lines = [f".. Generated by model/sweeps.py from {label}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - check", "     - limit", "     - worst", "     - at",
             "     - result"]
    for check in found:
        lines += [f"   * - {check['corner']}", f"     - {check['check']}",
                  f"     - {check['limit']:g}", f"     - {check['worst']:.1f}",
                  f"     - {check['where']}", f"     - {'met' if check['met'] else 'missed'}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - corner",
              "     - noise, uVrms", "     - output at 1% THD, mVpp", "     - dynamic range, dB"]
    for summary in summaries:
        lines += [f"   * - {summary['corner']}", f"     - {summary['noise_uvrms']:.1f}",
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

    records, summaries, found = {}, [], []
    try:
        for run in arguments.runs:
            parameters = read(Path(run) / "params.json")
            corner = parameters["corner"]
            rows, summary = sweep(Filter(parameters), corner)
            records[corner] = rows
            summaries.append(summary)
            found += checks(rows, summary)
    except (ParameterError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    for name in ("frequency", "amplitude", "two_tone"):
        write_csv(out / f"{name}.csv", [row for rows in records.values() for row in rows[name]])
    write_csv(out / "summary.csv", summaries)
    write_csv(out / "checks.csv", found)
    for check in found:
        print(f"sweeps {check['corner']}: {check['check']}: {check['worst']:.1f} at "
              f"{check['where']} (limit {check['limit']:g}), {'met' if check['met'] else 'missed'}")
    if arguments.datasheet:
        folder = Path(arguments.datasheet)
        plot(folder / "model_harmonics.png", records, arguments.label)
        table(folder / "model_sweeps.rst", summaries, found, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
