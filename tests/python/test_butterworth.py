"""Ideal Butterworth reference and the synthetic ECG record."""

import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import CASES, figures, run_main, write_record
from fusedlowpass_measure import butterworth
from fusedlowpass_measure.record import MeasureError


def tone(frequency, cutoff, step=1e-4, periods=40):
    time = numpy.arange(int(periods / frequency / step)) * step
    values = numpy.sin(2 * math.pi * frequency * time)
    output = butterworth.lowpass(time, values, cutoff)
    last = time >= time[-1] - 5 / frequency
    return float(numpy.max(numpy.abs(output[last])))


class LowpassTest(unittest.TestCase):
    def test_unity_gain_at_dc(self):
        time = numpy.arange(2000) * 1e-3
        output = butterworth.lowpass(time, numpy.full(2000, 0.25), 98.0)
        self.assertAlmostEqual(output[-1], 0.25, places=9)

    def test_half_power_at_the_cutoff(self):
        self.assertAlmostEqual(tone(98.0, 98.0), 1 / math.sqrt(2), delta=2e-3)

    def test_forty_db_a_decade_above(self):
        self.assertAlmostEqual(20 * math.log10(tone(980.0, 98.0, step=1e-5)), -40.0, delta=0.2)

    def test_step_overshoot(self):
        # a Butterworth biquad overshoots a step by exp(-pi / sqrt(4 Q^2 - 1) ) = 4.32 %
        time = numpy.arange(4000) * 2e-5
        step = numpy.where(time > 0, 1.0, 0.0)
        output = butterworth.lowpass(time, step, 98.0)
        self.assertAlmostEqual(float(numpy.max(output)) - 1, math.exp(-math.pi), delta=1e-3)

    def test_coarse_step_is_exact_for_a_ramp(self):
        fine = numpy.arange(0, 0.1, 1e-5)
        coarse = numpy.arange(0, 0.1, 1e-3)
        ramp = lambda time: numpy.minimum(time, 0.02)  # noqa: E731
        reference = butterworth.lowpass(fine, ramp(fine), 98.0)
        output = butterworth.lowpass(coarse, ramp(coarse), 98.0)
        self.assertLess(numpy.max(numpy.abs(output - numpy.interp(coarse, fine, reference))), 1e-6)

    def test_bad_input_fails(self):
        with self.assertRaises(MeasureError):
            butterworth.lowpass(numpy.array([0.0, 0.0, 1.0]), numpy.zeros(3), 98.0)
        with self.assertRaises(MeasureError):
            butterworth.lowpass(numpy.arange(3.0), numpy.zeros(3), 0.0)


class CompareTest(unittest.TestCase):
    def test_gain_and_offset_come_back(self):
        time = numpy.arange(5000) * 1e-3
        ideal = numpy.sin(2 * math.pi * 3 * time)
        figures = butterworth.compare(time, ideal, 0.97 * ideal + 0.26, 1.0)
        self.assertAlmostEqual(figures["gain"], 0.97, places=9)
        self.assertAlmostEqual(figures["offset_mv"], 260.0, places=6)
        self.assertLess(figures["residual_rms_uv"], 1e-6)

    def test_cutoff_error_shows(self):
        time = numpy.arange(0, 2, 1e-4)
        source = numpy.sign(numpy.sin(2 * math.pi * 10 * time))
        ideal = butterworth.lowpass(time, source, 98.0)
        other = butterworth.lowpass(time, source, 90.0)
        figures = butterworth.compare(time, ideal, other, 0.5)
        self.assertGreater(figures["error_rms_uv"], 1e4)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            time = numpy.arange(0, 0.5, 1e-4)
            source = numpy.sin(2 * math.pi * 20 * time)
            output = butterworth.lowpass(time, source, 98.0) + 0.3
            path = write_record(Path(folder) / "ecg.dat", time, {"in": source, "out": output})
            status, lines = run_main(butterworth.main, ["--file", str(path), "--input", "in", "--output", "out",
                                                        "--step", "1e-4", "--start", "0.2"])
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertAlmostEqual(found["offset_mv"], 300.0, places=3)
        self.assertAlmostEqual(found["gain"], 1.0, places=5)

    def test_missing_record_fails(self):
        status, lines = run_main(butterworth.main, ["--file", str(CASES / "no_such.dat"), "--input", "in",
                                                    "--output", "out", "--step", "1e-3", "--start", "0"])
        self.assertNotEqual(status, 0)
        self.assertTrue(lines[0].startswith("Error:"), lines)


class SyntheticEcgTest(unittest.TestCase):
    def setUp(self):
        spec = importlib.util.spec_from_file_location("synthetic_ecg", CASES / "synthetic_ecg.py")
        self.generator = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(self.generator)

    def test_committed_record_is_the_generator_output(self):
        self.assertEqual((CASES / "synthetic_ecg.txt").read_text(), self.generator.text())

    def test_length_and_beats(self):
        time, value = self.generator.record()
        self.assertGreaterEqual(time[-1], 60.0)
        crossings = time[1:][(value[1:] > 0.05) & (value[:-1] <= 0.05)]
        beats = 1 + numpy.count_nonzero(numpy.diff(crossings) > 0.3)
        self.assertAlmostEqual(beats, 72 * time[-1] / 60, delta=8)


if __name__ == "__main__":
    unittest.main()
