# =====================================================================
# model : edge-time model of the multi-path ring
# =====================================================================
"""Edge-time model of the nine-stage multi-path ring, its noise and its timestamps."""

STAGES = 9
STATES = 2 * STAGES
FEED_BACK = 4


class ModelError(Exception):
    """A characterisation, simulation or input that the model cannot use."""
