"""Distortion, noise and dynamic range of the built ladder."""

import numpy as np

from . import effects
from .ladder import NODES, Ladder, interpolate_density
from .netlist import SIDES as NETS

OUTPUT = NODES
MISMATCH_DRAWS = 4000
MISMATCH_SEED = 1
SIDES = ("p", "n")


def noise_band(cutoff):
    """Band of the noise bench: 1 kHz to 2.5 times the mode's cutoff, 100 MHz in mode 0."""
    return (1e3, 2.5 * cutoff)


def product(first, second):
    """Spectrum of the product of two real signals, each {frequency: phasor array}.

    A signal is the sum of Re(X exp(j 2 pi f t)); the phasor at 0 Hz is the real DC value.
    """
    result = {}

    def add(frequency, value):
        key = round(frequency, 3)
        result[key] = result.get(key, 0) + value

    for fa, a in first.items():
        for fb, b in second.items():
            if fa == 0 or fb == 0:
                add(fa + fb, a * b)
                continue
            add(fa + fb, a * b / 2)
            if fa > fb:
                add(fa - fb, a * np.conj(b) / 2)
            elif fb > fa:
                add(fb - fa, np.conj(a) * b / 2)
            else:
                add(0.0, np.real(a * np.conj(b)) / 2)
    return result


class Filter:
    """The model: the ladder with the effects of the OTAs applied to it."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.ladder = Ladder(parameters)
        self.law, self.c3 = [], []
        for coupling in self.ladder.couplings:
            driver = self.ladder.block(coupling)["driver"]
            self.law.append((driver["vov"], driver["theta"]))
            self.c3.append(effects.cubic_coefficient(driver["vov"], driver["theta"]))

    # linear part

    def response(self, frequency):
        return np.array([self.ladder.nodes(f)[OUTPUT] for f in np.atleast_1d(frequency)])

    def input_for_output(self, frequency, amplitude):
        """Input phasor that gives `amplitude` volts peak of differential output."""
        return amplitude / abs(self.ladder.nodes(frequency)[OUTPUT])

    def tones(self, tones):
        """Node voltages for a list of (frequency, input phasor)."""
        return {round(f, 3): self.ladder.nodes(f, vin) for f, vin in tones}

    # second order: node common mode

    def ports(self, signal, coupling):
        """Spectra of one OTA's input vd and its own output vo."""
        source = {f: value[coupling["source"]] for f, value in signal.items()}
        output = {f: coupling["sign"] * value[coupling["target"]] for f, value in signal.items()}
        return source, output

    def node_common_mode(self, signal, stages=True):
        """Common mode of nodes 0 to 4 at every second-order frequency of `signal`.

        Every OTA's drivers turn vd^2 into the gate common mode q of eq. 20 to 22.  A writer
        leaves at its output what its CMFF does not cancel of that square-law current, as its
        block transients measure it, and the drain-modulation terms in vd vo and vo^2.  The
        node cell's loop, gain A, writes back the share A / (1 + A) of its own detector's q
        (eq. 23 and 24), which acts as a common-mode current -Yfb q into the node, with
        Yfb = A / ((1 + A) Zcm), so that every node's common mode follows from the measured
        closed-loop impedances.  A (nodeloop) and Zcm (ladder) are both measured with the
        node's common-mode stage on its bank, so Yfb = A / Zopen is the loop's own
        transconductance, and it stays so with stages=False, where the currents see the ladder
        with its stages off their banks.
        """
        currents, detectors = {}, {}
        for index, coupling in enumerate(self.ladder.couplings):
            source, output = self.ports(signal, coupling)
            square, mixed, output_square = (product(source, source), product(source, output),
                                            product(output, output))
            surface = self.ladder.block(coupling)["surface"]
            for f in set(square) | set(mixed) | set(output_square):
                if f == 0:
                    continue
                residue = self.ladder.square_law_residue(coupling, f / 2)
                value = (residue * square.get(f, 0)
                         + effects.drain_modulation_common_mode(surface, mixed.get(f, 0),
                                                                output_square.get(f, 0)))
                currents.setdefault(f, np.zeros(NODES, dtype=complex))[coupling["target"] - 1] += value
                if coupling["kind"] == "node":
                    q = effects.detector_common_mode(square.get(f, 0), *self.law[index])
                    detectors.setdefault(f, np.zeros(NODES, dtype=complex))[coupling["source"] - 1] = q

        modes = {}
        for f, current in currents.items():
            impedance = self.ladder.common_impedance(f)
            share = effects.cmfb_deterioration(self.ladder.loop_gain(f))
            total = current - share / np.diag(impedance) * detectors.get(f, 0)
            applied = impedance if stages else self.ladder.common_impedance(f, stages=False)
            modes[f] = np.concatenate([[0], applied @ total])
        return modes

    # output of distortion currents

    def output(self, currents):
        """Output phasor at each frequency of {frequency: current into nodes 1 to 4}."""
        return {f: (self.ladder.transimpedance(f) @ value)[OUTPUT - 1]
                for f, value in currents.items() if f > 0}

    def third_order(self, signal, stages=True):
        """Output of every third-order term: the short-channel cubic (eq. 13), the mixing of
        node common mode into each reader (eq. 19 and 24) and the drain-modulation terms."""
        modes = self.node_common_mode(signal, stages)
        parts = {"short_channel": {}, "common_mode": {}, "drain_modulation": {}}

        def add(part, f, coupling, value):
            into = parts[part].setdefault(f, np.zeros(NODES, dtype=complex))
            into[coupling["target"] - 1] += coupling["sign"] * value

        for index, coupling in enumerate(self.ladder.couplings):
            source, output = self.ports(signal, coupling)
            node_mode = {f: value[coupling["source"]] for f, value in modes.items()}
            square = product(source, source)
            terms = {"cube": product(square, source), "mixed": product(node_mode, source),
                     "square_by_output": product(square, output),
                     "input_by_square": product(product(source, output), output)}
            terms["output_cube"] = product(product(output, output), output)
            surface = self.ladder.block(coupling)["surface"]
            frequencies = set().union(*terms.values())
            for f in frequencies:
                if f == 0:
                    continue
                gm = self.ladder.transconductance(coupling, f)[0]
                add("short_channel", f, coupling, gm * self.c3[index] * terms["cube"].get(f, 0))
                add("common_mode", f, coupling,
                    effects.common_mode_mixing(gm, terms["mixed"].get(f, 0), *self.law[index]))
                add("drain_modulation", f, coupling, effects.drain_modulation_third_order(
                    surface, terms["square_by_output"].get(f, 0),
                    terms["input_by_square"].get(f, 0), terms["output_cube"].get(f, 0)))
        return {part: self.output(currents) for part, currents in parts.items()}, modes

    def harmonic_distortion(self, frequency, amplitude, stages=True):
        """HD3 of one tone at `amplitude` volts peak at the output, as a ratio, with each part's
        share and every node's common mode at 2f."""
        signal = self.tones([(frequency, self.input_for_output(frequency, amplitude))])
        parts, modes = self.third_order(signal, stages)
        third = round(3 * frequency, 3)
        fundamental = abs(signal[round(frequency, 3)][OUTPUT])
        result = {name: abs(part.get(third, 0)) / fundamental for name, part in parts.items()}
        result["hd3"] = abs(sum(part.get(third, 0) for part in parts.values())) / fundamental
        result["node_common_mode_2f"] = np.abs(modes[round(2 * frequency, 3)][1:])
        return result

    def intermodulation(self, first, second, amplitude):
        """IM3 at 2 f1 - f2 of two equal tones, each `amplitude` volts peak at the output."""
        product_frequency = round(2 * first - second, 3)
        if product_frequency <= 0:
            raise ValueError(f"2 f1 - f2 of {first:g} and {second:g} Hz is not above 0 Hz")
        signal = self.tones([(f, self.input_for_output(f, amplitude)) for f in (first, second)])
        parts, _ = self.third_order(signal)
        level = abs(sum(part.get(product_frequency, 0) for part in parts.values()))
        return level / abs(signal[round(first, 3)][OUTPUT])

    # mismatch: second harmonic

    def conversion_terms(self, coupling, draws, generator):
        """Draws of the two conversion terms of one OTA from its devices' thresholds.

        kappa: common-mode current a side per unit of gm vd (eq. 8 path); epsilon: the
        side-to-side error of the output copies against the CMFF sinks (eq. 4 path).
        """
        mismatch = self.parameters["mismatch"]
        block = self.ladder.block(coupling)
        op, size = block["op"], block["size"]
        ratio = effects.curvature_ratio(block["driver"]["vov"], block["driver"]["theta"])
        threshold = {}
        for name, device in block["devices"].items():
            area = device["w"] * size * device["l"] * device["fingers"]
            sigma = mismatch["coefficients"][device["model"]] / np.sqrt(area)
            threshold[name] = generator.normal(0, sigma, draws)

        # a copy's small-signal gain moves with its threshold as (gm / Id) / 2, half its DC ratio
        mirror = op["mirror_gm"] / op["mirror_id"] / 2
        sink = op["sink_gm"] / op["sink_id"] / 2
        copy = {s: mirror * (threshold[f"xload{s}"] - threshold[f"xmir{s}"]) for s in SIDES}
        driver = threshold["xdrvn"] - threshold["xdrvp"]
        detector = threshold["xdetn"] - threshold["xdetp"]
        kappa = (copy["p"] - copy["n"]) / 4 + ratio * (driver - detector) / 4
        epsilon = copy["p"] - copy["n"] + sink * (threshold["xsinkp"] - threshold["xsinkn"])
        return kappa, epsilon

    def mismatch_coefficients(self, frequency, signal):
        """Output at 2f per unit of each OTA's kappa and epsilon."""
        x = signal[round(frequency, 3)]
        couplings = self.ladder.couplings
        impedance = self.ladder.common_impedance(frequency)
        transfer = self.ladder.transimpedance(2 * frequency)[OUTPUT - 1]

        def into_output(mode):
            total = 0
            for index, reader in enumerate(couplings):
                gm = reader["sign"] * self.ladder.transconductance(reader, 2 * frequency)[0]
                mixed = mode[reader["source"]] * x[reader["source"]] / 2
                total += transfer[reader["target"] - 1] * effects.common_mode_mixing(
                    gm, mixed, *self.law[index])
            return total

        kappa_weights, epsilon_weights = [], []
        for index, writer in enumerate(couplings):
            gm = self.ladder.transconductance(writer, frequency)[0]
            current = np.zeros(NODES, dtype=complex)
            current[writer["target"] - 1] = gm * x[writer["source"]]
            mode = np.concatenate([[0], impedance @ current])
            kappa_weights.append(into_output(mode))

            square = x[writer["source"]] ** 2 / 2
            gm_double = writer["sign"] * self.ladder.transconductance(writer, 2 * frequency)[0]
            epsilon_weights.append(transfer[writer["target"] - 1] * effects.mismatch_direct(
                gm_double, square, 1.0, *self.law[index]))
        return np.array(kappa_weights), np.array(epsilon_weights)

    def mismatch_hd2(self, frequency, amplitude, draws=MISMATCH_DRAWS, seed=MISMATCH_SEED):
        """HD2 of `draws` mismatch draws, with the share of each path (eq. 4 and 8)."""
        signal = self.tones([(frequency, self.input_for_output(frequency, amplitude))])
        kappa_weights, epsilon_weights = self.mismatch_coefficients(frequency, signal)
        generator = np.random.default_rng(seed)
        common, direct = 0, 0
        for index, coupling in enumerate(self.ladder.couplings):
            kappa, epsilon = self.conversion_terms(coupling, draws, generator)
            common = common + kappa_weights[index] * kappa
            direct = direct + epsilon_weights[index] * epsilon
        fundamental = abs(signal[round(frequency, 3)][OUTPUT])
        return {"hd2": np.abs(common + direct) / fundamental,
                "common_mode": np.abs(common) / fundamental,
                "direct": np.abs(direct) / fundamental}

    # noise

    def noise_density(self, frequency):
        """Differential output noise density, V^2/Hz, from every node's current noise (eq. 27)."""
        def spectrum(run, name, at):
            return interpolate_density(run["noise_frequency"], run[name], at)

        temperature = self.parameters["temperature_c"]
        source = effects.thermal_voltage_density(2 * self.parameters["source_ohms"], temperature)
        fixed = sum(self.termination_density(resistor, temperature)
                    for resistor in self.parameters["terminations"])
        total = []
        for f in np.atleast_1d(frequency):
            density = np.array(fixed, dtype=float)
            for coupling in self.ladder.couplings:
                run = self.ladder.small_signal(coupling)
                density[coupling["target"] - 1] += spectrum(run, "noise", f)
                if coupling["kind"] == "node":
                    density[coupling["source"] - 1] += spectrum(run, "feedback_noise", f)
                if coupling["source"] == 0:
                    gm = abs(self.ladder.transconductance(coupling, f)[0])
                    density[coupling["target"] - 1] += gm**2 * source
            row = self.ladder.transimpedance(f)[OUTPUT - 1]
            total.append(np.sum(np.abs(row) ** 2 * density))
        return np.array(total)

    @staticmethod
    def termination_density(resistor, temperature):
        """Differential current noise that one termination puts on each node."""
        density = np.zeros(NODES)
        ends = [NETS.get(end) for end in resistor["ends"]]
        single = effects.thermal_current_density(resistor["ohms"], temperature)
        if all(ends) and ends[0][0] == ends[1][0]:
            density[ends[0][0] - 1] += 4 * single
        else:
            for end in ends:
                if end:
                    density[end[0] - 1] += single
        return density

    def noise_rms(self, band=None, points_per_decade=40):
        band = band or noise_band(self.parameters["target_hz"])
        decades = np.log10(band[1] / band[0])
        frequency = np.logspace(np.log10(band[0]), np.log10(band[1]),
                                int(decades * points_per_decade) + 1)
        return np.sqrt(np.trapezoid(self.noise_density(frequency), frequency))

    # dynamic range

    def dynamic_range(self, frequency, reference):
        """Output amplitude at 1% THD, volts peak, and its ratio to the noise (eq. 28), dB.

        HD2 is the median die's, from the mismatch draws at `reference` volts peak.
        """
        hd2 = np.median(self.mismatch_hd2(frequency, reference)["hd2"])
        amplitude = self.amplitude_at_thd(frequency, reference, hd2)
        noise = self.noise_rms()
        return {"amplitude": amplitude, "noise": noise,
                "dr_db": effects.signal_to_noise_db(amplitude / np.sqrt(2), noise)}

    def amplitude_at_thd(self, frequency, reference, hd2_at_reference, limit=0.01):
        """Output amplitude, volts peak, at which THD reaches `limit` (HD2 ~ V, HD3 ~ V^2)."""
        hd3 = self.harmonic_distortion(frequency, reference)["hd3"]
        scale = np.logspace(-1, 1, 2001)
        thd = np.sqrt((hd2_at_reference * scale) ** 2 + (hd3 * scale**2) ** 2)
        if thd[-1] < limit:
            raise ValueError("THD stays under its limit over the sweep")
        return reference * scale[np.argmax(thd >= limit)]
