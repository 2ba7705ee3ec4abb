"""Coherent DFT of a transient record."""

import numpy as np


def resample(time, value, start, period, points):
    """Sample a signal at `points` equal steps over `period`, from `start`, by linear interpolation."""
    if time[0] > start or time[-1] < start + period * (points - 1) / points:
        raise ValueError("the record does not span the window")
    grid = start + period * np.arange(points) / points
    return np.interp(grid, time, value)


def amplitudes(samples, cycles, harmonics):
    """Peak amplitudes of the fundamental and its harmonics in a record of exactly `cycles` periods."""
    count = len(samples)
    if cycles * harmonics >= count / 2:
        raise ValueError("harmonics reach the Nyquist frequency")
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2 / count
    return np.abs(spectrum[[cycles * order for order in range(1, harmonics + 1)]])


def harmonic_dbc(samples, cycles, order):
    """Level of one harmonic against the fundamental, dBc."""
    levels = amplitudes(samples, cycles, order)
    return 20 * np.log10(levels[order - 1] / levels[0])


def tone_ratio_db(samples, cycles_a, cycles_b):
    """Level of the tone at bin `cycles_b` against the tone at bin `cycles_a`, dB."""
    count = len(samples)
    if max(cycles_a, cycles_b) >= count / 2:
        raise ValueError("tone at or above the Nyquist frequency")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    return 20 * np.log10(spectrum[cycles_b] / spectrum[cycles_a])
