#!/usr/bin/env python3
"""Runs the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, ihp-sg13g2, sg13g2_stdcell) on
the March C- controller, rtl/tomxp_bist.sv, and prints its figures.

    python3 flow/run_flow.py [--check] [--write-paths]

flow/config.mk and flow/constraint.sdc configure the flow; its WORK_HOME is build/flow (emptied
first), its log build/flow/flow.log, two threads (NUM_CORES=2). Timing is that of the kit's 1.08 V
slow and 1.32 V fast standard-cell corners (the only ones the kit characterises; the controller runs
at the macro's 0.6 V). Prints, read from the flow's own reports:
    setup_slack_ns   worst setup slack over both corners (6_report.json, finish__timing__setup__ws)
    hold_slack_ns    worst hold slack over both corners (finish__timing__hold__ws)
    drc_violations   detailed routing's count after its last iteration (5_route.json), which the
                     violation list 5_route_drc.rpt must repeat
    clock_period_ns  the clock's period in the SDC that the flow wrote last (6_final.sdc)
    path_diffs       lines of the timing paths just found (build/flow/bistpath_paths.txt) that differ
                     from the committed ones (flow/bistpath_paths.txt), both ways

The timing paths (design review D11): the kit's standard cells have no Liberty below 1.08 V, so the
flow cannot time the controller at its 0.6 V; benches/bistpath.py simulates its worst paths from the
kit's transistor netlists instead, and reads them from flow/bistpath_paths.txt, which this script
writes (flow/paths.tcl reports the routed design in OpenROAD: the worst setup path at the slow
corner, the worst register-to-register setup path there and the worst hold path at the fast
corner, each with its launch and capture clock paths, every net's wire capacitance from the SPEF
and every load pin). Each stage also carries the values of its other inputs that pass the path's
edge through the cell, found from the cell's Liberty function. With --write-paths the committed file
is rewritten (make bistpaths); a path_diffs above 0 says that the flow has moved and the file and
the bench's figures are stale.

Exits non-zero when the flow fails or a report is missing or unparsed; with --check also when a
slack is negative, a violation is left, the period is over 200 ns or the paths differ (make bist).
"""
import difflib
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
SUB = os.path.join("ihp-sg13g2", "tomxp_bist", "base")
PATHS = os.path.join(ROOT, "flow", "bistpath_paths.txt")
LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
OUTPUTS = ("X", "Y", "Q", "Q_N")       # the output pins of the kit's cells that the paths use


def die(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        die(f"the flow's report {path} is missing")
    with open(path) as f:
        return f.read()


def metric(path, key):
    """The last value of key in an ORFS metrics file (it may repeat a key)."""
    text = read(path)
    found = re.findall(r'"%s"\s*:\s*(-?[0-9.eE+-]+)' % re.escape(key), text)
    if not found:
        die(f"{path} has no {key}")
    try:
        json.loads(text)            # the file must be whole
    except ValueError as err:
        die(f"{path} is not whole: {err}")
    return float(found[-1])


# ---- the timing paths for the 0.6 V check (benches/bistpath.py) ----

POINT = re.compile(r"^\s*(?:\d+\s+[-\d.]+\s+)?[-\d.]+\s+([-\d.]+)\s+([\^v])\s+(\S+)\s+\((.+)\)\s*$")
CLOCK = re.compile(r"^\s*[-\d.]+\s+([-\d.]+)\s+clock \S+ \((rise|fall) edge\)")
NETLINE = re.compile(r"^\s+(\S+) \(net\)\s*$")
EDGE = {"^": "rise", "v": "fall"}


def parse_path(name, text):
    """One report_checks path (full_clock_expanded, nets) -> its launch and capture points."""
    if "data arrival time" not in text or "data required time" not in text:
        die(f"the path report {name} is not whole")
    launch_txt, capture_txt = text.split("data arrival time", 1)
    parts = []
    for part in (launch_txt, capture_txt.split("data required time", 1)[0]):
        clock, points, net = None, [], None
        for line in part.splitlines():
            m = CLOCK.match(line)
            if m and clock is None:
                clock = float(m.group(1))
                continue
            m = NETLINE.match(line)
            if m:
                if not points:
                    die(f"{name}: a net before any pin")
                points[-1]["net"] = m.group(1)
                continue
            m = POINT.match(line)
            if m:
                if m.group(3) in ("clock", "data"):
                    continue
                pin, desc = m.group(3), m.group(4)
                points.append({"pin": pin, "cell": desc, "edge": EDGE[m.group(2)]})
        if clock is None:
            die(f"{name}: no clock edge in the report")
        parts.append((clock, points))
    (t_launch, launch), (t_capture, capture) = parts
    if not launch or launch[0]["cell"] != "in" or launch[-1]["cell"] == "in":
        die(f"{name}: the launch path does not start at a clock port")
    return {"name": name, "avail": t_capture - t_launch, "launch": launch, "capture": capture}


def parse_nets(text):
    """report_net blocks -> {net: {"wire": fF, "loads": [(pin, cell or "port", pin fF)]}}."""
    nets = {}
    for block in re.split(r"^Net ", text, flags=re.M)[1:]:
        lines = block.splitlines()
        name = lines[0].strip()
        m = re.search(r"Wire capacitance:\s*([0-9.eE+]+)(?:-([0-9.eE+]+))?", block)
        if not m:
            die(f"report_net {name}: no wire capacitance")
        wire = max(float(m.group(1)), float(m.group(2) or 0))   # pF, the larger of a range
        loads = []
        if "Load pins" in block:
            for line in block.split("Load pins", 1)[1].splitlines():
                m1 = re.match(r"^\s+(\S+) input \((\S+)\)", line)
                m2 = re.match(r"^\s+(\S+) output port pin ([0-9.eE+]+)", line)
                if m1:
                    loads.append((m1.group(1), m1.group(2), None))
                elif m2:
                    loads.append((m2.group(1), "port", float(m2.group(2)) * 1e3))
        nets[name] = {"wire": wire * 1e3, "loads": loads}
    return nets


def liberty_functions(path):
    """{cell: {output pin: function}} of a Liberty file (combinational outputs only)."""
    text = read(path)
    funcs = {}
    for m in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", text):
        end = text.find("\n  cell (", m.end())
        body = text[m.end(): end if end > 0 else len(text)]
        funcs[m.group(1)] = {p.group(1): p.group(2) for p in re.finditer(
            r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?function\s*:\s*\"([^\"]+)\"", body)}
    return funcs


def evaluate(expr, values):
    """A Liberty boolean function (! ' * & + | ^, parentheses) at 0/1 input values."""
    tokens = re.findall(r"\w+|[!*&+|^()']", expr)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        if peek() == "(":
            take()
            v = orexp()
            if take() != ")":
                die(f"unbalanced function {expr}")
        else:
            tok = take()
            if tok in ("0", "1"):
                v = int(tok)
            elif tok not in values:
                die(f"function {expr}: {tok} is not an input")
            else:
                v = values[tok]
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andexp():
        v = unary()
        while peek() in ("*", "&") or (peek() not in (None, "+", "|", "^", ")")):
            if peek() in ("*", "&"):
                take()
            v &= unary()
        return v

    def xorexp():
        v = andexp()
        while peek() == "^":
            take()
            v ^= andexp()
        return v

    def orexp():
        v = xorexp()
        while peek() in ("+", "|"):
            take()
            v |= xorexp()
        return v

    v = orexp()
    if pos != len(tokens):
        die(f"function {expr} is not read whole")
    return v


def side_values(cell, pin, in_edge, out, out_edge, funcs):
    """Values of a cell's other inputs that pass the path's edge on pin to out: the first (in
    binary order of the inputs sorted by name) for which out follows pin with the reported edge."""
    f = funcs.get(cell, {}).get(out)
    if f is None:
        die(f"no Liberty function for {cell}/{out}")
    inputs = sorted(set(re.findall(r"[A-Za-z_]\w*", f)) - {pin})
    after = 1 if in_edge == "rise" else 0
    want = 1 if out_edge == "rise" else 0
    for k in range(2 ** len(inputs)):
        vals = {n: (k >> (len(inputs) - 1 - i)) & 1 for i, n in enumerate(inputs)}
        before_v = evaluate(f, dict(vals, **{pin: 1 - after}))
        after_v = evaluate(f, dict(vals, **{pin: after}))
        if after_v == want and before_v != want:
            return vals
    die(f"{cell}: no values of the other inputs pass {pin} {in_edge} to {out} {out_edge}")


def stages(points, funcs, path):
    """Pairs of (input pin, output pin) of one cell along a path's points -> stage lines."""
    out = []
    i = 1                                        # points[0] is the clock port
    while i + 1 < len(points):
        a, b = points[i], points[i + 1]
        inst, pin = a["pin"].rsplit("/", 1)
        inst2, opin = b["pin"].rsplit("/", 1) if "/" in b["pin"] else (None, None)
        if inst2 != inst or opin not in OUTPUTS:
            break
        if "net" not in b:
            die(f"{path}: {b['pin']} drives no net in the report")
        cell = a["cell"]
        if opin in ("Q", "Q_N") and pin == "CLK":
            side = ""                            # a flop's launch: D and RESET_B set by the bench
        else:
            vals = side_values(cell, pin, a["edge"], opin, b["edge"], funcs)
            side = " ".join(f"{n}={v}" for n, v in vals.items())
        out.append(f"stage {inst} {cell} {pin} {opin} {b['edge']} {b['net']}"
                   + (f" {side}" if side else ""))
        i += 2
    return out, points[i:]


def path_lines(path, funcs):
    name, launch, capture = path["name"], path["launch"], path["capture"]
    lines = [f"path {name} avail_ns={path['avail']:g}"]
    lines.append(f"launch {launch[0]['pin']} {launch[0]['edge']} {launch[0]['net']}")
    st, rest = stages(launch, funcs, name)
    lines += st
    if len(rest) != 1:
        die(f"{name}: the launch path does not end at one endpoint after its stages")
    end = rest[0]
    if end["cell"] == "out":
        lines.append(f"end {end['pin']} port - {end['edge']}")
    else:
        inst, pin = end["pin"].rsplit("/", 1)
        lines.append(f"end {inst} {end['cell']} {pin} {end['edge']}")
    nets = [launch[0]["net"]] + [ln.split()[6] for ln in st]
    if capture:
        lines.append(f"capture {capture[0]['pin']} {capture[0]['edge']} {capture[0]['net']}")
        cst, crest = stages(capture, funcs, name)
        lines += cst
        nets += [ln.split()[6] for ln in cst]
        if len(crest) != 1:
            die(f"{name}: the capture clock path does not end at one clock pin")
        inst, pin = crest[0]["pin"].rsplit("/", 1)
        lines.append(f"cend {inst} {crest[0]['cell']} {pin} {crest[0]['edge']}")
    elif end["cell"] != "out":
        die(f"{name}: a flop captures with no capture clock path")
    return lines, nets


def timing_paths(results):
    """Runs flow/paths.tcl on the routed design; returns the paths file's lines."""
    platform_lib = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "lib")
    rpt = os.path.join(WORK, "paths.rpt")
    with open(rpt, "w") as out:
        run = subprocess.run(["openroad", "-exit", "-no_init", os.path.join(ROOT, "flow", "paths.tcl")],
                             stdout=out, stderr=subprocess.STDOUT,
                             env=dict(os.environ, RESULTS=results, PLATFORM_LIB=platform_lib))
    text = read(rpt)
    if run.returncode != 0 or "@@end" not in text:
        die(f"flow/paths.tcl failed ({rpt})")
    funcs = liberty_functions(os.path.join(platform_lib, LIBERTY))
    sections = re.split(r"^@@(path \w+|nets|end)\s*$", text, flags=re.M)
    paths, nets_text = [], None
    for head, body in zip(sections[1::2], sections[2::2]):
        if head.startswith("path "):
            paths.append(parse_path(head.split()[1], body))
        elif head == "nets":
            nets_text = body
    if [p["name"] for p in paths] != ["setup", "setup_reg", "hold"] or nets_text is None:
        die(f"{rpt} lacks a path or the nets")
    nets = parse_nets(nets_text)
    lines = ["# generated by flow/run_flow.py; edit that, not this file",
             "# The March C- controller's worst setup path (slow corner), worst register-to-register",
             "# setup path (slow corner) and worst hold path (fast corner) from the routed design",
             "# (flow/paths.tcl), for benches/bistpath.py. path NAME avail_ns=capture edge - launch edge;",
             "# launch/capture PORT EDGE NET; stage INST CELL IN OUT OUT_EDGE OUT_NET [other inputs' values];",
             "# end INST CELL PIN EDGE (or PORT port - EDGE); cend: the capturing flop's clock pin;",
             "# net NAME wire_ff=C, then each load pin as INST/PIN:CELL (a port as PORT:port:fF)."]
    used = []
    for p in paths:
        pl, pn = path_lines(p, funcs)
        lines += pl
        used += [n for n in pn if n not in used]
    for n in sorted(used):
        if n not in nets:
            die(f"report_net has no net {n}")
        loads = " ".join(f"{pin}:{cell}" + (f":{c:g}" if c is not None else "")
                         for pin, cell, c in sorted(nets[n]["loads"]))
        lines.append(f"net {n} wire_ff={nets[n]['wire']:g} {loads}")
    return [ln + "\n" for ln in lines]


def path_diffs(new):
    """Lines of new that the committed file lacks, plus the other way round (comments left out;
    every path's lines in order, so a line that moves counts twice)."""
    old = open(PATHS).readlines() if os.path.isfile(PATHS) else []
    a = [ln.rstrip("\n") for ln in old if not ln.startswith("#")]
    b = [ln.rstrip("\n") for ln in new if not ln.startswith("#")]
    return sum(1 for d in difflib.ndiff(a, b) if d[:2] in ("- ", "+ "))


def main():
    check = "--check" in sys.argv[1:]
    write_paths = "--write-paths" in sys.argv[1:]
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        die("FLOW_HOME does not name OpenROAD-flow-scripts' flow directory")
    subprocess.run(["rm", "-rf", WORK], check=True)
    os.makedirs(WORK)
    log_path = os.path.join(WORK, "flow.log")
    with open(log_path, "w") as log:
        run = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                              f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"],
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = read(log_path).splitlines()[-40:]
        die("the flow failed (build/flow/flow.log):\n" + "\n".join(tail))

    logs = os.path.join(WORK, "logs", SUB)
    reports = os.path.join(WORK, "reports", SUB)
    results = os.path.join(WORK, "results", SUB)

    setup = metric(os.path.join(logs, "6_report.json"), "finish__timing__setup__ws")
    hold = metric(os.path.join(logs, "6_report.json"), "finish__timing__hold__ws")
    drc = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^violation type:", read(os.path.join(reports, "5_route_drc.rpt")),
                            re.M))
    if listed != drc:
        die(f"5_route_drc.rpt lists {listed} violations where detailed routing counts {drc:g}")
    periods = re.findall(r"create_clock\s.*-period\s+([0-9.]+)",
                         read(os.path.join(results, "6_final.sdc")))
    if len(periods) != 1:
        die(f"6_final.sdc has {len(periods)} clocks where one is expected")
    period = float(periods[0])

    paths = timing_paths(results)
    with open(os.path.join(WORK, "bistpath_paths.txt"), "w") as f:
        f.writelines(paths)
    diffs = path_diffs(paths)
    if write_paths:
        with open(PATHS, "w") as f:
            f.writelines(paths)

    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"drc_violations = {drc:g}")
    print(f"clock_period_ns = {period:g}")
    print(f"path_diffs = {diffs}")
    if check and (setup < 0 or hold < 0 or drc > 0 or period > 200 or (diffs and not write_paths)):
        die("the controller's flow does not close")


if __name__ == "__main__":
    main()
