"""Print the datasheet's tables of the records outside CI (IBIAS tolerance, VDDA drop, overload, 2 s wake-up, VDDA's
rejection over frequency, OUT's shift under VDDA ripple) from their runs.

Usage: tools/record_tables.py ibias|supply-drop|overload|wakeup-long|psrr-sweep|ripple-record --runs FOLDER
       --corners LIST [--points LIST] --commit HASH
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_tables  # noqa: E402
from fusedlowpass_measure.record import printed_figures  # noqa: E402

VIEW = "drawn cells extracted (capacitance only) and other blocks from their schematics"
CUTOFF_LOW = 80.0
CUTOFF_HIGH = 120.0
BAND_MV = 1.0


class TableError(Exception):
    """A run that gave no figure, or a sweep that no bound can be read from."""


def run_folder(runs, bench, corner, parameter=None, value=None):
    """The folder of one run under ROOT/spec/BENCH, named CORNER or CORNER_PARAMETER_VALUE by signoff."""
    base = Path(runs) / "spec" / bench
    if parameter is None:
        return base / corner
    prefix = f"{corner}_{parameter}_"
    found = []
    for folder in base.glob(prefix + "*"):
        try:
            if math.isclose(float(folder.name[len(prefix):]), value, rel_tol=1e-9, abs_tol=1e-12):
                found.append(folder)
        except ValueError:
            continue
    if len(found) != 1:
        raise TableError(f"{len(found)} runs of {bench} at {corner} with {parameter} = {value:g} in {base}, "
                         f"where exactly one was expected")
    return found[0]


def run_figures(folder, names):
    """{name: value} of the named figures that one run's deck and post script printed, or that a command bench
    printed into command.log; optional names end in '?'."""
    log = Path(folder) / "run.log"
    command = Path(folder) / "command.log"
    if log.is_file():
        logs = sorted(Path(folder).glob("*.log"))
    elif command.is_file():
        logs = [command]
    else:
        raise TableError(f"{log}: no such file, and no {command.name} of a command bench")
    try:
        found = printed_figures("".join(path.read_text(errors="replace") for path in logs))
    except OSError as error:
        raise TableError(f"{folder}: {error.strerror}") from None
    figures = {}
    for name in names:
        wanted = name.rstrip("?")
        if wanted in found:
            if not math.isfinite(found[wanted]):
                raise TableError(f"{folder}: {wanted} is {found[wanted]}")
            figures[wanted] = found[wanted]
        elif not name.endswith("?"):
            raise TableError(f"{folder}: no figure {wanted} in its logs")
    return figures


def crossing(points, level):
    """(scale, edge) where the rising cutoff passes level, with edge 'below' or 'above' when the sweep holds no crossing."""
    scales = [scale for scale, _ in points]
    cutoffs = [cutoff for _, cutoff in points]
    if cutoffs[0] >= level:
        return scales[0], "below"
    if cutoffs[-1] < level:
        return scales[-1], "above"
    for (scale_a, cutoff_a), (scale_b, cutoff_b) in zip(points, points[1:]):
        if cutoff_a < level <= cutoff_b:
            return scale_a + (scale_b - scale_a) * (level - cutoff_a) / (cutoff_b - cutoff_a), None
    raise TableError(f"no crossing of {level:g} Hz")


def tolerance(points):
    """(low, high): the IBIAS scales between which the cutoff holds the band, each with its open edge or None."""
    points = sorted(points)
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise TableError("the cutoff does not rise with IBIAS over the sweep, so no bound can be interpolated")
    low = crossing(points, CUTOFF_LOW)
    high = crossing(points, CUTOFF_HIGH)
    if low[1] == "above" or high[1] == "below":
        raise TableError(f"the cutoff never lies in {CUTOFF_LOW:g} to {CUTOFF_HIGH:g} Hz over the sweep")
    return low, high


def bound_text(bound, side):
    scale, edge = bound
    if edge is None:
        return f"{scale:.3f}"
    return f"{scale:g} or {'less' if side == 'low' else 'more'}"


def list_table(header, rows):
    """The datasheet's list-table, as tools/datasheet_tables.py writes it, without its last line's end."""
    return datasheet_tables.table(header, rows).rstrip("\n")


def ibias_table(runs, corners, scales, commit):
    sweep = {}
    for corner in corners:
        sweep[corner] = [(scale, run_figures(run_folder(runs, "ac_ibias", corner, "ibias_scale", scale),
                                             ["cutoff_hz"])["cutoff_hz"]) for scale in scales]
    bounds = {corner: tolerance(points) for corner, points in sweep.items()}

    header = ["Corner", *(f"{scale:g} x IBIAS" for scale in scales), "IBIAS for 80 to 120 Hz (x nominal)"]
    rows = [[corner, *(f"{cutoff:.1f}" for _, cutoff in sweep[corner]),
             f"{bound_text(bounds[corner][0], 'low')} to {bound_text(bounds[corner][1], 'high')}"]
            for corner in corners]
    low_corner = max(corners, key=lambda corner: bounds[corner][0][0])
    high_corner = min(corners, key=lambda corner: bounds[corner][1][0])
    low, high = bounds[low_corner][0], bounds[high_corner][1]
    if low[0] >= high[0]:
        summary = "No IBIAS of the sweep puts the cutoff in 80 to 120 Hz at every corner."
    else:
        summary = (f"At every corner of the table the cutoff holds 80 to 120 Hz for IBIAS from "
                   f"{bound_text(low, 'low')} ({low_corner}) to {bound_text(high, 'high')} ({high_corner}) "
                   f"of nominal, which is {100 * (low[0] - 1):+.1f} % to {100 * (high[0] - 1):+.1f} %.")
    return "\n\n".join([caption("make ibias-tolerance", corners, commit), list_table(header, rows), summary])


def recovery_cell(figures):
    """The recovery time, or how far off the output still is at the record's end."""
    if "recovery_ms" in figures:
        return f"{figures['recovery_ms']:.2f}"
    end = figures["end_error_mv"]
    if abs(end) <= BAND_MV:
        raise TableError("no recovery_ms, yet the output ends inside its band")
    return f"beyond the record: {end:+.2f} mV after {figures['record_after_ms']:.0f} ms"


RECOVERY = ["settled_v", "peak_error_mv", "recovery_ms?", "record_after_ms", "end_error_mv"]


def supply_drop_table(runs, corners, commit):
    header = ["Corner", "OUT before the drop (V)", "OUT's spread over the 1 ms before (mV)", "Largest error (mV)",
              "VDDA's return to OUT within 1 mV (ms)", "Error at the record's end (mV)"]
    rows = []
    for corner in corners:
        figures = run_figures(run_folder(runs, "supply_drop", corner), [*RECOVERY, "reference_spread_mv"])
        rows.append([corner, f"{figures['settled_v']:.4f}", f"{figures['reference_spread_mv']:.3f}",
                     f"{figures['peak_error_mv']:+.1f}", recovery_cell(figures), f"{figures['end_error_mv']:+.3f}"])
    return "\n\n".join([caption("make supply-drop", corners, commit), list_table(header, rows)])


def overload_table(runs, corners, levels, commit):
    header = ["Corner", "Input against VCM (mV)", "Settled OUT, DC solve (V)", "Largest error (mV)",
              "Input's return to OUT within 1 mV (ms)"]
    rows = []
    for corner in corners:
        for level in levels:
            figures = run_figures(run_folder(runs, "overload", corner, "overload", level), RECOVERY)
            rows.append([corner, f"{1e3 * level:+.0f}", f"{figures['settled_v']:.4f}",
                         f"{figures['peak_error_mv']:+.1f}", recovery_cell(figures)])
    return "\n\n".join([caption("make overload", corners, commit), list_table(header, rows)])


def wakeup_long_table(runs, corners, commit):
    header = ["Corner", "OUT's last exit from 1 mV, from EN (ms)", "READY from EN (ms)", "READY's margin (ms)",
              "OUT's error at 2 s (mV)", "REF at RELEASE against ON (mV)"]
    rows = []
    for corner in corners:
        figures = run_figures(run_folder(runs, "wakeup_long", corner),
                              ["wakeup_ms", "ready_ms", "ready_margin_ms", "wakeup_ms_end_error_mv",
                               "ref_release_error_mv"])
        rows.append([corner, f"{figures['wakeup_ms']:.2f}", f"{figures['ready_ms']:.2f}",
                     f"{figures['ready_margin_ms']:+.2f}", f"{figures['wakeup_ms_end_error_mv']:+.3f}",
                     f"{figures['ref_release_error_mv']:+.3f}"])
    return "\n\n".join([caption("make wakeup-long", corners, commit), list_table(header, rows)])


PSRR_SPOTS = [("1hz", "1 Hz"), ("50hz", "50 Hz"), ("1khz", "1 kHz"), ("1mhz", "1 MHz")]


def frequency_text(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:.3g} MHz"
    if hertz >= 1e3:
        return f"{hertz / 1e3:.3g} kHz"
    return f"{hertz:.3g} Hz"


def psrr_sweep_table(runs, corners, commit):
    header = ["Corner", *(f"{label} (dB)" for _, label in PSRR_SPOTS), "Worst of the sweep (dB)",
              "OUT against VCM, worst of the sweep (dB)"]
    names = [f"psrr_{spot}_db" for spot, _ in PSRR_SPOTS]
    rows = []
    for corner in corners:
        figures = run_figures(run_folder(runs, "psrr_sweep", corner),
                              [*names, "psrr_worst_db", "psrr_worst_hz", "psrr_vcm_worst_db", "psrr_vcm_worst_hz"])
        rows.append([corner, *(f"{figures[name]:.1f}" for name in names),
                     f"{figures['psrr_worst_db']:.1f} at {frequency_text(figures['psrr_worst_hz'])}",
                     f"{figures['psrr_vcm_worst_db']:.1f} at {frequency_text(figures['psrr_vcm_worst_hz'])}"])
    return "\n\n".join([caption("make psrr-sweep", corners, commit), list_table(header, rows)])


RIPPLE = ["ripple_shift_record_s", "ripple_shift_end_mv", "ripple_shift_final_mv", "ripple_shift_tau_s",
          "ripple_shift_step_mv", "vcm_shift_end_mv", "ref_shift_end_mv"]


def ripple_record_table(runs, corners, stop, commit):
    header = ["Corner", "Record from the ripple's start (s)", "OUT's shift at the end (mV)",
              "Fitted final shift (mV)", "Time constant (s)", "Step within the first period (mV)",
              "VCM's shift at the end (mV)", "REF's shift at the end (mV)"]
    rows = []
    for corner in corners:
        figures = run_figures(run_folder(runs, "ripple_record", corner, "record_stop", stop), RIPPLE)
        rows.append([corner, f"{figures['ripple_shift_record_s']:.2f}", f"{figures['ripple_shift_end_mv']:+.3f}",
                     f"{figures['ripple_shift_final_mv']:+.3f}", f"{figures['ripple_shift_tau_s']:.3g}",
                     f"{figures['ripple_shift_step_mv']:+.3f}", f"{figures['vcm_shift_end_mv']:+.3f}",
                     f"{figures['ref_shift_end_mv']:+.3f}"])
    return "\n\n".join([caption("make ripple-record", corners, commit), list_table(header, rows)])


def caption(target, corners, commit):
    return (f".. Printed by tools/record_tables.py from ``{target}`` on commit {commit}\n"
            f"   at {', '.join(corners)},\n   {VIEW}.")


def number_list(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"not a list of finite numbers: {text!r}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", choices=["ibias", "supply-drop", "overload", "wakeup-long", "psrr-sweep",
                                          "ripple-record"])
    parser.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, type=lambda text: text.split(","))
    parser.add_argument("--points", type=number_list,
                        help="IBIAS scales or input levels that were swept, or the ripple record's record_stop")
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args(argv)
    if arguments.table in ("ibias", "overload", "ripple-record") and not arguments.points:
        parser.error(f"{arguments.table} needs --points")
    if arguments.table == "ripple-record" and len(arguments.points) != 1:
        parser.error("ripple-record takes the one record_stop of its runs as --points")
    try:
        if arguments.table == "ibias":
            if len(arguments.points) < 2:
                raise TableError("an IBIAS sweep needs at least two points")
            text = ibias_table(arguments.runs, arguments.corners, sorted(arguments.points), arguments.commit)
        elif arguments.table == "supply-drop":
            text = supply_drop_table(arguments.runs, arguments.corners, arguments.commit)
        elif arguments.table == "wakeup-long":
            text = wakeup_long_table(arguments.runs, arguments.corners, arguments.commit)
        elif arguments.table == "psrr-sweep":
            text = psrr_sweep_table(arguments.runs, arguments.corners, arguments.commit)
        elif arguments.table == "ripple-record":
            text = ripple_record_table(arguments.runs, arguments.corners, arguments.points[0], arguments.commit)
        else:
            text = overload_table(arguments.runs, arguments.corners, arguments.points, arguments.commit)
    except TableError as error:
        print(f"Error: {error}")
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
