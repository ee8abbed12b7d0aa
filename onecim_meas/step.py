"""Bitline step per count from the held bitline level at sense enable.

The step bench evaluates counts 0, 1, ..., N in successive cycles. In each
cycle the amplifier's input INP holds the main bitline's sampled level when
SAE rises. With V[k] that level at count k,

    step[k]  = V[k-1] - V[k]      (k = 1..N; a falling bitline gives step > 0)
    droop[k] = V[0]   - V[k]

A bitline that rises with count (a flipped polarity or a swapped edge) or a
cycle count other than N+1 is an error, never a figure.
"""
import numpy as np

from .wave import WaveformError, crossings, value_at


class PolarityError(ValueError):
    """The bitline rose with count: the waveform or its reading is flipped."""


def levels_at_sae(t_bl, v_bl, t_sae, v_sae, vdd, counts):
    """The bitline level at each rising edge of SAE (50 % of vdd); expects counts edges."""
    edges = crossings(t_sae, v_sae, 0.5 * vdd, "rise")
    if len(edges) != counts:
        raise WaveformError(f"{len(edges)} rising SAE edges, expected {counts}")
    return value_at(t_bl, v_bl, edges)


def steps(levels):
    """Steps per count, in volts, from the levels at counts 0..N."""
    levels = np.asarray(levels, float)
    if levels.size < 2:
        raise WaveformError("fewer than two counts")
    s = levels[:-1] - levels[1:]
    if np.any(s <= 0):
        k = int(np.argmax(s <= 0)) + 1
        raise PolarityError(f"the bitline does not fall from count {k - 1} to {k}")
    return s


def figures(levels):
    """step1, step15, the smallest step and the droop at 15, in mV."""
    levels = np.asarray(levels, float)
    s = steps(levels)
    if s.size < 15:
        raise WaveformError("the step at count 15 needs counts 0..15")
    return {
        "step1_mv": 1e3 * s[0],
        "step15_mv": 1e3 * s[14],
        "min_step_mv": 1e3 * float(s.min()),
        "droop15_mv": 1e3 * (levels[0] - levels[15]),
    }
