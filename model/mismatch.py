"""Device mismatch carried to the op-amp's offset and the outputs' copy error."""

import math

import numpy as np

from model import ModelError, loop

# the smallest count of copies that gives a sigma at all
LEAST_COPIES = 3


# sigmas from the block runs

def offset_sigma(offsets):
    """Sigma of the op-amp copies' input offsets, V."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < LEAST_COPIES:
        raise ModelError(f"op-amp copies: {offsets.size} offsets, too few for a sigma")
    if not np.all(np.isfinite(offsets)):
        raise ModelError("op-amp copies: an offset is not finite")
    sigma = float(np.std(offsets, ddof=1))
    if sigma <= 0:
        raise ModelError("op-amp copies do not differ: is the kit's mismatch on?")
    return sigma


def mirror_sigmas(copy_errors):
    """Sigmas of one output's own current and of the master's, relative.

    Each copy's outputs carry I (1 + o_k - m) at a fixed feed, where m is the
    master's error. The spread of the four outputs about their copy's mean
    gives o, and the spread of those means gives o / 2 and m together. MIN is
    no measure of m, because the cascode bias moves it while the outputs
    follow. The nominal copy error is the nominal deck's, so each output's
    mean over the copies is taken out first.
    """
    errors = np.asarray(copy_errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != 4:
        raise ModelError("mirror copies: expected four output errors a copy")
    copies = errors.shape[0]
    if copies < LEAST_COPIES:
        raise ModelError(f"mirror copies: {copies}, too few for a sigma")
    if not np.all(np.isfinite(errors)):
        raise ModelError("mirror copies: an error is not finite")

    errors = errors - errors.mean(axis=0)
    means = errors.mean(axis=1)
    own = float(np.sum((errors - means[:, np.newaxis]) ** 2)) / (3 * (copies - 1))
    master = float(np.var(means, ddof=1)) - own / 4.0
    if own <= 0:
        raise ModelError("mirror copies do not differ: is the kit's mismatch on?")
    if master <= 0:
        raise ModelError("mirror copies: the outputs' common spread is below their own, "
                         "so the master's sigma cannot be told")
    return math.sqrt(own), math.sqrt(master)


# the sigmas carried to the outputs

def sigma_copy(p):
    """One output against the master."""
    return math.hypot(p.sigma_output, p.sigma_master)


def sigma_difference(p):
    """OUT0 - OUT3 over their mean: the master cancels."""
    return math.sqrt(2.0) * p.sigma_output


def sigma_error(p):
    """One output's I R / V_REF - 1: the offset through the loop, and its copy error."""
    through_loop = 1.0 / (1.0 + (1.0 + 1.0 / (p.gm_follower * p.r_set)) / p.gain)
    return math.hypot(through_loop * p.sigma_vos / p.vref, sigma_copy(p))


def draw(p, count, seed):
    """Offsets and copy errors of count circuits, fixed seed.

    The outputs share the master, so their copy errors are correlated.
    """
    generator = np.random.default_rng(seed)
    vos = generator.normal(0.0, p.sigma_vos, count)
    master = generator.normal(0.0, p.sigma_master, count)
    outputs = generator.normal(0.0, p.sigma_output, (count, 4))
    return vos, outputs - master[:, np.newaxis]


def yield_pct(p, count=100_000, seed=1, limit=0.015, ratio=1.0):
    """Share of draws with every output within limit of V_REF / R, the string at ratio."""
    vos, copy = draw(p, count, seed)
    error = loop.errors(p, vos, copy, ratio=ratio)
    return 100.0 * float(np.mean(np.all(np.abs(error) <= limit, axis=1)))
