#!/usr/bin/env python3
"""The datasheet's curves: read access and read energy against VDD and temperature, and one read's
waveforms at ss_cold (make curves; tools/plot_curves.py draws them).

    python3 tools/curves.py [-j 3] [--skip-sweep] [--skip-wave]

Sweep: the read bench (read.t_access_ns) and the energy bench (energy.read_fj) at the typical process
(corner tt) at VDD = 0.57, 0.60, 0.63, 0.66 V and 0, 27, 70 C, each point one `signoff sim` run with its
own folder under build/curves/ (no mismatch; the read bench at its own 100 ns CLK high phase only). At
most -j runs at once, each one ngspice thread. Writes doc/curves/access_energy.csv.

Waveform: the read bench at ss_cold through `signoff sim`, then its run deck (run.sp) rerun with
ngspice and a wrdata of CLK, EVAL, SAE, the read columns' SBLs and Q3..Q0 after the tran line
(build/curves/wave_ss_cold/, never committed); the far read that sets t_access is kept, resampled to
0.4 ns, in doc/curves/read_ss_cold.csv.

Every figure is on the extracted array (build/extracted/tomxp_array_reduced.spice, from make pex) with
the periphery as schematic transistors. A run that fails, prints no figure, reads a wrong bit or runs
at another supply or temperature than asked fails the script (exit 1).
"""
import argparse
import concurrent.futures as cf
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "curves"
DOC = ROOT / "doc" / "curves"
CONFIG = "signoff/tomxp.toml"
VDDS = [0.57, 0.60, 0.63, 0.66]
TEMPS = [0, 27, 70]
# bench: (the row whose figure it is, in the sign-off's values.csv; the echoed figure; more figures kept)
BENCHES = {"read": ("read_access", "t_access_ns", ["t_strobe_ns", "bit_errors"]),
           "energy": ("read_energy", "read_fj", ["q_toggles", "bit_errors"])}
TPER = 200e-9            # the bench's clock period (benches/gen_decks.py)
FAR_READS = (3, 7)       # the read bench's two far reads: cycles 3 (0101) and 7 (1010)
READ_COLS = [3, 7, 11, 15]   # address 63's columns
QS = ["q3", "q2", "q1", "q0"]
STEP = 0.4e-9            # the waveform CSV's time step
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunFailed(Exception):
    pass


def log_figure(text, name):
    """The last value printed as `name = number` in an ngspice log (the bench's echo), or None."""
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
    return float(found[-1]) if found else None


def signoff_sim(bench, corner, out, at, log):
    """One `signoff sim` run; returns (exit code, its printed text). Exit code 1 also means a missed row."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for a in at:
        cmd += ["--at", a]
    with open(log, "w") as f:
        f.write("$ " + " ".join(cmd) + "\n")
        f.flush()
        rc = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text(errors="replace")
    with open(log, "a") as f:
        f.write(f"$ exit {rc}\n")
    return rc, text


def one_run_folder(out, bench):
    folders = [p.parent for p in (out / "spec" / bench).glob("*/run.sp")]
    if len(folders) != 1:
        raise RunFailed(f"{out}: {len(folders)} run folders of {bench}, one expected")
    return folders[0]


def check_run(rc, text, folder, vdd, temp):
    """A run counts when signoff exited 0, or 1 with only missed rows (no error); its deck ran at the
    asked supply and temperature, and the array check after it passed."""
    bad = [ln for ln in text.splitlines() if not ln.startswith("row ") and
           re.search(r"\b(errors?|cannot|could not|timed out|void|voided|failed|fails)\b", ln, re.I)]
    if rc not in (0, 1) or bad or (rc == 1 and not re.search(r"(?m)^row .*, missed", text)):
        raise RunFailed(f"{folder}: signoff sim exited {rc}: " + "; ".join(bad[:3]))
    deck = (folder / "run.sp").read_text(errors="replace")
    if vdd is not None and not re.search(rf"(?m)^\.param vdd={vdd:g}\s*$", deck):
        raise RunFailed(f"{folder}/run.sp: not at vdd={vdd:g}")
    if temp is not None and not re.search(rf"(?m)^\.temp {float(temp)}\s*$", deck):
        raise RunFailed(f"{folder}/run.sp: not at temp={temp}")
    post = (folder / "post.log").read_text(errors="replace") if (folder / "post.log").exists() else ""
    if log_figure(post, "array_definitions") != 1:
        raise RunFailed(f"{folder}/post.log: the array check did not pass")


def sweep_point(bench, vdd, temp):
    row, fig, more = BENCHES[bench]
    tag = f"{bench}_v{vdd:.2f}_t{temp}"
    out = BUILD / tag
    at = [f"vdd={vdd:g}", f"temp={temp}"]
    t0 = time.time()
    rc, text = signoff_sim(bench, "tt", out, at, BUILD / f"{tag}.log")
    folder = one_run_folder(out, bench)
    check_run(rc, text, folder, vdd, temp)
    runlog = (folder / "run.log").read_text(errors="replace")
    figs = {name: log_figure(runlog, name) for name in [fig] + more}
    missing = [n for n, v in figs.items() if v is None or not math.isfinite(v)]
    if missing:
        raise RunFailed(f"{folder}/run.log: no figure {', '.join(missing)}")
    # the sign-off's own reading of the row's figure must be the one printed
    with open(out / "spec" / "values.csv") as f:
        judged = [float(r["value"]) for r in csv.DictReader(f) if r["row"] == row]
    if len(judged) != 1 or abs(judged[0] - figs[fig]) > 1e-6 * max(1.0, abs(figs[fig])):
        raise RunFailed(f"{out}/spec/values.csv: row {row} {judged} against the printed {fig} = {figs[fig]}")
    if figs["bit_errors"] != 0:
        raise RunFailed(f"{folder}: {figs['bit_errors']:g} wrong bits read; its figures mean nothing")
    if bench == "energy" and figs["q_toggles"] != 4:
        raise RunFailed(f"{folder}: {figs['q_toggles']:g} Q bits toggled, 4 expected")
    return {"bench": bench, "vdd": vdd, "temp": temp, "figs": figs, "run": out.relative_to(ROOT),
            "minutes": (time.time() - t0) / 60}


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "") if head else "an unknown commit"


def write_sweep(results, stamp):
    DOC.mkdir(parents=True, exist_ok=True)
    with open(DOC / "access_energy.csv", "w", newline="") as f:
        f.write(f"# generated by tools/curves.py (make curves), run of {stamp} on commit {git_state()}: "
                "signoff sim signoff/tomxp.toml read|energy --corner tt --at vdd=V --at temp=T, runs in "
                "build/curves/read_vV_tT and build/curves/energy_vV_tT; typical process, every figure on the "
                "extracted array (tomxp_array_reduced.spice) with schematic periphery\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["vdd_v", "temp_c", "t_access_ns", "t_strobe_ns", "read_fj", "q_toggles", "read_run", "energy_run"])
        for t in TEMPS:
            for v in VDDS:
                rd, en = results[("read", v, t)], results[("energy", v, t)]
                w.writerow([f"{v:.2f}", t, f"{rd['figs']['t_access_ns']:.3f}", f"{rd['figs']['t_strobe_ns']:.3f}",
                            f"{en['figs']['read_fj']:.2f}", f"{en['figs']['q_toggles']:g}", rd["run"].name, en["run"].name])
    print(f"curves: wrote {(DOC / 'access_energy.csv').relative_to(ROOT)}")


def wave(stamp):
    out = BUILD / "wave_ss_cold"
    rc, text = signoff_sim("read", "ss_cold", out, [], BUILD / "wave_ss_cold.log")
    folder = one_run_folder(out, "read")
    check_run(rc, text, folder, None, None)
    signoff_access = log_figure((folder / "run.log").read_text(errors="replace"), "t_access_ns")
    if signoff_access is None:
        raise RunFailed(f"{folder}/run.log: no figure t_access_ns")
    # the same deck, with the waveforms written after the transient
    deck = (folder / "run.sp").read_text(errors="replace").split("\n")
    at = [i for i, ln in enumerate(deck) if ln.startswith("tran ")]
    if len(at) != 1:
        raise RunFailed(f"{folder}/run.sp: {len(at)} tran lines, one expected")
    cols = ["v(clk)", "v(xdut.eval)", "v(xdut.sae)"] + [f"v(xdut.sbl{c})" for c in READ_COLS] + [f"v({q})" for q in QS]
    deck.insert(at[0] + 1, "wrdata wave.dat " + " ".join(cols))
    (folder / "wave.sp").write_text("* rerun of run.sp by tools/curves.py with a wrdata after tran\n" + "\n".join(deck[1:]))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    with open(folder / "wave.log", "w") as f:
        rc = subprocess.run(["ngspice", "-b", "wave.sp"], cwd=folder, env=env, stdout=f, stderr=subprocess.STDOUT).returncode
    log = (folder / "wave.log").read_text(errors="replace")
    errs = [ln for ln in log.splitlines() if re.search(r"^\s*(error|fatal)|timestep too small|aborted", ln, re.I)]
    if rc != 0 or errs or not (folder / "wave.dat").exists():
        raise RunFailed(f"{folder}/wave.log: ngspice exited {rc}: {'; '.join(errs[:3])}")
    rerun_access = log_figure(log, "t_access_ns")
    if rerun_access is None or abs(rerun_access - signoff_access) > 0.01:
        raise RunFailed(f"the rerun's t_access_ns {rerun_access} differs from the signoff run's {signoff_access}")
    # which far read sets t_access: the later last Q crossing after its CLK edge
    acc = {}
    for k in FAR_READS:
        tc = log_figure(log, f"t_clk_{k}")
        tq = [log_figure(log, f"ta_{q}_{k}") for q in QS]
        if tc is None or None in tq:
            raise RunFailed(f"{folder}/wave.log: the crossings of read {k} are missing")
        acc[k] = (max(tq) - tc, tc)
    k = max(acc, key=lambda j: acc[j][0])
    # wrdata writes a time column before each vector
    rows = [list(map(float, ln.split())) for ln in (folder / "wave.dat").read_text().splitlines() if ln.strip()]
    t = [r[0] for r in rows]
    series = [[r[2 * i + 1] for r in rows] for i in range(len(cols))]
    edge = k * TPER
    t0, t1 = edge - 10e-9, edge + TPER / 2
    DOC.mkdir(parents=True, exist_ok=True)
    names = ["clk", "eval", "sae"] + [f"sbl{c}" for c in READ_COLS] + QS
    with open(DOC / "read_ss_cold.csv", "w", newline="") as f:
        f.write(f"# generated by tools/curves.py (make curves), run of {stamp} on commit {git_state()}: the read "
                f"bench at ss_cold (signoff sim signoff/tomxp.toml read --corner ss_cold, build/curves/wave_ss_cold) "
                f"rerun with wrdata; far read of cycle {k} (address 63, reading {'0101' if k == 3 else '1010'}), "
                f"t_access {acc[k][0] * 1e9:.2f} ns from the CLK pin at 50 % (t_clk {acc[k][1] * 1e9:.3f} ns); "
                f"time from the CLK edge at {edge * 1e9:g} ns, resampled to {STEP * 1e9:g} ns; extracted array "
                "(tomxp_array_reduced.spice) with schematic periphery\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["t_ns"] + [f"{n}_v" for n in names])
        j = 0
        n = int(round((t1 - t0) / STEP))
        for i in range(n + 1):
            ti = t0 + i * STEP
            while j + 2 < len(t) and t[j + 1] < ti:
                j += 1
            a = (ti - t[j]) / (t[j + 1] - t[j]) if t[j + 1] > t[j] else 0.0
            a = min(max(a, 0.0), 1.0)
            w.writerow([f"{(ti - edge) * 1e9:.1f}"] + [f"{s[j] + a * (s[j + 1] - s[j]):.4f}" for s in series])
    print(f"curves: wrote {(DOC / 'read_ss_cold.csv').relative_to(ROOT)} (far read of cycle {k}, "
          f"t_access {acc[k][0] * 1e9:.2f} ns; signoff run {signoff_access:.2f} ns)")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=3, help="signoff runs at once, each one ngspice thread (default 3)")
    ap.add_argument("--skip-sweep", action="store_true", help="only the ss_cold waveform")
    ap.add_argument("--skip-wave", action="store_true", help="only the sweep")
    args = ap.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    start = time.time()
    # one pool: the waveform (its signoff run, then its rerun) takes one slot while it lasts
    tasks = {}
    with cf.ThreadPoolExecutor(max_workers=args.j) as pool:
        if not args.skip_wave:
            tasks[pool.submit(wave, stamp)] = "wave"
        if not args.skip_sweep:
            for t in TEMPS:
                for v in VDDS:
                    for b in BENCHES:
                        tasks[pool.submit(sweep_point, b, v, t)] = (b, v, t)
        results, failures = {}, []
        for fut in cf.as_completed(tasks):
            p = tasks[fut]
            try:
                r = fut.result()
            except (RunFailed, OSError, ValueError) as e:
                failures.append(f"{p}: {e}")
                print(f"curves: FAILED {p}: {e}", file=sys.stderr, flush=True)
                continue
            if p != "wave":
                results[p] = r
                fig = BENCHES[p[0]][1]
                print(f"curves: {p[0]} at {p[1]:.2f} V {p[2]} C: {fig} = {r['figs'][fig]:.4g} "
                      f"({r['minutes']:.1f} min, {r['run']})", flush=True)
    if failures:
        print(f"curves: FAILED: {len(failures)} of {len(tasks)} runs; doc/curves/access_energy.csv not written",
              file=sys.stderr)
        return 1
    if not args.skip_sweep:
        write_sweep(results, stamp)
    print(f"curves: done in {(time.time() - start) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
