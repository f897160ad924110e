import argparse
import os
import sys

import numpy as np

from . import figures, raw
from .bench import load
from .figures import MeasureError

NEEDS = ["time", "ckd", "nandb", "delay2", "drvga", "drvgb", "mida", "midb", "draina", "drainb", "rfout",
         "vdd_pin", "isupply", "cke_a", "cke_b", "stopb_a", "stopb_b"]
SPAN = 10e-9
TAIL_END = 30e-9
QUIET = (0.2e-9, 0.9e-9)


def stack_stress(t, vectors, side, start, stop):
    """Largest voltages of one stack's thin switch and thick cascode over [start, stop]."""
    def peak(wave):
        return float(np.abs(figures.window(t, wave, start, stop)[1]).max())
    drvg, mid, drain = (vectors[name + side] for name in ("drvg", "mid", "drain"))
    supply = vectors["vdd_pin"]
    return {
        "switch_gs_v": peak(drvg),
        "switch_ds_v": peak(mid),
        "switch_dg_v": peak(mid - drvg),
        "cascode_ds_v": peak(drain - mid),
        "cascode_dg_v": peak(drain - supply),
        "cascode_db_v": peak(drain),
    }


def polarity(vectors, vdd, firing, idle):
    t = vectors["time"]
    ckd = figures.first_crossing(t, vectors["ckd"], vdd / 2, +1, what="CKD")
    stop = ckd + SPAN
    rfout = vectors["rfout"]
    result = {"vpp": figures.peak_to_peak(t, rfout, ckd, stop)}

    low, high = figures.band(t, rfout, ckd, SPAN)
    result.update(band_low_ghz=low / 1e9, band_high_ghz=high / 1e9, band_width_ghz=(high - low) / 1e9)

    peak = figures.envelope_peak_time(t, rfout, ckd, stop)
    result["ckd_to_peak_ns"] = (peak - ckd) * 1e9
    result["tail_vpp"] = figures.peak_to_peak(t, rfout, peak + 2e-9, ckd + TAIL_END)

    # the whole run after the wake, since the supply's ring with the bypass decays within it
    quiet = figures.mean(t, vectors["isupply"], *QUIET)
    charge = figures.integral(t, vectors["isupply"], QUIET[1], t[-1])
    result["energy_pj"] = 1e12 * vdd * (charge - quiet * (t[-1] - QUIET[1]))

    _, drvg = figures.window(t, vectors["drvg" + firing], ckd, stop)
    _, supply = figures.window(t, vectors["vdd_pin"], ckd, stop)
    top = int(np.argmax(drvg))
    result["drvg_peak_pct"] = 100 * float(drvg[top] / supply[top])
    result["drvg_width_ps"] = 1e12 * figures.high_pulse_fwhm(t, vectors["drvg" + firing], ckd, stop, "DRVG")
    result["idle_drvg_peak_pct"] = 100 * float(figures.window(t, vectors["drvg" + idle], ckd, stop)[1].max()) / vdd
    result["idle_stopb_min_pct"] = 100 * float(figures.window(t, vectors["stopb_" + idle], ckd, stop)[1].min()) / vdd
    result["nandb_width_ps"] = 1e12 * figures.low_pulse_width(t, vectors["nandb"], vdd / 2, ckd, stop, "NANDB")
    result["ckd_to_nandb_ps"] = 1e12 * (figures.first_crossing(t, vectors["nandb"], vdd / 2, -1, ckd, stop, "NANDB") - ckd)

    # the stop gate's enable must be up before DELAY2 rises
    enable = figures.first_crossing(t, vectors["cke_" + firing], vdd / 2, +1, ckd, stop, "CKE")
    delay2 = figures.first_crossing(t, vectors["delay2"], vdd / 2, +1, ckd, stop, "DELAY2")
    result["cke_margin_ps"] = 1e12 * (delay2 - enable)

    for role, side in (("firing", firing), ("idle", idle)):
        for key, value in stack_stress(t, vectors, side, ckd, ckd + TAIL_END).items():
            result[f"{role}_{key}"] = value
    return result, ckd


def correlation(low, high, vdd):
    """Normalised correlation of the two polarities' outputs over SPAN from their CKD edges, on a 1 ps grid."""
    pulses = []
    for vectors in (low, high):
        t = vectors["time"]
        ckd = figures.first_crossing(t, vectors["ckd"], vdd / 2, +1, what="CKD")
        grid = ckd + 1e-12 * np.arange(int(round(SPAN / 1e-12)))
        pulses.append(np.interp(grid, t, vectors["rfout"]))
    a, b = pulses
    return float(np.sum(a * b) / np.sqrt(np.sum(a * a) * np.sum(b * b)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pol")
    parser.add_argument("--folder", help="folder of pol_low.raw and pol_high.raw (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        folder = args.folder or os.environ["SIGNOFF_DIR"]
    except (KeyError, ValueError) as error:
        print(f"measure: no supply or run folder given ({error})", file=sys.stderr)
        return 2
    try:
        low = load(os.path.join(folder, "pol_low.raw"), NEEDS)
        high = load(os.path.join(folder, "pol_high.raw"), NEEDS)
        figures_low, _ = polarity(low, vdd, "a", "b")
        figures_high, _ = polarity(high, vdd, "b", "a")
        result = {f"{key}_low": value for key, value in figures_low.items()}
        result.update({f"{key}_high": value for key, value in figures_high.items()})
        result["correlation"] = correlation(low, high, vdd)
    except (MeasureError, raw.RawError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
