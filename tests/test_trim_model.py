"""Known answers for the trim's code table and the production trim in the model."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import ModelError, loop, trim  # noqa: E402
from test_model import parameters as typed_parameters  # noqa: E402


def parameters(**changes):
    """The typed parameters of the model's tests, with mismatch too small to matter."""
    values = dict(sigma_vos=1e-9, sigma_output=1e-9, sigma_master=1e-9)
    values.update(changes)
    return typed_parameters(**values)


# 0.5% of current a code, code 8 on the replica
RATIOS = tuple(1.005 ** (8 - k) for k in range(16))


def test_string_at_a_code_sets_the_current():
    p = parameters()
    assert loop.errors(p, ratio=RATIOS[8]) == pytest.approx([0.0] * 4, abs=1e-9)
    assert loop.errors(p, ratio=RATIOS[0]) == pytest.approx([1.005 ** -8 - 1] * 4, abs=1e-9)
    # a tap 3% high moves every output by 3% at the reset code
    assert loop.errors(p, ratio=1.0, vref=0.309) == pytest.approx([0.03] * 4, abs=1e-9)


def test_steps_from_ratios():
    assert trim.steps_pct(RATIOS) == pytest.approx([0.5] * 15, rel=1e-9)


def test_picked_code_brings_out0_closest():
    # 1% low at reset: two codes up gives 1.005^2 x 0.99 = 0.99998
    assert trim.pick_codes(np.array([-0.01]), RATIOS)[0] == 10
    assert trim.pick_codes(np.array([0.0]), RATIOS)[0] == 8
    # beyond the range the end code is written
    assert trim.pick_codes(np.array([0.2]), RATIOS)[0] == 0


def test_trim_residual_is_half_a_step_without_mismatch():
    yield_pct, residual = trim.trimmed(parameters(), RATIOS, count=20_000, tap_error=0.03)
    assert yield_pct == pytest.approx(100.0)
    assert residual <= 0.25 + 1e-6
    assert residual > 0.2


def test_tap_error_beyond_the_range_is_not_trimmed():
    # +-8% of tap error: the codes move the current -4% to +3.5%, so with the
    # 1.5% limit only taps from -5% to +5.5% end good, 10.5 of 16 points
    yield_pct, residual = trim.trimmed(parameters(), RATIOS, count=20_000, tap_error=0.08)
    assert yield_pct == pytest.approx(100.0 * 10.5 / 16, abs=1.5)
    assert residual > 3.0


def rtrim_table(resistances, replica=15e3, vref=0.3):
    """The rtrim bench's table with each string's tap servoed to vref."""
    table = {"v(vref)": np.array([vref]), "i(vrep)": np.array([-vref / replica]),
             "i(vp_tie)": np.array([vref / resistances[8]]), "v(sense_tie)": np.array([vref])}
    for k, resistance in enumerate(resistances):
        table[f"i(vp{k})"] = np.array([vref / resistance])
        table[f"v(sense{k})"] = np.array([vref])
        table[f"v(p{k})"] = np.array([vref * 1.05])
    return table


def test_ratios_from_the_rtrim_table():
    resistances = [15e3 * ratio for ratio in RATIOS]
    assert trim.ratios_from_table(rtrim_table(resistances)) == pytest.approx(RATIOS)
    resistances[9] = resistances[8]
    with pytest.raises(ModelError):
        trim.ratios_from_table(rtrim_table(resistances))


def test_wrong_table_size_is_an_error():
    with pytest.raises(ModelError):
        trim.trimmed(parameters(), RATIOS[:15], count=1000)
