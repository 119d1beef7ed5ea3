"""Shared helpers: the package on the path, records in wrdata's layout, and captured runs."""

import contextlib
import io
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))


def write_record(path, time, columns):
    """Write time and the named columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    rows = numpy.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")
    return path


def uneven_time(stop, mean_step, seed=1):
    """Time points from 0 to stop with steps that vary between 0.2 and 1.8 times mean_step."""
    generator = numpy.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.2, 1.8, int(2 * stop / mean_step) + 10)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time = time[time < stop]
    return numpy.append(time, stop)


def run_main(main, argv):
    """(exit status, printed lines) of a module's main."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        try:
            status = main(argv)
        except SystemExit as stop:
            status = stop.code
    return status, output.getvalue().splitlines()


def figures(lines):
    """{name: value} of the lines 'name = value'."""
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found
