import importlib.util
import tempfile
import unittest
from pathlib import Path

from .support import ROOT, run_main

specification = importlib.util.spec_from_file_location("bench_time", ROOT / "tools" / "bench_time.py")
bench_time = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench_time)


def write_log(root, bench, run, name, text):
    folder = Path(root) / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


class BenchTimeTest(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = self.temporary.name

    def tearDown(self):
        self.temporary.cleanup()

    def table(self):
        status, lines = run_main(bench_time.main, self.root)
        rows = {line.split()[0]: line.split()[1:] for line in lines if line and not line.startswith("Error")}
        return status, rows, lines

    def test_deck_and_command_benches(self):
        write_log(self.root, "ac", "tt", "run.log", "Total analysis time (seconds) = 2.5\n")
        write_log(self.root, "model", "tt", "command.log", "Total analysis time (seconds) = 6.9\n")
        # the model's own ngspice logs beside a command.log that has its time are not counted again
        write_log(self.root, "model", "tt", "macro_ac.log", "Total analysis time (seconds) = 4.0\n")
        status, rows, lines = self.table()
        self.assertEqual(status, 0, lines)
        self.assertEqual(rows["ac"], ["1", "2.5", "0"])
        self.assertEqual(rows["model"], ["1", "6.9", "0"])
        self.assertEqual(rows["total"], ["2", "9.4"])

    def test_command_bench_with_its_runs_beside_it(self):
        write_log(self.root, "wakeup", "tt", "command.log", "wakeup_ms = 5.2\n")
        write_log(self.root, "wakeup", "tt", "on_state.log", "Total analysis time (seconds) = 0.5\n")
        write_log(self.root, "wakeup", "tt", "record.log", "Total analysis time (seconds) = 30.25\n")
        status, rows, lines = self.table()
        self.assertEqual(status, 0, lines)
        self.assertEqual(rows["wakeup"], ["1", "30.8", "0"])

    def test_run_without_a_time_fails(self):
        write_log(self.root, "ac", "tt", "run.log", "Total analysis time (seconds) = 2.5\n")
        write_log(self.root, "reference", "tt", "command.log", "Error: no operating point\n")
        status, rows, lines = self.table()
        self.assertEqual(status, 1)
        self.assertEqual(rows["reference"], ["0", "0.0", "1"])
        self.assertIn("Error: 1 runs left no analysis time", lines)

    def test_no_logs_fails(self):
        status, _, lines = self.table()
        self.assertEqual(status, 1)
        self.assertIn("no bench logs", lines[0])


if __name__ == "__main__":
    unittest.main()
