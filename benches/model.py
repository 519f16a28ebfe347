#!/usr/bin/env python3
"""Model bench of tomxp: a sign-off `command` bench, run once at each corner.

At the corner that signoff sets (SIGNOFF_CORNER, with SIGNOFF_HEADER and SIGNOFF_NETLIST: the kit's
models for the corner, and the blocks named in the bench's `cell` key, the array as its extraction):
  1. runs the column slice (benches/readmc.sp, nominal: no mismatch is drawn), the block bench that
     the model's cell, replica and strobe-to-Q times come from. Two benches of their own give the
     rest: the control bench (benches/ctrl.sp: CLK to EVAL, RDONE to SAE, RDONE to WL falling, RDONE
     to the cycle's end), which the sign-off runs at every corner anyway and checks against the
     committed table (row ctrl_table, benches/ctrl_table.py), and the setup and hold search
     (benches/setuphold.py, about 19 CPU minutes a corner), which CI does not run. Here both come
     from the committed table; `make model` runs both benches beside this one and writes their
     figures into the table (collect, below);
  2. runs the model deck (benches/model.sp, generated): the read bench's pattern on the whole macro
     for the transistors' access, the read and write energy by part, a CE = 0 cycle and the standby
     current;
  3. writes the corner's row of the model table and a whole table with it ($SIGNOFF_DIR), and runs
     the model in Icarus on the read bench's pattern (model/tomxp_read_tb.sv) with that table;
  4. prints access_error_pct = |model access - transistor access| / transistor access, and
     table_errors: the committed table's figures at this corner (model/tomxp_corners.svh) that differ
     from the ones just built by more than the tolerance below (second review of the plan, case 4);
     every figure but the control's times (row ctrl_table) and setup and hold.
Every ngspice run has one thread; a failed run, a missing figure or an Icarus error exits 1.

    make model       runs it at the five corners and writes model/tomxp_corners.svh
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

# The control's times in the table and the control bench's figures that give them (ctrl_table and
# collect read them from the control bench's log).
CTRL_PAIRS = [("t_clk_eval", "t_clk_eval_ns"), ("t_rdone_sae", "t_rdone_sae_ns"),
              ("t_rdone_wlf", "t_rdone_wlf_ns"), ("t_rdone_end", "t_rdone_end_ns")]
# Figures that this bench takes from the committed table rather than builds
FROM_TABLE = [name for name, _ in CTRL_PAIRS] + ["t_setup", "t_hold"]


def fail(msg):
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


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


def need(figs, deck, names):
    miss = [n for n in names if n not in figs]
    if miss:
        fail(f"{deck} did not print {', '.join(miss)}")


def main():
    env = os.environ
    try:
        corner, header, netlist = env["SIGNOFF_CORNER"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        work = Path(env["SIGNOFF_DIR"])
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except KeyError as e:
        fail(f"{e} is not set (run through signoff)")
    work.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the folder that it runs in: the kit's PSP model (OSDI)
    osdi = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not (osdi / "psp103.osdi").is_file():
        fail(f"the kit's compiled PSP model is missing under {osdi}")
    (work / ".spiceinit").write_text("".join(f"osdi '{osdi / n}'\n" for n in ("psp103.osdi", "psp103_nqs.osdi")))

    committed_path = ROOT / "model" / "tomxp_corners.svh"
    committed = table.read(committed_path) if committed_path.is_file() else {}
    if corner not in committed:
        fail(f"the committed table has no row for {corner} (make model writes it)")

    # 1. the column slice
    mc, _ = run_deck("readmc.sp", "readmc", work, header, netlist)
    need(mc, "readmc.sp", ["t_eval_so_ns", "r_replica", "t_sae_q_ns", "q_errors"])
    if mc["q_errors"] != 0:
        fail(f"the column slice read {mc['q_errors']:g} wrong bits")
    # 2. the model deck on the whole macro (its array from the extraction: checked as every macro
    # bench checks it)
    deck, sp = run_deck("model.sp", "run", work, header, netlist)
    need(deck, "model.sp", ["t_access_ns", "bit_errors", "e_idle", "i_leak_ua"])
    if deck["bit_errors"] != 0:
        fail(f"the model deck read {deck['bit_errors']:g} wrong bits")
    chk = subprocess.run([sys.executable, str(ROOT / "benches" / "array_check.py")], env=dict(env, SIGNOFF_DIR=str(work)),
                         capture_output=True, text=True)
    sys.stdout.write(chk.stdout)
    if chk.returncode != 0:
        fail("array check: " + chk.stderr.strip())

    # 3. the table row, the whole table, the model in Icarus
    row = {"vdd_v": vdd, "temp_c": temp,
           "t_cell": mc["t_eval_so_ns"], "r_replica": mc["r_replica"], "t_sae_q": mc["t_sae_q_ns"],
           "e_idle": deck["e_idle"], "i_leak_ua": deck["i_leak_ua"]}
    for op in ("rd", "wr"):
        for part in ("ctrl", "rowdec", "coldec", "wdrv", "sense", "array", "pins"):
            need(deck, "model.sp", [f"e_{op}_{part}"])
            row[f"e_{op}_{part}"] = deck[f"e_{op}_{part}"]
    (work / "model_row.json").write_text(json.dumps({corner: row}, indent=1) + "\n")
    # the control's times and setup and hold: the committed table's (step 1), left out of the check
    for name in FROM_TABLE:
        row[name] = committed[corner][name]
    rows = {c: committed.get(c, row) for c in table.CORNERS}
    rows[corner] = row
    table.write(work / "tomxp_corners.svh", rows, f"benches/model.py at {corner} (this run) and the committed table")

    vvp = work / "read_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-I", str(work), f'-DTOMXP_CORNER="{corner}"', "-o", str(vvp),
                           str(ROOT / "model" / "tomxp.sv"), str(ROOT / "model" / "tomxp_read_tb.sv")],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        fail("iverilog: " + comp.stderr.strip())
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (work / "read_tb.log").write_text(sim.stdout + sim.stderr)
    icf = figures(sim.stdout)
    if sim.returncode != 0 or "t_access_ns" not in icf or "bit_errors" not in icf:
        fail("the model's read bench did not run through; see read_tb.log")

    t_tr, t_mod = deck["t_access_ns"], icf["t_access_ns"]
    err = abs(t_mod - t_tr) / t_tr * 100.0

    # 4. the committed table against the one just built
    bad, worst = [], 0.0
    for name in table.NAMES:
        if name in FROM_TABLE:
            continue
        a, b = committed[corner][name], row[name]
        rel = abs(a - b) / abs(b) if b else (0.0 if a == b else 1.0)
        tol_ok = abs(a - b) <= TOL_NS if name.startswith("t_") else rel <= TOL_REL
        worst = max(worst, rel)
        if not tol_ok:
            bad.append(f"{name}: committed {a:g}, built {b:g}")
    for b in bad:
        print(f"model bench: table differs at {corner}: {b}", file=sys.stderr)

    print(f"t_access_transistor_ns = {t_tr:.4f}")
    print(f"t_access_model_ns = {t_mod:.4f}")
    print(f"access_error_pct = {err:.3f}")
    print(f"model_bit_errors = {icf['bit_errors']:g}")
    print(f"model_violations = {icf.get('violations', -1):g}")
    print(f"table_errors = {len(bad)}")
    print(f"table_worst_pct = {worst * 100:.3f}")
    for name in table.NAMES[2:]:
        print(f"{name} = {row[name]:.6g}")
    print(f"e_read_fj = {sum(row[f'e_rd_{p}'] for p in ('ctrl', 'rowdec', 'coldec', 'wdrv', 'sense', 'array', 'pins')):.4g}")
    print(f"e_write_fj = {sum(row[f'e_wr_{p}'] for p in ('ctrl', 'rowdec', 'coldec', 'wdrv', 'sense', 'array', 'pins')):.4g}")
    return 0


def collect(folder):
    """make model: the table from one signoff run at the five corners (folder: its --out): each
    corner's row from the model bench, the control's times from the control bench's log, setup and
    hold from the setup and hold bench."""
    rows, runs = {}, []
    for c in table.CORNERS:
        f = Path(folder) / "spec" / "model" / c / "model_row.json"
        if not f.is_file():
            fail(f"{f} is missing: the model bench did not run through at {c}")
        rows.update(json.loads(f.read_text()))
        log = Path(folder) / "spec" / "ctrl" / c / "run.log"
        if not log.is_file():
            fail(f"{log} is missing: the control bench did not run at {c}")
        ctrl = figures(log.read_text(errors="replace"))
        need(ctrl, str(log), ["errors"] + [fig for _, fig in CTRL_PAIRS])
        if ctrl["errors"] != 0:
            fail(f"the control bench counted {ctrl['errors']:g} errors at {c}")
        for name, fig in CTRL_PAIRS:
            rows[c][name] = ctrl[fig]
        s = Path(folder) / "spec" / "setuphold" / c / "setuphold.json"
        if not s.is_file():
            fail(f"{s} is missing: the setup and hold bench did not run through at {c}")
        sh = json.loads(s.read_text())
        fig = sh.get("figures", {})
        if "setup_ns" not in fig or "hold_ns" not in fig:
            fail(f"{s} has no setup_ns or hold_ns")
        rows[c]["t_setup"], rows[c]["t_hold"] = fig["setup_ns"], fig["hold_ns"]
        runs += [str(f.parent), str(log.parent), str(s.parent)]
    table.write(ROOT / "model" / "tomxp_corners.svh", rows,
                f"`signoff sim signoff/tomxp.toml model ctrl setuphold` at the five corners ({folder})")
    print(f"model/tomxp_corners.svh written from {', '.join(runs)}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--collect":
        sys.exit(collect(sys.argv[2]))
    sys.exit(main())
