from dataclasses import replace
from typing import NamedTuple

import numpy as np

from rinzo.loop import Modulator, run

# TH samples VREFP on one of the two Cs1 units per side
HALF_SCALE_FS = 0.5


class Counts(NamedTuple):
    zero: int
    half: int


def predict_counts(params=None, n_window=128):
    """Ones (v = +1) among the first n_window decisions after reset, at zero and at half scale.

    The count includes v[0], which reset forces to +1. Noise in params is
    left out, because its draw would not match the circuit's anyway.
    """
    if isinstance(n_window, bool) or not isinstance(n_window, (int, np.integer)) or n_window < 1:
        raise ValueError(f"n_window must be a positive integer, got {n_window!r}")
    params = replace(params or Modulator(), noise=None)

    counts = []
    for level in (0.0, HALF_SCALE_FS):
        decisions = run(np.full(n_window, level), params).v
        counts.append(int(np.count_nonzero(decisions > 0)))
    return Counts(*counts)
