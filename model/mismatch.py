"""Device mismatch carried to the op-amp's offset and the outputs' copy error."""

import math

import numpy as np

from model import loop

# sigma(V_T) of one device times sqrt(W L), V um; the kit's models have no beta mismatch
COEFFICIENT = {
    "pfet_01v8_lvt": 10.89e-3,
    "nfet_01v8_lvt": 5.46e-3,
    "nfet_01v8": 3.36e-3,
    "pfet_01v8": 5.86e-3,
}
PAIR = "pfet_01v8_lvt"
LOAD = "nfet_01v8_lvt"
UNIT = "pfet_01v8_lvt"


def sigma_vt(device, area):
    return COEFFICIENT[device] / math.sqrt(area)


def sigma_offset(p):
    """Input offset of the op-amp: both pair devices, and both load devices
    referred to the input by gm_load / gm_pair at the same current."""
    pair = sigma_vt(PAIR, p.pair_area)
    load = sigma_vt(LOAD, p.load_area) * p.gm_i_load / p.gm_i_pair
    return math.sqrt(2.0 * pair ** 2 + 2.0 * load ** 2)


def sigma_array(p):
    """Relative current error of one mirror device of p.units units."""
    return p.gm_i_unit * sigma_vt(UNIT, p.unit_area) / math.sqrt(p.units)


def sigma_copy(p):
    """One output against the master."""
    return math.sqrt(2.0) * sigma_array(p)


def sigma_error(p):
    """One output's I R / V_REF - 1: the offset through the loop, and its copy error."""
    through_loop = 1.0 / (1.0 + (1.0 + 1.0 / (p.gm_follower * p.r_set)) / p.gain)
    return math.hypot(through_loop * sigma_offset(p) / p.vref, sigma_copy(p))


def draw(p, count, seed):
    """Offsets and copy errors of count circuits, fixed seed.

    The outputs share the master, so their copy errors are correlated.
    """
    generator = np.random.default_rng(seed)
    vos = generator.normal(0.0, sigma_offset(p), count)
    master = generator.normal(0.0, sigma_array(p), count)
    outputs = generator.normal(0.0, sigma_array(p), (count, 4))
    return vos, outputs - master[:, np.newaxis]


def yield_pct(p, count=100_000, seed=1, limit=0.015):
    """Share of draws with every output within limit of V_REF / R."""
    vos, copy = draw(p, count, seed)
    error = loop.errors(p, vos, copy)
    return 100.0 * float(np.mean(np.all(np.abs(error) <= limit, axis=1)))
