#!/usr/bin/env python3
"""Runs the March C- controller's Icarus benches on the macro model at each model corner.

    python3 tb/run_bist.py [--check]

tb/tb_bist.sv (self-checking: good arrays, injected faults) and tb/tb_bist_reset.sv (reset test)
are compiled with rtl/tomxp_bist.sv and model/tomxp.sv once for each corner of the model, so that
the model's setup and hold checks see its slowest access and its fastest hold (review finding R10).
Prints name = number lines: each bench's figures with the corner appended (failures_ss_cold = 0),
then the totals over the corners, failures and reset_failures, and march_cycles at tt.
Exits non-zero when a bench fails to compile, crashes or does not print its figures; with --check
also when failures or reset_failures is not 0 (make bist).
Works in $SIGNOFF_DIR when signoff runs it, else in build/bist/tb. TOMXP_MODEL names another model
file and BIST_CORNERS another list of corners (while designing).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "tomxp_bist.sv")
MODEL = os.environ.get("TOMXP_MODEL", os.path.join(ROOT, "model", "tomxp.sv"))
CORNERS = os.environ.get("BIST_CORNERS", "tt ss_cold ff_hot sf_cold fs_hot").split()
BENCHES = {  # bench: the figures it must print
    "tb_bist": ["failures", "march_cycles", "macro_cycles", "sequence_errors", "xz_on_done_fail"],
    "tb_bist_reset": ["reset_failures", "reset_xz", "reset_wrong_results"],
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.eE+-]+)\s*$")


def die(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def run_bench(bench, corner, work):
    exe = os.path.join(work, f"{bench}_{corner}.vvp")
    src = os.path.join(ROOT, "tb", f"{bench}.sv")
    cc = subprocess.run(["iverilog", "-g2012", f'-DCORNER="{corner}"', "-I", os.path.dirname(MODEL),
                         "-I", os.path.join(ROOT, "tb"), "-s", bench, "-o", exe, MODEL, RTL, src], capture_output=True, text=True)
    if cc.returncode != 0:
        die(f"{bench} ({corner}) does not compile:\n{cc.stdout}{cc.stderr}")
    sim = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, f"{bench}_{corner}.log"), "w") as log:
        log.write(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "$finish called" not in sim.stdout + sim.stderr:
        die(f"{bench} ({corner}) did not finish (exit {sim.returncode}):\n{sim.stdout}{sim.stderr}")
    figures = {}
    for line in sim.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    missing = [f for f in BENCHES[bench] if f not in figures]
    if missing:
        die(f"{bench} ({corner}) printed no {', '.join(missing)}:\n{sim.stdout}")
    return figures


def main():
    check = "--check" in sys.argv[1:]
    if not os.path.isfile(MODEL):
        die(f"the macro model {MODEL} is missing")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bist", "tb")
    os.makedirs(work, exist_ok=True)
    total = {"failures": 0, "reset_failures": 0}
    cycles = None
    for corner in CORNERS:
        for bench in BENCHES:
            figures = run_bench(bench, corner, work)
            for name, value in figures.items():
                print(f"{name}_{corner} = {value:g}")
            for name in total:
                total[name] += figures.get(name, 0)
            if bench == "tb_bist" and (cycles is None or corner == "tt"):
                cycles = figures["march_cycles"]
    print(f"march_cycles = {cycles:g}")
    for name, value in total.items():
        print(f"{name} = {value:g}")
    if check and any(total.values()):
        die("the March C- benches fail: " + ", ".join(f"{k} = {v:g}" for k, v in total.items()))


if __name__ == "__main__":
    main()
