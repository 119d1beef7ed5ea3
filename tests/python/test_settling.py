import math
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import figures, run_main, uneven_time, write_record

from fusedlowpass_measure import settling
from fusedlowpass_measure.record import MeasureError

ENABLE = 1e-3
FINAL = 0.4
TAU = 1e-3


def step(time, level, rise_time):
    """A logic edge from 0 to level at rise_time, 5 ns long."""
    return level * numpy.clip((time - rise_time) / 5e-9, 0, 1)


def with_edges(time, *edges):
    """The time points with both ends of each 5 ns edge added, as the simulator's breakpoints give them."""
    return numpy.unique(numpy.concatenate((time, edges, numpy.add(edges, 5e-9))))


def approach(time, start_error):
    """The output from FINAL + start_error at the enable towards FINAL, and at start_error before it."""
    return FINAL + start_error * numpy.exp(-numpy.clip(time - ENABLE, 0, None) / TAU)


def bump(time, centre, height, half_width):
    """A triangle of the given height, centred at centre."""
    return height * numpy.clip(1 - numpy.abs(time - centre) / half_width, 0, None)


class SettlingTimeTest(unittest.TestCase):

    def setUp(self):
        self.time = uneven_time(30e-3, 10e-6)

    def settle(self, values, tolerance=1e-3):
        target = settling.final_value(self.time, values, 2e-3, 1e-4)
        return settling.settling_time(self.time, values, ENABLE, target, tolerance)

    def test_exponential_from_below_and_above(self):
        for start_error in (-FINAL, 0.2):
            with self.subTest(start_error=start_error):
                expected = TAU * math.log(abs(start_error) / 1e-3)
                self.assertAlmostEqual(self.settle(approach(self.time, start_error)), expected, delta=2e-6)

    def test_band_width_is_used_as_given(self):
        values = approach(self.time, -FINAL)
        self.assertAlmostEqual(self.settle(values, 2e-3), TAU * math.log(FINAL / 2e-3), delta=2e-6)

    def test_last_exit_not_the_largest(self):
        base = approach(self.time, -FINAL)
        for early, late in ((5e-3, 1.5e-3), (1.5e-3, 5e-3)):
            with self.subTest(early=early, late=late):
                values = base + bump(self.time, 12e-3, early, 0.5e-3) - bump(self.time, 18e-3, late, 0.5e-3)
                expected = 18e-3 + 0.5e-3 * (1 - 1e-3 / late) - ENABLE
                self.assertAlmostEqual(self.settle(values), expected, delta=2e-6)

    def test_final_value_from_the_end(self):
        values = approach(self.time, -FINAL) + 0.3e-3 * (self.time > 20e-3)
        self.assertAlmostEqual(settling.final_value(self.time, values, 2e-3, 1e-4), FINAL + 0.3e-3, delta=1e-6)

    def test_unsettled_end_fails(self):
        drift = approach(self.time, -FINAL) + 0.2e-3 * numpy.clip((self.time - 28e-3) / 2e-3, 0, None)
        with self.assertRaisesRegex(MeasureError, "has not settled"):
            self.settle(drift)
        small = approach(self.time, -FINAL) + 0.05e-3 * numpy.clip((self.time - 28e-3) / 2e-3, 0, None)
        self.assertAlmostEqual(self.settle(small), TAU * math.log(FINAL / 1e-3), delta=0.05e-3)

    def test_output_that_never_moves_fails(self):
        with self.assertRaisesRegex(MeasureError, "never leaves"):
            self.settle(numpy.full_like(self.time, FINAL))


class ReadyMarginTest(unittest.TestCase):

    def test_known_answer_and_sign(self):
        self.assertAlmostEqual(settling.ready_margin(1e-3, 6e-3, 9.4e-3), 2.4e-3, delta=1e-12)
        self.assertAlmostEqual(settling.ready_margin(1e-3, 6e-3, 5e-3), -2e-3, delta=1e-12)
        self.assertAlmostEqual(settling.ready_margin(2e-3, 6e-3, 9.4e-3), 1.4e-3, delta=1e-12)


class LogicEdgeTest(unittest.TestCase):

    def test_one_rising_edge(self):
        time = with_edges(uneven_time(30e-3, 10e-6), ENABLE)
        self.assertAlmostEqual(settling.logic_edge(time, step(time, 1.2, ENABLE), "v(en)"), ENABLE + 2.5e-9, delta=1e-10)

    def test_wrong_edges_fail(self):
        time = uneven_time(30e-3, 10e-6)
        with self.assertRaisesRegex(MeasureError, "rises 0 times"):
            settling.logic_edge(time, 1.2 - step(time, 1.2, ENABLE), "v(en)")
        with self.assertRaisesRegex(MeasureError, "low at the end"):
            settling.logic_edge(time, step(time, 1.2, 1e-3) - step(time, 1.2, 2e-3), "v(en)")
        with self.assertRaisesRegex(MeasureError, "rises 2 times"):
            settling.logic_edge(time, step(time, 1.2, 1e-3) - step(time, 1.2, 2e-3) + step(time, 1.2, 3e-3), "v(en)")
        with self.assertRaisesRegex(MeasureError, "too little"):
            settling.logic_edge(time, step(time, 0.2, ENABLE), "v(en)")


class CommandTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.time = with_edges(uneven_time(30e-3, 10e-6), ENABLE, 0.5e-3, 9.4e-3)

    def tearDown(self):
        self.folder.cleanup()

    def record(self, ready_at=9.4e-3, enable_level=1.2, ready_level=1.2):
        return write_record(Path(self.folder.name) / "wakeup.dat", self.time, {
            "v(out)": approach(self.time, -FINAL),
            "v(en)": step(self.time, enable_level, ENABLE),
            "v(ready)": step(self.time, ready_level, ready_at)})

    def test_prints_wakeup_and_ready(self):
        path = self.record()
        status, lines = run_main(settling.main, ["--file", str(path), "--enable-column", "v(en)",
                                                 "--ready-column", "v(ready)"])
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertEqual(set(found), {"wakeup_ms", "ready_ms", "ready_margin_ms", "wakeup_ms_final_v"})
        self.assertAlmostEqual(found["wakeup_ms"], 1e3 * TAU * math.log(FINAL / 1e-3), delta=5e-3)
        self.assertAlmostEqual(found["ready_ms"], 8.4, delta=1e-3)
        self.assertAlmostEqual(found["wakeup_ms_final_v"], FINAL, delta=1e-6)

    def test_ready_margin_both_signs(self):
        settled = 1e3 * TAU * math.log(FINAL / 1e-3)
        for ready_at in (9.4e-3, 4e-3):
            with self.subTest(ready_at=ready_at):
                self.time = with_edges(uneven_time(30e-3, 10e-6), ENABLE, ready_at)
                path = self.record(ready_at=ready_at)
                status, lines = run_main(settling.main, ["--file", str(path), "--enable-column", "v(en)",
                                                         "--ready-column", "v(ready)"])
                self.assertEqual(status, 0, lines)
                found = figures(lines)
                expected = 1e3 * (ready_at - ENABLE) - settled
                self.assertAlmostEqual(found["ready_margin_ms"], expected, delta=5e-3)
                self.assertAlmostEqual(found["ready_margin_ms"], found["ready_ms"] - found["wakeup_ms"], delta=1e-5)
        self.assertLess(found["ready_margin_ms"], -2.9)

    def test_no_margin_without_ready(self):
        path = self.record()
        status, lines = run_main(settling.main, ["--file", str(path), "--enable-column", "v(en)"])
        self.assertEqual(status, 0, lines)
        self.assertNotIn("ready_margin_ms", figures(lines))

    def test_enable_time_in_place_of_a_column(self):
        path = self.record()
        status, lines = run_main(settling.main, ["--file", str(path), "--enable-time", "2e-3"])
        self.assertEqual(status, 0, lines)
        self.assertAlmostEqual(figures(lines)["wakeup_ms"], 1e3 * TAU * math.log(FINAL / 1e-3) - 1.0, delta=5e-3)

    def test_ready_before_enable_fails(self):
        path = self.record(ready_at=0.5e-3)
        status, lines = run_main(settling.main, ["--file", str(path), "--enable-column", "v(en)",
                                                 "--ready-column", "v(ready)"])
        self.assertNotEqual(status, 0)
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith("Error:"))

    def test_enable_that_never_rises_fails(self):
        path = self.record(enable_level=0.0)
        status, lines = run_main(settling.main, ["--file", str(path), "--enable-column", "v(en)"])
        self.assertNotEqual(status, 0)
        self.assertTrue(lines[0].startswith("Error:"))

    def test_enable_time_outside_the_record_fails(self):
        path = self.record()
        status, lines = run_main(settling.main, ["--file", str(path), "--enable-time", "0.05"])
        self.assertNotEqual(status, 0)
        self.assertTrue(lines[0].startswith("Error:"))


class TargetTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.base = Path(self.folder.name)
        self.time = with_edges(uneven_time(12e-3, 10e-6), ENABLE, 2.5e-3, 9.4e-3)

    def tearDown(self):
        self.folder.cleanup()

    def record(self, enable, offset=0.0):
        reference = 0.4 - 2e-3 * numpy.exp(-numpy.clip(self.time - ENABLE, 0, None) / TAU)
        return write_record(self.base / "wakeup.dat", self.time, {
            "out": approach(self.time, -FINAL) + offset,
            "en": enable,
            "ready": step(self.time, 1.2, 9.4e-3),
            "release": step(self.time, 1.2, 2.5e-3),
            "xdut.xbuf.ref": reference})

    def target(self, text):
        path = self.base / "wakeup_target.txt"
        path.write_text(text)
        return path

    def arguments(self, target, *more):
        return ["--file", str(self.base / "wakeup.dat"), "--column", "out", "--enable-column", "en",
                "--ready-column", "ready", "--target-file", str(target), *more]

    def test_target_end_and_reference(self):
        self.record(step(self.time, 1.2, ENABLE), offset=0.2e-3)
        target = self.target(f"out_on_v = {FINAL:.10e}\nref_on_v = 4.0e-01\n")
        status, lines = run_main(settling.main, self.arguments(
            target, "--reference-column", "xdut.xbuf.ref", "--release-column", "release"))
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertAlmostEqual(found["wakeup_ms_target_v"], FINAL, delta=1e-9)
        end_error = 0.2 - 1e3 * FINAL * math.exp(-(self.time[-1] - ENABLE) / TAU)
        self.assertAlmostEqual(found["wakeup_ms_end_error_mv"], end_error, delta=1e-5)
        self.assertAlmostEqual(found["wakeup_ms"], 1e3 * TAU * math.log(FINAL / 1.2e-3), delta=5e-3)
        expected = -2.0 * math.exp(-(2.5e-3 + 2.5e-9 - ENABLE) / TAU)
        self.assertAlmostEqual(found["ref_release_error_mv"], expected, delta=2e-3)
        at_ready = -2.0 * math.exp(-(9.4e-3 + 2.5e-9 - ENABLE) / TAU)
        self.assertAlmostEqual(found["ref_ready_error_mv"], at_ready, delta=0.05 * abs(at_ready))
        at_end = -2.0 * math.exp(-(self.time[-1] - ENABLE) / TAU)
        self.assertAlmostEqual(found["ref_end_error_mv"], at_end, delta=0.05 * abs(at_end))
        self.assertNotIn("wakeup_ms_final_v", found)

    def test_second_rising_edge(self):
        self.time = with_edges(self.time, 0.5e-3, 0.7e-3)
        enable = step(self.time, 1.2, 0.5e-3) - step(self.time, 1.2, 0.7e-3) + step(self.time, 1.2, ENABLE)
        self.record(enable)
        target = self.target(f"out_on_v = {FINAL:.10e}\n")
        status, lines = run_main(settling.main, self.arguments(target, "--enable-rises", "2"))
        self.assertEqual(status, 0, lines)
        self.assertAlmostEqual(figures(lines)["wakeup_ms"], 1e3 * TAU * math.log(FINAL / 1e-3), delta=5e-3)
        status, lines = run_main(settling.main, self.arguments(target))
        self.assertNotEqual(status, 0)
        self.assertIn("rises 2 times", lines[-1])

    def test_broken_targets_fail(self):
        self.record(step(self.time, 1.2, ENABLE))
        cases = {"empty": "", "no name": "ref_on_v = 0.4\n", "garbled": "out_on_v = 0.4x\n"}
        for label, text in cases.items():
            with self.subTest(case=label):
                status, lines = run_main(settling.main, self.arguments(self.target(text)))
                self.assertNotEqual(status, 0, lines)
                self.assertTrue(lines[-1].startswith("Error:"), lines)
        status, lines = run_main(settling.main, self.arguments(self.base / "missing.txt"))
        self.assertNotEqual(status, 0)
        self.assertIn("no such file", lines[-1])

    def test_missing_reference_fails(self):
        self.record(step(self.time, 1.2, ENABLE))
        target = self.target(f"out_on_v = {FINAL:.10e}\n")
        for more in (["--reference-column", "xdut.xbuf.ref", "--release-column", "release"],
                     ["--reference-column", "xdut.xbuf.vref", "--release-column", "release"],
                     ["--reference-column", "xdut.xbuf.ref"]):
            with self.subTest(more=more):
                status, lines = run_main(settling.main, self.arguments(target, *more))
                self.assertNotEqual(status, 0, lines)
                self.assertTrue(lines[-1].startswith("Error:"), lines)

    def test_empty_record_fails(self):
        (self.base / "wakeup.dat").write_text("")
        status, lines = run_main(settling.main, self.arguments(self.target(f"out_on_v = {FINAL}\n")))
        self.assertNotEqual(status, 0)
        self.assertIn("empty", lines[-1])


if __name__ == "__main__":
    unittest.main()
