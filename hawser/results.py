"""Reading what an ngspice run left in its folder."""

import math
import os
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MissingResult(Exception):
    """A file, a figure or a number that a measurement needs is absent or unreadable."""


def run_folder(argv=None):
    """The run's folder: the first argument, else $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MissingResult("no run folder: give one or set SIGNOFF_DIR")
    path = pathlib.Path(folder)
    if not path.is_dir():
        raise MissingResult(f"{path} is not a folder")
    return path


def figures(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?![\w.])", text)
        if not values:
            raise MissingResult(f"'{name} = number' is not in the log")
        found[name] = float(values[-1])
    return found


def log_figures(folder, names, log="run.log"):
    path = pathlib.Path(folder) / log
    if not path.is_file():
        raise MissingResult(f"{path} is missing")
    return figures(path.read_text(errors="replace"), names)


def table(path, columns):
    """Rows of a wrdata file as lists of floats; each row must have exactly this many columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MissingResult(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MissingResult(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise MissingResult(f"{path}:{number}: expected {columns} finite numbers, found {len(row)}")
        rows.append(row)
    if len(rows) < 2:
        raise MissingResult(f"{path} holds no waveform")
    return rows


def report(values):
    """Print figures as signoff reads them."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise MissingResult(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a measurement on the run folder; any missing input ends the run with an error and no figure."""
    try:
        report(measure(run_folder()))
    except MissingResult as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
