"""Tests of the energy map's branch sums against the block parts."""
import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/energy_map"
spec = importlib.util.spec_from_file_location("energy_map", ROOT / "tools/energy_map.py")
em = importlib.util.module_from_spec(spec)
spec.loader.exec_module(em)

BRANCHES = {"ctrl": ["xgo", "xarm"], "rowdec": ["xpre0", "xdrv10"], "coldec": ["xc2"],
            "wdrv": ["xw0", "xw1"], "sense": ["xc0", "xm0", "xl0"]}


def load(name):
    return em.parse((CASES / name).read_text())


class EnergyMap(unittest.TestCase):
    def test_parse(self):
        fig, rows = load("run.txt")
        self.assertEqual(len(rows), 2 * sum(len(v) for v in BRANCHES.values()))
        self.assertEqual(rows[("r0", "sense", "xl0")], 30.05)
        self.assertEqual(rows[("r1", "sense", "xc0")], 1.2)
        self.assertEqual(fig["e_coldec_r1_fj"], 7.6)
        self.assertEqual(em.incomplete(fig, rows, BRANCHES), "")

    def test_sums_agree(self):
        fig, rows = load("run.txt")
        for t in ("r0", "r1"):
            sums = {b: (total, part, good) for b, total, part, good in em.block_sums(rows, fig, t)}
            self.assertEqual(set(sums), set(em.BLOCKS))
            self.assertTrue(all(g for _, _, g in sums.values()))
        sums = {b: (total, part) for b, total, part, _ in em.block_sums(rows, fig, "r0")}
        self.assertAlmostEqual(sums["sense"][0], 3.10 + 2.40 + 30.05, places=9)
        self.assertAlmostEqual(sums["ctrl"][0], 21.40 + 9.85, places=9)
        self.assertAlmostEqual(sums["rowdec"][1], (6.25 + 11.30) * 1.003, places=4)

    def test_two_percent_off_fails(self):
        fig, rows = load("run_sense_off_2pct.txt")
        bad = [b for b, _, _, good in em.block_sums(rows, fig, "r0") if not good]
        self.assertEqual(bad, ["sense"])
        self.assertTrue(all(g for *_, g in em.block_sums(rows, fig, "r1")))

    def test_one_branch_counted_twice_fails(self):
        # the parts are per read: read 1's branches against read 0's parts do not add up
        fig, rows = load("run.txt")
        swapped = {("r0", b, i): v for (t, b, i), v in rows.items() if t == "r1"}
        bad = [b for b, _, _, good in em.block_sums(swapped, fig, "r0") if not good]
        self.assertIn("sense", bad)

    def test_larger_read_both_orders(self):
        self.assertEqual(em.larger_read({"e_all_r0_fj": 120.0, "e_all_r1_fj": 95.0}), "r0")
        self.assertEqual(em.larger_read({"e_all_r0_fj": 95.0, "e_all_r1_fj": 120.0}), "r1")
        fig, _ = load("run.txt")
        self.assertEqual(em.larger_read(fig), "r0")

    def test_missing_branch_or_part_fails(self):
        fig, rows = load("run.txt")
        del rows[("r1", "wdrv", "xw1")]
        self.assertIn("gave 19 of 20 branch figures", em.incomplete(fig, rows, BRANCHES))
        fig, rows = load("run.txt")
        del fig["e_sense_r1_fj"]
        self.assertIn("e_sense_r1_fj", em.incomplete(fig, rows, BRANCHES))

    def test_garbled_line_fails(self):
        text = (CASES / "run.txt").read_text().replace("map r0 sense xm0 = 2.400000e+00",
                                                       "map r0 sense xm0 = 2.4.0")
        with self.assertRaises(ValueError):
            em.parse(text)


if __name__ == "__main__":
    unittest.main()
