"""wrdata records, uniform windows over whole periods, and the command-line frame."""

import argparse
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy

# least swing, in volts, that a column needs to count as a logic signal
LOGIC_SWING = 0.5

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])", re.M)


class MeasureError(Exception):
    """A record or a result that no figure can be taken from."""


def printed_figures(text):
    """{name: value} of the 'name = number' lines that a deck or script printed, the first of each name."""
    found = {}
    for name, value in PRINTED.findall(text):
        found.setdefault(name, float(value))
    return found


class Record:
    """The columns of one wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, names, data, source):
        self.names = names
        self.data = data
        self.source = source

    @classmethod
    def read(cls, path, scale="time"):
        """The record in path, whose first column is the scale (time, or frequency for an ac record)."""
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise MeasureError(f"{path}: no such file") from None
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"{path}: cannot be read ({error})") from None

        lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
        if not lines:
            raise MeasureError(f"{path}: the file is empty")
        names = lines[0][1]
        if names[0].lower() != scale or len(names) < 2:
            raise MeasureError(f"{path}: the first line must name {scale} and at least one vector, not {' '.join(names)[:80]!r}")
        if len({name.lower() for name in names}) != len(names):
            raise MeasureError(f"{path}: a column name is repeated")

        rows = []
        for number, words in lines[1:]:
            if len(words) != len(names):
                raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)[:80]!r}") from None
        if len(rows) < 2:
            raise MeasureError(f"{path}: {len(rows)} data rows, too short for any measurement")
        data = numpy.array(rows)
        if not numpy.all(numpy.isfinite(data)):
            row = int(numpy.argwhere(~numpy.isfinite(data))[0][0])
            raise MeasureError(f"{path}: a value that is not finite in data row {row + 1}")

        # ngspice can repeat a time point at a breakpoint; the later row stands.
        steps = numpy.diff(data[:, 0])
        if numpy.any(steps < 0):
            row = int(numpy.argmax(steps < 0)) + 2
            raise MeasureError(f"{path}: {scale} runs backwards at data row {row}")
        keep = numpy.append(steps > 0, True)
        data = data[keep]
        if len(data) < 2:
            raise MeasureError(f"{path}: the record spans no {scale}")
        return cls(names, data, path)

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name=None):
        """A column by name (case is ignored), or the first one after time."""
        if name is None:
            return self.data[:, 1]
        for index, known in enumerate(self.names):
            if index and known.lower() == name.lower():
                return self.data[:, index]
        raise MeasureError(f"{self.source}: no column {name}; the record holds {', '.join(self.names[1:])}")


def common_period(*frequencies):
    """The shortest time that holds a whole number of periods of every frequency."""
    ratios = []
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"a frequency must be positive, not {frequency}")
        ratios.append(Fraction(str(frequency)).limit_denominator(10**6))
    return float(Fraction(math.lcm(*(ratio.denominator for ratio in ratios)), math.gcd(*(ratio.numerator for ratio in ratios))))


def whole_periods(time, period, start=None, end=None):
    """(begin, stop, count): the most whole periods that end at end (or the last sample) and begin no earlier than start."""
    first, last = time[0], time[-1]
    stop = last if end is None else end
    begin = first if start is None else max(start, first)
    if stop > last * (1 + 1e-12) or stop <= begin:
        raise MeasureError(f"the window {begin:g} s to {stop:g} s does not lie in the record, {first:g} s to {last:g} s")
    # The small allowance keeps an exact multiple from losing a period to rounding.
    count = math.floor((stop - begin) / period + 1e-6)
    if count < 1:
        raise MeasureError(f"the record from {begin:g} s to {stop:g} s is shorter than one period of {period:g} s")
    return stop - count * period, stop, count


def resample(time, values, begin, stop, count):
    """count uniform samples from begin, ending one step short of stop, so that a whole period has no repeated point."""
    if begin < time[0] - 1e-9 * (time[-1] - time[0]):
        raise MeasureError(f"the window begins at {begin:g} s, before the record at {time[0]:g} s")
    grid = begin + (stop - begin) * numpy.arange(count) / count
    return numpy.interp(grid, time, values)


def check_density(time, begin, stop, frequency):
    """Linear interpolation needs at least eight samples a period of the highest frequency."""
    low = max(int(numpy.searchsorted(time, begin, side="right")) - 1, 0)
    high = min(int(numpy.searchsorted(time, stop, side="left")), len(time) - 1)
    widest = float(numpy.max(numpy.diff(time[low:high + 1]))) if high > low else stop - begin
    if widest > 1 / (8 * frequency):
        raise MeasureError(f"time steps of up to {widest:g} s are too coarse for {frequency:g} Hz")


def phasor(samples, cycles):
    """The complex amplitude of the component that makes cycles whole turns over the uniform samples."""
    count = len(samples)
    turns = numpy.exp(-2j * numpy.pi * cycles * numpy.arange(count) / count)
    return 2 * numpy.sum(samples * turns) / count


def rising_edges(time, values, threshold):
    """Times at which values rise through threshold, interpolated between samples."""
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    found = numpy.nonzero(below & above)[0]
    fraction = (threshold - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


class Parser(argparse.ArgumentParser):
    """An argument parser whose complaints reach the log as errors."""

    def error(self, message):
        print(f"Error: {message}")
        sys.exit(2)


def run(measure, argv=None):
    """Run measure(argv), which returns (name, value) pairs, and print them, or one error line and a non-zero status."""
    try:
        figures = list(measure(argv))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
