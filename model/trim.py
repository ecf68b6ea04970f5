"""The trim string's codes and the production trim at wafer sort.

    R_c = rho_c R             the string from tap c to VSS, over the replica R
    c = argmin | (1 + e_0) rho_8 / rho_c - 1 |

e_0 is OUT0's error against the nominal V_REF at the reset code, with the
tap's own error in it, as the tester measures it. The code written is the
one whose resistance brings OUT0 closest to V_REF / R.
"""

import numpy as np

from model import ModelError, loop, mismatch, spice

CODES = 16
RESET_CODE = 8
TAP_ERROR = 0.03
TAP_SEED = 3


def ratios_deck(here, r_nominal=15e3):
    selects = "\n".join(f"Vs{k} s{k} 0 0" for k in range(CODES))
    steps = []
    for k in range(CODES):
        steps += [f"alter vs{k} = {here.vdd:.10g}", "op", f"let r{k} = v(sense) / {here.vref / r_nominal:.10g}",
                  f"let rep{k} = -{here.vref:.10g} / i(vrep)", f"print r{k} rep{k}", f"alter vs{k} = 0"]
    return spice.deck_file("rtrim", feed=f"{here.vref / r_nominal:.10g}", selects=selects, codes="\n".join(steps))


def ratios_from_values(found):
    """rho_c of every code, from the string's and the replica's resistances."""
    ratios = []
    for k in range(CODES):
        string, replica = found[f"r{k}"], found[f"rep{k}"]
        if string <= 0 or replica <= 0:
            raise ModelError(f"code {k}: string {string:.4g} Ohm, replica {replica:.4g} Ohm")
        ratios.append(string / replica)
    steps = -np.diff(ratios)
    if np.any(steps <= 0):
        raise ModelError("the string's resistance does not fall with every code")
    return tuple(ratios)


def ratios(folder, here):
    names = [f"{kind}{k}" for k in range(CODES) for kind in ("r", "rep")]
    output = spice.run(ratios_deck(here), folder, "model_rtrim")
    return ratios_from_values(spice.values(output, names))


def steps_pct(ratios):
    """Each code's rise of current over the code below it, in %."""
    ratios = np.asarray(ratios, dtype=float)
    return 100.0 * (ratios[:-1] / ratios[1:] - 1.0)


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
