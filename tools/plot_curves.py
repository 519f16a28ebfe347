#!/usr/bin/env python3
"""Draws the datasheet's curves from the committed CSVs of tools/curves.py (make datasheet), with no
simulation:

    python3 tools/plot_curves.py

doc/curves/access_energy.csv -> doc/access_vs_vdd.png, doc/read_energy_vs_vdd.png
doc/curves/read_ss_cold.csv  -> doc/read_waveform_ss_cold.png
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
SRC = DOC / "curves"
ACCESS_MAX_NS = 60     # read_access row: at most 60 ns
ENERGY_MAX_FJ = 200    # read_energy row: at most 200 fJ, at tt
NETLIST = "figures from the extracted array (capacitance), periphery as schematic"
SIZE, DPI = (6, 4), 100


def read_csv(path):
    """The rows of a CSV whose first line is its generator's comment."""
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    return list(csv.DictReader(lines))


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=DPI)
    plt.close(fig)
    print(f"plot_curves: wrote doc/{name} ({(DOC / name).stat().st_size / 1024:.0f} kB)")


def against_vdd(rows, column, limit, limit_label, ylabel, title, name):
    fig, ax = plt.subplots(figsize=SIZE)
    for temp, style in (("0", "o-"), ("27", "s-"), ("70", "^-")):
        pts = sorted((float(r["vdd_v"]), float(r[column])) for r in rows if r["temp_c"] == temp)
        if not pts:
            raise SystemExit(f"plot_curves: no {column} at {temp} C in doc/curves/access_energy.csv")
        ax.plot([p[0] for p in pts], [p[1] for p in pts], style, label=f"{temp} C")
    ax.axhline(limit, ls="--", color="red", lw=1, label=limit_label)
    ax.set_xlabel("VDD = VDDA (V)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.set_ylim(0, None)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, name)


def waveform(rows):
    t = [float(r["t_ns"]) for r in rows]
    # one column reading 0 (its SBL falls) and one reading 1 (its SBL holds), of the four read columns
    sbls = [k for k in rows[0] if k.startswith("sbl")]
    low = min(sbls, key=lambda k: min(float(r[k]) for r in rows))
    high = max(sbls, key=lambda k: min(float(r[k]) for r in rows))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for key, label, style in ((low, f"{low.upper()[:-2]} (reads 0)", "-"),
                              (high, f"{high.upper()[:-2]} (reads 1)", "-"),
                              ("eval_v", "EVAL", "--"), ("sae_v", "SAE", ":")):
        a1.plot(t, [float(r[key]) for r in rows], style, label=label)
    a1.set_ylabel("V")
    a1.legend(fontsize=7, loc="center right")
    a1.grid(alpha=0.3)
    a2.plot(t, [float(r["clk_v"]) for r in rows], color="grey", lw=1, label="CLK")
    for q, style in (("q3_v", "-"), ("q2_v", "-"), ("q1_v", "--"), ("q0_v", "--")):
        a2.plot(t, [float(r[q]) for r in rows], style, label=q[:2].upper())
    a2.set_ylabel("V")
    a2.set_xlabel("time from the CLK source edge (ns); t_access counts from the CLK pin", fontsize=9)
    a2.legend(fontsize=7, loc="center right", ncol=5)
    a2.grid(alpha=0.3)
    a1.set_title(f"One far read (address 63), corner ss_cold (ss process, 0.57 V, 0 C)\n{NETLIST}", fontsize=10)
    save(fig, "read_waveform_ss_cold.png")


def main():
    rows = read_csv(SRC / "access_energy.csv")
    against_vdd(rows, "t_access_ns", ACCESS_MAX_NS, f"limit {ACCESS_MAX_NS} ns (every corner)", "read access, CLK to last Q (ns)",
                f"Read access against VDD, corner tt (typical process)\n{NETLIST}",
                "access_vs_vdd.png")
    against_vdd(rows, "read_fj", ENERGY_MAX_FJ, f"limit {ENERGY_MAX_FJ} fJ (judged at tt: 0.60 V, 27 C)", "read energy per 4-bit word (fJ)",
                f"Read energy against VDD, corner tt (typical process)\n{NETLIST}",
                "read_energy_vs_vdd.png")
    waveform(read_csv(SRC / "read_ss_cold.csv"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
