#!/usr/bin/env python3
"""Capacitor bank generator."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
CAP_BENCH = ROOT / "benches" / "blocks" / "capbank_ac.sp"
ZERO_BENCH = ROOT / "benches" / "blocks" / "capbank_ron.sp"

UNITS = 7
GRID = 0.01
MIM_MIN = 1.0
DIFFUSION = 0.29

# transmission gates
PFET_L = 0.35
NFET_L = 0.15
NFET_SHARE = 0.25
ZERO_TARGET = 1.1e9
ZERO_BIAS = "0.90"

# Common-mode sensing pair: part of the base returns to m, the stage input, instead of q. The
# differential capacitance is unchanged, since q and m both carry only common mode.
SENSE = 150e-15

# decoder
LOGIC_WN = 0.42
LOGIC_WP = 0.84
LOGIC_L = 0.15

# first guesses per um of pfet width, replaced by the calibration
WIDTH_PER_FARAD = 0.2e15
ON_PER_WIDTH = 3.0e-15
OFF_PER_WIDTH = 0.4e-15


def log(text):
    print(text, file=sys.stderr)


def snap(value):
    return round(value / GRID) * GRID


# MIM model
def model_value(text, name):
    return float(re.search(rf"\.param\s+{name}\s*=\s*\{{([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", text)[1])


def mim_model():
    """Area coefficient (F/um2), perimeter coefficient (F/um) and width growth dw (um) at the nominal corner."""
    subckt = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends",
                       (MODELS / "models_capacitors.spice").read_text(), re.S)[1]
    params = (MODELS / "parameters_cap_nom.spice").read_text()

    # Stop on a model whose equations differ from C = ca (w+dw)(l+dw) + 2 cp (w+l+2dw)
    if not re.search(r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", subckt) or "sw_cap_mim_ca*wc*lc" not in subckt:
        sys.exit("capbank: the kit's cap_mim_m3_1 model has changed; check its area term")
    perimeter = re.search(r"cperim\s*=\s*\{(\w+)\*", subckt)
    return (model_value(params, "sw_cap_mim_ca"),
            model_value(params, perimeter[1]) if perimeter else 0.0,
            model_value(params, "sw_cap_mim_dw") * 1e6)


def mim_capacitance(model, w, l):
    area, perimeter, dw = model
    return area * (w + dw) * (l + dw) + 2 * perimeter * (w + l + 2 * dw)


def mim_size(model, target):
    area, perimeter, dw = model

    # Square first, then the length takes up the rounding of the width
    side = -dw - perimeter / area + math.sqrt((perimeter / area) ** 2 + target / area)
    w = max(MIM_MIN, snap(side))
    l = (target - area * (w + dw) * dw - 2 * perimeter * (w + 2 * dw)) / (area * (w + dw) + 2 * perimeter)
    if snap(l) < MIM_MIN:
        sys.exit(f"capbank: {target * 1e15:.1f} fF is below the smallest MIM capacitor")
    return w, snap(l)


# geometric targets
def targets(cn, untrimmed, q):
    base = cn * q ** -3 - untrimmed
    steps = [cn * q ** (k - 4) * (q - 1) for k in range(1, UNITS + 1)]
    return base, steps


# netlist
def mos(name, drain, gate, source, body, model, w, l, fingers=1):
    """One kit MOS with the drain on the inner strips of an even finger count."""
    finger = w / fingers
    drain_strips = max(1, fingers // 2)
    source_strips = fingers + 1 - drain_strips if fingers > 1 else 1
    ad, pd = drain_strips * DIFFUSION * finger, drain_strips * 2 * (finger + DIFFUSION)
    as_, ps = source_strips * DIFFUSION * finger, source_strips * 2 * (finger + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={w:.2f} l={l:.2f} nf={fingers} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


def inverter(name, a, y):
    return [mos(f"XM{name}N", y, a, "vss", "vss", "nfet_01v8", LOGIC_WN, LOGIC_L),
            mos(f"XM{name}P", y, a, "vdd", "vdd", "pfet_01v8", LOGIC_WP, LOGIC_L)]


def series(name, inputs, top, bottom, body, model, w):
    nodes = [top] + [f"{name}_{i}" for i in range(1, len(inputs))] + [bottom]
    return [mos(f"XM{name}{i}", nodes[i], gate, nodes[i + 1], body, model, w, LOGIC_L)
            for i, gate in enumerate(inputs)]


def parallel(name, inputs, top, bottom, body, model, w):
    return [mos(f"XM{name}{i}", top, gate, bottom, body, model, w, LOGIC_L) for i, gate in enumerate(inputs)]


def nand(name, inputs, y):
    return (series(f"{name}N", inputs, y, "vss", "vss", "nfet_01v8", LOGIC_WN)
            + parallel(f"{name}P", inputs, y, "vdd", "vdd", "pfet_01v8", LOGIC_WP))


def nor(name, inputs, y):
    return (parallel(f"{name}N", inputs, y, "vss", "vss", "nfet_01v8", LOGIC_WN)
            + series(f"{name}P", inputs, y, "vdd", "vdd", "pfet_01v8", LOGIC_WP))


def aoi21(name, a1, a2, b, y):
    """y = not(a1 and a2 or b)"""
    return [mos(f"XM{name}N0", y, a1, f"{name}_n", "vss", "nfet_01v8", LOGIC_WN, LOGIC_L),
            mos(f"XM{name}N1", f"{name}_n", a2, "vss", "vss", "nfet_01v8", LOGIC_WN, LOGIC_L),
            mos(f"XM{name}N2", y, b, "vss", "vss", "nfet_01v8", LOGIC_WN, LOGIC_L),
            mos(f"XM{name}P0", f"{name}_p", a1, "vdd", "vdd", "pfet_01v8", LOGIC_WP, LOGIC_L),
            mos(f"XM{name}P1", f"{name}_p", a2, "vdd", "vdd", "pfet_01v8", LOGIC_WP, LOGIC_L),
            mos(f"XM{name}P2", y, b, f"{name}_p", "vdd", "pfet_01v8", LOGIC_WP, LOGIC_L)]


def oai21(name, a1, a2, b, y):
    """y = not((a1 or a2) and b)"""
    return [mos(f"XM{name}N0", f"{name}_n", a1, "vss", "vss", "nfet_01v8", LOGIC_WN, LOGIC_L),
            mos(f"XM{name}N1", f"{name}_n", a2, "vss", "vss", "nfet_01v8", LOGIC_WN, LOGIC_L),
            mos(f"XM{name}N2", y, b, f"{name}_n", "vss", "nfet_01v8", LOGIC_WN, LOGIC_L),
            mos(f"XM{name}P0", y, a1, f"{name}_p", "vdd", "pfet_01v8", LOGIC_WP, LOGIC_L),
            mos(f"XM{name}P1", f"{name}_p", a2, "vdd", "vdd", "pfet_01v8", LOGIC_WP, LOGIC_L),
            mos(f"XM{name}P2", y, b, "vdd", "vdd", "pfet_01v8", LOGIC_WP, LOGIC_L)]


def decoder():
    gates = [("line k is on when the code is k or more", []),
             ("en1_b = not(t2 or t1 or t0)", nor("D1", ["t2", "t1", "t0"], "en1_b")),
             ("en2_b = not(t2 or t1)", nor("D2", ["t2", "t1"], "en2_b")),
             ("en3_b = not(t2 or t1 and t0)", aoi21("D3", "t1", "t0", "t2", "en3_b")),
             ("en4_b = not t2", inverter("D4", "t2", "en4_b")),
             ("en5_b = not(t2 and (t1 or t0))", oai21("D5", "t1", "t0", "t2", "en5_b")),
             ("en6_b = not(t2 and t1)", nand("D6", ["t2", "t1"], "en6_b")),
             ("en7_b = not(t2 and t1 and t0)", nand("D7", ["t2", "t1", "t0"], "en7_b"))]
    lines = ["* thermometer decoder",
             "* Every gate is minimum size with a 2:1 PMOS because the code is static."]
    for label, devices in gates[1:]:
        lines += [f"* {label}", *devices]
    lines += ["", "* true lines"]
    for k in range(1, UNITS + 1):
        lines += inverter(f"E{k}", f"en{k}_b", f"en{k}")
    return lines


def side(node, letter, model, design):
    base_w, base_l = design["base"]
    base_c = mim_capacitance(model, base_w, base_l)
    sense_w, sense_l = design["sense"]
    lines = [f"* side {node}",
             f"* base, {base_c * 1e15:.1f} fF MIM with every gate off",
             f"XC{letter}0 {node} q sky130_fd_pr__cap_mim_m3_1 w={base_w:.2f} l={base_l:.2f}",
             f"* sensing, {mim_capacitance(model, sense_w, sense_l) * 1e15:.1f} fF MIM",
             f"XC{letter}S {node} m sky130_fd_pr__cap_mim_m3_1 w={sense_w:.2f} l={sense_l:.2f}"]
    for k in range(1, UNITS + 1):
        wp = design["width"][k - 1]
        wn = max(0.84, snap(NFET_SHARE * wp))
        w, l = design["units"][k - 1]
        unit = f"u{letter.lower()}{k}"
        lines += [f"* unit {k}, {design['steps'][k - 1] * 1e15:.1f} fF step, "
                  f"{mim_capacitance(model, w, l) * 1e15:.1f} fF MIM and the rest in its gate",
                  f"XC{letter}{k} {unit} q sky130_fd_pr__cap_mim_m3_1 w={w:.2f} l={l:.2f}",
                  f"* PMOS carries the ss_cold node, sized for a {ZERO_TARGET / 1e9:.1f} GHz zero at {ZERO_BIAS} V",
                  mos(f"XM{letter}{k}P", node, f"en{k}_b", unit, "vdd", "pfet_01v8_lvt", wp, PFET_L, 2),
                  "* NMOS at a quarter of the PMOS flattens Ron over the swing at tt and ff",
                  mos(f"XM{letter}{k}N", node, f"en{k}", unit, "vss", "nfet_01v8_lvt", wn, NFET_L, 2)]
    return lines


def netlist(model, design, command):
    lines = ["* Trimmed capacitor bank",
             "* Generated by scripts/capbank.py; do not edit by hand.",
             f"* {command}",
             "* MIM top plates (c0) face the node or its gate. The bottom plates (c1) return to q, which the",
             "* common-mode stage drives, and those of the sensing pair to m, its input.",
             ".subckt capbank p n q m t0 t1 t2 vdd vss",
             "",
             *decoder(),
             "",
             *side("p", "P", model, design),
             "",
             *side("n", "N", model, design),
             ".ends capbank",
             ""]
    return "\n".join(lines)


# first design from the guesses
def first_design(model, base, steps):
    widths = [max(1.68, snap(WIDTH_PER_FARAD * step)) for step in steps]
    return design_from(model, base, steps, widths, [ON_PER_WIDTH] * UNITS, OFF_PER_WIDTH)


def design_from(model, base, steps, widths, on_per_width, off_per_width):
    units = [mim_size(model, step - slope * width) for step, slope, width in zip(steps, on_per_width, widths)]
    sense = mim_size(model, SENSE)
    return {"base": mim_size(model, base - off_per_width * sum(widths) - mim_capacitance(model, *sense)),
            "sense": sense, "units": units, "width": widths, "steps": steps}


# calibration
def simulate(bench, corner, text, work):
    trial = work / "capbank.spice"
    trial.write_text(text)

    # Simulate the trial bank in place of the cell, with the sign-off corners
    config = work / "calibration.toml"
    config.write_text("\n".join([
        'include = "signoff/bessel.limits.toml"', "",
        "[library]", 'cells = ["capbank"]', f'schematic = "{work.resolve()}/{{cell}}.spice"', "",
        "[spice]", 'init = ["set num_threads=1"]', "",
        "[[bench]]", f'name = "{bench.stem}"', f'deck = "{bench.relative_to(ROOT)}"', ""]))
    out = work / f"{bench.stem}_{corner}"
    done = subprocess.run(["signoff", "sim", str(config.resolve()), bench.stem, "--corner", corner,
                           "--out", str(out.resolve()), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    log_file = out / "spec" / bench.stem / corner / "run.log"
    if done.returncode or not log_file.is_file():
        sys.exit(f"capbank: {bench.name} failed at {corner}; see {out}\n{done.stdout[-1000:]}{done.stderr[-1000:]}")
    return log_file.read_text()


def calibrate(model, base, steps, design, work):
    text = netlist(model, design, "calibration")
    capacitance = simulate(CAP_BENCH, "tt", text, work)
    zeros = simulate(ZERO_BENCH, "ss_cold", text, work)

    bank = {int(code): float(value) * 1e-15
            for code, value in re.findall(r"^code (\d) bank_ff (\S+)", capacitance, re.M)}
    zero = {int(unit): float(value) * 1e9
            for unit, value in re.findall(rf"^unit (\d) bias {ZERO_BIAS} zero_ghz (\S+)", zeros, re.M)}
    if len(bank) != UNITS + 1 or len(zero) != UNITS:
        sys.exit(f"capbank: the benches printed too few results; see {work}")

    # Parasitics per um of PMOS from the measured steps
    widths = design["width"]
    unit_mim = [mim_capacitance(model, *size) for size in design["units"]]
    fixed = mim_capacitance(model, *design["base"]) + mim_capacitance(model, *design["sense"])
    off_per_width = (bank[0] - fixed) / sum(widths)
    on_per_width = [(bank[k] - bank[k - 1] - unit_mim[k - 1]) / widths[k - 1] for k in range(1, UNITS + 1)]
    errors = [(bank[k] - bank[k - 1]) / steps[k - 1] - 1 for k in range(1, UNITS + 1)]
    log(f"  base error {(bank[0] / base - 1) * 100:+.2f}%, worst step error "
        f"{max(errors, key=abs) * 100:+.2f}%, slowest zero {min(zero.values()) / 1e9:.3f} GHz")

    # Scale each gate to its zero target, then refit the MIM around the new gates
    widths = [max(1.68, snap(width * ZERO_TARGET / zero[k])) for k, width in enumerate(widths, 1)]
    return design_from(model, base, steps, widths, on_per_width, off_per_width)


def main():
    parser = argparse.ArgumentParser(description="Write the trimmed capacitor bank netlist.")
    parser.add_argument("--cn", type=float, default=2.07e-12, help="node capacitance per side at code 3 (F), set from the ac bench at tt")
    parser.add_argument("--untrimmed", type=float, default=0.659e-12, help="node capacitance outside the bank (F): 0.628 pF from benches/blocks/node_cap.sp on the extracted node cell, and 31 fF more that centres the trim map on 40 MHz over the corners")
    parser.add_argument("--q", type=float, default=1.095, help="capacitance ratio per code step")
    parser.add_argument("--passes", type=int, default=3, help="calibration passes against simulation (0 to 3)")
    parser.add_argument("--work", default=str(ROOT / "build" / "capbank"), help="folder for calibration runs")
    parser.add_argument("--out", help="netlist file (default stdout)")
    args = parser.parse_args()

    model = mim_model()
    base, steps = targets(args.cn, args.untrimmed, args.q)
    log(f"capbank: base {base * 1e15:.1f} fF, units {steps[0] * 1e15:.1f} to {steps[-1] * 1e15:.1f} fF, "
        f"MIM {model[0] * 1e15:.3f} fF/um2 with dw {model[2]:.3f} um")
    design = first_design(model, base, steps)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    for number in range(1, min(args.passes, 3) + 1):
        log(f"capbank: calibration pass {number}")
        design = calibrate(model, base, steps, design, work)

    command = (f"python3 scripts/capbank.py --cn {args.cn:g} --untrimmed {args.untrimmed:g} --q {args.q:g} "
               f"--passes {args.passes}")
    text = netlist(model, design, command)
    if args.out:
        Path(args.out).write_text(text)
        log(f"capbank: wrote {args.out}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
