# =====================================================================
# recurrence.py : periodic steady state of the ring's edge times
# =====================================================================
"""Edge times of the ring from its stage delays (reference paper, Eq. 2.6, for nine stages
and a feed-forward four stages back).

Edge k of a period (k = 0..17) leaves dcell k mod 9; the edges of the first half rise on the
p rail and those of the second half fall, because the crossed pair inverts the wave once a
half period. Cell k starts from its primary input, edge k-1, helped by the buffer of edge
k-4, which arrives Delta earlier than it would from the cell itself:

    t_k = t_{k-1} + t_dmax,k - eta_k * (t_{k-1} - t_{k-4} - Delta_{k-4})

Periodic steady state: t_{k+18} = t_k + T. The banks see the buffer outputs, so state k+1
begins at tau_k = t_k + Delta_k.
"""

from dataclasses import dataclass

import numpy as np

from . import FEED_BACK, STAGES, STATES, ModelError

RISE, FALL = 0, 1


def stage_of(edge):
    return edge % STAGES


def polarity_of(edge):
    return (edge // STAGES) % 2


@dataclass
class Stages:
    """Per stage and per edge direction (rising p rail, falling p rail), in seconds.

    t_dmax: cell delay with no feed-forward advance, from the tangent at the ring's advance
    eta:    -d t_d / d advance
    delta:  buffer delay"""

    t_dmax: np.ndarray
    eta: np.ndarray
    delta: np.ndarray

    def __post_init__(self):
        for name in ("t_dmax", "eta", "delta"):
            value = np.array(getattr(self, name), dtype=float)
            if value.shape == (STAGES,):
                value = np.stack([value, value], axis=1)
            if value.shape != (STAGES, 2):
                raise ModelError(f"{name} has shape {value.shape}, not ({STAGES}, 2)")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} is not finite: {value.tolist()}")
            setattr(self, name, value)
        if np.any(self.t_dmax <= 0) or np.any(self.delta <= 0):
            raise ModelError("a stage delay or buffer delay is not positive")
        if np.any(self.eta < 0) or np.any(self.eta >= 1):
            raise ModelError(f"eta outside [0, 1): {self.eta.tolist()}")

    @classmethod
    def uniform(cls, t_dmax, eta, delta):
        return cls(np.full(STAGES, t_dmax), np.full(STAGES, eta), np.full(STAGES, delta))

    def of_edge(self, edge):
        return (self.t_dmax[stage_of(edge), polarity_of(edge)],
                self.eta[stage_of(edge), polarity_of(edge)],
                self.delta[stage_of(edge), polarity_of(edge)])


@dataclass
class SteadyState:
    times: np.ndarray       # t_k, cell output edges, t_0 = 0
    boundaries: np.ndarray  # tau_k = t_k + Delta_k, where state k+1 begins
    period: float

    @property
    def lsb(self):
        return self.period / STATES

    @property
    def widths(self):
        """Width of state s (s = 0..17): from tau_{s-1} to tau_s."""
        previous = np.roll(self.boundaries, 1)
        previous[0] -= self.period
        return self.boundaries - previous

    @property
    def dnl(self):
        return self.widths / self.lsb - 1.0

    @property
    def inl(self):
        return np.cumsum(self.dnl)

    def cell_delays(self):
        """t_k - t_{k-1} for each edge."""
        previous = np.roll(self.times, 1)
        previous[0] -= self.period
        return self.times - previous

    def advances(self, stages):
        """Feed-forward advance at each cell, t_{k-1} - (t_{k-4} + Delta_{k-4}); positive when it is ahead."""
        advance = np.empty(STATES)
        for edge in range(STATES):
            advance[edge] = self._time(edge - 1) - self._time(edge - FEED_BACK) - stages.of_edge(edge - FEED_BACK)[2]
        return advance

    def _time(self, edge):
        return self.times[edge % STATES] + (edge // STATES) * self.period


def solve(stages):
    """The periodic steady state, as one linear system in t_1..t_17 and T (t_0 = 0).

    Row k: t_k - (1 - eta_k) t_{k-1} - eta_k t_{k-4} = t_dmax,k + eta_k Delta_{k-4},
    where an index below 0 stands for t_{k+18} - T."""
    matrix = np.zeros((STATES, STATES))
    right = np.zeros(STATES)

    def add(row, edge, weight):
        # column 0 holds T; t_0 = 0 has no column
        wrapped = edge % STATES
        if wrapped:
            matrix[row, wrapped] += weight
        if edge < 0:
            matrix[row, 0] -= weight

    for edge in range(STATES):
        t_dmax, eta, _ = stages.of_edge(edge)
        add(edge, edge, 1.0)
        add(edge, edge - 1, -(1.0 - eta))
        add(edge, edge - FEED_BACK, -eta)
        right[edge] = t_dmax + eta * stages.of_edge(edge - FEED_BACK)[2]

    try:
        unknown = np.linalg.solve(matrix, right)
    except np.linalg.LinAlgError as error:
        raise ModelError(f"the recurrence has no periodic solution: {error}") from error
    period = unknown[0]
    times = np.concatenate([[0.0], unknown[1:]])
    if not period > 0 or np.any(np.diff(times) <= 0) or times[-1] >= period:
        raise ModelError("the solved edges are not in ring order; the feed-forward is not ahead")
    boundaries = times + np.array([stages.of_edge(edge)[2] for edge in range(STATES)])
    state = SteadyState(times, boundaries, period)
    if np.any(state.advances(stages) <= 0):
        raise ModelError("a feed-forward input arrives after the primary input, where the linear model does not hold")
    return state


def iterate(stages, periods=200):
    """The same steady state found by running the recurrence from a uniform start, as the
    reference paper does; for checking solve()."""
    count = periods * STATES
    times = np.zeros(count)
    first = stages.of_edge(0)
    for edge in range(1, count):
        times[edge] = times[edge - 1] + first[0]
    for edge in range(FEED_BACK, count):
        t_dmax, eta, _ = stages.of_edge(edge)
        delta_back = stages.of_edge(edge - FEED_BACK)[2]
        times[edge] = times[edge - 1] + t_dmax - eta * (times[edge - 1] - times[edge - FEED_BACK] - delta_back)
    last = times[-STATES:]
    period = last[0] - times[-2 * STATES]
    shifted = last - last[0]
    boundaries = shifted + np.array([stages.of_edge(edge)[2] for edge in range(STATES)])
    return SteadyState(shifted, boundaries, period)


def jitter_gain(stages):
    """Long-term share of one cell's timing kick that stays in the ring's phase.

    A kick x at edge k leaves x_k + eta (x_{k-1} + x_{k-2} + x_{k-3}) unchanged down the
    ring, so the phase settles at x / (1 + 3 eta); with unequal stages, the mean eta."""
    return 1.0 / (1.0 + 3.0 * float(np.mean(stages.eta)))
