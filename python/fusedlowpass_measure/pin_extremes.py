"""The lowest pin voltage against VSS and the highest against the analog supply, over a whole record."""

import sys

import numpy

from .record import MeasureError, Parser, Record, run


def extremes(record, pins, supply):
    """(name, pin, mV) of the lowest pin against VSS and of the highest pin against the supply column."""
    if not pins:
        raise MeasureError("no pin to look at")
    rail = record.column(supply)
    lowest = min(((float(numpy.min(record.column(pin))), pin) for pin in pins))
    highest = max(((float(numpy.max(record.column(pin) - rail)), pin) for pin in pins))
    return lowest, highest


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.pin_extremes", description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata record with VSS at 0 V")
    parser.add_argument("--pin", action="append", default=[], required=True, help="a pin's column (repeat)")
    parser.add_argument("--supply", required=True, help="the analog supply's column")
    parser.add_argument("--lowest", action="append", default=[],
                        help="NAME=COLUMN: print that pin's own lowest voltage in mV as NAME")
    parser.add_argument("--prefix", default="", help="put before the names of the two extremes")
    arguments = parser.parse_args(argv)

    requests = []
    for text in arguments.lowest:
        name, equals, column = text.partition("=")
        if not equals or not name or not column:
            raise MeasureError(f"--lowest takes NAME=COLUMN, not {text!r}")
        requests.append((name, column))

    record = Record.read(arguments.file)
    (low, low_pin), (high, high_pin) = extremes(record, arguments.pin, arguments.supply)
    figures = [(name, 1e3 * float(numpy.min(record.column(column)))) for name, column in requests]
    print(f"{arguments.prefix}lowest pin {low_pin}, highest against the supply {high_pin}")
    figures.append((f"{arguments.prefix}lowest_pin_mv", 1e3 * low))
    figures.append((f"{arguments.prefix}highest_pin_over_vdda_mv", 1e3 * high))
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
