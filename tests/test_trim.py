import math

import pytest

from measure import trim
from measure.figures import MeasureError

TEMPLATE = trim.DECK.read_text()
WIDTHS = [80, 85, 90, 95, 100, 110, 120, 130]


def sweep(widths=WIDTHS, vpp=None, peak=None, gate=None):
    vpp = vpp or [1.0] * 8
    peak = peak or [100.0] * 8
    gate = gate or [1.8] * 8
    return {code: {"drvg_width_ps": w, "drvg_peak_pct": p, "vpp": v, "switch_gs_v": g, "switch_ds_v": 1.5,
                   "switch_dg_v": 1.6}
            for code, w, p, v, g in zip(trim.CODES, widths, peak, vpp, gate)}


def test_codes_are_twos_complement_from_narrowest():
    assert [trim.code_value(code) for code in trim.CODES] == [-4, -3, -2, -1, 0, 1, 2, 3]
    assert trim.bits("101") == {"trim_bit0": 1, "trim_bit1": 0, "trim_bit2": 1}
    with pytest.raises(MeasureError):
        trim.code_value("12")


def test_static_deck_sets_each_bit_and_renames_the_raw():
    text = trim.static_deck(TEMPLATE, "/h.spice", "/n.spice", "trim_101.raw", "101", 1.8)
    assert "vtrim0 trim0_level 0 1.8\n" in text
    assert "vtrim1 trim1_level 0 0\n" in text
    assert "vtrim2 trim2_level 0 1.8\n" in text
    assert ".include /h.spice\n.include /n.spice\n" in text
    assert "$ROOT/spice/mamut_edge.sp" not in text
    assert "write trim_101.raw" in text and "one_pulse.raw" not in text


def test_moving_deck_steps_from_one_code_to_the_other():
    text = trim.moving_deck(TEMPLATE, "/h", "/n", "x.raw", "100", "011", 3e-9, 1.8)
    assert "vtrim2 trim2_level 0 pwl(0 1.8 3e-09 1.8 3.05e-09 0)" in text
    assert "vtrim0 trim0_level 0 pwl(0 0 3e-09 0 3.05e-09 1.8)" in text


def test_garbled_decks_fail():
    with pytest.raises(MeasureError):
        trim.static_deck(TEMPLATE.replace(".include $ROOT/spice/mamut_edge.sp", ""), "/h", "/n", "x.raw", "000", 1.8)
    with pytest.raises(MeasureError):
        trim.static_deck(TEMPLATE.replace("vtrim1 ", "vother "), "/h", "/n", "x.raw", "000", 1.8)
    with pytest.raises(MeasureError):
        trim.static_deck(TEMPLATE.replace("write one_pulse.raw", "write other.raw"), "/h", "/n", "x.raw", "000", 1.8)


def test_clock_edge_of_the_one_pulse_deck():
    assert trim.clock_edge(TEMPLATE) == pytest.approx(4.05e-9)
    with pytest.raises(MeasureError):
        trim.clock_edge(TEMPLATE.replace("vck ", "vclock "))


def test_sweep_of_known_widths():
    figures = trim.sweep_figures(sweep())
    assert figures["nonmonotonic"] == 0
    assert figures["step_min_pct"] == pytest.approx(5.0)
    assert figures["step_max_pct"] == pytest.approx(10.0)
    assert figures["range_narrow_pct"] == pytest.approx(20.0)
    assert figures["range_wide_pct"] == pytest.approx(30.0)
    assert figures["drvg_width_min_ps"] == pytest.approx(80.0)


def test_exchanged_codes_count_as_non_monotonic():
    widths = list(WIDTHS)
    widths[5], widths[6] = widths[6], widths[5]
    figures = trim.sweep_figures(sweep(widths))
    assert figures["nonmonotonic"] == 1
    assert figures["step_min_pct"] == pytest.approx(-10.0)
    assert figures["step_max_pct"] == pytest.approx(20.0)


def test_lowest_peak_and_swing_in_either_order():
    low_first = trim.sweep_figures(sweep(vpp=[0.7] + [1.0] * 7, peak=[100.0] * 7 + [95.0]))
    low_last = trim.sweep_figures(sweep(vpp=[1.0] * 7 + [0.7], peak=[95.0] + [100.0] * 7))
    for figures in (low_first, low_last):
        assert figures["vpp_min"] == pytest.approx(0.7)
        assert figures["drvg_peak_min_pct"] == pytest.approx(95.0)


def test_missing_or_garbled_codes_fail():
    results = sweep()
    del results["010"]
    with pytest.raises(MeasureError):
        trim.sweep_figures(results)
    results = sweep()
    results["111"]["vpp"] = math.nan
    with pytest.raises(MeasureError):
        trim.sweep_figures(results)


def moved(fail=None):
    runs = {}
    for offset in trim.SETUP_OFFSETS_NS:
        for before, after in trim.SETUP_MOVES:
            width = {"011": 130.0, "100": 80.0}[after]
            if fail and offset <= fail[1] and (before, after) == fail[0]:
                width *= 1.05
            runs[(before, after, offset)] = width
    return runs


def test_setup_is_the_last_offset_that_holds_in_both_directions():
    settled = {"011": 130.0, "100": 80.0}
    assert trim.setup_time(settled, moved()) == 0.0
    assert trim.setup_time(settled, moved((("100", "011"), 0.5))) == 1.0
    assert trim.setup_time(settled, moved((("011", "100"), 1.5))) == 2.0


def test_setup_fails_when_no_offset_holds_or_a_run_is_missing():
    settled = {"011": 130.0, "100": 80.0}
    with pytest.raises(MeasureError):
        trim.setup_time(settled, moved((("100", "011"), 3.0)))
    runs = moved()
    del runs[("011", "100", 1.0)]
    with pytest.raises(MeasureError):
        trim.setup_time(settled, runs)


def test_tied_deck_drives_each_pin_through_its_resistor():
    template = trim.SLEEP_DECK.read_text()
    text = trim.tied_deck(template, "/h", "/n", "sleep_110.raw", "110", 1.62)
    assert "vtrim0 trim0_level 0 0\nrtrim0 trim0_level trim0 1k" in text
    assert "vtrim1 trim1_level 0 1.62\nrtrim1 trim1_level trim1 1k" in text
    assert "vtrim2 trim2_level 0 1.62\n" in text
    assert "write sleep_110.raw" in text
    with pytest.raises(MeasureError):
        trim.tied_deck(template.replace("rtrim2 trim2 0 1k", ""), "/h", "/n", "x.raw", "000", 1.8)


def test_stress_is_the_highest_pair_over_the_codes_in_either_order():
    assert trim.sweep_figures(sweep(gate=[1.95] + [1.8] * 7))["stress_max_v"] == pytest.approx(1.95)
    assert trim.sweep_figures(sweep(gate=[1.8] * 7 + [1.95]))["stress_max_v"] == pytest.approx(1.95)
    assert trim.sweep_figures(sweep(gate=[1.0] * 8))["stress_max_v"] == pytest.approx(1.6)
