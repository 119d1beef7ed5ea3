import io
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import device_set  # noqa: E402


class CellsTest(unittest.TestCase):

    def test_every_cell_is_thin_oxide(self):
        cells = sorted((ROOT / "cells").glob("*.spice"))
        self.assertGreater(len(cells), 5)
        for path in cells:
            with self.subTest(cell=path.name):
                self.assertEqual(device_set.foreign(path.read_text()), [])

    def test_cells_are_read(self):
        found = device_set.transistors((ROOT / "cells" / "midrail_buffer.spice").read_text())
        self.assertGreater(len(found), 20)
        self.assertEqual({model for _, model in found}, device_set.ALLOWED)


class ThickOxideCaseTest(unittest.TestCase):

    def setUp(self):
        self.text = (ROOT / "tests" / "cases" / "thick_oxide_reference.spice").read_text()

    def test_thick_oxide_devices_are_found(self):
        self.assertEqual(device_set.foreign(self.text), [("XMR", "sg13_hv_nmos"), ("XMPR", "sg13_hv_nmos")])

    def test_subcircuits_and_capacitors_are_not_transistors(self):
        names = [name for name, _ in device_set.transistors(self.text)]
        self.assertEqual(names, ["XMBI", "XMR", "XMPR", "XMBY"])

    def test_command_fails_on_the_case(self):
        output = io.StringIO()
        with redirect_stdout(output):
            status = device_set.main([str(ROOT / "tests" / "cases" / "thick_oxide_reference.spice")])
        self.assertEqual(status, 1)
        self.assertIn("XMR is sg13_hv_nmos", output.getvalue())

    def test_command_passes_on_the_cells(self):
        output = io.StringIO()
        with redirect_stdout(output):
            status = device_set.main([str(path) for path in sorted((ROOT / "cells").glob("*.spice"))])
        self.assertEqual(status, 0, output.getvalue())


class BrokenInputTest(unittest.TestCase):

    def test_missing_file_fails(self):
        output = io.StringIO()
        with redirect_stdout(output):
            status = device_set.main([str(ROOT / "tests" / "cases" / "no_such_cell.spice")])
        self.assertEqual(status, 1)
        self.assertIn("Error:", output.getvalue())

    def test_mos_line_without_model_fails(self):
        with self.assertRaises(ValueError):
            device_set.foreign("M1 D G S\n")

    def test_dangling_continuation_fails(self):
        with self.assertRaises(ValueError):
            device_set.foreign("+ sg13_hv_nmos w=1u\n")

    def test_m_line_model_is_read(self):
        self.assertEqual(device_set.foreign("M1 D G S B sg13_hv_pmos w=1u l=1u\n"), [("M1", "sg13_hv_pmos")])


if __name__ == "__main__":
    unittest.main()
