import math
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import figures, run_main, uneven_time, write_record

from fusedlowpass_measure import tones
from fusedlowpass_measure.record import MeasureError


def pair(time, low=(0.05, 0.0), high=(0.03, 0.0), start=0.0):
    """The two tones, each as (amplitude, phase), switched on at start."""
    on = time >= start
    since = time - start
    return 0.4 + on * (low[0] * numpy.sin(2 * math.pi * 20 * since + low[1])
                       + high[0] * numpy.sin(2 * math.pi * 1000 * since + high[1]))


class GainTest(unittest.TestCase):

    def setUp(self):
        self.time = uneven_time(0.06, 5e-6)
        self.inputs = pair(self.time)

    def test_known_gains_and_rejection(self):
        outputs = pair(self.time, (0.05 * 0.98, -0.2), (0.03 * 0.01, -2.9))
        low, high = tones.gains(self.time, self.inputs, outputs, (20, 1000))
        self.assertAlmostEqual(low, 20 * math.log10(0.98), delta=1e-3)
        self.assertAlmostEqual(high, -40.0, delta=1e-2)

    def test_factor_of_two_and_sign(self):
        outputs = pair(self.time, (0.1, 0.0), (0.06 * 0.01, 0.0))
        low, high = tones.gains(self.time, self.inputs, outputs, (20, 1000))
        self.assertAlmostEqual(low, 6.0206, delta=1e-3)
        self.assertAlmostEqual(low - high, 40.0, delta=1e-2)
        # A highpass in place of the lowpass turns the rejection negative.
        outputs = pair(self.time, (0.05 * 0.01, 0.0), (0.03, 0.0))
        low, high = tones.gains(self.time, self.inputs, outputs, (20, 1000))
        self.assertAlmostEqual(low - high, -40.0, delta=1e-2)

    def test_tones_are_not_mixed_up(self):
        outputs = pair(self.time, (0.05, 0.0), (0.0, 0.0))
        with self.assertRaisesRegex(MeasureError, "nothing measurable at 1000 Hz"):
            tones.gains(self.time, self.inputs, outputs, (20, 1000))
        outputs = pair(self.time, (0.0, 0.0), (0.03, 0.0))
        with self.assertRaisesRegex(MeasureError, "nothing measurable at 20 Hz"):
            tones.gains(self.time, self.inputs, outputs, (20, 1000))

    def test_window_after_start(self):
        time = uneven_time(0.072, 5e-6, seed=4)
        inputs = pair(time, start=0.012)
        outputs = pair(time, (0.05 * 0.9, 0.0), (0.03 * 0.02, 0.0), start=0.012)
        outputs[time < 0.02] += 0.2 * numpy.exp(-time[time < 0.02] / 1e-3)
        low, high = tones.gains(time, inputs, outputs, (20, 1000), start=0.02)
        self.assertAlmostEqual(low, 20 * math.log10(0.9), delta=1e-3)
        self.assertAlmostEqual(low - high, 20 * math.log10(0.9 / 0.02), delta=1e-2)

    def test_undecidable_windows_fail(self):
        with self.assertRaisesRegex(MeasureError, "shorter than one period"):
            tones.gains(self.time, self.inputs, self.inputs, (20, 1000), start=0.02)
        with self.assertRaisesRegex(MeasureError, "input holds"):
            tones.gains(self.time, pair(self.time, high=(0.0, 0.0)), self.inputs, (20, 1000))
        coarse = numpy.linspace(0, 0.06, 300)
        with self.assertRaisesRegex(MeasureError, "too coarse"):
            tones.gains(coarse, pair(coarse), pair(coarse), (20, 1000))


class CommandTest(unittest.TestCase):

    def test_prints_the_figures(self):
        time = uneven_time(0.06, 5e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = write_record(Path(folder) / "function.dat", time, {
                "v(out)": pair(time, (0.05 * 1.02, 0.1), (0.03 * 0.015, 0.3)), "v(in)": pair(time)})
            status, lines = run_main(tones.main, ["--file", str(path), "--input", "v(in)", "--output", "v(out)"])
            self.assertEqual(status, 0, lines)
            found = figures(lines)
            self.assertEqual(set(found), {"gain_20hz_db", "gain_1khz_db", "rejection_1khz_db"})
            self.assertAlmostEqual(found["gain_20hz_db"], 20 * math.log10(1.02), delta=1e-3)
            self.assertAlmostEqual(found["rejection_1khz_db"], 20 * math.log10(1.02 / 0.015), delta=1e-2)
            status, lines = run_main(tones.main, ["--file", str(path), "--input", "v(in)", "--output", "v(out)",
                                                  "--low", "1000", "--high", "20"])
            self.assertNotEqual(status, 0)
            self.assertTrue(lines[0].startswith("Error:"))

    def test_ready_must_be_high_over_the_window(self):
        time = uneven_time(0.072, 5e-6)
        ready = 1.2 * (time > 0.01)
        dropped = ready * (numpy.abs(time - 0.05) > 1e-4)
        with tempfile.TemporaryDirectory() as folder:
            path = write_record(Path(folder) / "function.dat", time, {
                "in": pair(time), "out": pair(time, (0.05, 0.0), (0.0005, 0.0)), "ready": ready, "dropped": dropped,
                "never": 0 * time})
            arguments = ["--file", str(path), "--input", "in", "--output", "out", "--start", "0.022"]
            status, lines = run_main(tones.main, [*arguments, "--ready-column", "ready"])
            self.assertEqual(status, 0, lines)
            self.assertAlmostEqual(figures(lines)["rejection_1khz_db"], 20 * math.log10(0.03 / 0.0005),
                                   delta=1e-2)
            for column in ("dropped", "never"):
                with self.subTest(column=column):
                    status, lines = run_main(tones.main, [*arguments, "--ready-column", column])
                    self.assertNotEqual(status, 0)
                    self.assertTrue(lines[0].startswith("Error:"))
            self.assertNotEqual(status, 0)
            self.assertTrue(lines[0].startswith("Error:"))


if __name__ == "__main__":
    unittest.main()
