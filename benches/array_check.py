#!/usr/bin/env python3
"""Post step of every macro bench (second review of the plan, case 3): the netlist that a run
simulated must hold exactly one definition of tomxp_array, and that definition must carry extracted
wiring capacitance. Reads the deck that signoff ran ($SIGNOFF_DIR/run.sp) and the files it includes.

Prints array_definitions (must be 1) and array_wire_ff (the capacitors inside tomxp_array), and
exits 1, so that the run and every row on its bench fail, when there is a second definition or none,
or when the definition has no capacitor (a schematic or an extraction without parasitics).
"""
import os
import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}


def farads(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise SystemExit(f"array_check: cannot read capacitance '{text}'")
    suffix = m.group(2).lower()
    scale = 1e6 if suffix.startswith("meg") else UNITS.get(suffix[:1], 1.0)
    return float(m.group(1)) * scale


def lines_of(path, seen):
    """The lines of a deck with its .include files read in place (once each)."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    out = []
    for line in path.read_text(errors="replace").splitlines():
        m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if m and not m.group(1).startswith("/opt/"):
            out += lines_of(path.parent / m.group(1), seen)
        else:
            out.append(line)
    return out


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.sp"
    if not run.is_file():
        raise SystemExit(f"array_check: {run} is missing")
    defs, cap, inside = 0, 0.0, False
    for line in lines_of(run, set()):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == "tomxp_array":
            defs += 1
            inside = True
        elif key == ".ends" and inside:
            inside = False
        elif inside and key.startswith("c") and len(words) >= 4:
            cap += farads(words[3].split("=")[-1])
    print(f"array_definitions = {defs}")
    print(f"array_wire_ff = {cap * 1e15:.3f}")
    if defs != 1:
        print(f"array_check: tomxp_array is defined {defs} times in the simulated netlist", file=sys.stderr)
        return 1
    if cap <= 0:
        print("array_check: tomxp_array carries no extracted capacitance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
