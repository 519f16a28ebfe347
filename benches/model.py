#!/usr/bin/env python3
"""Model bench of tomxp: a sign-off `command` bench, run once at each corner.

At the corner that signoff sets (SIGNOFF_CORNER, with SIGNOFF_HEADER and SIGNOFF_NETLIST: the kit's
models for the corner, and the blocks named in the bench's `cell` key, the array as its extraction):
  1. runs the column slice (benches/readmc.sp, nominal), for the cell, replica and strobe-to-Q times
     and the sense block's read energy;
  2. runs the model deck (benches/model.sp, generated): one short read on the whole macro for the
     transistors' access, then the sense block's standby current; the array check as every macro
     bench has it;
  3. writes the corner's row of the fields that it builds (model_row.json) and a whole table with the
     committed table's other fields: the control bench's (row ctrl_table checks those) and the setup
     and hold search's; runs the model in Icarus on the model deck's pattern (model/tomxp_read_tb.sv);
  4. prints access_error_pct and table_errors: the fields built here that differ from the committed
     table (model/tomxp_corners.svh) by more than the tolerance below.
Every ngspice run has one thread; a failed run, a missing figure or an Icarus error exits 1.

    make model       runs it and the control bench at the five corners and writes the table
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import table  # noqa: E402
from figures import figures  # noqa: E402

# The committed table must equal the one just built within 2 % of each figure, or 0.05 ns for the
# times (setup and hold lie near zero, where a share means nothing). The same netlist and corner give
# the same figures to the last digit on one machine; the tolerance covers another machine's
# arithmetic, and a slip in a block moves its figure by far more.
TOL_REL = 0.02
TOL_NS = 0.05

# Table fields and the figures that give them: (field, figure, scale).
CTRL_FIGS = ([("t_clk_eval", "t_clk_eval_ns", 1.0), ("t_rdone_sae", "t_rdone_sae_ns", 1.0),
              ("t_rdone_wlf", "t_rdone_wlf_ns", 1.0), ("t_rdone_end", "t_rdone_end_ns", 1.0)]
             + [(f"e_{op}_{p}", f"e_{op}_{p}_fj", 1.0) for op, _ in table.CTRL_OPS for p, _ in table.CTRL_PARTS]
             + [("e_wr_rep", "e_wr_rep_fj", 1.0), ("e_wr_row", "e_wr_row_fj", 1.0),
                ("e_idle_periph", "e_idle_periph_fj", 1.0),
                ("i_leak_periph_ua", "i_leak_periph_na", 1e-3), ("i_leak_row_ua", "i_leak_row_na", 1e-3)])
SLICE_FIGS = [("t_cell", "t_eval_so_ns", 1.0), ("r_replica", "r_replica", 1.0), ("t_sae_q", "t_sae_q_ns", 1.0),
              ("e_rd_sense", "e_sense_fj", 1.0)]
MACRO_FIGS = [("i_leak_sense_ua", "i_leak_sense_ua", 1.0)]
BUILT = [f for f, _, _ in SLICE_FIGS + MACRO_FIGS]


class FigureError(Exception):
    pass


def pick(figs, pairs, what):
    """{field: figure * scale} for pairs [(field, figure, scale)]; a missing or non-finite figure
    raises FigureError."""
    out = {}
    for field, fig, scale in pairs:
        if fig not in figs:
            raise FigureError(f"{what} did not print {fig}")
        v = figs[fig]
        if v != v or v in (float("inf"), float("-inf")):
            raise FigureError(f"{what}: {fig} is not a number")
        out[field] = v * scale
    return out


def built_row(slice_figs, macro_figs):
    """The fields that the model bench builds, from the column slice's and the model deck's figures.
    The slice must have read every bit right and the model deck too."""
    if slice_figs.get("q_errors") != 0:
        raise FigureError(f"the column slice read {slice_figs.get('q_errors')} wrong bits")
    if macro_figs.get("bit_errors") != 0:
        raise FigureError(f"the model deck read {macro_figs.get('bit_errors')} wrong bits")
    row = pick(slice_figs, SLICE_FIGS, "readmc.sp")
    row.update(pick(macro_figs, MACRO_FIGS, "model.sp"))
    if row["t_cell"] <= 0 or row["r_replica"] <= 0 or row["t_sae_q"] <= 0:
        raise FigureError("a time of the column slice is not positive")
    return row


def ctrl_row(figs):
    """The fields that the control bench gives, from its printed figures (errors must be 0)."""
    if figs.get("errors") != 0:
        raise FigureError(f"the control bench counted {figs.get('errors')} errors")
    return pick(figs, CTRL_FIGS, "the control bench")


def access_error_pct(t_model, t_transistor):
    """|model - transistors| / transistors, in %."""
    if not t_transistor > 0 or not t_model > 0:
        raise FigureError(f"access times must be positive (model {t_model}, transistors {t_transistor})")
    return abs(t_model - t_transistor) / t_transistor * 100.0


def within(name, committed, built):
    """A committed figure against the one just built: times within TOL_NS, the rest within TOL_REL."""
    if name.startswith("t_"):
        return abs(committed - built) <= TOL_NS
    if built == 0:
        return committed == 0
    return abs(committed - built) <= TOL_REL * abs(built)


def differences(committed, built, names):
    """[(name, committed, built)] of the names outside the tolerance; a name that either row lacks
    raises FigureError."""
    bad = []
    for n in names:
        if n not in committed or n not in built:
            raise FigureError(f"{n} is missing from the {'committed' if n not in committed else 'built'} row")
        if not within(n, committed[n], built[n]):
            bad.append((n, committed[n], built[n]))
    return bad


def fail(msg):
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


def run_folder():
    """The run that signoff set up: (corner, header, netlist, work folder, vdd, temp), with the folder
    made and its .spiceinit written (ngspice reads it from the folder that it runs in: the kit's PSP
    model, OSDI). A variable that is not set or not a number, or a missing model, raises FigureError."""
    env = os.environ
    try:
        corner, header, netlist = env["SIGNOFF_CORNER"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        work = Path(env["SIGNOFF_DIR"])
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        raise FigureError(f"{e} is not set (run through signoff)")
    work.mkdir(parents=True, exist_ok=True)
    osdi = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not (osdi / "psp103.osdi").is_file():
        raise FigureError(f"the kit's compiled PSP model is missing under {osdi}")
    (work / ".spiceinit").write_text("".join(f"osdi '{osdi / n}'\n" for n in ("psp103.osdi", "psp103_nqs.osdi")))
    return corner, header, netlist, work, vdd, temp

def run_model(tb, work, corner, include, defines=()):
    """Compiles model/tomxp.sv with the bench model/TB in Icarus (the table from the folder include)
    and runs it; returns (exit code, its printed figures); the log is work/TB.log. A compile error
    raises FigureError."""
    vvp = work / f"{tb}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-I", str(include), f'-DTOMXP_CORNER="{corner}"', *defines,
                           "-o", str(vvp), str(ROOT / "model" / "tomxp.sv"), str(ROOT / "model" / f"{tb}.sv")],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise FigureError("iverilog: " + comp.stderr.strip())
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (work / f"{tb}.log").write_text(sim.stdout + sim.stderr)
    return sim.returncode, figures(sim.stdout)


def subckts(path):
    names = set()
    for line in Path(path).read_text(errors="replace").splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt":
            names.add(w[1].lower())
    return names


def expand(path, supplied, seen):
    """A deck's lines with its .include files read in place, less every subcircuit that the
    sign-off's netlist supplies (as signoff drops a deck's own copies of the listed cells)."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    out, skip = [], False
    for line in path.read_text(errors="replace").splitlines():
        w = line.split()
        m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if m:
            out += expand(path.parent / m.group(1), supplied, seen)
            continue
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() in supplied:
            skip = True
            continue
        if skip:
            if w and w[0].lower() == ".ends":
                skip = False
            continue
        out.append(line)
    return out


def run_deck(deck, name, workdir, header, netlist):
    """Writes the deck with the corner's header and netlist in front, runs ngspice, returns the
    figures it printed."""
    supplied = subckts(netlist)
    body = expand(ROOT / "benches" / deck, supplied, set())
    title, rest = body[0], body[1:]
    text = [title, f".include {header}", f".include {netlist}"] + rest
    sp = workdir / f"{name}.sp"
    sp.write_text("\n".join(text) + "\n")
    log = workdir / f"{name}.log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", str(sp)], cwd=workdir, stdout=f, stderr=subprocess.STDOUT).returncode
    out = log.read_text(errors="replace")
    if rc != 0:
        fail(f"ngspice failed on {deck} (exit {rc}); see {log}")
    for bad in ("timestep too small", "simulation(s) aborted", "no such vector", "error:"):
        if bad in out.lower():
            fail(f"{deck}: '{bad}' in {log}")
    return figures(out), sp


def main():
    env = os.environ
    try:
        corner, header, netlist, work, vdd, temp = run_folder()
    except FigureError as e:
        fail(str(e))

    committed_path = ROOT / "model" / "tomxp_corners.svh"
    committed = table.read(committed_path) if committed_path.is_file() else {}
    if corner not in committed:
        fail(f"the committed table has no row for {corner} (make model writes it)")

    # 1. the column slice; 2. the model deck on the whole macro, its array from the extraction
    mc, _ = run_deck("readmc.sp", "readmc", work, header, netlist)
    deck, sp = run_deck("model.sp", "run", work, header, netlist)
    chk = subprocess.run([sys.executable, str(ROOT / "benches" / "array_check.py")], env=dict(env, SIGNOFF_DIR=str(work)),
                         capture_output=True, text=True)
    sys.stdout.write(chk.stdout)
    if chk.returncode != 0:
        fail("array check: " + chk.stderr.strip())
    try:
        built = built_row(mc, deck)
        t_tr = pick(deck, [("t", "t_access_ns", 1.0)], "model.sp")["t"]
    except FigureError as e:
        fail(str(e))

    # 3. the row, the whole table, the model in Icarus
    built.update({"vdd_v": vdd, "temp_c": temp})
    (work / "model_row.json").write_text(json.dumps({corner: built}, indent=1) + "\n")
    row = dict(committed[corner])
    row.update(built)
    rows = {c: committed.get(c, row) for c in table.CORNERS}
    rows[corner] = row
    table.write(work / "tomxp_corners.svh", rows, f"benches/model.py at {corner} (this run) and the committed table")

    try:
        rc, icf = run_model("tomxp_read_tb", work, corner, work)
    except FigureError as e:
        fail(str(e))
    if rc != 0 or "t_access_ns" not in icf or "bit_errors" not in icf:
        fail("the model's read bench did not run through; see tomxp_read_tb.log")
    try:
        err = access_error_pct(icf["t_access_ns"], t_tr)
        # 4. the committed table against the fields just built
        bad = differences(committed[corner], built, BUILT)
    except FigureError as e:
        fail(str(e))
    for n, a, b in bad:
        print(f"model bench: table differs at {corner}: {n}: committed {a:g}, built {b:g}", file=sys.stderr)
    d = table.derived(row)

    print(f"t_access_transistor_ns = {t_tr:.4f}")
    print(f"t_access_model_ns = {icf['t_access_ns']:.4f}")
    print(f"access_error_pct = {err:.3f}")
    print(f"model_bit_errors = {icf['bit_errors']:g}")
    print(f"model_violations = {icf.get('violations', -1):g}")
    print(f"table_errors = {len(bad)}")
    for n in BUILT:
        print(f"{n} = {built[n]:.6g}")
    print(f"e_read_fj = {d['e_read']:.4g}")
    print(f"e_write_fj = {d['e_write']:.4g}")
    print(f"e_idle_fj = {d['e_idle']:.4g}")
    print(f"i_leak_ua = {d['i_leak_ua']:.6g}")
    print(f"t_cycle_ns = {d['t_cycle']:.4f}")
    # the model's standby current and the array's part against the model deck's whole macro (which
    # holds its rshunt's current too: up to 0.66 pA a node)
    print(f"i_leak_macro_ua = {deck.get('i_leak_macro_ua', float('nan')):.6g}")
    print(f"i_leak_array_model_ua = {table.ROWS * row['i_leak_row_ua']:.6g}")
    print(f"i_leak_array_macro_ua = {deck.get('i_leak_array_ua', float('nan')):.6g}")
    return 0


def collect(folder, shfolder, out=ROOT / "model" / "tomxp_corners.svh"):
    """make model: the table from the model and control benches' runs at the five corners (folder:
    their signoff --out) and the setup and hold search's (shfolder). Each corner's built fields from
    the model bench, the control's from the control bench's log, setup and hold from the search."""
    rows = {}
    for c in table.CORNERS:
        try:
            f = Path(folder) / "spec" / "model" / c / "model_row.json"
            if not f.is_file():
                raise FigureError(f"{f} is missing: the model bench did not run through at {c}")
            rows.update(json.loads(f.read_text()))
            log = Path(folder) / "spec" / "ctrl" / c / "run.log"
            if not log.is_file():
                raise FigureError(f"{log} is missing: the control bench did not run at {c}")
            rows[c].update(ctrl_row(figures(log.read_text(errors="replace"))))
            sh = Path(shfolder) / "spec" / "setuphold" / c / "setuphold.json"
            if not sh.is_file():
                raise FigureError(f"{sh} is missing: the setup and hold search did not run through at {c}")
            fig = json.loads(sh.read_text()).get("figures", {})
            rows[c].update(pick(fig, [("t_setup", "setup_ns", 1.0), ("t_hold", "hold_ns", 1.0)], str(sh)))
        except (FigureError, KeyError) as e:
            fail(str(e))
    sh_runs = f"`signoff sim signoff/tomxp.toml setuphold` at the five corners ({shfolder})"
    table.write(out, rows, f"`signoff sim signoff/tomxp.toml model ctrl` at the five corners ({folder}); {sh_runs}")
    print(f"{out} written from {folder} and {shfolder}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--collect":
        sys.exit(collect(sys.argv[2], sys.argv[3]))
    sys.exit(main())
