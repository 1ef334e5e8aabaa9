import io
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

from load import load

flow = load("flow/figures.py", "flow_figures")


def timing(setup, hold, cells=152, area="4815"):
    return (f"[INFO ORD-0030] Using 1 thread(s).\nworst slack max {setup}\nworst slack min {hold}\n"
            f"Startpoint: in[1]\ncells {cells}\nDesign area {area} um^2 48% utilization.\n")


ROUTE = ("[INFO DRT-0195] Start 0th optimization iteration.\n[INFO DRT-0199]   Number of violations = 69.\n"
         "[INFO DRT-0195] Start 1st optimization iteration.\n[INFO DRT-0199]   Number of violations = 0.\n")


class Slack(unittest.TestCase):
    def test_known_answer(self):
        found, setup, hold = flow.figures({"slow": timing("-0.1234", "0.0456"), "fast": timing("0.2500", "0.0310")}, ROUTE)
        self.assertEqual(found["setup_slack_ns"], -0.1234)
        self.assertEqual(found["hold_slack_ns"], 0.0310)
        self.assertEqual(setup, {"slow": -0.1234, "fast": 0.25})
        self.assertEqual(hold, {"slow": 0.0456, "fast": 0.031})

    def test_worst_in_both_orders(self):
        first = flow.figures({"slow": timing("0.3000", "0.0200"), "fast": timing("0.1000", "0.0800")}, ROUTE)[0]
        second = flow.figures({"slow": timing("0.1000", "0.0800"), "fast": timing("0.3000", "0.0200")}, ROUTE)[0]
        for found in (first, second):
            self.assertEqual(found["setup_slack_ns"], 0.1)
            self.assertEqual(found["hold_slack_ns"], 0.02)

    def test_negative_slacks_keep_their_sign(self):
        self.assertEqual(flow.worst({"slow": -0.05, "fast": -0.2}), -0.2)
        self.assertEqual(flow.worst({"slow": -0.2, "fast": -0.05}), -0.2)

    def test_exponent(self):
        self.assertEqual(flow.slack("worst slack max 1.5e-02\n", "max"), 0.015)

    def test_missing_line_fails(self):
        with self.assertRaises(ValueError):
            flow.slack("worst slack max 0.1000\n", "min")

    def test_garbled_line_fails(self):
        for text in ("worst slack max abc\n", "worst slack max INF\n", "worst slack max \n", "worst slack max 0.1 ns\n"):
            with self.assertRaises(ValueError, msg=text):
                flow.slack(text, "max")

    def test_repeated_line_fails(self):
        with self.assertRaises(ValueError):
            flow.slack("worst slack max 0.1000\nworst slack max 0.2000\n", "max")

    def test_no_corner_fails(self):
        with self.assertRaises(ValueError):
            flow.worst({})


class Routing(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow.route_violations(ROUTE), 0)
        self.assertEqual(flow.route_violations("Number of violations = 0.\nNumber of violations = 3.\n"), 3)

    def test_missing_count_fails(self):
        with self.assertRaises(ValueError):
            flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_garbled_count_fails(self):
        with self.assertRaises(ValueError):
            flow.route_violations("Number of violations = many.\n")


class Size(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.size(timing("0.1", "0.1", 152, "4815.2")), (152, 4815.2))

    def test_missing_area_fails(self):
        with self.assertRaises(ValueError):
            flow.size("cells 152\n")

    def test_missing_count_fails(self):
        with self.assertRaises(ValueError):
            flow.size("Design area 4815 um^2 48% utilization.\n")


class Command(unittest.TestCase):
    def test_printed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            slow, fast, route = (Path(folder) / name for name in ("slow.log", "fast.log", "route.log"))
            slow.write_text(timing("0.0400", "0.1200"))
            fast.write_text(timing("0.5100", "0.0600"))
            route.write_text(ROUTE)
            output = io.StringIO()
            with redirect_stdout(output):
                flow.main(slow, fast, route)
        lines = output.getvalue().splitlines()
        self.assertIn("setup_slack_ns = 0.0400", lines)
        self.assertIn("hold_slack_ns = 0.0600", lines)
        self.assertIn("route_violations = 0", lines)
        self.assertIn("cells = 152", lines)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                flow.main(Path(folder) / "slow.log", Path(folder) / "fast.log", Path(folder) / "route.log")


if __name__ == "__main__":
    unittest.main()
