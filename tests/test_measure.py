import numpy as np
import pytest

from measure import bench, figures, raw
from measure.figures import MeasureError

VDD = 1.8


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], float) for name in names])
    if binary:
        with open(path, "wb") as handle:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
    else:
        body = []
        for k, row in enumerate(table):
            body.append(f" {k}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n")


def trapezoid(t, start, width, edge=20e-12, low=0.0, high=VDD):
    """High pulse whose half-height width is exactly width."""
    rise = np.clip((t - (start - edge / 2)) / edge, 0, 1)
    fall = np.clip((t - (start + width - edge / 2)) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def burst(t, centre, amplitude, sigma=0.3e-9, carrier=4e9):
    return amplitude * np.exp(-((t - centre) ** 2) / (2 * sigma**2)) * np.cos(2 * np.pi * carrier * (t - centre))


# raw files

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": t, "v(a)": 2 * t}, binary)
    vectors = raw.read(tmp_path / "a.raw")
    assert np.allclose(vectors["v(a)"], 2 * t)
    assert np.allclose(vectors["time"], t)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_raw_truncated_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": t, "v(a)": t})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "b.raw")


def test_raw_garbled_fails(tmp_path):
    (tmp_path / "c.raw").write_text("Title: x\nNo. Variables: two\nValues:\n0 1 2\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "c.raw")


def test_raw_garbled_ascii_value_fails(tmp_path):
    t = np.linspace(0, 1e-9, 3)
    write_raw(tmp_path / "a.raw", {"time": t, "v(a)": t}, binary=False)
    text = (tmp_path / "a.raw").read_text().replace("1.000000000000000e-09", "1.0e-09x", 1)
    (tmp_path / "a.raw").write_text(text)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "a.raw")


# edges and widths

def test_peak_to_peak_interpolates_its_ends():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0, 0.0])
    assert figures.peak_to_peak(t, v, 1.25e-9, 1.75e-9) == pytest.approx(1.0)
    assert figures.peak_to_peak(t, v, 0.5e-9, 2.5e-9) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 4e-9), (2e-9, 1e-9)])
def test_peak_to_peak_outside_the_run_fails(start, stop):
    t = np.linspace(0, 3e-9, 4)
    with pytest.raises(MeasureError):
        figures.peak_to_peak(t, np.sin(t * 1e9), start, stop)


def test_crossing_direction():
    t = np.linspace(0, 4e-9, 4001)
    v = trapezoid(t, 1e-9, 2e-9)
    assert figures.first_crossing(t, v, 0.9, +1) == pytest.approx(1e-9, abs=1e-12)
    assert figures.first_crossing(t, v, 0.9, -1) == pytest.approx(3e-9, abs=1e-12)


def test_low_pulse_width_known():
    t = np.linspace(0, 2e-9, 20001)
    v = VDD - trapezoid(t, 1e-9, 80e-12)
    assert figures.low_pulse_width(t, v, VDD / 2, 0, 2e-9) == pytest.approx(80e-12, abs=0.5e-12)


def test_low_pulse_width_without_pulse_fails():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        figures.low_pulse_width(t, np.full_like(t, VDD), VDD / 2, 0, 2e-9)


def test_low_pulse_width_half_pulse_fails():
    t = np.linspace(0, 2e-9, 2001)
    v = np.where(t > 1.5e-9, 0.0, VDD)
    with pytest.raises(MeasureError):
        figures.low_pulse_width(t, v, VDD / 2, 0, 2e-9)


def test_high_pulse_fwhm_of_gaussian():
    t = np.linspace(0, 2e-9, 20001)
    sigma = 40e-12
    v = 0.1 + 1.5 * np.exp(-((t - 1e-9) ** 2) / (2 * sigma**2))
    assert figures.high_pulse_fwhm(t, v, 0, 2e-9) == pytest.approx(2.3548 * sigma, rel=0.005)


# spectrum

def test_band_of_gaussian_burst():
    t = np.linspace(0, 20e-9, 40001)
    v = burst(t, 5e-9, 0.5)
    low, high = figures.band(t, v, 0)
    spread = np.sqrt(np.log(10)) / (2 * np.pi * 0.3e-9)
    assert low == pytest.approx(4e9 - spread, abs=20e6)
    assert high == pytest.approx(4e9 + spread, abs=20e6)


def test_band_follows_carrier():
    t = np.linspace(0, 20e-9, 40001)
    low, high = figures.band(t, burst(t, 5e-9, 0.5, carrier=3.5e9), 0)
    assert (low + high) / 2 == pytest.approx(3.5e9, abs=20e6)


def test_band_of_flat_signal_fails():
    t = np.linspace(0, 20e-9, 401)
    with pytest.raises(MeasureError):
        figures.band(t, np.zeros_like(t), 0)


def test_band_window_past_end_fails():
    t = np.linspace(0, 5e-9, 401)
    with pytest.raises(MeasureError):
        figures.band(t, burst(t, 2e-9, 0.5), 0)


# envelope

def uneven_time(start, stop, seed=1):
    steps = np.random.default_rng(seed).uniform(5e-12, 15e-12, int((stop - start) / 5e-12))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def test_envelope_peak_between_two_equal_lobes():
    t = uneven_time(0, 20e-9)
    centre, sigma = 5e-9, 0.3e-9
    v = 0.5 * np.exp(-((t - centre) ** 2) / (2 * sigma**2)) * np.sin(2 * np.pi * 4e9 * (t - centre))
    assert abs(figures.envelope_peak_time(t, v, 0, 10e-9) - centre) < 3e-12


@pytest.mark.parametrize("phase", [0.0, 0.9, 2.2])
def test_envelope_peak_at_the_burst_centre(phase):
    t = uneven_time(0, 20e-9)
    centre = 6.3e-9
    v = 0.5 * np.exp(-((t - centre) ** 2) / (2 * (0.3e-9) ** 2)) * np.cos(2 * np.pi * 3.8e9 * (t - centre) + phase)
    assert figures.envelope_peak_time(t, v, 4e-9, 14e-9) == pytest.approx(centre, abs=3e-12)


def test_envelope_of_a_burst_follows_its_gaussian():
    t = uneven_time(0, 20e-9)
    grid, magnitude = figures.envelope(t, burst(t, 5e-9, 0.5), 3e-9, 7e-9)
    assert magnitude == pytest.approx(0.5 * np.exp(-((grid - 5e-9) ** 2) / (2 * (0.3e-9) ** 2)), abs=0.01)


@pytest.mark.parametrize("garble", ["nan", "flat", "short", "unequal", "before_run", "after_run"])
def test_envelope_garbled_input_fails(garble):
    t = uneven_time(0, 20e-9)
    v = burst(t, 5e-9, 0.5)
    start, stop = 0.0, 10e-9
    if garble == "nan":
        v[len(v) // 3] = np.nan
    elif garble == "flat":
        v = np.full_like(t, 0.3)
    elif garble == "short":
        t, v = t[:1], v[:1]
    elif garble == "unequal":
        v = v[:-1]
    elif garble == "before_run":
        start = -1e-9
    else:
        stop = 21e-9
    with pytest.raises(MeasureError):
        figures.envelope_peak_time(t, v, start, stop)


# energy

def test_energy_net_of_sleep():
    t = np.linspace(0, 2e-6, 200001)
    current = np.full_like(t, 1e-6) + trapezoid(t, 1.0005e-6, 1e-9, high=20e-3)
    energy, sleep = figures.energy(t, current, VDD, 1e-6, 0.6e-6, 0.99e-6, after=30e-9)
    assert sleep == pytest.approx(1e-6, rel=1e-3)
    assert energy == pytest.approx(VDD * 20e-12, rel=0.01)


def test_energy_sleep_window_inside_fails():
    t = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        figures.energy(t, np.zeros_like(t), VDD, 1e-6, 0.9e-6, 1.0e-6, after=30e-9)


RING_PERIOD = 20e-9
RING_DECAY = 15e-9
TAIL_DECAY = 80e-9


def supply_current(t, edge, charge, ring, tail, sleep=1e-9):
    """A pulse's charge in 2 ns, the supply ringing with its bypass, and a slow tail, from edge + 0.2 ns."""
    since = t - edge - 0.2e-9
    after = since >= 0
    omega = 2 * np.pi / RING_PERIOD
    current = np.where(after & (since < 2e-9), charge / 2e-9, 0.0)
    current += np.where(after, ring * np.sin(omega * since) * np.exp(-np.maximum(since, 0) / RING_DECAY), 0.0)
    current += np.where(after, tail / TAIL_DECAY * np.exp(-np.maximum(since, 0) / TAIL_DECAY), 0.0)
    return sleep + current


def supply_charge(charge, ring, tail, span):
    """Charge of supply_current from edge + 0.2 ns over span, the ring counted whole."""
    omega = 2 * np.pi / RING_PERIOD
    return charge + ring * omega / (omega**2 + RING_DECAY**-2) + tail * (1 - np.exp(-span / TAIL_DECAY))


def test_energy_counts_the_supply_ring_and_tail():
    t = np.concatenate((np.arange(0, 1.1e-6, 1e-9), np.arange(1.1e-6, 1.4e-6, 10e-12)))
    current = supply_current(t, 1e-6, 40e-12, 3e-4, 2e-12)
    energy, sleep = figures.energy(t, current, VDD, 1e-6, 0.6e-6, 0.99e-6, after=300e-9)
    assert sleep == pytest.approx(1e-9, rel=1e-6)
    assert energy == pytest.approx(VDD * supply_charge(40e-12, 3e-4, 2e-12, 299.8e-9), rel=1e-3)
    short, _ = figures.energy(t, current, VDD, 1e-6, 0.6e-6, 0.99e-6, after=30e-9)
    assert abs(short - energy) > 0.02 * energy


def test_energy_window_past_the_run_fails():
    t = np.linspace(0, 1.2e-6, 12001)
    with pytest.raises(MeasureError):
        figures.energy(t, np.zeros_like(t), VDD, 1e-6, 0.6e-6, 0.99e-6, after=300e-9)


# rail margin

def rails(t, settle_vvdd, settle_vgnd):
    vvdd = np.interp(t, [0, settle_vvdd - 100e-12, settle_vvdd + 100e-12], [0.9, 0.9, VDD])
    vgnd = np.interp(t, [0, settle_vgnd - 100e-12, settle_vgnd + 100e-12], [0.9, 0.9, 0.0])
    return vvdd, vgnd


def test_rail_margin_known():
    t = np.linspace(0, 3e-9, 30001)
    vvdd, vgnd = rails(t, 1.0e-9, 1.0e-9)
    pm = VDD - trapezoid(t, 0.5e-9, 5e-9)
    ckd = trapezoid(t, 1.5e-9, 5e-9)
    # vvdd reaches 95% at 0.9 ns + 0.9 * 200 ps
    assert figures.rail_margin(t, vvdd, vgnd, pm, ckd, VDD, 0.1e-9, 3e-9) == pytest.approx(420e-12, abs=1e-12)


@pytest.mark.parametrize("late", ["vvdd", "vgnd"])
def test_rail_margin_takes_the_later_rail(late):
    t = np.linspace(0, 3e-9, 30001)
    vvdd, vgnd = rails(t, 1.2e-9 if late == "vvdd" else 0.9e-9, 1.2e-9 if late == "vgnd" else 0.9e-9)
    pm = VDD - trapezoid(t, 0.5e-9, 5e-9)
    ckd = trapezoid(t, 1.5e-9, 5e-9)
    assert figures.rail_margin(t, vvdd, vgnd, pm, ckd, VDD, 0.1e-9, 3e-9) == pytest.approx(220e-12, abs=1e-12)


def test_rail_margin_rails_never_left_uses_pm():
    t = np.linspace(0, 3e-9, 30001)
    vvdd = np.full_like(t, 0.99 * VDD)
    vgnd = np.full_like(t, 0.01 * VDD)
    pm = VDD - trapezoid(t, 0.7e-9, 5e-9)
    ckd = trapezoid(t, 1.5e-9, 5e-9)
    assert figures.rail_margin(t, vvdd, vgnd, pm, ckd, VDD, 0.1e-9, 3e-9) == pytest.approx(800e-12, abs=1e-12)


def test_rail_margin_without_ckd_fails():
    t = np.linspace(0, 3e-9, 3001)
    vvdd, vgnd = rails(t, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        figures.rail_margin(t, vvdd, vgnd, np.zeros_like(t), np.zeros_like(t), VDD, 0.1e-9, 3e-9)


# rail bounce

@pytest.mark.parametrize("rail", ["vvdd", "vgnd"])
def test_rail_bounce_both_rails(rail):
    t = np.linspace(0, 3e-9, 30001)
    nandb = VDD - trapezoid(t, 1e-9, 80e-12)
    dip = 0.09 * np.exp(-((t - 1.05e-9) ** 2) / (2 * (10e-12) ** 2))
    other = 0.036 * np.exp(-((t - 1.05e-9) ** 2) / (2 * (10e-12) ** 2))
    vvdd = VDD - (dip if rail == "vvdd" else other)
    vgnd = dip if rail == "vgnd" else other
    assert figures.rail_bounce(t, vvdd, vgnd, np.full_like(t, VDD), nandb, VDD, 0, 3e-9) == pytest.approx(0.05, abs=1e-4)


def test_rail_bounce_ignores_before_nandb():
    t = np.linspace(0, 3e-9, 30001)
    nandb = VDD - trapezoid(t, 2e-9, 80e-12)
    vvdd = VDD - 0.5 * np.exp(-((t - 0.5e-9) ** 2) / (2 * (50e-12) ** 2))
    assert figures.rail_bounce(t, vvdd, np.zeros_like(t), np.full_like(t, VDD), nandb, VDD, 0, 3e-9) < 1e-6


# worst of several

@pytest.mark.parametrize("values", [[0.9, 0.7], [0.7, 0.9]])
def test_worst_either_order(values):
    assert figures.worst(values, "min") == 0.7
    assert figures.worst(values, "max") == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        figures.worst([], "max")


# pattern

def pattern_run(bits, extra=(), amplitude=0.5, period=1e-6, step=5e-12):
    edges = [0.2e-6 + k * period for k in range(len(bits) + 1)]
    pieces_t, pieces_ck, pieces_data, pieces_rf = [], [], [], []
    for k, edge in enumerate(edges[:-1]):
        dense = np.arange(edge - 1e-9, edge + 12e-9, step)
        sparse = np.linspace(edge + 12e-9, edge + period - 1e-9, 200)[1:]
        t = np.concatenate((dense, sparse))
        pieces_t.append(t)
        pieces_ck.append(np.where((t >= edge) & (t < edge + period / 2), VDD, 0.0))
        pieces_data.append(np.full_like(t, VDD * bits[k]))
        rf = burst(t, edge + 1.2e-9, amplitude) if bits[k] else np.zeros_like(t)
        for index, delay, size in extra:
            if index == k:
                rf = rf + burst(t, edge + delay, size)
        pieces_rf.append(rf)
    end = np.array([edges[-1] - 0.5e-9, edges[-1], edges[-1] + 1e-9])
    t = np.concatenate(pieces_t + [end])
    ck = np.concatenate(pieces_ck + [np.array([0.0, VDD, VDD])])
    data = np.concatenate(pieces_data + [np.zeros(3)])
    rf = np.concatenate(pieces_rf + [np.zeros(3)])
    # make edges finite in time
    ck = np.interp(t, t, ck)
    return t, ck, data, rf


def test_pattern_clean():
    bits = [1, 0, 1, 1, 0]
    assert figures.pattern_errors(*pattern_run(bits), VDD, bits) == []


def test_pattern_counts_missing_and_unwanted():
    bits = [1, 0, 1, 1, 0]
    t, ck, data, rf = pattern_run(bits, extra=[(1, 1.2e-9, 0.1)])
    rf = np.where((t > 0.2e-6 + 2e-6) & (t < 0.2e-6 + 2.5e-6), 0.0, rf)
    errors = figures.pattern_errors(t, ck, data, rf, VDD, bits)
    assert [index for index, _ in errors] == [1, 2]


def test_pattern_counts_a_second_pulse():
    bits = [1, 0, 1]
    t, ck, data, rf = pattern_run(bits, extra=[(2, 6e-9, 0.5)])
    errors = figures.pattern_errors(t, ck, data, rf, VDD, bits)
    assert [index for index, _ in errors] == [2]


def test_pattern_counts_a_larger_second_pulse():
    bits = [1, 0, 1]
    t, ck, data, rf = pattern_run(bits, extra=[(2, 6e-9, 0.6)])
    errors = figures.pattern_errors(t, ck, data, rf, VDD, bits)
    assert [index for index, _ in errors] == [2]
    assert "before the pulse" in errors[0][1]


def test_pattern_short_pulse_is_an_error():
    bits = [1, 1]
    t, ck, data, rf = pattern_run(bits, amplitude=0.15)
    assert len(figures.pattern_errors(t, ck, data, rf, VDD, bits)) == 2


def test_pattern_wrong_data_fails():
    bits = [1, 0, 1]
    t, ck, data, rf = pattern_run(bits)
    with pytest.raises(MeasureError):
        figures.pattern_errors(t, ck, data, rf, VDD, [1, 1, 1])


def test_pattern_too_few_edges_fails():
    bits = [1, 0, 1]
    t, ck, data, rf = pattern_run(bits)
    with pytest.raises(MeasureError):
        figures.pattern_errors(t, ck, data, rf, VDD, bits + [0, 1])


def polarity_run(bits, polarities, sent=None):
    """A pattern run whose ones are inverted where sent (default: polarities) is 1, with its POL and drive
    waveforms; each one's drive is centred 0.9 ns before its pulse, as the reference's anchor is."""
    sent = polarities if sent is None else sent
    t, ck, data, rf = pattern_run(bits)
    pol = np.zeros_like(t)
    drive = np.zeros_like(t)
    for k, (level, flip) in enumerate(zip(polarities, sent)):
        edge = 0.2e-6 + k * 1e-6
        pol[(t >= edge - 0.5e-6) & (t < edge + 0.5e-6)] = VDD * level
        if bits[k]:
            drive += trapezoid(t, edge + 0.3e-9 - 50e-12, 100e-12)
        if flip:
            rf = np.where((t >= edge) & (t < edge + 1e-6), -rf, rf)
    reference_t = np.arange(0, 20e-9, 5e-12)
    reference = (reference_t, burst(reference_t, 3.5e-9, 0.3), 2.6e-9)
    return (t, ck, data, rf), (pol, polarities, drive), reference


def test_pattern_polarity_clean():
    bits, polarities = [1, 0, 1, 1, 1], [0, 1, 1, 0, 1]
    run, polarity, reference = polarity_run(bits, polarities)
    assert figures.pattern_errors(*run, VDD, bits, polarity=polarity, reference=reference) == []


def test_pattern_polarity_inverted_everywhere():
    bits, polarities = [1, 0, 1, 1, 1], [0, 1, 1, 0, 1]
    run, polarity, reference = polarity_run(bits, polarities, sent=[1, 0, 0, 1, 0])
    errors = figures.pattern_errors(*run, VDD, bits, polarity=polarity, reference=reference)
    assert [index for index, _ in errors] == [0, 2, 3, 4]
    assert "-1.000" in errors[0][1]


def test_pattern_polarity_one_wrong():
    bits, polarities = [1, 1, 1], [1, 0, 0]
    run, polarity, reference = polarity_run(bits, polarities, sent=[1, 0, 1])
    errors = figures.pattern_errors(*run, VDD, bits, polarity=polarity, reference=reference)
    assert [index for index, _ in errors] == [2]


def test_pattern_polarity_stream_disagrees_fails():
    bits, polarities = [1, 0, 1], [0, 0, 1]
    run, (pol, _, drive), reference = polarity_run(bits, polarities)
    with pytest.raises(MeasureError):
        figures.pattern_errors(*run, VDD, bits, polarity=(pol, [0, 0, 0], drive), reference=reference)


def test_pattern_polarity_without_reference_fails():
    bits, polarities = [1, 0, 1], [0, 0, 1]
    run, polarity, _ = polarity_run(bits, polarities)
    with pytest.raises(MeasureError):
        figures.pattern_errors(*run, VDD, bits, polarity=polarity)


def test_pattern_polarity_without_a_drive_pulse_fails():
    bits, polarities = [1, 0, 1], [0, 0, 1]
    run, (pol, _, drive), reference = polarity_run(bits, polarities)
    with pytest.raises(MeasureError):
        figures.pattern_errors(*run, VDD, bits, polarity=(pol, polarities, np.zeros_like(drive)), reference=reference)


# pulse correlation

def test_correlation_of_a_pulse_and_its_negative():
    t = np.arange(0, 40e-9, 1e-12)
    v = burst(t, 3e-9, 0.5) - burst(t, 23e-9, 0.25)
    assert figures.correlation(t, v, 1e-9, 21e-9) == pytest.approx(-1, abs=1e-6)
    assert figures.correlation(t, v, 21e-9, 1e-9) == pytest.approx(-1, abs=1e-6)


def test_correlation_of_shifted_copies():
    # for a gaussian burst the zero-lag correlation of a copy delayed by d is exp(-d^2 / 4 sigma^2) cos(2 pi f d)
    t = np.arange(0, 40e-9, 1e-12)
    sigma = 0.3e-9
    for delay, expected in ((62.5e-12, 0.0), (125e-12, -np.exp(-(125e-12) ** 2 / (4 * sigma**2))),
                            (250e-12, np.exp(-(250e-12) ** 2 / (4 * sigma**2)))):
        v = burst(t, 3e-9, 0.5) + burst(t, 23e-9 + delay, 0.5)
        assert figures.correlation(t, v, 1e-9, 21e-9) == pytest.approx(expected, abs=0.01)


def test_correlation_flat_window_fails():
    t = np.arange(0, 40e-9, 1e-12)
    v = np.where(t < 20e-9, burst(t, 3e-9, 0.5), 0.0)
    with pytest.raises(MeasureError):
        figures.correlation(t, v, 1e-9, 25e-9)


@pytest.mark.parametrize("start_b", [35e-9, -1e-9])
def test_correlation_window_outside_the_run_fails(start_b):
    t = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(MeasureError):
        figures.correlation(t, burst(t, 3e-9, 0.5), 1e-9, start_b)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error", [-40e-12, 0.0, 40e-12])
def test_aligned_correlation_finds_the_sign(sign, error):
    # the pulse comes 1.7 ns after its start and 0.9 ns after its anchor, the reference 0.9 ns after its own,
    # with another amplitude, and an anchor off by up to 40 ps still finds the sign
    t = np.arange(0, 40e-9, 1e-12)
    v = sign * burst(t, 11.7e-9, 0.2)
    reference_t = np.arange(0, 20e-9, 2e-12)
    reference = burst(reference_t, 5.5e-9, 0.7)
    found = figures.aligned_correlation(t, v, 10e-9, 10.8e-9 + error, reference_t, reference, 4.6e-9)
    assert found == pytest.approx(sign, abs=1e-3)


def test_aligned_correlation_anchor_half_a_period_off_flips():
    # an anchor 125 ps off puts the nearest extremum on the wrong lobe, which the search must not hide
    t = np.arange(0, 40e-9, 1e-12)
    v = burst(t, 11.7e-9, 0.2)
    reference_t = np.arange(0, 20e-9, 2e-12)
    reference = burst(reference_t, 5.5e-9, 0.7)
    assert figures.aligned_correlation(t, v, 10e-9, 10.8e-9 + 125e-12, reference_t, reference, 4.6e-9) < -0.9


def test_bits_from_hex():
    assert figures.bits_from_hex("B3") == [1, 0, 1, 1, 0, 0, 1, 1]
    with pytest.raises(MeasureError):
        figures.bits_from_hex("XZ")


# bench entry

def sleep_vectors(current_levels):
    t = np.linspace(0, 21e-6, 21001)
    ck = np.where(((t > 1e-6) & (t < 6e-6)) | ((t > 11e-6) & (t < 16e-6)), VDD, 0.0)
    data = np.where(t < 8e-6, VDD, 0.0)
    isupply = np.select([t < 6e-6, t < 11e-6, t < 16e-6], current_levels[:3], current_levels[3])
    return {"time": t, "ck": ck, "data": data, "isupply": isupply}


@pytest.mark.parametrize("levels", [[0.2e-6, 0.5e-6, 0.3e-6, 0.1e-6], [0.1e-6, 0.3e-6, 0.2e-6, 0.5e-6]])
def test_sleep_takes_the_largest(tmp_path, levels, capsys):
    write_raw(tmp_path / "sleep.raw", sleep_vectors(levels))
    assert bench.main(["sleep", "--raw", str(tmp_path / "sleep.raw"), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out.split("=")
    assert printed[0].strip() == "current_ua"
    assert float(printed[1]) == pytest.approx(0.5, rel=1e-3)


def test_bench_missing_vector_fails(tmp_path):
    vectors = sleep_vectors([1e-7] * 4)
    del vectors["isupply"]
    write_raw(tmp_path / "sleep.raw", vectors)
    assert bench.main(["sleep", "--raw", str(tmp_path / "sleep.raw"), "--vdd", str(VDD)]) == 1


def test_bench_missing_file_fails(tmp_path):
    assert bench.main(["width", "--raw", str(tmp_path / "none.raw"), "--vdd", str(VDD)]) == 1


def test_bench_without_supply_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.main(["width", "--raw", str(tmp_path / "none.raw")]) == 2


# supply and stress

def supply_wave(t, dip, overshoot, edge=500e-9):
    wave = np.full_like(t, VDD)
    wave -= dip * VDD * np.exp(-((t - edge - 1e-9) / 0.3e-9) ** 2)
    wave += overshoot * VDD * np.exp(-((t - edge - 3e-9) / 0.5e-9) ** 2)
    return wave


@pytest.mark.parametrize("dip, overshoot", [(0.10, 0.04), (0.03, 0.07)])
def test_supply_excursion_known(dip, overshoot):
    t = np.linspace(0, 600e-9, 600001)
    low, high = figures.supply_excursion(t, supply_wave(t, dip, overshoot), 500e-9, 100e-9, 498e-9)
    assert low == pytest.approx(dip, rel=0.02)
    assert high == pytest.approx(overshoot, rel=0.02)


def test_supply_excursion_ignores_before_edge():
    t = np.linspace(0, 600e-9, 600001)
    wave = supply_wave(t, 0.05, 0.02) - 0.5 * VDD * ((t > 499.5e-9) & (t < 499.8e-9))
    low, _ = figures.supply_excursion(t, wave, 500e-9, 100e-9, 498e-9)
    assert low == pytest.approx(0.05, rel=0.02)


def test_supply_excursion_window_past_end_fails():
    t = np.linspace(0, 510e-9, 51001)
    with pytest.raises(MeasureError):
        figures.supply_excursion(t, np.full_like(t, VDD), 500e-9, 100e-9, 498e-9)


def test_supply_excursion_sleep_after_edge_fails():
    t = np.linspace(0, 600e-9, 6001)
    with pytest.raises(MeasureError):
        figures.supply_excursion(t, np.full_like(t, VDD), 500e-9, 100e-9, 520e-9)


@pytest.mark.parametrize("switch, cascode", [(1.2, 3.1), (2.4, 1.5)])
def test_stress_splits_switch_and_cascode(switch, cascode):
    t = np.linspace(0, 10e-9, 1001)
    vectors = {
        "time": t,
        "switch_ds": switch * np.sin(2e9 * t) ** 2,
        "switch_dg": -0.5 * np.ones_like(t),
        "cascode_ds": cascode * np.sin(1e9 * t) ** 2,
        "cascode_dg": -(cascode - 0.2) * np.ones_like(t),
    }
    peaks = bench.stress(vectors, 0, 10e-9)
    assert peaks["stress_peak_v"] == pytest.approx(switch, rel=1e-3)
    assert peaks["cascode_peak_v"] == pytest.approx(cascode, rel=1e-3)


def test_stress_takes_negative_excursions():
    t = np.linspace(0, 10e-9, 1001)
    vectors = {"time": t, "switch_ds": 0.3 * np.ones_like(t), "switch_gs": -1.9 * np.ones_like(t),
               "cascode_ds": np.ones_like(t)}
    assert bench.stress(vectors, 0, 10e-9)["stress_peak_v"] == pytest.approx(1.9)


def test_stress_without_cascode_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        bench.stress({"time": t, "switch_ds": t}, 0, 10e-9)


def test_rail_bounce_from_ckd_skips_the_wake():
    t = np.linspace(0, 3e-9, 30001)
    wake = 0.4 * np.exp(-((t - 0.3e-9) ** 2) / (2 * (50e-12) ** 2))
    pulse = 0.07 * np.exp(-((t - 2.05e-9) ** 2) / (2 * (10e-12) ** 2))
    vvdd = VDD - wake - pulse
    nandb = vvdd - trapezoid(t, 2e-9, 80e-12)
    args = (t, vvdd, np.zeros_like(t), np.full_like(t, VDD), nandb, VDD)
    assert figures.rail_bounce(*args, 1e-9, 3e-9) == pytest.approx(0.07 / VDD, abs=1e-4)
    assert figures.rail_bounce(*args, 0, 3e-9) == pytest.approx(0.4 / VDD, abs=2e-3)


# one pulse

ONE_EDGE = 4e-9


def one_pulse_vectors(length=40e-9):
    t = np.arange(0, length + 1e-12, 2e-12)
    edge = ONE_EDGE
    supply_dip = VDD - 0.2 * np.exp(-((t - edge - 1.5e-9) / 0.5e-9) ** 2)
    return {
        "time": t,
        "ck": trapezoid(t, edge, 100e-9, edge=100e-12),
        "data": np.full_like(t, VDD),
        "rfout": burst(t, edge + 1.4e-9, 0.6),
        "vdd_pin": supply_dip,
        "isupply": supply_current(t, edge, 40e-12, 0.0, 2e-12),
        "nandb": VDD - trapezoid(t, edge + 0.6e-9, 120e-12),
        "drvg": 1.9 * np.exp(-((t - edge - 0.8e-9) ** 2) / (2 * (45e-12) ** 2)),
        "switch_ds": 1.6 * np.exp(-((t - edge - 1e-9) / 0.2e-9) ** 2) - 0.4 * (t < edge - 1e-9)
        + 3.0 * np.exp(-((t - edge + 2e-9) / 0.1e-9) ** 2),
        "switch_dg": -1.75 * np.exp(-((t - edge - 1.2e-9) / 0.2e-9) ** 2)
        + 1.2 * np.exp(-((t - edge - 0.5e-9) / 0.2e-9) ** 2),
    }


def run_one_pulse(tmp_path, vectors, capsys):
    write_raw(tmp_path / "one_pulse.raw", vectors)
    status = bench.main(["one_pulse", "--raw", str(tmp_path / "one_pulse.raw"), "--vdd", str(VDD)])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split("=")
        printed[name.strip()] = float(value)
    return status, printed


def test_one_pulse_known_figures(tmp_path, capsys):
    status, printed = run_one_pulse(tmp_path, one_pulse_vectors(), capsys)
    assert status == 0
    spread = np.sqrt(np.log(10)) / (2 * np.pi * 0.3e-9)
    # the burst's trough half a carrier period from its crest
    trough = np.exp(-((0.125e-9) ** 2) / (2 * (0.3e-9) ** 2))
    supply_at_peak = VDD - 0.2 * np.exp(-((0.7e-9) / 0.5e-9) ** 2)
    assert printed["vpp"] == pytest.approx(0.6 * (1 + trough), rel=1e-3)
    assert printed["band_low_ghz"] == pytest.approx((4e9 - spread) / 1e9, abs=0.02)
    assert printed["band_high_ghz"] == pytest.approx((4e9 + spread) / 1e9, abs=0.02)
    assert printed["energy_pj"] == pytest.approx(1e12 * VDD * supply_charge(40e-12, 0.0, 2e-12, 34.8e-9), rel=1e-3)
    assert printed["nandb_width_ps"] == pytest.approx(120, abs=1)
    assert printed["drvg_width_ps"] == pytest.approx(2.3548 * 45, rel=0.01)
    assert printed["drvg_peak_pct"] == pytest.approx(100 * 1.9 / supply_at_peak, rel=1e-3)
    assert printed["switch_ds_v"] == pytest.approx(1.6, rel=1e-3)
    assert printed["switch_dg_v"] == pytest.approx(1.75, rel=1e-3)
    assert printed["switch_gs_v"] == pytest.approx(1.9, rel=1e-3)


@pytest.mark.parametrize("name", ["rfout", "isupply", "drvg", "switch_dg"])
def test_one_pulse_missing_vector_fails(tmp_path, capsys, name):
    vectors = one_pulse_vectors()
    del vectors[name]
    assert run_one_pulse(tmp_path, vectors, capsys) == (1, {})


@pytest.mark.parametrize("garble", ["no_clock", "clock_moves", "data_low", "no_drvg_pulse", "supply_zero",
                                    "short_run", "short_tail"])
def test_one_pulse_garbled_input_fails(tmp_path, capsys, garble):
    vectors = one_pulse_vectors()
    t = vectors["time"]
    if garble == "no_clock":
        vectors["ck"] = np.zeros_like(t)
    elif garble == "clock_moves":
        vectors["ck"] = trapezoid(t, ONE_EDGE, 10e-9, edge=100e-12) + trapezoid(t, ONE_EDGE + 20e-9, 10e-9, edge=100e-12)
    elif garble == "data_low":
        vectors["data"] = np.zeros_like(t)
    elif garble == "no_drvg_pulse":
        vectors["drvg"] = np.zeros_like(t)
    elif garble == "supply_zero":
        vectors["vdd_pin"] = np.zeros_like(t)
    else:
        end = 20e-9 if garble == "short_run" else 36e-9
        vectors = {name: values[t < end] for name, values in vectors.items()}
    assert run_one_pulse(tmp_path, vectors, capsys) == (1, {})


def test_one_pulse_truncated_raw_fails(tmp_path, capsys):
    write_raw(tmp_path / "one_pulse.raw", one_pulse_vectors())
    data = (tmp_path / "one_pulse.raw").read_bytes()
    (tmp_path / "one_pulse.raw").write_bytes(data[:len(data) // 2])
    assert bench.main(["one_pulse", "--raw", str(tmp_path / "one_pulse.raw"), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


# pulse testbench

PULSE_EDGES = [0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6]


def pulse_bench_vectors(high=0.5e-6, charges=(40e-12, 36e-12), signs=(1, -1), pol_change=2e-6):
    pieces = [np.arange(0, 3.52e-6, 1e-9)]
    pieces += [np.arange(edge - 2e-9, edge + 12e-9, 5e-12) for edge in PULSE_EDGES]
    pieces += [np.arange(edge + high - 1e-9, edge + high + 1e-9, 10e-12) for edge in PULSE_EDGES]
    t = np.unique(np.concatenate(pieces))
    t = t[t <= 3.52e-6]
    ck = sum(trapezoid(t, edge, high, edge=100e-12) for edge in PULSE_EDGES)
    vectors = {"time": t, "ck": ck, "data": trapezoid(t, 1e-6, 2e-6, edge=100e-12),
               "vdd_pin": np.full_like(t, VDD), "vvdd": np.full_like(t, VDD), "vgnd": np.zeros_like(t),
               "isupply": np.full_like(t, 1e-9), "rfout": np.zeros_like(t), "pm": np.full_like(t, VDD),
               "ckd": np.zeros_like(t), "nandb": np.full_like(t, VDD), "drvga": np.zeros_like(t),
               "drvgb": np.zeros_like(t), "drain": np.full_like(t, VDD), "drainb": np.full_like(t, VDD), "switch_ds": np.zeros_like(t), "cascode_ds": np.zeros_like(t),
               "pol": trapezoid(t, pol_change, 3.52e-6, edge=100e-12)}
    for edge, charge, sign, path in zip(PULSE_EDGES[1:3], charges, signs, ("drvga", "drvgb")):
        vectors["isupply"] += supply_current(t, edge, charge, 3e-4, 2e-12, sleep=0.0)
        # two equal lobes either side of the envelope's peak
        vectors["rfout"] += sign * 0.6 * np.exp(-((t - edge - 1.4e-9) / 0.3e-9) ** 2) * np.sin(2 * np.pi * 4e9 * (t - edge - 1.4e-9))
        vectors["pm"] -= trapezoid(t, edge + 0.1e-9, 2.4e-9)
        vectors["ckd"] += trapezoid(t, edge + 0.4e-9, 2.1e-9)
        vectors["nandb"] -= trapezoid(t, edge + 0.6e-9, 120e-12)
        vectors[path] += trapezoid(t, edge + 0.7e-9, 100e-12, edge=20e-12)
    return vectors


def test_pulse_bench_energy_and_delay():
    vectors = pulse_bench_vectors()
    results = bench.pulse(vectors, VDD)
    assert results["energy_pj"] == pytest.approx(1e12 * VDD * supply_charge(40e-12, 3e-4, 2e-12, 299.8e-9), rel=1e-3)
    assert results["delay_ns"] == pytest.approx(1.4, abs=3e-3)
    assert results["rail_margin_ps"] == pytest.approx(300, abs=1)


def test_pulse_bench_clock_inside_the_energy_window_fails():
    with pytest.raises(MeasureError):
        bench.pulse(pulse_bench_vectors(high=0.2e-6), VDD)
    with pytest.raises(MeasureError):
        bench.pulse(pulse_bench_vectors(high=0.7e-6), VDD)


def test_pulse_bench_correlation_of_the_two_polarities():
    assert bench.pulse(pulse_bench_vectors(), VDD)["pol_correlation"] == pytest.approx(-1, abs=1e-6)
    assert bench.pulse(pulse_bench_vectors(signs=(1, 1)), VDD)["pol_correlation"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("pol_change", [1e-6, 3e-6])
def test_pulse_bench_polarity_order_fails(pol_change):
    with pytest.raises(MeasureError):
        bench.pulse(pulse_bench_vectors(pol_change=pol_change), VDD)


def test_polarity_pattern_is_prbs7():
    state, expected = 0x7F, []
    for _ in range(64):
        expected.append(state >> 6 & 1)
        state = ((state << 1) | ((state >> 6 ^ state >> 5) & 1)) & 0x7F
    assert figures.bits_from_hex(bench.PATTERN_POLARITY) == expected


def test_pulse_bench_takes_each_polarity_own_drive():
    # path A's DRVG 100 ps wide for the POL-low one, path B's 140 ps for the POL-high one
    vectors = pulse_bench_vectors()
    t = vectors["time"]
    vectors["drvgb"] = trapezoid(t, PULSE_EDGES[2] + 0.7e-9, 140e-12, edge=20e-12)
    results = bench.pulse(vectors, VDD)
    assert results["drvg_width_ps"] == pytest.approx(140, abs=2)
    assert results["idle_drvg_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("path", ["drvga", "drvgb"])
def test_pulse_bench_idle_path_that_fires(path):
    # the idle path of either one fires half as high as the firing one
    vectors = pulse_bench_vectors()
    t = vectors["time"]
    edge = PULSE_EDGES[2] if path == "drvga" else PULSE_EDGES[1]
    vectors[path] = vectors[path] + 0.5 * trapezoid(t, edge + 0.7e-9, 100e-12, edge=20e-12)
    assert bench.pulse(vectors, VDD)["idle_drvg_pct"] == pytest.approx(50, rel=1e-3)
