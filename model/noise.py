"""Output current noise in a band, from a density."""

import numpy as np

from model import ModelError


def rms(frequency, density, low=10.0, high=100e6):
    """sqrt of the integral of density^2 from low to high, log-log interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("noise: frequency and density must be two tables of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("noise: the table holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise ModelError("noise: a density at or below zero")
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"noise: the table spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")

    # a fine log grid, so that 1/f and roll-off both integrate well
    grid = np.geomspace(low, high, 4000)
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(density))
    power = np.exp(2.0 * log_density)
    return float(np.sqrt(np.trapezoid(power, grid)))
