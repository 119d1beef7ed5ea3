import os
import unittest
from pathlib import Path
from unittest import mock

from fusedlowpass_measure import reference_leakage
from fusedlowpass_measure.record import MeasureError

CASES = Path(__file__).resolve().parents[1] / "cases"


class WithoutRefCapacitor(unittest.TestCase):
    def test_drops_only_the_buffers_capacitor_on_ref(self):
        text = (CASES / "cells_with_ref_capacitor.spice").read_text()
        copy, removed = reference_leakage.without_ref_capacitor(text)
        self.assertEqual(removed, 1)
        self.assertNotIn("XCREF REF VSS cap_cmim w=96.6u", copy)
        self.assertIn("XCC Z VCM cap_cmim", copy)
        self.assertIn("XCREF REF VSS cap_cmim w=10u", copy)
        self.assertIn("XMA X REF TAIL TAIL", copy)

    def test_netlist_without_the_capacitor_is_refused(self):
        text = (CASES / "cells_with_ref_capacitor.spice").read_text().replace("XCREF REF VSS cap_cmim w=96.6u l=96.6u\n", "")
        _, removed = reference_leakage.without_ref_capacitor(text)
        self.assertEqual(removed, 0)
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_HEADER": "h.inc",
                                          "SIGNOFF_NETLIST": "/nonexistent/cells.spice"}):
            with self.assertRaises(MeasureError):
                reference_leakage.measure([])

    def test_outside_signoff_is_an_error(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(MeasureError):
                reference_leakage.measure([])


if __name__ == "__main__":
    unittest.main()
