#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import raw  # noqa: E402
from measure.figures import MeasureError, first_crossing  # noqa: E402

LIMITS = ROOT / "signoff" / "mamut_edge.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
MAX_WORKERS = 3

SWEEP_WIDTH = 10.0
SWEEP_FINGERS = 2
SWEEP_STEP = 0.01
TARGETS = (5, 10, 15, 20)

INVERTER_NFETS = ("nfet_01v8", "nfet_01v8_lvt")
INVERTER_WIDTHS = (0.42, 1.0, 2.0, 5.0)
INVERTER_LENGTH = 0.15
LOADS = (2e-15, 5e-15, 10e-15, 20e-15, 50e-15)
RAMP_DELAY = 100e-12
RAMP_EDGE = 50e-12
HALF_PERIOD = 3e-9
MAX_STEP = 2e-12

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# ngspice -b often exits 0 after a failed command, so its log is read as well
LOG_FAULT = re.compile(r"error|fatal|abort|warning|too small|singular|not available|invalid|"
                       r"unknown|cannot|could not|no such|undefined|failed", re.I)


class SetupError(Exception):
    pass


class KitError(SetupError):
    pass


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    def probe(self, instance, quantity):
        return f"@m.{instance}.m{self.model}[{quantity}]"


THIN_LENGTHS = (0.15, 0.18, 0.25, 0.5)
DEVICES = (
    Device("nfet_01v8", 1, THIN_LENGTHS),
    Device("nfet_01v8_lvt", 1, THIN_LENGTHS),
    Device("pfet_01v8", -1, THIN_LENGTHS),
    Device("nfet_g5v0d10v5", 1, (0.5,)),
)
PFET = DEVICES[2]


@dataclass
class Job:
    name: str
    deck: str
    vectors: tuple
    kind: str
    corner: Corner
    device: Device = None
    nfet: str = None


# corners and models

def read_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"{path}: {error}") from error
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SetupError(f"{path}: no [[corner]] entries")

    corners = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z]\w*", name):
            raise SetupError(f"{path}: corner name {name!r} is not a plain lower-case name")
        process = entry.get("process")
        if process not in PROCESSES:
            raise SetupError(f"{path}: corner {name} has process {process!r}, not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SetupError(f"{path}: corner {name} needs a number for {key}")
        if not 0.5 <= entry["vdd"] <= 5.5:
            raise SetupError(f"{path}: corner {name} has vdd {entry['vdd']} V")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res not in PASSIVES or cap not in PASSIVES:
            raise SetupError(f"{path}: corner {name} has res {res!r} and cap {cap!r}, each must be one of {', '.join(PASSIVES)}")
        corners.append(Corner(name, process, float(entry["vdd"]), float(entry["temp"]), res, cap))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SetupError(f"{path}: corner names repeat ({', '.join(names)})")
    return corners


def model_lines(corner, pdk_root):
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    res = {"typ": "nom"}.get(corner.res, corner.res)
    cap = {"typ": "nom"}.get(corner.cap, corner.cap)
    rescap = "res_{}__cap_{}".format(*({"typ": "typical"}.get(part, part) for part in (corner.res, corner.cap)))
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]

    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise KitError(f"model file {path} is missing (corner {corner.name}, PDK_ROOT {pdk_root})")
        lines.append(f".include {path}")
    return lines


def header(title, corner, pdk_root):
    return [title, *model_lines(corner, pdk_root), ".option seed=1", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}", ""]


def geometry(width, length, fingers=1):
    """Instance sizes with junction areas and perimeters as the PDK's schematic symbols compute them."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (f"w={width:g} l={length:g} nf={fingers} ad={drains * finger * 0.29:.6g} as={sources * finger * 0.29:.6g} "
            f"pd={2 * drains * (finger + 0.29):.6g} ps={2 * sources * (finger + 0.29):.6g}")


# decks

def sweep_job(device, corner, pdk_root):
    name = f"gmid_{device.name}_{corner.name}"
    lines = header(f"gm/ID sweep of {device.model} at {corner.name}", corner, pdk_root)

    # gate and drain sources are turned round for the pfet, so the sweep runs over magnitudes
    if device.polarity > 0:
        lines += ["vgs g 0 dc 0", f"vds d 0 dc {corner.vdd / 2:g}"]
    else:
        lines += ["vgs 0 g dc 0", f"vds 0 d dc {corner.vdd / 2:g}"]
    for index, length in enumerate(device.lengths, 1):
        sizes = geometry(SWEEP_WIDTH, length, SWEEP_FINGERS)
        lines.append(f"xsweep{index} d g 0 0 {device.model} {sizes}")
        lines.append(f"xleak{index} leak{index} 0 0 0 {device.model} {sizes}")
        if device.polarity > 0:
            lines.append(f"vleak{index} leak{index} 0 dc {corner.vdd:g}")
        else:
            lines.append(f"vleak{index} 0 leak{index} dc {corner.vdd:g}")

    # the probe gives the drain current as a magnitude for either polarity
    saves = ["v(g)", "i(vds)"]
    lets = [f"let vgs = {device.polarity}*v(g)", "let drain = -i(vds)"]
    vectors = ["vgs", "drain"]
    for index, _ in enumerate(device.lengths, 1):
        instance = f"xsweep{index}"
        quantities = ("id", "gm", "cgg", "cgso", "cgdo", "cgbo")
        saves += [device.probe(instance, quantity) for quantity in quantities] + [f"i(vleak{index})"]
        caps = " + ".join(device.probe(instance, quantity) for quantity in quantities[2:])
        lets += [f"let id{index} = {device.probe(instance, 'id')}",
                 f"let gm{index} = {device.probe(instance, 'gm')}",
                 f"let cgg{index} = {caps}",
                 f"let leak{index} = -i(vleak{index})"]
        vectors += [f"id{index}", f"gm{index}", f"cgg{index}", f"leak{index}"]

    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vgs 0 {corner.vdd:g} {SWEEP_STEP:g}", *lets,
              # ngspice writes a vector of current type as i(name), so the types are cleared
              "settype notype " + " ".join(vectors), "set filetype=binary",
              "write out.raw " + " ".join(vectors), ".endc", ".end"]
    return Job(name, "\n".join(lines) + "\n", tuple(vectors), "sweep", corner, device)


def inverter(lines, name, output, source, nfet, width):
    lines.append(f"x{name}n {output} {source} 0 0 sky130_fd_pr__{nfet} {geometry(width, INVERTER_LENGTH)}")
    lines.append(f"x{name}p {output} {source} vdd vdd {PFET.model} {geometry(2 * width, INVERTER_LENGTH)}")


def inverter_job(nfet, corner, pdk_root):
    name = f"inverter_{nfet}_{corner.name}"
    lines = header(f"inverter delay with {nfet} and pfet_01v8 at {corner.name}", corner, pdk_root)
    lines += [f"vsupply vdd 0 dc {corner.vdd:g}",
              f"vin in 0 pulse(0 {corner.vdd:g} {RAMP_DELAY:g} {RAMP_EDGE:g} {RAMP_EDGE:g} {HALF_PERIOD:g} {4 * HALF_PERIOD:g})"]

    # driver, inverter under test and load capacitor for each size
    vectors = ["v(in)"]
    for case, (width, load) in enumerate((width, load) for width in INVERTER_WIDTHS for load in LOADS):
        inverter(lines, f"drive{case}", f"a{case}", "in", nfet, width)
        inverter(lines, f"dut{case}", f"y{case}", f"a{case}", nfet, width)
        lines.append(f"cload{case} y{case} 0 {load:g}")
        vectors += [f"v(a{case})", f"v(y{case})"]

    # fanout of four, whose loads carry a fanout of four of their own
    for case, width in enumerate(INVERTER_WIDTHS):
        inverter(lines, f"fodrive{case}", f"fa{case}", "in", nfet, width)
        inverter(lines, f"fodut{case}", f"fy{case}", f"fa{case}", nfet, width)
        for copy in range(4):
            inverter(lines, f"foload{case}_{copy}", f"fz{case}_{copy}", f"fy{case}", nfet, width)
            for second in range(4):
                inverter(lines, f"foend{case}_{copy}_{second}", f"fe{case}_{copy}", f"fz{case}_{copy}", nfet, width)
        vectors += [f"v(fa{case})", f"v(fy{case})"]

    stop = RAMP_DELAY + 2 * HALF_PERIOD + 2 * RAMP_EDGE
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(vectors),
              f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}", "set filetype=binary",
              "write out.raw time " + " ".join(vectors), ".endc", ".end"]
    return Job(name, "\n".join(lines) + "\n", ("time", *vectors), "inverter", corner, nfet=nfet)


# running ngspice

def check_log(text, what):
    faults = [line.strip() for line in text.splitlines() if LOG_FAULT.search(line)]
    if faults:
        shown = "; ".join(faults[:3]) + (f" and {len(faults) - 3} more" if len(faults) > 3 else "")
        raise RunError(f"{what}: ngspice reported {shown}")
    if "No. of Data Rows" not in text:
        raise RunError(f"{what}: ngspice ran no analysis")


def read_vectors(path, names):
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise RunError(str(error)) from error
    missing = [name for name in names if name not in vectors]
    if missing:
        raise RunError(f"{path}: vectors {', '.join(missing)} missing")
    if np.iscomplexobj(vectors[names[0]]):
        raise RunError(f"{path}: complex vectors where real ones were written")
    return {name: vectors[name] for name in names}


def run(job, out, ngspice):
    folder = Path(out) / "runs" / job.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("out.raw", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(job.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise RunError(f"{job.name}: cannot start {ngspice}: {error}") from error
    if result.returncode != 0:
        raise RunError(f"{job.name}: ngspice exited with {result.returncode}, see {log}")
    check_log(log.read_text(errors="replace"), f"{job.name} ({log})")
    return read_vectors(folder / "out.raw", job.vectors)


def run_all(jobs, out, ngspice, workers):
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job.name: pool.submit(run, job, out, ngspice) for job in jobs}
        for job in jobs:
            future = futures[job.name]
            if future.cancelled():
                continue
            try:
                results[job.name] = future.result()
            except (RunError, MeasureError) as error:
                failures.append(str(error))
                for other in futures.values():
                    other.cancel()
    if failures:
        raise RunError("\n".join(failures))
    return results


# measurements

def gmid_table(vectors, device, corner, width=SWEEP_WIDTH, step=SWEEP_STEP):
    """Rows of (l, vgs, id, gm, gm_id, id_w, ft) from one sweep's vectors."""
    vgs = np.asarray(vectors["vgs"], float) + 0.0
    points = round(corner.vdd / step) + 1
    if vgs.size != points or abs(vgs[0]) > 1e-9 or abs(vgs[-1] - corner.vdd) > 1e-6:
        raise MeasureError(f"{device.name} at {corner.name}: sweep has {vgs.size} points from {vgs[0]:g} to {vgs[-1]:g} V, "
                           f"{points} from 0 to {corner.vdd:g} V expected")

    # the probes must add up to the drain source's own current
    total = sum(np.asarray(vectors[f"id{index}"], float) for index in range(1, len(device.lengths) + 1))
    source = np.asarray(vectors["drain"], float)
    if total.shape != source.shape:
        raise MeasureError(f"{device.name} at {corner.name}: vectors of unequal length")
    conducting = source > 1e-6
    if not np.any(conducting) or np.any(np.abs(total[conducting] - source[conducting]) > 0.02 * source[conducting]):
        raise MeasureError(f"{device.name} at {corner.name}: probed drain currents do not match the drain source")

    rows = []
    for index, length in enumerate(device.lengths, 1):
        drain = np.asarray(vectors[f"id{index}"], float)
        gm = np.asarray(vectors[f"gm{index}"], float)
        cgg = np.asarray(vectors[f"cgg{index}"], float)
        where = f"{device.name} L {length:g} at {corner.name}"
        if not (drain.size == gm.size == cgg.size == vgs.size):
            raise MeasureError(f"{where}: vectors of unequal length")
        if np.any(drain <= 0) or np.any(gm <= 0):
            raise MeasureError(f"{where}: drain current or gm not positive over the sweep, so a terminal or sign is wrong")
        if np.any(cgg <= 0):
            raise MeasureError(f"{where}: gate capacitance not positive")
        for point in range(vgs.size):
            rows.append((length, vgs[point], drain[point], gm[point], gm[point] / drain[point],
                         drain[point] / width, gm[point] / (2 * math.pi * cgg[point])))
    return rows


def leakage(vectors, device, corner, width=SWEEP_WIDTH):
    rows = []
    for index, length in enumerate(device.lengths, 1):
        current = np.asarray(vectors[f"leak{index}"], float)
        if current.size == 0 or not np.all(np.isfinite(current)):
            raise MeasureError(f"{device.name} L {length:g} at {corner.name}: no leakage current")
        if current[0] <= 0:
            raise MeasureError(f"{device.name} L {length:g} at {corner.name}: leakage {current[0]:g} A flows the wrong way")
        rows.append((device.name, length, corner.name, corner.vdd, corner.temp, current[0] / width))
    return rows


def at_gm_id(gm_id, values, target):
    """A value where gm/ID falls through target on the strong-inversion side, or None when the sweep has no such point."""
    gm_id = np.asarray(gm_id, float)
    values = np.asarray(values, float)
    if gm_id.ndim != 1 or gm_id.size < 2 or gm_id.shape != values.shape:
        raise MeasureError("gm/ID and values must be equal vectors of two or more points")
    if not (np.all(np.isfinite(gm_id)) and np.all(np.isfinite(values))):
        raise MeasureError("gm/ID or values not finite")
    if not target > 0:
        raise MeasureError(f"gm/ID target {target} is not positive")

    # pfet_01v8 has a plateau near gm/ID 15 in weak inversion, so a target can be crossed
    # more than once; the last crossing is the one a bias point is chosen from
    above = np.nonzero(gm_id >= target)[0]
    if above.size == 0 or above[-1] == gm_id.size - 1:
        return None
    index = int(above[-1])
    high, low = gm_id[index], gm_id[index + 1]
    fraction = (high - target) / (high - low)
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def inverter_timing(t, vin, vout, vdd):
    """tpHL, tpLH, rise and fall (10 to 90 %) of an inverting stage over one input pulse of either sense."""
    t = np.asarray(t, float)
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if t.ndim != 1 or t.size < 3 or vin.shape != t.shape or vout.shape != t.shape:
        raise MeasureError("time, input and output must be equal vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("waveform not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")

    low, half, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    starts = {direction: first_crossing(t, vin, low if direction > 0 else high, direction, what="input")
              for direction in (1, -1)}
    result = {}
    for direction, start in starts.items():
        later = [other for other in starts.values() if other > start]
        stop = min(later) if later else t[-1]
        middle = first_crossing(t, vin, half, direction, start, stop, what="input")

        # output moves the other way, so it is searched from the input's 10 % point on
        sense = -direction
        first, last = (low, high) if sense > 0 else (high, low)
        out_start = first_crossing(t, vout, first, sense, start, stop, what="output")
        out_middle = first_crossing(t, vout, half, sense, start, stop, what="output")
        out_end = first_crossing(t, vout, last, sense, out_start, stop, what="output")
        if sense > 0:
            result["tplh"] = out_middle - middle
            result["rise"] = out_end - out_start
        else:
            result["tphl"] = out_middle - middle
            result["fall"] = out_end - out_start
    return result


def inverter_rows(vectors, nfet, corner):
    t = vectors["time"]
    delay, fanout = [], []
    for case, (width, load) in enumerate((width, load) for width in INVERTER_WIDTHS for load in LOADS):
        try:
            timing = inverter_timing(t, vectors[f"v(a{case})"], vectors[f"v(y{case})"], corner.vdd)
        except MeasureError as error:
            raise MeasureError(f"inverter {nfet} Wn {width:g} load {load:g} at {corner.name}: {error}") from error
        delay.append((corner.name, width, 2 * width, load, timing["tphl"], timing["tplh"], timing["rise"], timing["fall"]))
    for case, width in enumerate(INVERTER_WIDTHS):
        try:
            timing = inverter_timing(t, vectors[f"v(fa{case})"], vectors[f"v(fy{case})"], corner.vdd)
        except MeasureError as error:
            raise MeasureError(f"fanout-of-four {nfet} Wn {width:g} at {corner.name}: {error}") from error
        fanout.append((nfet, corner.name, width, 2 * width, timing["tphl"], timing["tplh"], timing["rise"], timing["fall"]))
    return delay, fanout


# output

def write_csv(path, columns, rows):
    lines = [",".join(columns)]
    for row in rows:
        if len(row) != len(columns):
            raise ValueError(f"{path}: row of {len(row)} fields for {len(columns)} columns")
        lines.append(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(rows)} rows)")


def figure(value, scale):
    return "-" if value is None else f"{value * scale:.3g}"


def summary(corners, sweeps, leaks, delays, fanouts):
    lines = [f"gm/ID at VDS = VDD/2, W {SWEEP_WIDTH:g} um in {SWEEP_FINGERS} fingers (pfet_01v8 as magnitudes).",
             "Where gm/ID crosses a value twice, the crossing at the higher VGS is given.",
             "A dash marks a value that the sweep from 0 to VDD does not reach.", ""]
    targets = "".join(f"{target:>9}" for target in TARGETS)
    for device in DEVICES:
        lines.append(f"{device.name:<18}{'id_w (uA/um) at gm/ID':>36}   {'ft (GHz) at gm/ID':>36}")
        lines.append(f"{'corner':<10}{'L (um)':>8}{targets}   {targets}")
        for corner in corners:
            table = np.array([row[1:] for row in sweeps[device.name, corner.name]], float)
            lengths = np.array([row[0] for row in sweeps[device.name, corner.name]])
            for length in device.lengths:
                part = table[lengths == length]
                id_w = [at_gm_id(part[:, 3], part[:, 4], target) for target in TARGETS]
                ft = [at_gm_id(part[:, 3], part[:, 5], target) for target in TARGETS]
                lines.append(f"{corner.name:<10}{length:>8.2f}" + "".join(f"{figure(v, 1e6):>9}" for v in id_w)
                             + "   " + "".join(f"{figure(v, 1e-9):>9}" for v in ft))
        lines.append("")

    names = "".join(f"{corner.name:>10}" for corner in corners)
    lines += ["leakage at VGS = 0, VDS = VDD (nA per um of W)", f"{'device':<18}{'L (um)':>8}{names}"]
    for device in DEVICES:
        for length in device.lengths:
            values = {row[2]: row[5] for row in leaks if row[0] == device.name and row[1] == length}
            lines.append(f"{device.name:<18}{length:>8.2f}" + "".join(f"{values[c.name] * 1e9:>10.3g}" for c in corners))
    lines.append("")

    lines += [f"fanout-of-four delay, mean of tpHL and tpLH (ps), L {INVERTER_LENGTH:g} um, pfet W twice the nfet W",
              f"{'nfet':<18}{'Wn (um)':>8}{names}"]
    for nfet in INVERTER_NFETS:
        for width in INVERTER_WIDTHS:
            values = {row[1]: (row[4] + row[5]) / 2 for row in fanouts if row[0] == nfet and row[2] == width}
            lines.append(f"{nfet:<18}{width:>8.2f}" + "".join(f"{values[c.name] * 1e12:>10.1f}" for c in corners))
    lines.append("")

    lines += ["tpHL / tpLH (ps) with Wn 2 um and 10 fF", f"{'nfet':<18}{'':>8}{names}"]
    for nfet in INVERTER_NFETS:
        values = {row[0]: f"{row[4] * 1e12:.0f}/{row[5] * 1e12:.0f}" for row in delays[nfet]
                  if row[1] == 2.0 and abs(row[3] - 10e-15) < 1e-18}
        lines.append(f"{nfet:<18}{'':>8}" + "".join(f"{values[c.name]:>10}" for c in corners))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, leakage and inverter delay tables from ngspice")
    parser.add_argument("--out", default="build/tables", help="output folder (default build/tables)")
    parser.add_argument("--limits", default=str(LIMITS), help="corner list (default signoff/mamut_edge.limits.toml)")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS, help=f"ngspice processes at once, 1 to {MAX_WORKERS}")
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= MAX_WORKERS:
        parser.error(f"--jobs must lie between 1 and {MAX_WORKERS}")

    began = time.monotonic()
    out = Path(options.out)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ngspice = os.environ.get("NGSPICE", "ngspice")
    try:
        corners = read_corners(options.limits)
        jobs = [sweep_job(device, corner, pdk_root) for device in DEVICES for corner in corners]
        jobs += [inverter_job(nfet, corner, pdk_root) for nfet in INVERTER_NFETS for corner in corners]
    except SetupError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)

    try:
        results = run_all(jobs, out, ngspice, options.jobs)
        sweeps, leaks, delays, fanouts = {}, [], {nfet: [] for nfet in INVERTER_NFETS}, []
        for job in jobs:
            if job.kind == "sweep":
                sweeps[job.device.name, job.corner.name] = gmid_table(results[job.name], job.device, job.corner)
                leaks += leakage(results[job.name], job.device, job.corner)
            else:
                delay, fanout = inverter_rows(results[job.name], job.nfet, job.corner)
                delays[job.nfet] += delay
                fanouts += fanout
        text = summary(corners, sweeps, leaks, delays, fanouts)
    except (RunError, MeasureError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    for (device, corner), rows in sweeps.items():
        write_csv(out / f"gmid_{device}_{corner}.csv", ("l", "vgs", "id", "gm", "gm_id", "id_w", "ft"), rows)
    write_csv(out / "leakage.csv", ("device", "l", "corner", "vdd", "temp", "id_w"), leaks)
    for nfet, rows in delays.items():
        write_csv(out / f"inverter_{nfet}.csv", ("corner", "wn", "wp", "load", "tphl", "tplh", "rise", "fall"), rows)
    write_csv(out / "fo4.csv", ("nfet", "corner", "wn", "wp", "tphl", "tplh", "rise", "fall"), fanouts)
    (out / "summary.txt").write_text(text)
    print(f"wrote {out / 'summary.txt'}")
    print(f"tables: {len(jobs)} ngspice runs in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
