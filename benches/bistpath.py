#!/usr/bin/env python3
"""The self-test controller's timing at the macro's supply (a signoff command bench; review D11).

    python3 benches/bistpath.py        (run by signoff once for each corner; see below to run by hand)

The kit's standard cells have no Liberty below 1.08 V, so the flow times the March C- controller at
1.08 V and 1.32 V only, while it runs at 0.57-0.66 V. This bench simulates the flow's worst paths
at the corner's supply from the kit's transistor netlists (libs.ref/sg13g2_stdcell/spice, included
from the kit at run time) through $SIGNOFF_HEADER. The paths come from flow/bistpath_paths.txt,
which flow/run_flow.py writes from the routed design (the flow bench counts its differences from
the design just routed, row bist_paths):
  setup      the flow's worst setup path: a launch flop on the falling edge through the output
             buffer to a macro pin (A, D, CE, WE), which the macro samples on the next rising edge
  setup_reg  the worst register-to-register setup path (Q sampled on the rising edge, through the
             compare logic to FAIL_ADDR on the falling edge)
  hold       the worst hold path (falling edge to falling edge)

Chain deck (one for each path): the CLK port is an ideal source with a 1.25 ns full-swing ramp
(1 ns from 10 to 90 %, the SDC's clock transition); each cell of the launch clock path, the data
path and the capture clock path is the kit's cell, with its other inputs at the values that pass the
path's edge (from the file); every net of the path carries its routed wire capacitance as one
capacitor and every load pin on it as the kit's cell itself (its other inputs at VSS, its outputs
open); a macro pin carries the SDC's 10 fF. The launch flop first takes the opposite value on an
earlier edge. Times are at VDD/2, from the CLK port's edge.

The capturing flop's setup (or hold) is simulated too: the flop alone, its D and CLK driven with
the slews that the chain deck gave at its pins and its Q loaded with 6 fF (the flow's Q nets carry
3 to 9 fF). Setup: the smallest lead of D before CLK at which the flop takes the new value with a
clock-to-Q at most 10 % over that with D settled 25 ns early; hold: the smallest delay of D after
CLK at which it keeps the old one so (and Q ends within 10 % of VDD of it); bisection to RES. The
macro's setup, where a macro pin captures, is the committed model table's (model/tomxp_corners.svh,
the setuphold bench's worst pin at the corner).

Figures (name = number, times in ns):
  setup_margin_pct     100 * (T - used) / T for the worst of the two setup paths, T the time from
                       the launch edge to the capture edge (100 ns, the half cycle) and used =
                       data arrival at the capturing pin + its setup - the capture clock's latency
                       (0 at a macro pin, which sees CLK at the pin): the share of the half cycle
                       left spare
  setup_port_margin_pct, setup_reg_margin_pct   the same for each setup path
  hold_margin_pct      100 * (arrival - (capture clock latency + hold)) / (arrival - launch clock
                       latency) for the hold path: the share by which the launch flop's
                       clock-to-Q and the path together may be faster and still hold
  setup_port_arrival_ns, macro_setup_ns, setup_reg_arrival_ns, setup_reg_clock_ns,
  setup_reg_ff_setup_ns, hold_arrival_ns, hold_launch_clock_ns, hold_clock_ns, hold_ff_hold_ns,
  hold_slack_ns, sims
Exits 1 when a file is missing or unread, ngspice fails, a measure fails or a bracket does not hold.

By hand, with the header of an earlier signoff run:
    SIGNOFF_HEADER=.../header.spice SIGNOFF_DIR=build/bistpath/x SIGNOFF_VDD=0.57 \
    SIGNOFF_CORNER=ss_cold python3 benches/bistpath.py
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import table  # noqa: E402

PATHS = ROOT / "flow" / "bistpath_paths.txt"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OUTPUTS = ("X", "Y", "Q", "Q_N")
RAMP = 1.25e-9        # s, the CLK port's full-swing ramp (1 ns from 10 to 90 %)
T_PRE = 20e-9         # s, the earlier launch-polarity edge that sets the launch flop's old value
T_BACK = 120e-9       # s, the CLK port back
T_LAUNCH = 220e-9     # s, the launch edge
T_D = 70e-9           # s, the launch flop's D goes to its new value
AFTER = 100e-9        # s, simulated after the capture edge
TMAX = 0.1e-9         # s, step limit of the chain transient
Q_LOAD = 6e-15        # F, the capturing flop's Q in the setup and hold decks
PUSHOUT = 1.10        # clock-to-Q at most 10 % over the settled one
RES = 0.01e-9         # s, bisection resolution of setup and hold
FF_TC = 90e-9         # s, the measured CLK edge of the flop deck (after a set-up pulse at 5-25 ns)
FF_FAR = 25e-9        # s, D settled this long before (setup) or after (hold) the edge: the reference
OPTIONS = ".options method=gear reltol=1e-4"


class BenchError(Exception):
    pass


def fail(msg):
    raise BenchError(msg)


def node(name):
    return "n_" + re.sub(r"\W", "_", name)


def inst(name):
    return "x" + re.sub(r"\W", "_", name)


def read_paths():
    """flow/bistpath_paths.txt -> ({path: {...}}, {net: (wire F, [(inst, pin, cell, port F)])})."""
    if not PATHS.is_file():
        fail(f"{PATHS} is missing (python3 flow/run_flow.py --write-paths)")
    paths, nets, cur, part = {}, {}, None, None
    for n, line in enumerate(PATHS.read_text().splitlines(), 1):
        f = line.split()
        if not f or f[0].startswith("#"):
            continue
        try:
            if f[0] == "path":
                if not f[2].startswith("avail_ns="):
                    raise ValueError
                cur = {"avail": float(f[2].split("=", 1)[1]) * 1e-9,
                       "launch": None, "capture": None, "lstages": [], "cstages": [],
                       "end": None, "cend": None}
                paths[f[1]] = cur
                part = None
            elif f[0] in ("launch", "capture"):
                cur[f[0]] = {"port": f[1], "edge": f[2], "net": f[3]}
                part = "lstages" if f[0] == "launch" else "cstages"
            elif f[0] == "stage":
                side = dict((k, int(v)) for k, v in (x.split("=") for x in f[7:]))
                cur[part].append({"inst": f[1], "cell": f[2], "in": f[3], "out": f[4],
                                  "edge": f[5], "net": f[6], "side": side})
            elif f[0] == "end":
                cur["end"] = {"inst": f[1], "cell": f[2], "pin": f[3], "edge": f[4]}
            elif f[0] == "cend":
                cur["cend"] = {"inst": f[1], "cell": f[2], "pin": f[3], "edge": f[4]}
            elif f[0] == "net":
                loads = []
                for x in f[3:]:
                    y = x.split(":")
                    if y[1] == "port":
                        loads.append((y[0], None, "port", float(y[2]) * 1e-15))
                    else:
                        i_, p_ = y[0].rsplit("/", 1)
                        loads.append((i_, p_, y[1], None))
                nets[f[1]] = (float(f[2].split("=", 1)[1]) * 1e-15, loads)
            else:
                raise ValueError
        except (IndexError, ValueError, TypeError, KeyError):
            fail(f"{PATHS}:{n}: unread line: {line}")
    for name in ("setup", "setup_reg", "hold"):
        p = paths.get(name)
        if p is None or p["launch"] is None or p["end"] is None or not p["lstages"]:
            fail(f"{PATHS}: path {name} is missing or incomplete")
        if p["end"]["pin"] != "-" and (p["cend"] is None or p["capture"] is None):
            fail(f"{PATHS}: path {name} ends at a flop with no capture clock path")
    return paths, nets


def kit_pins(kit):
    """{cell: [pins]} from the kit's standard-cell SPICE netlist."""
    if not kit.is_file():
        fail(f"{kit} is missing")
    return {m.group(1): m.group(2).split() for m in
            re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", kit.read_text(), re.M | re.I)}


class Corner:
    def __init__(self):
        env = os.environ
        for k in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not env.get(k):
                fail(f"{k} is not set (run through signoff, or see the docstring)")
        if not env.get("PDK_ROOT"):
            fail("PDK_ROOT is not set")
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env.get("SIGNOFF_CORNER", "")
        self.temp = env.get("SIGNOFF_TEMP")
        self.work = Path(env["SIGNOFF_DIR"]).resolve() / "bistpath"
        self.work.mkdir(parents=True, exist_ok=True)
        self.kit = Path(env["PDK_ROOT"]) / KIT_CELLS
        self.pins = kit_pins(self.kit)
        self.sims = 0
        self.spiceinit()

    def spiceinit(self):
        """ngspice reads .spiceinit from its working folder: the kit's OSDI models and one thread."""
        m = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", self.header.read_text(), re.M)
        if not m:
            fail(f"{self.header}: no cornerMOSlv.lib line")
        osdi = Path(m.group(1)).parent / "osdi"
        lines = ["* generated by benches/bistpath.py: the kit's OSDI models, one thread",
                 "set num_threads=1", "set ng_nomodcheck"]
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (osdi / name).exists():
                fail(f"{osdi / name} not found")
            lines.append(f"osdi {osdi / name}")
        (self.work / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, body):
        """One ngspice batch run of a deck; returns its measures {name: value}."""
        deck = self.work / f"{name}.sp"
        deck.write_text(f"tomxp bistpath deck {name} (generated by benches/bistpath.py)\n"
                        f".include {self.header}\n.include {self.kit}\n{OPTIONS}\n" + body
                        + "\n.control\nset num_threads=1\nrun\nquit\n.endc\n.end\n")
        self.sims += 1
        r = subprocess.run(["ngspice", deck.name], cwd=self.work, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        log = r.stdout + r.stderr
        (self.work / f"{name}.log").write_text(log)
        errors = [ln for ln in log.splitlines() if re.search(r"error|aborted|doAnalyses", ln, re.I)
                  and not re.match(r"\s*Error: measure\s+\w+\s+when\(WHEN\) : out of interval", ln)]
        if r.returncode != 0 or errors:
            fail(f"ngspice failed on {deck} (see {name}.log)")
        meas = {}
        for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M):
            meas[m.group(1).lower()] = float(m.group(2))
        for m in re.finditer(r"^\s*\.meas\S*\s+tran\s+(\w+)\s.*failed!", log, re.M):
            meas[m.group(1).lower()] = None
        return meas

    # ---- the chain deck of one path ----

    def chain(self, name, p, nets):
        vdd = self.vdd
        cells = {}                                  # inst -> [cell, {pin: node}]
        used = []

        def put(i, cell, pin, nd):
            if cell not in self.pins:
                fail(f"{cell} is not in the kit's netlist {self.kit}")
            c = cells.setdefault(i, [cell, {}])
            if c[1].get(pin, nd) != nd:
                fail(f"{name}: {i}/{pin} on two nets")
            c[1][pin] = nd

        for part, stages in ((p["launch"], p["lstages"]), (p["capture"], p["cstages"])):
            if part is None:
                continue
            prev = part["net"]
            used.append(prev)
            for s in stages:
                put(s["inst"], s["cell"], s["in"], node(prev))
                put(s["inst"], s["cell"], s["out"], node(s["net"]))
                for k, v in s["side"].items():
                    put(s["inst"], s["cell"], k, "vdd" if v else "0")
                if s["in"] == "CLK":                 # the launch flop
                    put(s["inst"], s["cell"], "D", "d_launch")
                    put(s["inst"], s["cell"], "RESET_B", "vdd")
                prev = s["net"]
                used.append(prev)
        e = p["end"]
        if e["pin"] != "-":
            put(e["inst"], e["cell"], e["pin"], node(p["lstages"][-1]["net"]))
            put(e["inst"], e["cell"], p["cend"]["pin"], node(p["cstages"][-1]["net"]))
            put(e["inst"], e["cell"], "RESET_B", "vdd")
        lines, caps = [], []
        for n in dict.fromkeys(used):
            if n not in nets:
                fail(f"{PATHS}: net {n} has no net line")
            wire, loads = nets[n]
            caps.append(f"cw_{node(n)} {node(n)} 0 {wire:.4e}")
            for i, pin, cell, c in loads:
                if cell == "port":
                    caps.append(f"cp_{node(n)} {node(n)} 0 {c:.4e}")
                elif i in cells and pin in cells[i][1]:
                    if cells[i][1][pin] != node(n):
                        fail(f"{name}: {i}/{pin} is on {n} and on the path elsewhere")
                else:
                    put(i, cell, pin, node(n))
        for i, (cell, conns) in cells.items():
            ports = []
            for pin in self.pins[cell]:
                if pin == "VDD":
                    ports.append("vdd")
                elif pin == "VSS":
                    ports.append("0")
                elif pin in conns:
                    ports.append(conns[pin])
                elif pin in OUTPUTS:
                    ports.append(f"open_{inst(i)}_{pin}")
                else:
                    ports.append("0")                # a load's other inputs at VSS
            lines.append(f"{inst(i)} {' '.join(ports)} {cell}")
        # CLK port: launch-polarity edge at T_PRE, back at T_BACK, launch edge at T_LAUNCH, and the
        # capture edge at T_LAUNCH + avail (with a return between if both have one polarity)
        lrise = p["launch"]["edge"] == "rise"
        lo, hi = (0.0, vdd) if lrise else (vdd, 0.0)
        edges = [(T_PRE, hi), (T_BACK, lo), (T_LAUNCH, hi)]
        tcap = T_LAUNCH + p["avail"]
        if p["capture"] is not None and p["avail"] > 0:
            cval = vdd if p["capture"]["edge"] == "rise" else 0.0
            if cval == hi:
                edges.append((T_LAUNCH + p["avail"] / 2, lo))
            edges.append((tcap, cval))
        pwl = [f"0 {lo}"]
        level = lo
        for t, v in edges:
            pwl.append(f"{t:.4e} {level} {t + RAMP:.4e} {v}")
            level = v
        tstop = max(tcap, T_LAUNCH) + AFTER
        ls = p["lstages"]
        flop = next(s for s in ls if s["in"] == "CLK")
        qnew = vdd if flop["edge"] == "rise" else 0.0
        src = [f"vvdd vdd 0 {vdd}",
               f"vclk {node(p['launch']['net'])} 0 pwl({' '.join(pwl)})",
               f"vd d_launch 0 pwl(0 {vdd - qnew} {T_D:.4e} {vdd - qnew} {T_D + RAMP:.4e} {qnew})"]
        half = vdd / 2
        meas = []
        t0 = T_LAUNCH + RAMP / 2                    # the port's launch edge at VDD/2
        for k, s in enumerate(ls):
            d = "rise" if s["edge"] == "rise" else "fall"
            meas.append(f".meas tran l{k} when v({node(s['net'])})={half} {d}=1 td={T_LAUNCH:.4e}")
        if p["capture"] is not None:
            tc = (tcap if p["avail"] > 0 else T_LAUNCH)
            for k, s in enumerate(p["cstages"]):
                d = "rise" if s["edge"] == "rise" else "fall"
                meas.append(f".meas tran c{k} when v({node(s['net'])})={half} {d}=1 td={tc:.4e}")
            # slews at the capturing flop's D and CLK, 10 to 90 %
            dn, cn = node(ls[-1]["net"]), node(p["cstages"][-1]["net"])
            for tag, nd, edge, td in (("d", dn, ls[-1]["edge"], T_LAUNCH),
                                      ("k", cn, p["cstages"][-1]["edge"], tc)):
                a, b = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
                meas.append(f".meas tran s{tag}a when v({nd})={a * vdd} {edge}=1 td={td:.4e}")
                meas.append(f".meas tran s{tag}b when v({nd})={b * vdd} {edge}=1 td={td:.4e}")
        body = "\n".join(src + lines + caps + meas + [f".tran 10p {tstop:.4e} 0 {TMAX:.4e}"])
        m = self.run(name, body)
        for k in m:
            if m[k] is None:
                fail(f"{name}: measure {k} failed (see {name}.log)")
        need = [f"l{k}" for k in range(len(ls))]
        if p["capture"] is not None:
            need += [f"c{k}" for k in range(len(p["cstages"]))] + ["sda", "sdb", "ska", "skb"]
        for k in need:
            if k not in m:
                fail(f"{name}: measure {k} missing (see {name}.log)")
        out = {"stages": [(s["inst"], m[f"l{k}"] - t0) for k, s in enumerate(ls)],
               "arrival": m[f"l{len(ls) - 1}"] - t0}
        lclk = [k for k, s in enumerate(ls) if s["in"] == "CLK"][0]
        out["launch_clock"] = (m[f"l{lclk - 1}"] - t0) if lclk > 0 else 0.0
        if p["capture"] is not None:
            tc0 = (tcap if p["avail"] > 0 else T_LAUNCH) + RAMP / 2
            out["capture_clock"] = m[f"c{len(p['cstages']) - 1}"] - tc0
            out["slew_d"] = abs(m["sdb"] - m["sda"])
            out["slew_clk"] = abs(m["skb"] - m["ska"])
        return out

    # ---- the capturing flop alone: setup or hold ----

    def flop_trial(self, name, cell, kind, d_edge, slew_d, slew_k, x):
        """One trial; x = lead of D before CLK (setup) or delay after it (hold). Returns the
        clock-to-Q towards the value that should be taken, or None if it is not taken so."""
        vdd = self.vdd
        rd, rk = slew_d / 0.8, slew_k / 0.8          # full-swing ramps of the same 10-90 % slew
        new = vdd if d_edge == "rise" else 0.0
        old = vdd - new
        if kind == "setup":
            # Q old from the pulse at 5 ns; D goes old -> new at FF_TC - x; Q must go to new
            d0, d1, td = old, new, FF_TC - x
            want = new
        else:
            # Q new from the pulse; D new -> old at 35 ns, old -> new at FF_TC + x; Q must take old
            d0, d1, td = new, new, FF_TC + x
            want = old
        if kind == "setup":
            pwl_d = f"0 {d0} {td - rd / 2:.5e} {d0} {td + rd / 2:.5e} {d1}"
        else:
            pwl_d = (f"0 {new} 35n {new} {35e-9 + rd:.5e} {old} {td - rd / 2:.5e} {old} "
                     f"{td + rd / 2:.5e} {new}")
        pwl_k = (f"0 0 5n 0 {5e-9 + rk:.5e} {vdd} 25n {vdd} {25e-9 + rk:.5e} 0 "
                 f"{FF_TC - rk / 2:.5e} 0 {FF_TC + rk / 2:.5e} {vdd}")
        ports = []
        for pin in self.pins[cell]:
            ports.append({"VDD": "vdd", "VSS": "0", "D": "d", "CLK": "clk", "RESET_B": "vdd",
                          "Q": "q"}.get(pin, f"open_{pin}"))
        d = "rise" if want > 0 else "fall"
        tstop = FF_TC + 40e-9
        body = "\n".join([
            f"vvdd vdd 0 {vdd}", f"vd d 0 pwl({pwl_d})", f"vk clk 0 pwl({pwl_k})",
            f"xff {' '.join(ports)} {cell}", f"cq q 0 {Q_LOAD:.3e}",
            f".meas tran tq when v(q)={vdd / 2} {d}=1 td={FF_TC:.4e}",
            f".meas tran qend find v(q) at={tstop - 1e-9:.4e}",
            f".tran 10p {tstop:.4e} 0 {TMAX:.4e}"])
        m = self.run(name, body)
        if "qend" not in m or m["qend"] is None:
            fail(f"{name}: Q at the end not measured")
        if m.get("tq") is None or abs(m["qend"] - want) > 0.1 * vdd:
            return None
        return m["tq"] - FF_TC

    def flop_time(self, tag, cell, kind, d_edge, slew_d, slew_k):
        """Setup or hold of the capturing flop by bisection (see the docstring)."""
        ref = self.flop_trial(f"{tag}_ref", cell, kind, d_edge, slew_d, slew_k, FF_FAR)
        if ref is None:
            fail(f"{tag}: the flop does not work with D settled {FF_FAR * 1e9:g} ns away")
        ok = lambda t: t is not None and t <= PUSHOUT * ref  # noqa: E731
        good, bad = FF_FAR, -FF_FAR                  # x = FF_FAR passes; x = -FF_FAR must fail
        if ok(self.flop_trial(f"{tag}_far", cell, kind, d_edge, slew_d, slew_k, bad)):
            fail(f"{tag}: the flop passes at the far end of the bracket")
        k = 0
        while good - bad > RES:
            x = (good + bad) / 2
            k += 1
            if ok(self.flop_trial(f"{tag}_{k}", cell, kind, d_edge, slew_d, slew_k, x)):
                good = x
            else:
                bad = x
        return good


def margins(c, paths, nets):
    fig = {}
    # setup at a macro pin: the macro's own setup at this corner from the committed model table
    rows = table.read(ROOT / "model" / "tomxp_corners.svh")
    row = rows.get(c.corner)
    if row is None or abs(row["vdd_v"] - c.vdd) > 1e-6 or (
            c.temp is not None and abs(row["temp_c"] - float(c.temp)) > 1e-6):
        fail(f"the model table has no row for corner {c.corner} at {c.vdd} V")
    p = paths["setup"]
    r = c.chain("setup", p, nets)
    if p["end"]["pin"] == "-":
        t_setup, t_cap = row["t_setup"] * 1e-9, 0.0
        fig["macro_setup_ns"] = row["t_setup"]
    else:
        t_setup = c.flop_time("setup_ff0", p["end"]["cell"], "setup", p["end"]["edge"],
                              r["slew_d"], r["slew_clk"])
        t_cap = r["capture_clock"]
        fig["setup_ff_setup_ns"] = t_setup * 1e9
    fig["setup_port_arrival_ns"] = r["arrival"] * 1e9
    used = r["arrival"] + t_setup - t_cap
    fig["setup_port_margin_pct"] = 100 * (p["avail"] - used) / p["avail"]
    for inst_, t in r["stages"]:
        print(f"# setup {inst_}: {t * 1e9:.3f} ns")

    p = paths["setup_reg"]
    r = c.chain("setup_reg", p, nets)
    t_setup = c.flop_time("setup_ff", p["end"]["cell"], "setup", p["end"]["edge"],
                          r["slew_d"], r["slew_clk"])
    fig["setup_reg_arrival_ns"] = r["arrival"] * 1e9
    fig["setup_reg_clock_ns"] = r["capture_clock"] * 1e9
    fig["setup_reg_ff_setup_ns"] = t_setup * 1e9
    used = r["arrival"] + t_setup - r["capture_clock"]
    fig["setup_reg_margin_pct"] = 100 * (p["avail"] - used) / p["avail"]
    for inst_, t in r["stages"]:
        print(f"# setup_reg {inst_}: {t * 1e9:.3f} ns")
    fig["setup_margin_pct"] = min(fig["setup_port_margin_pct"], fig["setup_reg_margin_pct"])

    p = paths["hold"]
    if p["end"]["pin"] == "-":
        fail(f"{PATHS}: the hold path ends at a port, which this bench does not judge")
    r = c.chain("hold", p, nets)
    t_hold = c.flop_time("hold_ff", p["end"]["cell"], "hold", p["end"]["edge"],
                         r["slew_d"], r["slew_clk"])
    slack = r["arrival"] - (r["capture_clock"] + t_hold)
    fig["hold_arrival_ns"] = r["arrival"] * 1e9
    fig["hold_launch_clock_ns"] = r["launch_clock"] * 1e9
    fig["hold_clock_ns"] = r["capture_clock"] * 1e9
    fig["hold_ff_hold_ns"] = t_hold * 1e9
    fig["hold_slack_ns"] = slack * 1e9
    fig["hold_margin_pct"] = 100 * slack / (r["arrival"] - r["launch_clock"])
    for inst_, t in r["stages"]:
        print(f"# hold {inst_}: {t * 1e9:.3f} ns")
    fig["sims"] = c.sims
    return fig


def main():
    try:
        paths, nets = read_paths()
        c = Corner()
        fig = margins(c, paths, nets)
    except BenchError as err:
        print(f"bistpath: {err}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
