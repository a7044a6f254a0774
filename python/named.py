"""The extreme of a set of named figures"""

import numpy as np


def extreme(named, what, largest):
    """Return (name, value) of the largest or smallest of named figures; every one must be finite."""
    if not named:
        raise ValueError(f"no {what}s to choose from")
    for name, value in named.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{what} '{name}' is {value}")
    name = (max if largest else min)(named, key=named.get)
    return name, float(named[name])
