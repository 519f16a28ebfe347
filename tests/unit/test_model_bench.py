"""test_model_bench.py: the model bench's figures, table and access error"""
import io
import json
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402
import table  # noqa: E402
from figures import figures  # noqa: E402


def case(name):
    return figures((CASES / name).read_text())


class BuiltRow(unittest.TestCase):
    def test_fields_from_the_printed_figures(self):
        row = model.built_row(case("readmc.log"), case("macro.log"))
        want = {"t_cell": 3.8155, "r_replica": 1.65003, "t_sae_q": 1.7659, "e_rd_sense": 53.9486,
                "i_leak_sense_ua": 0.0024711}
        self.assertEqual(set(row), set(want))
        for k, v in want.items():
            self.assertAlmostEqual(row[k], v, delta=1e-9 * v, msg=k)

    def test_wrong_bits_fail(self):
        mc = case("readmc.log")
        mc["q_errors"] = 1.0
        with self.assertRaises(model.FigureError):
            model.built_row(mc, case("macro.log"))
        deck = case("macro.log")
        deck["bit_errors"] = 2.0
        with self.assertRaises(model.FigureError):
            model.built_row(case("readmc.log"), deck)

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(model.FigureError):
            model.built_row(case("garbled.log"), case("macro.log"))
        deck = case("macro.log")
        del deck["i_leak_sense_ua"]
        with self.assertRaises(model.FigureError):
            model.built_row(case("readmc.log"), deck)
        mc = case("readmc.log")
        mc["t_eval_so_ns"] = float("nan")
        with self.assertRaises(model.FigureError):
            model.built_row(mc, case("macro.log"))
        with self.assertRaises(model.FigureError):
            model.built_row({}, {})


class CtrlRow(unittest.TestCase):
    def test_fields_and_units(self):
        row = model.ctrl_row(case("ctrl.log"))
        self.assertAlmostEqual(row["t_clk_eval"], 2.604, delta=1e-9)
        self.assertAlmostEqual(row["t_rdone_end"], 22.433, delta=1e-9)
        self.assertAlmostEqual(row["e_wr_wdrv"], 165.122, delta=1e-9)
        self.assertAlmostEqual(row["e_rd_pins"], 5.94477, delta=1e-9)
        # nA printed, uA in the table
        self.assertAlmostEqual(row["i_leak_periph_ua"], 4.0137e-3, delta=1e-12)
        self.assertAlmostEqual(row["i_leak_row_ua"], 0.155632e-3, delta=1e-12)
        # the read's and the write's parts are not swapped
        self.assertAlmostEqual(row["e_rd_ctrl"], 62.7895, delta=1e-9)
        self.assertAlmostEqual(row["e_wr_ctrl"], 70.2993, delta=1e-9)

    def test_errors_or_missing_figure_fail(self):
        f = case("ctrl.log")
        f["errors"] = 1.0
        with self.assertRaises(model.FigureError):
            model.ctrl_row(f)
        f = case("ctrl.log")
        del f["e_wr_row_fj"]
        with self.assertRaises(model.FigureError):
            model.ctrl_row(f)
        with self.assertRaises(model.FigureError):
            model.ctrl_row(case("garbled.log"))


class AccessError(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(model.access_error_pct(12.0, 10.0), 20.0, places=9)
        self.assertAlmostEqual(model.access_error_pct(8.0, 10.0), 20.0, places=9)
        # against the transistors, not the model: swapped arguments give another figure
        self.assertAlmostEqual(model.access_error_pct(10.0, 12.0), 100.0 / 6.0, places=9)
        self.assertAlmostEqual(model.access_error_pct(11.4300, 10.892), 4.9394, places=3)
        # a model twice as slow
        self.assertAlmostEqual(model.access_error_pct(21.784, 10.892), 100.0, places=9)

    def test_bad_times_fail(self):
        for tm, tt in ((10.0, 0.0), (0.0, 10.0), (10.0, -1.0), (float("nan"), 10.0)):
            with self.assertRaises(model.FigureError):
                model.access_error_pct(tm, tt)


class Tolerance(unittest.TestCase):
    def test_both_orders(self):
        for a, b in ((1.0, 1.03), (1.03, 1.0)):
            self.assertFalse(model.within("e_rd_ctrl", a, b))
        for a, b in ((1.0, 1.019), (1.019, 1.0)):
            self.assertTrue(model.within("e_rd_ctrl", a, b))
        for a, b in ((5.0, 5.06), (5.06, 5.0)):
            self.assertFalse(model.within("t_rdone_end", a, b))
        for a, b in ((5.0, 5.04), (5.04, 5.0)):
            self.assertTrue(model.within("t_rdone_end", a, b))
        # a sign slip in a figure near zero
        self.assertFalse(model.within("t_hold", 0.03, -0.03))
        self.assertFalse(model.within("i_leak_row_ua", 1e-4, -1e-4))

    def test_differences(self):
        committed = {"t_cell": 3.8155, "e_rd_sense": 53.9, "i_leak_sense_ua": 0.0024}
        built = {"t_cell": 3.9, "e_rd_sense": 54.0, "i_leak_sense_ua": 0.0048}
        bad = model.differences(committed, built, ["t_cell", "e_rd_sense", "i_leak_sense_ua"])
        self.assertEqual([n for n, _, _ in bad], ["t_cell", "i_leak_sense_ua"])
        self.assertEqual(model.differences(built, committed, ["e_rd_sense"]), [])
        with self.assertRaises(model.FigureError):
            model.differences(committed, {"t_cell": 1.0}, ["t_cell", "e_rd_sense"])


def full_row(**over):
    r = {n: 1.0 for n in table.NAMES}
    r.update(over)
    return r


class Derived(unittest.TestCase):
    def test_times(self):
        r = full_row(t_clk_eval=10.0, r_replica=1.5, t_cell=20.0, t_rdone_sae=3.0, t_sae_q=7.0,
                     t_rdone_wlf=19.0, t_rdone_end=120.0)
        d = table.derived(r)
        self.assertAlmostEqual(d["t_strobe"], 40.0)
        self.assertAlmostEqual(d["t_access"], 50.0)
        self.assertAlmostEqual(d["t_write"], 59.0)
        self.assertAlmostEqual(d["t_cycle"], 160.0)

    def test_energy_and_leakage(self):
        r = full_row(vdd_v=0.5, e_rd_ctrl=10.0, e_rd_rowdec=20.0, e_rd_coldec=30.0, e_rd_wdrv=1.0,
                     e_rd_pins=2.0, e_rd_sense=50.0, e_wr_ctrl=11.0, e_wr_rowdec=21.0, e_wr_coldec=31.0,
                     e_wr_wdrv=100.0, e_wr_pins=3.0, e_wr_rep=7.0, e_wr_row=4.0, e_idle_periph=2.5,
                     i_leak_periph_ua=0.01, i_leak_row_ua=0.003, i_leak_sense_ua=0.02)
        d = table.derived(r)
        # uA x V x ns = fJ: the array's 16 x 0.003 uA at 0.5 V over 200 ns is 4.8 fJ
        self.assertAlmostEqual(d["i_leak_ua"], 0.01 + 0.048 + 0.02)
        self.assertAlmostEqual(d["e_read"], 113.0 + 4.8)
        self.assertAlmostEqual(d["e_write"], 166.0 + 7.0 + 2.0 + 4.0 + 4.5)
        self.assertAlmostEqual(d["e_idle"], 2.5 + 4.8 + 2.0)
        e = table.parts(r)
        self.assertAlmostEqual(e["read"]["array"], 4.8)
        self.assertAlmostEqual(e["write"]["array"], 8.5)
        self.assertAlmostEqual(e["write"]["sense"], 9.0)
        self.assertAlmostEqual(e["read"]["sense"], 50.0)


class Collect(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        run, sh = self.tmp / "model", self.tmp / "setuphold"
        built = model.built_row(case("readmc.log"), case("macro.log"))
        for i, c in enumerate(table.CORNERS):
            d = run / "spec" / "model" / c
            d.mkdir(parents=True)
            row = dict(built, vdd_v=0.6, temp_c=27.0, t_cell=1.0 + i)
            (d / "model_row.json").write_text(json.dumps({c: row}))
            d = run / "spec" / "ctrl" / c
            d.mkdir(parents=True)
            shutil.copy(CASES / "ctrl.log", d / "run.log")
            d = sh / "spec" / "setuphold" / c
            d.mkdir(parents=True)
            doc = json.loads((CASES / "setuphold.json").read_text())
            doc["figures"]["setup_ns"] += i
            (d / "setuphold.json").write_text(json.dumps(doc))
        self.run_dir, self.sh_dir, self.out = run, sh, self.tmp / "table.svh"

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_table_from_the_runs(self):
        with redirect_stderr(io.StringIO()), io.StringIO() as so:
            sys_stdout, sys.stdout = sys.stdout, so
            try:
                model.collect(self.run_dir, self.sh_dir, self.out)
            finally:
                sys.stdout = sys_stdout
        rows = table.read(self.out)
        self.assertEqual(list(rows), table.CORNERS)
        for i, c in enumerate(table.CORNERS):
            self.assertAlmostEqual(rows[c]["t_cell"], 1.0 + i)
            self.assertAlmostEqual(rows[c]["t_setup"], 4.22725 + i, places=5)
            self.assertAlmostEqual(rows[c]["t_hold"], 1.44723, places=5)
            self.assertAlmostEqual(rows[c]["t_rdone_end"], 22.433, places=5)
            self.assertAlmostEqual(rows[c]["i_leak_row_ua"], 0.155632e-3, delta=1e-9)
        head = self.out.read_text().splitlines()[1]
        self.assertIn(str(self.run_dir), head)
        self.assertIn(str(self.sh_dir), head)

    def test_a_missing_run_fails(self):
        for victim in (self.run_dir / "spec" / "ctrl" / "ff_hot" / "run.log",
                       self.sh_dir / "spec" / "setuphold" / "sf_cold" / "setuphold.json",
                       self.run_dir / "spec" / "model" / "tt" / "model_row.json"):
            saved = victim.read_bytes()
            victim.unlink()
            with redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as cm:
                model.collect(self.run_dir, self.sh_dir, self.out)
            self.assertNotEqual(cm.exception.code, 0)
            self.assertFalse(self.out.exists())
            victim.write_bytes(saved)

    def test_a_garbled_run_fails(self):
        log = self.run_dir / "spec" / "ctrl" / "fs_hot" / "run.log"
        log.write_text((CASES / "garbled.log").read_text())
        with redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as cm:
            model.collect(self.run_dir, self.sh_dir, self.out)
        self.assertNotEqual(cm.exception.code, 0)
        j = self.sh_dir / "spec" / "setuphold" / "tt" / "setuphold.json"
        j.write_text('{"figures": {"setup_ns": 4.2}}')
        log.write_text((CASES / "ctrl.log").read_text())
        with redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            model.collect(self.run_dir, self.sh_dir, self.out)


class TableFile(unittest.TestCase):
    def test_round_trip_and_a_missing_field(self):
        tmp = Path(tempfile.mkdtemp())
        try:
            rows = {c: full_row(t_cell=1.0 + i, i_leak_row_ua=1.5e-7) for i, c in enumerate(table.CORNERS)}
            table.write(tmp / "t.svh", rows, "a test")
            back = table.read(tmp / "t.svh")
            for c in table.CORNERS:
                for n in table.NAMES:
                    self.assertTrue(math.isclose(back[c][n], rows[c][n], rel_tol=1e-5), (c, n))
            text = (tmp / "t.svh").read_text().replace("e_wr_row = ", "e_wr_rowx = ")
            (tmp / "t.svh").write_text(text)
            with self.assertRaises(SystemExit):
                table.read(tmp / "t.svh")
            del rows["ff_hot"]
            with self.assertRaises(SystemExit):
                table.write(tmp / "u.svh", rows)
        finally:
            shutil.rmtree(tmp)


if __name__ == "__main__":
    unittest.main()
