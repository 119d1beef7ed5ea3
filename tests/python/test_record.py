import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import CASES, ROOT, run_main, write_record

from fusedlowpass_measure import settling, thd, tones
from fusedlowpass_measure.record import (MeasureError, Record, common_period, phasor, printed_figures, resample,
                                         rising_edges, whole_periods)

BROKEN = ["empty.dat", "header_only.dat", "one_row.dat", "garbled_number.dat", "short_row.dat", "nan_value.dat",
          "time_backwards.dat", "no_header.dat", "binary.dat"]


class PrintedFiguresTest(unittest.TestCase):
    def test_meas_print_and_post_lines(self):
        text = ("cutoff_hz           =  1.777110e+02\n"
                "stopband_peak_db    =  -3.505291e+01 at=  1.000000e+03\n"
                "psrr_50hz_db = 9.8048956992e+00\n"
                "thd_percent = 0.31\n"
                "Total analysis time (seconds) = 1.64723\n"
                "vcm_v = 0.4002\nvcm_v = 0.5\n")
        self.assertEqual(printed_figures(text), {"cutoff_hz": 177.711, "stopband_peak_db": -35.05291,
                                                 "psrr_50hz_db": 9.8048956992, "thd_percent": 0.31, "vcm_v": 0.4002})

    def test_words_and_vectors_are_not_figures(self):
        text = "gain = db(v(out))\nnoise = nan\nratio = 1.2.3\ncount = 7abc\n"
        self.assertEqual(printed_figures(text), {})


class ReadTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "record.dat"

    def tearDown(self):
        self.folder.cleanup()

    def test_columns_by_name_and_default(self):
        time = numpy.linspace(0, 1e-3, 11)
        write_record(self.path, time, {"v(out)": 2 * time, "v(in)": 3 * time})
        record = Record.read(self.path)
        numpy.testing.assert_allclose(record.time, time, rtol=1e-7)
        numpy.testing.assert_allclose(record.column(), 2 * time, rtol=1e-7)
        numpy.testing.assert_allclose(record.column("V(IN)"), 3 * time, rtol=1e-7)
        with self.assertRaises(MeasureError):
            record.column("v(vo)")
        with self.assertRaises(MeasureError):
            record.column("time")

    def test_repeated_time_keeps_later_row(self):
        write_record(self.path, numpy.array([0, 1e-6, 1e-6, 2e-6]), {"v(out)": numpy.array([0.0, 1.0, 2.0, 3.0])})
        record = Record.read(self.path)
        self.assertEqual(list(record.column()), [0.0, 2.0, 3.0])

    def test_frequency_scale(self):
        time = numpy.linspace(0, 1e-3, 11)
        write_record(self.path, time, {"gain": -time})
        with self.assertRaisesRegex(MeasureError, "must name frequency"):
            Record.read(self.path, "frequency")
        text = self.path.read_text().replace("time    ", "frequency", 1)
        self.path.write_text(text)
        record = Record.read(self.path, "frequency")
        numpy.testing.assert_allclose(record.data[:, 0], time, rtol=1e-7)
        with self.assertRaises(MeasureError):
            Record.read(self.path)

    def test_broken_cases_fail(self):
        for name in BROKEN:
            with self.subTest(case=name), self.assertRaises(MeasureError):
                Record.read(CASES / name)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "no such file"):
            Record.read(Path(self.folder.name) / "absent.dat")


class CommandLineTest(unittest.TestCase):
    """Every measurement refuses a broken record with one error line and no figure."""

    COMMANDS = [
        (thd.main, ["--frequency", "20", "--name", "thd_percent"]),
        (tones.main, ["--input", "v(in)", "--output", "v(out)"]),
        (settling.main, ["--enable-time", "0"]),
    ]

    def check_refused(self, main, argv):
        status, lines = run_main(main, argv)
        self.assertNotEqual(status, 0)
        self.assertTrue(lines and lines[0].startswith("Error:"), lines)
        self.assertFalse([line for line in lines if " = " in line], lines)

    def test_broken_and_missing_inputs(self):
        for main, arguments in self.COMMANDS:
            for name in [*BROKEN, "absent.dat"]:
                with self.subTest(command=main.__module__, case=name):
                    self.check_refused(main, ["--file", str(CASES / name), *arguments])

    def test_bad_arguments(self):
        self.check_refused(thd.main, ["--file", str(CASES / "empty.dat"), "--frequency", "x", "--name", "thd"])
        self.check_refused(thd.main, ["--file", str(CASES / "empty.dat")])
        self.check_refused(settling.main, ["--file", str(CASES / "empty.dat")])

    def test_module_run_as_signoff_does(self):
        time = numpy.arange(0, 0.2, 1e-4)
        with tempfile.TemporaryDirectory() as folder:
            path = write_record(Path(folder) / "thd.dat", time, {"v(out)": 0.1 * numpy.sin(2 * numpy.pi * 20 * time)})
            environment = dict(os.environ, PYTHONPATH="python")
            command = [sys.executable, "-m", "fusedlowpass_measure.thd", "--file", str(path), "--frequency", "20",
                       "--name", "thd_percent"]
            done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            self.assertRegex(done.stdout, r"(?m)^thd_percent = \S+$")
            done = subprocess.run(command[:4] + [str(Path(folder) / "absent.dat")] + command[5:], cwd=ROOT,
                                  env=environment, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertRegex(done.stdout, r"^Error: ")
            self.assertNotIn(" = ", done.stdout)


class WindowTest(unittest.TestCase):

    def test_common_period(self):
        self.assertAlmostEqual(common_period(20, 1000), 0.05)
        self.assertAlmostEqual(common_period(20, 30), 0.1)
        self.assertAlmostEqual(common_period(0.5, 1.0), 2.0)
        with self.assertRaises(MeasureError):
            common_period(20, 0)

    def test_whole_periods_end_at_last_sample(self):
        time = numpy.linspace(0, 0.337, 1000)
        begin, stop, count = whole_periods(time, 0.05)
        self.assertEqual((count, stop), (6, 0.337))
        self.assertAlmostEqual(begin, 0.037)
        begin, stop, count = whole_periods(time, 0.05, start=0.1)
        self.assertEqual(count, 4)
        self.assertAlmostEqual(begin, 0.137)
        begin, stop, count = whole_periods(time, 0.05, start=0.137)
        self.assertEqual(count, 4)
        with self.assertRaises(MeasureError):
            whole_periods(time, 0.05, start=0.3)

    def test_phasor_of_resampled_sine(self):
        inner = numpy.sort(numpy.random.default_rng(3).uniform(0, 0.1, 4000))
        time = numpy.concatenate(([0.0], inner, [0.1]))
        values = 0.3 * numpy.cos(2 * numpy.pi * 20 * time + 0.5)
        found = phasor(resample(time, values, 0.0, 0.1, 512), 2)
        self.assertAlmostEqual(abs(found), 0.3, places=4)
        self.assertAlmostEqual(numpy.angle(found), 0.5, places=3)

    def test_rising_edges_only(self):
        time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
        values = numpy.array([0.0, 0.0, 1.2, 1.2, 0.0])
        numpy.testing.assert_allclose(rising_edges(time, values, 0.3), [1.25])
        numpy.testing.assert_allclose(rising_edges(time, values[::-1], 0.3), [0.25])
        numpy.testing.assert_allclose(rising_edges(time, 1.2 - values, 0.3), [3.25])


if __name__ == "__main__":
    unittest.main()
