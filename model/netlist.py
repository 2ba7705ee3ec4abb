"""Couplings and terminations of the ladder, read from its netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "cells" / "bessel_lpf.spice"

# node of each side net, and the side: +1 for p, -1 for n
SIDES = {"inp": (0, 1), "inn": (0, -1), "x1p": (1, 1), "x1n": (1, -1), "x2p": (2, 1),
         "x2n": (2, -1), "x3p": (3, 1), "x3n": (3, -1), "outp": (4, 1), "outn": (4, -1)}


class NetlistError(ValueError):
    """The ladder netlist does not have the form that the model reads."""


@dataclass(frozen=True)
class Coupling:
    name: str
    kind: str          # "cmff" for an ota_cmff of `size` units, "node" for a node cell
    source: int        # node read, 0 for the input
    target: int        # node written
    sign: int          # +1 straight, -1 with the outputs crossed
    size: float
    fingers: tuple = ()  # finger parameters other than the cell's defaults, as (name, value)


@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple        # the two nets
    line: str          # the instance line, for a deck of its own


def subcircuit(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("*", 1)[0] if raw.lstrip().startswith("*") else raw
        if not line.strip():
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside and line.lstrip().startswith("+"):
            # a continuation right after the header belongs to the header's pins
            if lines:
                lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(line.strip())
    raise NetlistError(f"no subcircuit {name}")


def defaults(text, name):
    """Parameters of a subcircuit's header with their default values."""
    for raw in text.splitlines():
        words = raw.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return {key: float(value) for key, value in
                    (word.split("=", 1) for word in words[2:] if "=" in word)}
    raise NetlistError(f"no subcircuit {name}")


def evaluate(expression, values):
    """Value of a brace expression of numbers, parameters and arithmetic, such as {size*pwidth}."""
    text = expression.strip("{}")
    name = r"(?<![\w.])[A-Za-z_]\w*"
    names = set(re.findall(name, text))
    if names - set(values):
        raise NetlistError(f"{expression}: unknown parameter {sorted(names - set(values))[0]}")
    text = re.sub(name, lambda match: repr(values[match.group(0)]), text)
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", text):
        raise NetlistError(f"{expression}: not arithmetic")
    return float(eval(text, {"__builtins__": {}}))


def side(net, where):
    if net not in SIDES:
        raise NetlistError(f"{where}: {net} is not a side of a ladder node")
    return SIDES[net]


def couplings(path=LADDER):
    """Every OTA of the ladder with the node that it reads and the node that it writes."""
    found = []
    for line in subcircuit(Path(path).read_text(), "bessel_ladder"):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        cell = nets[-1]
        if cell == "ota_cmff":
            inputs, outputs = nets[0:2], nets[2:4]
            values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            if "size" not in values:
                raise NetlistError(f"{words[0]}: no size")
            size = float(values.pop("size"))
            fingers = tuple(sorted((name, float(value)) for name, value in values.items()))
        elif cell == "ota_node":
            inputs, outputs, size, fingers = nets[0:2], nets[5:7], 1.0, ()
        else:
            continue
        (source, source_side), (_, other) = side(inputs[0], words[0]), side(inputs[1], words[0])
        (target, target_side), (_, crossed) = side(outputs[0], words[0]), side(outputs[1], words[0])
        if source_side == other or target_side == crossed:
            raise NetlistError(f"{words[0]}: both pins on one side")
        found.append(Coupling(words[0], "cmff" if cell == "ota_cmff" else "node", source, target,
                              source_side * target_side, size, fingers))
    if not any(coupling.kind == "node" for coupling in found):
        raise NetlistError(f"{path}: no node cell")
    return found


def terminations(path=LADDER):
    """Poly resistors with an end on a ladder node."""
    found = []
    for line in subcircuit(Path(path).read_text(), "bessel_ladder"):
        words = line.split()
        if "sky130_fd_pr__res_high_po" in words and (words[1] in SIDES or words[2] in SIDES):
            found.append(Resistor(words[0], (words[1], words[2]), line))
    return found
