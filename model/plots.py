import argparse
import io
import json
import math
import os
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import EngFormatter
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from measure import bench, figures, raw
from measure.figures import MeasureError

from . import mamut_edge as model

PULSE_BITS = [0, 1, 1, 0]
TIMING_TRACES = ["ck", "data", "wake", "pm", "vvdd", "vgnd", "ckd", "nandb", "drvg", "done", "rfout"]
MODEL_KEYS = ("corner", "vdd", "pulse_energy", "clock_energy", "sleep_current")
DOWNLINK = {"eirp": 4.0, "frequency": 915e6, "gain": 1.0}
NETLISTS = {"extracted": "extracted core layout", "schematic": "schematic"}
SOFTWARE = "make plots (model/plots.py)"
WIDTH_INCHES = 8.0
DPI = 100


class PlotError(ValueError):
    pass


# inputs

def read_limits(path):
    """The specification's bounds that the plots mark, in SI units."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from error

    rows = {row.get("name"): row for row in table.get("spec", [])}
    corners = {corner.get("name"): corner for corner in table.get("corner", [])}

    def bound(name, key, unit, scale):
        row = rows.get(name)
        if row is None or key not in row:
            raise PlotError(f"{path}: no row {name} with a {key}")
        if row.get("unit") != unit:
            raise PlotError(f"{path}: row {name} is in {row.get('unit')!r}, the plots expect {unit!r}")
        return float(row[key]) * scale

    energy = bound("energy", "max", "pJ", 1e-12)
    sleep_current = bound("sleep_current", "max", "uA", 1e-6)
    sleep_corners = rows["sleep_current"].get("corners", [])
    if len(sleep_corners) != 1:
        raise PlotError(f"{path}: row sleep_current names {sleep_corners!r}, the plots expect one corner")
    sleep_corner = sleep_corners[0]
    if sleep_corner not in corners or "vdd" not in corners[sleep_corner]:
        raise PlotError(f"{path}: corner {sleep_corner} of row sleep_current has no vdd")
    return {
        "energy": energy,
        "sleep_current": sleep_current,
        "sleep_corner": sleep_corner,
        "sleep_power": sleep_current * float(corners[sleep_corner]["vdd"]),
        "band_low": bound("band_low", "min", "GHz", 1e9),
        "band_high": bound("band_high", "max", "GHz", 1e9),
        "vdd": {name: float(corner["vdd"]) for name, corner in corners.items() if "vdd" in corner},
    }


def read_model(path):
    """Corner name and model parameters from one model.json of the model bench."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not a JSON object")
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise PlotError(f"{path}: keys missing: {', '.join(missing)}")

    corner = data["corner"]
    if not isinstance(corner, str) or not corner:
        raise PlotError(f"{path}: corner {corner!r} is not a name")
    values = {}
    for key in MODEL_KEYS[1:]:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{path}: {key} = {value!r} is not a number")
        values[key] = float(value)
    if values["vdd"] <= 0 or values["pulse_energy"] <= 0:
        raise PlotError(f"{path}: vdd and pulse_energy must be positive")
    if values["clock_energy"] < 0 or values["sleep_current"] < 0:
        raise PlotError(f"{path}: clock_energy and sleep_current must not be negative")
    return corner, model.Parameters(**values)


def read_models(paths):
    corners = {}
    for path in paths:
        corner, parameters = read_model(path)
        if corner in corners:
            raise PlotError(f"{path}: corner {corner} given twice")
        corners[corner] = parameters
    if not corners:
        raise PlotError("no model parameters given")
    return corners


def read_pulse(path, vdd):
    """Vectors of the pulse testbench and the CK edge of its first one."""
    vectors = bench.load(path, ["time"] + TIMING_TRACES)
    edge = bench.ones(vectors, vdd, PULSE_BITS)[0]
    return vectors, edge


# measurements

def power_bound(limits, rate):
    return limits["energy"] * np.asarray(rate, float) + limits["sleep_power"]


def timing_window(vectors, edge, vdd, before=0.5e-9, after=1.5e-9, limit=20e-9):
    """Start and stop of a window from before the CK edge past the return to sleep."""
    t = vectors["time"]
    pm_rise = figures.first_crossing(t, vectors["pm"], vdd / 2, +1, edge, edge + limit, "PM")
    ckd_fall = figures.first_crossing(t, vectors["ckd"], vdd / 2, -1, edge, edge + limit, "CKD")
    stop = max(pm_rise, ckd_fall) + after
    if edge - before < t[0] or stop > t[-1]:
        raise MeasureError("timing window lies outside the run")
    return edge - before, stop


SEQUENCE = [("wake", +1, "WAKE up"), ("pm", -1, "PM down"), ("ckd", +1, "CKD up"), ("nandb", -1, "NANDB down"),
            ("nandb", +1, "NANDB up"), ("drvg", +1, "DRVG up"), ("drvg", -1, "DRVG down"), ("done", +1, "DONE up"),
            ("wake", -1, "WAKE down"), ("ckd", -1, "CKD down"), ("done", -1, "DONE down"), ("pm", +1, "PM up")]


def sequence(vectors, edge, vdd, limit=20e-9):
    """Each event's crossing of VDD/2 after the CK edge, in the order of the wake and sleep sequence."""
    t = vectors["time"]
    events = []
    start = edge
    for name, direction, label in SEQUENCE:
        crossing = figures.first_crossing(t, vectors[name], vdd / 2, direction, start, edge + limit, label)
        events.append((label, crossing - edge))
        if name in ("wake", "pm", "ckd"):
            start = max(start, crossing)
    return events


# figures

def _save(figure, path, description):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)

    # a 256-color palette keeps each plot near a third of its RGBA size, well under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    metadata = PngInfo()
    metadata.add_text("Software", SOFTWARE)
    metadata.add_text("Description", f"Generated by {SOFTWARE}: {description}")
    image.save(path, pnginfo=metadata, optimize=True)


def _caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=7, color="0.35", va="bottom")


def plot_power(corners, limits, path):
    rate = np.logspace(3, 7, 161)
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 5.5))

    for corner, parameters in corners.items():
        axes.loglog(rate, model.mean_power(parameters, rate, rate), linewidth=1.6,
                    label=f"model, {corner}: Eap {parameters.pulse_energy * 1e12:.1f} pJ, "
                          f"P0Hz {parameters.sleep_power * 1e6:.3f} µW")

    # specification bound and its two terms
    axes.loglog(rate, power_bound(limits, rate), "k--", linewidth=1.2, marker="o", markersize=4,
                markevery=40, label=f"specification: {limits['energy'] * 1e12:g} pJ × rate + P0Hz")
    axes.loglog(rate, limits["energy"] * rate, color="0.5", linestyle=":", linewidth=1)
    axes.axhline(limits["sleep_power"], color="0.5", linestyle=":", linewidth=1)
    axes.plot([rate[0]], [limits["energy"] * rate[0]], "kv", markersize=6)
    axes.annotate(f"Eap {limits['energy'] * 1e12:g} pJ × rate", (rate[0], limits["energy"] * rate[0]),
                  xytext=(8, -12), textcoords="offset points", fontsize=8)
    axes.plot([rate[0]], [limits["sleep_power"]], "k^", markersize=6)
    axes.annotate(f"P0Hz {limits['sleep_current'] * 1e6:g} µA × {limits['sleep_power'] / limits['sleep_current']:g} V "
                  f"({limits['sleep_corner']})", (rate[0], limits["sleep_power"]),
                  xytext=(8, -12), textcoords="offset points", fontsize=8)

    axes.xaxis.set_major_formatter(EngFormatter(unit="b/s"))
    axes.yaxis.set_major_formatter(EngFormatter(unit="W"))
    axes.set_xlabel("bit rate, every bit a one, CK at the bit rate")
    axes.set_ylabel("mean power")
    axes.set_title(f"Mean power against rate (model, {', '.join(corners)})")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    _caption(figure, f"Generated by {SOFTWARE} from the model testbench's parameters.")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    _save(figure, path, f"model mean power against rate at {', '.join(corners)}")


def plot_range(corners, efficiency, path):
    distance = np.logspace(0, math.log10(30), 161)
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 5.5))

    for corner, parameters in corners.items():
        rate = model.rate_at_range(parameters, distance, efficiency=efficiency, **DOWNLINK)
        # sleep alone is not paid where the rate is zero, which a log axis cannot show
        rate = np.where(rate > 0, rate, np.nan)
        axes.loglog(distance, rate, linewidth=1.6, label=f"model, {corner}")

    axes.xaxis.set_major_formatter(EngFormatter(unit="m"))
    axes.yaxis.set_major_formatter(EngFormatter(unit="b/s"))
    axes.set_xlabel("free-space range")
    axes.set_ylabel("bit rate, every bit a one")
    axes.set_title(f"Bit rate against range (model, {', '.join(corners)})\n"
                   f"{DOWNLINK['frequency'] / 1e6:g} MHz downlink at {DOWNLINK['eirp']:g} W EIRP, "
                   f"{10 * math.log10(DOWNLINK['gain']):g} dBi antennas, "
                   f"harvester efficiency {100 * efficiency:g}%", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    _caption(figure, f"Generated by {SOFTWARE} from the model testbench's parameters.")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    _save(figure, path, f"model bit rate against range at {', '.join(corners)}, efficiency {100 * efficiency:g}%")


def plot_pulse(vectors, edge, limits, label, path, before=0.5e-9, after=5e-9):
    t = vectors["time"]
    rfout = vectors["rfout"]
    low, high = figures.band(t, rfout, edge)
    frequency, level = figures.spectrum(t, rfout, edge)
    tw, vw = figures.window(t, rfout, edge - before, edge + after)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_INCHES, 7))
    top.plot(1e9 * (tw - edge), vw, linewidth=1)
    top.set_xlim(-1e9 * before, 1e9 * after)
    top.set_xlabel("time from the CK edge (ns)")
    top.set_ylabel("RFOUT (V)")
    top.set_title(f"Pulse into 50 Ω, {vw.max() - vw.min():.2f} Vpp ({label})", fontsize=10)
    top.grid(True, linewidth=0.3)

    shown = frequency <= 8e9
    bottom.plot(frequency[shown] / 1e9, level[shown], linewidth=1)
    bottom.axvspan(limits["band_low"] / 1e9, limits["band_high"] / 1e9, color="tab:green", alpha=0.12,
                   label=f"specification {limits['band_low'] / 1e9:g} to {limits['band_high'] / 1e9:g} GHz")
    for bound in (limits["band_low"], limits["band_high"]):
        bottom.axvline(bound / 1e9, color="tab:green", linestyle="--", linewidth=1)
    bottom.axhline(-10, color="0.5", linestyle=":", linewidth=1)
    for edge_frequency, side, shift in ((low, "left", 5), (high, "right", -5)):
        bottom.plot([edge_frequency / 1e9], [-10], "rv", markersize=6)
        bottom.annotate(f"{edge_frequency / 1e9:.2f}", (edge_frequency / 1e9, -10), xytext=(shift, 6),
                        textcoords="offset points", ha=side, fontsize=8, color="tab:red")
    bottom.plot([], [], "rv", label=f"-10 dB band {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    bottom.set_xlim(0, 8)
    bottom.set_ylim(-40, 3)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("level from the peak (dB)")
    bottom.set_title("Spectrum of RFOUT over 10 ns from the CK edge", fontsize=10)
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=8, loc="lower center")

    _caption(figure, f"Generated by {SOFTWARE} from the pulse testbench, first one of bits 0 1 1 0 "
                     f"(CK rises at {edge * 1e6:.2f} µs).")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    _save(figure, path, f"pulse and spectrum at RFOUT, pulse testbench, {label}")


def plot_timing(vectors, edge, vdd, label, path):
    t = vectors["time"]
    start, stop = timing_window(vectors, edge, vdd)
    pm_fall = figures.first_crossing(t, vectors["pm"], vdd / 2, -1, edge, stop, "PM")
    ckd_rise = figures.first_crossing(t, vectors["ckd"], vdd / 2, +1, edge, stop, "CKD")
    pm_rise = figures.first_crossing(t, vectors["pm"], vdd / 2, +1, pm_fall, stop, "PM")
    events = {"CK": edge, "wake": pm_fall, "CKD": ckd_rise, "sleep": pm_rise}

    figure, axes = plt.subplots(len(TIMING_TRACES), 1, sharex=True, figsize=(WIDTH_INCHES, 10))
    for axis, name in zip(axes, TIMING_TRACES):
        tw, vw = figures.window(t, vectors[name], start, stop)
        axis.plot(1e9 * (tw - edge), vw, linewidth=1)
        if name == "rfout":
            swing = max(float(np.abs(vw).max()), 0.1)
            axis.set_ylim(-1.15 * swing, 1.15 * swing)
            axis.set_yticks([-round(swing, 1), 0, round(swing, 1)])
        else:
            axis.set_ylim(-0.15 * vdd, 1.25 * vdd)
            axis.set_yticks([0, vdd])
        axis.set_ylabel(name.upper(), rotation=0, ha="right", va="center", fontsize=9)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        for moment in events.values():
            axis.axvline(1e9 * (moment - edge), color="0.6", linestyle="--", linewidth=0.7)
    for name, moment in events.items():
        axes[0].annotate(name, (1e9 * (moment - edge), 1.25 * vdd), xytext=(2, 1), textcoords="offset points",
                         fontsize=7, color="0.3", va="bottom")

    axes[-1].set_xlim(1e9 * (start - edge), 1e9 * (stop - edge))
    axes[-1].set_xlabel("time from the CK edge (ns)")
    figure.suptitle(f"Wake and sleep timing, volts ({label})", fontsize=10)
    _caption(figure, f"Generated by {SOFTWARE} from the pulse testbench, first one of bits 0 1 1 0 "
                     f"(CK rises at {edge * 1e6:.2f} µs).")
    figure.tight_layout(rect=(0, 0.02, 1, 1), h_pad=0.2)
    _save(figure, path, f"wake and sleep timing diagram, pulse testbench, {label}")


def read_polarities(paths, corner):
    """The modelled RFOUT pulses of both polarities from the model.json of one corner."""
    for path in paths:
        with open(path) as handle:
            data = json.load(handle)
        if data.get("corner") != corner:
            continue
        try:
            low, high = (data["polarities"][name] for name in ("low", "high"))
            time = np.asarray(low["time"], float)
            pulses = [np.asarray(low["rfout"], float), np.asarray(high["rfout"], float)]
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"{path}: no modelled pulse of each polarity ({error})") from error
        if time.size < 2 or any(pulse.shape != time.shape for pulse in pulses):
            raise PlotError(f"{path}: the polarities' pulses and their time grid differ in length")
        return time, pulses
    raise PlotError(f"no model.json of corner {corner}")


def plot_keying(time, pulses, label, path, span=20e6, points=4001):
    """One pass of the 64-bit pattern at 1 Mb/s sent as on-off keying and with the PRBS7 polarity."""
    bits = figures.bits_from_hex(bench.PATTERN_BITS)
    polarities = figures.bits_from_hex(bench.PATTERN_POLARITY)
    centre = 4e9
    frequency = centre + np.linspace(-span / 2, span / 2, points)
    ook = model.sequence_spectrum(time, pulses, bits, [0] * len(bits), 1e-6, frequency)
    bpsk = model.sequence_spectrum(time, pulses, bits, polarities, 1e-6, frequency)
    top = max(ook.max(), bpsk.max())

    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 4))
    offset = (frequency - centre) / 1e6
    axis.plot(offset, 10 * np.log10(ook / top), linewidth=0.8, label="on-off keying (POL low)")
    axis.plot(offset, 10 * np.log10(bpsk / top), linewidth=0.8, label="BPSK, POL from the PRBS7 stream")
    axis.set_xlim(offset[0], offset[-1])
    axis.set_ylim(-40, 2)
    axis.set_xlabel("offset from 4 GHz (MHz)")
    axis.set_ylabel("energy density from the peak (dB)")
    axis.set_title(f"Spectrum of the 64-bit pattern at 1 Mb/s, 33 ones ({label})", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    _caption(figure, f"Generated by {SOFTWARE} from the model's pulse of each polarity (model testbench), "
                     f"data {bench.PATTERN_BITS}, polarity {bench.PATTERN_POLARITY}, one pass.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, f"pattern spectrum with and without polarity, model, {label}")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("--limits", required=True, help="the specification's limits (TOML)")
    parser.add_argument("--pulse", required=True, help="raw file of the pulse testbench")
    parser.add_argument("--pulse-corner", required=True, help="corner of the pulse run")
    parser.add_argument("--pulse-netlist", required=True, choices=sorted(NETLISTS),
                        help="whether the pulse run simulated the extracted core or its schematic")
    parser.add_argument("--model", required=True, nargs="+", help="model.json of each corner")
    parser.add_argument("--efficiency", type=float, default=0.15, help="harvester efficiency")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.efficiency <= 1:
            raise PlotError(f"harvester efficiency {args.efficiency} is not between 0 and 1")
        limits = read_limits(args.limits)
        if args.pulse_corner not in limits["vdd"]:
            raise PlotError(f"{args.limits}: no corner {args.pulse_corner}")
        vdd = limits["vdd"][args.pulse_corner]
        corners = read_models(args.model)
        vectors, edge = read_pulse(args.pulse, vdd)
        label = f"{NETLISTS[args.pulse_netlist]}, {args.pulse_corner}"

        os.makedirs(args.out, exist_ok=True)
        plot_power(corners, limits, os.path.join(args.out, "power_rate.png"))
        plot_range(corners, args.efficiency, os.path.join(args.out, "rate_range.png"))
        plot_pulse(vectors, edge, limits, label, os.path.join(args.out, "pulse_spectrum.png"))
        plot_timing(vectors, edge, vdd, label, os.path.join(args.out, "timing.png"))
        time, pulses = read_polarities(args.model, args.pulse_corner)
        plot_keying(time, pulses, f"model, {args.pulse_corner}", os.path.join(args.out, "keying_spectrum.png"))
        events = sequence(vectors, edge, vdd)
    except (PlotError, MeasureError, raw.RawError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    print(f"wake and sleep sequence, {label}, ns after CK crosses VDD/2:")
    for event, when in events:
        print(f"  {event:<10} {when * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
