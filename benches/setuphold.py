#!/usr/bin/env python3
"""Setup and hold of tomxp's pins against the rising CLK edge, by bisection (a signoff command bench).

    python3 benches/setuphold.py        (run by signoff once for each corner; see below to run by hand)

Design review finding R10: the self-test controller launches A, D, CE and WE on the falling edge,
and the model checks them against the macro's setup and hold at each corner. This bench finds them
on the transistors: the control block with the row and column decoders and write drivers, built as
the ctrl bench builds them (deck template benches/setuphold.sp), simulated through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST. Every trial is one cycle from idle: CLK low, every pin at its old value and
settled, one change of each pin under test, one rising CLK edge, then the whole cycle with CLK high.

Judging a cycle (as the ctrl bench judges one; VDD/2, 10 % and 90 % of VDD):
  - one RWLEN and one EVAL pulse, one SAE pulse in a read and none in a write, one WLEN pulse in a
    write and none in a read (rising crossings of VDD/2 over the whole trial), and all four low
    again at the end of the window (the cycle is over);
  - at RDONE's rise: the addressed RWL (and WL in a write) above 90 %, every other RWL and WL below
    10 %; the four RBL of the addressed column position above 90 % in a read (the addressed WSEL in
    a write), every other RBL and WSEL below 10 %; RRBL above 90 %; in a write each DIN bit at its
    data value (90 % / 10 %);
  - no wrong RWL, WL, RBL or WSEL line rising through VDD/2 from the CLK edge to the end (a late
    address that the latch still passes can glitch a wrong row once RWLEN is up: a setup failure);
  - at EVAL's rise, where the access starts (reads release the SBL of a column whose RBL is up,
    writes raise WL a gate later): the addressed RBL (read) or WSEL (write) lines above VDD/2 and
    every other one below, and each DIN bit on its data value's side of VDD/2. A column address
    that changes after the edge still reaches the right RBL before RDONE; this check is what makes
    the RBL rise part of the setup time, as the changed plan (section 2) says it is.
  A CE = 0 cycle must show no RWLEN, EVAL, SAE or WLEN pulse and no line (RWL, WL, RBL, WSEL,
  RRBL) rising through VDD/2 after the edge; lines up from the low phase may fall.

Setup of a pin: the latest change before the edge (x, positive before it) for which the cycle acts on
the new value; hold: the earliest change after the edge (h = -x) for which it acts on the old value.
Both are searched in the same trials: a trial at x tells both whether the cycle acted on the new
value and whether it acted on the old one (neither, inside the window), so one bisection on x narrows
both until they part. Both data values (the pin rising and falling) are searched, each as its own
lane. The bracket is [-K_HOLD * d, K_SETUP * d] with d the corner's CLK-to-EVAL delay from a
calibration read; its ends are checked first (new value at the early end, old value at the late end,
for every lane), else the run fails. Bisection stops when both intervals are at most RES wide; the
figures are the pin-to-pin times (pin and CLK after their tb_buf drivers, at VDD/2) measured in the
trial that passed at the boundary: setup_ns = t(CLK) - t(pin), hold_ns = t(pin) - t(CLK), negative
values printed as they are.

Several lanes share a trial where their outcomes can be told apart: one column-address bit, one
row-address bit and (in writes) the four data bits, each changing at its own time and each judged on
its own lines only: a lane judges its own class of lines (row lines for A5..A2, column lines for
A1..A0, its DIN bit for D) on its own bit and the steady pins, and every class in which nothing
changes; a wrong row or column position is charged to the bits in which it differs. Two bits of one
decoder are never in one trial: the old row's select falls with whichever bit arrives first, so one
bit's outcome hung on the other's change time (with A4 in the same trials, A5's row setup at tt
scattered from 0.2 to 0.8 ns over four solver settings, where lone row bits agreed within 0.05 ns). CE and WE change the whole cycle, so each of their lanes has its own round (CE in a read).
Rounds (see ROUNDS): W0..W3 writes, each one of A1/A0 rising or falling, one of A5/A4 and the four
data bits; R0..R3 reads, one of A1/A0 and one of A3/A2; WE_r, WE_f, CE_r, CE_f. Steady pins sit at
address 42 (row 10, position 2) and data 0101.
The rounds run as ngspice pipe processes, at most two at once (WORKERS). In each round, a first
process runs the early bracket trial from a full operating point, whose settled state then becomes a
.nodeset for a second process that runs the rest: its operating points take a few iterations.

Prints (name = number): setup_a_ns, hold_a_ns, setup_d_ns, hold_d_ns, setup_ce_ns, hold_ce_ns,
setup_we_ns, hold_we_ns (each the worst of its bits, both data values and, for A, reads and writes),
setup_ns and hold_ns (the worst of all), resolution_ns, trials (transients run, all rounds and the
calibration) and steps_max (the most bisection trials of one lane, bracket checks not counted).
Writes $SIGNOFF_DIR/setuphold.json with every lane's figures for the model. Exits 1 on an ngspice
error, a figure that cannot be measured or a bracket that does not hold.

By hand (outside signoff), with the header and netlist of an earlier signoff run:
    SIGNOFF_HEADER=.../header.spice SIGNOFF_NETLIST=.../cells.spice SIGNOFF_DIR=build/setuphold/x \
    SIGNOFF_VDD=0.6 SIGNOFF_CORNER=tt python3 benches/setuphold.py
"""
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "setuphold.sp"

RES = 0.05e-9        # s, bisection resolution on the change time (both intervals)
K_SETUP = 4.0        # early bracket end, in CLK-to-EVAL delays before the edge
K_HOLD = 2.0         # late bracket end, in CLK-to-EVAL delays after the edge
LEAD = 2e-9          # s, from the earliest change (early bracket end) back to t = 0
WINDOW = 1.2         # trial window after the edge, in calibrated cycle lengths (plus 2 ns)
TMAX = 0.5e-9        # s, the transient's step limit (as the ctrl bench)
TCAL_END = 60e-9     # s, first calibration window after its edge; doubled until the cycle ends
TCAL_DOUBLINGS = 4   # at most 60 * 2^4 = 960 ns
# reltol as the ctrl bench: at 1e-3 the row-address setup moved by up to 0.2 ns against a run at
# 1e-4 with a 0.1 ns step limit; at 1e-4 every figure of the test rounds was within 0.05 ns of it
# (tt, rounds W0 and R0), and a 2 ns step limit changed nothing but cost the same
OPTIONS = "reltol=1e-4"
WORKERS = 2          # ngspice processes at once
MAX_TRIALS = 60      # per round: bisection halves an interval per trial, so this is never reached

PINS = ["ce", "we", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0"]
ROW_PINS = ["a5", "a4", "a3", "a2"]      # row = A5..A2
COL_PINS = ["a1", "a0"]                  # column position = A1..A0
DAT_PINS = ["d3", "d2", "d1", "d0"]
GROUP = {p: ("a" if p[0] == "a" else "d" if p[0] == "d" else p) for p in PINS}

BASE = {"ce": 1, "we": 0, "a5": 1, "a4": 0, "a3": 1, "a2": 0, "a1": 1, "a0": 0,
        "d3": 0, "d2": 1, "d1": 0, "d0": 1}   # address 42 (row 10, position 2), data 0101


COL_LANES = [("a1", "rise"), ("a1", "fall"), ("a0", "rise"), ("a0", "fall")]
ROW_LANES = [("a5", "rise"), ("a5", "fall"), ("a4", "rise"), ("a4", "fall"),
             ("a3", "rise"), ("a3", "fall"), ("a2", "rise"), ("a2", "fall")]
DAT_LANES = [[("d3", "rise"), ("d2", "fall"), ("d1", "rise"), ("d0", "fall")],
             [("d3", "fall"), ("d2", "rise"), ("d1", "fall"), ("d0", "rise")]]
ROUNDS = ([(f"W{k}", {"ce": 1, "we": 1}, [COL_LANES[k], ROW_LANES[k]] + DAT_LANES[k % 2])
           for k in range(4)]
          + [(f"R{k}", {"ce": 1, "we": 0}, [COL_LANES[k], ROW_LANES[4 + k]]) for k in range(4)]
          + [("WE_r", {"ce": 1}, [("we", "rise")]), ("WE_f", {"ce": 1}, [("we", "fall")]),
             ("CE_r", {"we": 0}, [("ce", "rise")]), ("CE_f", {"we": 0}, [("ce", "fall")])])

VECS = (["clk", "rdone", "eval", "sae", "rwlen", "wlen", "rrbl"] + PINS
        + [f"din{j}" for j in range(4)] + [f"wsel{j}" for j in range(4)]
        + [f"rwl{i}" for i in range(16)] + [f"wl{i}" for i in range(16)]
        + [f"rbl{i}" for i in range(16)])

RWL = [f"rwl{i}" for i in range(16)]
WL = [f"wl{i}" for i in range(16)]
RBL = [f"rbl{i}" for i in range(16)]
WSEL = [f"wsel{j}" for j in range(4)]
LINES = RWL + WL + RBL + WSEL + [f"din{j}" for j in range(4)]

ERROR_RE = re.compile(r"error|too small|singular|abort|non-increasing|can't|cannot|not found|"
                      r"unknown|no such|failed", re.IGNORECASE)


class BenchError(Exception):
    pass


def fail(msg):
    raise BenchError(msg)


# ---------------------------------------------------------------------------------------------
# ngspice: a pipe process per deck; raw files read with numpy

def read_raw(path):
    """ngspice binary raw file of one real plot -> {lower-case name: array}."""
    data = Path(path).read_bytes()
    i = data.find(b"Binary:\n")
    if i < 0:
        fail(f"{path}: not a binary raw file")
    nv = npt = None
    names, invars = [], False
    for line in data[:i].decode("latin-1").splitlines():
        if line.startswith("No. Variables:"):
            nv = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npt = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            invars = True
        elif invars and line.strip():
            names.append(line.split()[1].lower())
    if nv is None or npt is None or len(names) != nv or npt < 2:
        fail(f"{path}: unreadable raw header")
    arr = np.frombuffer(data[i + 8:], dtype="<f8", count=nv * npt).reshape(npt, nv)
    out = {}
    for k, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        out[m.group(1) if m else n] = arr[:, k]
    return out


class Spice:
    """One ngspice process in pipe mode: commands in, output read up to an echoed tag."""

    def __init__(self, deck, workdir, log):
        self.log = log
        self.n = 0
        self.iters = None
        self.p = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  bufsize=1)
        self.cmd("set num_threads=1")

    def cmd(self, text):
        self.n += 1
        tag = f"@@done{self.n}"
        self.p.stdin.write(text + f"\necho {tag}\n")
        self.p.stdin.flush()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.log.write("".join(out))
                fail(f"ngspice ended unexpectedly (see {self.log.name})")
            if line.strip() == tag:
                break
            if not line.startswith(" Reference value"):
                out.append(line)
        self.log.write("".join(out))
        self.log.flush()
        bad = [ln.strip() for ln in out if ERROR_RE.search(ln) and "->" not in ln]
        if bad:
            fail(f"ngspice: {bad[0]} (see {self.log.name})")
        return out

    def close(self):
        """Quit; returns the process's Newton iterations (rusage), or 0 if it had ended."""
        if self.iters is not None:
            return self.iters
        iters = 0
        try:
            for line in self.cmd("rusage totiter"):
                m = re.match(r"\s*Total iterations\s*=\s*(\d+)", line)
                if m:
                    iters = int(m.group(1))
        except (BenchError, BrokenPipeError, OSError):
            pass
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        self.p.wait()
        self.iters = iters
        return iters


# ---------------------------------------------------------------------------------------------
# waveforms

def crossings(t, v, level, rising, after=-1.0):
    """Times at which v crosses level upward (rising) or downward, linearly interpolated, t > after."""
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    out = []
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if tc > after:
            out.append(float(tc))
    return out


def at(t, v, tx):
    return float(np.interp(tx, t, v))


def observe(w, vdd, tstop):
    """What a trial's cycle did: pulse counts, line levels at EVAL's and RDONE's rise, lines rising."""
    t = w["time"]
    vh, lo = vdd / 2, 0.1 * vdd
    if t[-1] < tstop - 1e-12:
        fail("the transient stopped before its end")
    o = {}
    te = crossings(t, w["clk"], vh, True)
    if len(te) != 1:
        fail("the CLK pin did not rise exactly once")
    o["t_edge"] = te[0]
    o["pin_t"] = {p: crossings(t, w[p], vh, True) + crossings(t, w[p], vh, False) for p in PINS}
    o["n"] = {k: len(crossings(t, w[k], vh, True)) for k in ("rwlen", "eval", "sae", "wlen")}
    o["ended"] = all(w[k][-1] < lo for k in ("rwlen", "eval", "sae", "wlen"))
    for key, k in (("rd", "rdone"), ("ev", "eval")):
        c = crossings(t, w[k], vh, True)
        o[f"t_{key}"] = c[0] if c else None
        if c:
            o[key] = {n: at(t, w[n], c[0]) for n in LINES + ["rrbl"]}
    ta = o["t_edge"]
    o["rise"] = {n for n in LINES + ["rrbl"] if crossings(t, w[n], vh, True, ta)}
    return o


def bits(value, pins):
    """{pin: bit} of an index whose bits are pins (highest first)."""
    n = len(pins)
    return {p: (value >> (n - 1 - k)) & 1 for k, p in enumerate(pins)}


CLASSES = {"row": ROW_PINS, "col": COL_PINS, "d3": ["d3"], "d2": ["d2"], "d1": ["d1"], "d0": ["d0"]}
CLASS_OF = {p: k for k, ps in CLASSES.items() for p in ps}


def acts_on(o, vdd, state, lane, active):
    """Did the cycle act on `state` (pin -> 0/1) as far as lane pin `lane` is concerned?
    `active` holds the pins that change in this trial. The cycle-wide checks always count; of the
    line checks, a lane judges its own class (row lines for A5..A2, column lines for A1..A0, its
    DIN bit for D) on its own bit and the class's steady pins, and every class in which nothing
    changes on all its pins; a class in which another lane changes is that lane's to judge. A row
    or column position that is up (or only partly down) is charged to each judged bit in which it
    differs from the state, so a wrong line that two changing bits cause fails both lanes."""
    vh, hi, lo = vdd / 2, 0.9 * vdd, 0.1 * vdd
    ce, we = state["ce"], state["we"]
    if ce == 0:
        return all(n == 0 for n in o["n"].values()) and not o["rise"]
    want = {"rwlen": 1, "eval": 1, "sae": 1 - we, "wlen": we}
    if o["n"] != want or not o["ended"] or o["t_rd"] is None or o["t_ev"] is None:
        return False
    if o["rd"]["rrbl"] < hi:
        return False
    judged = {}
    for k, pins in CLASSES.items():
        if lane in pins:
            judged[k] = [p for p in pins if p == lane or p not in active]
        elif not any(p in active for p in pins):
            judged[k] = list(pins)

    def agree(index, pins, care):
        b = bits(index, pins)
        return all(b[p] == state[p] for p in care)

    def selects(levels, groups, up_at, down_at, pins, care):
        """Some group fully above up_at, and every group not fully below down_at agrees on care."""
        up = [g for g, lines in groups.items() if all(levels[n] > up_at for n in lines)]
        live = [g for g, lines in groups.items() if any(levels[n] >= down_at for n in lines)]
        return bool(up) and all(agree(g, pins, care) for g in live)

    def quiet(levels, names, below):
        return all(levels[n] < below for n in names)

    rows_rwl = {i: [f"rwl{i}"] for i in range(16)}
    rows_wl = {i: [f"wl{i}"] for i in range(16)}
    pos_rbl = {j: [f"rbl{j}", f"rbl{4 + j}", f"rbl{8 + j}", f"rbl{12 + j}"] for j in range(4)}
    pos_wsel = {j: [f"wsel{j}"] for j in range(4)}
    if "row" in judged:
        care = judged["row"]
        if not selects(o["rd"], rows_rwl, hi, lo, ROW_PINS, care):
            return False
        risen = [i for i in range(16) if f"rwl{i}" in o["rise"] or f"wl{i}" in o["rise"]]
        if not all(agree(i, ROW_PINS, care) for i in risen):
            return False
        if we and not selects(o["rd"], rows_wl, hi, lo, ROW_PINS, care):
            return False
    if not we and (not quiet(o["rd"], WL, lo) or any(n in o["rise"] for n in WL)):
        return False
    if "col" in judged:
        care = judged["col"]
        sel, other = (pos_wsel, RBL) if we else (pos_rbl, WSEL)
        for when, up_at, down_at in (("rd", hi, lo), ("ev", vh, vh)):
            if not selects(o[when], sel, up_at, down_at, COL_PINS, care):
                return False
        risen = [g for g, lines in sel.items() if any(n in o["rise"] for n in lines)]
        if not all(agree(g, COL_PINS, care) for g in risen):
            return False
    else:
        other = RBL if we else WSEL
    if not quiet(o["rd"], other, lo) or not quiet(o["ev"], other, vh) or any(n in o["rise"] for n in other):
        return False
    if we:
        for j, p in zip((3, 2, 1, 0), DAT_PINS):
            if CLASS_OF[p] in judged:
                x_rd, x_ev = o["rd"][f"din{j}"], o["ev"][f"din{j}"]
                if state[p] and not (x_rd > hi and x_ev > vh):
                    return False
                if not state[p] and not (x_rd < lo and x_ev < vh):
                    return False
    return True


# ---------------------------------------------------------------------------------------------
# bisection of one lane: x is the change time before the edge (positive before it); [a_s, b_s]
# brackets the setup boundary (new value acted on at b_s, not at a_s), [a_o, b_o] the hold boundary
# (old value acted on at a_o, not at b_o)

def new_lane(pin, direction, old, x_new, x_old):
    return {"pin": pin, "dir": direction, "old": old, "new": 1 - old,
            "a_s": -x_old, "b_s": x_new, "a_o": -x_old, "b_o": x_new,
            "steps": 0, "setup": None, "hold": None, "warn": [], "meas": {}}


def next_x(L):
    """The lane's next trial: the middle of its wider open interval; None once both are at most RES."""
    ws, wo = L["b_s"] - L["a_s"], L["b_o"] - L["a_o"]
    if ws <= RES and wo <= RES:
        return None
    if (L["a_s"], L["b_s"]) == (L["a_o"], L["b_o"]) or ws >= wo:
        return 0.5 * (L["a_s"] + L["b_s"]) if ws > RES else 0.5 * (L["a_o"] + L["b_o"])
    return 0.5 * (L["a_o"] + L["b_o"])


def update(L, xp, n_ok, o_ok, setup_pp, x_new, x_old):
    """A trial at x = xp: whether the cycle acted on the new value (n_ok) and on the old one (o_ok),
    and the pin-to-pin setup time measured in it."""
    L["meas"][xp] = setup_pp
    # a result against an earlier one (not monotonic, at the latch's race) is taken on the
    # safe side: a pass beyond a known failure is ignored; a failure beyond a known pass
    # reopens the interval from the bracket end
    if n_ok:
        if xp < L["a_s"]:
            L["warn"].append(f"new value acted on at x = {xp * 1e9:.3f} ns, below a failing x")
        else:
            L["b_s"] = min(L["b_s"], xp)
    else:
        if xp > L["b_s"]:
            L["warn"].append(f"new value not acted on at x = {xp * 1e9:.3f} ns, above a passing x")
            L["b_s"] = x_new
        L["a_s"] = max(L["a_s"], xp)
    if o_ok:
        if xp > L["b_o"]:
            L["warn"].append(f"old value acted on at x = {xp * 1e9:.3f} ns, above a failing x")
        else:
            L["a_o"] = max(L["a_o"], xp)
    else:
        if xp < L["a_o"]:
            L["warn"].append(f"old value not acted on at x = {xp * 1e9:.3f} ns, below a passing x")
            L["a_o"] = -x_old
        L["b_o"] = min(L["b_o"], xp)
    L["setup"], L["hold"] = L["meas"].get(L["b_s"]), None
    if L["a_o"] in L["meas"]:
        L["hold"] = -L["meas"][L["a_o"]]


def worst(lanes):
    """Each pin group's worst setup and hold over its lanes, and the worst of all (ns)."""
    figures = {}
    groups = [g for g in ("a", "d", "ce", "we") if any(x["group"] == g for x in lanes)]
    if len(groups) < 4:
        fail("a pin group has no lane")
    for g in groups:
        ls = [x for x in lanes if x["group"] == g]
        figures[f"setup_{g}_ns"] = max(x["setup_ns"] for x in ls)
        figures[f"hold_{g}_ns"] = max(x["hold_ns"] for x in ls)
    figures["setup_ns"] = max(figures[f"setup_{g}_ns"] for g in groups)
    figures["hold_ns"] = max(figures[f"hold_{g}_ns"] for g in groups)
    return figures


# ---------------------------------------------------------------------------------------------
# one corner

class Corner:
    def __init__(self):
        env = os.environ
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not env.get(k):
                fail(f"{k} is not set (run through signoff, or see the docstring)")
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env.get("SIGNOFF_CORNER", "")
        self.work = self.dir / "setuphold"
        self.work.mkdir(parents=True, exist_ok=True)
        self.template = TEMPLATE.read_text()
        self.lock = threading.Lock()
        self.trials = 0
        self.sims = []
        self.spiceinit()

    def spiceinit(self):
        """ngspice reads .spiceinit from its working folder: the kit's OSDI models and one thread."""
        m = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", self.header.read_text(), re.MULTILINE)
        if not m:
            fail(f"{self.header}: no cornerMOSlv.lib line")
        osdi = Path(m.group(1)).parent / "osdi"
        lines = ["* generated by benches/setuphold.py: the kit's OSDI models, one thread",
                 "set num_threads=1", "set ng_nomodcheck"]
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (osdi / name).exists():
                fail(f"{osdi / name} not found")
            lines.append(f"osdi {osdi / name}")
        (self.work / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, name, state, tclk, nodeset):
        params = [f".param tclk={tclk:.6e}"] + [f".param {p}_0={state[p]}" for p in PINS]
        text = self.template.replace("@HEADER@", str(self.header))
        text = text.replace("@NETLIST@", str(self.netlist)).replace("@OPTIONS@", OPTIONS)
        text = text.replace("@PARAMS@", "\n".join(params)).replace("@NODESET@", "\n".join(nodeset))
        first, rest = text.split("\n", 1)
        text = (f"tomxp setuphold trial deck {name} (generated by benches/setuphold.py from "
                f"benches/setuphold.sp)\n" + rest)
        path = self.work / f"{name}.sp"
        path.write_text(text)
        return path

    def run_trial(self, sim, name, state, changes, tclk, tstop, tmax, keep_all=False):
        """One transient: pins of `changes` (pin -> change time) go to their other value there."""
        cmds = []
        for p in PINS:
            v0 = state[p] * self.vdd
            if p in changes:
                tc = changes[p]
                if tc < 0.6e-9 or tc > tstop - 1e-9:
                    fail(f"{name}: change of {p} at {tc * 1e9:.3f} ns is outside the trial")
                v1 = (1 - state[p]) * self.vdd
                pts = f"0 {v0} {tc - 0.5e-9:.6e} {v0} {tc + 0.5e-9:.6e} {v1}"
            else:
                pts = f"0 {v0} 1 {v0}"
            cmds.append(f"alter @vs{p}[pwl] = [ {pts} ]")
        raw = self.work / f"{name}.raw"
        cmds.append(f"tran {tmax / 10:.4e} {tstop:.12e} 0 {tmax:.4e}")
        if keep_all:
            cmds.append(f"write {raw.name}")
        else:
            cmds.append(f"write {raw.name} " + " ".join(f"v({v})" for v in VECS))
        cmds.append("destroy all")
        sim.cmd("\n".join(cmds))
        with self.lock:
            self.trials += 1
        w = read_raw(raw)
        missing = [v for v in VECS + ["time"] if v not in w]
        if missing:
            fail(f"{name}: vectors missing from the raw file: {missing[:4]}")
        return w

    def spawn(self, deck, log):
        sim = Spice(deck, self.work, log)
        with self.lock:
            self.sims.append(sim)
        return sim

    @staticmethod
    def nodeset_lines(w):
        """The settled state at t = 0 of a trial, as .nodeset lines (nets only)."""
        out = []
        for k, v in w.items():
            if k == "time" or "#" in k or k.startswith("i(") or "branch" in k:
                continue
            out.append(f".nodeset v({k})={v[0]:.6g}")
        return out

    # -- calibration: a read at the base address with nothing changing

    def calibrate(self):
        state = dict(BASE)
        tclk = LEAD
        deck = self.deck("cal", state, tclk, [])
        window = TCAL_END
        with open(self.work / "cal.log", "w") as log:
            sim = self.spawn(deck, log)
            try:
                for _ in range(TCAL_DOUBLINGS + 1):
                    w = self.run_trial(sim, "cal", state, {}, tclk, tclk + window, TMAX)
                    o = observe(w, self.vdd, tclk + window)
                    if o["ended"] and crossings(w["time"], w["rrbl"], self.vdd / 2, False, tclk):
                        break
                    window *= 2
                else:
                    fail(f"calibration: the read's cycle did not end within {window * 1e9:.0f} ns")
            finally:
                sim.close()
        if not acts_on(o, self.vdd, state, None, set()):
            fail("calibration: the read at address 42 with steady pins failed")
        t = w["time"]
        vh = self.vdd / 2
        ends = []
        for k in ("rwlen", "eval", "sae", "rrbl"):
            f = crossings(t, w[k], vh, False, o["t_edge"])
            if not f:
                fail(f"calibration: {k} did not fall")
            ends.append(f[-1])
        self.d = o["t_ev"] - o["t_edge"]
        self.cycle = max(ends) - o["t_edge"]
        if self.d <= 0 or self.cycle <= 0:
            fail("calibration: no CLK-to-EVAL delay or cycle length")
        self.x_new = K_SETUP * self.d
        self.x_old = K_HOLD * self.d
        self.tclk = LEAD + self.x_new + 0.6e-9
        self.tstop = self.tclk + WINDOW * self.cycle + 2e-9
        if self.tclk + self.x_old > self.tstop - 2e-9:
            fail("calibration: the late bracket end falls outside the window")

    # -- one round: its lanes bisected together

    def round(self, name, fixed, lanes):
        state = dict(BASE)
        state.update(fixed)
        for p, direction in lanes:
            state[p] = 0 if direction == "rise" else 1
        lane = {p: new_lane(p, direction, state[p], self.x_new, self.x_old) for p, direction in lanes}
        log = open(self.work / f"{name}.log", "w")
        sims = []
        try:
            # early bracket end, from a full operating point; its t = 0 state seeds the rest
            deck = self.deck(f"{name}_a", state, self.tclk, [])
            sim = self.spawn(deck, log)
            sims.append(sim)
            x = {p: self.x_new for p in lane}
            w = self.run_trial(sim, f"{name}_a", state, self.changes(x), self.tclk, self.tstop,
                               TMAX, keep_all=True)
            sim.close()
            nodeset = self.nodeset_lines(w)
            (self.work / f"{name}_a.raw").unlink()
            self.judge(name, lane, state, x, w, bracket="early")
            deck = self.deck(f"{name}_b", state, self.tclk, nodeset)
            sim = self.spawn(deck, log)
            sims.append(sim)
            x = {p: -self.x_old for p in lane}
            w = self.run_trial(sim, f"{name}_b", state, self.changes(x), self.tclk, self.tstop, TMAX)
            self.judge(name, lane, state, x, w, bracket="late")
            n = 0
            while True:
                x = {p: next_x(L) for p, L in lane.items()}
                x = {p: xp for p, xp in x.items() if xp is not None}
                if not x:
                    break
                n += 1
                if n > MAX_TRIALS:
                    fail(f"{name}: bisection did not close in {MAX_TRIALS} trials")
                w = self.run_trial(sim, f"{name}_b", state, self.changes(x), self.tclk, self.tstop,
                                   TMAX)
                for p in x:
                    lane[p]["steps"] += 1
                self.judge(name, {p: lane[p] for p in x}, state, x, w, bracket=None)
        finally:
            for s in sims:
                s.close()
            log.close()
        for p, L in lane.items():
            if L["setup"] is None or L["hold"] is None:
                fail(f"{name}: {p} {L['dir']}: no passing trial at a boundary")
        return name, state, lane

    def changes(self, x):
        return {p: self.tclk - xp for p, xp in x.items()}

    def judge(self, name, lanes, state, x, w, bracket):
        o = observe(w, self.vdd, self.tstop)
        for p, L in lanes.items():
            new_s = dict(state)
            new_s[p] = L["new"]
            n_ok = acts_on(o, self.vdd, new_s, p, set(x))
            o_ok = acts_on(o, self.vdd, state, p, set(x))
            if n_ok and o_ok:
                fail(f"{name}: {p} {L['dir']}: a cycle judged to act on both values")
            cr = o["pin_t"][p]
            if len(cr) != 1:
                fail(f"{name}: pin {p} crossed VDD/2 {len(cr)} times in a trial (expected 1)")
            setup_pp = o["t_edge"] - cr[0]          # pin to pin, positive = pin before CLK
            xp = x[p]
            if bracket == "early" and not (n_ok and not o_ok):
                fail(f"{name}: bracket does not hold: {p} {L['dir']} changing "
                     f"{xp * 1e9:.3f} ns before the edge (K_SETUP = {K_SETUP} x CLK-to-EVAL) "
                     "does not act on the new value")
            if bracket == "late" and not (o_ok and not n_ok):
                fail(f"{name}: bracket does not hold: {p} {L['dir']} changing "
                     f"{-xp * 1e9:.3f} ns after the edge (K_HOLD = {K_HOLD} x CLK-to-EVAL) "
                     "does not act on the old value")
            update(L, xp, n_ok, o_ok, setup_pp, self.x_new, self.x_old)


def main():
    cpu0 = os.times()
    t0 = time.time()
    c = Corner()
    c.calibrate()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda r: c.round(*r), ROUNDS))

    lanes = []
    for rname, state, lane in results:
        kind = {"W": "write", "R": "read"}.get(rname[0], rname)
        for p, L in lane.items():
            lanes.append({"round": rname, "cycle": kind, "pin": p.upper(), "group": GROUP[p],
                          "data": L["dir"], "setup_ns": L["setup"] * 1e9, "hold_ns": L["hold"] * 1e9,
                          "setup_x_ns": L["b_s"] * 1e9, "hold_x_ns": -L["a_o"] * 1e9,
                          "steps": L["steps"], "notes": L["warn"]})
    figures = worst(lanes)
    figures["resolution_ns"] = RES * 1e9
    figures["trials"] = c.trials
    figures["steps_max"] = max(x["steps"] for x in lanes)
    iters = sum(s.close() for s in c.sims)
    cpu1 = os.times()
    cpu = (cpu1.children_user + cpu1.children_system + cpu1.user + cpu1.system
           - cpu0.children_user - cpu0.children_system - cpu0.user - cpu0.system)

    doc = {"generator": "benches/setuphold.py (generated file: do not edit)",
           "corner": c.corner, "vdd": c.vdd, "temp": os.environ.get("SIGNOFF_TEMP"),
           "process": os.environ.get("SIGNOFF_PROCESS"),
           "method": {"resolution_ns": RES * 1e9, "bracket_setup_ns": c.x_new * 1e9,
                      "bracket_hold_ns": c.x_old * 1e9, "clk_to_eval_ns": c.d * 1e9,
                      "cycle_ns": c.cycle * 1e9, "window_ns": (c.tstop - c.tclk) * 1e9,
                      "options": OPTIONS, "tmax_ns": TMAX * 1e9,
                      "measure": "pin to pin at VDD/2, both after their tb_buf drivers; setup = "
                                 "t(CLK) - t(pin), hold = t(pin) - t(CLK)"},
           "figures": figures, "lanes": lanes,
           "trials": c.trials, "newton_iterations": iters, "cpu_s": round(cpu, 1), "wall_s": round(time.time() - t0, 1)}
    (c.dir / "setuphold.json").write_text(json.dumps(doc, indent=1) + "\n")
    for x in lanes:
        print(f"# {x['round']:5s} {x['pin']:3s} {x['data']:4s} setup {x['setup_ns']:8.3f} ns  "
              f"hold {x['hold_ns']:8.3f} ns  steps {x['steps']}"
              + (f"  notes: {'; '.join(x['notes'])}" if x["notes"] else ""), file=sys.stderr)
    for k, v in figures.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"setuphold: {e}", file=sys.stderr)
        sys.exit(1)
