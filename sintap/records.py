"""Tables of the long sweeps kept in doc/records/, from the run folders that `signoff sim` wrote.

Every run of a bench leaves OUT/spec/BENCH/RUN/run.log (command.log for a command bench); a figure is a line 'name = number' in it
(the last one printed under that name). These tables are the project's records of sweeps run outside
CI (make top-ends, top-ramp, top-mc, thr-agree, thr-200); they judge nothing that signoff judges.

    python3 -m sintap.records table OUT BENCH FIG [FIG ...] [--bound FIG:MIN:MAX ...]
        one line per run folder with the figures; a run without a figure, or outside a bound given
        here (the issue's record bounds, e.g. amp_v:0.40:0.65), is listed as a miss at the end.
    python3 -m sintap.records agree THR_OUT TOP_OUT [--tol 10]
        thr's threshold_mv against the closed loop's thr_loop_mv (top) at each corner both ran.
Exit status 0 when every run has its figures within bounds, 1 when something is missed, 2 on bad
input (no run folders, an unreadable log).
"""

import argparse
import math
import re
import sys
from pathlib import Path

# a figure may carry the name of the ngspice plot it was printed from ("op1.isink_ua = 33.2")
FIGURE = re.compile(r"^\s*(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RecordError(RuntimeError):
    pass


def figures(log_text):
    """{name: last value} of the 'name = number' lines of one run's log."""
    found = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def runs(out, bench):
    """[(run name, figures)] for every run folder of BENCH under OUT, sorted by name."""
    base = Path(out) / "spec" / bench
    folders = sorted(p for p in base.glob("*") if p.is_dir()) if base.is_dir() else []
    if not folders:
        raise RecordError(f"no run folders of bench {bench} under {base}")
    result = []
    for folder in folders:
        # a deck's run leaves run.log, a command bench's command.log
        logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
        if len(logs) != 1:
            raise RecordError(f"{folder} has {'no' if not logs else 'two'} run logs (run.log or command.log)")
        log = logs[0]
        result.append((folder.name, figures(log.read_text(errors="replace"))))
    return result


def parse_bound(text):
    try:
        name, lo, hi = text.split(":")
        return name, (float(lo) if lo else -math.inf), (float(hi) if hi else math.inf)
    except ValueError:
        raise RecordError(f"bound {text!r} is not FIG:MIN:MAX") from None


def table(out, bench, names, bounds):
    rows, misses = [], []
    width = max(len(n) for n in names)
    rows.append("run".ljust(32) + " " + " ".join(n.rjust(max(width, 10)) for n in names))
    for run, figs in runs(out, bench):
        cells = []
        for name in names:
            value = figs.get(name)
            cells.append(("-" if value is None else f"{value:.5g}").rjust(max(width, 10)))
            if value is None:
                misses.append(f"{run}: {name} not printed (the run failed or did not reach it)")
        for name, lo, hi in bounds:
            value = figs.get(name)
            if value is not None and not lo <= value <= hi:
                misses.append(f"{run}: {name} = {value:.5g} outside {lo:g}..{hi:g}")
        rows.append(run.ljust(32) + " " + " ".join(cells))
    return rows, misses


CORNERS = ("tt", "ss_cold", "ff_hot")


def corner_of(run):
    """The corner a run folder belongs to (folders are CORNER, CORNER_NAME_VALUE..., CORNER_sample_K)."""
    for corner in CORNERS:
        if run == corner or run.startswith(corner + "_"):
            return corner
    raise RecordError(f"run folder {run!r} names none of the corners {', '.join(CORNERS)}")


def agree(thr_out, top_out, tol):
    thr, top = {}, {}
    for bench, figure, into in (("thr", "threshold_mv", thr), ("top", "thr_loop_mv", top)):
        for run, figs in runs(thr_out if bench == "thr" else top_out, bench):
            corner = corner_of(run)
            if corner in into:
                raise RecordError(f"two {bench} runs at {corner} ({run}): give one run a corner, without mismatch")
            into[corner] = figs.get(figure)
    rows = ["corner        thr threshold_mv   closed loop thr_loop_mv   difference (mV)"]
    misses = []
    for corner in sorted(set(thr) | set(top)):
        a, b = thr.get(corner), top.get(corner)
        if a is None or b is None:
            misses.append(f"{corner}: {'thr' if a is None else 'top'} gave no figure")
            rows.append(f"{corner:12s}  {a!s:>18}   {b!s:>24}   -")
            continue
        rows.append(f"{corner:12s}  {a:18.1f}   {b:24.1f}   {b - a:+.1f}")
        if abs(b - a) > tol:
            misses.append(f"{corner}: closed loop {b:.1f} mV against thr {a:.1f} mV, more than {tol:g} mV apart")
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sintap.records", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    t = sub.add_parser("table")
    t.add_argument("out")
    t.add_argument("bench")
    t.add_argument("names", nargs="+")
    t.add_argument("--bound", action="append", default=[])
    a = sub.add_parser("agree")
    a.add_argument("thr_out")
    a.add_argument("top_out")
    a.add_argument("--tol", type=float, default=10.0)
    args = parser.parse_args(argv)
    try:
        if args.what == "table":
            rows, misses = table(args.out, args.bench, args.names, [parse_bound(b) for b in args.bound])
        else:
            rows, misses = agree(args.thr_out, args.top_out, args.tol)
    except RecordError as err:
        print(f"records: {err}", file=sys.stderr)
        return 2
    print("\n".join(rows))
    print(f"misses: {len(misses)}")
    for miss in misses:
        print(f"  MISS {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
