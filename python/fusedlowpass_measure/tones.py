"""Gain of a two-tone pair from input to output, and the rejection of the upper tone."""

import math
import sys

import numpy

from .record import (LOGIC_SWING, MeasureError, Parser, Record, check_density, common_period, phasor, resample,
                     run, whole_periods)

SAMPLES_PER_PERIOD = 64

# Below -80 dB the resampling error of the other tone can set the figure, not the circuit.
LEAST_GAIN = 1e-4


def window(time, frequencies, start=None, end=None):
    """(begin, stop) of the most whole periods of every frequency that fit."""
    begin, stop, _ = whole_periods(time, common_period(*frequencies), start, end)
    return begin, stop


def check_high(time, values, begin, stop, name):
    """A logic column must be high over the whole window."""
    threshold = float(numpy.max(values)) / 2
    if 2 * threshold < LOGIC_SWING:
        raise MeasureError(f"{name} never reaches a logic high")
    low = max(int(numpy.searchsorted(time, begin, side="right")) - 1, 0)
    high = int(numpy.searchsorted(time, stop, side="left")) + 1
    if numpy.min(values[low:high]) < threshold:
        raise MeasureError(f"{name} is not high from {begin:g} s to {stop:g} s")


def gains(time, inputs, outputs, frequencies, start=None, end=None, least_input=1e-3):
    """The gain in dB at each frequency, over the most whole periods of all of them in the window."""
    begin, stop = window(time, frequencies, start, end)
    check_density(time, begin, stop, max(frequencies))
    length = stop - begin
    count = SAMPLES_PER_PERIOD * round(max(frequencies) * length)
    sampled_in = resample(time, inputs, begin, stop, count)
    sampled_out = resample(time, outputs, begin, stop, count)

    found = []
    for frequency in frequencies:
        cycles = round(frequency * length)
        into = abs(phasor(sampled_in, cycles))
        out = abs(phasor(sampled_out, cycles))
        if into < least_input:
            raise MeasureError(f"the input holds {into:g} V at {frequency:g} Hz, less than {least_input:g} V")
        if not out > LEAST_GAIN * into:
            raise MeasureError(f"the output holds nothing measurable at {frequency:g} Hz ({out:g} V)")
        found.append(20 * math.log10(out / into))
    return found


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.tones", description=__doc__)
    parser.add_argument("--file", required=True)
    parser.add_argument("--input", required=True, help="input vector, as named in the record")
    parser.add_argument("--output", required=True, help="output vector, as named in the record")
    parser.add_argument("--low", type=float, default=20.0, help="passband tone, Hz")
    parser.add_argument("--high", type=float, default=1000.0, help="stopband tone, Hz")
    parser.add_argument("--start", type=float, help="earliest time of the window, s")
    parser.add_argument("--end", type=float, help="end of the window (default: the last sample), s")
    parser.add_argument("--ready-column", help="READY vector, which must be high over the window")
    parser.add_argument("--gain-name", default="gain_20hz_db")
    parser.add_argument("--high-gain-name", default="gain_1khz_db")
    parser.add_argument("--rejection-name", default="rejection_1khz_db")
    arguments = parser.parse_args(argv)
    if arguments.low >= arguments.high:
        raise MeasureError(f"--low ({arguments.low:g} Hz) must lie below --high ({arguments.high:g} Hz)")

    record = Record.read(arguments.file)
    if arguments.ready_column:
        begin, stop = window(record.time, (arguments.low, arguments.high), arguments.start, arguments.end)
        check_high(record.time, record.column(arguments.ready_column), begin, stop, arguments.ready_column)
    low, high = gains(record.time, record.column(arguments.input), record.column(arguments.output),
                      (arguments.low, arguments.high), arguments.start, arguments.end)
    return [(arguments.gain_name, low), (arguments.high_gain_name, high), (arguments.rejection_name, low - high)]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
