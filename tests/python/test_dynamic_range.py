import math
import unittest

import numpy

from .support import uneven_time

from fusedlowpass_measure import thd
from fusedlowpass_measure.dynamic_range import amplitude_at_thd, dynamic_range_db
from fusedlowpass_measure.record import MeasureError

AMPLITUDES = [0.05, 0.07, 0.1, 0.14, 0.2, 0.28]


def third_order(amplitudes, at_one_percent):
    """THD in percent of a pure third-order distortion that reaches 1% at at_one_percent."""
    return [100 * 0.01 * (amplitude / at_one_percent) ** 2 for amplitude in amplitudes]


class AmplitudeTest(unittest.TestCase):

    def test_third_order_is_exact(self):
        for answer in (0.118, 0.0947, 0.154):
            with self.subTest(answer=answer):
                self.assertAlmostEqual(amplitude_at_thd(AMPLITUDES, third_order(AMPLITUDES, answer)), answer, delta=1e-9)

    def test_other_target(self):
        self.assertAlmostEqual(amplitude_at_thd(AMPLITUDES, third_order(AMPLITUDES, 0.118), 0.5),
                               0.118 / math.sqrt(2), delta=1e-9)

    def test_first_crossing_counts(self):
        # THD that rises through 1%, dips below it and rises again
        percents = [0.3, 0.6, 1.2, 0.9, 2.0, 4.0]
        expected = 0.07 * (1 / 0.6) ** (math.log(0.1 / 0.07) / math.log(1.2 / 0.6))
        self.assertAlmostEqual(amplitude_at_thd(AMPLITUDES, percents), expected, delta=1e-9)

    def test_from_simulated_tones(self):
        # tones whose third harmonic follows a known law, through the THD measurement
        time = uneven_time(0.15, 20e-6)
        angle = 2 * math.pi * 20 * time
        percents, rms = [], []
        for amplitude in AMPLITUDES:
            fraction = 0.01 * (amplitude / 0.13) ** 2
            values = 0.4 + amplitude * (numpy.sin(angle) + fraction * numpy.sin(3 * angle))
            percent, fundamental = thd.distortion(time, values, 20, start=0.05)
            percents.append(percent)
            rms.append(fundamental / math.sqrt(2))
        self.assertAlmostEqual(amplitude_at_thd(rms, percents), 0.13 / math.sqrt(2), delta=2e-4)

    def test_unbracketed_or_bad_sweeps_fail(self):
        with self.assertRaisesRegex(MeasureError, "stays below"):
            amplitude_at_thd(AMPLITUDES, third_order(AMPLITUDES, 1.0))
        with self.assertRaisesRegex(MeasureError, "already"):
            amplitude_at_thd(AMPLITUDES, third_order(AMPLITUDES, 0.01))
        with self.assertRaisesRegex(MeasureError, "must rise"):
            amplitude_at_thd(list(reversed(AMPLITUDES)), list(reversed(third_order(AMPLITUDES, 0.118))))
        with self.assertRaisesRegex(MeasureError, "positive"):
            amplitude_at_thd([0.0, 0.1], [0.5, 2.0])
        with self.assertRaisesRegex(MeasureError, "not finite"):
            amplitude_at_thd([0.05, 0.1], [0.5, math.nan])
        with self.assertRaisesRegex(MeasureError, "at least two"):
            amplitude_at_thd([0.1], [2.0])


class DynamicRangeTest(unittest.TestCase):

    def test_known_ratios(self):
        self.assertAlmostEqual(dynamic_range_db(0.1, 10e-6), 80.0, delta=1e-9)
        self.assertAlmostEqual(dynamic_range_db(0.118, 18.7e-6), 20 * math.log10(0.118 / 18.7e-6), delta=1e-9)
        self.assertAlmostEqual(dynamic_range_db(0.2, 10e-6) - dynamic_range_db(0.1, 10e-6), 6.0206, delta=1e-4)

    def test_bad_inputs_fail(self):
        for amplitude, noise in ((0.0, 1e-5), (0.1, 0.0), (-0.1, 1e-5), (math.nan, 1e-5), (0.1, math.inf)):
            with self.subTest(amplitude=amplitude, noise=noise):
                with self.assertRaises(MeasureError):
                    dynamic_range_db(amplitude, noise)


if __name__ == "__main__":
    unittest.main()
