"""What the model needs at one corner, as the block benches measure it."""

import math
from dataclasses import dataclass, fields

from model import ModelError


@dataclass(frozen=True)
class Parameters:
    corner: str
    vref: float              # V, the bandgap tap
    r_set: float             # Ohm, R_SET at this corner

    # op-amp open loop, the follower's gate as its load
    gain: float              # A, V/V at DC
    vg0: float               # V, output with both inputs at V_REF

    # follower into R_SET, linear about I0 = V_REF / R_SET
    vgs_follower: float      # V, V_GS at I0
    gm_follower: float       # S, dI/dV_GS at I0

    # mirror alone, fed V_REF / R_SET, outputs at 0.6 V
    copy_error: tuple        # I_OUTk / I_feed - 1, OUT0 to OUT3
    g_out: tuple             # S, dI_OUTk/dV_OUTk at 0.6 V, current out of the pin, so below zero
    gm_i_unit: float         # 1/V, the units' gm/I, from two feeds 1% apart

    # seeded mismatch copies of the op-amp and of the mirror
    sigma_vos: float         # V, the op-amp's input offset
    sigma_output: float      # one output's own current error, relative
    sigma_master: float      # the master's current error, relative

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            numbers = value if isinstance(value, tuple) else (value,)
            if field.name == "corner":
                continue
            if field.name in ("copy_error", "g_out") and len(numbers) != 4:
                raise ModelError(f"{field.name} needs four outputs, got {len(numbers)}")
            for number in numbers:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ModelError(f"{field.name} = {value!r} is not a finite number")
        for name in ("vref", "r_set", "gain", "gm_follower", "gm_i_unit", "sigma_vos", "sigma_output",
                     "sigma_master"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} = {getattr(self, name)} must be above zero")
