"""Files of a sign-off run."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bessel import response, waves  # noqa: E402

CONFIG = "signoff/bessel.toml"
CODES = range(8)
UNTRIMMED_CODE = 3
FIGURE = re.compile(r"(\w+) = (\S+)")


class RunError(RuntimeError):
    """A file of the run is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return path.read_text()


def read_config(path, top=True):
    """Corners and [[spec]] rows of a configuration, with those of the files it includes first.

    Includes are relative to the project root, as signoff reads them. A row of a file that
    includes another is a project row; the included limits hold the specification's rows.
    """
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None

    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for name in includes:
        included = read_config(name, top=False)
        corners += included["corners"]
        rows += included["rows"]

    corners += data.get("corner", [])
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or "unit" not in row:
            raise RunError(f"{path}: a [[spec]] row without name, figure or unit")
        rows.append(dict(row, project=bool(includes)))
    if top and not corners:
        raise RunError(f"{path}: no [[corner]]")
    return {"corners": corners, "rows": rows}


def netlist_label(run):
    """What the run simulated, from the netlists that signoff wrote into it."""
    folder = Path(run) / "netlists"
    names = sorted(path.name for path in folder.glob("*.spice"))
    if not names:
        raise RunError(f"{folder}: no netlists")
    extracted = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    if not extracted:
        return "schematic"
    cells = "node cells" if extracted == ["ota_node"] else ", ".join(extracted)
    return f"{cells} extracted, other blocks schematic"


def caption(run, label):
    return f"{label or run}, {netlist_label(run)}"


def post_figures(path):
    """The 'name = value' lines of a post script's log."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("post "):
            continue
        match = FIGURE.fullmatch(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: not a figure: {line[:60]}")
        if match.group(1) in figures:
            raise RunError(f"{path}:{number}: {match.group(1)} printed twice")
        figures[match.group(1)] = value
    return figures


def need(figures, path, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{path}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


@dataclass
class Trim:
    responses: dict
    corner_hz: dict
    code: int
    figures: dict


def run_folder(run, bench, corner, mode=0):
    """A bench's folder at a corner; signoff names a mode-1 run by its parameter."""
    return Path(run) / "spec" / bench / (corner if mode == 0 else f"{corner}_mode_{mode}")


def read_trim(run, corner, mode=0):
    """Every code's AC response and -3 dB frequency at one corner, with the ac bench's code."""
    folder = run_folder(run, "ac", corner, mode)
    responses, corner_hz = {}, {}
    for code in CODES:
        path = folder / f"ac_code{code}.dat"
        try:
            responses[code] = waves.read_complex(path)
            corner_hz[code] = response.corner_frequency(*responses[code])
        except waves.WaveError as error:
            raise RunError(str(error)) from None
        except ValueError as error:
            raise RunError(f"{path}: {error}") from None

    log = folder / "post.log"
    figures = post_figures(log)
    code, trimmed, untrimmed = need(figures, log, "code", "f3db_mhz", "f3db_untrimmed_mhz")
    if code not in CODES:
        raise RunError(f"{log}: code {code:g} is outside 0 to 7")
    code = int(code)

    # Read the bench's own figures again from its files, to catch a stale or mixed-up folder
    for at, printed in ((code, trimmed), (UNTRIMMED_CODE, untrimmed)):
        if not math.isclose(corner_hz[at] / 1e6, printed, rel_tol=2e-5):
            raise RunError(f"{folder}: code {at} gives {corner_hz[at] / 1e6:.6g} MHz, "
                           f"post.log printed {printed:g}")
    return Trim(responses, corner_hz, code, figures)


def arguments(description, table=False, mode=False):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help="folder of a whole signoff run (build/signoff/bessel)")
    parser.add_argument("out")
    if mode:
        parser.add_argument("--mode", type=int, choices=(0, 1), default=0, help="the mode pin of the runs")
    if table:
        parser.add_argument("--table", help="also write the figures as a reStructuredText table")
    parser.add_argument("--config", default=CONFIG, help="configuration of the run")
    parser.add_argument("--label", help="name of the run in the output (default: its folder)")
    return parser


def generated_line(script, run, label):
    """First line of a generated reStructuredText file."""
    return f".. Generated by scripts/{script} from the sign-off run {label or run}. Do not edit by hand."


# Line colours of the corners in every plot
COLOURS = {"tt": "#000000", "ss_cold": "#1f5fbf", "ss_hot": "#d62728", "ff_cold": "#17a2b8",
           "ff_hot": "#ff7f0e"}


def colour(corner):
    return COLOURS.get(corner, "#7f7f7f")
