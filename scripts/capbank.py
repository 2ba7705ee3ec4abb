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

# Mode: the mode-1 units hang from q through NMOS switches on their bottom plates. q sits at the
# stage input's Vgs, 0.68 to 0.76 V, so an NMOS alone is on there with a fixed Vgs and carries no
# signal swing. The mode-0 share of the base has a transmission gate on the node side, as the
# units have: an NMOS switch between it and q cost mode 0 about 2 dB of HD3 at ss_cold, from its
# channel between the bank and q.
SWITCH_L = 0.15
SWITCH_MIN = 1.0
SWITCH_FINGER = 6.5
SHARE_FINGER = 17.0
RON_PER_WIDTH = 5.0e3
SWITCH_OFF_PER_WIDTH = 1.0e-15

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
    lines += ["", "* mode lines: mode 0 keeps the transmission-gate units, mode 1 the switched units",
              *inverter("M", "mode", "mode_b")]
    for k in range(1, UNITS + 1):
        lines += [f"* line {k}: a{k} = en{k} and not mode, a{k}_b its complement, b{k} = en{k} and mode",
                  *nor(f"A{k}", [f"en{k}_b", "mode"], f"a{k}"),
                  *inverter(f"A{k}B", f"a{k}", f"a{k}_b"),
                  *nor(f"B{k}", [f"en{k}_b", "mode_b"], f"b{k}")]
    return lines


def switch(name, drain, gate, width):
    # an even count above one keeps the drain on the inner strips
    fingers = math.ceil(width / SWITCH_FINGER)
    fingers += fingers % 2 if fingers > 1 else 0
    return mos(name, drain, gate, "q", "vss", "nfet_01v8_lvt", width, SWITCH_L, fingers)


def share_gate(node, letter, width):
    fingers = 2 * math.ceil(width / (2 * SHARE_FINGER))
    unit = f"u{letter.lower()}0"
    return [mos(f"XM{letter}BP", node, "mode", unit, "vdd", "pfet_01v8_lvt", width, PFET_L, fingers),
            mos(f"XM{letter}BN", node, "mode_b", unit, "vss", "nfet_01v8_lvt",
                max(0.84, snap(NFET_SHARE * width)), NFET_L, fingers)]


def side(node, letter, model, design):
    base_w, base_l = design["base"]
    base_c = mim_capacitance(model, base_w, base_l)
    shared_w, shared_l = design["base0"]
    sense_w, sense_l = design["sense"]
    lb = letter.lower()
    lines = [f"* side {node}",
             f"* base of both modes, {base_c * 1e15:.1f} fF MIM",
             f"XC{letter}0 {node} q sky130_fd_pr__cap_mim_m3_1 w={base_w:.2f} l={base_l:.2f}",
             f"* base share of mode 0, {mim_capacitance(model, shared_w, shared_l) * 1e15:.1f} fF MIM and the "
             f"rest in its gate, sized for a {ZERO_TARGET / 1e9:.1f} GHz zero",
             f"XC{letter}B u{lb}0 q sky130_fd_pr__cap_mim_m3_1 w={shared_w:.2f} l={shared_l:.2f}",
             *share_gate(node, letter, design["share_width"]),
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
                  mos(f"XM{letter}{k}P", node, f"a{k}_b", unit, "vdd", "pfet_01v8_lvt", wp, PFET_L, 2),
                  "* NMOS at a quarter of the PMOS flattens Ron over the swing at tt and ff",
                  mos(f"XM{letter}{k}N", node, f"a{k}", unit, "vss", "nfet_01v8_lvt", wn, NFET_L, 2)]
    for k in range(1, UNITS + 1):
        w, l = design["units1"][k - 1]
        lines += [f"* mode-1 unit {k}, {design['steps1'][k - 1] * 1e15:.1f} fF step, its switch sized for a "
                  f"{design['zero1'] / 1e9:.2f} GHz zero",
                  f"XC{letter}{k}F {node} w{lb}{k} sky130_fd_pr__cap_mim_m3_1 w={w:.2f} l={l:.2f}",
                  switch(f"XM{letter}{k}F", f"w{lb}{k}", f"b{k}", design["switch1"][k - 1])]
    return lines


def netlist(model, design, command):
    lines = ["* Trimmed capacitor bank",
             "* Generated by scripts/capbank.py; do not edit by hand.",
             f"* {command}",
             "* MIM top plates (c0) face the node or its gate. The bottom plates (c1) return to q, which the",
             "* common-mode stage drives, directly or through a mode-1 switch, and those of the sensing pair",
             "* to m, its input. mode = 0 gives the 40 MHz cutoff with the transmission-gate units, mode = 1",
             "* the second cutoff with the base share of mode 0 switched out and the switched units in.",
             ".subckt capbank p n q m t0 t1 t2 mode vdd vss",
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
def first_design(model, mode0, mode1, zero1):
    widths = [max(1.68, snap(WIDTH_PER_FARAD * step)) for step in mode0[1]]
    switches = [switch_width(RON_PER_WIDTH, step, zero1) for step in mode1[1]]
    share_width = max(1.68, snap(WIDTH_PER_FARAD * (mode0[0] - mode1[0])))
    return design_from(model, mode0, mode1, zero1, widths, [ON_PER_WIDTH] * UNITS, OFF_PER_WIDTH,
                       SWITCH_OFF_PER_WIDTH, switches, share_width, ON_PER_WIDTH - OFF_PER_WIDTH)


def switch_width(ron_per_width, capacitance, zero):
    """NMOS width whose on-resistance puts the zero of its capacitor at `zero`."""
    return max(SWITCH_MIN, snap(ron_per_width * 2 * math.pi * zero * capacitance))


def design_from(model, mode0, mode1, zero1, widths, on_per_width, off_per_width, switch_off, switches,
                share_width, share_slope):
    (base0, steps), (base1, steps1) = mode0, mode1
    units = [mim_size(model, step - slope * width) for step, slope, width in zip(steps, on_per_width, widths)]
    sense = mim_size(model, SENSE)

    # Each mode-1 unit is its MIM less its switch's bottom-plate node when off
    switch1 = switches
    units1 = [mim_size(model, step + switch_off * width) for step, width in zip(steps1, switch1)]

    # Mode 1 at code 0 is the shared base, the sensing pair, every gate and switch off
    share = base0 - base1
    residues = off_per_width * (sum(widths) + share_width) + switch_off * sum(switch1)
    shared = base1 - mim_capacitance(model, *sense) - residues
    if shared < mim_capacitance(model, MIM_MIN, MIM_MIN):
        sys.exit(f"capbank: mode 1 leaves {shared * 1e15:.1f} fF for the shared base; "
                 "raise --cn1 or lower --untrimmed")
    return {"base": mim_size(model, shared), "base0": mim_size(model, share - share_slope * share_width),
            "share_width": share_width, "share_slope": share_slope, "sense": sense, "units": units, "width": widths, "steps": steps,
            "units1": units1, "switch1": switch1, "steps1": steps1, "zero1": zero1}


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


def calibrate(model, mode0, mode1, design, work):
    text = netlist(model, design, "calibration")
    capacitance = simulate(CAP_BENCH, "tt", text, work)
    zeros = simulate(ZERO_BENCH, "ss_cold", text, work)

    bank = {(int(mode), int(code)): float(value) * 1e-15
            for mode, code, value in re.findall(r"^mode (\d) code (\d) bank_ff (\S+)", capacitance, re.M)}
    zero = {int(unit): float(value) * 1e9
            for unit, value in re.findall(rf"^unit (\d) bias {ZERO_BIAS} zero_ghz (\S+)", zeros, re.M)}
    switched = {int(unit): float(value) * 1e9
                for unit, value in re.findall(r"^switch (\d) zero_ghz (\S+)", zeros, re.M)}
    share_zero = re.findall(rf"^share bias {ZERO_BIAS} zero_ghz (\S+)", zeros, re.M)
    if len(bank) != 2 * (UNITS + 1) or len(zero) != UNITS or len(switched) != UNITS or len(share_zero) != 1:
        sys.exit(f"capbank: the benches printed too few results; see {work}")
    (base0, steps), (base1, steps1) = mode0, mode1

    # Bottom-plate node of an off switch per um, from the mode-1 steps
    units1 = [mim_capacitance(model, *size) for size in design["units1"]]
    switch1 = design["switch1"]
    switch_off = sum(units1[k - 1] - (bank[1, k] - bank[1, k - 1]) for k in range(1, UNITS + 1)) / sum(switch1)

    # Gates off per um of PMOS from mode 1 at code 0, gates on per um from the mode-0 steps
    widths = design["width"]
    unit_mim = [mim_capacitance(model, *size) for size in design["units"]]
    fixed = mim_capacitance(model, *design["base"]) + mim_capacitance(model, *design["sense"])
    share_width = design["share_width"]
    off_per_width = (bank[1, 0] - fixed - switch_off * sum(switch1)) / (sum(widths) + share_width)
    share_slope = (bank[0, 0] - bank[1, 0] - mim_capacitance(model, *design["base0"])) / share_width
    on_per_width = [(bank[0, k] - bank[0, k - 1] - unit_mim[k - 1]) / widths[k - 1] for k in range(1, UNITS + 1)]
    for mode, (start, unit_steps) in enumerate((mode0, mode1)):
        errors = [(bank[mode, k] - bank[mode, k - 1]) / unit_steps[k - 1] - 1 for k in range(1, UNITS + 1)]
        log(f"  mode {mode}: base error {(bank[mode, 0] / start - 1) * 100:+.2f}%, worst step error "
            f"{max(errors, key=abs) * 100:+.2f}%")
    share_zero = float(share_zero[0]) * 1e9
    log(f"  slowest gate zero {min(zero.values()) / 1e9:.3f} GHz, share {share_zero / 1e9:.3f} GHz, switch zeros "
        f"{min(switched.values()) / 1e9:.3f} to {max(switched.values()) / 1e9:.3f} GHz, "
        f"{switch_off * 1e15:.2f} fF per um of switch off")

    # Scale each gate and switch to its zero target, then refit the MIM around them
    widths = [max(1.68, snap(width * ZERO_TARGET / zero[k])) for k, width in enumerate(widths, 1)]
    share_width = max(1.68, snap(share_width * ZERO_TARGET / share_zero))
    switches = [max(SWITCH_MIN, snap(width * design["zero1"] / switched[k])) for k, width in enumerate(switch1, 1)]
    return design_from(model, mode0, mode1, design["zero1"], widths, on_per_width, off_per_width, switch_off,
                       switches, share_width, share_slope)


def main():
    parser = argparse.ArgumentParser(description="Write the trimmed capacitor bank netlist.")
    parser.add_argument("--cn", type=float, default=2.07e-12, help="node capacitance per side at code 3 (F), set from the ac bench at tt")
    parser.add_argument("--untrimmed", type=float, default=0.709e-12, help="node capacitance outside the bank (F): 0.628 pF from benches/blocks/node_cap.sp on the extracted node cell, and 31 fF more that centres the trim map on 40 MHz over the corners")
    parser.add_argument("--q", type=float, default=1.095, help="capacitance ratio per code step")
    parser.add_argument("--cn1", type=float, default=1.412e-12, help="node capacitance per side at code 3 in mode 1 (F)")
    parser.add_argument("--q1", type=float, default=1.099, help="capacitance ratio per code step in mode 1")
    parser.add_argument("--zero1", type=float, default=1.1e9, help="zero of each mode-1 unit's switch (Hz)")
    parser.add_argument("--passes", type=int, default=3, help="calibration passes against simulation (0 to 3)")
    parser.add_argument("--work", default=str(ROOT / "build" / "capbank"), help="folder for calibration runs")
    parser.add_argument("--out", help="netlist file (default stdout)")
    args = parser.parse_args()

    model = mim_model()
    mode0 = targets(args.cn, args.untrimmed, args.q)
    mode1 = targets(args.cn1, args.untrimmed, args.q1)
    for mode, (base, steps) in enumerate((mode0, mode1)):
        log(f"capbank: mode {mode} base {base * 1e15:.1f} fF, units {steps[0] * 1e15:.1f} to "
            f"{steps[-1] * 1e15:.1f} fF")
    log(f"capbank: MIM {model[0] * 1e15:.3f} fF/um2 with dw {model[2]:.3f} um")
    design = first_design(model, mode0, mode1, args.zero1)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    for number in range(1, min(args.passes, 3) + 1):
        log(f"capbank: calibration pass {number}")
        design = calibrate(model, mode0, mode1, design, work)

    command = (f"python3 scripts/capbank.py --cn {args.cn:g} --untrimmed {args.untrimmed:g} --q {args.q:g} "
               f"--cn1 {args.cn1:g} --q1 {args.q1:g} --zero1 {args.zero1:g} --passes {args.passes}")
    text = netlist(model, design, command)
    if args.out:
        Path(args.out).write_text(text)
        log(f"capbank: wrote {args.out}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
