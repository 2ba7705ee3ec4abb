"""Settle time after power-up."""

import numpy as np


def last_violation(time, outside):
    """Time of the last sample at which `outside` holds, or None if it never does."""
    hits = np.nonzero(outside)[0]
    return None if len(hits) == 0 else time[hits[-1]]


def settle_time(time, bias_current, vcm, node_modes, vdd, unsettled=99.0):
    """Last time at which the bias current, vcm or any node common mode is out of its window.

    The bias current must be within 10% of its final value, vcm within 0.5 V to vdd - 0.4 V
    and every node common mode within 30 mV of vcm.  A run whose last sample is still out of
    a window has not settled and gives `unsettled`.
    """
    final = bias_current[-1]
    outside = np.abs(bias_current - final) > 0.1 * abs(final)
    outside |= (vcm < 0.5) | (vcm > vdd - 0.4)
    for mode in node_modes:
        outside |= np.abs(mode - vcm) > 0.03

    # A dead bias has no final value to settle to
    if outside[-1] or abs(final) < 1e-7:
        return unsettled
    moment = last_violation(time, outside)
    return 0.0 if moment is None else moment
