#!/usr/bin/env python3
"""The model's per-corner table: its fields, and how it is written and read back.

model/tomxp_corners.svh is generated (by benches/model.py through `make model`); this module is
the one place that knows its layout. Each corner is one `case` item of assignments that the model's
initial block includes:

      "tt": begin
        vdd_v = 0.6; temp_c = 27; t_clk_eval = 3.012; ...
      end
"""
import re
from pathlib import Path

# (name, unit, where the figure comes from). Times in ns, energies in fJ, currents in uA.
# ctrl: the control bench (benches/ctrl.sp: the control, both decoders and the write drivers, each on
# its own supply, with the extraction's line loads, row 15 as 16 real cells); readmc: the column slice
# (benches/readmc.sp, nominal: the whole sense block, 5 data columns and the replica); macro: the model
# bench's short whole-macro read (benches/model.sp, extracted array); setuphold: the setup and hold
# search. Energies of an operation: its 200 ns window from the input change before its edge, plus the
# CE = 0 window after it, less a quiet CE = 0 window.
CTRL_OPS = (("rd", "read of 42 after 21 (every address bit changes)"),
            ("wr", "write of 0101 over 1010 at 63 after a read of 0 (every address bit changes)"))
CTRL_PARTS = (("ctrl", "control VDD"), ("rowdec", "row decoder VDD"), ("coldec", "column decoder VDD"),
              ("wdrv", "write driver VDD"), ("pins", "VDD x charge into the input pins"))
FIELDS = [
    ("vdd_v", "V", "the corner"),
    ("temp_c", "C", "the corner"),
    ("t_clk_eval", "ns", "ctrl: CLK pin to EVAL (RWL rises with it), read of 42 after 21"),
    ("t_cell", "ns", "readmc: EVAL to the sense output of a reading-0 column"),
    ("r_replica", "", "readmc: EVAL to RDONE over EVAL to the sense output"),
    ("t_rdone_sae", "ns", "ctrl: RDONE to SAE"),
    ("t_sae_q", "ns", "readmc: SAE to the last Q (10 fF)"),
    ("t_rdone_wlf", "ns", "ctrl: RDONE to WL falling in a write"),
    ("t_rdone_end", "ns", "ctrl: RDONE to the cycle's end: the control idle (RDONE low, RDLB high, GO low, "
                          "M set, latches open) and then the row selects, RBL, RPRE, WSEL and DIN within 10 % "
                          "of VDD of their rails; the worse of a read and a write with a 20 ns CLK high phase"),
    ("t_setup", "ns", "setuphold: worst setup of A, D, CE, WE"),
    ("t_hold", "ns", "setuphold: worst hold of A, D, CE, WE"),
] + [
    (f"e_{op}_{part}", "fJ", f"ctrl: the {what}, {label}")
    for op, what in CTRL_OPS for part, label in CTRL_PARTS
] + [
    ("e_rd_sense", "fJ", "readmc: the sense block's supply over the 200 ns read of 0000 after 1111 (the "
                         "whole block, 16 columns and the replica; no scaling)"),
    ("e_wr_rep", "fJ", "ctrl: the write's replica stand-in (precharge, sense inverter, RDONE pair), for the "
                       "sense block in a write (its data columns stay precharged)"),
    ("e_wr_row", "fJ", "ctrl: the write's row 15, 16 real cells on VDDA (four flip)"),
    ("e_idle_periph", "fJ", "ctrl: a CE = 0 cycle after a CE = 0 cycle, control, decoders, drivers and pins"),
    ("i_leak_periph_ua", "uA", "ctrl: control, decoders and drivers, CE = 0 and CLK low, 300 to 700 ns after "
                               "the last cycle's window"),
    ("i_leak_row_ua", "uA", "ctrl: row 15's 16 cells (VDDA) at rest, same window; the array is ROWS such "
                            "rows (its replica column and edge cells left out)"),
    ("i_leak_sense_ua", "uA", "macro: the sense block's VDD branch, CE = 0 and CLK low, mean over 1 us "
                              "from 600 ns after the far read's edge"),
]
# Where each field comes from: the bench that builds it and checks it against the committed table.
SOURCE = {n: d.split(":")[0] for n, _, d in FIELDS}
T_CYCLE_E = 200.0   # ns: the cycle over which the energies are taken
ROWS = 16           # the array's rows


PARTS = ("ctrl", "rowdec", "coldec", "wdrv", "pins", "sense", "array")


def parts(r):
    """Energy of a read and a write by block (fJ), as the model sums them: the control bench's parts,
    the sense block (a read: the column slice's; a write: the replica stand-in's and the sense's
    leakage) and the array (a read: its leakage; a write: the written row and the other cells'
    leakage), each over the 200 ns cycle."""
    vt = r["vdd_v"] * T_CYCLE_E          # uA x V x ns = fJ
    rd = {p: r[f"e_rd_{p}"] for p, _ in CTRL_PARTS}
    wr = {p: r[f"e_wr_{p}"] for p, _ in CTRL_PARTS}
    rd["sense"] = r["e_rd_sense"]
    rd["array"] = ROWS * r["i_leak_row_ua"] * vt
    wr["sense"] = r["e_wr_rep"] + r["i_leak_sense_ua"] * vt
    wr["array"] = r["e_wr_row"] + (ROWS - 1) * r["i_leak_row_ua"] * vt
    return {"read": rd, "write": wr}


def derived(r):
    """The model's equations (model/tomxp.sv computes the same): times in ns, energies in fJ, uA."""
    t_strobe = r["t_clk_eval"] + r["r_replica"] * r["t_cell"]
    e = parts(r)
    vt = r["vdd_v"] * T_CYCLE_E
    return {"t_strobe": t_strobe,
            "t_access": t_strobe + r["t_rdone_sae"] + r["t_sae_q"],
            "t_write": t_strobe + r["t_rdone_wlf"],
            "t_cycle": t_strobe + r["t_rdone_end"],
            "e_read": sum(e["read"].values()), "e_write": sum(e["write"].values()),
            "e_idle": r["e_idle_periph"] + (ROWS * r["i_leak_row_ua"] + r["i_leak_sense_ua"]) * vt,
            "i_leak_ua": r["i_leak_periph_ua"] + ROWS * r["i_leak_row_ua"] + r["i_leak_sense_ua"]}


NAMES = [f[0] for f in FIELDS]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
HEAD = ("// tomxp model table (generated by benches/model.py through `make model`, from the block "
        "benches and the model deck at each corner; edit neither by hand)\n")


def fmt(v):
    return f"{v:.6g}" if "e" not in f"{v:.6g}" else f"{v:.6e}"


def write(path, rows, runs=""):
    """rows: {corner: {name: value}} for every corner in CORNERS."""
    out = [HEAD.rstrip("\n")]
    if runs:
        out.append(f"// figures from: {runs}")
    out.append("// fields: " + ", ".join(f"{n} [{u}]" if u else n for n, u, _ in FIELDS))
    for c in CORNERS:
        if c not in rows:
            raise SystemExit(f"model table: corner {c} is missing")
        row = rows[c]
        miss = [n for n in NAMES if n not in row]
        if miss:
            raise SystemExit(f"model table: corner {c} lacks {', '.join(miss)}")
        out.append(f'      "{c}": begin')
        items = [f"{n} = {fmt(row[n])};" for n in NAMES]
        for i in range(0, len(items), 4):
            out.append("        " + " ".join(items[i:i + 4]))
        out.append("      end")
    Path(path).write_text("\n".join(out) + "\n")


def read(path):
    """{corner: {name: value}} from a written table; every corner must hold every field."""
    rows, cur = {}, None
    for line in Path(path).read_text().splitlines():
        m = re.match(r'\s*"(\w+)": begin', line)
        if m:
            cur = rows.setdefault(m.group(1), {})
            continue
        if cur is not None:
            for n, v in re.findall(r"(\w+) = ([-+0-9.eE]+);", line):
                cur[n] = float(v)
    for c, row in rows.items():
        miss = [n for n in NAMES if n not in row]
        if miss:
            raise SystemExit(f"model table {path}: corner {c} lacks {', '.join(miss)}")
    return rows
