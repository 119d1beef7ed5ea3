import importlib.util
import tempfile
import unittest
from pathlib import Path

from .support import ROOT, run_main

specification = importlib.util.spec_from_file_location("record_tables", ROOT / "tools" / "record_tables.py")
record_tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(record_tables)

SCALES = [0.8, 0.9, 1.0, 1.1, 1.2]
DECK_LOG = "Circuit: * overload\nTotal analysis time (seconds) = 31.2\n"


def write_run(runs, bench, folder, text, post=None):
    """One run's folder as signoff leaves it: the deck's log, and the post script's when it has one."""
    path = Path(runs) / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    if post is not None:
        (path / "post.log").write_text(post)


def write_command_run(runs, bench, folder, text, others=None):
    """One run of a command bench: its command.log, and the logs of the ngspice runs that it made."""
    path = Path(runs) / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)
    for name, other in (others or {}).items():
        (path / name).write_text(other)


def ac_log(cutoff):
    """The lines that the ac deck prints, with ngspice's own around them."""
    return (f"Circuit: * ac: cutoff of the whole macro in the ON state\n"
            f"passband_db         =  -4.119300e-02\n"
            f"cutoff_hz           =  {cutoff:e}\n"
            f"Total analysis time (seconds) = 0.41\n")


class ToleranceTest(unittest.TestCase):

    def test_interpolated_crossings(self):
        points = list(zip(SCALES, [71.9, 79.7, 87.3, 94.8, 102.0]))
        (low, low_edge), (high, high_edge) = record_tables.tolerance(points)
        self.assertAlmostEqual(low, 0.9 + 0.1 * 0.3 / 7.6)
        self.assertIsNone(low_edge)
        self.assertEqual((high, high_edge), (1.2, "above"))

    def test_both_ends_open(self):
        points = list(zip(SCALES, [82.9, 91.8, 100.5, 109.0, 117.3]))
        self.assertEqual(record_tables.tolerance(points), ((0.8, "below"), (1.2, "above")))

    def test_high_end(self):
        points = list(zip(SCALES, [91.9, 101.8, 111.5, 120.8, 130.0]))
        high, edge = record_tables.tolerance(points)[1]
        self.assertAlmostEqual(high, 1.0 + 0.1 * 8.5 / 9.3)
        self.assertIsNone(edge)

    def test_falling_cutoff_fails(self):
        with self.assertRaisesRegex(record_tables.TableError, "does not rise"):
            record_tables.tolerance(list(zip(SCALES, [90, 95, 94, 100, 105])))

    def test_band_missed_everywhere_fails(self):
        with self.assertRaisesRegex(record_tables.TableError, "never lies"):
            record_tables.tolerance(list(zip(SCALES, [40, 45, 50, 55, 60])))


class TablesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.runs = self.folder.name

    def ibias(self, corners):
        return run_main(record_tables.main, ["ibias", "--runs", self.runs, "--corners", ",".join(corners),
                                             "--points", ",".join(map(str, SCALES)), "--commit", "abc1234"])

    def test_ibias_table_and_summary(self):
        sweeps = {"tt": [82.9, 91.8, 100.5, 109.0, 117.3], "fast_hot_wcs": [71.9, 79.7, 87.3, 94.8, 102.0],
                  "slow_hot": [91.9, 101.8, 111.5, 120.8, 130.0]}
        for corner, cutoffs in sweeps.items():
            for scale, cutoff in zip(SCALES, cutoffs):
                # signoff names the nominal point 1.0
                write_run(self.runs, "ac_ibias", f"{corner}_ibias_scale_{scale:.1f}", ac_log(cutoff))
        status, lines = self.ibias(list(sweeps))
        self.assertEqual(status, 0, lines)
        self.assertIn("abc1234", lines[0])
        self.assertIn("     - 0.8 or less to 1.2 or more", lines)
        self.assertTrue(lines[-1].endswith("-9.6 % to +9.1 %."), lines[-1])
        self.assertIn("0.904 (fast_hot_wcs)", lines[-1])
        self.assertIn("1.091 (slow_hot)", lines[-1])

    def test_run_without_cutoff_fails(self):
        for scale in SCALES:
            text = ac_log(100 * scale) if scale != 1.1 else "Error: The operating point could not be simulated\n"
            write_run(self.runs, "ac_ibias", f"tt_ibias_scale_{scale:g}", text)
        status, lines = self.ibias(["tt"])
        self.assertEqual(status, 1)
        self.assertIn("no figure cutoff_hz", lines[0])

    def test_missing_run_fails(self):
        for scale in SCALES[:-1]:
            write_run(self.runs, "ac_ibias", f"tt_ibias_scale_{scale:g}", ac_log(100 * scale))
        status, lines = self.ibias(["tt"])
        self.assertEqual(status, 1)
        self.assertIn("0 runs of ac_ibias at tt with ibias_scale = 1.2", lines[0])

    def test_corner_names_do_not_overlap(self):
        for scale in SCALES:
            write_run(self.runs, "ac_ibias", f"fast_hot_ibias_scale_{scale:g}", ac_log(100 * scale))
            write_run(self.runs, "ac_ibias", f"fast_hot_wcs_ibias_scale_{scale:g}", ac_log(90 * scale))
        status, lines = self.ibias(["fast_hot"])
        self.assertEqual(status, 0, lines)
        self.assertIn("     - 80.0", lines)

    def test_supply_drop_recovered_and_not(self):
        common = "settled_v = 0.667\npeak_error_mv = -548.3\nrecord_after_ms = 1985\nreference_spread_mv = 0.12\n"
        write_run(self.runs, "supply_drop", "tt", DECK_LOG, common + "recovery_ms = 3.431\nend_error_mv = -0.03\n")
        write_run(self.runs, "supply_drop", "slow_cold", DECK_LOG, common + "end_error_mv = 4.2\n")
        status, lines = run_main(record_tables.main, ["supply-drop", "--runs", self.runs, "--corners", "tt,slow_cold",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 0, lines)
        self.assertIn("     - 3.43", lines)
        self.assertIn("     - beyond the record: +4.20 mV after 1985 ms", lines)

    def test_unrecovered_inside_band_fails(self):
        write_run(self.runs, "supply_drop", "tt", DECK_LOG, "settled_v = 0.667\npeak_error_mv = -548.3\n"
                  "record_after_ms = 45\nreference_spread_mv = 0.12\nend_error_mv = 0.2\n")
        status, lines = run_main(record_tables.main, ["supply-drop", "--runs", self.runs, "--corners", "tt",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 1)

    def test_failed_post_fails(self):
        write_run(self.runs, "overload", "tt_overload_0.3", DECK_LOG,
                  "Error: drive has not returned by the end of the record\n")
        write_run(self.runs, "overload", "tt_overload_-0.3", DECK_LOG, "settled_v = 0.667\npeak_error_mv = -300\n"
                  "recovery_ms = 16\nrecord_after_ms = 60\nend_error_mv = 0\n")
        status, lines = run_main(record_tables.main, ["overload", "--runs", self.runs, "--corners", "tt",
                                                      "--points=-0.3,0.3", "--commit", "abc1234"])
        self.assertEqual(status, 1)
        self.assertIn("no figure settled_v", lines[0])

    def test_command_run_without_its_log_fails(self):
        folder = Path(self.runs) / "spec" / "wakeup_long" / "slow_cold"
        folder.mkdir(parents=True)
        (folder / "record.log").write_text("wakeup_ms = 5.7\n")
        status, lines = run_main(record_tables.main, ["wakeup-long", "--runs", self.runs, "--corners", "slow_cold",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 1)
        self.assertIn("no command.log of a command bench", lines[0])

    def test_run_without_its_log_fails(self):
        folder = Path(self.runs) / "spec" / "supply_drop" / "tt"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("settled_v = 0.667\npeak_error_mv = -548.3\nrecovery_ms = 3.4\n"
                                         "record_after_ms = 45\nreference_spread_mv = 0.12\nend_error_mv = 0.02\n")
        status, lines = run_main(record_tables.main, ["supply-drop", "--runs", self.runs, "--corners", "tt",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 1)
        self.assertIn("run.log: no such file", lines[0])

    def test_overload_rows(self):
        for level in ("-0.3", "0.3"):
            write_run(self.runs, "overload", f"tt_overload_{level}", DECK_LOG, "settled_v = 0.66721\npeak_error_mv = 305.99\n"
                      "recovery_ms = 16.047\nrecord_after_ms = 60\nend_error_mv = 0.005\n")
        status, lines = run_main(record_tables.main, ["overload", "--runs", self.runs, "--corners", "tt",
                                                      "--points=-0.3,0.3", "--commit", "abc1234"])
        self.assertEqual(status, 0, lines)
        self.assertIn("     - -300", lines)
        self.assertIn("     - +300", lines)
        self.assertEqual(lines.count("     - 16.05"), 2)

    def test_wakeup_long_row(self):
        # the figures of a command bench are those of its command.log alone
        write_command_run(self.runs, "wakeup_long", "slow_cold", "wakeup_ms = 5.7213\nready_ms = 9.6604\n"
                          "ready_margin_ms = 3.9391\nwakeup_ms_target_v = 0.667\nwakeup_ms_end_v = 0.6671\n"
                          "wakeup_ms_end_error_mv = 0.0412\nref_release_error_mv = -0.029\n",
                          {"record.log": "ready_margin_ms = -1\nTotal analysis time (seconds) = 1487.1\n"})
        status, lines = run_main(record_tables.main, ["wakeup-long", "--runs", self.runs, "--corners", "slow_cold",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 0, lines)
        self.assertIn("     - +3.94", lines)
        self.assertIn("     - +0.041", lines)

    def test_wakeup_long_without_ready_fails(self):
        write_command_run(self.runs, "wakeup_long", "fast_hot", "wakeup_ms = 3.1\nwakeup_ms_end_error_mv = 0.01\n"
                          "ref_release_error_mv = 0.02\n")
        status, lines = run_main(record_tables.main, ["wakeup-long", "--runs", self.runs, "--corners", "fast_hot",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 1)
        self.assertIn("no figure ready_ms", lines[0])


    def test_psrr_sweep_rows(self):
        spots = "psrr_1hz_db = 34.30\npsrr_50hz_db = 71.36\npsrr_1khz_db = 47.56\npsrr_1mhz_db = 42.57\n"
        worst = ("psrr_worst_db = 34.30\npsrr_worst_hz = 1\npsrr_vcm_worst_db = 34.76\n"
                 "psrr_vcm_worst_hz = 1.5849e+05\n")
        write_run(self.runs, "psrr_sweep", "tt", worst + spots)
        status, lines = run_main(record_tables.main, ["psrr-sweep", "--runs", self.runs, "--corners", "tt",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 0, lines)
        self.assertIn("     - 71.4", lines)
        self.assertIn("     - 34.3 at 1 Hz", lines)
        self.assertIn("     - 34.8 at 158 kHz", lines)

    def test_psrr_sweep_cut_short_fails(self):
        write_run(self.runs, "psrr_sweep", "tt", "psrr_worst_db = 34.30\npsrr_worst_hz = 1\n"
                  "psrr_vcm_worst_db = 34.76\npsrr_vcm_worst_hz = 1.5849e+05\npsrr_1hz_db = 34.30\n")
        status, lines = run_main(record_tables.main, ["psrr-sweep", "--runs", self.runs, "--corners", "tt",
                                                      "--commit", "abc1234"])
        self.assertEqual(status, 1)
        self.assertIn("no figure psrr_50hz_db", lines[0])

    def test_ripple_record_rows_and_failed_fit(self):
        write_run(self.runs, "ripple_record", "fast_hot_wcs_record_stop_2.06", DECK_LOG,
                  "ripple_shift_final_mv = 1.52\nripple_shift_tau_s = 0.61\nripple_shift_step_mv = -0.05\n"
                  "ripple_shift_end_mv = 1.45\nripple_shift_misfit_uv = 3\nripple_shift_record_s = 2.01\n"
                  "vcm_shift_end_mv = 1.5\nref_shift_end_mv = 1.49\n")
        write_run(self.runs, "ripple_record", "slow_cold_record_stop_2.06", DECK_LOG,
                  "Error: the fitted tau of 3.6 s is longer than the 2.01 s record\n")
        arguments = ["ripple-record", "--runs", self.runs, "--points", "2.06", "--commit", "abc1234"]
        status, lines = run_main(record_tables.main, [*arguments, "--corners", "fast_hot_wcs"])
        self.assertEqual(status, 0, lines)
        self.assertIn("     - +1.520", lines)
        self.assertIn("     - 0.61", lines)
        status, lines = run_main(record_tables.main, [*arguments, "--corners", "fast_hot_wcs,slow_cold"])
        self.assertEqual(status, 1)
        self.assertIn("no figure ripple_shift_record_s", lines[0])

    def test_ripple_record_needs_one_stop(self):
        status, lines = run_main(record_tables.main, ["ripple-record", "--runs", self.runs, "--corners", "tt",
                                                      "--points", "2.06,4.06", "--commit", "abc1234"])
        self.assertEqual(status, 2)


if __name__ == "__main__":
    unittest.main()
