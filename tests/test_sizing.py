import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from measure.figures import MeasureError
from sizing import tables
from sizing.tables import Corner, Device, KitError, RunError, SetupError

CASES = Path(__file__).parent / "cases"

# a four-point gm/ID sweep as ngspice writes it in ascii, with the bias vector first
SWEEP_ROWS = [
    [0.0, 0.0, 4.775319029093339e-12, 3.872333742875270e-12, 9.444116919136216e-11, 8.686520682991847e-15,
     1.333760879518309e-11],
    [6.000000000000001e-01, 6.000000000000001e-01, 6.355621725601113e-06, 6.355620288852885e-06,
     1.332984014305787e-04, 1.081340797011067e-14, 1.333760879518309e-11],
    [1.2, 1.2, 1.736827660277690e-03, 1.736827658857992e-03, 4.794190333986818e-03, 1.327527269386696e-14,
     1.333760879518309e-11],
    [1.8, 1.8, 4.516308870003566e-03, 4.516308869127196e-03, 4.667550825951437e-03, 1.353763760215991e-14,
     1.333760879518309e-11],
]
SWEEP_NAMES = ["v(v-sweep)", "vgs", "drain", "id1", "gm1", "cgg1", "leak1"]


def ascii_raw(names, rows):
    lines = ["Title: gm/id sweep of sky130_fd_pr__nfet_01v8 at tt", "Date: Tue Dec 22 16:27:38  2026",
             "Command: ngspice-45", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'voltage' if k == 0 else 'notype'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


@pytest.fixture
def raws(tmp_path):
    """Raw cases written for each test: a clean sweep, one without cgg1, and garbage."""
    folder = tmp_path / "raws"
    folder.mkdir()
    drop = SWEEP_NAMES.index("cgg1")
    (folder / "sweep.raw").write_text(ascii_raw(SWEEP_NAMES, SWEEP_ROWS))
    (folder / "sweep_missing.raw").write_text(ascii_raw(
        SWEEP_NAMES[:drop] + SWEEP_NAMES[drop + 1:], [row[:drop] + row[drop + 1:] for row in SWEEP_ROWS]))
    (folder / "garbled.raw").write_text("Title: nothing here\nNo. Variables: two\nVariables:\n\tvgs and then some text\n")
    return folder
SWEEP_VECTORS = ("vgs", "drain", "id1", "gm1", "cgg1", "leak1")
TT = Corner("tt", "tt", 1.8, 27.0)
SS_COLD = Corner("ss_cold", "ss", 1.62, 0.0, "high", "high")
NFET = Device("nfet_01v8", 1, (0.15,))

KIT_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/{rescap}.spice",
    "rescap/{rescap}__lin.spice",
]


def fake_kit(root, process, res, cap, rescap):
    folder = root / "sky130A" / "libs.tech" / "combined"
    names = [name.format(process=process, res=res, cap=cap, rescap=rescap) for name in KIT_FILES]
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("* model\n")
    return folder, names


# corners

def test_project_corners():
    corners = tables.read_corners(tables.LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
    assert corners[1] == SS_COLD
    assert corners[3].vdd == 1.98 and corners[3].temp == 70 and corners[3].res == "low"


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.8"\ntemp = 27\n',
    '[[corner]]\nname = "hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 70\nres = "medium"\ncap = "high"\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n' * 2,
    '[spec]\nname = "swing"\n',
    'corner = [ this is not toml',
])
def test_bad_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SetupError):
        tables.read_corners(path)


# models and decks

@pytest.mark.parametrize("corner, res, cap, rescap", [
    (TT, "nom", "nom", "res_typical__cap_typical"),
    (SS_COLD, "high", "high", "res_high__cap_high"),
])
def test_model_lines(tmp_path, corner, res, cap, rescap):
    folder, names = fake_kit(tmp_path, corner.process, res, cap, rescap)
    lines = tables.model_lines(corner, tmp_path)
    assert lines[:5] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                         ".param process_mc_factor=1", ".param mismatch_factor=1"]
    assert lines[5:] == [f".include {folder / name}" for name in names]


def test_missing_model_file_is_named(tmp_path):
    folder, names = fake_kit(tmp_path, "ss", "high", "high", "res_high__cap_high")
    (folder / "corners/ss/specialized_cells.spice").unlink()
    with pytest.raises(KitError, match="corners/ss/specialized_cells.spice"):
        tables.model_lines(SS_COLD, tmp_path)


def test_missing_kit_stops_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert tables.main(["--out", str(tmp_path / "out")]) != 0
    assert "parameters_fet_tt.spice" in capsys.readouterr().err
    assert not (tmp_path / "out" / "summary.txt").exists()


def test_geometry():
    assert tables.geometry(10, 0.15, 2) == "w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16"
    assert tables.geometry(1, 0.5) == "w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def test_decks(tmp_path):
    fake_kit(tmp_path, "tt", "nom", "nom", "res_typical__cap_typical")
    jobs = [tables.sweep_job(device, TT, tmp_path) for device in tables.DEVICES]
    jobs += [tables.inverter_job(nfet, TT, tmp_path) for nfet in tables.INVERTER_NFETS]
    for job in jobs:
        lines = job.deck.splitlines()
        instances = [line for line in lines if line.startswith("x")]
        assert instances
        for line in instances:
            assert all(f" {key}=" in line for key in ("w", "l", "nf", "ad", "as", "pd", "ps")), line
        assert "set num_threads=1" in lines
        assert lines[lines.index(".control") + 1] == "set num_threads=1"

    pfet = jobs[2].deck
    assert "@m.xsweep4.msky130_fd_pr__pfet_01v8[gm]" in pfet
    assert "vgs 0 g dc 0" in pfet and "vleak1 0 leak1 dc 1.8" in pfet
    assert "dc vgs 0 1.8 0.01" in pfet


# ngspice logs and raw files

def test_clean_log_passes():
    tables.check_log((CASES / "sizing_clean.log").read_text(), "case")


@pytest.mark.parametrize("text", [
    (CASES / "sizing_rhs_error.log").read_text(),
    (CASES / "sizing_timestep.log").read_text(),
    (CASES / "sizing_clean.log").read_text().replace("No. of Data Rows : 4", ""),
    "",
])
def test_faulty_log_fails(text):
    with pytest.raises(RunError):
        tables.check_log(text, "case")


def test_read_sweep_case(raws):
    vectors = tables.read_vectors(raws / "sweep.raw", SWEEP_VECTORS)
    assert list(vectors) == list(SWEEP_VECTORS)
    assert np.allclose(vectors["vgs"], [0, 0.6, 1.2, 1.8])
    assert vectors["gm1"][2] == pytest.approx(4.794190333986818e-03, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("sweep_missing.raw", "cgg1"),
    ("garbled.raw", "garbled.raw"),
    ("none.raw", "none.raw"),
])
def test_bad_raw_fails(raws, name, message):
    with pytest.raises(RunError, match=message):
        tables.read_vectors(raws / name, SWEEP_VECTORS)


# runs with a stand-in for ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, raws):
    script = tmp_path / "ngspice"
    script.write_text('#!/bin/sh\ncat "$FAKE_LOG"\n[ -n "$FAKE_RAW" ] && cp "$FAKE_RAW" out.raw\nexit "${FAKE_CODE:-0}"\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR)

    def setup(log="sizing_clean.log", raw="sweep.raw", code=0):
        monkeypatch.setenv("FAKE_LOG", str(CASES / log))
        monkeypatch.setenv("FAKE_RAW", str(raws / raw) if raw else "")
        monkeypatch.setenv("FAKE_CODE", str(code))
        return str(script)
    return setup


def case_job(name="case"):
    return tables.Job(name, "* case\n.end\n", SWEEP_VECTORS, "sweep", TT, NFET)


def test_run_returns_vectors(tmp_path, fake_ngspice):
    vectors = tables.run(case_job(), tmp_path / "out", fake_ngspice())
    assert np.allclose(vectors["vgs"], [0, 0.6, 1.2, 1.8])
    assert (tmp_path / "out" / "runs" / "case" / "deck.sp").read_text() == "* case\n.end\n"
    assert "ngbehavior=hsa" in (tmp_path / "out" / "runs" / "case" / ".spiceinit").read_text()


@pytest.mark.parametrize("settings", [
    {"log": "sizing_rhs_error.log"},
    {"code": 1},
    {"raw": None},
    {"raw": "sweep_missing.raw"},
    {"raw": "garbled.raw"},
])
def test_run_failures(tmp_path, fake_ngspice, settings):
    ngspice = fake_ngspice(**settings)
    with pytest.raises(RunError):
        tables.run(case_job(), tmp_path / "out", ngspice)


def test_stale_raw_is_not_read(tmp_path, fake_ngspice):
    tables.run(case_job(), tmp_path / "out", fake_ngspice())
    with pytest.raises(RunError):
        tables.run(case_job(), tmp_path / "out", fake_ngspice(raw=None))


def test_run_all_reports_a_failed_run(tmp_path, fake_ngspice):
    ngspice = fake_ngspice()
    jobs = [case_job("first"), case_job("second"), case_job("third")]
    assert set(tables.run_all(jobs, tmp_path / "out", ngspice, 3)) == {"first", "second", "third"}
    ngspice = fake_ngspice(code=1)
    with pytest.raises(RunError, match="first"):
        tables.run_all(jobs, tmp_path / "out", ngspice, 3)


def test_missing_ngspice(tmp_path):
    with pytest.raises(RunError, match="cannot start"):
        tables.run(case_job(), tmp_path / "out", str(tmp_path / "nokit" / "ngspice"))


# gm/ID tables

def test_gmid_table_known_answer():
    vectors = {"vgs": [0.0, 0.9, 1.8], "drain": [1e-9, 2e-4, 1e-3], "id1": [1e-9, 2e-4, 1e-3],
               "gm1": [2e-8, 2e-3, 5e-3], "cgg1": [1e-14, 1e-14, 2e-14]}
    rows = tables.gmid_table(vectors, NFET, TT, step=0.9)
    assert len(rows) == 3
    length, vgs, drain, gm, gm_id, id_w, ft = rows[1]
    assert (length, vgs, drain, gm) == (0.15, 0.9, 2e-4, 2e-3)
    assert gm_id == pytest.approx(10)
    assert id_w == pytest.approx(2e-5)
    assert ft == pytest.approx(2e-3 / (2 * math.pi * 1e-14))
    assert rows[0][4] == pytest.approx(20) and rows[2][4] == pytest.approx(5)
    assert rows[2][6] == pytest.approx(5e-3 / (2 * math.pi * 2e-14))


def test_gmid_table_from_case(raws):
    vectors = tables.read_vectors(raws / "sweep.raw", SWEEP_VECTORS)
    rows = tables.gmid_table(vectors, NFET, TT, step=0.6)
    assert [row[1] for row in rows] == pytest.approx([0, 0.6, 1.2, 1.8])
    assert rows[2][4] == pytest.approx(4.794190333986818e-03 / 1.736827658857992e-03)
    assert rows[2][5] == pytest.approx(1.736827658857992e-04)


@pytest.mark.parametrize("change", [
    {"id1": [-1e-9, -2e-4, -1e-3], "drain": [-1e-9, -2e-4, -1e-3]},
    {"id1": [2e-9, 4e-4, 2e-3]},
    {"gm1": [2e-8, -2e-3, 5e-3]},
    {"cgg1": [1e-14, 0.0, 1e-14]},
    {"vgs": [0.0, 0.9]},
])
def test_gmid_table_rejects_bad_vectors(change):
    vectors = {"vgs": [0.0, 0.9, 1.8], "drain": [1e-9, 2e-4, 1e-3], "id1": [1e-9, 2e-4, 1e-3],
               "gm1": [2e-8, 2e-3, 5e-3], "cgg1": [1e-14, 1e-14, 1e-14]}
    vectors.update(change)
    with pytest.raises(MeasureError):
        tables.gmid_table(vectors, NFET, TT, step=0.9)


def test_gmid_table_rejects_a_short_sweep(raws):
    vectors = tables.read_vectors(raws / "sweep.raw", SWEEP_VECTORS)
    with pytest.raises(MeasureError):
        tables.gmid_table(vectors, NFET, SS_COLD, step=0.6)


def test_leakage():
    rows = tables.leakage({"leak1": np.array([3e-11, 3e-11])}, NFET, TT)
    assert rows == [("nfet_01v8", 0.15, "tt", 1.8, 27.0, pytest.approx(3e-12))]
    with pytest.raises(MeasureError):
        tables.leakage({"leak1": np.array([-3e-11])}, NFET, TT)
    with pytest.raises(MeasureError):
        tables.leakage({"leak1": np.array([])}, NFET, TT)


# gm/ID look-up

def test_at_gm_id_linear():
    vgs = np.linspace(0, 1, 101)
    gm_id = 25 - 20 * vgs
    assert tables.at_gm_id(gm_id, 2 * vgs, 10) == pytest.approx(1.5)
    assert tables.at_gm_id(gm_id, 2 * vgs, 20) == pytest.approx(0.5)


def test_at_gm_id_takes_the_strong_inversion_crossing():
    rising_then_falling = [15, 20, 25, 20, 15, 10]
    assert tables.at_gm_id(rising_then_falling, [0, 1, 2, 3, 4, 5], 17.5) == pytest.approx(3.5)
    plateau = [25, 20, 14, 16, 12, 8]
    assert tables.at_gm_id(plateau, [0, 1, 2, 3, 4, 5], 15) == pytest.approx(3.25)
    assert tables.at_gm_id(plateau, [5, 4, 3, 2, 1, 0], 15) == pytest.approx(1.75)


def test_at_gm_id_out_of_reach():
    assert tables.at_gm_id([25, 20, 10], [0, 1, 2], 30) is None
    assert tables.at_gm_id([25, 20, 18], [0, 1, 2], 15) is None


@pytest.mark.parametrize("gm_id, values, target", [
    ([25, np.nan, 10], [0, 1, 2], 15),
    ([25, 20, 10], [0, 1], 15),
    ([25], [0], 15),
    ([25, 20, 10], [0, 1, 2], 0),
])
def test_at_gm_id_rejects_bad_input(gm_id, values, target):
    with pytest.raises(MeasureError):
        tables.at_gm_id(gm_id, values, target)


# inverter timing

VDD = 1.8
T = np.arange(0, 5001) * 1e-12


def ramp(points):
    times, levels = zip(*points)
    return np.interp(T, times, levels)


def pulse_high_first():
    vin = ramp([(0, 0), (1.00e-9, 0), (1.10e-9, VDD), (3.00e-9, VDD), (3.10e-9, 0), (5e-9, 0)])
    vout = ramp([(0, VDD), (1.08e-9, VDD), (1.28e-9, 0), (3.05e-9, 0), (3.45e-9, VDD), (5e-9, VDD)])
    return vin, vout


def pulse_low_first():
    vin = ramp([(0, VDD), (1.00e-9, VDD), (1.10e-9, 0), (3.00e-9, 0), (3.10e-9, VDD), (5e-9, VDD)])
    vout = ramp([(0, 0), (1.05e-9, 0), (1.45e-9, VDD), (3.08e-9, VDD), (3.28e-9, 0), (5e-9, 0)])
    return vin, vout


@pytest.mark.parametrize("pulse", [pulse_high_first, pulse_low_first])
def test_inverter_timing(pulse):
    vin, vout = pulse()
    timing = tables.inverter_timing(T, vin, vout, VDD)
    assert timing["tphl"] == pytest.approx(0.13e-9, abs=0.5e-12)
    assert timing["tplh"] == pytest.approx(0.20e-9, abs=0.5e-12)
    assert timing["fall"] == pytest.approx(0.16e-9, abs=0.5e-12)
    assert timing["rise"] == pytest.approx(0.32e-9, abs=0.5e-12)


def test_inverter_timing_uses_the_supply():
    vin, vout = pulse_high_first()
    timing = tables.inverter_timing(T, vin / 2, vout / 2, VDD / 2)
    assert timing["tphl"] == pytest.approx(0.13e-9, abs=0.5e-12)
    assert timing["rise"] == pytest.approx(0.32e-9, abs=0.5e-12)


def test_inverter_timing_rejects_bad_waveforms():
    vin, vout = pulse_high_first()
    partial = np.maximum(vout, 0.5)
    garbled = vout.copy()
    garbled[2000] = np.nan
    for output in (vin, np.full_like(vout, VDD), partial, garbled, vout[:-1]):
        with pytest.raises(MeasureError):
            tables.inverter_timing(T, vin, output, VDD)
    with pytest.raises(MeasureError):
        tables.inverter_timing(T[::-1], vin, vout, VDD)
    with pytest.raises(MeasureError):
        tables.inverter_timing(T, vin, vout, 0)
