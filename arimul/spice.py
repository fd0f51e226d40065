"""Batch ngspice runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# Treat a hang as a failure. The single-device runs here take seconds.
RUN_TIMEOUT_S = 600


class SimulationError(RuntimeError):
    pass


def parse_prints(text, names, source="run.log"):
    """The values printed as `name = value` for each of names. A missing or garbled value is an error,
    never a zero. Every occurrence of a name must agree, because meas and print can both print it."""
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError(f"{source}: {name}: not a number: {raw!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SimulationError(f"{source}: {name}: not a finite number: {raw!r}")
        if name in found and abs(found[name] - value) > 1e-6 * max(abs(value), abs(found[name])):
            raise SimulationError(f"{source}: {name}: printed twice with different values")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationError(f"{source}: {', '.join(missing)}: not printed")
    return found


def read_wrdata(path, columns, min_rows, what):
    """The rows of an ngspice wrdata file as a list of lists of floats, each of len(columns) values. A
    missing, short, garbled or non-finite file is an error, which names the file, the line and what the
    file should hold."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        raise SimulationError(f"{path}: cannot be read: {e.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if len(values) != len(columns):
            raise SimulationError(f"{path}:{number}: {len(values)} columns, expected {', '.join(columns)}")
        if any(v != v or v in (float("inf"), float("-inf")) for v in values):
            raise SimulationError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise SimulationError(f"{path}: {len(rows)} rows, too few for {what}")
    return rows


def run(deck_text, folder, names, deck_name="deck.sp"):
    """Write the deck into folder, run ngspice there on one thread and return the named prints."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice: not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_name
    deck.write_text(deck_text)

    # Run on one thread
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                           timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish in {RUN_TIMEOUT_S} s") from None

    # Keep the log and refuse a failed run
    log = p.stdout + p.stderr
    (folder / (deck.stem + ".out")).write_text(log)
    if p.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {p.returncode}: {log[-800:]}")
    for bad in ("Error:", "error:", "could not find a valid modelname"):
        if bad in log:
            raise SimulationError(f"{deck}: ngspice reported: {log[log.find(bad):][:300]}")
    return parse_prints(log, names, source=str(deck))
