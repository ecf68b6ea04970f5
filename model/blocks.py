"""The model's parameters, measured by small decks of the blocks at the run's corner."""

import functools
import importlib.util
import math
import re
from dataclasses import dataclass
from pathlib import Path

from model import ModelError, spice
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
DC_BENCH = ROOT / "benches" / "dc.sp"

# operating points and steps of the block decks
OUTPUT_HOLD = 0.6
OUTPUT_STEP = 0.05
TARGET_STEP = 0.01
FEED_STEP = 1.01
SERVO_TOLERANCE = 1e-3

# The block decks hold these tolerances because gm/I and g_out come from
# differences of 1e-4 to 1e-6 of a node voltage or current.
PRECISION = ".options reltol=1e-7 abstol=1e-16 vntol=1e-10"


# netlists

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: dict
    text: str

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def bulk(self):
        return self.nodes[3]

    @property
    def channel(self):
        return {self.nodes[0], self.nodes[2]}

    def size(self, key):
        if key not in self.parameters:
            raise ModelError(f"{self.name} has no {key}")
        return spice_number(self.parameters[key])


def netlist_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ModelError("netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def is_mos(line):
    positional = [token for token in re.sub(r"\s*=\s*", "=", line).split() if "=" not in token]
    return "fet" in positional[-1].lower()


def parse_device(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if len(positional) != 6:
        raise ModelError(f"cannot read a MOS device from: {line}")
    parameters = {}
    for token in named:
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    name, drain, gate, source, bulk, model = positional
    nodes = tuple(node.lower() for node in (drain, gate, source, bulk))
    return Device(name, nodes, model.lower(), parameters, " ".join(named))


def subcircuit(path, cell):
    """Ports and MOS devices of one .subckt in a netlist, node names in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read netlist {path}: {error}") from None
    ports = None
    ended = False
    devices = []
    for line in netlist_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                ports = [port.lower() for port in tokens[2:] if "=" not in port]
        elif keyword.startswith(".ends"):
            ended = True
            break
        elif keyword[0] in "xm" and is_mos(line):
            devices.append(parse_device(line))
    if ports is None:
        raise ModelError(f"no subcircuit {cell} in {path}")
    if not ended:
        raise ModelError(f"{cell} in {path} has no .ends")
    if not devices:
        raise ModelError(f"no MOS devices in {cell} in {path}")
    return ports, devices


def only(devices, what):
    if len(devices) != 1:
        raise ModelError(f"expected one {what}, found {len(devices)}")
    return devices[0]


@dataclass(frozen=True)
class MirrorUnits:
    count: int
    width: float
    length: float


def mirror_units(path):
    """The master's units, whether the mirror is the schematic or extracted.

    Extraction renumbers the devices and may swap drain and source, so the
    master's drain net is found as the one that its cascode joins to MIN.
    """
    ports, devices = subcircuit(path, "akb_mirror")
    if len(ports) != 7:
        raise ModelError(f"akb_mirror has {len(ports)} ports, expected 7")
    gate, supply = ports[0], ports[5]

    drains = {net for device in devices if device.gate != gate and gate in device.channel
              for net in device.channel - {gate}}
    if len(drains) != 1:
        raise ModelError(f"cannot tell the master's drain net from {sorted(drains)}")
    drain = drains.pop()

    units = [device for device in devices if device.gate == gate and device.channel == {drain, supply}]
    if not units:
        raise ModelError(f"no master units on net {drain}")
    for unit in units:
        if "m" in unit.parameters and unit.size("m") != 1:
            raise ModelError(f"{unit.name} has m = {unit.parameters['m']}, "
                             "one mismatch draw for several units")
    sizes = {(unit.size("w"), unit.size("l")) for unit in units}
    if len(sizes) != 1:
        raise ModelError(f"master units differ in size: {sorted(sizes)}")
    width, length = sizes.pop()
    return MirrorUnits(len(units), width, length)


@dataclass(frozen=True)
class OpampDevices:
    pair: Device
    partner: Device      # the pair device on INP
    load: Device
    pair_bulk: str       # where the pair's body sits: "source", "vdd" or "vss"
    load_bulk: str
    tail_units: int
    bias_units: int


def bulk_role(device, source, supply, ground):
    if device.bulk == source:
        return "source"
    if device.bulk == supply:
        return "vdd"
    if device.bulk == ground:
        return "vss"
    raise ModelError(f"{device.name}: body on {device.bulk}, not on its source or a supply")


def opamp_devices(path):
    """Pair, diode load and bias units of the op-amp, found from their nets."""
    ports, devices = subcircuit(path, "akb_opamp")
    if len(ports) != 6:
        raise ModelError(f"akb_opamp has {len(ports)} ports, expected 6")
    inp, inn, _, bias, supply, ground = ports

    pair = only([device for device in devices if device.gate == inn], "device on INN")
    other = only([device for device in devices if device.gate == inp], "device on INP")
    tails = pair.channel & other.channel
    if len(tails) != 1:
        raise ModelError("the pair devices share no single tail net")
    tail = tails.pop()
    diode = only(list(pair.channel - {tail}), "drain net of the INN device")

    load = only([device for device in devices if device.gate == diode and diode in device.channel],
                "diode-connected load")
    if load.channel - {diode} != {ground}:
        raise ModelError(f"{load.name}: source not on {ground}")

    bias_units = [device for device in devices if device.gate == bias]
    tail_units = [device for device in bias_units if tail in device.channel]
    if not tail_units:
        raise ModelError("no tail units on VBP")
    return OpampDevices(pair, other, load,
                        bulk_role(pair, tail, supply, ground),
                        bulk_role(load, ground, supply, ground),
                        len(tail_units), len(bias_units))


def pair_area(devices):
    """One area that gives both pair devices' sigma: 2 / (1/a1 + 1/a2), so that
    a pair drawn unequal is not read as two copies of its INN device."""
    areas = [device.size("w") * device.size("l") for device in (devices.pair, devices.partner)]
    return 2.0 / sum(1.0 / area for area in areas)


# corner

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vref: float
    netlist: str


def corner():
    def number(name):
        text = spice.environment(name)
        try:
            return float(text)
        except ValueError:
            raise ModelError(f"{name} = {text} is not a number") from None

    return Corner(spice.environment("SIGNOFF_CORNER"), number("SIGNOFF_VDD"),
                  number("SIGNOFF_VREF"), spice.environment("SIGNOFF_NETLIST"))


def spice_text(number):
    return f"{number:.10g}"


def run(folder, name, title, body, names):
    text = spice.deck(title, PRECISION + "\n" + body)
    return spice.values(spice.run(text, folder, name), names)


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
MIRROR_BODY = """
Vdd vdd 0 {{vdd}}
Vena ena 0 {{vdd}}
Xmirror min out0 out1 out2 out3 vdd 0 ena akb_mirror

* feed as in the IP, servoed so that the resistor sits at vref
Vset set 0 {{vref}}
Eservo gate 0 set vr 1e6
Vfeed min drain 0
Xfollower gate drain vr 0 akb_follower
Xrset vr 0 akb_rset

Vo0 out0 0 {hold}
Vo1 out1 0 {hold}
Vo2 out2 0 {hold}
Vo3 out3 0 {hold}

.control
set numdgt=12
op
let feed = i(vfeed)
let feed_vr = v(vr)
let feed_vset = v(set)
let feed_vg = v(gate)
let min_v = v(min)
let out0 = i(vo0)
let out1 = i(vo1)
let out2 = i(vo2)
let out3 = i(vo3)
print feed feed_vr feed_vset feed_vg min_v out0 out1 out2 out3
{steps}
alter vset = {vset_high}
op
let feed_high = i(vfeed)
let feed_vr_high = v(vr)
let feed_vg_high = v(gate)
let min_v_high = v(min)
print feed_high feed_vr_high feed_vg_high min_v_high
.endc
"""

OUTPUT_STEP_LINES = """
alter vo{k} = {low}
op
let out{k}_low = i(vo{k})
print out{k}_low
alter vo{k} = {high}
op
let out{k}_high = i(vo{k})
print out{k}_high
alter vo{k} = {hold}
"""


@dataclass(frozen=True)
class FollowerFigures:
    r_set: float
    vgs: float
    gm: float


@dataclass(frozen=True)
class MirrorFigures:
    copy_error: tuple
    g_out: tuple
    gm_i_unit: float
    min_voltage: float
    follower: FollowerFigures


def mirror_figures(folder, here):
    low, high = OUTPUT_HOLD - OUTPUT_STEP, OUTPUT_HOLD + OUTPUT_STEP
    hold = spice_text(OUTPUT_HOLD)
    steps = "".join(OUTPUT_STEP_LINES.format(k=k, low=spice_text(low), high=spice_text(high), hold=hold)
                    for k in range(4))
    body = MIRROR_BODY.format(hold=hold, steps=steps, vset_high=spice_text(FEED_STEP * here.vref))
    names = ["feed", "feed_vr", "feed_vset", "feed_vg", "min_v",
             "feed_high", "feed_vr_high", "feed_vg_high", "min_v_high"]
    names += [f"out{k}{end}" for k in range(4) for end in ("", "_low", "_high")]
    found = run(folder, "model_mirror", "akb_mirror alone, fed as in the IP", body, names)
    return mirror_from_values(found, here.vdd)


def mirror_from_values(found, vdd):
    check(abs(found["feed_vr"] - found["feed_vset"]) <= SERVO_TOLERANCE,
          f"mirror feed servo left the resistor at {found['feed_vr']:.4f} V")
    feed = found["feed"]
    check(feed > 0, "mirror feed current is not positive")
    copy_error = tuple(found[f"out{k}"] / feed - 1.0 for k in range(4))
    g_out = tuple((found[f"out{k}_high"] - found[f"out{k}_low"]) / (2 * OUTPUT_STEP) for k in range(4))
    gm_i = log_slope(feed, found["feed_high"], vdd - found["min_v"], vdd - found["min_v_high"], "mirror units")
    return MirrorFigures(copy_error, g_out, gm_i, found["min_v"], follower_from_values(found))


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
OPAMP_BODY = """
Vdd vdd 0 {{vdd}}
Vena ena 0 {{vdd}}
Venb enb 0 0
Xbias vbp vdd 0 ena enb akb_bias
Vsupply vdd supply 0
Xopamp inp inn out vbp supply 0 enb akb_opamp

* the follower's gate as the load
Vdrain drain 0 {drain}
Xfollower out drain vr 0 akb_follower
Xrset vr 0 akb_rset

* An unbounded servo let ngspice settle with INN near -900 V and the output
* at ground, so INN moves at most 50 mV from INP.
Vinp inp 0 {{vref}}
Vtarget target 0 {target}
Bservo inn 0 V = v(inp) + 0.05 * tanh(2e4 * (v(out) - v(target)))

.control
set numdgt=12
op
let amp_out = v(out)
let amp_inn = v(inn)
let amp_supply = i(vsupply)
print amp_out amp_inn amp_supply
alter vtarget = {low}
op
let amp_out_low = v(out)
let amp_inn_low = v(inn)
print amp_out_low amp_inn_low
alter vtarget = {high}
op
let amp_out_high = v(out)
let amp_inn_high = v(inn)
print amp_out_high amp_inn_high
.endc
"""


@dataclass(frozen=True)
class OpampFigures:
    gain: float
    vg0: float
    supply: float


def opamp_figures(folder, here, drain, target):
    body = OPAMP_BODY.format(drain=spice_text(drain), target=spice_text(target),
                             low=spice_text(target - TARGET_STEP), high=spice_text(target + TARGET_STEP))
    names = ["amp_out", "amp_inn", "amp_supply", "amp_out_low", "amp_inn_low", "amp_out_high", "amp_inn_high"]
    found = run(folder, "model_opamp", "akb_opamp open loop, the follower's gate as its load", body, names)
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
    return OpampFigures(gain, vg0, found["amp_supply"])


# pair and load gm/I

# The tail current is estimated as the op-amp's supply current times the
# tail's share of the VBP units. That takes every unit to carry the same
# current, although the second stage's units see a different V_SD.
PAIR_BODY = """
Vdd vdd 0 {{vdd}}

* pair device, diode-connected, its gate at V_REF as in the IP
Vhold hold 0 {{vref}}
Ipair vdd psource {current}
Xpair hold hold psource {pair_bulk} {pair_model} {pair_sizes}

* load device, diode-connected
Iload vdd ldrain {current}
Xload ldrain ldrain 0 {load_bulk} {load_model} {load_sizes}

.control
set numdgt=12
op
let pair_vsg = v(psource) - v(hold)
let load_vgs = v(ldrain)
print pair_vsg load_vgs
alter ipair dc = {current_high}
alter iload dc = {current_high}
op
let pair_vsg_high = v(psource) - v(hold)
let load_vgs_high = v(ldrain)
print pair_vsg_high load_vgs_high
.endc
"""

BULK_NODES = {"pair": {"source": "psource", "vdd": "vdd", "vss": "0"},
              "load": {"source": "0", "vdd": "vdd", "vss": "0"}}


def tail_current(supply, devices):
    return supply * devices.tail_units / devices.bias_units


def pair_load_figures(folder, devices, tail):
    current = 0.5 * tail
    body = PAIR_BODY.format(current=spice_text(current), current_high=spice_text(FEED_STEP * current),
                            pair_bulk=BULK_NODES["pair"][devices.pair_bulk],
                            pair_model=devices.pair.model, pair_sizes=devices.pair.text,
                            load_bulk=BULK_NODES["load"][devices.load_bulk],
                            load_model=devices.load.model, load_sizes=devices.load.text)
    names = ["pair_vsg", "load_vgs", "pair_vsg_high", "load_vgs_high"]
    found = run(folder, "model_pair", "op-amp pair and load devices at half the tail current", body, names)
    pair = log_slope(1.0, FEED_STEP, found["pair_vsg"], found["pair_vsg_high"], "pair device")
    load = log_slope(1.0, FEED_STEP, found["load_vgs"], found["load_vgs_high"], "load device")
    return pair, load


# all parameters

def measure_parameters(folder):
    here = corner()
    units = mirror_units(here.netlist)
    devices = opamp_devices(here.netlist)

    mirror = mirror_figures(folder, here)
    follower = mirror.follower
    opamp = opamp_figures(folder, here, mirror.min_voltage, here.vref + follower.vgs)
    gm_i_pair, gm_i_load = pair_load_figures(folder, devices, tail_current(opamp.supply, devices))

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
        unit_area=units.width * units.length,
        units=units.count,
        gm_i_pair=gm_i_pair,
        gm_i_load=gm_i_load,
        pair_area=pair_area(devices),
        load_area=devices.load.size("w") * devices.load.size("l"),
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
