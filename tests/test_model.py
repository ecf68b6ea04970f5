"""Known answers for the model's equations, mismatch and noise."""

import math
import os
import sys

import numpy as np
import pytest
from scipy import integrate, stats

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import ModelError, blocks, loop, mismatch, noise  # noqa: E402
from model.parameters import Parameters  # noqa: E402


def parameters(**changes):
    values = dict(
        corner="case", vref=0.3, r_set=15e3, gain=1e9, vg0=0.9, vgs_follower=0.6, gm_follower=1e6,
        copy_error=(0.0, 0.0, 0.0, 0.0), g_out=(0.0, 0.0, 0.0, 0.0),
        gm_i_unit=5.0, sigma_vos=0.6e-3, sigma_output=1.7e-3, sigma_master=1.5e-3,
    )
    values.update(changes)
    return Parameters(**values)


# loop equation

def test_in_loop_offset_counts_the_gain_once():
    # A = 126 and V_R 2.7 mV above V_REF: the output needs 0.9027 V, which
    # is 126 x 2.7 mV below V_G0. The error is 2.7 / 300 = 0.9%, not the
    # 0.16% of a model that applies 1 - 1/(1 + A) on top, nor twice 0.9%.
    p = parameters(gain=126.0, vg0=0.9027 + 126 * 0.0027)
    assert loop.solve_vr(p) == pytest.approx(0.3027, abs=1e-9)
    assert loop.errors(p) == pytest.approx([0.009] * 4, abs=1e-8)


def test_worked_loop_with_follower_slope():
    # gm_f R = 1.5, A = 100, V_os = 1 mV, V_GS,f = 0.7 V at 20 uA, V_G0 = 1 V:
    # V_R = (0.301 + 0.005) / (1 + (1 + 1/1.5) / 100) = 0.306 / 1.0166667
    p = parameters(gain=100.0, vg0=1.0, vgs_follower=0.7, gm_follower=1e-4)
    vr = loop.solve_vr(p, vos=0.001)
    assert vr == pytest.approx(0.306 / (1.0 + (1.0 + 1.0 / 1.5) / 100.0), rel=1e-12)
    assert vr == pytest.approx(0.30098361, abs=1e-8)

    # both equations hold at the answer
    vg = loop.opamp_output(p, vr)
    assert vg == pytest.approx(vr + 0.7 + (vr / 15e3 - 20e-6) / 1e-4, abs=1e-12)
    assert vr == pytest.approx(0.3 + 0.001 - (vg - 1.0) / 100.0, abs=1e-12)


def test_offset_sign_raises_the_currents():
    p = parameters()
    up = loop.errors(p, vos=0.003)
    down = loop.errors(p, vos=-0.003)
    assert up == pytest.approx([0.01] * 4, abs=1e-8)
    assert down == pytest.approx([-0.01] * 4, abs=1e-8)


def test_copy_error_and_output_conductance():
    p = parameters(copy_error=(0.001, -0.002, 0.0, 0.0005), g_out=(-2e-9,) * 4)
    at_hold = loop.errors(p)
    assert at_hold == pytest.approx([0.001, -0.002, 0.0, 0.0005], abs=1e-9)

    # 0.35 V above the hold, 2 nS takes 0.7 nA, 3.5e-5 of 20 uA
    at_top = loop.errors(p, v_out=0.95)
    assert at_top == pytest.approx(at_hold - 3.5e-5, abs=1e-9)


def test_draws_broadcast_over_outputs():
    p = parameters()
    vos = np.array([0.0, 0.003])
    copy = np.array([[0.0, 0.0, 0.0, 0.0], [0.001, 0.0, 0.0, -0.001]])
    error = loop.errors(p, vos, copy)
    assert error.shape == (2, 4)
    assert error[1] == pytest.approx([1.01 * 1.001 - 1, 0.01, 0.01, 1.01 * 0.999 - 1], abs=1e-8)


# parameters

@pytest.mark.parametrize("changes", [
    {"gain": float("nan")},
    {"r_set": 0.0},
    {"copy_error": (0.0, 0.0, 0.0)},
    {"g_out": (0.0, 0.0, float("inf"), 0.0)},
    {"gm_i_unit": "5"},
    {"sigma_vos": 0.0},
    {"sigma_master": -1e-3},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ModelError):
        parameters(**changes)


# mismatch

def test_offset_sigma_known_answer():
    assert mismatch.offset_sigma([1e-3, -1e-3, 1e-3, -1e-3]) == pytest.approx(math.sqrt(4.0 / 3.0) * 1e-3)


@pytest.mark.parametrize("offsets", [[0.3e-3] * 5, [1e-3, -1e-3], [1e-3, float("nan"), 0.0], []])
def test_offset_sigma_refuses_too_few_equal_or_garbled_copies(offsets):
    with pytest.raises(ModelError):
        mismatch.offset_sigma(offsets)


def test_mirror_sigmas_known_answer():
    # rows: own spread +-a about a common shift of +b, -b and 0
    a, b = 3e-3, 4e-3
    errors = [[b + a, b - a, b + a, b - a], [-b - a, -b + a, -b - a, -b + a], [0.0] * 4]
    own, master = mismatch.mirror_sigmas(errors)
    assert own == pytest.approx(a * math.sqrt(4.0 / 3.0))
    assert master == pytest.approx(math.sqrt(b ** 2 - a ** 2 / 3.0))


def test_mirror_sigmas_ignore_the_nominal_copy_error():
    errors = np.array([[1e-3, -1e-3, 1e-3, -1e-3], [-1e-3, 1e-3, -1e-3, 1e-3], [2e-3] * 4, [-2e-3] * 4])
    shifted = errors + np.array([5e-3, -2e-3, 0.0, 1e-3])
    assert mismatch.mirror_sigmas(shifted) == pytest.approx(mismatch.mirror_sigmas(errors))


@pytest.mark.parametrize("own, master", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_mirror_sigmas_tell_own_from_master(own, master):
    # the model's own draws, read back: unequal sigmas in both orders
    p = parameters(sigma_output=own, sigma_master=master)
    _, copy = mismatch.draw(p, 20_000, seed=3)
    found = mismatch.mirror_sigmas(copy)
    assert found == pytest.approx((own, master), rel=0.03)


@pytest.mark.parametrize("errors", [
    [[1e-3, -1e-3, 0.0, 0.0]] * 2,
    [[1e-3, -1e-3, 0.0]] * 5,
    [[1e-3, -1e-3, 0.0, float("inf")], [0.0] * 4, [1e-3] * 4],
    [[2e-3] * 4, [-2e-3] * 4, [0.0] * 4],
    [[1e-3, -1e-3, 1e-3, -1e-3], [-1e-3, 1e-3, -1e-3, 1e-3], [0.0] * 4],
])
def test_mirror_sigmas_refuse_garbled_or_untellable_copies(errors):
    with pytest.raises(ModelError):
        mismatch.mirror_sigmas(errors)


def test_sigmas_carried_to_the_outputs():
    p = parameters(sigma_output=3e-3, sigma_master=4e-3)
    assert mismatch.sigma_copy(p) == pytest.approx(5e-3)
    assert mismatch.sigma_difference(p) == pytest.approx(math.sqrt(2.0) * 3e-3)


def test_gm_over_i_on_synthetic_tables():
    # exponential: gm/I = 1 / (n V_t) exactly, here 25 /V
    vgs = 0.5
    current = 1e-6 * math.exp(vgs / 0.04)
    vgs_high = vgs + 0.04 * math.log(1.01)
    assert blocks.log_slope(current, 1.01 * current, vgs, vgs_high, "case") == pytest.approx(25.0, rel=1e-9)

    # square law: gm/I = 2 / V_ov, and 1% steps read it within 0.3%
    overdrive = np.linspace(0.1, 0.4, 3001)
    table = 1e-4 * overdrive ** 2
    low = 1000
    high = int(np.searchsorted(table, 1.01 * table[low]))
    estimate = blocks.log_slope(table[low], table[high], overdrive[low], overdrive[high], "case")
    assert estimate == pytest.approx(2.0 / overdrive[low], rel=3e-3)

    with pytest.raises(ModelError):
        blocks.log_slope(1e-6, 1.01e-6, 0.5, 0.5, "case")


def test_sigma_of_one_output_error():
    # huge gain: the offset's share is sigma_os / V_REF
    p = parameters()
    expected = math.hypot(0.6e-3 / 0.3, math.hypot(1.7e-3, 1.5e-3))
    assert mismatch.sigma_error(p) == pytest.approx(expected, rel=1e-6)

    # A = 100 and gm_f R = 1.5 scale the offset's share by 1 / (1 + (1 + 1/1.5) / 100)
    p = parameters(gain=100.0, gm_follower=1e-4, sigma_output=1e-12, sigma_master=1e-12)
    share = 0.6e-3 / 0.3 / (1.0 + (1.0 + 1.0 / 1.5) / 100.0)
    assert mismatch.sigma_error(p) == pytest.approx(share, rel=1e-9)


def test_yield_with_offset_alone():
    # no mirror mismatch and a huge gain: the error is V_os / V_REF, and the
    # yield is P(|V_os| <= 4.5 mV)
    p = parameters(sigma_vos=2.2e-3, sigma_output=1e-12, sigma_master=1e-12)
    expected = 100.0 * math.erf(0.0045 / (2.2e-3 * math.sqrt(2.0)))
    assert 90.0 < expected < 99.0
    assert mismatch.yield_pct(p, count=100_000, seed=1) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("own, master", [(6e-3, 3e-3), (3e-3, 6e-3)])
def test_yield_with_copy_error_alone(own, master):
    # every output shares the master's draw m:
    # P = E_m[(Phi((L + m) / s) - Phi((m - L) / s))^4]
    p = parameters(sigma_vos=1e-12, sigma_output=own, sigma_master=master)
    limit = 0.015

    def integrand(m):
        inside = stats.norm.cdf((limit + m) / own) - stats.norm.cdf((m - limit) / own)
        return stats.norm.pdf(m / master) / master * inside ** 4

    expected = 100.0 * integrate.quad(integrand, -8 * master, 8 * master)[0]
    assert 80.0 < expected < 99.5
    assert mismatch.yield_pct(p, count=100_000, seed=1) == pytest.approx(expected, abs=0.4)


def test_yield_is_fixed_by_its_seed():
    p = parameters(sigma_vos=2.2e-3)
    assert mismatch.yield_pct(p, count=20_000, seed=7) == mismatch.yield_pct(p, count=20_000, seed=7)


# noise

def test_flat_and_flicker_densities():
    frequency = np.geomspace(1.0, 1e9, 400)
    flat = np.full_like(frequency, 1e-12)
    assert noise.rms(frequency, flat) == pytest.approx(1e-12 * math.sqrt(100e6 - 10.0), rel=1e-3)

    # density^2 = K / f integrates to K ln(high / low)
    flicker = np.sqrt(1e-20 / frequency)
    assert noise.rms(frequency, flicker) == pytest.approx(math.sqrt(1e-20 * math.log(1e7)), rel=1e-3)


@pytest.mark.parametrize("frequency, density", [
    (np.geomspace(100.0, 1e9, 50), np.full(50, 1e-12)),
    (np.geomspace(1.0, 1e9, 50), np.full(49, 1e-12)),
    (np.geomspace(1.0, 1e9, 50), np.r_[np.full(49, 1e-12), np.nan]),
    (np.geomspace(1.0, 1e9, 50)[::-1], np.full(50, 1e-12)),
    (np.geomspace(1.0, 1e9, 50), np.zeros(50)),
])
def test_bad_noise_tables_fail(frequency, density):
    with pytest.raises(ModelError):
        noise.rms(frequency, density)
