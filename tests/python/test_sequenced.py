import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from .support import run_main

from fusedlowpass_measure import sequenced
from fusedlowpass_measure.record import MeasureError

DECK = """* wakeup: a test deck
.include ../cells/fusedlowpass.spice
.param input_offset=0
.include common/sequencer.inc
RHOLDBIAS BIAS_ON VDDD 1e12
RHOLDBOOST BOOST 0 1e12

.control
tran 1u 11m
.endc
"""

SEQUENCER = """* sequencer
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer_cosim.vvp"]
"""


class NetlistTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        base = Path(self.folder.name)
        (base / "benches" / "common").mkdir(parents=True)
        self.deck = base / "benches" / "wakeup.sp"
        self.deck.write_text(DECK)
        (base / "benches" / "common" / "sequencer.inc").write_text(SEQUENCER)

    def tearDown(self):
        self.folder.cleanup()

    def test_circuit_and_on_state(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_INPUT_OFFSET": "0.02"}):
            circuit = sequenced.netlist(self.deck, "/run/header.spice", "/run/cells.spice", "sequencer.vvp")
        lines = circuit.splitlines()
        self.assertEqual(lines[0], "* wakeup: a test deck")
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertIn(f".include {(self.deck.parent.parent / 'cells' / 'fusedlowpass.spice').resolve()}", lines)
        self.assertIn('sim_args=["sequencer.vvp"]', circuit)
        self.assertNotIn(".control", circuit)
        self.assertEqual(lines[-1], ".param input_offset=0.02")
        control = sequenced.on_state_control(circuit, [("out_on_v", "out")], "target.txt")
        self.assertIn("alter RHOLDBIAS 1\nalter RHOLDBOOST 1\nop\n", control)
        self.assertIn("print out_on_v > target.txt", control)

    def test_bench_parameters_come_last(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_INPUT_OFFSET": "0.02"}):
            circuit = sequenced.netlist(self.deck, "h", "c", "s", [("input_offset", "-0.1")])
        self.assertEqual(circuit.splitlines()[-2:], [".param input_offset=0.02", ".param input_offset=-0.1"])
        with self.assertRaisesRegex(MeasureError, "names no parameter"):
            sequenced.netlist(self.deck, "h", "c", "s", [("record_stop", "2")])
        for text in ("record_stop", "=2", "record_stop=", "1x=2", "a=2 3"):
            with self.subTest(param=text):
                with self.assertRaisesRegex(MeasureError, "--param takes NAME=VALUE"):
                    sequenced.parameter_argument(text)
        self.assertEqual(sequenced.parameter_argument("record_step=14u"), ("record_step", "14u"))

    def test_no_override_without_its_variable(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            circuit = sequenced.netlist(self.deck, "h", "c", "s")
        self.assertEqual(circuit.splitlines()[-1].strip(), "RHOLDBOOST BOOST 0 1e12")

    def test_broken_decks_fail(self):
        cases = {"no control": DECK.split(".control")[0], "two controls": DECK + DECK[DECK.index(".control"):]}
        for label, text in cases.items():
            with self.subTest(case=label):
                self.deck.write_text(text)
                with self.assertRaisesRegex(MeasureError, "control section"):
                    sequenced.netlist(self.deck, "h", "c", "s")
        with self.assertRaisesRegex(MeasureError, "cannot be read"):
            sequenced.netlist(self.deck.parent / "missing.sp", "h", "c", "s")
        with self.assertRaisesRegex(MeasureError, "RHOLD"):
            sequenced.on_state_control("* no holds\n", [("out_on_v", "out")], "target.txt")

    def test_arguments_and_environment(self):
        for probe in ("out", "=out", "out_on_v=", "1x=out"):
            with self.subTest(probe=probe):
                with self.assertRaises(MeasureError):
                    sequenced.probe_argument(probe)
        with mock.patch.dict(os.environ, {}, clear=True):
            status, lines = run_main(sequenced.main, ["--deck", str(self.deck), "--probe", "out_on_v=out",
                                                      "--target", "target.txt"])
        self.assertNotEqual(status, 0)
        self.assertIn("SIGNOFF_DIR", lines[-1])


if __name__ == "__main__":
    unittest.main()
