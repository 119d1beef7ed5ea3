import math
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import figures, run_main, uneven_time, write_record

from fusedlowpass_measure import recovery
from fusedlowpass_measure.record import MeasureError

SETTLED = 0.667
START = 10e-3
LENGTH = 1e-3
EDGE = 10e-6
TAU = 2e-3


def supply(time, level=1.2):
    """A supply that falls to 0 at START and returns after LENGTH, with EDGE-long edges."""
    fall = numpy.clip((time - START) / EDGE, 0, 1)
    rise = numpy.clip((time - START - EDGE - LENGTH) / EDGE, 0, 1)
    return level * (1 - fall + rise)


def output_after(time, error):
    """SETTLED, pulled to 0 while the supply is down, then back from SETTLED + error with TAU."""
    back = START + 2 * EDGE + LENGTH
    values = numpy.full_like(time, SETTLED)
    values[(time > START) & (time < back)] = 0.0
    after = time >= back
    values[after] = SETTLED + error * numpy.exp(-(time[after] - back) / TAU)
    return values


class DisturbanceTest(unittest.TestCase):

    def setUp(self):
        self.time = numpy.unique(numpy.concatenate((uneven_time(40e-3, 20e-6),
                                                    [START, START + EDGE, START + EDGE + LENGTH,
                                                     START + 2 * EDGE + LENGTH])))

    def test_edges_at_half_the_excursion(self):
        start, end = recovery.disturbance(self.time, supply(self.time), "vdda")
        self.assertAlmostEqual(start, START + EDGE / 2, delta=1e-9)
        self.assertAlmostEqual(end, START + 1.5 * EDGE + LENGTH, delta=1e-9)

    def test_upward_step(self):
        drive = 0.3 - 0.3 * supply(self.time, 1.0)
        start, end = recovery.disturbance(self.time, drive, "drive")
        self.assertAlmostEqual(end - start, LENGTH + EDGE, delta=1e-9)

    def test_flat_column_fails(self):
        with self.assertRaisesRegex(MeasureError, "never moves"):
            recovery.disturbance(self.time, numpy.full_like(self.time, 1.2), "vdda")

    def test_no_return_fails(self):
        low = 1.2 * (self.time < START)
        with self.assertRaisesRegex(MeasureError, "has not returned"):
            recovery.disturbance(self.time, low, "vdda")

    def test_two_drops_fail(self):
        twice = supply(self.time) * numpy.where(numpy.abs(self.time - 25e-3) < 1e-3, 0, 1)
        with self.assertRaisesRegex(MeasureError, "more than once"):
            recovery.disturbance(self.time, twice, "vdda")


class RecoveryTest(unittest.TestCase):

    def setUp(self):
        self.time = uneven_time(40e-3, 20e-6)
        self.back = START + 2 * EDGE + LENGTH

    def test_exponential_return(self):
        for error in (-50e-3, 20e-3):
            with self.subTest(error=error):
                values = output_after(self.time, error)
                found = recovery.recovery(self.time, values, self.back, SETTLED, 1e-3)
                self.assertAlmostEqual(found, TAU * math.log(abs(error) / 1e-3), delta=2e-6)

    def test_outside_at_the_end(self):
        slow = SETTLED + 5e-3 * numpy.exp(-(self.time - self.back).clip(0) / 1.0)
        self.assertIsNone(recovery.recovery(self.time, slow, self.back, SETTLED, 1e-3))

    def test_never_out_of_band(self):
        values = numpy.full_like(self.time, SETTLED + 0.5e-3)
        self.assertEqual(recovery.recovery(self.time, values, self.back, SETTLED, 1e-3), 0.0)

    def test_largest_error_keeps_its_sign(self):
        values = output_after(self.time, 20e-3)
        self.assertAlmostEqual(recovery.largest_error(self.time, values, START, SETTLED), -SETTLED)

    def test_reference_window_before_start(self):
        values = SETTLED + 1e-4 * (self.time - START) / 1e-3
        mean, spread = recovery.reference_before(self.time, values, START, 1e-3)
        self.assertAlmostEqual(mean, SETTLED - 0.5e-4, delta=1e-7)
        self.assertAlmostEqual(spread, 1e-4, delta=5e-6)
        with self.assertRaisesRegex(MeasureError, "before a reference window"):
            recovery.reference_before(self.time, values, 0.5e-3, 1e-3)

    def test_ready_must_stay_high(self):
        ready = 1.2 * (self.time > 5e-3)
        recovery.held_high(self.time, ready, START, "ready")
        dropped = ready * (numpy.abs(self.time - 20e-3) > 0.1e-3)
        with self.assertRaisesRegex(MeasureError, "ready is low at 19.9"):
            recovery.held_high(self.time, dropped, START, "ready")
        with self.assertRaisesRegex(MeasureError, "never reaches a logic level"):
            recovery.held_high(self.time, numpy.zeros_like(self.time), START, "ready")

    def test_target_column_must_be_constant(self):
        self.assertEqual(recovery.constant_column(numpy.full(5, SETTLED), "target"), SETTLED)
        with self.assertRaisesRegex(MeasureError, "not constant"):
            recovery.constant_column(numpy.linspace(0.6, 0.7, 5), "target")


class CommandTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.time = numpy.unique(numpy.concatenate((uneven_time(40e-3, 20e-6),
                                                    [START, START + EDGE, START + EDGE + LENGTH,
                                                     START + 2 * EDGE + LENGTH])))

    def write(self, **columns):
        return str(write_record(Path(self.folder.name) / "drop.dat", self.time, columns))

    def test_reference_window(self):
        path = self.write(out=output_after(self.time, -40e-3), vdda=supply(self.time))
        status, lines = run_main(recovery.main, ["--file", path, "--column", "out", "--disturbance-column", "vdda",
                                                 "--reference-window", "1e-3"])
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertAlmostEqual(found["settled_v"], SETTLED, places=6)
        self.assertAlmostEqual(found["reference_spread_mv"], 0, places=6)
        self.assertAlmostEqual(found["peak_error_mv"], -1e3 * SETTLED, places=3)
        self.assertAlmostEqual(found["disturbance_ms"], 1e3 * (LENGTH + EDGE), places=4)
        # the band is timed from VDDA's mid-edge, half an edge before the output starts back
        self.assertAlmostEqual(found["recovery_ms"], 1e3 * (TAU * math.log(40) + EDGE / 2), delta=0.01)
        self.assertNotIn("start_error_mv", found)

    def test_target_column(self):
        drive = 0.3 - 0.3 * supply(self.time, 1.0)
        out = output_after(self.time, 30e-3) + 2e-3
        path = self.write(out=out, drive=drive, target=numpy.full_like(self.time, SETTLED))
        status, lines = run_main(recovery.main, ["--file", path, "--disturbance-column", "drive",
                                                 "--target-column", "target"])
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertAlmostEqual(found["start_error_mv"], 2.0, places=6)
        self.assertAlmostEqual(found["end_error_mv"], 2.0, delta=1e-3)
        self.assertNotIn("recovery_ms", found)
        self.assertGreater(found["record_after_ms"], 28)

    def test_missing_column_fails(self):
        path = self.write(out=output_after(self.time, -40e-3))
        status, lines = run_main(recovery.main, ["--file", path, "--disturbance-column", "vdda",
                                                 "--reference-window", "1e-3"])
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith("Error:"), lines)

    def test_needs_a_settled_value(self):
        path = self.write(out=output_after(self.time, -40e-3), vdda=supply(self.time))
        status, lines = run_main(recovery.main, ["--file", path, "--disturbance-column", "vdda"])
        self.assertEqual(status, 2)

    def test_garbled_record_fails(self):
        status, lines = run_main(recovery.main, ["--file", str(Path(__file__).parents[1] / "cases" / "garbled_number.dat"),
                                                 "--disturbance-column", "vdda", "--reference-window", "1e-3"])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
