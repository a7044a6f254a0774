"""Sample instants of the clock phases"""

import numpy as np

# Phase 1 is the first half of each period (clock high) and phase 2 the second.


def _cycles(cycles, first, period):
    """Check a cycle range and a period and return the cycle indices."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles}")
    if int(first) != first or first < 0:
        raise ValueError(f"first cycle must be a whole number from 0, not {first}")
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"clock period {period} must be positive")
    return np.arange(int(first), int(first) + int(cycles))


def phase1_middles(cycles, period, first=0):
    """Return the middle of phase 1 of each cycle."""
    return (_cycles(cycles, first, period) + 0.25) * period


def bit_instants(cycles, period, first=0):
    """Return the middle of phase 2 of each cycle, where D holds the decision of that cycle."""
    return (_cycles(cycles, first, period) + 0.75) * period


def phase2_ends(cycles, period, first=0, margin=0.1e-6):
    """Return the instants a margin before the end of phase 2, after integrator 1 has settled."""
    if not np.isfinite(margin) or not 0 < margin < period / 2:
        raise ValueError(f"margin {margin} s must lie inside phase 2 of the {period} s period")
    return (_cycles(cycles, first, period) + 1) * period - margin
