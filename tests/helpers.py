"""Shared test helpers"""

import numpy as np


def linear_loop(beta_p, beta_i, start, cycles=200):
    """e_{k+1} = e_k - beta_P e_k - beta_I sum_{j<=k} e_j, from e_0 = start."""
    errors = np.zeros(cycles)
    errors[0] = start
    total = 0.0
    for k in range(cycles - 1):
        total += errors[k]
        errors[k + 1] = errors[k] - beta_p * errors[k] - beta_i * total
    return errors
