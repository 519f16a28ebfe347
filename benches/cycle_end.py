#!/usr/bin/env python3
"""cycle_end.py: the cycle's end, transistors against the model"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import table  # noqa: E402
from model import FigureError, expand, run_folder, run_model, subckts  # noqa: E402

def fail(msg):
    print(f"cycle-end check: {msg}", file=sys.stderr)
    sys.exit(1)


# ns. The early edge comes EARLY before the table's cycle end, more than the lines' settling after
# OPEN (25.7 ns at ss_cold, the read; 24.9 after a write), so that the latches have not yet passed
# the new address; past the control's idle, before the end, the model flags an edge that the
# transistors may still carry out.
EARLY = 30.0
LATE = 5.0
CLK_HIGH = 50.0
T_IN = 55.0          # each cycle's inputs change this long after the previous edge
PINS = ["clk", "ce", "we", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0"]
# (we, address, data) of edges 1..4: write 63, read 0 (early), write 0, read 63 (late)
OPS = [(1, 63, 0b1010), (0, 0, 0), (1, 0, 0b0101), (0, 63, 0)]


def edges(t_cycle):
    """Edge 0 (CE = 0) and edges 1..4; the end of the run."""
    e1 = 400.0
    e2 = e1 + t_cycle - EARLY
    e3 = e2 + 300.0
    e4 = e3 + t_cycle + LATE
    return [200.0, e1, e2, e3, e4], e4 + 300.0


def pwl(points, vdd="{vdd}"):
    """points: [(t_ns, level 0/1)] with the level before the first change at t = 0."""
    out = [f"0 {vdd if points[0][1] else 0}"]
    last = points[0][1]
    for t, lv in points[1:]:
        if lv != last:
            out.append(f"{t - 0.5:g}n {vdd if last else 0} {t + 0.5:g}n {vdd if lv else 0}")
            last = lv
    return "pwl(" + " ".join(out) + ")"


def sources(es, t_stop):
    lv = {p: [(0.0, 0)] for p in PINS}
    for k, (we, a, d) in enumerate(OPS, start=1):
        t = es[k - 1] + T_IN
        bits = {"ce": 1, "we": we}
        bits.update({f"a{i}": (a >> i) & 1 for i in range(6)})
        if we:
            bits.update({f"d{i}": (d >> i) & 1 for i in range(4)})
        for p, b in bits.items():
            lv[p].append((t, b))
    lv["ce"].append((es[4] + T_IN, 0))
    clk = [(0.0, 0)]
    for e in es:
        clk += [(e, 1), (e + CLK_HIGH, 0)]
    lv["clk"] = clk
    out = []
    for p in PINS:
        out += [f"vs{p} {p}_s 0 {pwl(lv[p])}", f"xb{p} {p}_s {p}_d vdrv 0 tb_buf", f"vp{p} {p}_d {p} 0"]
    return out


def circuit():
    """The control bench's circuit (benches/ctrl.sp): its options, includes, supplies, driving gate,
    blocks, loads, row 15's cells and .ic lines; not its sources or analysis."""
    lines = (ROOT / "benches" / "ctrl.sp").read_text().splitlines()
    body = [ln for ln in lines[1:] if not ln.startswith("*")]
    try:
        i_pins = lines.index("* pins")
        i_blocks = lines.index("* the blocks")
        i_save = next(i for i, ln in enumerate(lines) if ln.startswith(".save"))
    except (ValueError, StopIteration):
        fail("benches/ctrl.sp: its '* pins', '* the blocks' or .save line is missing")
    head = [ln for ln in lines[1:i_pins] if not ln.startswith("*")]
    head = [ln.replace("../cells/", str(ROOT / "cells") + "/") for ln in head]
    blocks = [ln for ln in lines[i_blocks:i_save] if not ln.startswith("*")]
    ics = [ln for ln in body if ln.startswith(".ic")]
    return head, blocks, ics


WATCH = (["rdone", "sae", "wlen", "rwlen"] + [f"rwl{r}" for r in range(16)] + [f"wl{r}" for r in range(16)]
         + [f"rbl{c}" for c in range(16)] + [f"wsel{j}" for j in range(4)] + [f"din{j}" for j in range(4)]
         + [f"xcell{c}.q" for c in (15, 11, 7, 3)])


def read_wrdata(path):
    """{name: [values]} from ngspice's wrdata (one time column, vector names on the first line)."""
    rows = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = rows[0]
    cols = {n: [] for n in names}
    for r in rows[1:]:
        if len(r) != len(names):
            raise ValueError(f"{path}: a line of {len(r)} columns under {len(names)} names")
        for n, v in zip(names, r):
            cols[n].append(float(v))
    return cols


def rises(t, v, level, ta, tb):
    """Times in (ta, tb] at which v rises through level."""
    return [t[i] for i in range(1, len(t)) if ta < t[i] <= tb and v[i - 1] < level <= v[i]]


def at(t, v, x):
    for i in range(1, len(t)):
        if t[i] >= x:
            f = (x - t[i - 1]) / (t[i] - t[i - 1]) if t[i] > t[i - 1] else 1.0
            return v[i - 1] + f * (v[i] - v[i - 1])
    return v[-1]


def transistor_ok(w, vdd, ta, tb, op):
    """Did the transistors carry out op (we, address, data) at the edge at ta, before tb? Once: one
    RDONE and one enable pulse; at RDONE every row and column line on the rail of op's address."""
    we, a, d = op
    t = w["time"]
    h, hi, lo = vdd / 2, 0.9 * vdd, 0.1 * vdd
    rd = rises(t, w["v(rdone)"], h, ta, tb)
    en = rises(t, w["v(wlen)" if we else "v(sae)"], h, ta, tb)
    if len(rd) != 1 or len(en) != 1:
        return False, f"RDONE rose {len(rd)} and {'WLEN' if we else 'SAE'} {len(en)} times"
    tr = rd[0]
    row, pos = a >> 2, a & 3
    for r in range(16):
        for ln, want in ((f"rwl{r}", r == row), (f"wl{r}", r == row and we)):
            v = at(t, w[f"v({ln})"], tr)
            if (want and v < hi) or (not want and v > lo):
                return False, f"{ln} at {v:.3f} V at RDONE"
    for c in range(16):
        v = at(t, w[f"v(rbl{c})"], tr)
        want = (c % 4 == pos) and not we
        if (want and v < hi) or (not want and v > lo):
            return False, f"rbl{c} at {v:.3f} V at RDONE"
    if we:
        for j in range(4):
            v = at(t, w[f"v(wsel{j})"], tr)
            if ((j == pos) and v < hi) or ((j != pos) and v > lo):
                return False, f"wsel{j} at {v:.3f} V at RDONE"
            v = at(t, w[f"v(din{j})"], tr)
            if ((d >> j) & 1 and v < hi) or (not (d >> j) & 1 and v > lo):
                return False, f"din{j} at {v:.3f} V at RDONE"
    return True, "done"


def main():
    try:
        corner, header, netlist, work, vdd, _ = run_folder()
    except FigureError as e:
        fail(str(e))
    rows = table.read(ROOT / "model" / "tomxp_corners.svh")
    if corner not in rows:
        fail(f"the model table has no row for {corner}")
    t_cycle = table.derived(rows[corner])["t_cycle"]
    es, t_stop = edges(t_cycle)

    head, blocks, ics = circuit()
    deck = (["tomxp cycle-end check: the control bench's circuit, an edge before and after the cycle's end"]
            + head + sources(es, t_stop) + blocks + ics
            + [".save " + " ".join(f"v({n})" for n in WATCH),
               ".control", "set num_threads=1", f"tran 0.1n {t_stop:g}n 0 0.5n uic",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "wrdata cycle_end.dat " + " ".join(f"v({n})" for n in WATCH), ".endc", ".end"])
    src = work / "cycle_end_src.sp"
    src.write_text("\n".join(deck) + "\n")
    body = expand(src, subckts(netlist), set())
    sp = work / "cycle_end.sp"
    sp.write_text("\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n")
    log = work / "cycle_end.log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, stdout=f, stderr=subprocess.STDOUT).returncode
    out = log.read_text(errors="replace").lower()
    if rc != 0 or "timestep too small" in out or "simulation(s) aborted" in out:
        fail(f"ngspice failed on the cycle-end deck (exit {rc}); see {log}")
    try:
        w = read_wrdata(work / "cycle_end.dat")
    except (OSError, ValueError) as e:
        fail(str(e))
    if "time" not in w or any(f"v({n})" not in w for n in WATCH):
        fail("the cycle-end deck's waveform lacks a vector")
    w["time"] = [x * 1e9 for x in w["time"]]

    # the model on the same edges
    try:
        rc, mf = run_model("tomxp_cycle_tb", work, corner, ROOT / "model",
                           [f"-DE{k}={es[k]:.4f}" for k in (1, 2, 3, 4)])
    except FigureError as e:
        fail(str(e))
    if rc != 0 or any(f"model_ok_{k}" not in mf for k in (1, 2, 3, 4)):
        fail("the model's cycle bench did not run through; see tomxp_cycle_tb.log")

    dis = 0
    for k, op in enumerate(OPS, start=1):
        tb = es[k + 1] if k < 4 else t_stop
        ok, why = transistor_ok(w, vdd, es[k], tb, op)
        m = int(mf[f"model_ok_{k}"])
        dis += int(ok) != m
        print(f"edge {k} at {es[k]:.2f} ns ({'write' if op[0] else 'read'} {op[1]}): transistors "
              f"{'done' if ok else 'not done: ' + why}, model {'done' if m else 'flagged'}")
        print(f"transistor_ok_{k} = {int(ok)}")
        print(f"model_ok_{k} = {m}")
    # the write of 63 at edge 1 must have flipped row 15's four cells at position 3 to 1010
    t = w["time"]
    cells = [at(t, w[f"v(xcell{c}.q)"], es[2] - 1e-9) > vdd / 2 for c in (15, 11, 7, 3)]
    cell_errors = sum(c != b for c, b in zip(cells, (True, False, True, False)))
    print(f"t_cycle_ns = {t_cycle:.3f}")
    print(f"early_edge_ns = {es[2] - es[1]:.3f}")
    print(f"late_edge_ns = {es[4] - es[3]:.3f}")
    print(f"cycle_margin_ns = {200.0 - t_cycle:.3f}")
    print(f"cell_errors = {cell_errors}")
    print(f"disagreements = {dis + cell_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
