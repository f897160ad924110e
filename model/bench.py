import argparse
import dataclasses
import json
import os
import sys

import numpy as np

from measure import figures, raw, trim
from measure.bench import load
from measure.figures import MeasureError

from . import mamut_edge as model
from . import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the energy of a bit runs from 1 ns before its clock edge to 1 ns before the next
BEFORE = 1e-9
SLEEP_START = 50e-9
PULSE_SPAN = 30e-9


class RunError(RuntimeError):
    pass


# runs

def write_deck(name, tokens):
    with open(os.path.join(ROOT, "benches", f"model_{name}.sp")) as handle:
        text = handle.read()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        leftover = text[text.index("@"):].split()[0]
        raise RunError(f"model_{name}.sp: token {leftover} not filled")
    return text


def simulate(name, folder, tokens, run_name=None):
    run_name = run_name or f"model_{name}"
    spice.simulate(folder, run_name, write_deck(name, dict(tokens, RUN=run_name)))
    return os.path.join(folder, f"{run_name}.raw")


def trim_levels(vdd, code=trim.NOMINAL):
    """Source levels of the core deck's TRIM pins for a code."""
    levels = trim.bits(code)
    return {f"TRIM{index}": f"{levels[f'trim_bit{index}'] * vdd:g}" for index in range(3)}


# measurements

def bit_energies(t, current, vdd, edges, sleep_start=SLEEP_START, before=BEFORE):
    """Each bit's VDD times supply charge, net of the sleep current taken before the first edge."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("bit energies need at least two clock edges")
    period = float(np.mean(np.diff(edges)))
    sleep = figures.mean(t, current, sleep_start, edges[0] - before)
    energies = [vdd * (figures.integral(t, current, edge - before, edge - before + period) - sleep * period)
                for edge in edges]
    return energies, sleep, period


def check_bits(t, ck, data, vdd, bits):
    edges = figures.clock_edges(t, ck, vdd)
    if edges.size != len(bits):
        raise MeasureError(f"{edges.size} clock edges for {len(bits)} bits")
    sampled = [int(figures.value_at(t, data, edge) > vdd / 2) for edge in edges]
    if sampled != list(bits):
        raise MeasureError(f"DATA at the clock edges reads {sampled}, the run meant {list(bits)}")
    return edges


def pm_run(vectors, vdd):
    """Clock energy, the one's energy, the sleep current and the wake times of the power manager."""
    t = vectors["time"]
    edges = check_bits(t, vectors["ck"], vectors["data"], vdd, [0, 1])
    (zero, one), sleep, _ = bit_energies(t, vectors["ipm"], vdd, edges)
    wake = edges[1]
    stop = wake + 0.5e-6
    half = vdd / 2
    times = {}
    times["pm_fall"] = figures.first_crossing(t, vectors["pm"], half, -1, wake, stop, "PM")
    times["ckd_rise"] = figures.first_crossing(t, vectors["ckd"], half, +1, times["pm_fall"], stop, "CKD")
    times["pm_rise"] = figures.first_crossing(t, vectors["pm"], half, +1, times["ckd_rise"], stop, "PM")
    return {"clock_energy": zero, "one_energy": one, "sleep_current": sleep,
            "times": {key: value - wake for key, value in times.items()}}


def core_run(vectors, vdd, sleep_start=SLEEP_START, before=BEFORE):
    """The core's energy for one pulse, its sleep current, and the current it drives into the ladder."""
    t = vectors["time"]
    edges = figures.clock_edges(t, vectors["ck"], vdd)
    if edges.size != 1:
        raise MeasureError(f"{edges.size} clock edges in the core run, one expected")
    wake = edges[0]
    after = (t[-1] - wake) * (1 - 1e-9)
    energy, sleep = figures.energy(t, vectors["icore"], vdd, wake, sleep_start, wake - before,
                                   before=before, after=after)
    # a core that never saw CKD rise has no pulse to measure
    figures.first_crossing(t, vectors["ckd"], vdd / 2, +1, wake, t[-1], "CKD")
    drive_t, drive_i = figures.window(t, vectors["idrive"], wake - before, wake + PULSE_SPAN)
    return {"energy": energy, "sleep_current": sleep, "drive_time": drive_t - wake, "drive_current": drive_i}


def macro_power(vectors, vdd, bits, before=BEFORE):
    """Mean supply power over whole bit periods, from 1 ns before the first clock edge."""
    t = vectors["time"]
    edges = check_bits(t, vectors["ck"], vectors["data"], vdd, bits)
    period = float(np.mean(np.diff(edges)))
    start = edges[0] - before
    span = len(bits) * period
    power = vdd * figures.integral(t, vectors["isupply"], start, start + span) / span
    return power, period


def pulse_figures(drive_time, drive_current, frequency, transimpedance):
    """Swing, -10 dB band and time of the envelope's peak of the modelled pulse, times from the wake."""
    grid, out = model.output_pulse(drive_time, drive_current, frequency, transimpedance)
    if grid[0] > 0 or grid[-1] < 10e-9:
        raise MeasureError("drive current does not cover the spectrum window")
    low, high = figures.band(grid, out, 0.0)
    return {"vpp": float(out.max() - out.min()), "band_low": low, "band_high": high,
            "peak": figures.envelope_peak_time(grid, out, 0.0, grid[-1])}


def code_figures(pm, cores, frequency, transimpedance):
    """Each trim code's Eap, sleep current and modelled pulse, from the one pm run and that code's core run."""
    missing = [code for code in trim.CODES if code not in cores]
    if missing:
        raise MeasureError(f"core runs missing for trim codes {', '.join(missing)}")
    codes = {}
    for code in trim.CODES:
        core = cores[code]
        pulse = pulse_figures(core["drive_time"], core["drive_current"], frequency, transimpedance)
        codes[code] = {
            "pulse_energy": pm["one_energy"] + core["energy"] - pm["clock_energy"],
            "core_energy": core["energy"],
            "sleep_current": pm["sleep_current"] + core["sleep_current"],
            "core_sleep_current": core["sleep_current"],
            "vpp": pulse["vpp"],
            "band_low": pulse["band_low"],
            "band_high": pulse["band_high"],
            "delay": pulse["peak"],
        }
    return codes


def polarity_figures(pm, cores, frequency, transimpedance, step=5e-12):
    """Eap and the modelled RFOUT pulse, on a 5 ps grid from the wake, of each polarity's core run."""
    missing = [name for name in ("low", "high") if name not in cores]
    if missing:
        raise MeasureError(f"core runs missing for POL {', '.join(missing)}")
    found = {}
    for name, core in cores.items():
        pulse = pulse_figures(core["drive_time"], core["drive_current"], frequency, transimpedance)
        grid, out = model.output_pulse(core["drive_time"], core["drive_current"], frequency, transimpedance)
        keep = slice(None, None, int(round(step / (grid[1] - grid[0]))))
        found[name] = {
            "pulse_energy": pm["one_energy"] + core["energy"] - pm["clock_energy"],
            "vpp": pulse["vpp"], "band_low": pulse["band_low"], "band_high": pulse["band_high"],
            "delay": pulse["peak"], "time": grid[keep].tolist(), "rfout": out[keep].tolist(),
        }
    low, high = (np.asarray(found[name]["rfout"]) for name in ("low", "high"))
    found["correlation"] = figures.normalised(low - low.mean(), high - high.mean())
    return found


# the bench

def run(folder, vdd, header, netlist):
    tokens = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}

    pm = pm_run(load(simulate("pm", folder, tokens), ["time", "ck", "data", "ipm", "pm", "ckd"]), vdd)
    cores = {}
    for code in trim.CODES:
        raw_path = simulate("core", folder, dict(tokens, POL="0", **trim_levels(vdd, code)), f"model_core_{code}")
        cores[code] = core_run(load(raw_path, ["time", "icore", "idrive", "ck", "ckd"]), vdd)
    raw_path = simulate("core", folder, dict(tokens, POL=f"{vdd:g}", **trim_levels(vdd)), "model_core_pol_high")
    inverted = core_run(load(raw_path, ["time", "icore", "idrive", "ck", "ckd"]), vdd)
    ladder = load(simulate("ladder", folder, tokens), ["frequency", "zt"])
    macro_bits = [1, 0, 1]
    measured, period = macro_power(load(simulate("macro", folder, tokens), ["time", "ck", "data", "isupply"]),
                                   vdd, macro_bits)

    frequency = np.real(ladder["frequency"])
    codes = code_figures(pm, cores, frequency, ladder["zt"])
    polarities = polarity_figures(pm, {"low": cores[trim.NOMINAL], "high": inverted}, frequency, ladder["zt"])
    record = {"vdd": vdd, "clock_energy": pm["clock_energy"], "codes": codes}
    parameters = model.trim_parameters(record, trim.NOMINAL)

    # the macro run sends one pulse of each polarity
    both = dataclasses.replace(parameters, pulse_energy=float(np.mean([polarities[name]["pulse_energy"] for name in ("low", "high")])))
    rate = sum(macro_bits) / (len(macro_bits) * period)
    predicted = float(model.mean_power(both, rate, 1 / period))
    nominal = codes[trim.NOMINAL]

    return {
        "vdd": vdd,
        "pulse_energy": parameters.pulse_energy,
        "clock_energy": parameters.clock_energy,
        "sleep_current": parameters.sleep_current,
        "pm_sleep_current": pm["sleep_current"],
        "core_sleep_current": nominal["core_sleep_current"],
        "pm_wake_energy": pm["one_energy"] - pm["clock_energy"],
        "core_energy": nominal["core_energy"],
        "sequence": pm["times"],
        "rate": rate,
        "clock": 1 / period,
        "power_model": predicted,
        "power_measured": measured,
        "power_error_pct": model.power_error_pct(predicted, measured),
        "vpp": nominal["vpp"],
        "band_low": nominal["band_low"],
        "band_high": nominal["band_high"],
        "delay": nominal["delay"],
        "codes": codes,
        "polarities": polarities,
    }


def report(result):
    sequence = result["sequence"]
    return [
        ("power_error_pct", result["power_error_pct"]),
        ("power_model_uw", result["power_model"] * 1e6),
        ("power_measured_uw", result["power_measured"] * 1e6),
        ("eap_pj", result["pulse_energy"] * 1e12),
        ("eap_wide_pj", result["codes"]["011"]["pulse_energy"] * 1e12),
        ("eap_narrow_pj", result["codes"]["100"]["pulse_energy"] * 1e12),
        ("eap_pol_high_pj", result["polarities"]["high"]["pulse_energy"] * 1e12),
        ("pol_correlation", result["polarities"]["correlation"]),
        ("eck_fj", result["clock_energy"] * 1e15),
        ("p_sleep_nw", result["sleep_current"] * result["vdd"] * 1e9),
        ("pm_wake_pj", result["pm_wake_energy"] * 1e12),
        ("core_pulse_pj", result["core_energy"] * 1e12),
        ("pm_sleep_na", result["pm_sleep_current"] * 1e9),
        ("core_sleep_na", result["core_sleep_current"] * 1e9),
        ("ck_to_ckd_ns", sequence["ckd_rise"] * 1e9),
        ("ck_to_sleep_ns", sequence["pm_rise"] * 1e9),
        ("vpp", result["vpp"]),
        ("band_low_ghz", result["band_low"] * 1e-9),
        ("band_high_ghz", result["band_high"] * 1e-9),
        ("delay_ns", result["delay"] * 1e9),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"model: run folder, supply, header or netlist not given ({error})", file=sys.stderr)
        return 2
    try:
        result = run(folder, vdd, header, netlist)
    except (RunError, MeasureError, raw.RawError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    result["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    result["temp"] = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    for key, value in report(result):
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
