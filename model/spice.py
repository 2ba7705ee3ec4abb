"""Decks of the model bench, run in ngspice with the sign-off header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A deck could not be prepared, or ngspice failed on it."""


def inline(path, cells, parameters, seen=()):
    """Text of a deck with its project includes expanded.

    Includes of the cells that the sign-off netlist supplies are dropped, as signoff drops them
    from its own decks, and a `.param` line named in `parameters` takes the given value.
    """
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path}: includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from error

    lines = []
    for line in text.splitlines():
        line = line.replace("$ROOT", str(ROOT))
        include = INCLUDE.match(line)
        parameter = PARAMETER.match(line)
        if include:
            target = Path(include.group(1))
            if target.parent == ROOT / "cells" and target.stem in cells:
                lines.append(f"* {target.name} comes from the sign-off netlist")
                continue
            lines.extend(inline(target, cells, parameters, seen + (path,)))
        elif parameter and parameter.group(1) in parameters:
            lines.append(f".param {parameter.group(1)}={parameters[parameter.group(1)]}")
        else:
            lines.append(line)
    return lines


def prepare(deck, folder, cells, parameters=None):
    """Write a runnable copy of `deck` into `folder`, after its title line."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    lines = inline(ROOT / deck, cells, parameters or {})
    title, body = lines[0], lines[1:]
    text = "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"
    target = Path(folder) / Path(deck).name
    target.write_text(text)
    return target


def run(deck, folder, cells, parameters=None, minutes=20):
    """Run one deck in `folder` on one thread and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the settings under which signoff runs its own decks: the kit's binned models fail
    # ngspice's parameter check at the cold corners, and parameters follow HSPICE rules
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    target = prepare(deck, folder, cells, parameters)
    print(f"model: running {deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: no result after {minutes} minutes") from error
    log = result.stdout + result.stderr
    (folder / f"{target.stem}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular matrix|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        first = failed[0] if failed else f"exit {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({first.strip()})")
    return log
