"""The model's parameters, measured by small decks of the blocks at the run's corner."""

import functools
import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

from model import ModelError, mismatch, spice
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
DC_BENCH = ROOT / "benches" / "dc.sp"

# operating points and steps of the block decks
OUTPUT_HOLD = 0.6
OUTPUT_STEP = 0.05
TARGET_STEP = 0.01
FEED_STEP = 1.01
SERVO_TOLERANCE = 1e-3

# Mismatch copies of a block, each run with a fixed seed of its own. Expanding
# the kit's devices grows faster than the copy count, so 200 op-amps take about
# ten seconds in one run. The drawn mirror with its lane devices needs about
# 9 GB for 40 copies in one run, so its copies go in runs of 10, each seeded
# from the next number.
OPAMP_COPIES = 200
MIRROR_COPIES = 40
MIRROR_BATCH = 10
OPAMP_SEED = 11
MIRROR_SEED = 12

# a copy outside these has found another operating point; the offset's bound
# stays wide, since a slip in the pair's sizes moves every copy by tens of mV
OFFSET_BOUND = 0.1
MIN_BOUND = 0.1
COPY_BOUND = 0.05


# corner

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vref: float


def corner():
    def number(name):
        text = spice.environment(name)
        try:
            return float(text)
        except ValueError:
            raise ModelError(f"{name} = {text} is not a number") from None

    return Corner(spice.environment("SIGNOFF_CORNER"), number("SIGNOFF_VDD"), number("SIGNOFF_VREF"))


def spice_text(number):
    return f"{number:.10g}"


def run(folder, name, names, **values):
    return spice.values(spice.run(spice.deck_file(name, **values), folder, f"model_{name}"), names)


def check(condition, reason):
    if not condition:
        raise ModelError(reason)


def log_slope(low_current, high_current, low_voltage, high_voltage, what):
    """gm/I from two operating points: ln(I2/I1) over the change of the control voltage."""
    check(low_current > 0 and high_current > low_current,
          f"{what}: currents {low_current:.4g}, {high_current:.4g} A")
    step = high_voltage - low_voltage
    check(step > 0, f"{what}: control voltage moved {step:.3g} V for more current")
    return math.log(high_current / low_current) / step


# mirror alone, fed through the follower into R_SET

# The same deck gives the follower's figures: its drain sits on MIN as in the IP.

@dataclass(frozen=True)
class FollowerFigures:
    r_set: float
    vgs: float
    gm: float


@dataclass(frozen=True)
class MirrorFigures:
    feed: float
    copy_error: tuple
    g_out: tuple
    gm_i_unit: float
    min_voltage: float
    follower: FollowerFigures


def mirror_figures(folder, here):
    names = ["feed", "feed_vr", "feed_vset", "feed_vg", "min_v",
             "feed_high", "feed_vr_high", "feed_vg_high", "min_v_high"]
    names += [f"out{k}{end}" for k in range(4) for end in ("", "_low", "_high")]
    found = run(folder, "mirror", names, hold=spice_text(OUTPUT_HOLD),
                low=spice_text(OUTPUT_HOLD - OUTPUT_STEP), high=spice_text(OUTPUT_HOLD + OUTPUT_STEP),
                vset_high=spice_text(FEED_STEP * here.vref))
    return mirror_from_values(found, here.vdd)


def mirror_from_values(found, vdd):
    check(abs(found["feed_vr"] - found["feed_vset"]) <= SERVO_TOLERANCE,
          f"mirror feed servo left the resistor at {found['feed_vr']:.4f} V")
    feed = found["feed"]
    check(feed > 0, "mirror feed current is not positive")
    copy_error = tuple(found[f"out{k}"] / feed - 1.0 for k in range(4))
    g_out = tuple((found[f"out{k}_high"] - found[f"out{k}_low"]) / (2 * OUTPUT_STEP) for k in range(4))
    gm_i = log_slope(feed, found["feed_high"], vdd - found["min_v"], vdd - found["min_v_high"], "mirror units")
    return MirrorFigures(feed, copy_error, g_out, gm_i, found["min_v"], follower_from_values(found))


def follower_from_values(found):
    """R_SET, V_GS and gm of the follower from the feed's two operating points."""
    current, current_high = found["feed"], found["feed_high"]
    check(current > 0 and current_high > current, "follower current did not rise with its gate")
    vgs = found["feed_vg"] - found["feed_vr"]
    vgs_high = found["feed_vg_high"] - found["feed_vr_high"]
    check(vgs_high > vgs, "follower V_GS did not rise with its current")
    return FollowerFigures(found["feed_vr"] / current, vgs, (current_high - current) / (vgs_high - vgs))


# op-amp open loop

# With A near 75 dB the output at exactly balanced inputs may sit near a rail,
# so gain and vg0 are a line through the output that the loop needs (V_REF +
# V_GS of the follower). V_R = V_REF + V_os - (V_G - V_G0) / A is then exact
# there. INP is held at V_REF as in akb_core, and a servo moves INN, the
# inverting input, until the output sits at the target.

@dataclass(frozen=True)
class OpampFigures:
    gain: float
    vg0: float
    vbp: float


def opamp_figures(folder, here, drain, target):
    names = ["amp_out", "amp_inn", "amp_supply", "amp_vbp", "amp_out_low", "amp_inn_low",
             "amp_out_high", "amp_inn_high"]
    found = run(folder, "opamp", names, drain=spice_text(drain), target=spice_text(target),
                low=spice_text(target - TARGET_STEP), high=spice_text(target + TARGET_STEP))
    return opamp_from_values(found, here.vref, target)


def opamp_from_values(found, vref, target):
    check(abs(found["amp_out"] - target) <= SERVO_TOLERANCE,
          f"op-amp output reached {found['amp_out']:.4f} V, not {target:.4f} V")
    step = found["amp_inn_high"] - found["amp_inn_low"]
    check(step != 0, "op-amp input did not move")
    gain = -(found["amp_out_high"] - found["amp_out_low"]) / step
    check(gain > 1, f"op-amp gain {gain:.4g} from INP - INN to OUT")
    check(found["amp_supply"] > 0, "op-amp supply current is not positive")
    vg0 = found["amp_out"] - gain * (vref - found["amp_inn"])
    return OpampFigures(gain, vg0, found["amp_vbp"])


# mismatch copies

def seeded(output, seed, what):
    """The seed that ngspice reports must be the deck's own, or the header's won."""
    found = spice.values(output, ["seed"])["seed"]
    check(found == seed, f"{what}: ngspice drew with seed {found:g}, not {seed}")


def opamp_offsets(folder, here, vbp, target, copies=OPAMP_COPIES, seed=OPAMP_SEED):
    """INN - INP of each copy, in V, with the output held at target."""
    lines = [f"X{k} inp inn{k} out{k} vbp level vdd 0 opamp_copy" for k in range(copies)]
    prints = [f"let vos{k} = v(inn{k}) - v(inp)\nprint vos{k}" for k in range(copies)]
    text = spice.deck_file("opamp_mismatch", seed=seed, vbp=spice_text(vbp),
                           level=spice_text(here.vref - target), copies="\n".join(lines),
                           prints="\n".join(prints))
    output = spice.run(text, folder, "model_opamp_mismatch")
    seeded(output, seed, "op-amp copies")
    found = spice.values(output, [f"vos{k}" for k in range(copies)])
    offsets = [found[f"vos{k}"] for k in range(copies)]
    worst = max(offsets, key=abs)
    check(abs(worst) <= OFFSET_BOUND, f"an op-amp copy settled {1e3 * worst:.3g} mV off its input")
    return offsets


def mirror_copies(folder, mirror, copies=MIRROR_COPIES, seed=MIRROR_SEED):
    """Each copy's four I_OUTk / I_feed - 1 at the nominal feed."""
    errors = []
    for batch, first in enumerate(range(0, copies, MIRROR_BATCH)):
        count = min(MIRROR_BATCH, copies - first)
        suffix = f"_{batch}" if batch else ""
        errors += mirror_batch(folder, mirror, count, seed + batch, "model_mirror_mismatch" + suffix)
    return errors


def mirror_batch(folder, mirror, copies, seed, run_name):
    lines = []
    for k in range(copies):
        lines.append(f"X{k} min{k} out{k}_0 out{k}_1 out{k}_2 out{k}_3 hold vdd 0 mirror_copy")
        # without a start near the nominal MIN, ngspice finds MIN hundreds of volts below ground
        lines.append(f".nodeset v(min{k})={spice_text(mirror.min_voltage)}")
    prints = []
    for k in range(copies):
        outputs = [f"copy{k}_{j}" for j in range(4)]
        prints += [f"let {name} = i(v.x{k}.vo{j})" for j, name in enumerate(outputs)]
        prints += [f"let min{k} = v(min{k})", f"print min{k} {' '.join(outputs)}"]
    text = spice.deck_file("mirror_mismatch", seed=seed, feed=spice_text(mirror.feed),
                           hold=spice_text(OUTPUT_HOLD), copies="\n".join(lines), prints="\n".join(prints))
    output = spice.run(text, folder, run_name)
    seeded(output, seed, "mirror copies")
    names = [f"min{k}" for k in range(copies)] + [f"copy{k}_{j}" for k in range(copies) for j in range(4)]
    found = spice.values(output, names)
    errors = [[found[f"copy{k}_{j}"] / mirror.feed - 1.0 for j in range(4)] for k in range(copies)]
    voltages = [found[f"min{k}"] for k in range(copies)]
    check(max(abs(voltage - mirror.min_voltage) for voltage in voltages) <= MIN_BOUND,
          "a mirror copy's MIN is far from the nominal")
    check(max(abs(error) for row in errors for error in row) <= COPY_BOUND,
          "a mirror copy's output is far from its feed")
    return errors


# all parameters

def measure_parameters(folder):
    here = corner()
    mirror = mirror_figures(folder, here)
    follower = mirror.follower
    target = here.vref + follower.vgs
    opamp = opamp_figures(folder, here, mirror.min_voltage, target)

    sigma_vos = mismatch.offset_sigma(opamp_offsets(folder, here, opamp.vbp, target))
    sigma_output, sigma_master = mismatch.mirror_sigmas(mirror_copies(folder, mirror))

    return Parameters(
        corner=here.name,
        vref=here.vref,
        r_set=follower.r_set,
        gain=opamp.gain,
        vg0=opamp.vg0,
        vgs_follower=follower.vgs,
        gm_follower=follower.gm,
        copy_error=mirror.copy_error,
        g_out=mirror.g_out,
        gm_i_unit=mirror.gm_i_unit,
        sigma_vos=sigma_vos,
        sigma_output=sigma_output,
        sigma_master=sigma_master,
    )


# the transistors

@functools.cache
def load_measure():
    spec = importlib.util.spec_from_file_location("bench_measure", ROOT / "benches" / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_deck(path):
    """Title and body of a bench deck, without its own includes and .end."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not lines:
        raise ModelError(f"{path} is empty")
    body = [line for line in lines[1:]
            if not line.strip().lower().startswith(".include") and line.strip().lower() != ".end"]
    return lines[0], "\n".join(body)


def dc_errors(path):
    """I_OUTk R / V_REF - 1 from the dc deck's table, R from its replica resistor."""
    measure = load_measure()
    try:
        table = measure.read_table(str(path))
        outputs = [current[-1] for current in measure.output_currents(table)]
        replica = measure.replica_current(table)[-1]
    except measure.MeasureError as error:
        raise ModelError(f"dc deck: {error}") from None
    return [output / replica - 1.0 for output in outputs]


def transistor_errors(folder):
    title, body = bench_deck(DC_BENCH)
    table = Path(folder) / "dc.txt"
    table.unlink(missing_ok=True)
    spice.run(spice.deck(title, body), folder, "model_dc")
    return dc_errors(table)
