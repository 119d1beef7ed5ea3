import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from .support import ROOT, figures, run_main

sys.path.insert(0, str(ROOT / "layout"))
import rule_check  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


class RuleCheckCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, boxes, base=True):
        """A GDS of one cell with boxes as (layer, x0, y0, x1, y1) in um; base adds a tie and a Metal1 dot far away."""
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("case")
        if base:
            boxes = [(ACTIV, -3, 0, -1, 1), (PSD, -3.1, -0.1, -0.9, 1.1), (METAL1, -200, -200, -199.8, -199.8)] + boxes
        for layer, x0, y0, x1, y1 in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
        path = str(Path(self.folder.name) / f"case{len(list(Path(self.folder.name).iterdir()))}.gds")
        layout.write(path)
        return path

    def check(self, path):
        status, lines = run_main(rule_check.main, [path])
        return status, figures(lines)


class LatchUp(RuleCheckCase):
    def test_near_tie_passes_with_its_distance(self):
        status, found = self.check(self.draw([(ACTIV, 0, 0, 4, 1)]))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["lu_b_farthest_um"], 5.0, delta=0.02)
        self.assertEqual(found["lu_b_violations"], 0)

    def test_far_end_fails(self):
        status, found = self.check(self.draw([(ACTIV, 0, 0, 30, 1)]))
        self.assertEqual(status, 1)
        self.assertAlmostEqual(found["lu_b_farthest_um"], 31.0, delta=0.05)
        self.assertEqual(found["lu_b_violations"], 1)

    def test_diffusion_in_a_well_is_not_counted(self):
        status, found = self.check(self.draw([(ACTIV, 0, 0, 30, 1), (NWELL, -0.5, -0.5, 31, 1.5)]))
        self.assertEqual(status, 0)
        self.assertEqual(found["lu_b_violations"], 0)

    def test_worst_of_two_in_either_order(self):
        near, far = (ACTIV, 25, 3, 26, 4), (ACTIV, 35, -4, 36, -3)
        for boxes in ([near, far], [far, near]):
            status, found = self.check(self.draw(boxes))
            self.assertEqual(status, 1)
            self.assertEqual(found["lu_b_violations"], 2)
            self.assertAlmostEqual(found["lu_b_farthest_um"], (37 ** 2 + 4 ** 2) ** 0.5, delta=0.05)

    def test_no_tie_fails(self):
        status, found = self.check(self.draw([(ACTIV, 0, 0, 2, 1), (PSD, 5, 5, 6, 6), (METAL1, 0, 0, 1, 1)], base=False))
        self.assertEqual(status, 1)
        self.assertEqual(found["lu_b_farthest_um"], float("inf"))


class WideSpacing(RuleCheckCase):
    # (rule, layer, wide line width, run, least space)
    RULES = [("m1_e", METAL1, 0.5, 5, 0.22), ("m2_e", METAL2, 0.6, 5, 0.24), ("m4_e", METAL4, 0.6, 5, 0.24),
             ("m1_f", METAL1, 12, 12, 0.6), ("m2_f", METAL2, 12, 12, 0.6), ("tm2_br", TOPMETAL2, 6, 60, 5.0)]

    def pair(self, layer, width, run, space, y=0.0):
        """A wide line and a 2 um wide neighbour above it, over a parallel run of run."""
        return [(layer, 0, y, run, y + width), (layer, 0, y + width + space, run, y + width + space + 2)]

    def test_each_rule_passes_at_its_space(self):
        for rule, layer, width, run, space in self.RULES:
            with self.subTest(rule=rule):
                status, found = self.check(self.draw(self.pair(layer, width, run, space)))
                self.assertEqual(status, 0)
                self.assertEqual(found[f"{rule}_violations"], 0)

    def test_each_rule_fails_under_its_space(self):
        for rule, layer, width, run, space in self.RULES:
            with self.subTest(rule=rule):
                status, found = self.check(self.draw(self.pair(layer, width, run, space - 0.02)))
                self.assertEqual(status, 1)
                self.assertEqual(found[f"{rule}_violations"], 1)
                self.assertAlmostEqual(found[f"{rule}_worst_um"], space - 0.02, delta=0.001)

    def test_short_run_or_narrow_line_passes(self):
        short = [(METAL1, 0, 0, 0.9, 0.5), (METAL1, 0, 0.7, 0.9, 1.0)]
        narrow = [(METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.5, 5, 0.8)]
        for boxes in (short, narrow):
            status, found = self.check(self.draw(boxes))
            self.assertEqual(status, 0)
            self.assertEqual(found["m1_e_violations"], 0)

    def test_worst_of_two_in_either_order(self):
        tight = self.pair(METAL1, 0.5, 5, 0.19)
        loose = self.pair(METAL1, 0.5, 5, 0.21, y=10)
        for boxes in (tight + loose, loose + tight):
            status, found = self.check(self.draw(boxes))
            self.assertEqual(status, 1)
            self.assertEqual(found["m1_e_violations"], 2)
            self.assertAlmostEqual(found["m1_e_worst_um"], 0.19, delta=0.001)


class BadInput(RuleCheckCase):
    def test_missing_layer_fails(self):
        status, _ = self.check(self.draw([(METAL1, 0, 0, 5, 0.5)], base=False))
        self.assertEqual(status, 2)

    def test_unreadable_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream file")
        status, _ = self.check(str(path))
        self.assertEqual(status, 2)

    def test_absent_file_fails(self):
        status, _ = self.check(str(Path(self.folder.name) / "absent.gds"))
        self.assertEqual(status, 2)


if __name__ == "__main__":
    unittest.main()
