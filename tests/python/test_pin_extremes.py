import tempfile
import unittest
from pathlib import Path

import numpy

from .support import CASES, figures, run_main, write_record

from fusedlowpass_measure import pin_extremes


class PinExtremesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "enable_drop.dat"
        time = numpy.linspace(0, 10e-3, 1001)
        dip = numpy.clip(1 - numpy.abs(time - 5e-3) / 0.1e-3, 0, None)
        write_record(self.path, time, {
            "vdda": numpy.full_like(time, 1.2),
            "vcm": 0.4 - 0.462 * dip,
            "out": 0.7 - 0.703 * dip,
            "bias_on": 1.2 * (time > 1e-3) + 0.015 * dip})

    def tearDown(self):
        self.folder.cleanup()

    def arguments(self, *more):
        return ["--file", str(self.path), "--supply", "vdda", "--pin", "vcm", "--pin", "out", *more]

    def test_known_extremes(self):
        status, lines = run_main(pin_extremes.main, self.arguments(
            "--pin", "bias_on", "--lowest", "lowest_vcm_mv=vcm", "--lowest", "lowest_out_mv=out"))
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertAlmostEqual(found["lowest_vcm_mv"], -62.0, places=6)
        self.assertAlmostEqual(found["lowest_out_mv"], -3.0, places=6)
        self.assertAlmostEqual(found["lowest_pin_mv"], -62.0, places=6)
        self.assertAlmostEqual(found["highest_pin_over_vdda_mv"], 15.0, places=6)

    def test_prefix(self):
        status, lines = run_main(pin_extremes.main, self.arguments("--prefix", "control_"))
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertIn("control_lowest_pin_mv", found)
        self.assertAlmostEqual(found["control_highest_pin_over_vdda_mv"], -500.0, places=6)

    def test_missing_column_fails(self):
        for more in (["--pin", "ibias"], ["--lowest", "lowest_in_mv=in"], ["--lowest", "lowest_in_mv"]):
            with self.subTest(more=more):
                status, lines = run_main(pin_extremes.main, self.arguments(*more))
                self.assertNotEqual(status, 0)
                self.assertTrue(lines[-1].startswith("Error:"), lines)
        status, lines = run_main(pin_extremes.main, ["--file", str(self.path), "--supply", "vddd", "--pin", "vcm"])
        self.assertNotEqual(status, 0)

    def test_broken_files_fail(self):
        for path in (CASES / "empty.dat", CASES / "header_only.dat", CASES / "garbled_number.dat",
                     Path(self.folder.name) / "missing.dat"):
            with self.subTest(path=path.name):
                status, lines = run_main(pin_extremes.main, ["--file", str(path), "--supply", "v(out)", "--pin", "v(out)"])
                self.assertNotEqual(status, 0)
                self.assertTrue(lines[-1].startswith("Error:"), lines)


if __name__ == "__main__":
    unittest.main()
