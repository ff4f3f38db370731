import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import flow  # noqa: E402

STA_LOG = """Warning: There is 1 input port missing set_input_delay.
             4.1289   slack (MET)
setup_slack_ns = 4.1289
hold_slack_ns = -0.0123
"""


class Figures(unittest.TestCase):
    def test_slacks(self):
        self.assertEqual(flow.figure(STA_LOG, "setup_slack_ns"), 4.1289)
        self.assertEqual(flow.figure(STA_LOG, "hold_slack_ns"), -0.0123)

    def test_missing_slack(self):
        with self.assertRaises(flow.FlowError):
            flow.figure(STA_LOG.replace("hold_slack_ns = -0.0123", ""), "hold_slack_ns")

    def test_infinite_slack_is_not_a_figure(self):
        with self.assertRaises(flow.FlowError):
            flow.figure("setup_slack_ns = INF\n", "setup_slack_ns")

    def test_slack_of_no_path(self):
        with self.assertRaises(flow.FlowError):
            flow.slack("setup_slack_ns = 100000000000000000000.0000\n", "setup_slack_ns")
        self.assertEqual(flow.slack(STA_LOG, "hold_slack_ns"), -0.0123)

    def test_route_violations(self):
        log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 0.\n"
        self.assertEqual(flow.route_violations(log), 0)

    def test_no_route_count(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_worse_slow_corner(self):
        slacks = {"slow_hot": {"setup": 4.2, "hold": 0.6}, "slow_cold": {"setup": 4.1, "hold": 0.7}}
        self.assertEqual(flow.worst_corner(slacks), {"setup": 4.1, "hold": 0.6})


if __name__ == "__main__":
    unittest.main()
