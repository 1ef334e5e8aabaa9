import unittest

from load import load

logic = load("bench/logic.py", "logic_bench")


class ReadFigures(unittest.TestCase):
    def test_known_answer(self):
        text = "case clean at 1700 ps: good_a 32, good_b 32\nfailures = 3\nreset_unknowns = 2\n"
        self.assertEqual(logic.read_figures(text), {"failures": 3, "reset_unknowns": 2})

    def test_other_lines_are_ignored(self):
        text = "period = 1700\nfailures = 0\nreset_unknowns = 0\nbench/logic_tb.sv:275: $finish called\n"
        self.assertEqual(logic.read_figures(text), {"failures": 0, "reset_unknowns": 0})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            logic.read_figures("failures = 0\n")
        with self.assertRaises(ValueError):
            logic.read_figures("")

    def test_garbled_figure_fails(self):
        for value in ("x", "-1", "2.5", ""):
            with self.assertRaises(ValueError, msg=value):
                logic.read_figures(f"failures = {value}\nreset_unknowns = 0\n")

    def test_repeated_figure_fails(self):
        with self.assertRaises(ValueError):
            logic.read_figures("failures = 0\nreset_unknowns = 0\nfailures = 0\n")


class Total(unittest.TestCase):
    def test_known_answer(self):
        runs = [{"failures": 1, "reset_unknowns": 0}, {"failures": 2, "reset_unknowns": 5},
                {"failures": 0, "reset_unknowns": 1}]
        self.assertEqual(logic.total(runs), {"failures": 3, "reset_unknowns": 6})

    def test_order_does_not_matter(self):
        runs = [{"failures": 4, "reset_unknowns": 0}, {"failures": 0, "reset_unknowns": 7}]
        self.assertEqual(logic.total(runs), logic.total(runs[::-1]))

    def test_no_run_fails(self):
        with self.assertRaises(ValueError):
            logic.total([])


if __name__ == "__main__":
    unittest.main()
