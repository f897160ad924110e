import math

import numpy as np
import pytest

from model import mamut_edge as model


def parameters(**change):
    values = dict(vdd=1.8, pulse_energy=80e-12, clock_energy=0.2e-12, sleep_current=0.5e-6)
    values.update(change)
    return model.Parameters(**values)


def test_mean_power_adds_its_three_terms():
    p = parameters()
    assert model.mean_power(p, 1e6, 2e6) == pytest.approx(80e-6 + 0.4e-6 + 0.9e-6)
    assert model.mean_power(p, 0, 0) == pytest.approx(0.9e-6)


def test_rate_and_clock_are_not_swapped():
    p = parameters()
    assert model.mean_power(p, 1e5, 0) > model.mean_power(p, 0, 1e5)


def test_power_error_in_both_orders():
    assert model.power_error_pct(110, 100) == pytest.approx(10)
    assert model.power_error_pct(90, 100) == pytest.approx(10)
    assert model.power_error_pct(100, 110) == pytest.approx(100 * 10 / 110)


def test_power_error_needs_a_measurement():
    with pytest.raises(ValueError):
        model.power_error_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        model.power_error_pct(1.0, float("nan"))


def trim_record(narrow=60e-12, wide=100e-12):
    return {"vdd": 1.8, "clock_energy": 0.2e-12,
            "codes": {"100": {"pulse_energy": narrow, "sleep_current": 0.4e-6},
                      "011": {"pulse_energy": wide, "sleep_current": 0.6e-6}}}


def test_trim_parameters_follow_the_code_in_either_order():
    record = trim_record()
    for order in (["100", "011"], ["011", "100"]):
        read = {code: model.trim_parameters(record, code) for code in order}
        assert read["100"].pulse_energy == pytest.approx(60e-12)
        assert read["011"].pulse_energy == pytest.approx(100e-12)
        assert read["100"].sleep_power == pytest.approx(1.8 * 0.4e-6)
        assert read["011"].clock_energy == pytest.approx(0.2e-12)
        assert model.mean_power(read["011"], 1e6, 2e6) == pytest.approx(100e-6 + 0.4e-6 + 1.08e-6)
        assert model.mean_power(read["100"], 1e6, 2e6) == pytest.approx(60e-6 + 0.4e-6 + 0.72e-6)


def test_trim_parameters_of_a_missing_code_fail():
    for code in ("000", "3", ""):
        with pytest.raises(ValueError):
            model.trim_parameters(trim_record(), code)
    with pytest.raises(ValueError):
        model.trim_parameters({"vdd": 1.8, "clock_energy": 0.2e-12}, "100")


def test_garbled_trim_entries_fail():
    for energy in ("60p", float("nan"), None, True, -60e-12):
        with pytest.raises(ValueError):
            model.trim_parameters(trim_record(narrow=energy), "100")
    record = trim_record()
    del record["codes"]["011"]["sleep_current"]
    with pytest.raises(ValueError):
        model.trim_parameters(record, "011")
    record = trim_record()
    record["codes"]["100"] = 60e-12
    with pytest.raises(ValueError):
        model.trim_parameters(record, "100")
    record = trim_record()
    record["codes"] = [record["codes"]["100"]]
    with pytest.raises(ValueError):
        model.trim_parameters(record, "100")


def test_friis_at_one_wavelength_over_four_pi():
    wavelength = model.LIGHT_SPEED / 915e6
    assert model.received_power(wavelength / (4 * math.pi)) == pytest.approx(4.0)
    assert model.received_power(20.0) == pytest.approx(model.received_power(10.0) / 4)


def test_rate_at_range_pays_sleep_first():
    p = parameters()
    wavelength = model.LIGHT_SPEED / 915e6
    distance = wavelength / (4 * math.pi) * math.sqrt(4.0 * 0.15 / 1e-3)
    # 1 mW harvested
    expected = (1e-3 - p.sleep_power) / (p.pulse_energy + p.clock_energy)
    assert model.rate_at_range(p, distance) == pytest.approx(expected)
    assert model.rate_at_range(p, 1e4) == 0.0
    with pytest.raises(ValueError):
        model.rate_at_range(p, 0.0)


def test_output_pulse_through_a_flat_transimpedance():
    t = np.linspace(0, 2e-9, 2001)
    current = 1e-3 * np.sin(2 * np.pi * 4e9 * t) * np.exp(-((t - 1e-9) / 0.2e-9) ** 2)
    frequency = np.linspace(1e6, 200e9, 1000)
    grid, out = model.output_pulse(t, current, frequency, np.full(frequency.size, 50.0 + 0j))
    assert np.max(out) == pytest.approx(50 * np.max(current), rel=0.02)
    assert grid[np.argmax(out)] == pytest.approx(t[np.argmax(current)], abs=2e-12)


def test_output_pulse_keeps_the_sign_of_the_transimpedance():
    t = np.linspace(0, 2e-9, 2001)
    current = 1e-3 * np.exp(-((t - 1e-9) / 0.1e-9) ** 2)
    frequency = np.linspace(1e6, 200e9, 1000)
    _, out = model.output_pulse(t, current, frequency, np.full(frequency.size, -20.0 + 0j))
    assert np.min(out) == pytest.approx(-20e-3, rel=0.02)
    assert np.max(out) < 1e-4


def test_output_pulse_delays_by_a_linear_phase():
    t = np.linspace(0, 2e-9, 2001)
    current = 1e-3 * np.exp(-((t - 1e-9) / 0.1e-9) ** 2)
    frequency = np.linspace(1e6, 200e9, 20001)
    delay = 300e-12
    grid, out = model.output_pulse(t, current, frequency, np.exp(-2j * np.pi * frequency * delay))
    assert grid[np.argmax(out)] == pytest.approx(1.3e-9, abs=3e-12)


def test_output_pulse_rejects_garbled_input():
    with pytest.raises(ValueError):
        model.output_pulse([0, 1e-9], [1.0], [1e9, 2e9], [1, 1])
    with pytest.raises(ValueError):
        model.output_pulse([0, 1e-9], [1.0, 0.0], [2e9, 1e9], [1, 1])


def test_jitter_adds_stages_in_power():
    assert model.jitter_rms([3e-3, 4e-3], [1e9, 1e9]) == pytest.approx(5e-12)
    assert model.jitter_rms([1e-3], [-2e9]) == pytest.approx(0.5e-12)


def test_jitter_rejects_a_flat_edge_or_a_missing_stage():
    with pytest.raises(ValueError):
        model.jitter_rms([1e-3], [0.0])
    with pytest.raises(ValueError):
        model.jitter_rms([1e-3, 1e-3], [1e9])
    with pytest.raises(ValueError):
        model.jitter_rms([], [])


def keying_pulse():
    time = np.arange(0, 4e-9, 5e-12)
    return time, np.exp(-((time - 1.5e-9) / 0.3e-9) ** 2) * np.cos(2 * np.pi * 4e9 * (time - 1.5e-9))


def test_on_off_keying_has_lines_at_the_bit_rate():
    # at a multiple of 1 MHz every one adds in phase: the density is the count squared times one pulse's
    time, pulse = keying_pulse()
    bits = [1, 0, 1, 1, 0, 1]
    frequency = np.array([4.0e9, 4.0e9 + 0.5e6])
    single = model.sequence_spectrum(time, [pulse, -pulse], [1], [0], 1e-6, frequency)
    ook = model.sequence_spectrum(time, [pulse, -pulse], bits, [0] * 6, 1e-6, frequency)
    assert ook[0] == pytest.approx(16 * single[0], rel=1e-9)
    assert ook[1] < ook[0] / 4


def test_balanced_polarity_cancels_the_line():
    # two ones of each polarity cancel at the line, and one left over gives one pulse's density
    time, pulse = keying_pulse()
    frequency = np.array([4.0e9])
    single = model.sequence_spectrum(time, [pulse, -pulse], [1], [0], 1e-6, frequency)
    even = model.sequence_spectrum(time, [pulse, -pulse], [1, 1, 1, 1], [0, 1, 1, 0], 1e-6, frequency)
    odd = model.sequence_spectrum(time, [pulse, -pulse], [1, 1, 1, 1, 1], [0, 1, 1, 0, 1], 1e-6, frequency)
    assert even[0] == pytest.approx(0, abs=1e-12 * single[0])
    assert odd[0] == pytest.approx(single[0], rel=1e-9)


def test_sequence_spectrum_needs_matching_inputs():
    time, pulse = keying_pulse()
    with pytest.raises(ValueError):
        model.sequence_spectrum(time, [pulse, -pulse], [1, 0], [0], 1e-6, [4e9])
    with pytest.raises(ValueError):
        model.sequence_spectrum(time, [pulse], [1], [0], 1e-6, [4e9])
    with pytest.raises(ValueError):
        model.sequence_spectrum(time, [pulse, pulse[:-1]], [1], [0], 1e-6, [4e9])
