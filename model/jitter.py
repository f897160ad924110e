"""Timing jitter of the drive pulse against CK, a model estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in a transient.
Each stage from CK to DRVG is therefore held at its switching point by a DC source
on its input, and its output noise over BAND is divided by the slope of the same
edge in one wake. The stages add in power.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import raw
from measure.figures import MeasureError
from model.mamut_edge import jitter_rms
from model.spice import simulate

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "spice" / "mamut_edge.sp"

# the bit rate up to well above the fastest stage's bandwidth
BAND = (1e6, 100e9)
POINTS_PER_DECADE = 20

# nets by their schematic path, on path A with POL low; the extracted core names a block's net block_net
NETS = {
    "ck": "ck",
    "master": "xdut.xpm.master",
    "wake_bar": "xdut.xpm.wake_bar",
    "wake": "xdut.wake",
    "wait_ramp": "xdut.xpm.wait_ramp",
    "wait_sense": "xdut.xpm.wait_sense",
    "ckd_bar": "xdut.xpm.ckd_bar",
    "ckd": "xdut.ckd",
    "buffer": "xdut.xcore.xcombiner.ckd_bar",
    "edge_a": "xdut.xcore.xcombiner.edge_a",
    "delay2": "xdut.xcore.delay2",
    "nandb": "xdut.xcore.nandb",
    "nor": "xdut.xcore.xdriver.xpatha.nor",
    "t1": "xdut.xcore.xdriver.xpatha.t1",
    "t2": "xdut.xcore.xdriver.xpatha.t2",
    "t3": "xdut.xcore.xdriver.xpatha.t3",
    "drvg": "xdut.xcore.drvga",
    "mid": "xdut.xcore.mida",
    "drain": "xdut.drain",
}

# held nets, as a share of VDD
# The master latch is held high, as DATA left it, because with CK high it is bistable and a
# sweep can flip it. DRVG is held low until its own stage, as the output stage holds it, because the
# wide output nfet at zero drain voltage makes ngspice step its sources at every ff_cold DC point.
ASLEEP = {"master": 1.0, "wake": 0.0, "drvg": 0.0}
AWAKE = {"master": 1.0, "wake_bar": 0.0, "wake": 1.0, "drvg": 0.0}
DRIVING = {**AWAKE, "ckd": 1.0}
# delay2 low, as before the stop: edge_b and STOPB are still high
BEFORE_STOP = {**DRIVING, "delay2": 0.0}

# name, output, its edge in a wake, input (None: a current into the output), held nets, bias level
# The wait's ramp is biased at the sense inverter's trip level by a DC current, because a
# source on its input would leave out the poly resistor, whose noise is most of the ramp's.
STAGES = (
    ("latch", "wake_bar", -1, "ck", ASLEEP, None),
    ("wake", "wake", +1, "wake_bar", {"master": 1.0, "drvg": 0.0}, None),
    ("wait", "wait_ramp", -1, None, AWAKE, "sense"),
    ("sense", "wait_sense", +1, "wait_ramp", AWAKE, None),
    ("ckd_bar", "ckd_bar", -1, "wait_sense", AWAKE, None),
    ("ckd", "ckd", +1, "ckd_bar", AWAKE, None),
    ("buffer", "buffer", -1, "ckd", AWAKE, None),
    ("edge_a", "edge_a", +1, "buffer", DRIVING, None),
    ("nand", "nandb", -1, "edge_a", BEFORE_STOP, None),
    ("nor", "nor", +1, "nandb", DRIVING, None),
    ("t1", "t1", -1, "nor", DRIVING, None),
    ("t2", "t2", +1, "t1", DRIVING, None),
    ("t3", "t3", -1, "t2", BEFORE_STOP, None),
    ("drvg", "drvg", +1, "t3", {key: share for key, share in BEFORE_STOP.items() if key != "drvg"}, None),
)

COARSE_STEPS = 36
FINE_STEPS = 10
CURRENT_SPAN = 300e-6
BIAS_TOLERANCE = 0.01
ABOVE_LIMIT = 0.05
TOTAL_TOLERANCE = 0.02
EDGE_AT = 1e-9
RUN_AFTER_EDGE = 3e-9


# netlist

def subcircuits(text):
    """Ports and element lines of every .subckt, lower case, with continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    current = None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {tokens[1]} opens inside {current}")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token]
            found[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and not tokens[0].startswith("."):
            found[current][1].append(tokens)
    if current is not None:
        raise MeasureError(f".subckt {current} is not closed")
    return found


def element_nodes(tokens):
    """Nodes of one element line and the subcircuit it calls, if any."""
    kind = tokens[0][0]
    if kind == "x":
        words = [token for token in tokens[1:] if "=" not in token]
        if len(words) < 2:
            raise MeasureError(f"bad instance line: {' '.join(tokens)}")
        return words[:-1], words[-1]
    # a coupling (k) names two inductors and no nodes
    counts = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "e": 4, "g": 4, "f": 2, "h": 2, "b": 2, "k": 0}
    if kind not in counts or len(tokens) <= counts[kind]:
        raise MeasureError(f"unknown or short element line: {' '.join(tokens)}")
    return tokens[1:1 + counts[kind]], None


def flat_nets(found, cell, instance, connections):
    """Every node name that ngspice gives inside one instance of cell."""
    if cell not in found:
        raise MeasureError(f"subcircuit {cell} is not defined")
    ports, elements = found[cell]
    if len(ports) != len(connections):
        raise MeasureError(f"{instance}: {len(connections)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, connections))

    def name(node):
        if node == "0":
            return node
        return mapping.get(node, f"{instance}.{node}")

    nets = set(connections)
    for tokens in elements:
        nodes, called = element_nodes(tokens)
        outer = [name(node) for node in nodes]
        nets.update(outer)
        if called in found:
            nets |= flat_nets(found, called, f"{instance}.{tokens[0]}", outer)
    return nets


def find_net(nets, path, source="the netlist"):
    """A schematic path, or its name in the extracted core, whose blocks are flattened."""
    if path in nets:
        return path
    # the extracted core flattens every level below it, xdriver.xpatha.nor into xdriver_xpatha_nor
    parts = path.split(".")
    for keep in range(len(parts) - 2, 0, -1):
        extracted = ".".join(parts[:keep] + ["_".join(parts[keep:])])
        if extracted in nets:
            return extracted
    raise MeasureError(f"net {path} is not in {source}")


def resolve(netlist_path):
    text = Path(netlist_path).read_text() + "\n" + MACRO.read_text()
    nets = flat_nets(subcircuits(text), "mamut_edge", "xdut", ["ck", "data", "pol", "trim0", "trim1", "trim2", "rfout", "vdd", "0"])
    return {key: find_net(nets, path, netlist_path) for key, path in NETS.items()}


# measurements

def edge_slope(t, v, level, direction, start=-np.inf):
    """Time and slope (V/s) of the first crossing of level in direction after start."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("waveform too short or unequal vectors")
    if direction > 0:
        index = np.nonzero((v[:-1] <= level) & (v[1:] > level) & (t[1:] > start))[0]
    else:
        index = np.nonzero((v[:-1] >= level) & (v[1:] < level) & (t[1:] > start))[0]
    if index.size == 0:
        edge = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V after {start:.4g} s")
    k = index[0]
    slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    when = t[k] + (level - v[k]) / slope
    return float(when), float(slope)


def trip_level(sweep, output, target):
    """Input at which output passes target, from a monotonic sweep."""
    sweep = np.asarray(sweep, float)
    output = np.asarray(output, float)
    if sweep.size < 2 or sweep.size != output.size:
        raise MeasureError("sweep too short or unequal vectors")
    side = output > target
    index = np.nonzero(side[:-1] != side[1:])[0]
    if index.size != 1:
        raise MeasureError(f"output passes {target:.4g} {index.size} times in the sweep, once expected")
    k = index[0]
    return float(np.interp(target, sorted(output[k:k + 2]), sweep[k:k + 2][np.argsort(output[k:k + 2])]))


def noise_power(frequency, density, low, high):
    """Integral of density squared from low to high, power-law between points."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.size < 2 or frequency.size != power.size:
        raise MeasureError("noise spectrum too short or unequal vectors")
    if not (np.all(np.isfinite(power)) and np.all(np.diff(frequency) > 0) and np.all(power > 0)):
        raise MeasureError("noise spectrum is not finite, positive and ordered")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, s = frequency[keep], power[keep]
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def next_decade_share(frequency, density):
    """Power of one more decade above the spectrum, at its last slope, over the power within it."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    top = power[-1] * frequency[-1]
    exponent = math.log(power[-1] / power[-2]) / math.log(frequency[-1] / frequency[-2])
    if abs(exponent + 1) < 1e-9:
        above = top * math.log(10)
    else:
        above = top * (10 ** (exponent + 1) - 1) / (exponent + 1)
    return above / noise_power(frequency, density, frequency[0], frequency[-1])


def sweep_vector(vectors):
    names = [name for name in vectors if name.endswith("-sweep)") or name.endswith("-sweep")]
    if len(names) != 1:
        raise MeasureError(f"no single sweep vector among {', '.join(vectors)}")
    return vectors[names[0]]


def unwrap(vectors):
    """Vectors by bare name; ngspice writes a noise summary as v(name)."""
    return {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: value
            for name, value in vectors.items()}


def node(vectors, net):
    for name in (f"v({net})", net):
        if name in vectors:
            return vectors[name]
    raise MeasureError(f"vector of {net} missing")


def contributions(totals, word):
    """Integrated output noise (V) of each device whose name holds word, its terms left out."""
    found = {}
    for name, value in totals.items():
        if not name.startswith("onoise_total") or name == "onoise_total" or word not in name:
            continue
        if re.search(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$", name):
            continue
        value = float(np.asarray(value).ravel()[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    return found


def total_noise(totals):
    if "onoise_total" not in totals:
        raise MeasureError("onoise_total missing from the noise summary")
    value = float(np.asarray(totals["onoise_total"]).ravel()[0])
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"onoise_total is {value}")
    return value


# simulation

def deck(title, env, fixture, control):
    # ngspice refuses .noise under option klu, so every deck names the sparse solver
    lines = [title, f".include {env['header']}", f".include {env['netlist']}", f".include {MACRO}",
             ".option sparse", "xdut ck data pol trim0 trim1 trim2 rfout vdd 0 mamut_edge", "rload rfout 0 50",
             "rpol pol 0 1k", "rtrim0 trim0 0 1k", "rtrim1 trim1 0 1k", "rtrim2 trim2 0 1k"]
    lines += fixture + [".control", "set num_threads=1", "set filetype=binary"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def wake_run(env, nets, vdd):
    """One wake from the DC sleep point, as the pulse testbench drives the macro."""
    fixture = [
        f"vsupply supply 0 {vdd}", "rsupply supply supply_mid 0.2", "lsupply supply_mid vdd 1n",
        f"vck ck_source 0 pulse(0 {vdd} {EDGE_AT} 100p 100p 10n 20n)", "rck ck_source ck 50",
        f"vdata data_source 0 {vdd}", "rdata data_source data 50",
    ]
    saved = " ".join(f"v({nets[key]})" for key in NETS)
    text = deck("mamut-edge jitter testbench: one wake for the edge slopes", env, fixture,
                [f"save {saved}", f"tran 1p {EDGE_AT + RUN_AFTER_EDGE} 0 1p", "write wake.raw"])
    simulate(env["dir"], "wake", text)
    return raw.read(Path(env["dir"]) / "wake.raw")


def clock_edge(vectors, nets, vdd):
    t = vectors["time"]
    clock, _ = edge_slope(t, node(vectors, nets["ck"]), vdd / 2, +1)
    if np.interp(clock, t, node(vectors, nets["wake"])) > 0.1 * vdd:
        raise MeasureError("WAKE is not low at the clock edge")
    return clock


def edges(vectors, nets, levels, clock):
    """Crossing time and slope of every stage's output in one wake, in path order."""
    t = vectors["time"]
    found = {}
    last = clock
    for name, output, direction, *_ in STAGES:
        when, slope = edge_slope(t, node(vectors, nets[output]), levels[name], direction, clock)
        if when < last:
            raise MeasureError(f"stage {name} crosses at {when:.4g} s, before the stage ahead of it")
        found[name] = (when, slope)
        last = when
    return found


def dc_fixture(stage, nets, vdd, fixed):
    """Supply, DATA, CK unless it is the input, and the held nets, all from DC sources."""
    _, _, _, input_net, held, _ = stage
    lines = [f"vsupply vdd 0 {vdd}", f"vdata data 0 {vdd}"]
    if input_net != "ck":
        lines.append(f"vck {nets['ck']} 0 {vdd}")
    lines += [f"vhold_{key} {nets[key]} 0 {share * vdd}" for key, share in held.items()]
    lines += [f"vhold_{key} {nets[key]} 0 {value}" for key, value in fixed.items()]
    return lines


def input_source(stage, nets):
    _, output, _, input_net, _, _ = stage
    if input_net is None:
        return f"iinput 0 {nets[output]}", "A"
    return f"vinput {nets[input_net]} 0", "V"


def bias(env, nets, vdd, stage, target, fixed):
    """Input level (V, or A into the output) that puts the stage's output at target."""
    name, output = stage[:2]
    source, unit = input_source(stage, nets)
    low, high = 0.0, CURRENT_SPAN if unit == "A" else vdd
    # a third pass, since the lvt input buffer's gain turns the fine pass's 10 mV steps into 20 mV at its output
    for step, points in (("coarse", COARSE_STEPS), ("fine", FINE_STEPS), ("finest", FINE_STEPS)):
        run = f"{name}_{step}"
        text = deck(f"mamut-edge jitter testbench: {name} transfer, {step}", env,
                    dc_fixture(stage, nets, vdd, fixed) + [f"{source} dc {low}"],
                    [f"save v({nets[output]})", f"dc {source.split()[0]} {low} {high} {(high - low) / points}",
                     f"write {run}.raw"])
        simulate(env["dir"], run, text)
        vectors = raw.read(Path(env["dir"]) / f"{run}.raw")
        level = trip_level(sweep_vector(vectors), node(vectors, nets[output]), target)
        width = (high - low) / points
        low, high = max(level - width, 0.0), level + width
    return level


def noise_run(env, nets, vdd, stage, level, target, fixed):
    """Output noise (V rms over the band) with the input at level, and ngspice's summary by device."""
    name, output = stage[:2]
    source, _ = input_source(stage, nets)
    run = f"{name}_noise"
    text = deck(f"mamut-edge jitter testbench: {name} output noise at its switching point", env,
                dc_fixture(stage, nets, vdd, fixed) + [f"{source} dc {level} ac 1"],
                ["op", f"write {run}_op.raw v({nets[output]})",
                 f"noise v({nets[output]}) {source.split()[0]} dec {POINTS_PER_DECADE} {BAND[0]} {BAND[1]} 1",
                 "setplot noise1", f"write {run}.raw onoise_spectrum",
                 "setplot noise2", f"write {run}_total.raw all"])
    simulate(env["dir"], run, text)
    folder = Path(env["dir"])

    at = float(node(raw.read(folder / f"{run}_op.raw"), nets[output])[0])
    if abs(at - target) > BIAS_TOLERANCE * vdd:
        raise MeasureError(f"{name}: output sits at {at:.4f} V, not at {target:.4f} V")

    spectrum = raw.read(folder / f"{run}.raw")
    for vector in ("frequency", "onoise_spectrum"):
        if vector not in spectrum:
            raise MeasureError(f"{run}.raw: {vector} missing")
    frequency = np.real(spectrum["frequency"])
    density = np.abs(spectrum["onoise_spectrum"])
    noise = math.sqrt(noise_power(frequency, density, *BAND))
    above = next_decade_share(frequency, density)
    if above > ABOVE_LIMIT:
        raise MeasureError(f"{name}: the decade above {BAND[1]:.3g} Hz would add {100 * above:.0f}% to the noise power")

    totals = unwrap(raw.read(folder / f"{run}_total.raw"))
    total = total_noise(totals)
    if abs(total - noise) > TOTAL_TOLERANCE * total:
        raise MeasureError(f"{name}: ngspice integrates {total:.4g} V, the spectrum gives {noise:.4g} V")
    cascode = contributions(totals, "g5v0d10v5")
    if any(value > 1e-3 * noise for value in cascode.values()):
        raise MeasureError(f"{name}: the class-c cascode reaches the output noise")
    return noise, totals


def environment():
    env = {}
    for key in ("dir", "header", "netlist", "vdd"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if not value:
            raise MeasureError(f"SIGNOFF_{key.upper()} is not set; run through signoff sim")
        env[key] = value
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise MeasureError(f"{env[key]} is missing")
    Path(env["dir"]).mkdir(parents=True, exist_ok=True)
    return env


def estimate():
    env = environment()
    vdd = float(env["vdd"])
    nets = resolve(env["netlist"])

    vectors = wake_run(env, nets, vdd)
    clock = clock_edge(vectors, nets, vdd)

    # The cascode is held at DRAIN and MID because the kit gives a fully-on nfet_g5v0d10v5
    # negative thermal noise, which would read low or nan at any output it reaches.
    t = vectors["time"]
    drive, _ = edge_slope(t, node(vectors, nets["drvg"]), vdd / 2, +1, clock)
    fixed = {"drain": vdd, "mid": float(np.interp(drive, t, node(vectors, nets["mid"])))}

    # stages biased by another stage's trip come last
    results = {}
    trips = {}
    for stage in sorted(STAGES, key=lambda stage: stage[5] is not None):
        name, _, _, input_net, _, level_of = stage
        target = vdd / 2 if level_of is None else trips[level_of]
        level = bias(env, nets, vdd, stage, target, fixed)
        trips[name] = level
        noise, totals = noise_run(env, nets, vdd, stage, level, target, fixed)
        results[name] = {"level": level, "unit": "A" if input_net is None else "V", "target": target,
                         "noise": noise, "totals": totals}

    found = edges(vectors, nets, {name: result["target"] for name, result in results.items()}, clock)
    for name, (_, slope) in found.items():
        results[name]["slope"] = slope

    resistor = contributions(results["wait"]["totals"], ".xrw.")
    resistor_noise = math.sqrt(sum(value**2 for value in resistor.values()))
    if resistor_noise <= 0:
        raise MeasureError("the wait's poly resistor makes no noise in .noise")
    return results, resistor_noise, fixed


def report(results, resistor_noise, fixed):
    names = [stage[0] for stage in STAGES]
    total = jitter_rms([results[name]["noise"] for name in names], [results[name]["slope"] for name in names])
    lines = [
        "# model estimate from .noise, not from a transient noise run",
        f"# each stage's output noise from {BAND[0] / 1e6:g} MHz to {BAND[1] / 1e9:g} GHz with its input held at"
        " its switching point, over its edge's slope in one wake, stages added in power",
        f"# the wait's poly resistor gives {1e6 * resistor_noise:.0f} uV of the ramp's"
        f" {1e6 * results['wait']['noise']:.0f} uV, and the cascode is held at DRAIN {fixed['drain']:.3g} V"
        f" and MID {fixed['mid']:.3g} V",
        "# stage      input level   output V   noise uV   slope V/ns   jitter ps",
    ]
    for name in names:
        result = results[name]
        level = f"{result['level'] * 1e6:.2f} uA" if result["unit"] == "A" else f"{result['level']:.4f} V"
        lines.append(f"# {name:<9} {level:>12} {result['target']:10.4f} {1e6 * result['noise']:10.1f}"
                     f" {abs(result['slope']) / 1e9:12.2f} {1e12 * result['noise'] / abs(result['slope']):11.4f}")
    for name in names:
        lines.append(f"stage_{name}_ps = {1e12 * results[name]['noise'] / abs(results[name]['slope']):.4f}")
    lines.append(f"rms_ps = {1e12 * total:.4f}")
    return lines


def main():
    try:
        lines = report(*estimate())
    except (MeasureError, raw.RawError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
