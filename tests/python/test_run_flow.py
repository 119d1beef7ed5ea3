import contextlib
import importlib.util
import io
import unittest

from .support import ROOT

specification = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_flow)


def quiet(function, *arguments):
    with contextlib.redirect_stdout(io.StringIO()):
        return function(*arguments)


def router_log(counts, antenna_nets):
    """A detailed router's log with one count per iteration, then the antenna check."""
    lines = []
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"    Completing 100% with {count} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    lines += ["[INFO GRT-0012] Found 3 antenna violations.",
              f"[INFO ANT-0002] Found {antenna_nets} net violations.",
              "[INFO ANT-0001] Found 0 pin violations."]
    return "\n".join(lines) + "\n"


def router_report(count):
    entry = ("violation type: Metal Spacing\n\tsrcs: net:CLK net:VDD\n"
             "\tbbox = (103.2800, 37.9000) - (103.5800, 38.1200) on Layer Metal3\n")
    return entry * count


def sta_log(corner, setup, hold, electrical=0):
    return f"corner {corner} setup_ns {setup} hold_ns {hold} electrical {electrical}\n"


class RouteViolations(unittest.TestCase):
    def test_clean_route_counts_zero(self):
        self.assertEqual(quiet(run_flow.count_route_violations, router_log([67, 7, 0], 0), ""), 0)

    def test_last_iteration_and_antenna_nets_add_up(self):
        log = router_log([67, 7, 2], 1)
        self.assertEqual(quiet(run_flow.count_route_violations, log, router_report(2)), 3)

    def test_report_and_log_that_disagree_fail(self):
        with self.assertRaises(run_flow.FlowError):
            quiet(run_flow.count_route_violations, router_log([5, 2], 0), router_report(1))

    def test_log_without_a_count_fails(self):
        with self.assertRaises(run_flow.FlowError):
            quiet(run_flow.count_route_violations, "[INFO ANT-0002] Found 0 net violations.\n", "")

    def test_log_without_the_antenna_check_fails(self):
        log = "[INFO DRT-0199]   Number of violations = 0.\n"
        with self.assertRaises(run_flow.FlowError):
            quiet(run_flow.count_route_violations, log, "")


class CornerSlack(unittest.TestCase):
    def test_summary_is_read(self):
        self.assertEqual(quiet(run_flow.corner_slack, sta_log("slow", "9.4041", "-0.3906"), "slow"),
                         (9.4041, -0.3906))

    def test_summary_of_another_corner_fails(self):
        with self.assertRaises(run_flow.FlowError):
            quiet(run_flow.corner_slack, sta_log("fast", "9.4041", "0.3906"), "slow")

    def test_garbled_or_missing_summary_fails(self):
        for text in ("", "corner slow setup_ns nan hold_ns 0.1 electrical 0\n",
                     sta_log("slow", "1.0", "0.1") * 2):
            with self.subTest(text=text), self.assertRaises(run_flow.FlowError):
                quiet(run_flow.corner_slack, text, "slow")

    def test_warning_fails(self):
        text = "Warning: 6_final.spef line 12, net n1 not found.\n" + sta_log("slow", "1.0", "0.1")
        with self.assertRaises(run_flow.FlowError):
            quiet(run_flow.corner_slack, text, "slow")

    def test_unconstrained_design_fails(self):
        with self.assertRaises(run_flow.FlowError):
            quiet(run_flow.corner_slack, sta_log("slow", "100000000000000000000.0000", "0.1"), "slow")

    def test_electrical_violation_fails(self):
        with self.assertRaises(run_flow.FlowError):
            quiet(run_flow.corner_slack, sta_log("fast", "1.0", "0.1", electrical=2), "fast")


class WorstOfCorners(unittest.TestCase):
    def test_least_slack_in_both_orders(self):
        slow, fast = (9.40, 0.39), (9.75, 0.13)
        self.assertEqual(run_flow.worst_of({"slow": slow, "fast": fast}), (9.40, 0.13))
        self.assertEqual(run_flow.worst_of({"fast": fast, "slow": slow}), (9.40, 0.13))

    def test_negative_slack_wins(self):
        self.assertEqual(run_flow.worst_of({"slow": (-0.2, 0.3), "fast": (1.0, -0.01)}), (-0.2, -0.01))

    def test_no_corner_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst_of({})
