#!/usr/bin/env python3
"""Bench-minutes of a sign-off run, from its run folders.

    python3 tools/bench_minutes.py [--ratio] [SPEC_DIR]     (default build/signoff/tomxp/spec)

signoff gives each run of a bench its own folder under SPEC_DIR/BENCH/ and writes the run's command
line (run.log.cmd, command.log.cmd) as the run starts and its logs (run.log, command.log, post.log)
as it ends. A run's minutes are the span between the two; a bench's are the sum over its runs. Prints,
per bench, the runs, their sum, the longest run and when the bench's first run started and its last
ended (minutes from the first run of all), then the total and the span. A run folder with no command
line or no log fails: the figure would be a guess. --ratio adds the total over the function row's own
runs (bench func), CI's cost measure; it fails where func has no run.
"""
import sys
from collections import defaultdict
from pathlib import Path


def span(run):
    start = [run / f for f in ("run.log.cmd", "command.log.cmd") if (run / f).is_file()]
    end = [run / f for f in ("run.log", "command.log", "post.log") if (run / f).is_file()]
    if not start or not end:
        raise SystemExit(f"bench_minutes: {run} has no command line or no log")
    return min(p.stat().st_mtime for p in start), max(p.stat().st_mtime for p in end)


def bench_spans(spec):
    """{bench: [(start, end) of each run]} under spec, in seconds since the epoch."""
    runs = [r for r in sorted(spec.glob("*/*")) if r.is_dir()]
    if not runs:
        raise SystemExit(f"bench_minutes: no run folders under {spec}")
    benches = defaultdict(list)
    for r in runs:
        benches[r.parent.name].append(span(r))
    return benches


def minutes(ss):
    return sum(e - s for s, e in ss) / 60


def ratio(benches, ref="func"):
    """All benches' minutes over REF's: the cost of a sign-off against the function row's runs."""
    if not benches.get(ref):
        raise SystemExit(f"bench_minutes: no run of {ref}, so no ratio")
    return sum(minutes(ss) for ss in benches.values()) / minutes(benches[ref])


def main():
    args = sys.argv[1:]
    want_ratio = "--ratio" in args
    args = [a for a in args if a != "--ratio"]
    spec = Path(args[0] if args else "build/signoff/tomxp/spec")
    benches = bench_spans(spec)
    t0 = min(s for ss in benches.values() for s, _ in ss)
    t1 = max(e for ss in benches.values() for _, e in ss)
    total = 0.0
    print(f"{'bench':10s} {'runs':>5s} {'bench-min':>10s} {'longest':>8s} {'from':>6s} {'to':>6s}")
    for name, ss in sorted(benches.items(), key=lambda kv: -sum(e - s for s, e in kv[1])):
        m = minutes(ss)
        total += m
        print(f"{name:10s} {len(ss):5d} {m:10.1f} {max(e - s for s, e in ss) / 60:8.1f} "
              f"{(min(s for s, _ in ss) - t0) / 60:6.1f} {(max(e for _, e in ss) - t0) / 60:6.1f}")
    print(f"total {total:.1f} bench-minutes over {(t1 - t0) / 60:.1f} minutes of runs")
    if want_ratio:
        print(f"ratio {ratio(benches):.2f} of the function row's own runs "
              f"(func: {len(benches['func'])} runs, {minutes(benches['func']):.1f} bench-minutes)")


if __name__ == "__main__":
    main()
