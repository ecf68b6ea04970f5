"""What the model needs at one corner, as the block benches measure it."""

from dataclasses import dataclass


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
    g_out: tuple             # S, dI_OUTk/dV_OUTk at 0.6 V (negative for a source into the pin)
    gm_i_unit: float         # 1/V, the units' gm/I, from two feeds 1% apart
    unit_area: float         # um2, W L of one unit
    units: int               # units in the master and in each output

    # op-amp input pair and its NMOS load, each at half the tail current
    gm_i_pair: float         # 1/V
    gm_i_load: float         # 1/V
    pair_area: float         # um2, W L of one pair device
    load_area: float         # um2, W L of one load device
