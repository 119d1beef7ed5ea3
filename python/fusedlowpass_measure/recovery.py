"""Recovery after a disturbance: the output's largest error and the time from the disturbance's end back into a band."""

import math
import sys

import numpy

from .record import LOGIC_SWING, MeasureError, Parser, Record, run


def disturbance(time, values, name):
    """(start, end): the first and last crossings of half the column's largest excursion from its first value."""
    excursion = values - values[0]
    peak = float(numpy.max(numpy.abs(excursion)))
    if peak == 0:
        raise MeasureError(f"{name} never moves, so there is no disturbance to time")
    sign = math.copysign(1, excursion[int(numpy.argmax(numpy.abs(excursion)))])
    away = sign * excursion > peak / 2
    if sign * excursion[-1] > peak / 2:
        raise MeasureError(f"{name} has not returned by the end of the record")
    inside = numpy.nonzero(away)[0]
    first, last = int(inside[0]), int(inside[-1])
    if numpy.any(~away[first:last + 1]):
        raise MeasureError(f"{name} leaves and returns more than once")

    def crossing(before, after):
        fraction = (peak / 2 - sign * excursion[before]) / (sign * (excursion[after] - excursion[before]))
        return float(time[before] + fraction * (time[after] - time[before]))

    if first == 0:
        raise MeasureError(f"{name} is already disturbed at the start of the record")
    return crossing(first - 1, first), crossing(last + 1, last)


def departure(time, values):
    """The time of the last sample before the column first leaves its first value by 0.01 % of its largest excursion."""
    excursion = numpy.abs(values - values[0])
    moved = numpy.nonzero(excursion > 1e-4 * numpy.max(excursion))[0]
    if len(moved) == 0 or moved[0] == 0:
        raise MeasureError("the disturbance has no quiet start")
    return float(time[moved[0] - 1])


def reference_before(time, values, start, window):
    """(mean, spread) of the output over the window that ends at start."""
    if start - time[0] < window:
        raise MeasureError(f"the disturbance begins {start * 1e3:g} ms into the record, "
                           f"before a reference window of {window * 1e3:g} ms")
    inside = (time >= start - window) & (time <= start)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("the reference window holds fewer than two points")
    span = time[inside]
    mean = float(numpy.trapezoid(values[inside], span) / (span[-1] - span[0]))
    return mean, float(numpy.ptp(values[inside]))


def constant_column(values, name):
    """The one value of a column that must hold it throughout."""
    if numpy.ptp(values) > 1e-9 * max(1.0, float(numpy.max(numpy.abs(values)))):
        raise MeasureError(f"{name} is not constant, so it cannot be the settled value")
    return float(values[0])


def recovery(time, values, end, target, tolerance):
    """Seconds from end to the output's last exit from the band, or None when it is outside at the record's end."""
    error = values - target
    outside = numpy.nonzero((numpy.abs(error) > tolerance) & (time >= end))[0]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(time) - 1:
        return None
    edge = target + math.copysign(tolerance, error[last])
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - end)


def held_high(time, values, start, name):
    """A logic column that must stay high from start to the end of the record."""
    high = float(numpy.max(values))
    if high - float(numpy.min(values)) < LOGIC_SWING and high < LOGIC_SWING:
        raise MeasureError(f"{name} never reaches a logic level")
    low = numpy.nonzero((values < high / 2) & (time >= start))[0]
    if len(low) > 0:
        raise MeasureError(f"{name} is low at {time[low[0]] * 1e3:g} ms, during or after the disturbance")


def largest_error(time, values, start, target):
    """The signed error of largest magnitude from start on."""
    error = values[time >= start] - target
    return float(error[int(numpy.argmax(numpy.abs(error)))])


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.recovery", description=__doc__)
    parser.add_argument("--file", required=True)
    parser.add_argument("--column", help="output vector (default: the first after time)")
    parser.add_argument("--disturbance-column", required=True,
                        help="vector that leaves its first value and returns, such as the supply or the input")
    settled = parser.add_mutually_exclusive_group(required=True)
    settled.add_argument("--target-column", help="constant vector holding the settled output, from a DC solve")
    settled.add_argument("--reference-window", type=float,
                         help="length of the window before the disturbance whose mean is the settled output, s")
    parser.add_argument("--high-column", help="logic vector that must stay high throughout, such as READY")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="half-width of the band, V")
    arguments = parser.parse_args(argv)
    for option in ("tolerance", "reference_window"):
        value = getattr(arguments, option)
        if value is not None and not (math.isfinite(value) and value > 0):
            raise MeasureError(f"--{option.replace('_', '-')} must be positive, not {value}")

    record = Record.read(arguments.file)
    time, output = record.time, record.column(arguments.column)
    drive = record.column(arguments.disturbance_column)
    start, end = disturbance(time, drive, arguments.disturbance_column)
    onset = departure(time, drive)
    if arguments.high_column:
        held_high(time, record.column(arguments.high_column), onset, arguments.high_column)
    figures = []
    if arguments.target_column:
        target = constant_column(record.column(arguments.target_column), arguments.target_column)
        figures.append(("start_error_mv", 1e3 * (output[0] - target)))
    else:
        target, spread = reference_before(time, output, onset, arguments.reference_window)
        figures.append(("reference_spread_mv", 1e3 * spread))
    figures.append(("settled_v", target))
    figures.append(("disturbance_ms", 1e3 * (end - start)))
    figures.append(("peak_error_mv", 1e3 * largest_error(time, output, onset, target)))
    recovered = recovery(time, output, end, target, arguments.tolerance)
    if recovered is not None:
        figures.append(("recovery_ms", 1e3 * recovered))
    figures.append(("record_after_ms", 1e3 * (time[-1] - end)))
    figures.append(("end_error_mv", 1e3 * (output[-1] - target)))
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
