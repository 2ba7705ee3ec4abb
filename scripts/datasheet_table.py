#!/usr/bin/env python3
"""Datasheet performance table."""

import csv
import itertools
import math
import sys
from pathlib import Path

from run_files import RunError, arguments, caption, generated_line, read_config

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"


def settings(row):
    """The row's `at` settings as lists of "key=value", one list per combination."""
    keys = list(row.get("at", {}))
    values = [value if isinstance(value, list) else [value] for value in row.get("at", {}).values()]
    return [[f"{key}={value}" for key, value in zip(keys, combination)]
            for combination in itertools.product(*values)]


def places(row, names):
    """Every place at which a row expects a figure, as values.csv names them: the corner, each
    `at` setting, then the sample."""
    corners = row.get("corners", list(names))
    unknown = [corner for corner in corners if corner not in names]
    if unknown:
        raise RunError(f"row {row['name']}: unknown corner {', '.join(unknown)}")
    samples = [[f"sample {number}"] for number in range(1, row["samples"] + 1)] if "samples" in row else [[]]
    return [" ".join([corner, *setting, *sample])
            for corner, setting, sample in itertools.product(corners, settings(row), samples)]


def mode(row):
    """The mode that a row judges: 0 unless its `at` sets another."""
    return int(row.get("at", {}).get("mode", 0))


def read_values(path, config):
    """The figures of values.csv, as {row: {place: value}} in the file's order."""
    rows = {row["name"]: row for row in config["rows"]}
    corner_names = [corner["name"] for corner in config["corners"]]
    expected = {name: set(places(row, corner_names)) for name, row in rows.items()}

    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise RunError(f"{path}:1: the header is not {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise RunError(f"{where}: {len(fields)} fields where {len(HEADER)} were expected")
        name, place, word, unit, netlist = (field.strip() for field in fields)
        if name not in rows:
            raise RunError(f"{where}: no row {name!r} in the configuration")
        if place not in expected[name]:
            raise RunError(f"{where}: row {name} has no place {place!r}")
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{where}: value {word!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{where}: value {word!r} is not finite")
        if unit != rows[name]["unit"]:
            raise RunError(f"{where}: unit {unit!r} where row {name} has {rows[name]['unit']!r}")
        if not netlist:
            raise RunError(f"{where}: no netlist")
        if place in values.setdefault(name, {}):
            raise RunError(f"{where}: row {name} at {place} is given twice")
        values[name][place] = value
    return values


def margin(row, value):
    """Distance from a value to the nearer bound of its row, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise RunError(f"row {row['name']}: neither min nor max")
    return min(distances)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def number(value):
    return f"{value:.4g}"


def summary(row, figures, corners, bench_ran):
    """One row's min, typical, max, worst place and status, as text."""
    if not figures:
        if bench_ran:
            raise RunError(f"row {row['name']}: no figure, although the run has its bench "
                           f"{row['figure'].split('.')[0]}")
        return {"min": "", "typical": "", "max": "", "worst": "", "status": "not measured in this run"}

    missing = [place for place in places(row, corners) if place not in figures]
    if missing:
        raise RunError(f"row {row['name']}: no figure at {', '.join(missing[:4])}"
                       + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))

    # The first of equal worst figures wins, in the order of values.csv
    worst = min(figures, key=lambda place: margin(row, figures[place]))
    outside = sum(margin(row, value) < 0 for value in figures.values())

    # Typical is the tt corner at its own temperature, or the worst tt sample
    temperature = corners.get(TYPICAL, {}).get("temp")
    typical = [value for place, value in figures.items()
               if place.split()[0] == TYPICAL
               and not any(word.startswith("temp=") and word != f"temp={temperature}"
                           for word in place.split())]
    typical_text = number(min(typical, key=lambda value: margin(row, value))) if typical else ""

    status = "met" if outside == 0 else f"missed, {outside} of {len(figures)} outside"
    if row.get("stretch"):
        status += " (stretch)"
    return {"min": number(min(figures.values())), "typical": typical_text,
            "max": number(max(figures.values())), "worst": worst, "status": status}


def source(row):
    """Whether a row's figure comes from the model or from the transistors."""
    if row["figure"].startswith("model."):
        return "model against transistors" if row["name"] == "model_hd3" else "model"
    return "transistors"


def mode1_text(row, cells):
    """The mode-1 column: the limit, the span, the worst place and the status of a mode-1 row."""
    if not cells["min"]:
        return cells["status"]
    span = cells["min"] if cells["min"] == cells["max"] else f"{cells['min']} to {cells['max']}"
    return f"{limit_text(row)}: {span}, worst {cells['worst']}, {cells['status']}"


def render(config, values, run, label):
    corners = {corner["name"]: corner for corner in config["corners"]}
    lines = [generated_line("datasheet_table.py", run, label), "",
             f".. list-table:: Performance, {caption(run, label)}",
             "   :header-rows: 1",
             "   :widths: 24 9 5 7 7 7 9 9 7 16", "",
             "   * - row", "     - limit", "     - unit", "     - min", "     - typical (tt)",
             "     - max", "     - worst at", "     - status", "     - from",
             "     - mode 1: limit, span, worst, status"]

    def cells_of(row):
        bench_ran = (Path(run) / "spec" / row["figure"].split(".")[0]).is_dir()
        return summary(row, values.get(row["name"], {}), corners, bench_ran)

    # Mode-0 rows, each with the mode-1 row of the same name and _mode1 beside it
    by_name = {row["name"]: row for row in config["rows"]}
    paired = set()
    sampled = []
    for row in config["rows"]:
        if mode(row) != 0:
            continue
        cells = cells_of(row)
        name = f"{row.get('about', row['name'])} (``{row['name']}``"
        name += ", project row)" if row["project"] else ")"
        lines += [f"   * - {name}", f"     - {limit_text(row)}", f"     - {row['unit']}"]
        lines += [f"     - {cells[key]}".rstrip() for key in ("min", "typical", "max", "worst", "status")]
        lines.append(f"     - {source(row)}")
        partner = by_name.get(f"{row['name']}_mode1")
        if partner is not None:
            paired.add(partner["name"])
            lines.append(f"     - {mode1_text(partner, cells_of(partner))} (``{partner['name']}``)")
        elif row["figure"].startswith("modechange."):
            lines.append("     - the row changes the mode both ways")
        else:
            lines.append("     - no row in mode 1")
        for judged in (row, partner):
            if judged is not None and "samples" in judged:
                sampled.append(judged["samples"])

    # Mode-1 rows without a mode-0 row of their own name
    for row in config["rows"]:
        if mode(row) == 0 or row["name"] in paired:
            continue
        lines += [f"   * - {row.get('about', row['name'])} (``{row['name']}``, project row)"]
        lines += ["     -"] * 8
        lines.append(f"     - {mode1_text(row, cells_of(row))}")
        if "samples" in row:
            sampled.append(row["samples"])

    if sampled:
        counts = " or ".join(sorted({str(count) for count in sampled}))
        lines += ["", f"A row over mismatch samples ({counts} fixed-seed samples at each of its corners) "
                  "gives its min and max over every sample, and its worst tt sample as typical. "
                  "A stretch row gates nothing. The model's figures take their parameters from "
                  "block runs at the same corner, on the same netlists as the transistors. The "
                  "mode-1 column gives the project's row of the second cutoff (mode = 1) beside "
                  "the row of the same figure in mode 0; a mode-1 row is judged only where its "
                  "limit names it, and its worst place carries mode=1."]
    return "\n".join(lines) + "\n"


def main():
    parser = arguments("write the datasheet's performance table from a sign-off run")
    options = parser.parse_args()
    run = Path(options.run)
    try:
        config = read_config(options.config)
        print(f"datasheet_table: reading {run / 'spec' / 'values.csv'}", flush=True)
        values = read_values(run / "spec" / "values.csv", config)
        text = render(config, values, run, options.label)
    except RunError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"datasheet_table: wrote {len(config['rows'])} rows to {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
