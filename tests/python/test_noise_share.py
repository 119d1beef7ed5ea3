import math
import tempfile
import unittest
from pathlib import Path

from .support import CASES, figures, run_main

from fusedlowpass_measure import noise_share

BLOCKS = ["--block", "core=xdut.xcore", "--block", "bias_tree=xdut.xtree"]

BROKEN = ["noise_garbled.txt", "noise_no_total.txt", "noise_device_without_sources.txt", "noise_negative.txt",
          "noise_no_equals.txt", "empty.dat", "binary.dat"]


def device_lines(device, sources, printed_total=None):
    """ngspice's lines for one device: its own total, then one line for each (source, rms)."""
    total = math.sqrt(sum(value * value for _, value in sources))
    lines = [f"onoise_total_{device} = {printed_total if printed_total is not None else total:.10e}"]
    lines += [f"onoise_total_{device}_{source} = {value:.10e}" for source, value in sources]
    return lines, total * total


class ShareTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "noise_parts.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, devices, total_scale=1.0):
        lines, power = [], 0.0
        for device, sources, printed in devices:
            more, device_power = device_lines(device, sources, printed)
            lines += more
            power += device_power
        lines.insert(0, f"onoise_total = {total_scale * math.sqrt(power):.10e}")
        lines.insert(0, "inoise_total = 1.0e-03")
        self.path.write_text("\n".join(lines) + "\n")

    def shares(self):
        status, lines = run_main(noise_share.main, ["--file", str(self.path), *BLOCKS])
        self.assertEqual(status, 0, lines)
        return figures(lines)

    def test_known_shares_and_flicker(self):
        # core PMOS 3 and 4 uV (25 uV2), core NMOS 5 uV (25), bias PMOS flicker 5 uV (25), bench 5 uV (25)
        self.write([
            ("n.xdut.xcore.xin.xma.nsg13_lv_pmos", [("flicker", 3e-6), ("idid", 4e-6)], None),
            ("n.xdut.xcore.xin.xs1.nsg13_lv_nmos", [("idid", 5e-6)], None),
            ("n.xdut.xtree.xmir.xm0.nsg13_lv_pmos", [("flicker", 5e-6), ("igig", 0.0)], None),
            ("rin", [("thermal", 5e-6), ("1overf", 0.0)], None),
        ])
        found = self.shares()
        self.assertAlmostEqual(found["noise_share_core_pmos_percent"], 25.0, places=3)
        self.assertAlmostEqual(found["noise_share_core_nmos_percent"], 25.0, places=3)
        self.assertAlmostEqual(found["noise_share_bias_tree_pmos_percent"], 25.0, places=3)
        self.assertAlmostEqual(found["noise_share_bench_resistor_percent"], 25.0, places=3)
        self.assertAlmostEqual(found["noise_flicker_percent"], 100 * (9 + 25) / 100, places=3)
        self.assertAlmostEqual(found["noise_parts_uvrms"], 10.0, places=4)

    def test_factor_of_two_in_both_orders(self):
        # twice the rms is four times the power: 80 % against 20 %
        for core, bench in ((2e-6, 1e-6), (1e-6, 2e-6)):
            with self.subTest(core=core, bench=bench):
                self.write([
                    ("n.xdut.xcore.xout.xmb.nsg13_lv_pmos", [("idid", core)], None),
                    ("r.xcl.r1", [("thermal", bench)], None),
                ])
                found = self.shares()
                expected = 100 * core ** 2 / (core ** 2 + bench ** 2)
                self.assertAlmostEqual(found["noise_share_core_pmos_percent"], expected, places=3)
                self.assertAlmostEqual(found["noise_share_bench_resistor_percent"], 100 - expected, places=3)

    def test_device_totals_are_not_used(self):
        # The OSDI models print device totals that do not add up, so only the sources count.
        self.write([
            ("n.xdut.xcore.xin.xma.nsg13_lv_pmos", [("flicker", 3e-6), ("idid", 4e-6)], 1.2e-5),
            ("n.xdut.xbuf.xrb.nr1", [("body thermal noise", 5e-6), ("body 1/f noise", 0.0)], 1.1e-5),
        ])
        found = self.shares()
        self.assertAlmostEqual(found["noise_share_core_pmos_percent"], 50.0, places=3)
        self.assertAlmostEqual(found["noise_share_bench_resistor_percent"], 50.0, places=3)
        self.assertAlmostEqual(found["noise_flicker_percent"], 18.0, places=3)

    def test_parts_that_miss_the_total_fail(self):
        for scale in (2.0, 0.5):
            with self.subTest(scale=scale):
                self.write([("n.xdut.xcore.xin.xma.nsg13_lv_pmos", [("idid", 4e-6)], None)], total_scale=scale)
                status, lines = run_main(noise_share.main, ["--file", str(self.path), *BLOCKS])
                self.assertNotEqual(status, 0)
                self.assertTrue(lines[-1].startswith("Error:"), lines)

    def test_device_of_unknown_kind_fails(self):
        self.write([("a.xdut.xcore.xq", [("thermal", 4e-6)], None)])
        status, lines = run_main(noise_share.main, ["--file", str(self.path), *BLOCKS])
        self.assertNotEqual(status, 0)

    def test_broken_inputs_fail(self):
        for name in BROKEN:
            with self.subTest(name=name):
                status, lines = run_main(noise_share.main, ["--file", str(CASES / name), *BLOCKS])
                self.assertNotEqual(status, 0)
                self.assertTrue(lines and lines[-1].startswith("Error:"), lines)

    def test_block_share_and_rms(self):
        # buffer 6 uV (36 uV2) of a total of 10 uV, bench mirror split over two paths 6 uV (36), core 28 uV2
        self.write([
            ("n.xdut.xbuf.xrb.nr1", [("body thermal noise", 6e-6)], None),
            ("n.xmbr.nsg13_lv_nmos", [("idid", 3e-6), ("flicker", 3e-6)], None),
            ("n.xmbc.nsg13_lv_nmos", [("idid", math.sqrt(18) * 1e-6)], None),
            ("n.xdut.xcore.xin.xma.nsg13_lv_pmos", [("idid", math.sqrt(28) * 1e-6)], None),
        ])
        arguments = ["--file", str(self.path), *BLOCKS, "--block", "midrail_buffer=xdut.xbuf",
                     "--block", "ibias_source=xmbr", "--block", "ibias_source=xmbc",
                     "--rms", "vcm_noise_uvrms=midrail_buffer", "--share", "ibias_source_share_percent=ibias_source",
                     "--share", "core_share_percent=core"]
        status, lines = run_main(noise_share.main, arguments)
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertAlmostEqual(found["vcm_noise_uvrms"], 6.0, places=4)
        self.assertAlmostEqual(found["ibias_source_share_percent"], 36.0, places=3)
        self.assertAlmostEqual(found["core_share_percent"], 28.0, places=3)
        self.assertAlmostEqual(found["noise_share_ibias_source_nmos_percent"], 36.0, places=3)

    def test_block_figures_without_their_block_fail(self):
        self.write([("n.xdut.xcore.xin.xma.nsg13_lv_pmos", [("idid", 4e-6)], None)])
        for extra in (["--rms", "vcm_noise_uvrms=midrail_buffer"], ["--share", "bias_line_share_percent=bias_tree"],
                      ["--share", "bias_line_share_percent"], ["--rms", "=core"]):
            with self.subTest(extra=extra):
                status, lines = run_main(noise_share.main, ["--file", str(self.path), *BLOCKS, *extra])
                self.assertNotEqual(status, 0)
                self.assertTrue(lines[-1].startswith("Error:"), lines)

    def test_block_figures_of_broken_inputs_fail(self):
        extra = ["--rms", "vcm_noise_uvrms=core", "--share", "bias_line_share_percent=bias_tree"]
        for name in ("empty.dat", "noise_no_total.txt", "missing.txt"):
            with self.subTest(name=name):
                status, lines = run_main(noise_share.main, ["--file", str(CASES / name), *BLOCKS, *extra])
                self.assertNotEqual(status, 0)
                self.assertTrue(lines and lines[-1].startswith("Error:"), lines)

    def test_missing_file_and_arguments_fail(self):
        status, _ = run_main(noise_share.main, ["--file", str(self.path), *BLOCKS])
        self.assertNotEqual(status, 0)
        self.write([("rin", [("thermal", 4e-6)], None)])
        for arguments in (["--file", str(self.path)], ["--file", str(self.path), "--block", "core"]):
            with self.subTest(arguments=arguments):
                status, _ = run_main(noise_share.main, arguments)
                self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
