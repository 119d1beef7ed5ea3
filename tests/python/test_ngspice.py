import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from fusedlowpass_measure import ngspice
from fusedlowpass_measure.record import MeasureError

QUIET = "* {title}\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n{line}\n.endc\n.end\n"


class NgspiceTest(unittest.TestCase):

    def test_a_clean_run_gives_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            output = ngspice.simulate(Path(folder), "clean", QUIET.format(title="clean", line="print v(a)"))
            self.assertIn("v(a) = 1", output)
            self.assertTrue((Path(folder) / "clean.log").is_file())

    def test_an_error_line_fails_though_ngspice_exits_with_0(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "planted: ngspice: .*Error: planted"):
                ngspice.simulate(Path(folder), "planted", QUIET.format(title="planted", line="echo Error: planted"))

    def test_a_value_named_error_is_no_error(self):
        with tempfile.TemporaryDirectory() as folder:
            output = ngspice.simulate(Path(folder), "figure", QUIET.format(title="figure", line="echo Error = 3"))
            self.assertIn("Error = 3", output)

    def test_outside_signoff_is_an_error(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaisesRegex(MeasureError, "SIGNOFF_DIR is not set"):
                ngspice.environment("SIGNOFF_DIR")


if __name__ == "__main__":
    unittest.main()
