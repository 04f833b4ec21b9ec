# =====================================================================
# precision.py : timestamp error and single-shot precision
# =====================================================================
"""Errors of a time measured in ring states, from the state boundaries of one period.

With boundaries tau_k (state k+1 begins at tau_k) and LSB = T/18, a time t reads as
LSB times the number of boundaries up to t, so its quantisation error is

    g(t) = LSB * #(tau_k <= t mod T) - (t mod T)

and an interval from a to b reads with the error g(b) - g(a); g repeats every period.
"""

import numpy as np

from . import STATES, ModelError


def quantisation_error(boundaries, period, times):
    """g(t) for every t, in seconds."""
    boundaries = np.sort(np.asarray(boundaries, dtype=float) % period)
    if len(boundaries) != STATES:
        raise ModelError(f"{len(boundaries)} state boundaries, not {STATES}")
    phase = np.asarray(times, dtype=float) % period
    count = np.searchsorted(boundaries, phase, side="right")
    return count * period / STATES - phase


def timestamp_errors(boundaries, period, points_per_state=20):
    """Worst error of a hit sample against a reference sample taken at any ring phase, for
    hit phases over one period, in LSB: (hit phases, worst error at each).

    The hit reads g(hit), the reference sample g(ref), and ToA takes their difference, so
    at a hit phase the worst is the farther of the largest and the smallest g."""
    lsb = period / STATES
    edges = np.sort(np.asarray(boundaries, dtype=float) % period)
    grid = (np.arange(STATES * points_per_state) + 0.5) * period / (STATES * points_per_state)
    # g jumps at each boundary: both sides of every jump hold its extremes
    phases = np.sort(np.concatenate([grid, edges, (edges - 1e-6 * lsb) % period]))
    g = quantisation_error(edges, period, phases)
    worst = np.maximum(np.abs(g.max() - g), np.abs(g.min() - g))
    return phases, worst / lsb


def worst_by_state(boundaries, period, phases, errors):
    """Largest error among the hit phases in each state the hit reads, state 0..17."""
    edges = np.sort(np.asarray(boundaries, dtype=float) % period)
    state = np.searchsorted(edges, phases % period, side="right")
    origin = state_origin(boundaries, period)
    table = np.full(STATES, np.nan)
    for index in range(STATES + 1):
        chosen = errors[state == index]
        if len(chosen):
            named = (index + origin) % STATES
            table[named] = np.nanmax([table[named], chosen.max()])
    return table


def state_origin(boundaries, period):
    """Number of the state that holds phase 0, given that boundary k opens state k+1."""
    wrapped = np.asarray(boundaries, dtype=float) % period
    # the last boundary before phase 0 (the one wrapped furthest) opened it
    return int((np.argmax(wrapped) + 1) % STATES)


def accumulated_jitter(stage_jitter, lsb, interval, gain):
    """Rms phase error of the ring after an interval: one independent kick per state,
    each of which leaves gain of itself in the ring's phase."""
    if not (stage_jitter >= 0 and lsb > 0 and interval > 0 and gain > 0):
        raise ModelError("jitter, LSB, interval and gain must be positive")
    return stage_jitter * gain * np.sqrt(interval / lsb)


def single_shot_precision(boundaries, period, interval, jitter, trials=20000, offsets=8, seed=1):
    """Rms spread, in LSB, of one interval measured again and again in ring states from a
    start at any ring phase, with Gaussian ring jitter over the interval; the worst over
    interval lengths stepped across one LSB past the interval, since where the interval
    ends within a state sets the quantisation."""
    lsb = period / STATES
    generator = np.random.default_rng(seed)
    start = generator.uniform(0.0, period, trials)
    kick = generator.normal(0.0, 1.0, trials) * jitter
    spreads = []
    for offset in np.arange(offsets) * lsb / offsets:
        length = interval + offset
        error = kick + quantisation_error(boundaries, period, start + length + kick) \
            - quantisation_error(boundaries, period, start)
        spreads.append(np.std(error) / lsb)
    return max(spreads), spreads
