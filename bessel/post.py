"""Figures of the filter benches, from the files that their decks write.

Run as `python3 -m bessel.post BENCH [FOLDER]` after the deck; FOLDER defaults to $SIGNOFF_DIR.
Each figure is printed as `name = value`.  A missing or unreadable file ends the script with an
error, so the bench prints no figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import response, settle, spectrum, waves

CODES = range(8)
# A running common-mode stage reference holds one input finger's Vgs on its resistor, 0.71 V at
# tt and 0.76 V at ss_cold (benches/blocks/bias_op.sp); off, it holds none
STAGE_ON = 0.3
# hd tone level at the output, differential
OUTPUT_MVPP = 300


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def target(folder):
    """The cutoff that the deck's mode aims at, which the deck writes: 40 MHz in mode 0."""
    try:
        value = float((folder / "target.txt").read_text().split()[0])
    except (OSError, IndexError, ValueError) as error:
        raise waves.WaveError(f"target.txt: no target cutoff ({error})") from error
    if not 10e6 <= value <= 200e6:
        raise waves.WaveError(f"target.txt: a target of {value:g} Hz is no cutoff of this filter")
    return value


def trim(folder):
    """Read the AC run of every code and return the best code and each code's -3 dB frequency."""
    corners = {}
    for code in CODES:
        frequency, gain = waves.read_complex(folder / f"ac_code{code}.dat")
        corners[code] = response.corner_frequency(frequency, gain)
    return response.best_code(corners, target(folder)), corners


def ac(folder):
    code, corners = trim(folder)
    frequency, gain = waves.read_complex(folder / f"ac_code{code}.dat")

    # Refuse an inverted or acausal response, whose figures would look plausible
    middle, delay = response.group_delay(frequency, gain)
    if gain[0].real <= 0 or delay[0] <= 0:
        print(f"ac: the DC gain ({gain[0].real:.3g}) or DC group delay ({delay[0]:.3g} s) "
              "is not positive", file=sys.stderr)
        return 1

    show("code", code)
    show("f3db_mhz", corners[code] / 1e6)
    show("f3db_untrimmed_mhz", corners[3] / 1e6)
    show("gd_dev_pct", response.delay_deviation_pct(frequency, gain, 1e6, target(folder)))
    show("gd_dc_ns", delay[0] * 1e9)
    show("dc_gain_db", 20 * np.log10(abs(gain[0])))
    return 0


def window(folder, name, columns, period, cycles, points):
    """Resample every signal column of a transient file over the last `cycles` periods."""
    data = waves.read_columns(folder / name, columns)
    time = data[:, 0]
    start = time[-1] - cycles * period
    return [spectrum.resample(time, data[:, column], start, cycles * period, points)
            for column in range(1, columns)]


def hd(folder):
    # the deck's tone is at a quarter of its target
    tone, cycles, points = target(folder) / 4, 8, 1024
    output, *modes, reference = window(folder, "hd.dat", 7, 1 / tone, cycles, points)
    levels = spectrum.amplitudes(output, cycles, 3)

    # The deck scales its tone to the specification's output level; the level rows hold it within
    # 1%, since HD2 and HD3 judged at another level would mean little
    show("out_mvpp", 2e3 * levels[0])
    show("level_error_pct", 100 * abs(2e3 * levels[0] / OUTPUT_MVPP - 1))
    show("hd2_dbc", 20 * np.log10(levels[1] / levels[0]))
    show("hd3_dbc", 20 * np.log10(levels[2] / levels[0]))

    # Node common modes at f and 2f, and their DC level less vcm
    offsets = []
    for node, mode in enumerate(modes, 1):
        tones = spectrum.amplitudes(mode, cycles, 2)
        show(f"cm{node}_f_mv", 1e3 * tones[0])
        show(f"cm{node}_2f_mv", 1e3 * tones[1])
        offsets.append(1e3 * (np.mean(mode) - np.mean(reference)))
        show(f"cm{node}_dc_mv", offsets[-1])

    show("inner_dc_mv", max(abs(offset) for offset in offsets[:-1]))
    show("out_dc_mv", abs(offsets[-1]))
    return 0


def lowpass(folder):
    period, points = 100e-9, 2000
    cycles = 5
    (output,) = window(folder, "lowpass.dat", 2, period, cycles, points)

    # Both tones have the same input amplitude and are whole cycles of the window
    show("rejection_db", spectrum.tone_ratio_db(output, cycles * 1, cycles * 16))
    return 0


def startup(folder):
    times = {}
    for run in ("fast", "slow"):
        data = waves.read_columns(folder / f"startup_{run}.dat", 10)
        time, current, vcm, supply = data[:, 0], data[:, 1], data[:, 2], data[:, 8]
        stage = data[:, 9]
        ramp_end = float((folder / f"startup_{run}.ramp").read_text())
        after = time >= ramp_end
        if np.count_nonzero(after) < 2:
            raise waves.WaveError(f"startup_{run}.dat: nothing after the ramp")
        modes = [data[after, column] for column in range(3, 7)]
        moment = settle.settle_time(time[after] - ramp_end, current[after], vcm[after], modes,
                                    supply[-1])

        # The common-mode stages' reference settles as the main bias must, and a reference
        # that stayed off, under STAGE_ON volts on its resistor, has not started
        show(f"stage_ref_{run}_v", stage[-1])
        if stage[-1] < STAGE_ON:
            moment = 99.0
        elif moment < 99:
            moment = max(moment, settle.settle_time(time[after] - ramp_end, stage[after],
                                                    vcm[after], modes, supply[-1]))
        times[run] = moment if moment >= 99 else moment + (ramp_end if run == "fast" else 0)
        show(f"settle_{run}_us", times[run] * (1 if times[run] >= 99 else 1e6))

        # Idle current over the last 100 ns of the fast run
        if run == "fast":
            last = time >= time[-1] - 100e-9
            show("idd_ma", -1e3 * np.mean(data[last, 7]))

    worst = max(times.values())
    show("settle_us", worst if worst >= 99 else worst * 1e6)
    return 0


def modechange(folder):
    # The deck raises the mode at 0.5 us and lowers it at 1.7 us; each edge has until the next, or
    # the end of the run, to settle
    data = waves.read_columns(folder / "modechange.dat", 7)
    time, output, reference, step = data[:, 0], data[:, 1], data[:, 5], data[:, 6]
    inner = data[:, 2:5]
    edges = {"up": (0.5e-6, 1.7e-6), "down": (1.7e-6, np.inf)}
    if time[-1] < 2.9e-6 - 1e-9 or not (step.min() < 0.5 < step.max()):
        raise waves.WaveError("modechange.dat: the run does not hold both edges of the mode")

    times = []
    for name, (start, end) in edges.items():
        window = (time >= start) & (time < end)
        error = np.abs(output[window] - reference[window])
        outside = error > 0.03
        if outside[-1]:
            moment = 99.0
        else:
            last = settle.last_violation(time[window] - start, outside)
            moment = 0.0 if last is None else last * 1e6
        times.append(moment)
        show(f"settle_{name}_us", moment)
        show(f"peak_{name}_mv", 1e3 * np.max(error))
        show(f"inner_peak_{name}_mv", 1e3 * np.max(np.abs(inner[window] - reference[window, None])))
    show("settle_us", max(times))
    return 0


def loop_gain(folder, node):
    """Frequency and return ratio of one node's common-mode loop from its two injections."""
    data = waves.read_columns(folder / f"cm{node}_v.dat", 5)
    frequency = data[:, 0]
    node_side, feedback_side = data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
    voltage_ratio = -feedback_side / node_side

    data = waves.read_columns(folder / f"cm{node}_i.dat", 3)
    if not np.array_equal(data[:, 0], frequency):
        raise waves.WaveError(f"cm{node}_i.dat: its sweep differs from cm{node}_v.dat")
    into_node = data[:, 1] + 1j * data[:, 2]
    current_ratio = (1 - into_node) / into_node
    return frequency, response.loop_gain(voltage_ratio, current_ratio)


def cmloop(folder):
    # The deck measures at the code of its own trim search
    try:
        code = int(float((folder / "code.txt").read_text().split()[0]))
    except (OSError, IndexError, ValueError) as error:
        raise waves.WaveError(f"code.txt: no trim code ({error})") from error
    if code not in CODES:
        raise waves.WaveError(f"code.txt: code {code} is outside 0 to 7")
    show("code", code)

    margins, gains = [], []
    for node in range(1, 5):
        frequency, gain = loop_gain(folder, node)
        margins.append(response.phase_margin(frequency, gain))
        gains.append(np.interp(20e6, frequency, np.abs(gain)))
        show(f"pm{node}_deg", margins[-1])
        show(f"t{node}_dc", abs(gain[0]))
        show(f"t{node}_20mhz", gains[-1])

    # Each node's common-mode stage closes a loop of its own through the bank. Where its gain stays
    # below unity at every frequency the loop has no crossover and no margin to read, so its peak
    # gain is printed instead.
    for node in range(1, 5):
        frequency, gain = loop_gain(folder, f"q{node}")
        show(f"tq{node}_10mhz", np.interp(10e6, frequency, np.abs(gain)))
        show(f"tq{node}_peak", np.max(np.abs(gain)))
        if np.max(np.abs(gain)) >= 1:
            margins.append(response.phase_margin(frequency, gain))
            show(f"pmq{node}_deg", margins[-1])

    show("pm_deg", response.worst(margins, limit_is_max=False))
    return 0


BENCHES = {"ac": ac, "cmloop": cmloop, "hd": hd, "lowpass": lowpass, "modechange": modechange,
           "nodeloop": cmloop, "startup": startup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m bessel.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"post {argv[1]}: reading {folder}", file=sys.stderr)
    try:
        return BENCHES[argv[1]](folder)
    except (waves.WaveError, ValueError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
