"""The model bench: block runs, the model, and its comparison with a transistor transient.

Run by signoff as a command bench (`python3 -m model.bench`), once per corner and mode, in
$SIGNOFF_DIR, in the mode that $SIGNOFF_MODE gives (0 when the run sets none, the decks' default).
`python3 -m model.bench --parameters FILE` runs the model alone on a parameter file.
"""

import os
import sys
from pathlib import Path

import numpy as np

from bessel import response, waves

from . import effects, spice
from .characterise import characterise
from .filter import Filter
from .ladder import interpolate, interpolate_density
from .params import ParameterError, read

GROUP = 16
MODES = (0, 1)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def tone_of(parameters):
    """The tone of the transistor reference, a quarter of the mode's cutoff."""
    return parameters["transistor"]["tone_hz"]


def db(ratio):
    return 20 * np.log10(ratio)


def worst_of(values, group=GROUP):
    """Median over groups of `group` draws of the largest draw in each group."""
    count = len(values) // group
    return float(np.median(np.max(values[: count * group].reshape(count, group), axis=1)))


def evaluate(parameters):
    """Every figure of the model at the parameters' corner, as {name: value}."""
    model = Filter(parameters)
    reference = parameters["transistor"]
    amplitude = reference["fundamental_v"]
    cutoff, tone = parameters["target_hz"], tone_of(parameters)
    figures = {}

    # linear response
    frequency = np.logspace(6, np.log10(300e6), 400)
    figures["f3db_mhz"] = response.corner_frequency(frequency, model.response(frequency)) / 1e6

    # block parameters
    node = parameters["node"]
    driver = model.ladder.blocks[node["size"]]["driver"]
    figures["vov_v"] = driver["vov"]
    figures["theta_per_v"] = driver["theta"]
    figures["ota_hd3_eq13_dbc"] = db(effects.short_channel_hd3(amplitude, driver["vov"],
                                                                driver["theta"]))

    # A figure named by a frequency is read at the mode's own frequency and named by it, so
    # mode 0 keeps its 20 and 40 MHz names.
    gm_cutoff = interpolate(node["frequency"], node["gm"], cutoff)[0]
    figures["node_gm_us"] = abs(node["gm"][0]) * 1e6
    residue = interpolate(node["frequency"], node["residue"], 2 * tone)[0]
    figures[f"node_cmff_residue_{2 * tone / 1e6:g}mhz_pct"] = 100 * abs(residue / node["gm"][0])
    figures[f"node_excess_phase_{cutoff / 1e6:g}mhz_deg"] = float(
        effects.excess_phase_deg(gm_cutoff))
    figures["node_pole_mhz"] = float(effects.equivalent_pole_hz(cutoff, gm_cutoff)) / 1e6
    density = interpolate_density(node["noise_frequency"], node["noise"], tone)
    figures["node_input_noise_nv"] = 1e9 * np.sqrt(effects.input_noise_density(
        density, interpolate(node["frequency"], node["gm"], tone)[0]))
    held = model.ladder.held_couplings(tone)
    built, _ = model.ladder.admittance(tone)
    off = ~np.eye(len(held), dtype=bool) & (np.abs(held) > 0.01 * np.abs(held).max())
    figures["coupling_error_pct"] = 100 * np.max(np.abs(built[off] / held[off] - 1))
    for node, gain in enumerate(model.ladder.loop_gain(2 * tone), 1):
        figures[f"loop{node}_2f"] = abs(gain)

    # third harmonic against the transistors
    harmonic = model.harmonic_distortion(tone, amplitude)
    figures["hd3_dbc"] = db(harmonic["hd3"])
    for part in ("short_channel", "common_mode", "drain_modulation"):
        figures[f"hd3_{part}_dbc"] = db(harmonic[part])
    for node, level in enumerate(harmonic["node_common_mode_2f"], 1):
        figures[f"cm{node}_2f_mv"] = 1e3 * level
        figures[f"transistor_cm{node}_2f_mv"] = 1e3 * reference["cm_2f_v"][node - 1]
    figures["transistor_hd3_dbc"] = reference["hd3_dbc"]
    figures["hd3_error_db"] = abs(figures["hd3_dbc"] - reference["hd3_dbc"])

    # common-mode stages: conductance a side at 2f, and HD3 with the stages off their banks
    for node, admittance in enumerate(model.ladder.stage_admittance(2 * tone), 1):
        figures[f"stage{node}_2f_us"] = 1e6 * admittance.real
    bare = model.harmonic_distortion(tone, amplitude, stages=False)
    figures["hd3_without_stages_dbc"] = db(bare["hd3"])

    # second harmonic over mismatch draws
    mismatch = model.mismatch_hd2(tone, amplitude)
    figures["hd2_median_dbc"] = db(np.median(mismatch["hd2"]))
    figures["hd2_worst16_dbc"] = db(worst_of(mismatch["hd2"]))
    share = np.mean(mismatch["common_mode"] ** 2) / np.mean(mismatch["hd2"] ** 2)
    figures["hd2_common_mode_share"] = share

    # noise and dynamic range
    dynamic = model.dynamic_range(tone, amplitude)
    figures["noise_uvrms"] = dynamic["noise"] * 1e6
    figures["thd1pct_mvpk"] = dynamic["amplitude"] * 1e3
    figures["dr_db"] = dynamic["dr_db"]
    return figures


def report(parameters):
    """Print every figure of one mode."""
    for name, value in evaluate(parameters).items():
        show(name, value)


def run_mode():
    """The mode of this run, from the parameter that signoff sets for a row's `at`."""
    text = os.environ.get("SIGNOFF_MODE", "0")
    try:
        mode = int(float(text))
    except ValueError:
        raise ParameterError(f"SIGNOFF_MODE: {text!r} is no mode") from None
    if mode not in MODES:
        raise ParameterError(f"SIGNOFF_MODE: mode {mode} is neither 0 nor 1")
    return mode


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--parameters":
            report(read(argv[2]))
        elif len(argv) == 1:
            folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
            report(read(characterise(folder, run_mode())))
        else:
            print("usage: python3 -m model.bench [--parameters FILE]", file=sys.stderr)
            return 2
    except (ParameterError, spice.SimulationError, waves.WaveError, ValueError,
            np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
