import pytest

from measure import typical

PULSE = """\
pulse tt: vpp=1.2917, energy_pj=77.829, delay_ns=1.4482
row swing, met on the schematic: 1.29172 V (at least 0.8) at tt
row energy, missed on the schematic: 81.2 pJ (at most 80) at tt
row drive_width, met: 95.312 ps (at least 55, at most 170) at tt
Not a sign-off. Schematic of pm, bypass, filter; runs in build/signoff/mamut_edge.sim.pulse/spec
"""

ONE_PULSE = """\
one_pulse tt: vpp=1.2951, energy_pj=77.85
Not a sign-off. Schematic of pm, bypass, filter; runs in build/signoff/mamut_edge.sim.one_pulse/spec
"""

FAULTED = """\
one_pulse tt: ngspice stopped: timestep too small; see build/signoff/x/run.log
Not a sign-off. Schematic of pm, bypass, filter; runs in build/signoff/mamut_edge.sim.one_pulse/spec
"""

NOT_MEASURED = """\
pulse tt: post script exited with 1; see build/signoff/x/post.log
row swing, not measured: post script exited with 1
Not a sign-off. Schematic of pm, bypass, filter; runs in build/signoff/mamut_edge.sim.pulse/spec
"""


def write(folder, bench, text, code):
    (folder / f"{bench}.txt").write_text(text)
    if code is not None:
        (folder / f"{bench}.exit").write_text(f"{code}\n")


def test_rows_as_signoff_printed_them(tmp_path):
    write(tmp_path, "pulse", PULSE, 1)
    table, error = typical.read_bench(tmp_path, "pulse")
    assert error == ""
    assert table == [("pulse", "swing", "at least 0.8", "1.29172 V", "met on the schematic"),
                     ("pulse", "energy", "at most 80", "81.2 pJ", "missed on the schematic"),
                     ("pulse", "drive_width", "at least 55, at most 170", "95.312 ps", "met")]


def test_bench_without_rows_lists_its_figures(tmp_path):
    write(tmp_path, "one_pulse", ONE_PULSE, 0)
    table, error = typical.read_bench(tmp_path, "one_pulse")
    assert error == ""
    assert [(name, value) for _, name, _, value, _ in table] == [("vpp", "1.2951"), ("energy_pj", "77.85")]


@pytest.mark.parametrize("text, code", [
    (FAULTED, 1),
    (NOT_MEASURED, 1),
    (PULSE.replace("missed", "met"), 2),
    (PULSE.rsplit("Not a sign-off", 1)[0], 1),
    ("", 1),
    (PULSE, None),
])
def test_a_bench_that_did_not_run_is_an_error(tmp_path, capsys, text, code):
    write(tmp_path, "pulse", text.replace("one_pulse", "pulse"), code)
    write(tmp_path, "one_pulse", ONE_PULSE, 0)
    _, error = typical.read_bench(tmp_path, "pulse")
    assert error
    assert typical.main([str(tmp_path), "one_pulse", "pulse"]) == 1
    assert "error:" in capsys.readouterr().out


def test_missing_output_is_an_error(tmp_path, capsys):
    write(tmp_path, "one_pulse", ONE_PULSE, 0)
    assert typical.main([str(tmp_path), "one_pulse", "pattern"]) == 1
    printed = capsys.readouterr().out
    assert "pattern" in printed and "error:" in printed


def test_table_passes_when_every_bench_ran(tmp_path, capsys):
    write(tmp_path, "pulse", PULSE, 1)
    write(tmp_path, "one_pulse", ONE_PULSE, 0)
    assert typical.main([str(tmp_path), "pulse", "one_pulse"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + 3 + 2
    assert lines[2].split()[:2] == ["pulse", "energy"] and lines[2].endswith("missed on the schematic")
