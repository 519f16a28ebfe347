"""Tests of the figure reader."""
import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/figures"
spec = importlib.util.spec_from_file_location("figures", ROOT / "benches/figures.py")
fg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fg)


class Figures(unittest.TestCase):
    def setUp(self):
        self.f = fg.figures((CASES / "run.log").read_text())

    def test_values(self):
        self.assertEqual(self.f["t_eval_so_ns"], 14.7771)
        self.assertEqual(self.f["trip0"], 0.337471)
        self.assertEqual(self.f["q_errors"], 0.0)
        self.assertEqual(self.f["write_errors"], 2.0)
        self.assertEqual(self.f["i_col_strobe_na"], 0.535)

    def test_sign_and_spaces(self):
        self.assertEqual(self.f["e_sense_fj"], -47.5979697)

    def test_last_value_wins(self):
        self.assertEqual(self.f["read0_margin_mv"], 312.5)
        self.assertEqual(fg.figures("x = 1\nx = 2\n")["x"], 2.0)
        self.assertEqual(fg.figures("x = 2\nx = 1\n")["x"], 1.0)

    def test_lines_that_are_not_a_figure(self):
        # a value with text after it (a unit, ngspice's integration window) is not a figure
        for name in ("qsen2", "t_gate_ns", "vs0", "Total", "Note"):
            self.assertNotIn(name, self.f)

    def test_missing_figure_is_absent(self):
        self.assertNotIn("read1_margin_mv", self.f)
        self.assertEqual(fg.figures(""), {})

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            fg.figures((CASES / "garbled.log").read_text())
        for bad in ("x = -", "x = e", "x = 1e", "x = .", "x = 1-2"):
            with self.assertRaises(ValueError):
                fg.figures(bad)


if __name__ == "__main__":
    unittest.main()
