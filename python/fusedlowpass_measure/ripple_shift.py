"""DC shift under supply ripple: means over whole periods against the same record without ripple, and the
exponential approach of the shift fitted to them."""

import math
import sys

import numpy

from .record import MeasureError, Parser, Record, check_density, run

# fewest windows that the fit of a final shift and a time constant is taken from
LEAST_WINDOWS = 10

# largest rms misfit of the exponential, as a fraction of the final shift
LARGEST_MISFIT = 0.05

# largest difference of the two records' means over their first period, before the ripple starts, V
LARGEST_START_DIFFERENCE = 1e-6

# The grid of time constants runs from a twentieth of a window to this many times the record, so
# that a shift that only grows linearly ends on the grid's last point.
LONGEST_TAU = 1000


def ripple_onset(time, envelope):
    """(origin, full): the times at which the ripple's envelope rises through half and reaches its full amplitude."""
    if abs(envelope[0]) > 1e-9 or abs(envelope[-1] - 1) > 1e-9:
        raise MeasureError(f"the envelope runs from {envelope[0]:g} to {envelope[-1]:g}, not from 0 to 1")
    if numpy.any(numpy.diff(envelope) < -1e-9):
        raise MeasureError("the envelope falls, so the ripple has no single start")
    half = int(numpy.argmax(envelope >= 0.5))
    fraction = (0.5 - envelope[half - 1]) / (envelope[half] - envelope[half - 1])
    origin = float(time[half - 1] + fraction * (time[half] - time[half - 1]))
    full = float(time[int(numpy.argmax(envelope >= 1 - 1e-9))])
    return origin, full


def integral_to(time, values, points):
    """The integral of the piecewise-linear record from its first time to each point."""
    if numpy.any(points < time[0]) or numpy.any(points > time[-1] * (1 + 1e-12)):
        raise MeasureError(f"a window runs outside the record, {time[0]:g} s to {time[-1]:g} s")
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = numpy.clip(numpy.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    at = numpy.interp(points, time, values)
    return cumulative[index] + (points - time[index]) * (values[index] + at) / 2


def window_means(time, values, edges):
    """The mean of the record over each window between consecutive edges."""
    integral = integral_to(time, values, edges)
    return numpy.diff(integral) / numpy.diff(edges)


def window_edges(start, end, length):
    """Edges of the most whole windows of the given length from start that end by end."""
    count = math.floor((end - start) / length + 1e-6)
    if count < 1:
        raise MeasureError(f"the record from {start:g} s to {end:g} s holds no window of {length:g} s")
    return start + length * numpy.arange(count + 1)


def approach(edges, tau):
    """Each window's mean of 1 - exp(-t / tau), with t counted from the origin."""
    begin, end = edges[:-1], edges[1:]
    return 1 + tau * numpy.exp(-begin / tau) * numpy.expm1(-(end - begin) / tau) / (end - begin)


def misfit(edges, shifts, tau):
    """(step, rise, squared error) of the least-squares step and rise for one time constant."""
    basis = numpy.column_stack((numpy.ones(len(shifts)), approach(edges, tau)))
    (step, rise), *_ = numpy.linalg.lstsq(basis, shifts, rcond=None)
    error = shifts - basis @ (step, rise)
    return float(step), float(rise), float(error @ error)


def fit(edges, shifts):
    """(step, final, tau, rms misfit) of shift(t) = step + (final - step) * (1 - exp(-t / tau)) to the windows' means.

    OUT's own part of the shift, against VCM, settles within the first window, so the model starts with a step.
    """
    if len(shifts) < LEAST_WINDOWS:
        raise MeasureError(f"{len(shifts)} windows, too few for a fit (at least {LEAST_WINDOWS})")
    record = edges[-1]
    shortest = (edges[1] - edges[0]) / 20
    grid = numpy.geomspace(shortest, LONGEST_TAU * record, 600)
    errors = [misfit(edges, shifts, tau)[2] for tau in grid]
    best = int(numpy.argmin(errors))
    if best == len(grid) - 1:
        raise MeasureError(f"the shift still grows linearly at the end of the {record:g} s record, "
                           f"{1e3 * shifts[-1]:+.3g} mV in its last window, so no final value can be fitted")

    # golden-section search on log(tau) between the grid's neighbours of the best point
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(edges, shifts, math.exp(left))[2] < misfit(edges, shifts, math.exp(right))[2]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    step, rise, squared = misfit(edges, shifts, tau)
    return step, step + rise, tau, math.sqrt(squared / len(shifts))


def judge(final, tau, rms, edges, shifts):
    """Fail on a fit that does not decide the final shift."""
    record, window = edges[-1], edges[1] - edges[0]
    if tau > record:
        raise MeasureError(f"the fitted tau of {tau:.3g} s is longer than the {record:.3g} s record, "
                           f"so the final shift of {1e3 * final:+.3g} mV is an extrapolation "
                           f"({1e3 * shifts[-1]:+.3g} mV in the last window)")
    if tau < window:
        raise MeasureError(f"the fitted tau of {tau:.3g} s is shorter than one window of {window:g} s")
    if rms > LARGEST_MISFIT * abs(final):
        raise MeasureError(f"the shift does not follow one exponential: the fit's rms misfit is "
                           f"{1e6 * rms:.3g} uV against a final shift of {1e3 * final:+.3g} mV")


def drive_present(ripple_time, ripple, quiet_time, quiet, full, name):
    """The ripple record must carry the ripple on the drive column, and the other record none."""
    swing = float(numpy.ptp(ripple[ripple_time >= full]))
    still = float(numpy.ptp(quiet[quiet_time >= full]))
    if swing == 0 or still > swing / 10:
        raise MeasureError(f"{name} swings {1e3 * swing:.3g} mV with ripple and {1e3 * still:.3g} mV without, "
                           f"so the records are not one with ripple and one without")


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.ripple_shift", description=__doc__)
    parser.add_argument("--ripple", required=True, help="record with the ripple")
    parser.add_argument("--quiet", required=True, help="the same record without ripple")
    parser.add_argument("--column", default="out", help="vector whose shift is fitted")
    parser.add_argument("--envelope-column", default="envelope",
                        help="the ripple's amplitude from 0 to 1; the shift is counted from its half-way point")
    parser.add_argument("--drive-column", required=True, help="vector that carries the ripple, such as the divider")
    parser.add_argument("--frequency", type=float, required=True, help="ripple frequency, Hz")
    parser.add_argument("--periods", type=int, default=1, help="whole ripple periods in each window")
    parser.add_argument("--end-shift", action="append", default=[], metavar="NAME=COLUMN",
                        help="print that column's shift over the last window, mV, as NAME")
    parser.add_argument("--name", default="ripple_shift")
    arguments = parser.parse_args(argv)
    if not (math.isfinite(arguments.frequency) and arguments.frequency > 0):
        raise MeasureError(f"--frequency must be positive, not {arguments.frequency}")
    if arguments.periods < 1:
        raise MeasureError(f"--periods must be at least 1, not {arguments.periods}")
    extra = []
    for text in arguments.end_shift:
        name, equals, column = text.partition("=")
        if not (equals and name.isidentifier() and column):
            raise MeasureError(f"--end-shift takes NAME=COLUMN, not {text!r}")
        extra.append((name, column))

    ripple = Record.read(arguments.ripple)
    quiet = Record.read(arguments.quiet)
    for record in (ripple, quiet):
        for column in (arguments.column, arguments.drive_column, *(column for _, column in extra)):
            record.column(column)
    origin, full = ripple_onset(ripple.time, ripple.column(arguments.envelope_column))
    period = 1 / arguments.frequency
    end = min(ripple.time[-1], quiet.time[-1])
    edges = window_edges(full, end, arguments.periods * period)
    for record in (ripple, quiet):
        check_density(record.time, edges[0], edges[-1], arguments.frequency)
    drive_present(ripple.time, ripple.column(arguments.drive_column), quiet.time,
                  quiet.column(arguments.drive_column), full, arguments.drive_column)

    def shift(column):
        return (window_means(ripple.time, ripple.column(column), edges)
                - window_means(quiet.time, quiet.column(column), edges))

    before = numpy.array([ripple.time[0], ripple.time[0] + period])
    if before[-1] > origin:
        raise MeasureError("the record holds less than one period before the ripple starts")
    start_difference = float((window_means(ripple.time, ripple.column(arguments.column), before)
                              - window_means(quiet.time, quiet.column(arguments.column), before))[0])
    if abs(start_difference) > LARGEST_START_DIFFERENCE:
        raise MeasureError(f"the two records differ by {1e6 * start_difference:.3g} uV before the ripple starts")

    shifts = shift(arguments.column)
    counted = edges - origin
    step, final, tau, rms = fit(counted, shifts)
    judge(final, tau, rms, counted, shifts)
    figures = [(f"{arguments.name}_final_mv", 1e3 * final),
               (f"{arguments.name}_tau_s", tau),
               (f"{arguments.name}_step_mv", 1e3 * step),
               (f"{arguments.name}_end_mv", 1e3 * shifts[-1]),
               (f"{arguments.name}_misfit_uv", 1e6 * rms),
               (f"{arguments.name}_record_s", float(counted[-1]))]
    for name, column in extra:
        figures.append((name, 1e3 * float(shift(column)[-1])))
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
