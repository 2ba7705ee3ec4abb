"""Effects of the pseudo-differential OTA, after Nonlinear Effects in Pseudo Differential OTAs With CMFB.

Each driver follows the mobility-degradation law of section III-C,
Id = beta / 2 * u^2 / (1 + theta * u), with u = Vgs - Vt, and the two drivers of an OTA see
Vov + vcm +- vd / 2.  The functions return the law's derivatives at Vov and the currents that
each effect writes, as phasors of x(t) = Re(X exp(j w t)).
"""

import numpy as np

BOLTZMANN = 1.380649e-23


def law(u, beta, theta):
    """Drain current of the mobility-degradation law (section III-C, eq. 9)."""
    return beta / 2 * u**2 / (1 + theta * u)


def slope(vov, theta):
    """f'(Vov) of f(u) = u^2 / (1 + theta u), so that gm = beta / 2 * f'."""
    return vov * (2 + theta * vov) / (1 + theta * vov) ** 2


def curvature_ratio(vov, theta):
    """f''(Vov) / f'(Vov): the gain change per volt of common mode at the driver gates."""
    return 2 / (vov * (2 + theta * vov) * (1 + theta * vov))


def cubic_coefficient(vov, theta):
    """c3 of the differential current gm (vd + c3 vd^3): f''' / (24 f')."""
    third = -6 * theta / (1 + theta * vov) ** 4
    return third / (24 * slope(vov, theta))


def short_channel_hd3(vpeak, vov, theta):
    """HD3 of one OTA's differential current from the mobility term alone (eq. 13)."""
    return theta * vpeak**2 / (16 * vov * (1 + theta * vov) ** 2 * (2 + theta * vov))


def detector_common_mode(square, vov, theta):
    """Common-mode gate voltage equivalent to the square-law term of a differential input.

    `square` is the phasor of vd^2 at the frequency of interest.  The sum of the two driver
    currents rises with vd^2 exactly as with this input common mode, which the detector sees and
    the CMFF sinks and the CMFB loop act on (eq. 20 to 22).
    """
    return curvature_ratio(vov, theta) * square / 8


def cmfb_deterioration(loop_gain):
    """A / (1 + A): the share of the detector's square-law term that the CMFB loop writes back
    into its node as common mode (eq. 23 and 24), with A read at the harmonic's frequency."""
    return loop_gain / (1 + loop_gain)


def common_mode_mixing(gm, product, vov, theta):
    """Differential current that a common mode at the gates mixes into an OTA's output (eq. 7,
    8 and 19): gm f''/f' times the phasor of vcm * vd."""
    return gm * curvature_ratio(vov, theta) * product


def drain_modulation_common_mode(surface, mixed, output_square):
    """Common-mode current a side from the output devices' drain modulation.

    Each output copy carries its side's current and moves with its side's output voltage, the
    channel-length term that eq. 9 to 12 carry through lambda.  The product of the two, and the
    output's square, come out alike on both sides.  `surface` holds the block's measured
    coefficients of vd vo and vo^2.
    """
    return surface["common_11"] * mixed + surface["common_02"] * output_square


def drain_modulation_third_order(surface, square_by_output, input_by_square, output_cube):
    """Differential current from the third-order terms in vd^2 vo, vd vo^2 and vo^3."""
    return (surface["difference_21"] * square_by_output + surface["difference_12"] * input_by_square
            + surface["difference_03"] * output_cube)


def mismatch_direct(gm, square, epsilon, vov, theta):
    """Differential current at 2f from a side-to-side error epsilon of the output copies (eq. 4):
    the square-law current of each side reaches the output in unequal shares."""
    return epsilon * gm * curvature_ratio(vov, theta) * square / 8


def excess_phase_deg(gm_response):
    """Phase lag of a transconductance against its low-frequency value (eq. 26), degrees."""
    return -np.degrees(np.angle(gm_response))


def equivalent_pole_hz(frequency, gm_response):
    """Frequency of the single pole that gives the same phase lag at `frequency`."""
    lag = -np.angle(gm_response)
    return frequency / np.tan(lag)


def input_noise_density(current_density, gm):
    """Input-referred noise voltage density of an OTA, V^2/Hz, from its output current noise (eq. 27)."""
    return current_density / np.abs(gm) ** 2


def thermal_current_density(resistance, temperature_c):
    """Current noise density of a resistor, A^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / resistance


def thermal_voltage_density(resistance, temperature_c):
    """Voltage noise density of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def signal_to_noise_db(signal_rms, noise_rms):
    """Ratio of a signal to the integrated noise (eq. 28), dB."""
    return 20 * np.log10(signal_rms / noise_rms)
