"""Tests of the setup and hold bisection on fake trials."""
import importlib.util
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("setuphold", ROOT / "benches/setuphold.py")
sh = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sh)

NS = 1e-9
RES = sh.RES


class Sim:
    def close(self):
        return 0


def corner(work):
    """A Corner with no simulator: brackets 8 ns before and 4 ns after the edge at 12 ns."""
    c = sh.Corner.__new__(sh.Corner)
    c.vdd, c.x_new, c.x_old, c.tclk, c.tstop = 0.6, 8 * NS, 4 * NS, 12 * NS, 40 * NS
    c.work, c.sims, c.trials = Path(work), [], 0
    c.lock = mock.MagicMock()
    c.deck = lambda *a, **k: None
    c.spawn = lambda deck, log: Sim()
    c.nodeset_lines = lambda w: []

    def run_trial(sim, name, state, changes, tclk, tstop, tmax, keep_all=False):
        if keep_all:
            (c.work / f"{name}.raw").write_text("")
        return {"x": {p: tclk - t for p, t in changes.items()}, "state": dict(state)}
    c.run_trial = run_trial
    return c


def bisect(edges, skew=0.0, crossings=1, both=False):
    """Runs one round whose lanes have known edges {(pin, dir): (setup, hold)}: a trial at x acts on
    the new value if x >= setup, on the old one if x <= -hold. The pin crosses VDD/2 skew after its
    change time. Returns the round's lanes."""
    with tempfile.TemporaryDirectory() as work:
        c = corner(work)
        lanes = list(edges)
        dirs = dict(lanes)

        def observe(w, vdd, tstop):
            return {"t_edge": c.tclk, "w": w,
                    "pin_t": {p: [c.tclk - w["x"].get(p, 0) + skew] * crossings for p in sh.PINS}}

        def acts_on(o, vdd, state, lane, active):
            x, s0 = o["w"]["x"][lane], o["w"]["state"]
            setup, hold = edges[(lane, dirs[lane])]
            if both:
                return True
            return x >= setup if state[lane] != s0[lane] else x <= -hold

        with mock.patch.object(sh, "observe", observe), mock.patch.object(sh, "acts_on", acts_on):
            _, _, lane = c.round("T", {"ce": 1, "we": 1}, lanes)
        return lane


def as_rows(lane, group):
    return [{"group": group, "setup_ns": L["setup"] / NS, "hold_ns": L["hold"] / NS} for L in lane.values()]


class Bisection(unittest.TestCase):
    def test_known_edges_both_values(self):
        # rising A1: setup 3.2 ns, hold 0.4 ns; falling A0: setup 2.7 ns, hold -1.0 ns
        lane = bisect({("a1", "rise"): (3.2 * NS, 0.4 * NS), ("a0", "fall"): (2.7 * NS, -1.0 * NS)})
        a1, a0 = lane["a1"], lane["a0"]
        for L, s, h in ((a1, 3.2, 0.4), (a0, 2.7, -1.0)):
            self.assertGreaterEqual(L["setup"], s * NS - 1e-15)
            self.assertLessEqual(L["setup"], s * NS + RES + 1e-15)
            self.assertGreaterEqual(L["hold"], h * NS - 1e-15)
            self.assertLessEqual(L["hold"], h * NS + RES + 1e-15)
            self.assertLessEqual(L["b_s"] - L["a_s"], RES + 1e-15)
            self.assertLessEqual(L["b_o"] - L["a_o"], RES + 1e-15)
        self.assertEqual((a1["old"], a1["new"], a0["old"], a0["new"]), (0, 1, 1, 0))

    def test_pin_to_pin_times(self):
        # the figures are the measured pin-to-pin times at the boundary trials, not the change times
        lane = bisect({("a1", "rise"): (3.2 * NS, 0.4 * NS)}, skew=0.3 * NS)
        self.assertAlmostEqual(lane["a1"]["setup"] / NS, lane["a1"]["b_s"] / NS - 0.3, places=9)
        self.assertAlmostEqual(lane["a1"]["hold"] / NS, -lane["a1"]["a_o"] / NS + 0.3, places=9)
        self.assertGreater(lane["a1"]["setup"], 2.9 * NS - 1e-15)
        self.assertLess(lane["a1"]["setup"], 2.95 * NS + 1e-15)

    def test_worst_in_both_orders(self):
        lane = bisect({("a1", "rise"): (3.2 * NS, 0.4 * NS), ("a0", "fall"): (2.7 * NS, 0.9 * NS)})
        a = as_rows(lane, "a")
        rest = [{"group": g, "setup_ns": 0.1, "hold_ns": 0.1} for g in ("d", "ce", "we")]
        for rows in (a + rest, list(reversed(a)) + rest):
            f = sh.worst(rows)
            self.assertGreaterEqual(f["setup_a_ns"], 3.2 - 1e-6)
            self.assertLessEqual(f["setup_a_ns"], 3.25 + 1e-6)
            self.assertGreaterEqual(f["hold_a_ns"], 0.9 - 1e-6)
            self.assertLessEqual(f["hold_a_ns"], 0.95 + 1e-6)
            self.assertEqual(f["setup_ns"], f["setup_a_ns"])
            self.assertEqual(f["hold_ns"], f["hold_a_ns"])
        # a group whose worst is in another group
        rows = a + [{"group": "d", "setup_ns": 5.0, "hold_ns": -2.0},
                    {"group": "ce", "setup_ns": 0.1, "hold_ns": 1.5}, {"group": "we", "setup_ns": 0, "hold_ns": 0}]
        for r in (rows, list(reversed(rows))):
            f = sh.worst(r)
            self.assertEqual((f["setup_ns"], f["hold_ns"]), (5.0, 1.5))

    def test_missing_group_fails(self):
        with self.assertRaises(sh.BenchError):
            sh.worst([{"group": g, "setup_ns": 1.0, "hold_ns": 1.0} for g in ("a", "d", "ce")])

    def test_bracket_not_holding_fails(self):
        with self.assertRaisesRegex(sh.BenchError, "bracket"):
            bisect({("a1", "rise"): (9.0 * NS, 0.4 * NS)})      # setup beyond the early end
        with self.assertRaisesRegex(sh.BenchError, "bracket"):
            bisect({("a1", "rise"): (3.2 * NS, 5.0 * NS)})      # hold beyond the late end

    def test_garbled_trials_fail(self):
        with self.assertRaisesRegex(sh.BenchError, "both"):
            bisect({("a1", "rise"): (3.2 * NS, 0.4 * NS)}, both=True)
        with self.assertRaisesRegex(sh.BenchError, "crossed"):
            bisect({("a1", "rise"): (3.2 * NS, 0.4 * NS)}, crossings=2)
        with self.assertRaisesRegex(sh.BenchError, "crossed"):
            bisect({("a1", "rise"): (3.2 * NS, 0.4 * NS)}, crossings=0)


if __name__ == "__main__":
    unittest.main()
