"""An ideal second-order Butterworth lowpass driven by a piecewise-linear record, and how far a filtered record lies from it."""

import math
import sys

import numpy

from .record import MeasureError, Parser, Record, run

Q = 1 / math.sqrt(2)


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring; enough for the small systems here."""
    norm = numpy.max(numpy.sum(numpy.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2**squarings
    result = numpy.eye(len(matrix))
    term = numpy.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def lowpass(time, values, cutoff):
    """Output of a unity-gain Butterworth lowpass of the given -3 dB cutoff, starting at rest on the first
    value, for an input that runs straight between the samples (as a PWL source or XSPICE filesource does).
    The step is a first-order hold, which is exact for such an input."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("the record needs matching time and value columns of at least two samples")
    steps = numpy.diff(time)
    if numpy.any(steps <= 0):
        raise MeasureError("time must rise from sample to sample")
    if not (math.isfinite(cutoff) and cutoff > 0):
        raise MeasureError(f"the cutoff must be positive, not {cutoff}")

    omega = 2 * math.pi * cutoff
    system = numpy.array([[0.0, 1.0], [-omega**2, -omega / Q]])
    drive = numpy.array([0.0, omega**2])

    # one hold matrix for each distinct step; a uniform record has one
    holds = {}
    output = numpy.empty_like(values)
    state = numpy.array([values[0], 0.0])
    output[0] = state[0]
    for index, step in enumerate(steps):
        key = float(step)
        if key not in holds:
            block = numpy.zeros((4, 4))
            block[:2, :2] = system * step
            block[:2, 2] = drive * step
            block[2, 3] = 1.0
            exponential = expm(block)
            holds[key] = (exponential[:2, :2], exponential[:2, 2], exponential[:2, 3])
        transition, level, slope = holds[key]
        state = transition @ state + level * values[index] + slope * (values[index + 1] - values[index])
        output[index + 1] = state[0]
    return output


def compare(time, ideal, actual, start):
    """Offset, gain and residual of actual against ideal from start on, by least squares."""
    window = time >= start
    if numpy.count_nonzero(window) < 10:
        raise MeasureError(f"fewer than 10 samples after {start:g} s to compare")
    reference = ideal[window]
    measured = actual[window]
    centred = reference - reference.mean()
    spread = float(numpy.sum(centred**2))
    if not spread > 0:
        raise MeasureError("the ideal output does not move, so no gain can be taken")
    gain = float(numpy.sum(centred * (measured - measured.mean())) / spread)
    offset = float(measured.mean() - gain * reference.mean())
    residual = measured - (gain * reference + offset)
    error = measured - reference - offset
    return {
        "offset_mv": 1e3 * offset,
        "gain": gain,
        "error_rms_uv": 1e6 * float(numpy.sqrt(numpy.mean(error**2))),
        "error_peak_uv": 1e6 * float(numpy.max(numpy.abs(error))),
        "residual_rms_uv": 1e6 * float(numpy.sqrt(numpy.mean(residual**2))),
        "ideal_rms_mv": 1e3 * float(numpy.sqrt(numpy.mean(centred**2))),
    }


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.butterworth", description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata record of the filter's input and output")
    parser.add_argument("--input", required=True, help="column of the input")
    parser.add_argument("--output", required=True, help="column of the output")
    parser.add_argument("--cutoff", type=float, default=98.0, help="ideal -3 dB cutoff, Hz")
    parser.add_argument("--step", type=float, required=True, help="uniform step of the comparison grid, s")
    parser.add_argument("--start", type=float, required=True, help="start of the comparison, s")
    arguments = parser.parse_args(argv)

    record = Record.read(arguments.file)
    time = record.time
    count = int(math.floor((time[-1] - time[0]) / arguments.step)) + 1
    if count < 20:
        raise MeasureError(f"a step of {arguments.step:g} s gives only {count} points")
    grid = time[0] + arguments.step * numpy.arange(count)
    source = numpy.interp(grid, time, record.column(arguments.input))
    actual = numpy.interp(grid, time, record.column(arguments.output))
    ideal = lowpass(grid, source, arguments.cutoff)
    return sorted(compare(grid, ideal, actual, arguments.start).items())


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
