import argparse
import os
import re
import sys

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
JUDGED = re.compile(r"^(.*?) \((.*)\) at (\w+)")
END = "Not a sign-off."


def read_bench(folder, bench):
    """Table lines (bench, figure, limit, value, status) from what signoff sim printed, and an error or ''."""
    try:
        with open(os.path.join(folder, f"{bench}.txt")) as handle:
            lines = handle.read().splitlines()
        with open(os.path.join(folder, f"{bench}.exit")) as handle:
            code = int(handle.read())
    except (OSError, ValueError) as error:
        return [], f"no output or exit status ({error})"

    if not any(line.startswith(END) for line in lines):
        return [], f"signoff sim stopped (exit {code}): {lines[-1] if lines else 'no output'}"
    table, error = [], ""
    for line in lines:
        found = ROW.match(line)
        if not found:
            continue
        name, status, text = found.groups()
        judged = JUDGED.match(text)
        if judged is None:
            table.append((bench, name, "", "", status))
            error = error or f"row {name}, {status}: {text}"
            continue
        value, limit, _ = judged.groups()
        table.append((bench, name, limit, value, status))
    if code != 0 and not any("missed" in status for *_, status in table):
        summary = [line for line in lines if line.startswith(f"{bench} ")]
        error = error or f"exit {code}: {summary[0] if summary else lines[-1]}"

    # a bench with no row of its own: its printed figures, unjudged
    if not table and not error:
        for line in lines:
            if line.startswith(f"{bench} ") and ": " in line:
                for pair in line.split(": ", 1)[1].split(", "):
                    name, _, value = pair.partition("=")
                    table.append((bench, name, "no row", value, "printed"))
    return table, error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.typical")
    parser.add_argument("folder", help="folder of BENCH.txt and BENCH.exit")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)

    lines, errors = [("bench", "figure", "limit", "tt", "status")], []
    for bench in args.benches:
        table, error = read_bench(args.folder, bench)
        lines += table
        if error:
            lines.append((bench, "", "", "", f"error: {error}"))
            errors.append(bench)
    widths = [max(len(line[column]) for line in lines) for column in range(4)]
    for line in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)) + "  " + line[4])
    if errors:
        print(f"benches in error: {', '.join(errors)} (see {args.folder}/BENCH.txt)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
