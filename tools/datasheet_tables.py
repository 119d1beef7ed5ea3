"""Write doc/characteristics.rst, the datasheet's table at each corner, from one whole sign-off run.

Usage: tools/datasheet_tables.py --run ROOT/build/signoff --commit HASH
The table is generated; its first line says so and names the run.
"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from fusedlowpass_measure.record import printed_figures  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_hot_wcs"]

EXTRACTED = "extracted"
MODEL = "model"

# label, bench, figure, unit, digits, limit, view
ROWS = [
    ("-3 dB cutoff", "ac", "cutoff_hz", "Hz", 1, "80 to 120", EXTRACTED),
    ("Gain at 1 kHz", "ac", "gain_1khz_db", "dB", 1, "", EXTRACTED),
    ("Highest gain, 1 to 10 kHz", "ac", "stopband_peak_db", "dB", 1, "", EXTRACTED),
    ("Output noise, 0.5 to 250 Hz", "noise", "output_noise_uvrms", "uVrms", 1, "at most 40", EXTRACTED),
    ("Output noise to 100 MHz, held by the ADC's 1 pF (estimate)", "noise", "sampled_noise_uvrms", "uVrms", 0, "",
     EXTRACTED),
    ("THD, 70 mVrms at 20 Hz", "thd", "thd_percent", "%", 2, "at most 1", EXTRACTED),
    ("Dynamic range, 1 % THD over noise", "model", "dynamic_range_db", "dB", 1, "at least 62", MODEL),
    ("Model cutoff against the transistors", "model", "cutoff_error_percent", "%", 2, "at most 5", MODEL),
    ("Wake-up, EN to OUT within 1 mV", "wakeup", "wakeup_ms", "ms", 2, "at most 10", EXTRACTED),
    ("READY after the output has settled", "wakeup", "ready_margin_ms", "ms", 2, "at least 0", EXTRACTED),
    ("Gain at 20 Hz after wake-up", "function", "gain_20hz_db", "dB", 3, "-0.5 to 0.5", EXTRACTED),
    ("20 Hz gain over 1 kHz gain after wake-up", "function", "rejection_1khz_db", "dB", 1, "at least 34", EXTRACTED),
    ("Mid-rail buffer phase margin, normal", "stability", "phase_margin_normal_deg", "deg", 1, "at least 45",
     EXTRACTED),
    ("Mid-rail buffer phase margin, boosted, charging", "stability", "phase_margin_charge_deg", "deg", 1,
     "at least 45", EXTRACTED),
    ("Mid-rail buffer phase margin, boosted, released", "stability", "phase_margin_release_deg", "deg", 1,
     "at least 45", EXTRACTED),
    ("Precharge buffer phase margin", "stability", "phase_margin_precharge_deg", "deg", 1, "at least 45",
     EXTRACTED),
    ("Supply rejection at 50 Hz, VDDA to OUT", "psrr", "psrr_50hz_db", "dB", 1, "stretch, at least 40", EXTRACTED),
    ("Rejection of 50 Hz on VSS, OUT against VSS", "vss_ripple", "vss_rejection_50hz_db", "dB", 1, "at least 40",
     EXTRACTED),
    ("REF at RELEASE against DIV in the ON state", "wakeup", "ref_release_error_mv", "mV", 3, "-0.1 to 0.1",
     EXTRACTED),
    ("REF at READY against DIV in the ON state", "wakeup", "ref_ready_error_mv", "mV", 3, "-0.3 to 0.3",
     EXTRACTED),
    ("REF at the record's end against DIV in the ON state", "wakeup", "ref_end_error_mv", "mV", 3, "-0.3 to 0.3",
     EXTRACTED),
    ("REF's offset from DIV by leakage", "reference", "ref_leakage_offset_mv", "mV", 3, "-0.2 to 0.2", EXTRACTED),
    ("Pseudo-resistor's conductance", "reference", "pseudo_resistor_ps", "pS", 0, "", EXTRACTED),
    ("VCM's own noise at OUT, 0.5 to 250 Hz", "noise", "vcm_noise_uvrms", "uVrms", 1, "stretch, at most 5",
     EXTRACTED),
    ("Bias tree's share of OUT's noise power", "noise", "bias_line_share_percent", "%", 1, "stretch, at most 10",
     EXTRACTED),
    ("IBIAS source's share of OUT's noise power", "noise", "ibias_source_share_percent", "%", 1, "", EXTRACTED),
    ("Model gain at 20 Hz against the transistors'", "model", "gain_error_20hz_db", "dB", 4, "at most 0.05", MODEL),
    ("Supply rejection at 50 Hz, VDDA to OUT against VCM", "psrr", "psrr_vcm_50hz_db", "dB", 1, "", EXTRACTED),
    ("Active VDDA power", "power", "active_power_nw", "nW", 1, "at most 350, tt", EXTRACTED),
    ("VCM", "power", "vcm_v", "V", 3, "", EXTRACTED),
]

# label, row of values.csv, unit, digits, limit
SPREADS = [
    ("-3 dB cutoff, 20 mismatch samples at each corner but tt", "cutoff_mismatch", "Hz", 1, "80 to 120"),
    ("-3 dB cutoff at both ends of supply and temperature", "cutoff_crossings", "Hz", 1, "80 to 120"),
    ("-3 dB cutoff, 20 mismatch samples at ss, 1.32 V, 0 C, passives bcs", "cutoff_mismatch_crossing", "Hz", 1,
     "80 to 120"),
    ("Wake-up, 8 mismatch samples", "wakeup_mismatch", "ms", 2, "at most 10"),
    ("READY after settling, 8 mismatch samples", "ready_margin_mismatch", "ms", 2, "at least 0"),
    ("Wake-up, input 20 mV above and below VCM", "wakeup_input_offset", "ms", 2, "at most 10"),
    ("THD, 70 mVrms at 20 Hz, fast_hot_wcs at 0 and 70 C", "thd_crossings", "%", 2, "at most 1"),
    ("Power-down VDDA current, VDDD at 1.08 and 1.32 V", "powerdown_current", "nA", 2, "at most 10, fast_hot"),
    ("Lowest of IBIAS, IN, OUT and VCM, EN low for one clock in SETTLE", "enable_drop_pins_low", "mV", 2,
     "at least -10, slow_cold and fast_hot_wcs"),
    ("Wake-up from EN's second edge", "enable_drop_wakeup", "ms", 2, "at most 10, slow_cold and fast_hot_wcs"),
    ("READY after settling, from EN's second edge", "enable_drop_ready_margin", "ms", 2,
     "at least 0, slow_cold and fast_hot_wcs"),
    ("Output offset, one sigma of 20 samples at tt, untrimmed", "output_offset", "mV", 2, "reported"),
]


def fail(message):
    sys.exit(f"Error: {message}")


def figures(folder):
    """Every 'name = value' that the runs in one folder printed."""
    return printed_figures("".join(log.read_text(errors="replace") for log in sorted(folder.glob("*.log"))))


def cell(value, digits):
    if value is None:
        return "--"
    if not math.isfinite(value):
        fail(f"a figure is {value}")
    return f"{value:.{digits}f}"


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *lines]:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {entry}" for entry in row[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="build/signoff of a whole sign-off run")
    parser.add_argument("--commit", required=True, help="the commit that the run built")
    parser.add_argument("--out", default="doc/characteristics.rst")
    arguments = parser.parse_args(argv)
    root = Path(arguments.run)
    macro = root / "fusedlowpass" / "spec"
    if not (macro / "values.csv").is_file():
        fail(f"{macro / 'values.csv'}: no such file")

    lines = []
    for label, bench, name, unit, digits, limit, view in ROWS:
        values = []
        for corner in CORNERS:
            folder = macro / bench / corner
            value = figures(folder).get(name) if folder.is_dir() else None
            values.append(cell(value, digits))
        if all(value == "--" for value in values):
            fail(f"no corner of the {bench} bench printed {name}")
        lines.append([label, *values, unit, limit or "--", view])

    rows = {}
    with open(macro / "values.csv") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(float(record["value"]))
    spreads = []
    for label, row, unit, digits, limit in SPREADS:
        if row not in rows:
            fail(f"values.csv holds no row {row}")
        found = rows[row]
        spreads.append([label, cell(min(found), digits), cell(max(found), digits), str(len(found)), unit, limit or "--"])

    cells = []
    for name in ("scp_transconductor", "bias_mirror"):
        report = root / name / "report.json"
        try:
            data = json.loads(report.read_text())
        except (OSError, ValueError) as error:
            fail(f"{report}: {error}")
        area = data["figures"].get(f"{name}.area_um2")
        if area is None:
            fail(f"{report}: no area")
        verdict = data.get("verdict")
        if not verdict:
            fail(f"{report}: no verdict")
        cells.append([name, f"{area:.0f}", f"SIGNOFF {verdict}"])

    text = [
        f".. Generated by tools/datasheet_tables.py from the sign-off run of .ci/run on commit {arguments.commit}.",
        "",
        table(["Parameter", *CORNERS, "Unit", "Limit", "View"], lines),
        table(["Parameter", "Least", "Greatest", "Runs", "Unit", "Limit"], spreads),
        table(["Drawn cell", "Area (um2)", "Verdict"], cells),
    ]
    Path(arguments.out).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
