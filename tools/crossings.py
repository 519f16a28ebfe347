#!/usr/bin/env python3
"""Crossings of process, supply and temperature that the five corners do not take (make crossings).

    python3 tools/crossings.py [-j CORES]

Runs each block's shortest bench, nominal (no mismatch), at the six crossings below through
`signoff sim`, one run folder a crossing, and prints one table of the figures that each bench
prints as `name = number`, with the block's verdict against the limits named in CHECKS. A run that
fails or prints no figure is reported as such. Writes build/crossings/table.md.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
# (label, corner that gives the process, vdd, temp)
CROSSINGS = [("ss 0.57 V 70 C", "ss_cold", 0.57, 70), ("ss 0.66 V 70 C", "ss_cold", 0.66, 70),
             ("ff 0.57 V 0 C", "ff_hot", 0.57, 0), ("ff 0.66 V 0 C", "ff_hot", 0.66, 0),
             ("sf 0.57 V 70 C", "sf_cold", 0.57, 70), ("fs 0.66 V 0 C", "fs_hot", 0.66, 0)]
# block: (bench, [(figure, 'min' or 'max', bound)]) - the block's shortest bench and what it must meet
CHECKS = {
    "bitcell": ("snm", [("hold_snm_mv", "min", 60)]),
    "bitcell (write)": ("wm", [("write_margin_mv", "min", 40), ("halfsel_snm_mv", "min", 20)]),
    "sense and replica": ("readmc", [("read0_margin_mv", "min", 30), ("read1_margin_mv", "min", 30),
                                     ("q_errors", "max", 0)]),
    "write path": ("writemc", [("write_errors", "max", 0), ("flip_slack_ns", "min", 0)]),
    "control": ("ctrl", [("errors", "max", 0)]),
    "decoders and write drivers": ("periph", [("errors", "max", 0)]),
    "array in the macro": ("read", [("bit_errors", "max", 0), ("t_access_ns", "max", 60),
                                    ("read0_margin_mv", "min", 50), ("sbl_overshoot_mv", "max", 30)]),
}
FIG = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)
# Rows that check the committed model table have no figure off the table's corners: there the
# control bench's post step prints table_corner = 0 and signoff exits 1 with the row "not measured".
OFF_TABLE_ROWS = {"ctrl_table", "ctrl_table_typical"}


def exit_misses(rc, log, figs):
    """What a non-zero exit of signoff sim means for the block: [] when the only rows it reports
    unmet are off-table rows at a point the bench itself says is off the table."""
    if rc == 0:
        return []
    text = log.read_text(errors="replace") if log.is_file() else ""
    unmet = [ln for ln in text.splitlines() if ln.startswith("row ") and not re.match(r"row \w+, met\b", ln)]
    off = [ln for ln in unmet if re.match(r"row (\w+), not measured", ln) and
           re.match(r"row (\w+)", ln).group(1) in OFF_TABLE_ROWS]
    if rc == 1 and unmet and len(off) == len(unmet) and figs.get("table_corner") == 0:
        return []
    return [f"signoff sim exited {rc}"] + [ln.split(":")[0] for ln in unmet if ln not in off]


def run(bench, label, corner, vdd, temp, jobs):
    tag = f"{bench}_{corner}_{vdd}_{temp}"
    out = OUT / tag
    cmd = ["signoff", "sim", "signoff/tomxp.toml", bench, "--corner", corner, "--samples", "0",
           "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(out)]
    return subprocess.Popen(cmd, cwd=ROOT, stdout=open(OUT / f"{tag}.log", "w"), stderr=subprocess.STDOUT), out


def figures(out):
    logs = list((out / "spec").glob("*/*/run.log")) + list((out / "spec").glob("*/*/post.log"))
    figs = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            m = FIG.match(line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=6, help="runs at once (each one ngspice thread)")
    args = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(block, bench, c) for block, (bench, _) in CHECKS.items() for c in CROSSINGS]
    results, running = {}, []
    while jobs or running:
        while jobs and len(running) < args.j:
            block, bench, c = jobs.pop(0)
            proc, out = run(bench, *c, args.j)
            running.append((block, bench, c, proc, out))
        block, bench, c, proc, out = running.pop(0)
        proc.wait()
        results[(block, c[0])] = (proc.returncode, figures(out))
    rows = ["| block | bench | crossing | figures | verdict |", "|---|---|---|---|---|"]
    misses = 0
    for block, (bench, checks) in CHECKS.items():
        for c in CROSSINGS:
            rc, figs = results[(block, c[0])]
            shown, bad = [], []
            for name, kind, bound in checks:
                if name not in figs:
                    bad.append(f"{name} not printed")
                    continue
                v = figs[name]
                shown.append(f"{name} {v:.4g}")
                if (kind == "min" and not v >= bound) or (kind == "max" and not v <= bound):
                    bad.append(f"{name} {v:.4g} ({kind} {bound})")
            bad += exit_misses(rc, OUT / f"{bench}_{c[1]}_{c[2]}_{c[3]}.log", figs)
            misses += bool(bad)
            verdict = "holds" if not bad else "MISSES: " + "; ".join(bad)
            rows.append(f"| {block} | {bench} | {c[0]} | {', '.join(shown)} | {verdict} |")
    text = "\n".join(rows) + "\n"
    (OUT / "table.md").write_text(text)
    print(text)
    print(f"crossings: {misses} block-crossing pairs miss (table in {OUT / 'table.md'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
