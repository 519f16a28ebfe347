#!/usr/bin/env python3
"""ctrl_table.py: the control bench's figures against the model table"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import table  # noqa: E402
from figures import figures  # noqa: E402
from model import CTRL_FIGS, FigureError, differences, pick  # noqa: E402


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
    # off the table's corners (a crossing) nothing is judged: the row names the table's corners only
    if row is None or abs(row["vdd_v"] - vdd) > 1e-6 or abs(row["temp_c"] - temp) > 1e-6:
        print("table_corner = 0")
        return 0
    try:
        built = pick(figs, CTRL_FIGS, "the control bench")
        bad = differences(row, built, [f for f, _, _ in CTRL_FIGS])
    except FigureError as e:
        raise SystemExit(f"ctrl_table: {e}")
    for n, a, b in bad:
        print(f"ctrl_table: {n} at {corner}: committed {a:g}, bench {b:g}", file=sys.stderr)
    print("table_corner = 1")
    print(f"table_errors = {len(bad)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
