"""Measurements of sintap's waveforms: zero crossings, frequency, envelope, t90 and band coverage.

Product code used by the benches' post scripts. Every function refuses input it can't measure
(too short, not finite, unsorted time, no crossing) with a ValueError rather than returning a
number that means nothing.

    python3 -m sintap.measure coverage RUN_LOG [--lo 2.36 --hi 2.52]
        reads the tune bench's lines 'fosc_b<B>_v<K> = <GHz>' and prints covered_pct, f_lo_ghz,
        f_hi_ghz (figures of whatever netlists the bench ran)
    python3 -m sintap.measure t90 WAVE_FILE --enable-ns T
        reads 'time v' columns (ngspice wrdata) of the differential tank voltage and prints t90_ns
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("time and value must be one-dimensional, of equal length, with at least 3 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time and value must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level going up (rising) or down, by linear interpolation."""
    t, v = _checked(t, v)
    a, b = v[:-1] - level, v[1:] - level
    index = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[index] + (t[index + 1] - t[index]) * (-a[index]) / (b[index] - a[index])


def frequency(t, v, t_from=None, t_to=None):
    """Mean frequency (Hz) from rising zero crossings inside [t_from, t_to]; at least 3 crossings."""
    times = crossings(t, v)
    lo = -math.inf if t_from is None else t_from
    hi = math.inf if t_to is None else t_to
    times = times[(times >= lo) & (times <= hi)]
    if times.size < 3:
        raise ValueError(f"only {times.size} rising crossings in the window: no frequency")
    return (times.size - 1) / (times[-1] - times[0])


def envelope(t, v):
    """(time, peak) of each cycle: the largest |v| between successive rising zero crossings."""
    t, v = _checked(t, v)
    times = crossings(t, v)
    if times.size < 2:
        raise ValueError("fewer than two rising crossings: no cycle to take a peak of")
    peaks = []
    for start, stop in zip(times[:-1], times[1:]):
        inside = (t >= start) & (t < stop)
        peaks.append((0.5 * (start + stop), float(np.max(np.abs(v[inside]))) if inside.any() else 0.0))
    return np.array(peaks)


def t90(t, v, t_enable, final_window):
    """Time (s) from t_enable until the envelope first reaches 90 % of its final value.

    The final value is the mean envelope over the last `final_window` seconds of the record.
    """
    env = envelope(t, v)
    end = env[-1, 0]
    final = env[env[:, 0] >= end - final_window, 1]
    if final.size < 2 or np.mean(final) <= 0:
        raise ValueError("no settled envelope at the end of the record")
    target = 0.9 * float(np.mean(final))
    above = np.nonzero((env[:, 1] >= target) & (env[:, 0] >= t_enable))[0]
    if above.size == 0:
        raise ValueError("the envelope never reaches 90 % of its final value")
    return float(env[above[0], 0]) - t_enable


def coverage(intervals, lo, hi):
    """Share (%) of [lo, hi] inside the union of the (low, high) intervals."""
    if not (math.isfinite(lo) and math.isfinite(hi) and hi > lo):
        raise ValueError("the band needs lo < hi")
    spans = sorted((min(a, b), max(a, b)) for a, b in intervals)
    if not spans or not all(math.isfinite(x) for span in spans for x in span):
        raise ValueError("no finite interval to cover the band with")
    covered, reach = 0.0, lo
    for a, b in spans:
        a, b = max(a, reach), min(b, hi)
        if b > a:
            covered += b - a
            reach = b
    return 100.0 * covered / (hi - lo)


TUNE_LINE = re.compile(r"^\s*fosc_b(\d)_v(\d+)\s*=\s*(\S+)\s*$", re.M)


def tune_points(text):
    """{bank: [GHz, ...]} from a tune log's 'fosc_b<B>_v<K> = <GHz>' lines; every value must be a number."""
    banks = {}
    for bank, point, value in TUNE_LINE.findall(text):
        try:
            ghz = float(value)
        except ValueError:
            raise ValueError(f"fosc_b{bank}_v{point} is {value!r}, not a number") from None
        if not math.isfinite(ghz) or ghz <= 0:
            raise ValueError(f"fosc_b{bank}_v{point} = {ghz} is not a frequency")
        banks.setdefault(int(bank), {})[int(point)] = ghz
    if not banks:
        raise ValueError("no 'fosc_b<B>_v<K> = <GHz>' line in the log")
    counts = {len(points) for points in banks.values()}
    if len(counts) != 1 or min(counts) < 2:
        raise ValueError(f"each bank needs the same number (2 or more) of tuning points, not {counts}")
    return {bank: [points[k] for k in sorted(points)] for bank, points in sorted(banks.items())}


def tune_coverage(text, lo=2.36, hi=2.52):
    banks = tune_points(text)
    intervals = [(min(f), max(f)) for f in banks.values()]
    return coverage(intervals, lo, hi), min(a for a, _ in intervals), max(b for _, b in intervals)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sintap waveform measurements")
    sub = parser.add_subparsers(dest="what", required=True)
    cov = sub.add_parser("coverage")
    cov.add_argument("log", type=Path)
    cov.add_argument("--lo", type=float, default=2.36)
    cov.add_argument("--hi", type=float, default=2.52)
    rise = sub.add_parser("t90")
    rise.add_argument("wave", type=Path)
    rise.add_argument("--enable-ns", type=float, required=True)
    rise.add_argument("--final-ns", type=float, default=20.0)
    args = parser.parse_args(argv)
    if args.what == "coverage":
        pct, f_lo, f_hi = tune_coverage(args.log.read_text(), args.lo, args.hi)
        print(f"covered_pct = {pct:.3f}")
        print(f"f_lo_ghz = {f_lo:.5f}")
        print(f"f_hi_ghz = {f_hi:.5f}")
    else:
        data = np.loadtxt(args.wave, ndmin=2)
        if data.shape[1] < 2:
            raise ValueError(f"{args.wave} needs columns time and value")
        print(f"t90_ns = {t90(data[:, 0], data[:, 1], args.enable_ns * 1e-9, args.final_ns * 1e-9) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
