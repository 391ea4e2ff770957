# Block runs: decks, ngspice and their files

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|^Too (few|many) parameters")


class RunError(Exception):
    pass


def compose(name, header, netlist, parameters=None):
    """A block deck with the run's models and cells in place of its title, and its parameters last."""
    path = DECKS / f"{name}.sp"
    try:
        title, body = path.read_text().split("\n", 1)
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    lines = body.rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise RunError(f"{path} does not end with .end")
    overrides = [f".param {key}={value!r}" for key, value in (parameters or {}).items()]
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines[:-1], *overrides, ".end", ""])


def simulate(name, folder, header, netlist, parameters=None, outputs=()):
    """Run a block deck in the folder and return its CPU seconds. Any error or missing output fails."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(compose(name, header, netlist, parameters))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    before = os.times()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise RunError(f"{name} run failed: {errors[0][:160]}; see {log}")
    if done.returncode != 0:
        raise RunError(f"{name} run failed: ngspice exited with {done.returncode}; see {log}")
    if "Transient op finished" in text:
        raise RunError(f"{name} run failed: its operating point came only from the transient fallback; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise RunError(f"{name} run wrote no {output}; see {log}")
    return seconds


def number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise RunError(f"{where}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: '{field}' is not finite")
    return value


def read_table(path, columns, index=None):
    """Rows of numbers with the given count of columns. With index, the first column must hold it."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RunError(f"cannot read {path}: not text") from None
    rows = [line for line in lines if line.strip()]
    if not rows:
        raise RunError(f"{path} is empty")

    # check every line
    table = []
    for line_number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise RunError(f"{path}:{line_number}: {len(fields)} fields, expected {columns}")
        table.append([number(field, f"{path}:{line_number}") for field in fields])
    table = np.array(table)

    # check the index
    if index is not None:
        index = np.asarray(index, dtype=float)
        for row, (value, expected) in enumerate(zip(table[:, 0], index), 1):
            if value != expected:
                raise RunError(f"{path}: row {row} is {value:g}, expected {expected:g}")
        if len(table) != len(index):
            raise RunError(f"{path}: {len(table)} rows, expected {len(index)}")
    return table


def run_temperature(folder):
    """Temperature in C of a run, from the .temp line of its header."""
    path = Path(folder) / "header.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not match:
        raise RunError(f"{path} holds no .temp line")
    return number(match[1], str(path))
