"""Run time of each bench of a signoff run, for the run record (design review R8).

signoff writes one folder a run, OUT/spec/BENCH/RUN/, with the command line (run.log.cmd or
command.log.cmd) written as the run starts and its log (run.log or command.log) written until it
ends. A run's wall time is the log's last change less the command file's. Every run here is one
ngspice thread (or one Python process driving ngspice runs one after another), so the sum of a
bench's run times is its CPU time, and the sum over benches divided by the cores is the least wall
time of the spec check on that many cores.

    python3 -m sintap.runtimes OUT [--cores 2]

prints a line a bench (runs, the sum of their seconds, the longest run), the total, and the least
wall time on --cores cores. Exit status 2 when OUT holds no run, or a run has no command file or
no log (a run that never started or was cut off).
"""

import argparse
import math
import sys
from pathlib import Path


class RuntimeRecordError(RuntimeError):
    pass


def _span(folder, kind):
    """Seconds from KIND.log.cmd to KIND.log's last change, or None when neither is there."""
    cmd, log = folder / f"{kind}.log.cmd", folder / f"{kind}.log"
    if not cmd.is_file() and not log.is_file():
        return None
    if not (cmd.is_file() and log.is_file()):
        raise RuntimeRecordError(f"{folder}: {kind}.log.cmd and {kind}.log must both be there")
    seconds = log.stat().st_mtime - cmd.stat().st_mtime
    if seconds < 0:
        raise RuntimeRecordError(f"{folder}: {kind}.log is older than its command file")
    return seconds


def run_seconds(folder):
    """Wall seconds of one run folder: a deck's run (run.log) or a command bench's run
    (command.log), plus its post script's (post.log) where the bench has one."""
    folder = Path(folder)
    spans = {kind: _span(folder, kind) for kind in ("run", "command", "post")}
    main = [spans[k] for k in ("run", "command") if spans[k] is not None]
    if len(main) != 1:
        raise RuntimeRecordError(f"{folder}: expected one run (run.log or command.log), found {len(main)}")
    return main[0] + (spans["post"] or 0.0)


def bench_times(out):
    """{bench: [seconds of each run]} for every run folder under OUT/spec."""
    spec = Path(out) / "spec"
    benches = sorted(p for p in spec.glob("*") if p.is_dir()) if spec.is_dir() else []
    times = {}
    for bench in benches:
        runs = sorted(p for p in bench.glob("*") if p.is_dir())
        if runs:
            times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise RuntimeRecordError(f"no run folders under {spec}")
    return times


def table(times, cores):
    """Lines of the record: a bench a line, longest first by CPU time, then the totals."""
    lines = [f"{'bench':<12} {'runs':>5} {'cpu_s':>9} {'longest_s':>10}"]
    total = 0.0
    longest = 0.0
    for bench, secs in sorted(times.items(), key=lambda kv: -sum(kv[1])):
        lines.append(f"{bench:<12} {len(secs):>5} {sum(secs):>9.0f} {max(secs):>10.0f}")
        total += sum(secs)
        longest = max(longest, max(secs))
    least = max(total / cores, longest)
    lines.append(f"{'total':<12} {sum(len(s) for s in times.values()):>5} {total:>9.0f} {longest:>10.0f}")
    lines.append(f"least wall time of these runs on {cores} cores: {math.ceil(least)} s "
                 f"(CPU time / cores, or the longest run if longer)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("out", help="a signoff output folder, e.g. build/signoff/sintap")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    try:
        lines = table(bench_times(args.out), args.cores)
    except RuntimeRecordError as err:
        print(f"runtimes: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
