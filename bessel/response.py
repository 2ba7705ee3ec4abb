"""Figures of an AC response: -3 dB frequency, group delay, best trim code."""

import numpy as np


def corner_frequency(frequency, response):
    """First frequency where the gain falls 3.0103 dB below its value at the lowest frequency."""
    level = 20 * np.log10(np.abs(response))
    drop = level - level[0] + 10 * np.log10(2)
    below = np.nonzero(drop < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response has no -3 dB point in the sweep")
    index = below[0]

    # Interpolate in log frequency between the points either side
    share = drop[index - 1] / (drop[index - 1] - drop[index])
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return 10 ** (low + share * (high - low))


def group_delay(frequency, response):
    """Group delay -d(phase)/d(omega) at the midpoints of the sweep, with those midpoints."""
    phase = np.unwrap(np.angle(response))
    omega = 2 * np.pi * frequency
    delay = -np.diff(phase) / np.diff(omega)
    middle = np.sqrt(frequency[1:] * frequency[:-1])
    return middle, delay


def delay_deviation_pct(frequency, response, low, high):
    """Largest deviation of the group delay from its DC value over low to high, in percent.

    The delay is known at the midpoints of the sweep; at the band's two edges it is interpolated
    in log frequency between the midpoints either side, so that the band is read to both ends.
    """
    middle, delay = group_delay(frequency, response)
    reference = delay[0]
    if reference <= 0:
        raise ValueError("the DC group delay is not positive")
    if not middle[0] <= low < high <= middle[-1]:
        raise ValueError("the band does not lie inside the sweep's midpoints")
    inside = delay[(middle > low) & (middle < high)]
    edges = np.interp(np.log10([low, high]), np.log10(middle), delay)
    return 100 * np.max(np.abs(np.concatenate([inside, edges]) / reference - 1))


def best_code(corner_by_code, target):
    """The code whose -3 dB frequency is nearest the target; the lower code wins a tie."""
    if not corner_by_code:
        raise ValueError("no code was measured")
    return min(sorted(corner_by_code), key=lambda code: abs(corner_by_code[code] - target))


def worst(values, limit_is_max=True):
    """The worst of several figures of one row: the largest against a maximum, else the smallest."""
    if not values:
        raise ValueError("no figure to judge")
    return max(values) if limit_is_max else min(values)


def loop_gain(voltage_ratio, current_ratio):
    """Return ratio of a loop from Middlebrook's voltage and current injections."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Least phase margin over the frequencies where the loop gain falls through unity, in degrees."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise ValueError("the loop gain never falls through unity")

    margins = []
    for index in falls:
        share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))

    # A phase that leads at the crossing lies as far from -180 degrees as 360 less its margin, so
    # fold those above 180. Then wrap into -180 to 180, so that a loop whose phase has run past
    # -180 reads as negative.
    margins = [360 - margin if 180 < margin < 360 else margin for margin in margins]
    return min((margin + 180) % 360 - 180 for margin in margins)
