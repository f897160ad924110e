import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from model import spice

from . import bench, raw
from .figures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "one_pulse.sp"
SLEEP_DECK = ROOT / "benches" / "sleep.sp"
MACRO = ROOT / "spice" / "mamut_edge.sp"

# two's complement, narrowest first
CODES = ["100", "101", "110", "111", "000", "001", "010", "011"]
NOMINAL = "000"
# the thin-oxide switch's terminal pairs
STRESS = ("switch_gs_v", "switch_ds_v", "switch_dg_v")

# the largest change of the array, in both directions, against its settled width
SETUP_MOVES = (("100", "011"), ("011", "100"))
SETUP_OFFSETS_NS = (3.0, 2.0, 1.5, 1.0, 0.5, 0.0)
# within a fifth of the narrowing step
SETUP_TOLERANCE = 0.01


def code_value(code):
    if not re.fullmatch(r"[01]{3}", code):
        raise MeasureError(f"trim code {code!r} is not three bits")
    value = int(code, 2)
    return value - 8 if value >= 4 else value


def bits(code):
    code_value(code)
    return {f"trim_bit{index}": int(code[2 - index]) for index in range(3)}


# decks

def on_cells(template, header, netlist, written, raw_name):
    """The deck on the given cells, writing raw_name instead of its one raw file written."""
    include = ".include $ROOT/spice/mamut_edge.sp"
    if include not in template:
        raise MeasureError("deck: the macro's include line is missing")
    if template.count(f"write {written}") != 1:
        raise MeasureError(f"deck: no single write of {written}")
    text = template.replace(include, f".include {header}\n.include {netlist}\n.include {MACRO}")
    return text.replace(f"write {written}", f"write {raw_name}")


def deck(template, header, netlist, raw_name, levels):
    """The one-pulse deck on the given cells, its trim sources replaced by levels (bit -> source text)."""
    text = on_cells(template, header, netlist, "one_pulse.raw", raw_name)
    for index in range(3):
        pattern = re.compile(rf"^vtrim{index} trim{index}_level 0 .*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise MeasureError(f"one-pulse deck: no single source for TRIM{index}")
        text = pattern.sub(f"vtrim{index} trim{index}_level 0 {levels[index]}", text)
    return text


def static_deck(template, header, netlist, raw_name, code, vdd):
    return deck(template, header, netlist, raw_name, [f"{bit * vdd:g}" for bit in
                                                    (bits(code)[f"trim_bit{index}"] for index in range(3))])


def moving_deck(template, header, netlist, raw_name, before, after, when, vdd, ramp=50e-12):
    levels = []
    for index in range(3):
        start = bits(before)[f"trim_bit{index}"] * vdd
        stop = bits(after)[f"trim_bit{index}"] * vdd
        levels.append(f"pwl(0 {start:g} {when:.6g} {start:g} {when + ramp:.6g} {stop:g})")
    return deck(template, header, netlist, raw_name, levels)


def tied_deck(template, header, netlist, raw_name, code, vdd):
    """A deck whose TRIM pins are tied low through resistors, driven instead to code through the same resistors."""
    written = re.findall(r"^write (\S+\.raw)", template, re.MULTILINE)
    if len(written) != 1:
        raise MeasureError("deck: no single raw file written")
    text = on_cells(template, header, netlist, written[0], raw_name)
    for index in range(3):
        line = f"rtrim{index} trim{index} 0 1k"
        if text.count(line) != 1:
            raise MeasureError(f"deck: no single tie of TRIM{index}")
        level = bits(code)[f"trim_bit{index}"] * vdd
        text = text.replace(line, f"vtrim{index} trim{index}_level 0 {level:g}\nrtrim{index} trim{index}_level trim{index} 1k")
    return text


def clock_edge(template):
    """CK's 50% time in the one-pulse deck, from its pulse source."""
    match = re.search(r"^vck \S+ 0 pulse\(0 \{vdd\} (\S+) (\S+) ", template, re.MULTILINE)
    if not match:
        raise MeasureError("one-pulse deck: CK's pulse source not found")
    return spice_number(match.group(1)) + spice_number(match.group(2)) / 2


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# figures

def sweep_figures(results):
    """The sweep's figures from each code's one-pulse figures (code -> dict)."""
    missing = [code for code in CODES if code not in results]
    if missing:
        raise MeasureError(f"trim sweep: codes missing: {', '.join(missing)}")
    for code in CODES:
        for key in ("drvg_width_ps", "drvg_peak_pct", "vpp", *STRESS):
            value = results[code].get(key)
            if value is None or not math.isfinite(value):
                raise MeasureError(f"trim sweep: code {code} has no {key}")
    widths = [results[code]["drvg_width_ps"] for code in CODES]
    nominal = results[NOMINAL]["drvg_width_ps"]
    if nominal <= 0:
        raise MeasureError(f"trim sweep: width {nominal} ps at code {NOMINAL}")
    steps = [100 * (wider - narrower) / nominal for narrower, wider in zip(widths, widths[1:])]
    return {
        "nonmonotonic": sum(step <= 0 for step in steps),
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
        "range_narrow_pct": 100 * (1 - widths[0] / nominal),
        "range_wide_pct": 100 * (widths[-1] / nominal - 1),
        "drvg_width_min_ps": min(widths),
        "drvg_peak_min_pct": min(results[code]["drvg_peak_pct"] for code in CODES),
        "vpp_min": min(results[code]["vpp"] for code in CODES),
        "stress_max_v": max(results[code][key] for code in CODES for key in STRESS),
    }


def setup_time(settled, moved):
    """Smallest offset (ns) from which every earlier TRIM change gives its settled width.

    settled: final code -> width; moved: (before, after, offset_ns) -> width."""
    offsets = sorted({offset for _, _, offset in moved}, reverse=True)
    if not offsets:
        raise MeasureError("trim setup: no runs")
    passing = None
    for offset in offsets:
        for before, after in SETUP_MOVES:
            if (before, after, offset) not in moved:
                raise MeasureError(f"trim setup: no run from {before} to {after} at {offset} ns")
            if after not in settled or not settled[after] > 0:
                raise MeasureError(f"trim setup: no settled width at code {after}")
            error = abs(moved[(before, after, offset)] / settled[after] - 1)
            if not math.isfinite(error) or error > SETUP_TOLERANCE:
                break
        else:
            passing = offset
            continue
        break
    if passing is None:
        raise MeasureError(f"trim setup: the width is wrong even with TRIM set {offsets[0]} ns before CK")
    return passing


# runs

def one_pulse(folder, name, text, vdd):
    spice.simulate(folder, name, text)
    vectors = bench.load(os.path.join(folder, f"{name}.raw"), bench.NEEDS["one_pulse"])
    return bench.one_pulse(vectors, vdd)


def run_sweep(folder, vdd, header, netlist):
    template = DECK.read_text()
    results = {}
    for code in CODES:
        name = f"trim_{code}"
        results[code] = one_pulse(folder, name, static_deck(template, header, netlist, f"{name}.raw", code, vdd), vdd)
    return results


def run_setup(folder, vdd, header, netlist):
    template = DECK.read_text()
    edge = clock_edge(template)
    settled, moved = {}, {}
    for _, after in SETUP_MOVES:
        name = f"setup_{after}"
        settled[after] = one_pulse(folder, name, static_deck(template, header, netlist, f"{name}.raw", after, vdd),
                                   vdd)["drvg_width_ps"]
    for offset in SETUP_OFFSETS_NS:
        for before, after in SETUP_MOVES:
            name = f"setup_{before}_{after}_{int(offset * 1000)}ps"
            text = moving_deck(template, header, netlist, f"{name}.raw", before, after, edge - offset * 1e-9, vdd)
            moved[(before, after, offset)] = one_pulse(folder, name, text, vdd)["drvg_width_ps"]
            if abs(moved[(before, after, offset)] / settled[after] - 1) > SETUP_TOLERANCE:
                return settled, moved
    return settled, moved


def run_sleep(folder, vdd, header, netlist):
    template = SLEEP_DECK.read_text()
    currents = {}
    for code in CODES:
        name = f"sleep_{code}"
        spice.simulate(folder, name, tied_deck(template, header, netlist, f"{name}.raw", code, vdd))
        vectors = bench.load(os.path.join(folder, f"{name}.raw"), bench.NEEDS["sleep"])
        currents[code] = bench.sleep(vectors, vdd)["current_ua"]
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.trim")
    parser.add_argument("what", choices=["sweep", "setup", "sleep"])
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"trim: run folder, supply, header or netlist not given ({error})", file=sys.stderr)
        return 2
    try:
        if args.what == "sweep":
            results = run_sweep(folder, vdd, header, netlist)
            figures = sweep_figures(results)
            record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "codes": results}
        elif args.what == "sleep":
            currents = run_sleep(folder, vdd, header, netlist)
            figures = {"current_max_ua": max(currents.values()),
                       "current_spread_ua": max(currents.values()) - min(currents.values())}
            record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "current_ua": currents}
        else:
            settled, moved = run_setup(folder, vdd, header, netlist)
            figures = {"setup_ns": setup_time(settled, moved)}
            record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "settled": settled,
                      "moved": [[before, after, offset, width] for (before, after, offset), width in moved.items()]}
    except (MeasureError, raw.RawError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, f"trim_{args.what}.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
