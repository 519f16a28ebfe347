"""Tests of the bench-minute count from run folders."""
import contextlib
import importlib.util
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("bench_minutes", ROOT / "tools/bench_minutes.py")
bm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bm)

T0 = 1_700_000_000


def run_folder(spec, bench, run, files):
    """A run folder whose files {name: seconds after T0} carry those modification times."""
    d = spec / bench / run
    d.mkdir(parents=True)
    for name, t in files.items():
        (d / name).write_text("")
        os.utime(d / name, (T0 + t, T0 + t))


def report(spec, *flags):
    out = io.StringIO()
    argv = sys.argv
    sys.argv = ["bench_minutes.py", *flags, str(spec)]
    try:
        with contextlib.redirect_stdout(out):
            bm.main()
    finally:
        sys.argv = argv
    return out.getvalue()


class BenchMinutes(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.spec = Path(self.tmp.name) / "spec"

    def tearDown(self):
        self.tmp.cleanup()

    def test_known_spans(self):
        # readmc: 60 s and 180 s (4.0 bench-minutes); model: a command bench whose post log ends it,
        # 600 s from its command line (10.0)
        run_folder(self.spec, "readmc", "ss_cold_sample_1", {"run.log.cmd": 0, "run.log": 60})
        run_folder(self.spec, "readmc", "ss_cold_sample_2", {"run.log.cmd": 30, "run.log": 210})
        run_folder(self.spec, "model", "tt", {"command.log.cmd": 100, "command.log": 500, "post.log": 700})
        spans = bm.bench_spans(self.spec)
        self.assertEqual(sorted(spans), ["model", "readmc"])
        self.assertEqual(sorted(e - s for s, e in spans["readmc"]), [60, 180])
        self.assertEqual([e - s for s, e in spans["model"]], [600])
        text = report(self.spec)
        lines = {ln.split()[0]: ln.split() for ln in text.splitlines()}
        self.assertEqual(lines["readmc"][1:4], ["2", "4.0", "3.0"])
        self.assertEqual(lines["model"][1:4], ["1", "10.0", "10.0"])
        self.assertIn("total 14.0 bench-minutes over 11.7 minutes of runs", text)
        # the larger bench first
        self.assertLess(text.index("\nmodel"), text.index("\nreadmc"))

    def test_ratio_to_func(self):
        # func: two runs of 600 s (20.0 bench-minutes); readmc 240 s (4.0): ratio 24 / 20 = 1.2,
        # not its inverse nor readmc's share
        run_folder(self.spec, "func", "tt", {"run.log.cmd": 0, "run.log": 600})
        run_folder(self.spec, "func", "ss_cold", {"run.log.cmd": 60, "run.log": 660})
        run_folder(self.spec, "readmc", "ss_cold_sample_1", {"run.log.cmd": 0, "run.log": 240})
        self.assertAlmostEqual(bm.ratio(bm.bench_spans(self.spec)), 1.2)
        text = report(self.spec, "--ratio")
        self.assertIn("ratio 1.20 of the function row's own runs (func: 2 runs, 20.0 bench-minutes)", text)
        self.assertNotIn("ratio", report(self.spec))

    def test_ratio_without_func_fails(self):
        run_folder(self.spec, "readmc", "ss_cold_sample_1", {"run.log.cmd": 0, "run.log": 240})
        with self.assertRaises(SystemExit):
            report(self.spec, "--ratio")

    def test_longest_in_both_orders(self):
        for first, second in ((120, 300), (300, 120)):
            spec = Path(self.tmp.name) / f"spec{first}"
            run_folder(spec, "writemc", "a", {"run.log.cmd": 0, "run.log": first})
            run_folder(spec, "writemc", "b", {"run.log.cmd": 0, "run.log": second})
            row = [ln.split() for ln in report(spec).splitlines() if ln.startswith("writemc")][0]
            self.assertEqual(row[1:4], ["2", "7.0", "5.0"])

    def test_folder_without_log_fails(self):
        run_folder(self.spec, "readmc", "ok", {"run.log.cmd": 0, "run.log": 60})
        run_folder(self.spec, "readmc", "cut", {"run.log.cmd": 0})
        with self.assertRaises(SystemExit):
            bm.bench_spans(self.spec)

    def test_folder_without_command_line_fails(self):
        run_folder(self.spec, "readmc", "nocmd", {"run.log": 60})
        with self.assertRaises(SystemExit):
            bm.bench_spans(self.spec)

    def test_no_runs_fails(self):
        self.spec.mkdir()
        with self.assertRaises(SystemExit):
            bm.bench_spans(self.spec)
        with self.assertRaises(SystemExit):
            bm.bench_spans(Path(self.tmp.name) / "absent")


if __name__ == "__main__":
    unittest.main()
