"""Wake-up time: from the rising edge of the enable to the output's last exit from its band around the settled value."""

import math
import sys
from pathlib import Path

import numpy

from .record import LOGIC_SWING, MeasureError, Parser, Record, printed_figures, rising_edges, run


def logic_edge(time, values, name, count=1):
    """The time of the last of exactly count rising edges of a logic column, which must end high."""
    low, high = float(numpy.min(values)), float(numpy.max(values))
    if high - low < LOGIC_SWING:
        raise MeasureError(f"{name} swings {high - low:g} V, too little for a logic level")
    threshold = (low + high) / 2
    edges = rising_edges(time, values, threshold)
    if len(edges) != count:
        expected = "exactly one edge was" if count == 1 else f"exactly {count} edges were"
        raise MeasureError(f"{name} rises {len(edges)} times, where {expected} expected")
    if values[-1] < threshold:
        raise MeasureError(f"{name} is low at the end of the record")
    return float(edges[-1])


def solved_values(path, names):
    """The named figures of a file of 'name = value' lines, written by the deck's DC solve."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    found = printed_figures(text)
    values = []
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no figure {name}")
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is {found[name]}")
        values.append(found[name])
    return values


def value_at(time, values, instant):
    """A column interpolated at an instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the record")
    return float(numpy.interp(instant, time, values))


def final_value(time, values, window, drift):
    """The mean over the last window, which must drift by no more than drift."""
    if time[-1] - time[0] < window:
        raise MeasureError(f"the record is shorter than the final window of {window:g} s")
    tail = time >= time[-1] - window
    spread = float(numpy.ptp(values[tail]))
    if spread > drift:
        raise MeasureError(f"the output moves {spread * 1e3:.3g} mV over the last {window * 1e3:g} ms, "
                           f"more than {drift * 1e3:g} mV, so it has not settled")
    return float(numpy.trapezoid(values[tail], time[tail]) / (time[tail][-1] - time[tail][0]))


def settling_time(time, values, start, target, tolerance):
    """Seconds from start to the last instant when |values - target| exceeds tolerance."""
    error = values - target
    outside = numpy.nonzero((numpy.abs(error) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        raise MeasureError(f"the output never leaves the {tolerance * 1e3:g} mV band after the enable, "
                           f"so there is no wake-up to time")
    last = int(outside[-1])
    if last == len(time) - 1:
        raise MeasureError("the output is outside its band at the end of the record")
    edge = target + math.copysign(tolerance, error[last])
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def ready_margin(start, settled, ready):
    """READY's time minus the settling time, both from the enable; negative when READY comes first."""
    return (ready - start) - settled


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.settling", description=__doc__)
    parser.add_argument("--file", required=True)
    parser.add_argument("--column", help="output vector (default: the first after time)")
    enable = parser.add_mutually_exclusive_group(required=True)
    enable.add_argument("--enable-column", help="enable vector, timed at its rising edge")
    enable.add_argument("--enable-time", type=float, help="time of the enable's rising edge, s")
    parser.add_argument("--enable-rises", type=int, default=1,
                        help="rising edges of the enable column; the wake-up is timed from the last")
    parser.add_argument("--ready-column", help="READY vector, whose rising edge is printed too")
    parser.add_argument("--target-file", help="figures of a DC solve of the ON state, in place of the record's end")
    parser.add_argument("--target-name", default="out_on_v", help="the output's settled value in --target-file")
    parser.add_argument("--reference-column", help="a reference node, printed against its ON-state value at RELEASE")
    parser.add_argument("--reference-target-name", default="ref_on_v", help="that node's value in --target-file")
    parser.add_argument("--release-column", help="RELEASE pin, at whose rising edge the reference is read")
    parser.add_argument("--reference-name", default="ref_release_error_mv")
    parser.add_argument("--reference-ready-name", default="ref_ready_error_mv",
                        help="the reference against its ON-state value at READY's rising edge")
    parser.add_argument("--reference-end-name", default="ref_end_error_mv",
                        help="the reference against its ON-state value at the record's end")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="half-width of the band, V")
    parser.add_argument("--final-window", type=float, default=2e-3, help="end of the record that sets the final value, s")
    parser.add_argument("--final-drift", type=float, default=1e-4, help="largest movement over the final window, V")
    parser.add_argument("--name", default="wakeup_ms")
    parser.add_argument("--ready-name", default="ready_ms")
    parser.add_argument("--margin-name", default="ready_margin_ms")
    arguments = parser.parse_args(argv)
    for option in ("tolerance", "final_window", "final_drift"):
        value = getattr(arguments, option)
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"--{option.replace('_', '-')} must be positive, not {value}")

    if arguments.enable_rises < 1:
        raise MeasureError(f"--enable-rises must be at least 1, not {arguments.enable_rises}")
    if arguments.enable_rises != 1 and not arguments.enable_column:
        raise MeasureError("--enable-rises needs --enable-column")
    if (arguments.reference_column or arguments.release_column) and not (
            arguments.reference_column and arguments.release_column and arguments.target_file):
        raise MeasureError("--reference-column needs --release-column and --target-file, and the other way round")

    record = Record.read(arguments.file)
    time, output = record.time, record.column(arguments.column)
    if arguments.enable_column:
        start = logic_edge(time, record.column(arguments.enable_column), arguments.enable_column, arguments.enable_rises)
    else:
        start = arguments.enable_time
        if not time[0] <= start < time[-1]:
            raise MeasureError(f"--enable-time {start:g} s lies outside the record")
    if arguments.target_file:
        names = [arguments.target_name]
        if arguments.reference_column:
            names.append(arguments.reference_target_name)
        solved = solved_values(arguments.target_file, names)
        target = solved[0]
    else:
        target = final_value(time, output, arguments.final_window, arguments.final_drift)
    settled = settling_time(time, output, start, target, arguments.tolerance)
    figures = [(arguments.name, 1e3 * settled)]
    if arguments.ready_column:
        ready = logic_edge(time, record.column(arguments.ready_column), arguments.ready_column)
        if ready < start:
            raise MeasureError(f"{arguments.ready_column} rises before the enable")
        figures.append((arguments.ready_name, 1e3 * (ready - start)))
        figures.append((arguments.margin_name, 1e3 * ready_margin(start, settled, ready)))
    if arguments.target_file:
        end = float(output[-1])
        figures.append((f"{arguments.name}_target_v", target))
        figures.append((f"{arguments.name}_end_v", end))
        figures.append((f"{arguments.name}_end_error_mv", 1e3 * (end - target)))
    else:
        figures.append((f"{arguments.name}_final_v", target))
    if arguments.reference_column:
        release = logic_edge(time, record.column(arguments.release_column), arguments.release_column)
        column = record.column(arguments.reference_column)
        figures.append((arguments.reference_name, 1e3 * (value_at(time, column, release) - solved[1])))
        if arguments.ready_column:
            figures.append((arguments.reference_ready_name, 1e3 * (value_at(time, column, ready) - solved[1])))
        figures.append((arguments.reference_end_name, 1e3 * (float(column[-1]) - solved[1])))
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
