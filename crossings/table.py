import json
import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (.+?) on the (\w+): (.*) at (\w+)$")
FOOTER = "Not a sign-off."
DRIVE = ("drvg_peak_pct", "drvg_width_ps", "nandb_width_ps", "switch_ds_v", "switch_dg_v", "vpp")


def read(path):
    figures, rows = {}, []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith(FOOTER):
            continue
        row = ROW.match(line)
        if row:
            rows.append(row.groups())
            continue
        found = FIGURES.match(line)
        if not found:
            raise SystemExit(f"{path}: line not understood: {line}")
        bench, corner, text = found.groups()
        figures[(bench, corner)] = text
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures, rows


def trim_lines(folder, sweep_corners, sleep_corners):
    """Each code's figures from the trim runs' records, copied beside their printouts."""
    lines = []
    if sweep_corners:
        lines += ["", "## Trim", "",
                  "From the trim testbench (`measure/trim.py`, the one-pulse deck at each code). Widths and peaks are DRVG's.", "",
                  "| corner | code | width (ps) | peak (%) | swing (Vpp) | band (GHz) | energy (pJ) |",
                  "|---|---|---|---|---|---|---|"]
    for corner in sweep_corners:
        path = Path(folder) / f"trim-{corner}.json"
        for code, figures in json.loads(path.read_text())["codes"].items():
            lines.append(f"| {corner} | {code} | {figures['drvg_width_ps']:.1f} | {figures['drvg_peak_pct']:.1f} | "
                         f"{figures['vpp']:.3f} | {figures['band_low_ghz']:.2f} to {figures['band_high_ghz']:.2f} | "
                         f"{figures['energy_pj']:.1f} |")
    for corner in sleep_corners:
        path = Path(folder) / f"trim_sleep-{corner}.json"
        currents = json.loads(path.read_text())["current_ua"]
        lines += ["", f"Sleep current at each code at {corner} (`measure/trim.py sleep`, the sleep deck):", "",
                  "| code | " + " | ".join(currents) + " |", "|---|" + "---|" * len(currents),
                  "| sleep (nA) | " + " | ".join(f"{1000 * value:.1f}" for value in currents.values()) + " |"]
    return lines


def main(folder, out):
    runs = sorted(Path(folder).glob("*.txt"))
    if not runs:
        raise SystemExit(f"no runs in {folder}")
    lines = [
        "# Crossings",
        "",
        "Each block's shortest testbench was run once at the crossings of the specification's ranges,",
        "outside CI, by `make crossings` (`signoff sim crossings/crossings.toml BENCH --corner CORNER`",
        "for each bench and corner, with the extracted core and the other blocks' schematics). This file is",
        "written by crossings/table.py from those runs. A row is judged by `signoff sim` against the specification's limits and the project's rows.",
        "`signoff sim` also prints rows that the specification sets at one corner only (energy at tt, the",
        "stretch swing at tt), so a miss of those at a crossing binds nothing.",
        "",
        "| corner | process, supply, temperature, res and cap |",
        "|---|---|",
        "| ff_low_hot | ff, 1.62 V, 70 C, low |",
        "| sf | sf, 1.8 V, 27 C, nominal |",
        "| fs | fs, 1.8 V, 27 C, nominal |",
        "| ss_cap_low | ss, 1.62 V, 0 C, low |",
        "| ff_cap_high | ff, 1.98 V, 70 C, high |",
        "",
        "## Rows",
        "",
        "| corner | row | state | figure |",
        "|---|---|---|---|",
    ]
    figure_lines, drive_lines, seen = [], [], set()
    for path in runs:
        figures, rows = read(path)
        for (bench, corner), text in figures.items():
            seen.add((bench, corner))
            figure_lines.append(f"| {corner} | {bench} | {text} |")
            if bench == "one_pulse":
                values = dict(item.split("=") for item in text.split(", "))
                drive_lines.append("| " + " | ".join([corner] + [values[key] for key in DRIVE]) + " |")
        for name, state, _, value, corner in rows:
            lines.append(f"| {corner} | {name} | {state} | {value} |")
    if not drive_lines:
        raise SystemExit(f"no one_pulse runs in {folder}")
    lines += ["", "## Drive chain", "",
              "From the one-pulse testbench. The DRVG peak is a share of the internal supply at the peak's instant.", "",
              "| corner | DRVG peak (%) | DRVG width (ps) | NANDB width (ps) | switch drain-source (V) | switch drain-gate (V) | swing (Vpp) |",
              "|---|---|---|---|---|---|---|"]
    lines += drive_lines
    lines += trim_lines(folder, sorted(corner for bench, corner in seen if bench == "trim"),
                        sorted(corner for bench, corner in seen if bench == "trim_sleep"))
    lines += ["", "## Figures", "", "| corner | bench | figures |", "|---|---|---|"]
    lines += figure_lines
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
