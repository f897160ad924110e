import pytest

from layout import merge
from layout.merge import NetlistError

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
    assert value(device, "w") == pytest.approx(4)
    assert value(device, "nf") == 2
    # the second finger's source is B, so its areas swap before they are summed
    assert value(device, "ad") == pytest.approx(0.6 + 0.9)
    assert value(device, "as") == pytest.approx(1.2 + 0.3)
    assert value(device, "pd") == pytest.approx(5.2 + 7.8)


def test_other_lengths_gates_and_models_stay_apart():
    out = devices(run([
        "X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "X2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25",
        "X3 B VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "X4 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15",
    ]))
    assert len(out) == 4
    assert all(value(d, "nf") == 1 for d in out)


def test_capacitors_and_other_lines_are_copied():
    lines = ["Cw1 A B 1.5e-15", "X9 A B sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6"]
    assert run(lines) == HEAD + lines + TAIL


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        run(["X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l0.15"])


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        run(["X1 B A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15"])


def test_multiplier_fails():
    with pytest.raises(NetlistError):
        run(["X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2"])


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
