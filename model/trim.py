"""The trim string's codes and the production trim at wafer sort.

    R_c = rho_c R             the string from tap c to VSS, over the replica R
    c = argmin | (1 + e_0) rho_8 / rho_c - 1 |

e_0 is OUT0's error against the nominal V_REF at the reset code, with the
tap's own error in it, as the tester measures it. The code written is the
one whose resistance brings OUT0 closest to V_REF / R.
"""

from pathlib import Path

import numpy as np

from model import ModelError, blocks, loop, mismatch, spice

RTRIM_BENCH = blocks.ROOT / "benches" / "rtrim.sp"
CODES = 16
RESET_CODE = 8
TAP_ERROR = 0.03
TAP_SEED = 3


def ratios_from_table(table):
    """rho_c of every code, from the rtrim bench's table."""
    measure = blocks.load_measure()
    try:
        _, codes, replica = measure.rtrim_resistances(table)
    except measure.MeasureError as error:
        raise ModelError(f"rtrim deck: {error}") from None
    if len(codes) != CODES:
        raise ModelError(f"rtrim deck: {len(codes)} codes")
    if np.any(np.diff(codes) >= 0):
        raise ModelError("the string's resistance does not fall with every code")
    return tuple(codes / replica)


def ratios(folder):
    """rho_c at the run's corner, from the rtrim bench's own deck."""
    title, body = blocks.bench_deck(RTRIM_BENCH)
    path = Path(folder) / "rtrim.txt"
    path.unlink(missing_ok=True)
    spice.run(spice.deck(title, body), folder, "model_rtrim")
    return ratios_from_table(blocks.load_measure().read_table(str(path)))


def steps_pct(ratios):
    """Each code's rise of current over the code below it, in %."""
    return blocks.load_measure().code_steps_pct(1.0 / np.asarray(ratios, dtype=float))


def pick_codes(reset_error, ratios):
    """The code written for each measured OUT0 error at the reset code."""
    ratios = np.asarray(ratios, dtype=float)
    predicted = (1.0 + np.asarray(reset_error)[..., np.newaxis]) * ratios[RESET_CODE] / ratios - 1.0
    return np.argmin(np.abs(predicted), axis=-1)


def trimmed(p, ratios, count=100_000, seed=1, tap_error=TAP_ERROR, limit=0.015):
    """Yield in % of draws with every output within limit of V_REF / R after
    trim, and the worst |OUT0 error| after trim in %, for a tap error spread
    evenly over +-tap_error."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (CODES,):
        raise ModelError(f"expected {CODES} code ratios")
    vos, copy = mismatch.draw(p, count, seed)
    tap = np.random.default_rng(TAP_SEED).uniform(-tap_error, tap_error, count)
    vref = p.vref * (1.0 + tap)

    reset = loop.errors(p, vos, copy, ratio=np.full(count, ratios[RESET_CODE]), vref=vref)
    codes = pick_codes(reset[:, 0], ratios)
    after = loop.errors(p, vos, copy, ratio=ratios[codes], vref=vref)
    good = np.all(np.abs(after) <= limit, axis=1)
    return 100.0 * float(np.mean(good)), 100.0 * float(np.max(np.abs(after[:, 0])))
