import numpy as np


class MeasureError(ValueError):
    pass


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, rising (+1) or falling (-1)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("waveform too short or unequal vectors")
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def first_crossing(t, v, level, direction, start=-np.inf, stop=np.inf, what="signal"):
    times = crossings(t, v, level, direction)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        edge = "rising" if direction > 0 else "falling"
        raise MeasureError(f"{what}: no {edge} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")
    return times[0]


def window(t, v, start, stop):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return t[keep], v[keep]


def value_at(t, v, when):
    t = np.asarray(t, float)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, t, v))


def mean(t, v, start, stop):
    """Time-weighted mean over [start, stop]."""
    if stop > np.asarray(t)[-1] or start < np.asarray(t)[0]:
        raise MeasureError(f"averaging window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 4001)
    samples = np.interp(grid, t, v)
    return float(np.trapezoid(samples, grid) / (stop - start))


def integral(t, v, start, stop):
    if stop > np.asarray(t)[-1] or start < np.asarray(t)[0]:
        raise MeasureError(f"integration window {start:.4g} to {stop:.4g} s lies outside the run")
    tw, vw = window(t, v, start, stop)
    tw = np.concatenate(([start], tw, [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], vw, [np.interp(stop, t, v)]))
    return float(np.trapezoid(vw, tw))


def peak_to_peak(t, v, start, stop):
    """Peak-to-peak over [start, stop], with v interpolated at both ends, so that a short window needs no sample."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("waveform too short or unequal vectors")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = v[(t > start) & (t < stop)]
    values = np.concatenate((np.interp([start, stop], t, v), inside))
    return float(values.max() - values.min())


def envelope(t, v, start, stop, margin=2e-9, step=1e-12):
    """Uniform grid over [start, stop] and the magnitude of v's analytic signal on it, v's mean removed."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("waveform too short or unequal vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform with values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"envelope window {start:.4g} to {stop:.4g} s lies outside the run")

    # the FFT's Hilbert transform rings at the ends of its window, so it runs over a margin either side
    first = max(start - margin, t[0])
    last = min(stop + margin, t[-1])
    grid = first + step * np.arange(int(np.floor((last - first) / step)) + 1)
    samples = np.interp(grid, t, v)
    if np.ptp(samples) == 0:
        raise MeasureError("envelope of a flat signal")
    samples = samples - samples.mean()

    size = 1 << int(np.ceil(np.log2(2 * grid.size)))
    weights = np.zeros(size)
    weights[0] = weights[size // 2] = 1
    weights[1:size // 2] = 2
    magnitude = np.abs(np.fft.ifft(np.fft.fft(samples, size) * weights)[:grid.size])
    keep = (grid >= start) & (grid <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two grid points between {start:.4g} and {stop:.4g} s")
    return grid[keep], magnitude[keep]


def envelope_peak_time(t, v, start, stop, margin=2e-9, step=1e-12, depth=0.05):
    """Time of the envelope's peak, which does not jump between two nearly equal lobes as the largest sample does."""
    grid, magnitude = envelope(t, v, start, stop, margin, step)

    # linear interpolation between ngspice's points ripples the envelope's flat top by half a percent, which
    # moves its largest sample by up to 20 ps, so a parabola through the top's last few percent places the peak
    peak = int(np.argmax(magnitude))
    low = np.nonzero(magnitude < (1 - depth) * magnitude[peak])[0]
    first = low[low < peak].max() + 1 if np.any(low < peak) else 0
    last = low[low > peak].min() if np.any(low > peak) else grid.size
    if last - first < 3:
        raise MeasureError("envelope peak narrower than three grid steps")
    curve, slope, _ = np.polyfit((grid[first:last] - grid[peak]) / step, magnitude[first:last], 2)
    if curve >= 0:
        raise MeasureError(f"envelope has no peak between {start:.4g} and {stop:.4g} s")
    return float(np.clip(grid[peak] - step * slope / (2 * curve), grid[first], grid[last - 1]))


def clock_edges(t, ck, vdd):
    return crossings(t, ck, vdd / 2, +1)


def low_pulse_width(t, v, level, start, stop, what="signal"):
    """Width of the first full low pulse through level after start."""
    fall = first_crossing(t, v, level, -1, start, stop, what)
    rise = first_crossing(t, v, level, +1, fall, stop, what)
    return rise - fall


def high_pulse_fwhm(t, v, start, stop, what="signal"):
    """Full width at half height of the first high pulse, from the level at start."""
    rise, fall = high_pulse_edges(t, v, start, stop, what)
    return fall - rise


def high_pulse_centre(t, v, start, stop, what="signal"):
    """Midpoint of the half-height crossings of the first high pulse, from the level at start."""
    rise, fall = high_pulse_edges(t, v, start, stop, what)
    return (rise + fall) / 2


def high_pulse_edges(t, v, start, stop, what="signal"):
    tw, vw = window(t, v, start, stop)
    base = vw[0]
    top = vw.max()
    if top - base <= 0:
        raise MeasureError(f"{what}: no pulse between {start:.4g} and {stop:.4g} s")
    half = base + (top - base) / 2
    rise = first_crossing(tw, vw, half, +1, what=what)
    fall = first_crossing(tw, vw, half, -1, rise, what=what)
    return rise, fall


def spectrum(t, v, start, span=10e-9, step=1e-12, points=1 << 17):
    """Frequency (Hz) and level (dB from the peak) of v over span from start, its mean removed."""
    if start + span > np.asarray(t)[-1] or start < np.asarray(t)[0]:
        raise MeasureError("spectrum window lies outside the run")
    grid = np.arange(0, span, step) + start
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    if not np.any(samples):
        raise MeasureError("spectrum of a flat signal")
    size = max(points, grid.size)
    magnitude = np.abs(np.fft.rfft(samples, n=size))
    return np.fft.rfftfreq(size, step), 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude.max())


def band(t, v, start, span=10e-9, drop_db=10.0, step=1e-12, points=1 << 17):
    """Lower and upper edges (Hz) of the contiguous band around the spectral peak, drop_db below it."""
    frequency, level = spectrum(t, v, start, span, step, points)
    top = int(np.argmax(level))
    low = top
    while low > 0 and level[low] >= -drop_db:
        low -= 1
    high = top
    while high < level.size - 1 and level[high] >= -drop_db:
        high += 1
    if level[low] >= -drop_db or level[high] >= -drop_db:
        raise MeasureError("spectrum does not fall by the required drop on both sides")
    f_low = np.interp(-drop_db, [level[low], level[low + 1]], [frequency[low], frequency[low + 1]])
    f_high = np.interp(-drop_db, [level[high], level[high - 1]], [frequency[high], frequency[high - 1]])
    return float(f_low), float(f_high)


def samples(t, v, start, span, step=1e-12):
    """v on a uniform grid over [start, start + span], its mean removed."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("waveform too short or unequal vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform with values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if not t[0] <= start < start + span <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {start + span:.4g} s lies outside the run")
    grid = start + step * np.arange(int(round(span / step)))
    values = np.interp(grid, t, v)
    return values - values.mean()


def normalised(a, b):
    energy = float(np.sqrt(np.dot(a, a) * np.dot(b, b)))
    if energy == 0:
        raise MeasureError("correlation with a flat signal")
    return float(np.dot(a, b)) / energy


def correlation(t, v, start_a, start_b, span=10e-9, step=1e-12):
    """Normalised cross-correlation at zero lag of v's two windows of span from start_a and from start_b."""
    return normalised(samples(t, v, start_a, span, step), samples(t, v, start_b, span, step))


def aligned_correlation(t, v, start, anchor, reference_t, reference_v, reference_anchor, span=10e-9, step=1e-12,
                        search=60e-12):
    """Correlation of v's pulse over span from start with a reference pulse, the reference moved so that its
    anchor (the centre of its drive) meets the pulse's, and then by the lag within search that gives the
    largest magnitude, returned with its sign.

    A search under a quarter of the carrier's period finds the nearest extremum of the correlation, so a pulse
    and the reference's negative give about -1 and are never slid half a period onto each other."""
    pulse = samples(t, v, start, span, step)
    best = 0.0
    for lag in np.arange(-search, search + step / 2, step):
        moved = reference_anchor - (anchor - start) + lag
        value = normalised(pulse, samples(reference_t, reference_v, moved, span, step))
        if abs(value) > abs(best):
            best = value
    return best


def energy(t, supply_current, vdd, edge, sleep_start, sleep_stop, *, after, before=1e-9):
    """VDD times the supply charge from before the edge to after it, net of the sleep current."""
    if not sleep_stop <= edge - before:
        raise MeasureError("sleep window must end before the energy window starts")
    sleep = mean(t, supply_current, sleep_start, sleep_stop)
    charge = integral(t, supply_current, edge - before, edge + after)
    return vdd * (charge - sleep * (before + after)), sleep


def rail_margin(t, vvdd, vgnd, pm, ckd, vdd, edge, stop):
    """Time from the virtual rails' settling to CKD crossing VDD/2, after the clock edge."""
    enter = first_crossing(t, ckd, vdd / 2, +1, edge, stop, "CKD")
    t = np.asarray(t, float)
    keep = (t >= edge) & (t <= enter)
    tw = t[keep]
    outside = (np.asarray(vvdd)[keep] < 0.95 * vdd) | (np.asarray(vgnd)[keep] > 0.05 * vdd)
    if np.any(outside):
        last = np.nonzero(outside)[0][-1]
        if last == tw.size - 1:
            settle = enter
        else:
            times = []
            for wave, level, direction in ((vvdd, 0.95 * vdd, +1), (vgnd, 0.05 * vdd, -1)):
                found = crossings(t, wave, level, direction)
                found = found[(found >= tw[last]) & (found <= tw[last + 1])]
                times.extend(found)
            settle = max(times) if times else tw[last + 1]
    else:
        settle = first_crossing(t, pm, vdd / 2, -1, edge, enter, "PM")
    return enter - settle


def rail_bounce(t, vvdd, vgnd, vdd_pin, nandb, vdd, edge, stop, tail=100e-12):
    """Largest rail excursion while NANDB switches, as a share of VDD."""
    leave = first_crossing(t, nandb, 0.9 * vdd, -1, edge, stop, "NANDB")
    back = first_crossing(t, nandb, 0.9 * vdd, +1, leave, stop, "NANDB")
    tw, high = window(t, np.asarray(vdd_pin) - np.asarray(vvdd), leave, back + tail)
    _, low = window(t, vgnd, leave, back + tail)
    return float(max(high.max(), low.max()) / vdd)


def supply_excursion(t, supply, edge, sleep_start, sleep_stop, after=30e-9):
    """Dip below and overshoot above the supply's mean asleep, over the pulse, as shares of that mean."""
    if not sleep_stop <= edge:
        raise MeasureError("sleep window must end before the clock edge")
    rest = mean(t, supply, sleep_start, sleep_stop)
    if rest <= 0:
        raise MeasureError(f"supply asleep is {rest:.4g} V")
    if edge + after > np.asarray(t)[-1]:
        raise MeasureError(f"supply window ends at {edge + after:.4g} s, after the run")
    _, live = window(t, supply, edge, edge + after)
    return float((rest - live.min()) / rest), float((live.max() - rest) / rest)


def worst(values, sense):
    """The worse of several figures: the least for a lower bound ('min'), the greatest for an upper one ('max')."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to choose from")
    return min(values) if sense == "min" else max(values)


def pattern_errors(t, ck, data, rfout, vdd, bits, polarity=None, reference=None, pulse_vpp=0.4, silent_vpp=0.08,
                   guard=2e-9, least_match=0.9):
    """Bit periods whose output is not a single pulse for a one and silence for a zero.

    With polarity, a (POL waveform, POL bits, drive waveform) triple, and reference, a (time, waveform, anchor) of
    the POL-low pulse, a one is also an error unless its pulse correlates with the reference, or with its negative
    for POL high, at least_match or better. The drive waveform (both paths' gate drives added, which does not
    tell the polarity) places each pulse against the reference's anchor."""
    if (polarity is None) != (reference is None):
        raise MeasureError("a polarity check needs both the POL stream and the reference pulse")
    if polarity is not None and len(polarity[1]) != len(bits):
        raise MeasureError(f"{len(polarity[1])} polarity bits for {len(bits)} data bits")
    edges = clock_edges(t, ck, vdd)
    if edges.size < len(bits):
        raise MeasureError(f"{edges.size} clock edges for {len(bits)} bits")
    period = np.median(np.diff(edges)) if edges.size > 1 else None
    if period is None:
        raise MeasureError("a single clock edge gives no bit period")
    errors = []
    for index, bit in enumerate(bits):
        start = edges[index]
        stop = edges[index + 1] if index + 1 < edges.size else start + period
        if stop > np.asarray(t)[-1]:
            raise MeasureError(f"bit {index} runs past the end of the run")
        sampled = int(value_at(t, data, start) > vdd / 2)
        if sampled != bit:
            raise MeasureError(f"bit {index}: DATA is {sampled} at the clock edge, the pattern says {bit}")
        swing = peak_to_peak(t, rfout, start, stop)
        if bit:
            if swing < pulse_vpp:
                errors.append((index, f"missing or short pulse ({swing:.3f} Vpp)"))
                continue
            # a 5 ps grid keeps the transform of a whole bit period small
            peak = envelope_peak_time(t, rfout, start, stop, step=5e-12)

            # a second pulse as large as the first may hold the peak, so the output must be silent on both sides
            noisy = False
            for quiet_start, quiet_stop, side in ((start, peak - guard, "before"), (peak + guard, stop, "after")):
                if quiet_start < quiet_stop:
                    quiet = peak_to_peak(t, rfout, quiet_start, quiet_stop)
                    if quiet >= silent_vpp:
                        errors.append((index, f"output {side} the pulse ({quiet:.3f} Vpp)"))
                        noisy = True
                        break
            if noisy or polarity is None:
                continue
            sent = int(value_at(t, polarity[0], start) > vdd / 2)
            if sent != polarity[1][index]:
                raise MeasureError(f"bit {index}: POL is {sent} at the clock edge, the pattern says {polarity[1][index]}")
            anchor = high_pulse_centre(t, polarity[2], start, stop, f"bit {index}'s drive")
            match = aligned_correlation(t, rfout, start, anchor, *reference) * (-1 if sent else 1)
            if match < least_match:
                errors.append((index, f"pulse correlates at {match:.3f} with the POL-{'high' if sent else 'low'} reference"))
        elif swing >= silent_vpp:
            errors.append((index, f"output in a zero's period ({swing:.3f} Vpp)"))
    return errors


def bits_from_hex(text):
    try:
        value = int(text, 16)
    except ValueError as error:
        raise MeasureError(f"bad pattern {text!r}") from error
    return [(value >> (4 * len(text) - 1 - k)) & 1 for k in range(4 * len(text))]
