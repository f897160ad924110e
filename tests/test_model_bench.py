import numpy as np
import pytest

from measure import trim
from measure.figures import MeasureError
from model import bench

VDD = 1.8


def clock(t, edges, high=0.5e-6, ramp=100e-12):
    v = np.zeros_like(t)
    for edge in edges:
        v += VDD * np.clip((t - edge + ramp / 2) / ramp, 0, 1) * np.clip((edge + high - t + ramp / 2) / ramp, 0, 1)
    return v


def charge_pulses(t, edges, charges, width=10e-9, sleep=1e-6):
    current = np.full_like(t, sleep)
    for edge, charge in zip(edges, charges):
        current += np.where((t >= edge) & (t < edge + width), charge / width, 0.0)
    return current


def step(t, when, rising=True):
    level = np.clip((t - when) / 20e-12 + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def test_bit_energies_net_of_sleep_and_in_order():
    t = np.linspace(0, 2.6e-6, 2_600_001)
    edges = [0.5e-6, 1.5e-6]
    current = charge_pulses(t, edges, [2e-12, 50e-12])
    energies, sleep, period = bench.bit_energies(t, current, VDD, edges)
    assert sleep == pytest.approx(1e-6, rel=1e-6)
    assert period == pytest.approx(1e-6)
    assert energies[0] == pytest.approx(VDD * 2e-12, rel=0.01)
    assert energies[1] == pytest.approx(VDD * 50e-12, rel=0.01)


def test_bit_energies_need_two_edges_inside_the_run():
    t = np.linspace(0, 2.6e-6, 26001)
    current = np.full_like(t, 1e-6)
    with pytest.raises(MeasureError):
        bench.bit_energies(t, current, VDD, [0.5e-6])
    with pytest.raises(MeasureError):
        bench.bit_energies(t, current, VDD, [0.5e-6, 2.0e-6])


def test_check_bits_reads_data_at_each_edge():
    t = np.linspace(0, 2.6e-6, 260001)
    ck = clock(t, [0.5e-6, 1.5e-6])
    data = step(t, 1.0e-6)
    assert bench.check_bits(t, ck, data, VDD, [0, 1]) == pytest.approx([0.5e-6, 1.5e-6], abs=1e-12)
    with pytest.raises(MeasureError):
        bench.check_bits(t, ck, data, VDD, [1, 0])
    with pytest.raises(MeasureError):
        bench.check_bits(t, ck, data, VDD, [0, 1, 0])


def pm_vectors():
    t = np.linspace(0, 2.52e-6, 2_520_001)
    wake = 1.5e-6
    pm = step(t, wake + 0.1e-9, False) + step(t, wake + 2.5e-9)
    ckd = step(t, wake + 0.8e-9) + step(t, wake + 2.2e-9, False) - VDD
    return {"time": t, "ck": clock(t, [0.5e-6, wake]), "data": step(t, 1.0e-6) + step(t, 2.0e-6, False) - VDD,
            "ipm": charge_pulses(t, [0.5e-6, wake], [0.05e-12, 1.5e-12], sleep=10e-9),
            "pm": pm, "ckd": ckd}


def test_pm_run_energies_and_sequence():
    result = bench.pm_run(pm_vectors(), VDD)
    assert result["clock_energy"] == pytest.approx(VDD * 0.05e-12, rel=0.02)
    assert result["one_energy"] == pytest.approx(VDD * 1.5e-12, rel=0.01)
    assert result["sleep_current"] == pytest.approx(10e-9, rel=1e-3)
    times = result["times"]
    assert times["pm_fall"] == pytest.approx(0.1e-9, abs=1e-12)
    assert times["ckd_rise"] == pytest.approx(0.8e-9, abs=1e-12)
    assert times["pm_rise"] == pytest.approx(2.5e-9, abs=1e-12)


def test_pm_run_fails_without_a_wake():
    vectors = pm_vectors()
    vectors["ckd"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        bench.pm_run(vectors, VDD)


def core_vectors():
    t = np.linspace(0, 400e-9, 400_001)
    wake = 200e-9
    idrive = 5e-3 * np.sin(2 * np.pi * 4e9 * (t - wake)) * np.exp(-((t - wake - 1.5e-9) / 0.3e-9) ** 2)
    return {"time": t, "icore": charge_pulses(t, [wake + 1e-9], [40e-12], sleep=20e-9),
            "idrive": idrive, "ck": step(t, wake), "ckd": step(t, wake + 0.8e-9)}


def test_core_run_energy_sleep_and_drive():
    result = bench.core_run(core_vectors(), VDD)
    assert result["energy"] == pytest.approx(VDD * 40e-12, rel=0.01)
    assert result["sleep_current"] == pytest.approx(20e-9, rel=1e-3)
    assert result["drive_time"][0] == pytest.approx(-1e-9, abs=2e-12)
    assert np.max(result["drive_current"]) == pytest.approx(5e-3, rel=0.05)


def test_core_run_needs_one_wake_and_a_ckd_edge():
    vectors = core_vectors()
    vectors["ckd"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        bench.core_run(vectors, VDD)
    vectors = core_vectors()
    vectors["ck"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        bench.core_run(vectors, VDD)


def test_macro_power_over_whole_periods():
    t = np.linspace(0, 31.01e-6, 3_101_001)
    edges = [1e-6, 11e-6, 21e-6]
    ck = clock(t, edges, high=5e-6)
    data = step(t, 6e-6, False) + step(t, 16e-6) + step(t, 26e-6, False) - VDD
    current = charge_pulses(t, edges, [40e-12, 1e-12, 40e-12], sleep=20e-9)
    power, period = bench.macro_power({"time": t, "ck": ck, "data": data, "isupply": current}, VDD, [1, 0, 1])
    assert period == pytest.approx(10e-6)
    assert power == pytest.approx(VDD * (81e-12 / 30e-6 + 20e-9), rel=0.01)
    with pytest.raises(MeasureError):
        bench.macro_power({"time": t, "ck": ck, "data": data, "isupply": current}, VDD, [0, 1, 0])


def test_pulse_figures_through_a_flat_ladder():
    t = np.linspace(-1e-9, 30e-9, 31001)
    current = 5e-3 * np.sin(2 * np.pi * 4e9 * t) * np.exp(-((t - 1.5e-9) / 0.3e-9) ** 2)
    frequency = np.linspace(10e6, 50e9, 5000)
    result = bench.pulse_figures(t, current, frequency, np.full(frequency.size, 50.0 + 0j))
    assert result["vpp"] == pytest.approx(50 * (current.max() - current.min()), rel=0.02)
    assert result["band_low"] < 4e9 < result["band_high"]
    assert 4e9 - result["band_low"] == pytest.approx(result["band_high"] - 4e9, rel=0.05)
    assert result["peak"] == pytest.approx(1.5e-9, abs=3e-12)


def drive(amplitude):
    t = np.linspace(-1e-9, 30e-9, 31001)
    return t, amplitude * np.sin(2 * np.pi * 4e9 * t) * np.exp(-((t - 1.5e-9) / 0.3e-9) ** 2)


def cores(changes):
    """Every code's core at 40 pJ, 5 mA and 20 nA asleep, code 100 at 25 nA, changes at (energy, amplitude)."""
    result = {}
    for code in trim.CODES:
        energy, amplitude = changes.get(code, (40e-12, 5e-3))
        t, current = drive(amplitude)
        result[code] = {"energy": energy, "sleep_current": 20e-9 if code != "100" else 25e-9,
                        "drive_time": t, "drive_current": current}
    return result


PM = {"one_energy": 3e-12, "clock_energy": 0.1e-12, "sleep_current": 10e-9}
FLAT = np.linspace(10e6, 50e9, 5000)


def test_code_figures_follow_each_code_in_either_order():
    small, large = (30e-12, 2.5e-3), (50e-12, 10e-3)
    for narrow, wide in ((small, large), (large, small)):
        codes = bench.code_figures(PM, cores({"100": narrow, "011": wide}), FLAT, np.full(FLAT.size, 50.0 + 0j))
        assert list(codes) == trim.CODES
        assert codes["100"]["pulse_energy"] == pytest.approx(2.9e-12 + narrow[0])
        assert codes["011"]["pulse_energy"] == pytest.approx(2.9e-12 + wide[0])
        assert codes["000"]["pulse_energy"] == pytest.approx(2.9e-12 + 40e-12)
        assert codes["011"]["core_energy"] == pytest.approx(wide[0])
        assert codes["100"]["sleep_current"] == pytest.approx(35e-9)
        assert codes["000"]["sleep_current"] == pytest.approx(30e-9)
        assert codes["100"]["vpp"] / codes["000"]["vpp"] == pytest.approx(narrow[1] / 5e-3, rel=1e-6)
        assert codes["011"]["vpp"] / codes["000"]["vpp"] == pytest.approx(wide[1] / 5e-3, rel=1e-6)
        _, current = drive(5e-3)
        assert codes["000"]["vpp"] == pytest.approx(50 * (current.max() - current.min()), rel=0.02)
        assert codes["011"]["band_low"] < 4e9 < codes["011"]["band_high"]
        assert codes["100"]["delay"] == pytest.approx(1.5e-9, abs=3e-12)


def test_code_figures_need_every_code():
    runs = cores({})
    del runs["110"]
    with pytest.raises(MeasureError):
        bench.code_figures(PM, runs, FLAT, np.full(FLAT.size, 50.0 + 0j))


def test_trim_levels_of_each_pin():
    assert bench.trim_levels(1.8, "101") == {"TRIM0": "1.8", "TRIM1": "0", "TRIM2": "1.8"}
    assert bench.trim_levels(1.8, "011") == {"TRIM0": "1.8", "TRIM1": "1.8", "TRIM2": "0"}
    assert bench.trim_levels(1.62) == {"TRIM0": "0", "TRIM1": "0", "TRIM2": "0"}
    with pytest.raises(MeasureError):
        bench.trim_levels(1.8, "3")


def test_core_deck_drives_each_trim_pin_through_1k():
    tokens = {"HEADER": "/h", "NETLIST": "/n", "ROOT": "/r", "RUN": "model_core_110"}
    text = bench.write_deck("core", dict(tokens, POL="1.8", **bench.trim_levels(1.8, "110")))
    assert "vpol pol_source 0 {1.8}\n" in text
    assert "itrim0 0 trim0 {0 / 1k}\n" in text
    assert "itrim1 0 trim1 {1.8 / 1k}\n" in text
    assert "itrim2 0 trim2 {1.8 / 1k}\n" in text
    for index in range(3):
        assert f"rtrim{index} trim{index} 0 1k\n" in text
    assert "write model_core_110.raw " in text
    with pytest.raises(bench.RunError):
        bench.write_deck("core", tokens)


def test_report_gives_both_ends_of_the_trim_range():
    result = {key: 1.0 for key in ("power_error_pct", "power_model", "power_measured", "pulse_energy",
                                   "clock_energy", "sleep_current", "vdd", "pm_wake_energy", "core_energy",
                                   "pm_sleep_current", "core_sleep_current", "vpp", "band_low", "band_high", "delay")}
    result["sequence"] = {"ckd_rise": 1.0, "pm_rise": 1.0}
    result["codes"] = {"100": {"pulse_energy": 60e-12}, "011": {"pulse_energy": 100e-12}}
    result["polarities"] = {"low": {"pulse_energy": 70e-12}, "high": {"pulse_energy": 75e-12}, "correlation": -0.95}
    figures = dict(bench.report(result))
    assert figures["eap_wide_pj"] == pytest.approx(100)
    assert figures["eap_narrow_pj"] == pytest.approx(60)
    assert figures["eap_pol_high_pj"] == pytest.approx(75)
    assert figures["pol_correlation"] == pytest.approx(-0.95)


def test_polarity_figures_of_an_inverted_drive():
    # the same drive current with its sign flipped gives the negative pulse and its own energy
    time = np.arange(-1e-9, 30e-9, 1e-12)
    current = 0.3 * np.exp(-((time - 1e-9) / 40e-12) ** 2)
    frequency = np.linspace(1e8, 20e9, 400)
    transimpedance = 50 / (1 + 1j * 4 * (frequency / 4e9 - 4e9 / frequency))
    pm = {"one_energy": 3e-12, "clock_energy": 1e-12}
    cores = {"low": {"drive_time": time, "drive_current": -current, "energy": 70e-12},
             "high": {"drive_time": time, "drive_current": current, "energy": 72e-12}}
    found = bench.polarity_figures(pm, cores, frequency, transimpedance)
    assert found["correlation"] == pytest.approx(-1, abs=1e-9)
    assert found["low"]["pulse_energy"] == pytest.approx(72e-12)
    assert found["high"]["pulse_energy"] == pytest.approx(74e-12)
    assert found["low"]["vpp"] == pytest.approx(found["high"]["vpp"], rel=1e-9)
    assert np.allclose(found["low"]["rfout"], -np.asarray(found["high"]["rfout"]))


def test_polarity_figures_without_one_polarity_fails():
    time = np.arange(-1e-9, 30e-9, 1e-12)
    frequency = np.linspace(1e8, 20e9, 400)
    core = {"drive_time": time, "drive_current": np.exp(-((time - 1e-9) / 40e-12) ** 2), "energy": 70e-12}
    with pytest.raises(MeasureError):
        bench.polarity_figures({"one_energy": 0, "clock_energy": 0}, {"low": core}, frequency, np.ones(400))


def test_unfilled_token_fails():
    with pytest.raises(bench.RunError):
        bench.write_deck("macro", {"HEADER": "h", "NETLIST": "n"})


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 2


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
    assert bench.main([]) == 1
