import re
import subprocess
from pathlib import Path

from measure.figures import MeasureError

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|simulation interrupted", re.IGNORECASE)


def check_log(text, what):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise MeasureError(f"{what}: ngspice says: {line.strip()}")


def simulate(folder, name, text):
    """Write name.sp into folder, run ngspice there in batch, keep its output in name.log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(log, name)
