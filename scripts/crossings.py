#!/usr/bin/env python3
"""Crossing corners table."""

import argparse
import functools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = "signoff/crossings.toml"
NOTES = ROOT / "doc" / "design_notes.rst"
BEGIN = ".. crossings table begin, written by scripts/crossings.py (make crossings)"
END = ".. crossings table end"

TARGET_MHZ = 40.0
REPLICA_GM_US = 302.0

# Each block's shortest bench, the bias start-up, the filter's trim search and its common-mode loops
BENCHES = ["bias_op", "bias_startup", "ota_op", "ota_ac", "capbank_ac", "ac", "cmloop"]

# The trim range must also hold at the sign-off corners
CORNER_BENCHES = ["ac"]

# Figures shown in the table, as (name, label, format)
SHOWN = {
    "bias_op": [("vcm_v", "vcm", "{:.3f} V"), ("m1_ua", "M1", "{:.1f} uA"),
                ("driver_gm_us", "driver gm", "{:.0f} uS")],
    "bias_startup": [("settle_fast_us", "settle 100 ns ramp", "{:.3g} us"),
                     ("settle_slow_us", "1 ms ramp", "{:.3g} us")],
    "ota_op": [("margin_mv", "least Vds - Vdsat", "{:.0f} mV"), ("supply_ua", "supply", "{:.0f} uA"),
               ("out_offset_ua", "output offset", "{:.2f} uA")],
    "ota_ac": [("full_g", "gm full", "{:.0f} uS", 1e6), ("one_g", "CMFF-only", "{:.0f} uS", 1e6),
               ("full_cmr", "gcm/gm", "{:.3f}"), ("full_fpole", "excess-phase pole", "{:.0f} MHz", 1e-6)],
    "capbank_ac": [("worst_step_error_pct", "worst step error", "{:.2f} %"),
                   ("range_ratio", "code 7 / code 0", "{:.3f}"), ("decode_errors", "decoder errors", "{:.0f}")],
    "ac": [("code", "code", "{:.0f}"), ("f3db_mhz", "f3db", "{:.2f} MHz"),
           ("f3db_untrimmed_mhz", "untrimmed", "{:.2f} MHz"), ("gd_dev_pct", "group delay", "{:.2f} %")],
    "cmloop": [("code", "code", "{:.0f}"), ("pm1_deg", "node 1", "{:.1f} deg"), ("pm2_deg", "node 2", "{:.1f} deg"),
               ("pm3_deg", "node 3", "{:.1f} deg"), ("pm4_deg", "node 4", "{:.1f} deg"),
               ("pm_deg", "worst loop", "{:.1f} deg")],
}


class CrossingError(RuntimeError):
    """A run left no readable figures."""


def crossings(config):
    """Names of the crossing corners of a configuration."""
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not corners:
        raise CrossingError(f"{config}: no [[corner]]")
    return [corner["name"] for corner in corners]


@functools.cache
def limits():
    return tomllib.loads((ROOT / "signoff" / "bessel.limits.toml").read_text())


@functools.cache
def judged_rows():
    """The mode-0 rows that the table reports: the specification's, and those held at a crossing."""
    rows = limits().get("spec", []) + tomllib.loads((ROOT / CORNERS).read_text()).get("spec", [])
    return [row for row in rows if row.get("at", {}).get("mode", 0) == 0]


def signoff_corners():
    return [corner["name"] for corner in limits()["corner"]]


def read_figures(path):
    """Every 'name = number' line of a log, one value a name."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        # print names a vector of another plot as PLOT.NAME
        match = re.fullmatch(r"\s*(?:[a-z]+\d*\.)?(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise CrossingError(f"{path}: {name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise CrossingError(f"{path}: {name} printed twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CrossingError("no figure " + ", ".join(missing))
    return [figures[name] for name in names]


def faults(bench, figures):
    """The conditions under which a block does not work, each as a short phrase; none when it works."""
    found = []
    if bench == "bias_op":
        vdd, vcm, current, m2_vds, m2_vdsat, m5_vsd, m5_vdsat = need(
            figures, "vdd_v", "vcm_v", "m1_ua", "m2_vds", "m2_vdsat", "m5_vsd", "m5_vdsat")
        if current < 5:
            found.append("loop dead")
        if not 0.5 <= vcm <= vdd - 0.4:
            found.append("vcm out of window")
        if m2_vds <= m2_vdsat:
            found.append("M2 in triode")
        if m5_vsd <= m5_vdsat:
            found.append("M5 in triode")
    elif bench == "bias_startup":
        for run, label in (("fast", "100 ns"), ("slow", "1 ms")):
            (settle,) = need(figures, f"settle_{run}_us")
            if settle >= 99:
                found.append(f"unsettled after the {label} ramp")
            elif settle > 1:
                found.append(f"settles after 1 us ({label} ramp)")
    elif bench == "ota_op":
        (margin,) = need(figures, "margin_mv")
        if margin <= 0:
            found.append("a device in triode at a signal peak")
    elif bench == "ota_ac":
        for ota, label in (("full", "full OTA"), ("one", "CMFF-only OTA")):
            gm, ratio = need(figures, f"{ota}_g", f"{ota}_cmr")
            if abs(gm * 1e6 / REPLICA_GM_US - 1) > 0.1:
                found.append(f"{label} gm off the replica's by over 10%")
            if not 0 <= ratio < 0.2:
                found.append(f"{label} gcm/gm not below 0.2")
    elif bench == "capbank_ac":
        errors, step = need(figures, "decode_errors", "worst_step_error_pct")
        if errors:
            found.append(f"{errors:.0f} codes decoded wrong")
        if step > 2:
            found.append("a step over 2% off the ratio")
    elif bench == "ac":
        code, f3db = need(figures, "code", "f3db_mhz")
        if (code == 0 and f3db < TARGET_MHZ) or (code == 7 and f3db > TARGET_MHZ):
            found.append(f"trim at end code {code:.0f} with no half step to spare")
    elif bench == "cmloop":
        # post reads a margin only where a loop's gain falls through unity, else it fails the run
        need(figures, "pm_deg")
    else:
        raise CrossingError(f"no criteria for bench {bench}")
    return found


def rows_met(output):
    """Row verdicts that signoff sim printed, as {row: (met, text)}."""
    verdicts = {}
    for line in output.splitlines():
        match = re.fullmatch(r"row (\w+), ([^:]+): (.*)", line.strip())
        if match:
            name, status, text = match.groups()
            verdicts[name] = (status.startswith("met"), f"{status}: {text}")
    return verdicts


def shown(bench, figures):
    parts = []
    for entry in SHOWN[bench]:
        name, label, form = entry[:3]
        scale = entry[3] if len(entry) > 3 else 1
        if name in figures:
            parts.append(f"{label} {form.format(figures[name] * scale)}")
    return ", ".join(parts)


def judge(bench, folder, corner, verdicts):
    """One table row: (figures, works, rows) for a bench at a crossing."""
    run = Path(folder) / "spec" / bench / corner

    # A bench with a post step prints its figures there; its deck's log repeats the trim search's
    log = run / "post.log" if (run / "post.log.cmd").exists() else run / "run.log"
    try:
        figures = read_figures(log)
        found = faults(bench, figures)
    except CrossingError as error:
        return "", f"no: {error}", "not measured"
    works = "yes" if not found else "no: " + "; ".join(found)

    rows = [f"{name} {'met' if met else 'missed'}" for name, (met, _) in sorted(verdicts.items())]
    if bench == "ac" and not verdicts:
        rows = ["not judged"]
    return shown(bench, figures), works, ", ".join(rows) if rows else "no row"


def bench_rows(output, bench, corner):
    """The verdicts of the rows that read this bench's figures and hold at this corner.

    signoff sim judges every row at the corner that it is given, so a row that names its own
    corners is kept only at those.
    """
    names = {row["name"] for row in judged_rows()
             if row["figure"].startswith(bench + ".") and corner in row.get("corners", [corner])}
    return {name: verdict for name, verdict in rows_met(output).items() if name in names}


def render(table):
    """The generated section: a list-table of (crossing, bench, figures, works, rows)."""
    lines = [BEGIN, "", ".. list-table::", "   :header-rows: 1", "   :widths: 12 10 48 18 12", ""]
    for row in [("corner", "bench", "figures", "works", "rows")] + table:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell if cell else '(none)'}" for cell in row[1:])
    lines += ["", END]
    return "\n".join(lines)


def replace_section(text, section):
    """Put the section between the markers of the notes, which must each be there once."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CrossingError("the design notes need exactly one pair of crossings markers, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + section + tail


def main():
    parser = argparse.ArgumentParser(description="Run the block benches and the ac bench at the crossings.")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"), help="run folder")
    parser.add_argument("--only", help="crossings to run, with commas between them")
    parser.add_argument("-j", "--jobs", default="2", help="cores for each signoff sim")
    parser.add_argument("--notes", default=str(NOTES), help="document to write the table into")
    args = parser.parse_args()

    plan = [(name, BENCHES) for name in crossings(ROOT / CORNERS)]
    plan += [(name, CORNER_BENCHES) for name in signoff_corners()]
    if args.only:
        plan = [(name, benches) for name, benches in plan if name in args.only.split(",")]
    table, broken, unmeasured = [], 0, 0
    for number, (corner, benches) in enumerate(plan, 1):
        folder = Path(args.out) / corner
        print(f"[{number}/{len(plan)}] {corner}: signoff sim {' '.join(benches)}", flush=True)
        done = subprocess.run(["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(folder),
                               "-j", args.jobs], cwd=ROOT, capture_output=True, text=True)
        Path(args.out).mkdir(parents=True, exist_ok=True)
        (Path(args.out) / f"{corner}.log").write_text(done.stdout + done.stderr)
        if done.returncode not in (0, 1):
            print(done.stdout + done.stderr, file=sys.stderr)
        for bench in benches:
            figures, works, rows = judge(bench, folder, corner, bench_rows(done.stdout, bench, corner))
            broken += works != "yes" or "missed" in rows or rows == "not measured"
            unmeasured += not figures
            table.append((corner, bench, figures, works, rows))
            print(f"  {bench}: {works}; {rows}", flush=True)

    # Write the table, failures included
    notes = Path(args.notes)
    notes.write_text(replace_section(notes.read_text(), render(table)))
    print(f"wrote {len(table)} rows into {notes}, {broken} with a block not working or a row missed")

    # A bench that left no figures could not run, which is no result
    if unmeasured:
        print(f"{unmeasured} runs left no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
