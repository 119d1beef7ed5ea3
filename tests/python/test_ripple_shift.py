import math
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import CASES, figures, run_main, uneven_time, write_record

from fusedlowpass_measure import ripple_shift
from fusedlowpass_measure.record import MeasureError

FREQUENCY = 50.0
START = 40e-3
RAMP = 20e-3
ORIGIN = START + RAMP / 2
STOP = 2.06
SETTLED = 0.6948
FINAL = 2.9e-3
STEP = -0.04e-3
TAU = 0.4


def envelope(time):
    return numpy.clip((time - START) / RAMP, 0, 1)


def rise(time, final=FINAL, tau=TAU, step=STEP):
    """A step at the origin, then an exponential approach to final."""
    after = numpy.clip(time - ORIGIN, 0, None)
    return numpy.where(time > ORIGIN, step + (final - step) * (1 - numpy.exp(-after / tau)), 0.0)


class Records:
    """A record with ripple and the same record without it, on different uneven time grids."""

    def __init__(self, folder, shift=rise, stop=STOP, quiet_ripple=0.0, start_difference=0.0):
        self.folder = Path(folder)
        # the envelope's corners are breakpoints of the simulator
        corners = [START, START + RAMP]
        ripple_time = numpy.unique(numpy.concatenate((uneven_time(stop, 0.2e-3, seed=1), corners)))
        quiet_time = numpy.unique(numpy.concatenate((uneven_time(stop, 0.2e-3, seed=2), corners)))
        self.ripple = self.write("ripple.dat", ripple_time, 1.0, shift, STEP, start_difference)
        self.quiet = self.write("quiet.dat", quiet_time, quiet_ripple, lambda time: 0.0 * time, 0.0, 0.0)

    def write(self, name, time, amplitude, shift, step, offset):
        # a slow drift common to both records, the ripple that gets through to each node, and
        # VCM without OUT's own step
        drift = 20e-6 * time
        wave = amplitude * envelope(time) * numpy.sin(2 * numpy.pi * FREQUENCY * (time - START))
        columns = {"out": SETTLED + drift + 0.3e-3 * wave + shift(time) + offset,
                   "vcm": 0.3613 + drift + 2e-3 * wave + shift(time) - step * (time > ORIGIN),
                   "xdut.xbuf.div": 0.3613 + 16.7e-3 * wave,
                   "envelope": envelope(time)}
        return str(write_record(self.folder / name, time, columns))

    def arguments(self, *more):
        return ["--ripple", self.ripple, "--quiet", self.quiet, "--drive-column", "xdut.xbuf.div",
                "--frequency", str(FREQUENCY), *more]


class WindowTest(unittest.TestCase):

    def setUp(self):
        self.time = numpy.unique(numpy.concatenate((uneven_time(1.0, 0.2e-3), [START, START + RAMP])))

    def test_mean_of_a_line(self):
        edges = numpy.array([0.1, 0.3, 0.45])
        means = ripple_shift.window_means(self.time, 2 + 3 * self.time, edges)
        numpy.testing.assert_allclose(means, [2 + 3 * 0.2, 2 + 3 * 0.375], rtol=1e-12)

    def test_whole_periods_remove_the_ripple(self):
        edges = ripple_shift.window_edges(0.0123, 1.0, 1 / FREQUENCY)
        self.assertEqual(len(edges), 50)
        wave = 1e-3 * numpy.sin(2 * numpy.pi * FREQUENCY * self.time + 0.7)
        self.assertLess(numpy.max(numpy.abs(ripple_shift.window_means(self.time, wave, edges))), 1e-7)

    def test_approach_against_a_fine_sum(self):
        edges = numpy.array([0.0, 0.02, 0.5, 1.0])
        fine = numpy.linspace(0, 1, 1_000_001)
        expected = ripple_shift.window_means(fine, 1 - numpy.exp(-fine / 0.1), edges)
        numpy.testing.assert_allclose(ripple_shift.approach(edges, 0.1), expected, rtol=1e-9)

    def test_window_outside_the_record_fails(self):
        with self.assertRaisesRegex(MeasureError, "outside the record"):
            ripple_shift.window_means(self.time, self.time, numpy.array([0.5, 1.5]))

    def test_onset(self):
        origin, full = ripple_shift.ripple_onset(self.time, envelope(self.time))
        self.assertAlmostEqual(origin, ORIGIN, delta=1e-12)
        self.assertAlmostEqual(full, START + RAMP, delta=1e-12)
        with self.assertRaisesRegex(MeasureError, "not from 0 to 1"):
            ripple_shift.ripple_onset(self.time, 0.5 * envelope(self.time))


class FitTest(unittest.TestCase):

    def windows(self, shift, stop=STOP):
        edges = ripple_shift.window_edges(START + RAMP, stop, 1 / FREQUENCY) - ORIGIN
        fine = numpy.linspace(ORIGIN, stop, 400_001)
        return edges, ripple_shift.window_means(fine - ORIGIN, shift(fine), edges)

    def test_known_approach(self):
        for final, tau in ((FINAL, TAU), (-FINAL, TAU), (1e-3, 0.05)):
            with self.subTest(final=final, tau=tau):
                edges, shifts = self.windows(lambda time: rise(time, final, tau))
                step, found, fitted, rms = ripple_shift.fit(edges, shifts)
                self.assertAlmostEqual(found, final, delta=1e-3 * abs(final))
                self.assertAlmostEqual(fitted, tau, delta=1e-3 * tau)
                self.assertAlmostEqual(step, STEP, delta=1e-7)
                self.assertLess(rms, 1e-8)

    def test_linear_growth_fails(self):
        edges, shifts = self.windows(lambda time: 0.6e-3 * (time - ORIGIN))
        with self.assertRaisesRegex(MeasureError, "grows linearly"):
            ripple_shift.fit(edges, shifts)

    def test_tau_longer_than_the_record_fails(self):
        edges, shifts = self.windows(lambda time: rise(time, FINAL, 3.5))
        step, final, tau, rms = ripple_shift.fit(edges, shifts)
        with self.assertRaisesRegex(MeasureError, "longer than the 2.01 s record"):
            ripple_shift.judge(final, tau, rms, edges, shifts)

    def test_too_few_windows_fail(self):
        edges, shifts = self.windows(rise, stop=0.24)
        with self.assertRaisesRegex(MeasureError, "9 windows, too few"):
            ripple_shift.fit(edges, shifts)

    def test_shift_of_another_shape_fails(self):
        edges, shifts = self.windows(lambda time: rise(time) + 0.5e-3 * numpy.sin(2 * numpy.pi * time / 0.7))
        with self.assertRaisesRegex(MeasureError, "does not follow one exponential"):
            ripple_shift.judge(*ripple_shift.fit(edges, shifts)[1:], edges, shifts)


class CommandTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_figures(self):
        records = Records(self.folder.name)
        status, lines = run_main(ripple_shift.main, records.arguments("--end-shift", "vcm_shift_end_mv=vcm"))
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        end = rise(numpy.linspace(STOP - 1 / FREQUENCY, STOP, 10_001)).mean()
        self.assertAlmostEqual(found["ripple_shift_final_mv"], 1e3 * FINAL, delta=0.01)
        self.assertAlmostEqual(found["ripple_shift_tau_s"], TAU, delta=0.004)
        self.assertAlmostEqual(found["ripple_shift_step_mv"], 1e3 * STEP, delta=0.002)
        self.assertAlmostEqual(found["ripple_shift_end_mv"], 1e3 * end, delta=0.002)
        self.assertAlmostEqual(found["ripple_shift_record_s"], STOP - ORIGIN, delta=1e-9)
        self.assertAlmostEqual(found["vcm_shift_end_mv"], 1e3 * (end - STEP), delta=0.002)
        self.assertLess(found["ripple_shift_misfit_uv"], 1)

    def test_record_too_short_for_its_tau_fails(self):
        records = Records(self.folder.name, shift=lambda time: rise(time, FINAL, 3.5))
        status, lines = run_main(ripple_shift.main, records.arguments())
        self.assertEqual(status, 1)
        self.assertEqual(len(lines), 1)
        self.assertIn("longer than the 2.01 s record", lines[0])

    def test_quiet_record_with_ripple_fails(self):
        records = Records(self.folder.name, quiet_ripple=1.0)
        status, lines = run_main(ripple_shift.main, records.arguments())
        self.assertEqual(status, 1)
        self.assertIn("not one with ripple and one without", lines[0])

    def test_records_that_differ_before_the_ripple_fail(self):
        records = Records(self.folder.name, start_difference=10e-6)
        status, lines = run_main(ripple_shift.main, records.arguments())
        self.assertEqual(status, 1)
        self.assertIn("differ by 10 uV before the ripple starts", lines[0])

    def test_missing_and_garbled_records_fail(self):
        records = Records(self.folder.name, stop=0.5)
        for ripple in (str(Path(self.folder.name) / "absent.dat"), str(CASES / "garbled_number.dat")):
            with self.subTest(ripple=ripple):
                status, lines = run_main(ripple_shift.main, ["--ripple", ripple, "--quiet", records.quiet,
                                                             "--drive-column", "xdut.xbuf.div", "--frequency", "50"])
                self.assertEqual(status, 1)
                self.assertTrue(lines[0].startswith("Error:"), lines)

    def test_missing_column_fails(self):
        records = Records(self.folder.name)
        status, lines = run_main(ripple_shift.main, records.arguments("--end-shift", "ref_shift_end_mv=xdut.xbuf.ref"))
        self.assertEqual(status, 1)
        self.assertIn("no column xdut.xbuf.ref", lines[0])

    def test_bad_end_shift_fails(self):
        records = Records(self.folder.name, stop=0.5)
        status, lines = run_main(ripple_shift.main, records.arguments("--end-shift", "vcm"))
        self.assertEqual(status, 1)
        self.assertIn("NAME=COLUMN", lines[0])


if __name__ == "__main__":
    unittest.main()
