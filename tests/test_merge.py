import math
import os
import re
import statistics
import subprocess

import pytest

from layout import merge
from layout.merge import NetlistError
from sizing import tables

HEAD = [".subckt core A B VDD VSS"]
TAIL = [".ends core"]


def run(lines):
    return merge.merge(HEAD + lines + TAIL)


def devices(text):
    return [line.split() for line in text if line.startswith("X")]


def value(fields, name):
    return float(next(f for f in fields if f.startswith(name + "="))[len(name) + 1:])


def test_fingers_in_both_orientations_become_one_device():
    out = devices(run([
        "X1 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.2 as=1.2 ps=10.4 w=2 l=0.15",
        "X2 VSS A B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.9 ps=7.8 w=2 l=0.15",
    ]))
    assert len(out) == 1
    device = out[0]
    assert device[1:5] == ["B", "A", "VSS", "VSS"]
    assert value(device, "w") == pytest.approx(2)
    assert value(device, "m") == 2
    assert value(device, "mult") == 2
    assert not any(f.startswith("nf=") for f in device)
    # the second finger's source is B, so its areas swap before they are averaged
    assert value(device, "ad") == pytest.approx((0.6 + 0.9) / 2)
    assert value(device, "as") == pytest.approx((1.2 + 0.3) / 2)
    assert value(device, "pd") == pytest.approx((5.2 + 7.8) / 2)
    assert value(device, "ps") == pytest.approx((10.4 + 2.6) / 2)


def test_other_widths_lengths_gates_and_models_stay_apart():
    out = devices(run([
        "X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "X2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25",
        "X3 B VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "X4 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15",
        "X5 B A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15",
    ]))
    assert len(out) == 5
    assert all(value(d, "m") == 1 for d in out)
    assert [value(d, "w") for d in out] == [2, 2, 2, 2, 3]


def test_capacitors_and_other_lines_are_copied():
    lines = ["Cw1 A B 1.5e-15", "X9 A B sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6"]
    assert run(lines) == HEAD + lines + TAIL


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        run(["X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l0.15"])


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        run(["X1 B A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15"])


@pytest.mark.parametrize("count", ["m=2", "mult=2", "nf=2"])
def test_device_of_several_fingers_fails(count):
    with pytest.raises(NetlistError):
        run([f"X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 {count}"])


def test_continuation_line_fails():
    with pytest.raises(NetlistError):
        run(["X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2", "+ l=0.15"])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("* empty\n")
    with pytest.raises(NetlistError):
        merge.main(str(source), str(tmp_path / "out.spice"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))


# The merged device against its fingers drawn apart, simulated with the kit's models at tt: the
# class-C switch's 92 fingers of 10 um and the cascode's 430 of 20 um, with the junction areas that
# Magic gives an inner finger, drain and source alternating as drawn.

TT = tables.Corner("tt", "tt", 1.8, 27)
OMEGA = 2 * math.pi * 1e9
SWITCH = ("sky130_fd_pr__nfet_01v8", 10, 0.15, 92, 1.45, 10.29)
CASCODE = ("sky130_fd_pr__nfet_g5v0d10v5", 20, 0.5, 430, 3.1, 20.31)


def drawn(model, width, length, count, area, perimeter):
    return [f"X{k} {'d g 0 0' if k % 2 else '0 g d 0'} {model} ad={area} pd={perimeter} as={area} ps={perimeter} "
            f"w={width} l={length}" for k in range(count)]


def merged(lines):
    out = [line for line in merge.merge(HEAD + lines + TAIL) if line.startswith("X")]
    assert len(out) == 1
    return out


def simulate(folder, devices, sources, analysis, names, mismatch_seed=None):
    """Runs one deck and returns the figures that it echoes as 'name = value'."""
    lines = tables.header("* finger merge check", TT, os.environ.get("PDK_ROOT", "/opt/pdk"))
    if mismatch_seed is not None:
        lines = [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", f"seed={mismatch_seed}")
                 for line in lines]
    lines += [*sources, *devices, ".control", *analysis, *(f'echo "{n} = $&{n}"' for n in names), ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(tables.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert set(figures) == set(names), result.stdout[-2000:]
    return {name: float(figures[name]) for name in names}


def capacitances(folder, devices, vg, vd):
    """The drain's capacitance to the gate (gate driven) and its own (drain driven), from the imaginary
    part of the drain current at 1 GHz."""
    analysis = ["ac lin 1 1e9 1e9", f"let cdg = imag(i(vd)) / {OMEGA}", f"let cgg = -imag(i(vg)) / {OMEGA}"]
    gate = simulate(folder / "gate", devices, [f"vd d 0 {vd}", f"vg g 0 {vg} ac 1"], analysis, ["cdg", "cgg"])
    analysis = ["ac lin 1 1e9 1e9", f"let cdd = -imag(i(vd)) / {OMEGA}"]
    drain = simulate(folder / "drain", devices, [f"vd d 0 {vd} ac 1", f"vg g 0 {vg}"], analysis, ["cdd"])
    return {**gate, **drain}


def close(merged_figures, drawn_figures, tolerance=0.02):
    return {name: merged_figures[name] / drawn_figures[name] for name in drawn_figures
            if abs(merged_figures[name] / drawn_figures[name] - 1) > tolerance}


def test_capacitance_probe_scales_with_the_device(tmp_path):
    one = capacitances(tmp_path / "one", drawn(*SWITCH[:3], 2, *SWITCH[4:]), 1.8, 1.8)
    two = capacitances(tmp_path / "two", drawn(*SWITCH[:3], 4, *SWITCH[4:]), 1.8, 1.8)
    # 20 um of switch: about 0.54 fF/um from drain to gate on, and twice the figures with twice the fingers
    assert 5e-15 < one["cdg"] < 20e-15
    assert all(two[name] / one[name] == pytest.approx(2, rel=1e-3) for name in one)


@pytest.mark.parametrize("device, vg", [(SWITCH, 1.8), (SWITCH, 0.0), (CASCODE, 1.8), (CASCODE, 0.0)],
                         ids=["switch_on", "switch_off", "cascode_on", "cascode_off"])
def test_merged_fingers_simulate_as_drawn(tmp_path, device, vg):
    fingers = drawn(*device)
    apart = capacitances(tmp_path / "drawn", fingers, vg, 1.8)
    joined = capacitances(tmp_path / "merged", merged(fingers), vg, 1.8)
    assert close(joined, apart) == {}


def test_merged_fingers_keep_the_mismatch_of_the_drawn_ones(tmp_path):
    """sigma of the switch's current at VGS 0.7 V over 16 seeds; a merged device without mult would show
    the mismatch of one finger, sqrt(92) times too large."""
    fingers = drawn(*SWITCH)
    sources = ["vd d 0 1.8", "vg g 0 0.7"]
    spread = {}
    for kind, devices in (("drawn", fingers), ("merged", merged(fingers))):
        currents = [simulate(tmp_path / f"{kind}{seed}", devices, sources, ["op", "let id = -i(vd)"], ["id"],
                             mismatch_seed=seed)["id"] for seed in range(1, 17)]
        spread[kind] = statistics.stdev(currents) / statistics.mean(currents)
    assert spread["drawn"] > 0.002
    assert 0.6 < spread["merged"] / spread["drawn"] < 1.6
