"""Total harmonic distortion of a steady-state tone, harmonics 2 to 9."""

import math
import sys

import numpy

from .record import MeasureError, Parser, Record, check_density, resample, run, whole_periods

HIGHEST_HARMONIC = 9
SAMPLES_PER_PERIOD = 256


def distortion(time, values, frequency, start=None):
    """(THD in percent, amplitude of the fundamental) over the most whole periods that end at the last sample."""
    begin, stop, periods = whole_periods(time, 1 / frequency, start)
    check_density(time, begin, stop, HIGHEST_HARMONIC * frequency)
    count = periods * SAMPLES_PER_PERIOD
    spectrum = numpy.fft.rfft(resample(time, values, begin, stop, count))
    amplitudes = 2 * numpy.abs(spectrum[periods * numpy.arange(1, HIGHEST_HARMONIC + 1)]) / count
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise MeasureError(f"no component at {frequency:g} Hz to refer the harmonics to")
    return 100 * math.sqrt(numpy.sum(amplitudes[1:] ** 2)) / fundamental, fundamental


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.thd", description=__doc__)
    parser.add_argument("--file", required=True)
    parser.add_argument("--frequency", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--name", required=True, help="name of the printed figure")
    parser.add_argument("--column", help="vector to analyse (default: the first after time)")
    parser.add_argument("--start", type=float, help="earliest time of the window, s")
    arguments = parser.parse_args(argv)
    if not (math.isfinite(arguments.frequency) and arguments.frequency > 0):
        raise MeasureError(f"--frequency must be positive, not {arguments.frequency}")

    record = Record.read(arguments.file)
    percent, fundamental = distortion(record.time, record.column(arguments.column), arguments.frequency, arguments.start)
    return [(arguments.name, percent), (f"{arguments.name}_fundamental_v", fundamental)]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
