import argparse
import os
import sys

import numpy as np

from . import figures, raw
from .figures import MeasureError

PATTERN_BITS = "B38F0FF00AA5D963"
# PRBS7 (x^7 + x^6 + 1) from the all-ones state, its first 64 bits
PATTERN_POLARITY = "FE041851E459D4FA"
# centre of the gate pulse of the pattern testbench's reference stack, before the first clock edge
REFERENCE_ANCHOR = 0.1e-6 + 70e-12

# the supply rings with its bypass for about 70 ns after a pulse, and its slow tail adds 0.1 pJ from 300 to 500 ns
SLEEP_SPAN = 400e-9
ENERGY_AFTER = 300e-9
# the one-pulse testbench is kept short for its mismatch rows, so its energy stops inside that ring
ONE_PULSE_AFTER = 35e-9


def load(path, names):
    # ngspice writes a let vector as v(name) or i(name) once it has a unit
    vectors = {}
    for name, values in raw.read(path).items():
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            vectors.setdefault(name[2:-1], values)
        vectors.setdefault(name, values)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: vectors missing: {', '.join(missing)}")
    return vectors


def ones(vectors, vdd, bits):
    t = vectors["time"]
    edges = figures.clock_edges(t, vectors["ck"], vdd)
    if edges.size < len(bits):
        raise MeasureError(f"{edges.size} clock edges for {len(bits)} bits")
    found = []
    for index, bit in enumerate(bits):
        sampled = int(figures.value_at(t, vectors["data"], edges[index]) > vdd / 2)
        if sampled != bit:
            raise MeasureError(f"bit {index}: DATA is {sampled} at the clock edge, the bench meant {bit}")
        if bit:
            found.append(edges[index])
    return found


def clock_still(vectors, vdd, edge, start, stop):
    """Fails when CK crosses VDD/2 between start and stop other than at edge."""
    t = vectors["time"]
    clock = np.concatenate([figures.crossings(t, vectors["ck"], vdd / 2, sense) for sense in (+1, -1)])
    moves = clock[(clock > start) & (clock < stop) & (clock != edge)]
    if moves.size:
        raise MeasureError(f"CK moves at {moves[0]:.4g} s, within the sleep or energy window of the edge at {edge:.4g} s")


def stress(vectors, start, stop):
    """Largest voltage across any two terminals of the class-C switch and of its cascode."""
    t = vectors["time"]
    peaks = {}
    for figure, device in (("stress_peak_v", "switch"), ("cascode_peak_v", "cascode")):
        names = [name for name in vectors if name.startswith(device + "_")]
        if not names:
            raise MeasureError(f"no stress vectors of the {device} ({device}_*)")
        peaks[figure] = max(float(np.abs(figures.window(t, vectors[name], start, stop)[1]).max()) for name in names)
    return peaks


def pulse(vectors, vdd):
    t = vectors["time"]
    results = {key: [] for key in (
        "vpp", "band_low_ghz", "band_high_ghz", "band_width_ghz", "energy_pj", "delay_ns",
        "rail_margin_ps", "rail_bounce_pct", "drain_peak_v", "stress_peak_v", "cascode_peak_v", "drvg_early_pct",
        "supply_dip_pct", "supply_overshoot_pct",
        "nandb_width_ps", "drvg_width_ps", "idle_drvg_pct", "sleep_ua")}
    edges = ones(vectors, vdd, [0, 1, 1, 0])
    polarities = [int(figures.value_at(t, vectors["pol"], edge) > vdd / 2) for edge in edges]
    if polarities != [0, 1]:
        raise MeasureError(f"POL at the two ones is {polarities}, the pulse bench sends a POL-low then a POL-high one")

    # CK falls between two ones, so a still clock around each also keeps one's energy out of the next's sleep
    for edge in edges:
        clock_still(vectors, vdd, edge, edge - SLEEP_SPAN, edge + ENERGY_AFTER)

    for edge, polarity in zip(edges, polarities):
        stop = edge + 30e-9
        results["vpp"].append(figures.peak_to_peak(t, vectors["rfout"], edge, stop))
        low, high = figures.band(t, vectors["rfout"], edge)
        results["band_low_ghz"].append(low / 1e9)
        results["band_high_ghz"].append(high / 1e9)
        results["band_width_ghz"].append((high - low) / 1e9)
        energy, sleep = figures.energy(t, vectors["isupply"], vdd, edge, edge - SLEEP_SPAN, edge - 2e-9,
                                       after=ENERGY_AFTER)
        results["energy_pj"].append(energy * 1e12)
        results["sleep_ua"].append(sleep * 1e6)
        results["delay_ns"].append((figures.envelope_peak_time(t, vectors["rfout"], edge, edge + 10e-9) - edge) * 1e9)
        results["rail_margin_ps"].append(1e12 * figures.rail_margin(
            t, vectors["vvdd"], vectors["vgnd"], vectors["pm"], vectors["ckd"], vdd, edge, edge + 10e-9))
        _, drain = figures.window(t, np.maximum(vectors["drain"], vectors["drainb"]), edge, stop)
        results["drain_peak_v"].append(float(drain.max()))
        for figure, value in stress(vectors, edge, stop).items():
            results[figure].append(value)
        dip, overshoot = figures.supply_excursion(t, vectors["vdd_pin"], edge, edge - SLEEP_SPAN, edge - 2e-9)
        results["supply_dip_pct"].append(100 * dip)
        results["supply_overshoot_pct"].append(100 * overshoot)
        ckd_rise = figures.first_crossing(t, vectors["ckd"], vdd / 2, +1, edge, edge + 10e-9, "CKD")
        # NANDB rides on VVDD while the rails settle, so its switching is sought only from CKD on
        results["rail_bounce_pct"].append(100 * figures.rail_bounce(
            t, vectors["vvdd"], vectors["vgnd"], vectors["vdd_pin"], vectors["nandb"], vdd, ckd_rise, edge + 10e-9))
        firing, idle = ("drvga", "drvgb") if polarity == 0 else ("drvgb", "drvga")
        _, early = figures.window(t, np.maximum(vectors["drvga"], vectors["drvgb"]), edge, ckd_rise)
        results["drvg_early_pct"].append(100 * float(early.max()) / vdd)
        _, still = figures.window(t, vectors[idle], edge, stop)
        results["idle_drvg_pct"].append(100 * float(still.max()) / vdd)
        results["nandb_width_ps"].append(1e12 * figures.low_pulse_width(
            t, vectors["nandb"], vdd / 2, edge, edge + 10e-9, "NANDB"))
        results["drvg_width_ps"].append(1e12 * figures.high_pulse_fwhm(
            t, vectors[firing], edge, edge + 10e-9, "DRVG"))
    lower_bounded = {"vpp", "band_low_ghz", "band_width_ghz", "rail_margin_ps"}
    worst = {key: figures.worst(values, "min" if key in lower_bounded else "max") for key, values in results.items()}
    worst["pol_correlation"] = figures.correlation(t, vectors["rfout"], edges[0], edges[1])
    return worst


def one_pulse(vectors, vdd):
    t = vectors["time"]
    edge = ones(vectors, vdd, [1])[0]
    clock_still(vectors, vdd, edge, t[0], edge + ONE_PULSE_AFTER)
    stop = edge + ONE_PULSE_AFTER
    low, high = figures.band(t, vectors["rfout"], edge)
    energy, _ = figures.energy(t, vectors["isupply"], vdd, edge, edge - 3.5e-9, edge - 1e-9, after=ONE_PULSE_AFTER)
    _, drvg = figures.window(t, vectors["drvg"], edge, edge + 10e-9)
    _, supply = figures.window(t, vectors["vdd_pin"], edge, edge + 10e-9)
    peak = int(np.argmax(drvg))
    if supply[peak] <= 0:
        raise MeasureError(f"internal supply is {supply[peak]:.4g} V at DRVG's peak")
    return {
        "vpp": figures.peak_to_peak(t, vectors["rfout"], edge, stop),
        "band_low_ghz": low / 1e9,
        "band_high_ghz": high / 1e9,
        "energy_pj": 1e12 * energy,
        "nandb_width_ps": 1e12 * figures.low_pulse_width(t, vectors["nandb"], vdd / 2, edge, edge + 10e-9, "NANDB"),
        "drvg_width_ps": 1e12 * figures.high_pulse_fwhm(t, vectors["drvg"], edge, edge + 10e-9, "DRVG"),
        # against the internal supply at the peak's instant, the rail that the output stage pulls to
        "drvg_peak_pct": 100 * float(drvg[peak] / supply[peak]),
        "switch_ds_v": float(np.abs(figures.window(t, vectors["switch_ds"], edge, stop)[1]).max()),
        "switch_dg_v": float(np.abs(figures.window(t, vectors["switch_dg"], edge, stop)[1]).max()),
        # DRVG over VSS is the switch's gate to source
        "switch_gs_v": float(drvg.max()),
    }


def pattern(vectors, vdd, bits, polarities):
    t = vectors["time"]
    reference = (t, vectors["reference"], REFERENCE_ANCHOR)
    misses = figures.pattern_errors(t, vectors["ck"], vectors["data"], vectors["rfout"], vdd, bits,
                                    polarity=(vectors["pol"], polarities, vectors["drive"]), reference=reference)
    for index, reason in misses:
        print(f"bit {index}: {reason}", file=sys.stderr)
    return {"errors": len(misses)}


def sleep(vectors, vdd):
    t = vectors["time"]
    edges = np.sort(np.concatenate((figures.crossings(t, vectors["ck"], vdd / 2, +1),
                                    figures.crossings(t, vectors["ck"], vdd / 2, -1))))
    if edges.size != 4:
        raise MeasureError(f"{edges.size} clock crossings, the sleep bench makes 4")
    rises = edges[::2]
    bits = [int(figures.value_at(t, vectors["data"], edge) > vdd / 2) for edge in rises]
    if bits != [1, 0]:
        raise MeasureError(f"DATA at the clock edges is {bits}, the sleep bench sends a one then a zero")
    currents = [figures.mean(t, vectors["isupply"], edge + 3e-6, edge + 5e-6) for edge in edges]
    return {"current_ua": 1e6 * figures.worst(currents, "max")}


def width(vectors, vdd):
    t = vectors["time"]
    edge = ones(vectors, vdd, [1])[0]
    return {
        "width_ps": 1e12 * figures.low_pulse_width(t, vectors["nandb"], vdd / 2, edge, edge + 10e-9, "NANDB"),
        "drvg_width_ps": 1e12 * figures.high_pulse_fwhm(t, vectors["drvg"], edge, edge + 10e-9, "DRVG"),
    }


NEEDS = {
    "pulse": ["time", "ck", "data", "pol", "rfout", "vdd_pin", "isupply", "pm", "ckd", "vvdd", "vgnd", "nandb", "drvga",
              "drvgb", "drain", "drainb"],
    "pattern": ["time", "ck", "data", "pol", "rfout", "reference", "drive"],
    "sleep": ["time", "ck", "data", "isupply"],
    "width": ["time", "ck", "data", "nandb", "drvg"],
    "one_pulse": ["time", "ck", "data", "rfout", "vdd_pin", "isupply", "nandb", "drvg", "switch_ds", "switch_dg"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.bench")
    parser.add_argument("bench", choices=sorted(NEEDS))
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--bits", default=PATTERN_BITS, help="pattern in hex, first bit first")
    parser.add_argument("--polarity", default=PATTERN_POLARITY, help="POL pattern in hex, first bit first")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = args.raw or os.path.join(os.environ["SIGNOFF_DIR"], f"{args.bench}.raw")
    except (KeyError, ValueError) as error:
        print(f"measure: no supply or run folder given ({error})", file=sys.stderr)
        return 2
    try:
        vectors = load(path, NEEDS[args.bench])
        if args.bench == "pulse":
            result = pulse(vectors, vdd)
        elif args.bench == "pattern":
            result = pattern(vectors, vdd, figures.bits_from_hex(args.bits), figures.bits_from_hex(args.polarity))
        elif args.bench == "sleep":
            result = sleep(vectors, vdd)
        elif args.bench == "one_pulse":
            result = one_pulse(vectors, vdd)
        else:
            result = width(vectors, vdd)
    except (MeasureError, raw.RawError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
