"""State-space ladder of the filter, ideal and as built."""

import numpy as np

# equally terminated Bessel-Thomson ladder, shunt capacitor first, -3 dB at 1 rad/s
PROTOTYPE = {"C1": 2.2404, "L2": 1.0815, "C3": 0.6725, "L4": 0.2334}
NODES = 4


def prototype_state_space(elements=PROTOTYPE, termination=1.0):
    """A, B, C of the doubly terminated ladder with states (V1, I2, V3, I4)."""
    c1, l2, c3, l4 = (elements[name] for name in ("C1", "L2", "C3", "L4"))
    g = 1 / termination
    a = np.array([
        [-g / c1, -1 / c1, 0, 0],
        [1 / l2, 0, -1 / l2, 0],
        [0, 1 / c3, 0, -1 / c3],
        [0, 0, 1 / l4, -termination / l4],
    ])
    b = np.array([g / c1, 0, 0, 0])
    c = np.array([0, 0, 0, termination])
    return a, b, c


def bessel_polynomial(order):
    """Coefficients of the reverse Bessel polynomial, highest power first."""
    from math import factorial
    return np.array([factorial(2 * order - k) / (2 ** (order - k) * factorial(k)
                                                 * factorial(order - k))
                     for k in range(order, -1, -1)])


def state_space_response(a, b, c, frequency):
    """C (sI - A)^-1 B at each frequency in rad/s."""
    identity = np.eye(len(a))
    return np.array([c @ np.linalg.solve(1j * w * identity - a, b) for w in frequency])


def interpolate(frequency, values, at):
    """Values of a sampled complex response at other frequencies, linear in log frequency."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise ValueError(f"frequency {at.min():.4g} to {at.max():.4g} Hz lies outside the "
                         f"characterised {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    axis = np.log(frequency)
    flat = values.reshape(len(frequency), -1)
    result = np.array([np.interp(np.log(at), axis, flat[:, k].real)
                       + 1j * np.interp(np.log(at), axis, flat[:, k].imag)
                       for k in range(flat.shape[1])]).T
    return result.reshape((len(at),) + values.shape[1:])


def added_admittance(impedance, bare):
    """Admittance a side that a network adds at each node: the diagonal of Z^-1 - Zbare^-1,
    from the nodal common-mode impedances with it and without it."""
    return np.diag(np.linalg.inv(impedance) - np.linalg.inv(bare))


def interpolate_density(frequency, density, at):
    """A sampled noise density at other frequencies, linear in log density and log frequency."""
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


class Ladder:
    """The built ladder: node admittances measured in place, couplings from the OTA blocks."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.couplings = parameters["couplings"]
        self.runs = parameters["ladder"]
        self.blocks = {block["size"]: block for block in parameters["blocks"]}

    def small_signal(self, coupling):
        """The block run of one coupling's OTA: the node cell, or a CMFF OTA of its size."""
        if coupling["kind"] == "node":
            return self.parameters["node"]
        return self.blocks[coupling["size"]]

    def block(self, coupling):
        """The CMFF block at the coupling's size, whose drivers and copies match its OTA."""
        if coupling["kind"] == "node":
            return self.blocks[self.parameters["node"]["size"]]
        return self.blocks[coupling["size"]]

    def transconductance(self, coupling, frequency):
        """gm of one coupling's OTA against frequency, excess phase included (eq. 26)."""
        run = self.small_signal(coupling)
        return interpolate(run["frequency"], run["gm"], frequency)

    def square_law_residue(self, coupling, tone):
        """Common-mode current a side at 2f per unit of the vd^2 phasor, for a tone at `tone`.

        It is what the OTA's CMFF leaves of its drivers' square-law current, read from the
        block's transients.  The small-signal residue of a common-mode input gives only about
        half of its quadrature part at 10 MHz, so it is not used for this.
        """
        tones = self.small_signal(coupling)["tones"]
        return interpolate(tones["frequency"], tones["square_common"], tone)[0]

    def admittance(self, frequency):
        """Nodal matrix Y (nodes 1 to 4) and input vector at one frequency: Y x = b vin."""
        held = interpolate(self.runs["frequency"], self.runs["admittance"], frequency)[0]
        matrix = np.diag(np.diag(held))
        drive = np.zeros(NODES, dtype=complex)
        for coupling in self.couplings:
            gm = coupling["sign"] * self.transconductance(coupling, frequency)[0]
            target = coupling["target"] - 1
            if coupling["source"] == 0:
                drive[target] += gm
            else:
                matrix[target, coupling["source"] - 1] -= gm
        return matrix, drive

    def held_couplings(self, frequency):
        """The couplings as measured in place, for comparison with the blocks'."""
        return interpolate(self.runs["frequency"], self.runs["admittance"], frequency)[0]

    def transimpedance(self, frequency):
        """Z = Y^-1: node voltages per current injected at each node."""
        matrix, _ = self.admittance(frequency)
        return np.linalg.inv(matrix)

    def nodes(self, frequency, vin=1.0):
        """Differential voltages of the input and nodes 1 to 4 for an input vin."""
        matrix, drive = self.admittance(frequency)
        return np.concatenate([[vin], np.linalg.solve(matrix, drive * vin)])

    def common_impedance(self, frequency, stages=True):
        """Closed-loop common-mode transimpedance between nodes, per side (volts per amp), with
        the common-mode stages on their banks, or off them for stages=False."""
        name = "common_impedance" if stages else "bare_impedance"
        return interpolate(self.runs["frequency"], self.runs[name], frequency)[0]

    def stage_admittance(self, frequency):
        """Common-mode admittance a side that each node's stage adds, siemens."""
        return added_admittance(self.common_impedance(frequency),
                                self.common_impedance(frequency, stages=False))

    def loop_gain(self, frequency):
        loop = self.parameters["loop"]
        return interpolate(loop["frequency"], loop["gain"], frequency)[0]
