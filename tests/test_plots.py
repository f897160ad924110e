import json
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from measure import bench, figures
from measure.figures import MeasureError
from model import mamut_edge as model
from model import plots
from test_measure import write_raw

VDD = 1.8
EDGE = 1.5e-6
LIMITS = str(Path(__file__).resolve().parents[1] / "signoff" / "mamut_edge.limits.toml")
PLOTS = ["power_rate.png", "rate_range.png", "pulse_spectrum.png", "timing.png", "keying_spectrum.png"]

SMALL_LIMITS = """
[[corner]]
name = "typical"
vdd = 1.8

[[corner]]
name = "fast"
vdd = 2.0

[[spec]]
name = "energy"
max = 70
unit = "pJ"

[[spec]]
name = "sleep_current"
max = 2.0
unit = "uA"
corners = ["fast"]

[[spec]]
name = "band_low"
min = 3.2
unit = "GHz"

[[spec]]
name = "band_high"
max = 4.8
unit = "GHz"
"""


def steps(t, times, levels):
    """Piecewise-linear wave through (time, level) points, held at both ends."""
    return np.interp(t, times, levels)


def pulse_vectors(pm_rise=2.5e-9, ckd_fall=2.3e-9):
    t = np.union1d(np.arange(0, 3.52e-6, 5e-9), np.arange(EDGE - 2e-9, EDGE + 15e-9, 2e-12))
    ck_times, ck_levels = [], []
    for rise in (0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6):
        ck_times += [rise - 50e-12, rise + 50e-12, rise + 0.45e-6, rise + 0.45e-6 + 100e-12]
        ck_levels += [0, VDD, VDD, 0]

    def logic(start, stop, high=VDD, low=0.0, edge=50e-12):
        return steps(t, [0, EDGE + start, EDGE + start + edge, EDGE + stop, EDGE + stop + edge],
                     [low, low, high, high, low])

    centre = EDGE + 1.4e-9
    burst = 0.6 * np.exp(-((t - centre) ** 2) / (2 * 0.3e-9 ** 2)) * np.cos(2 * np.pi * 4e9 * (t - centre))
    return {
        "time": t,
        "ck": steps(t, ck_times, ck_levels),
        "data": steps(t, [0, 1e-6, 1.0001e-6, 3e-6, 3.0001e-6], [0, 0, VDD, VDD, 0]),
        "wake": logic(0.1e-9, 2.0e-9),
        "pm": VDD - logic(0.15e-9, pm_rise),
        "vvdd": logic(0.15e-9, pm_rise, low=1.1),
        "vgnd": 0.3 - logic(0.15e-9, pm_rise, high=0.3),
        "ckd": logic(0.4e-9, ckd_fall),
        "nandb": VDD - logic(0.55e-9, 0.68e-9),
        "drvg": logic(0.85e-9, 0.95e-9),
        "done": logic(1.5e-9, 2.5e-9),
        "rfout": burst,
    }


def modelled_pulses():
    time = np.arange(0, 10e-9, 5e-12)
    pulse = np.exp(-((time - 1.5e-9) / 0.3e-9) ** 2) * np.cos(2 * np.pi * 4e9 * (time - 1.5e-9))
    return {"low": {"time": time.tolist(), "rfout": pulse.tolist()},
            "high": {"time": time.tolist(), "rfout": (-pulse).tolist()}, "correlation": -1.0}


def write_model(path, **change):
    values = {"corner": "tt", "vdd": 1.8, "temp": 27, "pulse_energy": 7.6e-11,
              "clock_energy": 2e-14, "sleep_current": 3e-8, "polarities": modelled_pulses()}
    values.update(change)
    values = {key: value for key, value in values.items() if value is not None}
    path.write_text(json.dumps(values))
    return str(path)


def arguments(tmp_path, raw, models, *extra):
    return ["--limits", LIMITS, "--pulse", str(raw), "--pulse-corner", "tt", "--pulse-netlist", "extracted",
            "--model", *models, "--out", str(tmp_path / "doc"), *extra]


def three_models(tmp_path):
    return [write_model(tmp_path / "tt.json"),
            write_model(tmp_path / "ss_hot.json", corner="ss_hot", vdd=1.62, pulse_energy=6.8e-11),
            write_model(tmp_path / "ff_hot.json", corner="ff_hot", vdd=1.98, sleep_current=7e-8)]


# limits

def test_limits_of_the_project():
    limits = plots.read_limits(LIMITS)
    assert limits["energy"] == pytest.approx(80e-12)
    assert limits["sleep_current"] == pytest.approx(1e-6)
    assert limits["sleep_corner"] == "ff_hot"
    assert limits["sleep_power"] == pytest.approx(1.98e-6)
    assert limits["band_low"] == pytest.approx(3.1e9)
    assert limits["band_high"] == pytest.approx(5.0e9)


def test_limits_take_the_sleep_corner_vdd(tmp_path):
    (tmp_path / "limits.toml").write_text(SMALL_LIMITS)
    limits = plots.read_limits(tmp_path / "limits.toml")
    assert limits["energy"] == pytest.approx(70e-12)
    assert limits["sleep_power"] == pytest.approx(2e-6 * 2.0)
    assert (limits["band_low"], limits["band_high"]) == pytest.approx((3.2e9, 4.8e9))
    assert limits["vdd"] == {"typical": 1.8, "fast": 2.0}


@pytest.mark.parametrize("row", ["energy", "sleep_current", "band_low", "band_high"])
def test_limits_without_a_row_fail(tmp_path, row):
    text = SMALL_LIMITS.replace(f'name = "{row}"', 'name = "other"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(plots.PlotError, match=row):
        plots.read_limits(tmp_path / "limits.toml")


@pytest.mark.parametrize("old, new", [
    ('unit = "pJ"', 'unit = "nJ"'),
    ('corners = ["fast"]', 'corners = ["fast", "typical"]'),
    ('corners = ["fast"]', 'corners = ["slow"]'),
])
def test_limits_with_a_wrong_unit_or_corner_fail(tmp_path, old, new):
    (tmp_path / "limits.toml").write_text(SMALL_LIMITS.replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.read_limits(tmp_path / "limits.toml")


def test_limits_missing_or_garbled_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_limits(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(plots.PlotError):
        plots.read_limits(tmp_path / "bad.toml")


def test_power_bound():
    limits = plots.read_limits(LIMITS)
    assert plots.power_bound(limits, 1e6) == pytest.approx(80e-6 + 1.98e-6)
    assert plots.power_bound(limits, 0.0) == pytest.approx(1.98e-6)


# model parameters

def test_model_parameters_read(tmp_path):
    corner, parameters = plots.read_model(write_model(tmp_path / "m.json", corner="ff_hot", vdd=1.98))
    assert corner == "ff_hot"
    assert (parameters.vdd, parameters.pulse_energy, parameters.clock_energy, parameters.sleep_current) \
        == pytest.approx((1.98, 7.6e-11, 2e-14, 3e-8))


@pytest.mark.parametrize("key", plots.MODEL_KEYS)
def test_model_missing_key_fails(tmp_path, key):
    with pytest.raises(plots.PlotError, match=f"keys missing: {key}"):
        plots.read_model(write_model(tmp_path / "m.json", **{key: None}))


@pytest.mark.parametrize("change", [{"pulse_energy": "76p"}, {"vdd": 0}, {"sleep_current": -1e-9},
                                    {"clock_energy": True}, {"corner": ""}])
def test_model_bad_value_fails(tmp_path, change):
    with pytest.raises(plots.PlotError):
        plots.read_model(write_model(tmp_path / "m.json", **change))


def test_model_garbled_or_missing_file_fails(tmp_path):
    (tmp_path / "m.json").write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(plots.PlotError):
        plots.read_model(tmp_path / "m.json")
    with pytest.raises(plots.PlotError):
        plots.read_model(tmp_path / "none.json")


def test_model_corner_given_twice_fails(tmp_path):
    first = write_model(tmp_path / "a.json")
    second = write_model(tmp_path / "b.json", pulse_energy=9e-11)
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_models([first, second])


# spectrum and window

def test_spectrum_edges_agree_with_band():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.2 + np.exp(-((t - 3e-9) ** 2) / (2 * 0.3e-9 ** 2)) * np.cos(2 * np.pi * 4e9 * t)
    frequency, level = figures.spectrum(t, v, 1e-9)
    low, high = figures.band(t, v, 1e-9)
    assert frequency[np.argmax(level)] == pytest.approx(4e9, rel=0.01)
    assert np.interp(low, frequency, level) == pytest.approx(-10, abs=0.05)
    assert np.interp(high, frequency, level) == pytest.approx(-10, abs=0.05)
    assert level.max() == pytest.approx(0.0)


def test_spectrum_outside_the_run_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        figures.spectrum(t, np.sin(2 * np.pi * 4e9 * t), 0.0)


@pytest.mark.parametrize("pm_rise, ckd_fall", [(2.5e-9, 2.3e-9), (2.3e-9, 2.7e-9)])
def test_timing_window_reaches_the_later_of_pm_and_ckd(pm_rise, ckd_fall):
    vectors = pulse_vectors(pm_rise, ckd_fall)
    start, stop = plots.timing_window(vectors, EDGE, VDD)
    assert start == pytest.approx(EDGE - 0.5e-9)
    # the 50 ps synthetic edge puts the half-way crossing 25 ps after its start
    assert stop == pytest.approx(EDGE + max(pm_rise, ckd_fall) + 25e-12 + 1.5e-9, abs=2e-12)


def test_timing_window_without_return_to_sleep_fails():
    vectors = pulse_vectors()
    vectors["pm"] = np.where(vectors["time"] > EDGE + 0.2e-9, 0.0, vectors["pm"])
    with pytest.raises(MeasureError, match="PM"):
        plots.timing_window(vectors, EDGE, VDD)


# whole run

def test_pulse_run_finds_the_first_one(tmp_path):
    write_raw(tmp_path / "pulse.raw", pulse_vectors())
    _, edge = plots.read_pulse(tmp_path / "pulse.raw", VDD)
    assert edge == pytest.approx(EDGE, abs=1e-12)


def test_pulse_missing_vector_fails(tmp_path, capsys):
    vectors = pulse_vectors()
    del vectors["done"]
    write_raw(tmp_path / "pulse.raw", vectors)
    with pytest.raises(MeasureError, match="done"):
        plots.read_pulse(tmp_path / "pulse.raw", VDD)
    assert plots.main(arguments(tmp_path, tmp_path / "pulse.raw", three_models(tmp_path))) == 1
    assert "vectors missing: done" in capsys.readouterr().err


def test_five_plots_written(tmp_path):
    write_raw(tmp_path / "pulse.raw", pulse_vectors())
    assert plots.main(arguments(tmp_path, tmp_path / "pulse.raw", three_models(tmp_path), "--efficiency", "0.3")) == 0
    for name in PLOTS:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.size[0] == 800
            assert "make plots" in image.info["Software"]
            assert "model/plots.py" in image.info["Description"]
    with Image.open(tmp_path / "doc" / "rate_range.png") as image:
        assert "efficiency 30%" in image.info["Description"]
    with Image.open(tmp_path / "doc" / "timing.png") as image:
        assert "extracted core layout, tt" in image.info["Description"]


def test_missing_model_key_stops_the_plots(tmp_path, capsys):
    write_raw(tmp_path / "pulse.raw", pulse_vectors())
    models = three_models(tmp_path)
    models[1] = write_model(tmp_path / "ss_hot.json", corner="ss_hot", clock_energy=None)
    assert plots.main(arguments(tmp_path, tmp_path / "pulse.raw", models)) == 1
    assert "keys missing: clock_energy" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_efficiency_out_of_range_fails(tmp_path):
    write_raw(tmp_path / "pulse.raw", pulse_vectors())
    assert plots.main(arguments(tmp_path, tmp_path / "pulse.raw", three_models(tmp_path), "--efficiency", "15")) == 1


def test_sequence_in_order_with_known_times():
    vectors = pulse_vectors()
    events = dict(plots.sequence(vectors, EDGE, VDD))
    expected = {"WAKE up": 0.1, "PM down": 0.15, "CKD up": 0.4, "NANDB down": 0.55, "NANDB up": 0.68,
                "DRVG up": 0.85, "DRVG down": 0.95, "DONE up": 1.5, "WAKE down": 2.0, "CKD down": 2.3,
                "DONE down": 2.5, "PM up": 2.5}
    for label, when in expected.items():
        assert events[label] == pytest.approx(when * 1e-9 + 25e-12, abs=2e-12), label
    assert [label for label, _ in plots.sequence(vectors, EDGE, VDD)] == [item[2] for item in plots.SEQUENCE]


def test_sequence_without_a_drive_pulse_fails():
    vectors = pulse_vectors()
    vectors["drvg"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        plots.sequence(vectors, EDGE, VDD)


def test_keying_needs_both_polarities(tmp_path, capsys):
    write_raw(tmp_path / "pulse.raw", pulse_vectors())
    models = three_models(tmp_path)
    pulses = modelled_pulses()
    del pulses["high"]
    models[0] = write_model(tmp_path / "tt.json", polarities=pulses)
    assert plots.main(arguments(tmp_path, tmp_path / "pulse.raw", models)) == 1
    assert "no modelled pulse of each polarity" in capsys.readouterr().err


def test_keying_removes_the_lines():
    # the BPSK pattern's density at the 1 MHz line sits well under on-off keying's
    time = np.arange(0, 10e-9, 5e-12)
    pulse = np.exp(-((time - 1.5e-9) / 0.3e-9) ** 2) * np.cos(2 * np.pi * 4e9 * (time - 1.5e-9))
    bits = figures.bits_from_hex(bench.PATTERN_BITS)
    polarities = figures.bits_from_hex(bench.PATTERN_POLARITY)
    ook = model.sequence_spectrum(time, [pulse, -pulse], bits, [0] * 64, 1e-6, [4e9])
    bpsk = model.sequence_spectrum(time, [pulse, -pulse], bits, polarities, 1e-6, [4e9])
    assert ook[0] / bpsk[0] == pytest.approx(33**2 / 3**2, rel=1e-6)
