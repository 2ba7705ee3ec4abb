"""Block runs of the model bench, reduced to the model's parameter file."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bessel import post, spectrum, waves

from . import netlist, spice
from .params import ParameterError, write

ROOT = spice.ROOT
CELLS = {"ota_node", "ota_cmff", "capbank", "bias", "cmamp"}
PDK_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
DRIVER_WINDOW = 0.2
SURFACE_WINDOW = 0.2
SURFACE_TERMS = [(i, j) for i in range(4) for j in range(4) if i + j <= 3]
TONE_CYCLES, TONE_POINTS = 4, 512
TONE_LIST = re.compile(r"^\s*foreach\s+tone\s+(.+)$", re.MULTILINE)
# The block runs after the transistor run are independent, each one ngspice on one thread, so
# this many run side by side
SIDE_BY_SIDE = 3


def complex_columns(path, count):
    """Frequency and `count` complex columns of an AC wrdata file."""
    data = waves.read_columns(path, 1 + 2 * count)
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def transistor_run(folder, mode):
    """Run the hd bench's own deck in `mode`: the reference transient, with its trim search."""
    log = spice.run("benches/hd.sp", folder, CELLS, {"mode": mode})
    code = re.search(r"trim: code\s+(\d)", log)
    if not code:
        raise spice.SimulationError("hd.sp: no trim code in the log")
    return reference(folder, int(code.group(1)))


def reference(folder, code):
    """Harmonics and node common modes of the hd run in `folder`, at the deck's own tone.

    The deck plays its tone at a quarter of the target cutoff that it writes into target.txt.
    """
    tone, cycles, points = post.target(folder) / 4, 8, 1024
    output, *modes, _ = post.window(folder, "hd.dat", 7, 1 / tone, cycles, points)
    levels = spectrum.amplitudes(output, cycles, 3)
    common = [spectrum.amplitudes(mode, cycles, 2)[1] for mode in modes]
    return {"code": code, "tone_hz": tone, "fundamental_v": levels[0],
            "hd2_dbc": 20 * np.log10(levels[1] / levels[0]),
            "hd3_dbc": 20 * np.log10(levels[2] / levels[0]), "cm_2f_v": common}


def fit_driver(gate, current, vcm):
    """beta, Vt and theta of the mobility-degradation law, fitted around vcm (eq. 9).

    sqrt-free form: u^2 beta / 2 = Id (1 + theta u) is linear in beta and theta for a given Vt,
    so Vt is searched and the other two solved by least squares.
    """
    near = np.abs(gate - vcm) <= DRIVER_WINDOW
    gate, current = gate[near], current[near]
    if len(gate) < 10:
        raise ParameterError("driver sweep: too few points near vcm")

    best = None
    for vt in np.arange(vcm - 0.6, vcm - 0.02, 0.0005):
        u = gate - vt
        if np.any(u <= 0):
            continue
        matrix = np.column_stack([u**2 / 2, -current * u])
        (beta, theta), *_ = np.linalg.lstsq(matrix, current, rcond=None)
        error = np.sum((matrix @ [beta, theta] - current) ** 2)
        if best is None or error < best[0]:
            best = (error, beta, vt, theta)
    if best is None:
        raise ParameterError("driver sweep: no threshold fits")
    _, beta, vt, theta = best
    return {"beta": beta, "vt": vt, "theta": theta, "vov": vcm - vt}


def fit_surface(vd, vo, common, difference):
    """Polynomial of each output current in the input vd and the output vo, to third order.

    Keys are "common_IJ" and "difference_IJ" for the coefficient of vd^I vo^J.
    """
    near = (np.abs(vd) <= SURFACE_WINDOW + 1e-9) & (np.abs(vo) <= SURFACE_WINDOW + 1e-9)
    if np.count_nonzero(near) < 4 * len(SURFACE_TERMS):
        raise ParameterError("surface sweep: too few points")
    matrix = np.column_stack([vd[near] ** i * vo[near] ** j for i, j in SURFACE_TERMS])
    found = {}
    for name, current in (("common", common), ("difference", difference)):
        values, *_ = np.linalg.lstsq(matrix, current[near], rcond=None)
        found.update({f"{name}_{i}{j}": value for (i, j), value in zip(SURFACE_TERMS, values)})
    return found


def deck_tones(deck):
    """Tones of a deck's block transients, as its tone_*.dat files name them."""
    found = TONE_LIST.search((ROOT / deck).read_text())
    if not found:
        raise ParameterError(f"{deck}: no foreach tone line")
    return found.group(1).split()


def tone_runs(folder, names):
    """Square-law common mode and cube of the held outputs, per tone, from a block deck's
    transients.

    square_common is the common-mode current a side at 2f per unit of the vd^2 phasor at 2f
    (V^2 / 2); cube_difference is the differential current at 3f per unit of the vd^3 phasor
    at 3f (V^3 / 4).
    """
    frequency, square, cube = [], [], []
    for name in names:
        tone = float(name)
        data = waves.read_columns(folder / f"tone_{name}.dat", 4)
        period = TONE_CYCLES / tone
        start = data[-1, 0] - period
        samples = [spectrum.resample(data[:, 0], data[:, k], start, period, TONE_POINTS)
                   for k in (1, 2, 3)]
        bins = [np.fft.rfft(x) * 2 / TONE_POINTS for x in samples]
        drive = bins[0][TONE_CYCLES]
        frequency.append(tone)
        square.append(bins[1][2 * TONE_CYCLES] / (drive**2 / 2))
        cube.append(bins[2][3 * TONE_CYCLES] / (drive**3 / 4))
    return {"frequency": np.array(frequency), "square_common": np.array(square),
            "cube_difference": np.array(cube)}


def node_size():
    """Size of the full OTA inside the node cell, in unit OTAs."""
    for line in netlist.subcircuit((ROOT / "cells" / "ota_node.spice").read_text(), "ota_node"):
        if "ota_full" in line.split():
            found = re.search(r"size=([\d.eE+-]+)", line)
            if found:
                return float(found.group(1))
    raise ParameterError("ota_node.spice: no ota_full with a size")


def block_runs(folder, size, fingers=()):
    """One CMFF OTA of `size` units and its `fingers`: operating point, driver law, gm, CMFF
    residue, noise."""
    deck = "benches/model/ota.sp"
    sizes = unit_sizes() | dict(fingers)
    log = spice.run(deck, folder, CELLS, {"osize": size} | {f"o{name}": value
                                                             for name, value in sizes.items()})
    names = ["vcm_v", "drv_id", "drv_gm", "load_id", "load_gm", "mirror_id", "mirror_gm",
             "detector_id", "detector_gm", "detload_id", "detload_gm", "detcopy_id",
             "detcopy_gm", "leg_id", "leg_gm", "sink_id", "sink_gm"]
    printed = dict(re.findall(r"^(\w+) = ([-\d.eE+]+)\s*$", log, re.MULTILINE))
    missing = [name for name in names if name not in printed]
    if missing:
        raise ParameterError(f"ota.sp: no operating point for {missing}")
    op = {name: abs(float(printed[name])) for name in names}

    sweep = waves.read_columns(folder / "driver.dat", 4)
    driver = fit_driver(sweep[:, 1], sweep[:, 2], op["vcm_v"])
    surface = waves.read_columns(folder / "surface.dat", 5)
    block = {"size": size, "devices": devices(fingers=fingers), "op": op, "driver": driver,
             "surface": fit_surface(surface[:, 1], surface[:, 2], surface[:, 3], surface[:, 4]),
             "tones": tone_runs(folder, deck_tones(deck))}
    block.update(small_signal(folder))
    return block


def small_signal(folder):
    """gm, CMFF residue and output current noise written by ota.sp or node.sp."""
    frequency, (gm,) = complex_columns(folder / "gm.dat", 1)
    check, (residue,) = complex_columns(folder / "residue.dat", 1)
    if not np.array_equal(frequency, check):
        raise ParameterError(f"{folder}: gm.dat and residue.dat have different sweeps")
    noise = waves.read_columns(folder / "noise.dat", 2)
    return {"frequency": frequency, "gm": gm, "residue": residue,
            "noise_frequency": noise[:, 0], "noise": noise[:, 1] ** 2}


def node_runs(folder, code, mode):
    """The drawn node cell: gm, residue and noise of its outputs and its feedback outputs."""
    deck = "benches/model/node.sp"
    spice.run(deck, folder, CELLS, {"code": code, "mode": mode})
    node = {"size": node_size(), "tones": tone_runs(folder, deck_tones(deck))}
    node.update(small_signal(folder))
    feedback = waves.read_columns(folder / "noise_feedback.dat", 2)
    if not np.array_equal(feedback[:, 0], node["noise_frequency"]):
        raise ParameterError(f"{folder}: the two noise runs have different sweeps")
    node["feedback_noise"] = feedback[:, 1] ** 2
    return node


def ladder_runs(folder, code, mode):
    """Held admittances and closed-loop common-mode impedances, with the stages on their banks
    and off them."""
    spice.run("benches/model/ladder.sp", folder, CELLS, {"code": code, "mode": mode})
    held, common, bare = [], [], []
    for node in range(1, 5):
        frequency, currents = complex_columns(folder / f"held{node}.dat", 4)
        held.append([-current for current in currents])
        for name, into in (("cm", common), ("bare", bare)):
            check, voltages = complex_columns(folder / f"{name}{node}.dat", 4)
            if not np.array_equal(frequency, check):
                raise ParameterError(f"held{node}.dat and {name}{node}.dat have different sweeps")
            into.append(voltages)

    # admittance[j][k]: current that node j draws per volt at node k; impedances likewise
    admittance = np.transpose(np.array(held), (2, 1, 0))
    impedance = np.transpose(np.array(common), (2, 1, 0))
    bare_impedance = np.transpose(np.array(bare), (2, 1, 0))
    return {"frequency": frequency, "admittance": admittance, "common_impedance": impedance,
            "bare_impedance": bare_impedance}


def loop_runs(folder, code, mode):
    """Each node's common-mode loop gain from the node cell's own loop bench."""
    log = spice.run("benches/nodeloop.sp", folder, CELLS, {"mode": mode})
    found = re.search(r"trim: code\s+(\d)", log)
    if not found or int(found.group(1)) != code:
        raise ParameterError(f"nodeloop.sp: trim code {found.group(1) if found else 'missing'}"
                             f" where the transient trimmed to {code}")
    gains = [post.loop_gain(folder, node) for node in range(1, 5)]
    frequency = gains[0][0]
    if any(not np.array_equal(other, frequency) for other, _ in gains):
        raise ParameterError("nodeloop.sp: the nodes have different sweeps")
    return {"frequency": frequency, "gain": np.array([gain for _, gain in gains]).T}


def termination_runs(folder):
    """Resistance of each termination, from its own instance at the corner."""
    resistors = netlist.terminations()
    lines = ["* Terminations of the ladder, one at a time", "Vr a 0 dc 1"]
    for index, resistor in enumerate(resistors):
        words = resistor.line.split()
        lines.append(f"Vs{index} a s{index} 0")
        lines.append(" ".join([words[0], f"s{index}", "0", "0", *words[4:]]))
    lines.append(".control")
    lines.append("op")
    for index in range(len(resistors)):
        lines.append(f"let r{index} = 1 / i(vs{index})")
        lines.append(f"echo termination {index} = $&r{index}")
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "terminations.sp").write_text("\n".join(lines) + "\n")
    log = spice.run(str(folder / "terminations.sp"), folder, CELLS)
    found = dict(re.findall(r"termination (\d+) = ([-\d.eE+]+)", log))
    if len(found) != len(resistors):
        raise ParameterError("terminations: a resistance is missing from the log")
    return [{"name": resistor.name, "ends": list(resistor.ends), "ohms": float(found[str(i)])}
            for i, resistor in enumerate(resistors)]


def source_ohms():
    """Source resistance of one side, from the benches' filter fixture."""
    text = (ROOT / "benches" / "filter.inc").read_text()
    found = re.search(r"^Rsp\s+\S+\s+\S+\s+([\d.eE+-]+)\s*$", text, re.MULTILINE)
    if not found:
        raise ParameterError("filter.inc: no source resistor Rsp")
    return float(found.group(1))


def mismatch_coefficients():
    """Threshold matching constants of the kit, V um, by device."""
    path = Path(os.environ.get("PDK_ROOT", "")) / PDK_GLOBAL
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error}") from error
    found = dict(re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([\d.eE+-]+)", text))
    wanted = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"]
    if any(name not in found for name in wanted):
        raise ParameterError(f"{path}: no matching constant for {wanted}")
    return {name: float(found[name]) for name in wanted}


def unit_sizes(cell="ota_cmff"):
    """Finger parameters of a cell with their default values, its size left out."""
    sizes = netlist.defaults((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    sizes.pop("size", None)
    return sizes


def devices(cell="ota_cmff", fingers=()):
    """Model, W, L and finger count of each device of a unit-size cell with these `fingers`."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    unit = netlist.defaults(text, cell) | dict(fingers) | {"size": 1.0}
    found = {}
    for line in netlist.subcircuit(text, cell):
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0].lower()] = {"model": model, "w": netlist.evaluate(values["w"], unit),
                                   "l": netlist.evaluate(values["l"], unit),
                                   "fingers": int(values.get("mult", "1"))}
    return found


def characterise(folder, mode=0):
    """Run every block of the model at this corner in `mode` and write its parameter file."""
    folder = Path(folder)
    transistor = transistor_run(folder / "transistor", mode)
    code = transistor["code"]
    print(f"model: mode {mode}, trim code {code}, transistor HD3 {transistor['hd3_dbc']:.2f} dBc "
          f"at {transistor['tone_hz'] / 1e6:g} MHz", flush=True)

    couplings = netlist.couplings()
    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        # the longest runs first
        loop = pool.submit(loop_runs, folder / "loop", code, mode)
        ladder = pool.submit(ladder_runs, folder / "ladder", code, mode)
        node = pool.submit(node_runs, folder / "node", code, mode)
        terminations = pool.submit(termination_runs, folder / "terminations")
        kinds = {(c.size, c.fingers) for c in couplings if c.kind == "cmff"} | {(node_size(), ())}
        if len({size for size, _ in kinds}) < len(kinds):
            raise ParameterError("two CMFF OTAs of one size with other fingers")
        blocks = [pool.submit(block_runs, folder / f"ota_{size:g}", size, fingers)
                  for size, fingers in sorted(kinds)]
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "code": code,
        "transistor": transistor,
        "blocks": [block.result() for block in blocks],
        "node": node.result(),
        "ladder": ladder.result(),
        "loop": loop.result(),
        "terminations": terminations.result(),
        "source_ohms": source_ohms(),
        "mismatch": {"coefficients": mismatch_coefficients()},
        "couplings": [coupling.__dict__ for coupling in couplings],
        "mode": mode,
        "target_hz": post.target(folder / "transistor"),
    }
    path = folder / "params.json"
    write(parameters, path)
    return path
