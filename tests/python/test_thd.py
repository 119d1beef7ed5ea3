import math
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import figures, run_main, uneven_time, write_record

from fusedlowpass_measure import thd
from fusedlowpass_measure.record import MeasureError

FREQUENCY = 20.0


def tone(time, amplitude=0.099, harmonics=(), phase=0.3, offset=0.4):
    """A 20 Hz sine with harmonics given as (order, fraction of the fundamental)."""
    angle = 2 * math.pi * FREQUENCY * time
    values = offset + amplitude * numpy.sin(angle + phase)
    for order, fraction in harmonics:
        values = values + fraction * amplitude * numpy.sin(order * angle + 1.1 * order)
    return values


class DistortionTest(unittest.TestCase):

    def setUp(self):
        self.time = uneven_time(0.3, 20e-6)

    def test_pure_sine_gives_zero(self):
        percent, fundamental = thd.distortion(self.time, tone(self.time), FREQUENCY)
        self.assertLess(percent, 1e-3)
        self.assertAlmostEqual(fundamental, 0.099, delta=1e-5)

    def test_one_percent_third_harmonic(self):
        percent, fundamental = thd.distortion(self.time, tone(self.time, harmonics=[(3, 0.01)]), FREQUENCY)
        self.assertAlmostEqual(percent, 1.0, delta=2e-3)
        self.assertAlmostEqual(fundamental, 0.099, delta=1e-5)

    def test_scales_and_sums(self):
        percent, _ = thd.distortion(self.time, tone(self.time, harmonics=[(3, 0.02)]), FREQUENCY)
        self.assertAlmostEqual(percent, 2.0, delta=4e-3)
        percent, _ = thd.distortion(self.time, tone(self.time, harmonics=[(2, 0.006), (5, 0.008)]), FREQUENCY)
        self.assertAlmostEqual(percent, 1.0, delta=2e-3)
        _, fundamental = thd.distortion(self.time, tone(self.time, amplitude=0.198), FREQUENCY)
        self.assertAlmostEqual(fundamental, 0.198, delta=2e-5)

    def test_harmonics_two_to_nine_only(self):
        percent, _ = thd.distortion(self.time, tone(self.time, harmonics=[(9, 0.01)]), FREQUENCY)
        self.assertAlmostEqual(percent, 1.0, delta=3e-3)
        percent, _ = thd.distortion(self.time, tone(self.time, harmonics=[(10, 0.01)]), FREQUENCY)
        self.assertLess(percent, 0.01)

    def test_window_of_whole_periods_at_the_end(self):
        # 0.337 s is not a whole number of periods, so a window that missed the end would leak.
        time = uneven_time(0.337, 20e-6, seed=2)
        percent, _ = thd.distortion(time, tone(time, harmonics=[(3, 0.01)]), FREQUENCY)
        self.assertAlmostEqual(percent, 1.0, delta=2e-3)

    def test_start_leaves_out_the_transient(self):
        values = tone(self.time, harmonics=[(3, 0.01)])
        early = self.time < 0.1
        values[early] = tone(self.time[early], harmonics=[(3, 0.05)])
        percent, _ = thd.distortion(self.time, values, FREQUENCY, start=0.1)
        self.assertAlmostEqual(percent, 1.0, delta=2e-3)
        percent, _ = thd.distortion(self.time, values, FREQUENCY)
        self.assertGreater(percent, 1.5)

    def test_distortion_at_the_end_is_seen(self):
        values = tone(self.time)
        late = self.time > 0.2
        values[late] = tone(self.time[late], harmonics=[(3, 0.05)])
        percent, _ = thd.distortion(self.time, values, FREQUENCY, start=0.1)
        self.assertGreater(percent, 2.0)

    def test_undecidable_records_fail(self):
        with self.assertRaisesRegex(MeasureError, "no component"):
            thd.distortion(self.time, numpy.full_like(self.time, 0.4), FREQUENCY)
        with self.assertRaisesRegex(MeasureError, "shorter than one period"):
            thd.distortion(self.time, tone(self.time), FREQUENCY, start=0.26)
        coarse = numpy.linspace(0, 0.3, 200)
        with self.assertRaisesRegex(MeasureError, "too coarse"):
            thd.distortion(coarse, tone(coarse), FREQUENCY)


class CommandTest(unittest.TestCase):

    def test_prints_both_figures_from_the_named_column(self):
        time = uneven_time(0.3, 20e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = write_record(Path(folder) / "thd.dat", time, {
                "v(out)": tone(time, harmonics=[(3, 0.01)]), "v(in)": tone(time, amplitude=0.05)})
            status, lines = run_main(thd.main, ["--file", str(path), "--frequency", "20", "--name", "thd_percent"])
            self.assertEqual(status, 0, lines)
            found = figures(lines)
            self.assertEqual(set(found), {"thd_percent", "thd_percent_fundamental_v"})
            self.assertAlmostEqual(found["thd_percent"], 1.0, delta=2e-3)
            status, lines = run_main(thd.main, ["--file", str(path), "--frequency", "20", "--name", "thd_in",
                                                "--column", "v(in)", "--start", "0.1"])
            found = figures(lines)
            self.assertLess(found["thd_in"], 1e-3)
            self.assertAlmostEqual(found["thd_in_fundamental_v"], 0.05, delta=1e-5)
            status, lines = run_main(thd.main, ["--file", str(path), "--frequency", "-20", "--name", "thd"])
            self.assertNotEqual(status, 0)
            self.assertTrue(lines[0].startswith("Error:"))


if __name__ == "__main__":
    unittest.main()
