import math
import re
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy

from .support import CASES, ROOT, figures, run_main

from fusedlowpass_measure.record import MeasureError
from fusedlowpass_model import bench, fit

GM = 131e-9
RANGE = 0.080
OFFSET = -0.9e-3
LEVEL = 0.4
CONDUCTANCE_O = 266e-12
CONDUCTANCE_X = 281e-12


def sweep(gm=GM, linear_range=RANGE, offset=OFFSET, span=0.15, step=0.005):
    drive = numpy.arange(-span, span + step / 2, step)
    return drive, gm * linear_range * numpy.tanh((drive - offset) / linear_range)


# VCM's filter pole in the folder of block runs
REFERENCE_POLE = 3.0


def spectrum(white, corner, low=0.5, high=250, points=250, filtered=0.0, pole=1.0):
    """A white plus flicker density, with a part of filtered times white through one pole, on the bench's
    linear grid, which holds both ends of the band."""
    frequency = numpy.linspace(low, high, points)
    return frequency, numpy.sqrt(white * (1 + corner / frequency + filtered / (1 + (frequency / pole) ** 2)))


def decade_spectrum(white, corner, low=0.5, high=250, per_decade=20):
    """The same density on ngspice's decade grid, whose last point falls short of high."""
    frequency = low * 10 ** (numpy.arange(int(per_decade * math.log10(high / low)) + 1) / per_decade)
    return frequency, numpy.sqrt(white * (1 + corner / frequency))


def port_sweep(conductance, span=0.05, step=0.01, scatter=0.0):
    voltage = numpy.arange(LEVEL - span, LEVEL + span + step / 2, step)
    ripple = scatter * conductance * span * numpy.sin(37 * voltage)
    return voltage, 94e-12 - conductance * (voltage - LEVEL) + ripple


def write(path, columns):
    """A record in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames; the first column is the scale."""
    rows = numpy.column_stack(list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18s}" for name in columns) + "\n")
        for row in rows:
            handle.write(" " + "".join(f"{value: .10e} " for value in row) + "\n")


def write_runs(folder, gm=GM, linear_range=RANGE, complement=1.0):
    """Block runs whose answers are known, as the model bench leaves them."""
    folder = Path(folder)
    drive, current = sweep(gm, linear_range)
    up, down = drive >= 0, drive <= 0
    for name, part in ((fit.TRANSCONDUCTOR_UP, up), (fit.TRANSCONDUCTOR_DOWN, down)):
        order = numpy.argsort(numpy.abs(drive[part]))
        p = LEVEL + drive[part][order]
        write(folder / name, {"v-sweep": numpy.abs(drive[part][order]), "v(p)": p, "v(o)": numpy.full_like(p, LEVEL),
                              "i(vo)": current[part][order], "i(vx)": -complement * current[part][order]})
    for name, port, conductance in ((fit.TRANSCONDUCTOR_PORT_O, "o", CONDUCTANCE_O),
                                    (fit.TRANSCONDUCTOR_PORT_X, "x", CONDUCTANCE_X)):
        voltage, current = port_sweep(conductance)
        write(folder / name, {"v-sweep": voltage, f"v({port})": voltage, f"i(v{port})": current})
    for name, white, corner, filtered in ((fit.TRANSCONDUCTOR_NOISE_O, 7.4e-27, 5.4, 0.0),
                                          (fit.TRANSCONDUCTOR_NOISE_X, 3.0e-27, 12.0, 0.0),
                                          (fit.FOLLOWER_NOISE, 2.8e-13, 50.0, 0.0),
                                          (fit.REFERENCE_NOISE, 9.0e-14, 20.0, 40.0)):
        frequency, density = spectrum(white, corner, filtered=filtered, pole=REFERENCE_POLE)
        write(folder / name, {"frequency": frequency, "onoise_spectrum": density})
    inputs = numpy.linspace(LEVEL - 0.1, LEVEL + 0.1, 21)
    write(folder / fit.FOLLOWER_DC, {"v-sweep": inputs, "v(in)": inputs, "v(out)": 0.995 * (inputs - LEVEL) + LEVEL + 0.265})
    frequency = numpy.array([50.0, 125.0, 200.0])
    (folder / fit.CAPACITORS).write_text(
        " frequency c1 c2\n" + "".join(f" {f:.6e} {295.6e-12:.6e} {147.8e-12:.6e}\n" for f in frequency))


class TanhTest(unittest.TestCase):

    def test_known_curve(self):
        gm, linear_range, offset = fit.fit_tanh(*sweep())
        self.assertAlmostEqual(gm / GM, 1, delta=1e-3)
        self.assertAlmostEqual(linear_range / RANGE, 1, delta=1e-3)
        self.assertAlmostEqual(offset, OFFSET, delta=2e-5)

    def test_half_and_double(self):
        gm, linear_range, _ = fit.fit_tanh(*sweep(gm=2 * GM, linear_range=RANGE / 2))
        self.assertAlmostEqual(gm / (2 * GM), 1, delta=1e-3)
        self.assertAlmostEqual(linear_range / (RANGE / 2), 1, delta=1e-3)
        gm, linear_range, _ = fit.fit_tanh(*sweep(gm=GM / 2, linear_range=RANGE * 1.2, span=0.3))
        self.assertAlmostEqual(gm / (GM / 2), 1, delta=1e-3)
        self.assertAlmostEqual(linear_range / (RANGE * 1.2), 1, delta=1e-3)

    def test_order_of_points_does_not_matter(self):
        drive, current = sweep()
        order = numpy.random.default_rng(3).permutation(len(drive))
        gm, linear_range, offset = fit.fit_tanh(drive[order], current[order])
        self.assertAlmostEqual(gm / GM, 1, delta=1e-3)
        self.assertAlmostEqual(offset, OFFSET, delta=2e-5)

    def test_sign_of_offset(self):
        drive, current = sweep(offset=+3e-3)
        self.assertAlmostEqual(fit.fit_tanh(drive, current)[2], 3e-3, delta=2e-5)

    def test_bad_curves_fail(self):
        drive, current = sweep()
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            fit.fit_tanh(drive, -current)
        with self.assertRaisesRegex(MeasureError, "before the current reaches its limit"):
            fit.fit_tanh(*sweep(span=0.05, step=0.002))
        with self.assertRaisesRegex(MeasureError, "not finite"):
            fit.fit_tanh(drive, numpy.where(drive > 0.1, numpy.nan, current))
        with self.assertRaisesRegex(MeasureError, "no tanh"):
            fit.fit_tanh(drive, GM * RANGE * numpy.clip(drive / RANGE, -1, 1))
        with self.assertRaisesRegex(MeasureError, "departs from the fitted tanh"):
            fit.fit_tanh(drive, current + 0.08 * GM * RANGE * numpy.sin(drive / 0.01))
        with self.assertRaisesRegex(MeasureError, "at least 12"):
            fit.fit_tanh(drive[:5], current[:5])


class NoiseTest(unittest.TestCase):

    def test_white_and_flicker(self):
        white, corner = fit.fit_noise(*spectrum(7.4e-27, 5.4))
        self.assertAlmostEqual(white / 7.4e-27, 1, delta=1e-6)
        self.assertAlmostEqual(corner, 5.4, delta=1e-4)
        white, corner = fit.fit_noise(*spectrum(2.8e-13, 50.0))
        self.assertAlmostEqual(white / 2.8e-13, 1, delta=1e-6)
        self.assertAlmostEqual(corner, 50.0, delta=1e-3)

    def test_white_only(self):
        white, corner = fit.fit_noise(*spectrum(1e-26, 0))
        self.assertAlmostEqual(white / 1e-26, 1, delta=1e-6)
        self.assertLess(corner, 1e-6)

    def test_band_only(self):
        # a rise above 250 Hz, outside the band, must not move the fit
        frequency, density = spectrum(7.4e-27, 5.4, high=10e3, points=20000)
        density = numpy.where(frequency > 250, density * 3, density)
        white, corner = fit.fit_noise(frequency, density)
        self.assertAlmostEqual(white / 7.4e-27, 1, delta=1e-6)
        self.assertAlmostEqual(corner, 5.4, delta=1e-4)

    def test_grid_short_of_the_band_fails(self):
        with self.assertRaisesRegex(MeasureError, "no point at 250 Hz"):
            fit.fit_noise(*decade_spectrum(7.4e-27, 5.4))
        frequency, density = spectrum(7.4e-27, 5.4)
        with self.assertRaisesRegex(MeasureError, "no point at 0.5 Hz"):
            fit.fit_noise(frequency[1:], density[1:])

    def test_bad_spectra_fail(self):
        frequency, density = spectrum(7.4e-27, 5.4)
        with self.assertRaisesRegex(MeasureError, "too few"):
            fit.fit_noise(frequency[:3], density[:3])
        with self.assertRaisesRegex(MeasureError, "not positive"):
            fit.fit_noise(frequency, numpy.where(frequency > 10, -density, density))
        with self.assertRaisesRegex(MeasureError, "not positive or not finite"):
            fit.fit_noise(frequency, numpy.where(frequency > 10, numpy.nan, density))
        with self.assertRaisesRegex(MeasureError, "departs from white plus flicker"):
            fit.fit_noise(frequency, density * (1 + 0.5 * numpy.sin(numpy.log(frequency) * 3)))


class ReferenceNoiseTest(unittest.TestCase):

    def test_white_flicker_and_pole(self):
        white, corner, filtered, pole = fit.fit_reference_noise(*spectrum(9.6e-14, 16.4, filtered=40.0, pole=3.0))
        self.assertAlmostEqual(white / 9.6e-14, 1, delta=0.02)
        self.assertAlmostEqual(corner / 16.4, 1, delta=0.05)
        self.assertAlmostEqual(filtered / 40.0, 1, delta=0.05)
        self.assertAlmostEqual(pole / 3.0, 1, delta=0.03)

    def test_poles_in_both_orders(self):
        _, _, _, low = fit.fit_reference_noise(*spectrum(9.6e-14, 16.4, filtered=40.0, pole=1.5))
        _, _, _, high = fit.fit_reference_noise(*spectrum(9.6e-14, 16.4, filtered=40.0, pole=6.0))
        self.assertAlmostEqual(low / 1.5, 1, delta=0.03)
        self.assertAlmostEqual(high / 6.0, 1, delta=0.03)

    def test_terms_left_out(self):
        white, corner, filtered, _ = fit.fit_reference_noise(*spectrum(9.6e-14, 16.4))
        self.assertAlmostEqual(corner, 16.4, delta=1e-3)
        self.assertLess(filtered, 1e-3)
        white, corner, filtered, pole = fit.fit_reference_noise(*spectrum(9.6e-14, 0, filtered=40.0, pole=3.0))
        self.assertLess(corner, 0.05 * 16.4)
        self.assertAlmostEqual(filtered / 40.0, 1, delta=0.05)

    def test_pole_without_the_term_fails(self):
        with self.assertRaisesRegex(MeasureError, "departs from white plus flicker"):
            fit.fit_noise(*spectrum(9.6e-14, 16.4, filtered=40.0, pole=3.0))

    def test_bad_spectrum_fails(self):
        frequency, density = spectrum(9.6e-14, 16.4, filtered=40.0, pole=3.0)
        with self.assertRaisesRegex(MeasureError, "departs from white, flicker and one pole"):
            fit.fit_reference_noise(frequency, density * (1 + 0.5 * numpy.sin(numpy.log(frequency) * 3)))
        with self.assertRaisesRegex(MeasureError, "no point at 250 Hz"):
            fit.fit_reference_noise(frequency[:-1], density[:-1])
        with self.assertRaisesRegex(MeasureError, "not positive"):
            fit.fit_reference_noise(frequency, -density)


class LineTest(unittest.TestCase):

    def test_gain_and_offset(self):
        inputs = numpy.linspace(0.3, 0.5, 21)
        gain, offset = fit.fit_line(inputs, 0.98 * (inputs - 0.4) + 0.665, 0.4)
        self.assertAlmostEqual(gain, 0.98, delta=1e-9)
        self.assertAlmostEqual(offset, 0.265, delta=1e-9)
        gain, offset = fit.fit_line(inputs, 0.5 * (inputs - 0.4) + 0.35, 0.4)
        self.assertAlmostEqual(gain, 0.5, delta=1e-9)
        self.assertAlmostEqual(offset, -0.05, delta=1e-9)

    def test_bad_lines_fail(self):
        inputs = numpy.linspace(0.3, 0.5, 21)
        with self.assertRaisesRegex(MeasureError, "does not hold"):
            fit.fit_line(inputs, inputs + 0.2, 0.6)
        with self.assertRaisesRegex(MeasureError, "straight line"):
            fit.fit_line(inputs, (inputs - 0.3) ** 2, 0.4)
        with self.assertRaisesRegex(MeasureError, "does not follow"):
            fit.fit_line(inputs, numpy.full_like(inputs, 0.6), 0.4)


class ConductanceTest(unittest.TestCase):

    def test_known_conductance(self):
        self.assertAlmostEqual(fit.fit_conductance(*port_sweep(CONDUCTANCE_O), LEVEL) / CONDUCTANCE_O, 1, delta=1e-9)
        voltage, current = port_sweep(CONDUCTANCE_X, scatter=0.01)
        self.assertAlmostEqual(fit.fit_conductance(voltage, current, LEVEL) / CONDUCTANCE_X, 1, delta=0.02)

    def test_bad_ports_fail(self):
        voltage, current = port_sweep(CONDUCTANCE_O)
        with self.assertRaisesRegex(MeasureError, "does not fall"):
            fit.fit_conductance(voltage, 2 * current[0] - current, LEVEL)
        with self.assertRaisesRegex(MeasureError, "does not fall"):
            fit.fit_conductance(voltage, numpy.full_like(voltage, 1e-10), LEVEL)
        with self.assertRaisesRegex(MeasureError, "straight line"):
            fit.fit_conductance(voltage, current + 2 * CONDUCTANCE_O * (voltage - LEVEL) ** 2 / 0.01, LEVEL)
        with self.assertRaisesRegex(MeasureError, "does not hold"):
            fit.fit_conductance(voltage, current, LEVEL + 0.1)
        with self.assertRaisesRegex(MeasureError, "at least 5"):
            fit.fit_conductance(voltage[:3], current[:3], voltage[1])


class FolderTest(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)
        write_runs(self.folder)

    def tearDown(self):
        self.temporary.cleanup()

    def test_every_parameter(self):
        p = fit.fit_folder(self.folder, LEVEL)
        self.assertAlmostEqual(p["gm"] / GM, 1, delta=1e-3)
        self.assertAlmostEqual(p["linear_range"] / RANGE, 1, delta=1e-3)
        self.assertAlmostEqual(p["input_offset"], OFFSET, delta=2e-5)
        self.assertAlmostEqual(p["conductance_o"] / CONDUCTANCE_O, 1, delta=1e-6)
        self.assertAlmostEqual(p["conductance_x"] / CONDUCTANCE_X, 1, delta=1e-6)
        self.assertEqual(p["port_level"], LEVEL)
        self.assertAlmostEqual(p["noise_o_white"] / 7.4e-27, 1, delta=1e-4)
        self.assertAlmostEqual(p["noise_o_corner"], 5.4, delta=1e-3)
        self.assertAlmostEqual(p["noise_x_white"] / 3.0e-27, 1, delta=1e-4)
        self.assertAlmostEqual(p["noise_x_corner"], 12.0, delta=1e-3)
        self.assertAlmostEqual(p["c1"] / 295.6e-12, 1, delta=1e-6)
        self.assertAlmostEqual(p["c2"] / 147.8e-12, 1, delta=1e-6)
        self.assertAlmostEqual(p["follower_gain"], 0.995, delta=1e-6)
        self.assertAlmostEqual(p["follower_offset"], 0.265, delta=1e-6)
        self.assertAlmostEqual(p["follower_noise_white"] / 2.8e-13, 1, delta=1e-4)
        self.assertAlmostEqual(p["follower_noise_corner"], 50.0, delta=1e-2)
        self.assertAlmostEqual(p["reference_noise_white"] / 9.0e-14, 1, delta=0.02)
        self.assertAlmostEqual(p["reference_noise_corner"] / 20.0, 1, delta=0.05)
        self.assertAlmostEqual(p["reference_noise_filtered"] / 40.0, 1, delta=0.05)
        self.assertAlmostEqual(p["reference_noise_pole"] / REFERENCE_POLE, 1, delta=0.03)

    def test_command_prints_figures_and_instance(self):
        instance = self.folder / "fit.inc"
        status, lines = run_main(fit.main, ["--folder", str(self.folder), "--reference", str(LEVEL),
                                            "--instance", str(instance), "--corner", "tt"])
        self.assertEqual(status, 0, lines)
        found = figures(lines)
        self.assertAlmostEqual(found["gm_ns"], 131, delta=0.2)
        self.assertAlmostEqual(found["output_limit_na"], GM * RANGE * 1e9, delta=0.02)
        self.assertAlmostEqual(found["c1_pf"], 295.6, delta=0.01)
        self.assertAlmostEqual(found["conductance_o_ps"], 266, delta=0.01)
        self.assertAlmostEqual(found["transconductor_dc_gain"], GM / (GM + CONDUCTANCE_O), delta=1e-6)
        text = instance.read_text()
        self.assertIn(".model fusedlowpass_fit fusedlowpass_model", text)
        self.assertIn("+ gm=1.31", text)

    def test_false_state_fails(self):
        write_runs(self.folder, complement=0.5)
        with self.assertRaisesRegex(MeasureError, "complement"):
            fit.fit_folder(self.folder, LEVEL)

    def test_missing_run_fails(self):
        for name in (fit.TRANSCONDUCTOR_UP, fit.TRANSCONDUCTOR_PORT_O, fit.TRANSCONDUCTOR_PORT_X,
                     fit.TRANSCONDUCTOR_NOISE_X, fit.FOLLOWER_DC, fit.CAPACITORS, fit.REFERENCE_NOISE):
            with self.subTest(name=name):
                write_runs(self.folder)
                (self.folder / name).unlink()
                with self.assertRaisesRegex(MeasureError, "no such file"):
                    fit.fit_folder(self.folder, LEVEL)
                status, lines = run_main(fit.main, ["--folder", str(self.folder), "--reference", str(LEVEL)])
                self.assertNotEqual(status, 0)
                self.assertTrue(lines[0].startswith("Error:"))

    def test_garbled_run_fails(self):
        for case in ("garbled_number.dat", "short_row.dat", "binary.dat", "empty.dat", "nan_value.dat"):
            for name in (fit.TRANSCONDUCTOR_DOWN, fit.TRANSCONDUCTOR_PORT_O, fit.FOLLOWER_NOISE, fit.CAPACITORS,
                         fit.REFERENCE_NOISE):
                with self.subTest(case=case, name=name):
                    write_runs(self.folder)
                    shutil.copy(CASES / case, self.folder / name)
                    with self.assertRaises(MeasureError):
                        fit.fit_folder(self.folder, LEVEL)

    def test_capacitor_that_moves_with_frequency_fails(self):
        (self.folder / fit.CAPACITORS).write_text(" frequency c1 c2\n 50 2.9e-10 1.4e-10\n 200 3.2e-10 1.4e-10\n")
        with self.assertRaisesRegex(MeasureError, "moves"):
            fit.fit_folder(self.folder, LEVEL)


class BenchTest(unittest.TestCase):

    def test_plates_of_the_core(self):
        plates = bench.capacitor_plates(ROOT / "cells" / "biquad_core.spice").splitlines()
        self.assertEqual(sum(line.split()[1] == "C1" for line in plates), 12)
        self.assertEqual(sum(line.split()[1] == "C2" for line in plates), 6)
        self.assertTrue(all(line.split()[2] == "0" and "cap_cmim" in line for line in plates))

    def test_core_without_plates_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            core = Path(folder) / "core.spice"
            core.write_text("XCA1 VO VSS cap_cmim w=1u l=1u\n")
            with self.assertRaisesRegex(MeasureError, "no XCA and XCB"):
                bench.capacitor_plates(core)

    def test_noise_band(self):
        bench.check_band(0.5, 250.0, "model")
        with self.assertRaisesRegex(MeasureError, "last point is 223.4 Hz, not 250 Hz"):
            bench.check_band(0.5, 223.4, "model")
        with self.assertRaisesRegex(MeasureError, "first point is 1 Hz"):
            bench.check_band(1.0, 250.0, "model")

    def test_grids_end_on_the_band(self):
        for name in ("MACRO_AC", "TRANSCONDUCTOR", "FOLLOWER", "MODEL"):
            with self.subTest(deck=name):
                grids = re.findall(r"^noise .*$", getattr(bench, name), re.M)
                self.assertTrue(grids)
                self.assertTrue(all("{noise_grid}" in line for line in grids), grids)
        self.assertEqual(bench.NOISE_GRID.split()[0], "lin")
        self.assertEqual([float(word) for word in bench.NOISE_GRID.split()[2:]], [0.5, 250.0])

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(MeasureError, "printed no cutoff_hz"):
            bench.need({"vcm_v": 0.4}, ["vcm_v", "cutoff_hz"], "macro_ac")

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "ngspice"):
                bench.simulate(Path(folder), "broken", "* broken\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")

    def test_outside_signoff_fails(self):
        status, lines = run_main(bench.main, [])
        self.assertNotEqual(status, 0)
        self.assertTrue(lines[0].startswith("Error:"))


if __name__ == "__main__":
    unittest.main()
