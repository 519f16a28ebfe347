#!/usr/bin/env python3
"""Post step of the control bench (second review of the plan, case 4): the control's times that the
model takes from this bench (CLK to EVAL, RDONE to SAE, RDONE to WL falling, RDONE to the cycle's end)
against the committed model table (model/tomxp_corners.svh) at the run's corner.

Reads the figures that the deck printed ($SIGNOFF_DIR/run.log). At a corner of the table (the same
process, supply and temperature) prints table_errors: the times that differ from the table by more
than the model bench's tolerance (0.05 ns), and exits 1 if a figure is missing. At any other point
(a crossing) it prints table_corner = 0 and judges nothing: the row on table_errors names the
table's corners only, so a missing figure there fails it.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import table  # noqa: E402
from figures import figures  # noqa: E402
from model import CTRL_PAIRS, TOL_NS  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    log = work / "run.log"
    if not log.is_file():
        raise SystemExit(f"ctrl_table: {log} is missing")
    figs = figures(log.read_text(errors="replace"))
    rows = table.read(ROOT / "model" / "tomxp_corners.svh")
    row = rows.get(corner)
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SystemExit("ctrl_table: SIGNOFF_VDD or SIGNOFF_TEMP is not set")
    if row is None or abs(row["vdd_v"] - vdd) > 1e-6 or abs(row["temp_c"] - temp) > 1e-6:
        print("table_corner = 0")
        return 0
    bad = 0
    for name, fig in CTRL_PAIRS:
        if fig not in figs:
            raise SystemExit(f"ctrl_table: the control bench did not print {fig}")
        if abs(figs[fig] - row[name]) > TOL_NS:
            bad += 1
            print(f"ctrl_table: {name} at {corner}: committed {row[name]:g} ns, bench {figs[fig]:g} ns", file=sys.stderr)
    print("table_corner = 1")
    print(f"table_errors = {bad}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
