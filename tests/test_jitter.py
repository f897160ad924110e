import math

import numpy as np
import pytest

from measure import raw
from measure.figures import MeasureError
from model import jitter, spice

BOLTZMANN = 1.380649e-23


# edge slope

def test_slope_of_a_straight_edge():
    t = np.linspace(0, 1e-9, 1001)
    when, slope = jitter.edge_slope(t, 2e9 * t, 0.9, +1)
    assert when == pytest.approx(0.45e-9)
    assert slope == pytest.approx(2e9)
    when, slope = jitter.edge_slope(t, 1.8 - 4e9 * t, 0.9, -1)
    assert when == pytest.approx(0.225e-9)
    assert slope == pytest.approx(-4e9)


def test_slope_at_the_middle_of_a_tanh_edge():
    t = np.linspace(0, 2e-9, 20001)
    tau = 30e-12
    v = 0.9 * (1 + np.tanh((t - 1e-9) / tau))
    when, slope = jitter.edge_slope(t, v, 0.9, +1)
    assert when == pytest.approx(1e-9, abs=1e-14)
    assert slope == pytest.approx(0.9 / tau, rel=1e-3)


def test_slope_takes_the_edge_asked_for():
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 3e-9, 3.3e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    rise, up = jitter.edge_slope(t, v, 0.9, +1)
    fall, down = jitter.edge_slope(t, v, 0.9, -1)
    assert rise == pytest.approx(1.05e-9)
    assert up == pytest.approx(1.8 / 0.1e-9)
    assert fall == pytest.approx(3.15e-9)
    assert down == pytest.approx(-1.8 / 0.3e-9)
    with pytest.raises(MeasureError):
        jitter.edge_slope(t, v, 0.9, +1, start=2e-9)


def test_slope_without_a_crossing_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        jitter.edge_slope(t, np.full(11, 0.2), 0.9, +1)
    with pytest.raises(MeasureError):
        jitter.edge_slope(t[:5], np.zeros(6), 0.9, +1)


def wake_vectors(order):
    """One wake with every stage's output crossing its level 50 ps after the one ahead of it."""
    t = np.linspace(0, 4e-9, 4001)
    vectors = {"time": t, "v(ck)": np.interp(t, [0, 1e-9, 1.1e-9, 4e-9], [0, 0, 1.8, 1.8])}
    for index, name in enumerate(order):
        _, output, direction, *_ = next(stage for stage in jitter.STAGES if stage[0] == name)
        centre = 1.2e-9 + 50e-12 * index
        rising = np.interp(t, [0, centre - 20e-12, centre + 20e-12, 4e-9], [0, 0, 1.8, 1.8])
        vectors[f"v({output})"] = rising if direction > 0 else 1.8 - rising
    return vectors


NAMES = {key: key for key in jitter.NETS}
LEVELS = {stage[0]: 0.9 for stage in jitter.STAGES}


def test_edges_in_path_order():
    order = [stage[0] for stage in jitter.STAGES]
    vectors = wake_vectors(order)
    clock = jitter.clock_edge(vectors, NAMES, 1.8)
    assert clock == pytest.approx(1.05e-9)
    found = jitter.edges(vectors, NAMES, LEVELS, clock)
    assert found["latch"][0] == pytest.approx(1.2e-9)
    assert found["latch"][1] == pytest.approx(-1.8 / 40e-12)
    assert found["drvg"][0] == pytest.approx(1.2e-9 + 50e-12 * 13)
    assert found["drvg"][1] == pytest.approx(1.8 / 40e-12)


def test_edges_out_of_order_or_awake_at_the_clock_fail():
    order = [stage[0] for stage in jitter.STAGES]
    swapped = order[:]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    vectors = wake_vectors(swapped)
    with pytest.raises(MeasureError, match="sense|ckd_bar"):
        jitter.edges(vectors, NAMES, LEVELS, jitter.clock_edge(vectors, NAMES, 1.8))
    awake = wake_vectors(order)
    awake["v(wake)"] = np.full(awake["time"].size, 1.8)
    with pytest.raises(MeasureError):
        jitter.clock_edge(awake, NAMES, 1.8)
    vectors = wake_vectors(order)
    del vectors["v(t2)"]
    with pytest.raises(MeasureError):
        jitter.edges(vectors, NAMES, LEVELS, 1.05e-9)


def test_noise_decks_hold_the_stage_and_use_the_sparse_solver():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    fixed = {"drain": 1.8, "mid": 1.5}
    nand = next(stage for stage in jitter.STAGES if stage[0] == "nand")
    text = jitter.deck("title", env, jitter.dc_fixture(nand, NAMES, 1.8, fixed), ["op"])
    assert ".option sparse" in text and "klu" not in text
    assert "vhold_delay2 delay2 0 0.0" in text and "vhold_ckd ckd 0 1.8" in text
    assert "vhold_mid mid 0 1.5" in text and "vck ck 0 1.8" in text
    assert jitter.input_source(nand, NAMES) == ("vinput edge_a 0", "V")
    latch = jitter.STAGES[0]
    assert "vck" not in jitter.dc_fixture(latch, NAMES, 1.8, fixed)
    wait = next(stage for stage in jitter.STAGES if stage[0] == "wait")
    assert jitter.input_source(wait, NAMES) == ("iinput 0 wait_ramp", "A")


# switching point

def test_trip_of_an_inverter_and_a_buffer():
    x = np.linspace(0, 1.8, 91)
    inverter = 1.8 / (1 + np.exp((x - 0.8) / 0.03))
    buffer = 1.8 - inverter
    assert jitter.trip_level(x, inverter, 0.9) == pytest.approx(0.8, abs=2e-3)
    assert jitter.trip_level(x, buffer, 0.9) == pytest.approx(0.8, abs=2e-3)
    assert jitter.trip_level(x, inverter, 1.2) < 0.8 < jitter.trip_level(x, inverter, 0.6)


def test_trip_needs_exactly_one_crossing():
    x = np.linspace(0, 1.8, 91)
    with pytest.raises(MeasureError):
        jitter.trip_level(x, np.full(91, 1.8), 0.9)
    with pytest.raises(MeasureError):
        jitter.trip_level(x, 0.9 + np.sin(8 * x), 0.9)


# band

def test_noise_power_of_white_and_flicker_noise():
    f = np.logspace(6, 11, 101)
    white = np.full(f.size, 1e-8)
    assert jitter.noise_power(f, white, 1e6, 1e11) == pytest.approx(1e-16 * (1e11 - 1e6), rel=1e-9)
    flicker = np.sqrt(1e-10 / f)
    assert jitter.noise_power(f, flicker, 1e6, 1e11) == pytest.approx(1e-10 * math.log(1e5), rel=1e-9)
    assert jitter.noise_power(f, white, 1e7, 1e8) == pytest.approx(1e-16 * 9e7, rel=1e-9)


def test_noise_power_of_a_single_pole_is_kt_over_c():
    resistance, capacitance, temperature = 5.2e3, 25e-15, 300.15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    f = np.logspace(6, 11, 101)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (f / corner) ** 2))
    exact = 4 * BOLTZMANN * temperature * resistance * corner * (math.atan(1e11 / corner) - math.atan(1e6 / corner))
    assert jitter.noise_power(f, density, 1e6, 1e11) == pytest.approx(exact, rel=0.01)
    assert exact == pytest.approx(BOLTZMANN * temperature / capacitance, rel=0.03)


def test_noise_power_rejects_a_bad_spectrum():
    f = np.logspace(6, 11, 101)
    density = np.full(f.size, 1e-8)
    with pytest.raises(MeasureError):
        jitter.noise_power(f, density, 1e5, 1e11)
    with pytest.raises(MeasureError):
        jitter.noise_power(f, density, 1e6, 1e12)
    for bad in (np.nan, np.inf, 0.0):
        garbled = density.copy()
        garbled[40] = bad
        with pytest.raises(MeasureError):
            jitter.noise_power(f, garbled, 1e6, 1e11)
    with pytest.raises(MeasureError):
        jitter.noise_power(f[::-1], density, 1e6, 1e11)


def test_the_decade_above_the_band():
    f = np.logspace(6, 11, 101)
    falling = 1e-8 / np.sqrt(1 + (f / 1e9) ** 2)
    inside = jitter.noise_power(f, falling, 1e6, 1e11)
    above = 1e-16 * 1e18 / 1e11 * 0.9
    assert jitter.next_decade_share(f, falling) == pytest.approx(above / inside, rel=0.01)
    assert jitter.next_decade_share(f, falling) < jitter.ABOVE_LIMIT
    white = np.full(f.size, 1e-8)
    assert jitter.next_decade_share(f, white) == pytest.approx(9e11 / (1e11 - 1e6), rel=1e-6)
    assert jitter.next_decade_share(f, white) > jitter.ABOVE_LIMIT


# noise summary

SUMMARY = {
    "onoise_total": np.array([3.6e-4]),
    "inoise_total": np.array([6e-7]),
    "onoise_total_r.xdut.xpm.xrw.x0.rbody": np.array([3.3e-4]),
    "onoise_total_r.xdut.xpm.xrw.x0.rbody_thermal": np.array([3.3e-4]),
    "onoise_total_r.xdut.xpm.xrw.x0.rbody_1overf": np.array([0.0]),
    "onoise_total_r.xdut.xpm.xrw.x0.rhead": np.array([1.3e-4]),
    "onoise_total.m.xdut.xpm.xmrn.msky130_fd_pr__nfet_01v8": np.array([6e-5]),
    "onoise_total.m.xdut.xpm.xmrn.msky130_fd_pr__nfet_01v8.id": np.array([5e-5]),
    "onoise_total.m.xdut.xcore.x4.msky130_fd_pr__nfet_g5v0d10v5": np.array([0.0]),
    "inoise_total_r.xdut.xpm.xrw.x0.rbody": np.array([1e-7]),
}


def test_summary_picks_each_device_total():
    assert jitter.total_noise(SUMMARY) == pytest.approx(3.6e-4)
    assert jitter.contributions(SUMMARY, ".xrw.") == {
        "onoise_total_r.xdut.xpm.xrw.x0.rbody": pytest.approx(3.3e-4),
        "onoise_total_r.xdut.xpm.xrw.x0.rhead": pytest.approx(1.3e-4)}
    assert jitter.contributions(SUMMARY, ".xmrn.") == {
        "onoise_total.m.xdut.xpm.xmrn.msky130_fd_pr__nfet_01v8": pytest.approx(6e-5)}
    assert jitter.contributions(SUMMARY, "g5v0d10v5") == {
        "onoise_total.m.xdut.xcore.x4.msky130_fd_pr__nfet_g5v0d10v5": 0.0}
    assert jitter.contributions(SUMMARY, ".nothing.") == {}


def test_summary_rejects_a_missing_or_bad_total():
    with pytest.raises(MeasureError):
        jitter.total_noise({key: value for key, value in SUMMARY.items() if key != "onoise_total"})
    for bad in (0.0, -1e-4, np.nan):
        with pytest.raises(MeasureError):
            jitter.total_noise({**SUMMARY, "onoise_total": np.array([bad])})
    with pytest.raises(MeasureError):
        jitter.contributions({**SUMMARY, "onoise_total.m.xdut.xcore.x4.msky130_fd_pr__nfet_g5v0d10v5": np.array([np.nan])},
                             "g5v0d10v5")


def test_vector_names():
    assert jitter.unwrap({"v(onoise_total)": 1, "frequency": 2}) == {"onoise_total": 1, "frequency": 2}
    assert jitter.sweep_vector({"v(v-sweep)": 1, "v(out)": 2}) == 1
    assert jitter.sweep_vector({"i(i-sweep)": 3, "v(out)": 2}) == 3
    with pytest.raises(MeasureError):
        jitter.sweep_vector({"v(out)": 2})
    assert jitter.node({"v(xdut.ckd)": 5}, "xdut.ckd") == 5
    with pytest.raises(MeasureError):
        jitter.node({"v(xdut.ckd)": 5}, "xdut.wake")


# net names

SCHEMATIC = """
.subckt combiner CKD NANDB VVDD VGND VDD VSS
XMN0 ckd_bar CKD VGND VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 $ comment
XMP0 ckd_bar CKD VVDD VDD
+ sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends combiner
.subckt core PM PMB CKD DRAIN FOUT VDD VSS
xcombiner CKD NANDB VVDD VGND VDD VSS combiner
R1 NANDB VSS 1k
.ends core
"""

EXTRACTED = """
* core, extracted
.subckt core PM PMB CKD DRAIN FOUT VDD VSS
X1 vgnd CKD xcombiner_ckd_bar VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X2 VSS nandb xdriver_xpatha_nor VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
Cw0 CKD nandb 4e-17
.ends core
"""

TOP = """
.subckt mamut_edge CK DATA RFOUT VDD VSS
XCORE PM PMB CKD DRAIN FOUT VDD VSS core
.ends mamut_edge
"""


def nets_of(text):
    return jitter.flat_nets(jitter.subcircuits(text + TOP), "mamut_edge", "xdut", ["ck", "data", "rfout", "vdd", "0"])


def test_nets_of_the_schematic_and_the_extracted_core():
    schematic = nets_of(SCHEMATIC)
    extracted = nets_of(EXTRACTED)
    assert jitter.find_net(schematic, "xdut.xcore.xcombiner.ckd_bar") == "xdut.xcore.xcombiner.ckd_bar"
    assert jitter.find_net(extracted, "xdut.xcore.xcombiner.ckd_bar") == "xdut.xcore.xcombiner_ckd_bar"
    assert jitter.find_net(schematic, "xdut.xcore.nandb") == "xdut.xcore.nandb"
    assert jitter.find_net(extracted, "xdut.xcore.nandb") == "xdut.xcore.nandb"
    assert jitter.find_net(extracted, "xdut.xcore.xdriver.xpatha.nor") == "xdut.xcore.xdriver_xpatha_nor"
    assert jitter.find_net(schematic, "xdut.ckd") == "xdut.ckd"
    assert "xdut.xcore.xcombiner.ckd" not in schematic
    assert "0" in schematic and "vdd" in schematic


def test_a_missing_net_or_a_broken_netlist_fails():
    with pytest.raises(MeasureError, match="xdut.xcore.xcombiner.edge_a"):
        jitter.find_net(nets_of(EXTRACTED), "xdut.xcore.xcombiner.edge_a")
    with pytest.raises(MeasureError):
        nets_of(".subckt core PM PMB CKD DRAIN FOUT VDD VSS\nR1 a b 1k\n")
    with pytest.raises(MeasureError):
        nets_of(EXTRACTED.replace("X1 vgnd", "Q1 vgnd"))
    without_core = jitter.flat_nets(jitter.subcircuits(TOP), "mamut_edge", "xdut", ["ck", "data", "rfout", "vdd", "0"])
    with pytest.raises(MeasureError):
        jitter.find_net(without_core, "xdut.xcore.nandb")
    with pytest.raises(MeasureError):
        jitter.flat_nets(jitter.subcircuits(TOP), "mamut_edge", "xdut", ["ck", "data", "rfout", "vdd"])


def test_every_net_resolves_in_the_schematic(tmp_path):
    blocks = ("pm.sp", "switches.sp", "combiner.sp", "driver.sp", "trim.sp", "bypass.sp", "transformer.sp", "filter.sp")
    cells = "\n".join((jitter.ROOT / "spice" / name).read_text() for name in blocks)
    core = (jitter.ROOT / "spice" / "core.sp").read_text().replace(".include", "* .include")
    path = tmp_path / "cells.spice"
    path.write_text(cells + "\n" + core)
    names = jitter.resolve(path)
    assert set(names) == set(jitter.NETS)
    assert names["t1"] == "xdut.xcore.xdriver.xpatha.t1"
    assert names["wait_ramp"] == "xdut.xpm.wait_ramp"
    assert names["drain"] == "xdut.drain"


# simulation

def test_ngspice_errors_fail():
    spice.check_log("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 101\n", "clean")
    with pytest.raises(MeasureError):
        spice.check_log("Error: Noise simulation is not (yet) supported with 'option KLU'.\n", "klu")
    with pytest.raises(MeasureError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n", "tran")


RC_DECK = """rc noise
.option sparse
vin in 0 dc 0 ac 1
r1 in out 5.2k
c1 out 0 25f
.control
set num_threads=1
set filetype=binary
noise v(out) vin dec 20 1e6 1e11 1
setplot noise1
write rc.raw onoise_spectrum
setplot noise2
write rc_total.raw all
.endc
.end
"""


def test_rc_noise_through_ngspice_is_kt_over_c(tmp_path):
    jitter.simulate(tmp_path, "rc", RC_DECK)
    spectrum = raw.read(tmp_path / "rc.raw")
    power = jitter.noise_power(np.real(spectrum["frequency"]), np.abs(spectrum["onoise_spectrum"]), *jitter.BAND)
    assert power == pytest.approx(BOLTZMANN * 300.15 / 25e-15, rel=0.03)
    totals = jitter.unwrap(raw.read(tmp_path / "rc_total.raw"))
    assert jitter.total_noise(totals) == pytest.approx(math.sqrt(power), rel=jitter.TOTAL_TOLERANCE)
    assert jitter.contributions(totals, "r1")["onoise_total_r1"] == pytest.approx(math.sqrt(power), rel=0.01)

    data = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 100])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")


def test_noise_under_klu_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.simulate(tmp_path, "klu", RC_DECK.replace(".option sparse", ".option klu"))


def test_a_run_outside_signoff_fails(monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert jitter.main() == 1
    assert "SIGNOFF_" in capsys.readouterr().err


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert jitter.main() == 1
