#!/usr/bin/env python3
"""The read-energy map: the charge that each periphery gate and line driver draws in the energy
bench's two measured reads at tt, sorted, with its sum against the block parts.

    python3 tools/energy_map.py [--corner tt] [--top N]      (make energy-map)

A copy of the periphery's netlists under build/energy_map/ gives every top-level instance of the
five periphery blocks (control, row decoder, column decoder, write drivers, sense) its own 0 V
supply branch: the instance's VDD terminals (supply and wells) are renamed VDD_<instance>, fed from
the block's VDD through `v_<instance> VDD VDD_<instance> 0`. The product netlists keep their form.
The energy deck (benches/energy.sp) runs on that copy through signoff, with one energy measure a
branch over each measured read's window (the deck's own windows); the map lists every branch's
energy, the larger read first (the one that read_fj takes), and checks that each block's branches
add up to the block's part within 1 %: a map that does not add up fails (exit 1).
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/energy_map"
BLOCKS = {"ctrl": "tomxp_ctrl", "rowdec": "tomxp_rowdec", "coldec": "tomxp_coldec",
          "wdrv": "tomxp_wdrv", "sense": "tomxp_sense"}
WINDOWS = {"r0": ("500n", "700n"), "r1": ("700n", "900n")}   # the energy deck's measured reads
TOLERANCE = 0.01


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_block(text, subckt):
    """The block's top subcircuit with one supply branch an instance; returns (text, instances)."""
    lines, out, insts, inside = logical_lines(text), [], [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:2] == [".ends", subckt]:
            inside = False
        elif inside and words and words[0].lower().startswith("x") and "VDD" in words[1:]:
            name = words[0]
            node = f"VDD_{name}"
            out.append(" ".join([name] + [node if w == "VDD" else w for w in words[1:]]))
            out.append(f"v_{name} VDD {node} 0")
            insts.append(name)
            continue
        out.append(line)
    if not insts:
        raise SystemExit(f"energy_map: no instance on VDD found in {subckt}")
    return "\n".join(out) + "\n", insts


def build(corner):
    if OUT.exists():
        shutil.rmtree(OUT)
    (OUT / "cells").mkdir(parents=True)
    (OUT / "benches/ic").mkdir(parents=True)
    branches = {}
    for cell in (ROOT / "cells").glob("*.sp"):
        text = cell.read_text()
        block = next((b for b, s in BLOCKS.items() if cell.stem == s), None)
        if block:
            text, insts = split_block(text, BLOCKS[block])
            branches[block] = insts
        (OUT / "cells" / cell.name).write_text(text)
    shutil.copy(ROOT / "benches/ic/energy.ic", OUT / "benches/ic/energy.ic")
    deck = (ROOT / "benches/energy.sp").read_text()
    saves, meas = [], []
    for block, insts in branches.items():
        for inst in insts:
            cur = f"i(v.xdut.x{block}.v_{inst})"
            saves.append(cur)
            for tag, (t0, t1) in WINDOWS.items():
                meas.append(f"let pm = v(vdd)*{cur}")
                meas.append(f"meas tran em integ pm from={t0} to={t1}")
                meas.append(f"let em_fj = em*1e15")
                meas.append(f'echo "map {tag} {block} {inst} = $&em_fj"')
    save_lines = [".save " + " ".join(saves[k:k + 8]) for k in range(0, len(saves), 8)]
    deck = deck.replace("\n.control\n", "\n" + "\n".join(save_lines) + "\n.control\n", 1)
    deck = deck.replace("\n.endc\n", "\n" + "\n".join(meas) + "\n.endc\n", 1)
    if deck.count("map r0 ") == 0:
        raise SystemExit("energy_map: the energy deck's .control block was not found")
    (OUT / "benches/energy.sp").write_text(deck)
    cfg = (ROOT / "signoff/tomxp.toml").read_text()
    cfg = cfg.replace('schematic = "cells/{cell}.sp"', 'schematic = "build/energy_map/cells/{cell}.sp"')
    cfg = cfg.replace('"cells/tomxp_array.sp", "cells/tomxp_bitcell.sp"',
                      '"build/energy_map/cells/tomxp_array.sp", "build/energy_map/cells/tomxp_bitcell.sp"')
    cfg = cfg.replace('deck = "benches/energy.sp"', 'deck = "build/energy_map/benches/energy.sp"')
    if "build/energy_map/benches/energy.sp" not in cfg or "build/energy_map/cells/{cell}.sp" not in cfg:
        raise SystemExit("energy_map: signoff/tomxp.toml no longer has the keys this script redirects")
    # only the energy bench is wanted; the rest of the configuration is kept as it is
    (OUT / "map.toml").write_text(cfg)
    return branches


def run(corner):
    rel = OUT.relative_to(ROOT)
    cmd = ["signoff", "sim", str(rel / "map.toml"), "energy", "--corner", corner, "--out", str(rel / "run")]
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    logs = sorted((OUT / "run").rglob("*.log"))
    text = res.stdout + res.stderr + "".join(p.read_text(errors="replace") for p in logs)
    (OUT / "run.txt").write_text(text)
    return text


def parse(text):
    fig = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        fig[m.group(1)] = float(m.group(2))
    rows = {}
    for m in re.finditer(r"^map (r[01]) (\w+) (\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        rows[(m.group(1), m.group(2), m.group(3))] = float(m.group(4))
    return fig, rows


def incomplete(fig, rows, branches):
    """What the run did not print of the block parts, totals and branch figures ('' if nothing)."""
    need = [f"e_{b}_{t}_fj" for b in BLOCKS for t in WINDOWS] + ["read_fj", "e_all_r0_fj", "e_all_r1_fj"]
    missing = [k for k in need if k not in fig]
    count = sum(len(v) for v in branches.values()) * len(WINDOWS)
    if missing or len(rows) != count:
        return f"the run gave {len(rows)} of {count} branch figures; missing {missing[:6]}"
    return ""


def larger_read(fig):
    """The measured read with the larger energy (the one that read_fj takes)."""
    return "r0" if fig["e_all_r0_fj"] >= fig["e_all_r1_fj"] else "r1"


def block_sums(rows, fig, t):
    """[(block, its branches' sum, its part, within TOLERANCE)] for read t."""
    out = []
    for b in BLOCKS:
        total = sum(v for (tt, bb, _), v in rows.items() if tt == t and bb == b)
        part = fig[f"e_{b}_{t}_fj"]
        out.append((b, total, part, abs(total - part) <= TOLERANCE * max(abs(part), 1.0)))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--top", type=int, default=40, help="rows of the sorted list to print")
    args = ap.parse_args()
    branches = build(args.corner)
    text = run(args.corner)
    fig, rows = parse(text)
    gap = incomplete(fig, rows, branches)
    if gap:
        print(f"energy_map: {gap}; see {(OUT / 'run.txt').relative_to(ROOT)}")
        return 1
    tag = larger_read(fig)
    names = {"r0": "0000 at address 63 after 1111 at 0", "r1": "1111 at address 0 after 0000 at 63"}
    print(f"energy map, energy bench at {args.corner} (extracted array, schematic periphery): "
          f"read_fj = {fig['read_fj']:.2f} fJ")
    ok = True
    for t in (tag, "r1" if tag == "r0" else "r0"):
        print(f"\nread {t} ({names[t]}): {fig[f'e_all_{t}_fj']:.2f} fJ in all")
        items = sorted(((v, b, i) for (tt, b, i), v in rows.items() if tt == t), reverse=True)
        for k, (v, b, i) in enumerate(items[:args.top], 1):
            print(f"  {k:3d}  {v:7.2f} fJ  {b:6s} {i}")
        print(f"  ... {max(0, len(items) - args.top)} more branches, {sum(v for v, _, _ in items[args.top:]):.2f} fJ")
        for b, total, part, good in block_sums(rows, fig, t):
            ok &= good
            print(f"  {b:6s}: branches {total:7.2f} fJ, block part {part:7.2f} fJ {'' if good else 'MISMATCH'}")
        rest = fig[f"e_all_{t}_fj"] - sum(fig[f"e_{b}_{t}_fj"] for b in BLOCKS)
        print(f"  outside the periphery blocks (pins {fig[f'e_in_{t}_fj']:.2f}, array supply "
              f"{fig[f'e_vdda_{t}_fj']:.2f}): {rest:.2f} fJ")
    print(f"\nmap_sum_check = {0 if ok else 1}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
