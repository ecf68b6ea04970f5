"""The reference loop at one corner: where V_R settles and what each output carries.

    V_G = V_R + V_GS,f(I)             I = V_R / R_c, the follower's current
    V_R = V_REF + V_os - (V_G - V_G0) / A
    I_k = V_R / R_c (1 + e_k) + g_out,k (V_k - 0.6 V)
    R_c = rho_c R                     the trim string at code c

R is the replica that the benches measure with, so every error is taken
against V_REF / R, and rho_c is the string's resistance at code c over it
(near 1 at the reset code).

The finite gain enters once, through V_G - V_G0. An offset measured inside
the closed loop already holds it, so V_os here is the op-amp's own input
offset (mismatch) and never an in-loop figure.
"""

import numpy as np

HELD = 0.6


def follower_vgs(p, current):
    """V_GS,f(I), linear about the reference current."""
    return p.vgs_follower + (current - p.vref / p.r_set) / p.gm_follower


def solve_vr(p, vos=0.0, ratio=1.0, vref=None):
    """V_R from the two loop equations; vos, ratio and vref may be arrays of draws.

    With V_GS,f linear in I they are linear in V_R:
    V_R (1 + (1 + 1 / (gm_f R_c)) / A) = V_REF + V_os - (V_GS,f(0) - V_G0) / A
    """
    vref = p.vref if vref is None else np.asarray(vref)
    vgs_at_zero = follower_vgs(p, 0.0)
    slope = 1.0 + 1.0 / (p.gm_follower * p.r_set * np.asarray(ratio))
    return (vref + np.asarray(vos) - (vgs_at_zero - p.vg0) / p.gain) / (1.0 + slope / p.gain)


def opamp_output(p, vr):
    return vr + follower_vgs(p, vr / p.r_set)


def output_currents(p, vos=0.0, mismatch=None, v_out=HELD, ratio=1.0, vref=None):
    """I_k of OUT0 to OUT3; mismatch adds to the copy error, shape (..., 4)."""
    vr = np.asarray(solve_vr(p, vos, ratio, vref))[..., np.newaxis]
    resistance = p.r_set * np.asarray(ratio)[..., np.newaxis]
    copy = np.asarray(p.copy_error)
    if mismatch is not None:
        copy = copy + np.asarray(mismatch)
    return vr / resistance * (1.0 + copy) + np.asarray(p.g_out) * (np.asarray(v_out) - HELD)


def errors(p, vos=0.0, mismatch=None, v_out=HELD, ratio=1.0, vref=None):
    """I_k R / V_REF - 1 of each output, against the nominal V_REF of p."""
    return output_currents(p, vos, mismatch, v_out, ratio, vref) * p.r_set / p.vref - 1.0
