"""Fits and measurements of sintap's Verilog-A model (model/sintap.va), for the model bench.

Every function refuses input it can't use (too few points, not finite, no root) with a
ValueError rather than returning a number that means nothing.

    amplitude(rp, itail, n_tap, vt, alim)   the model's law, in Python (the .va solves the same)
    fundamental(t, v, f)                    complex fundamental of v over whole periods
    resonance(f, y, c_extra)                resonance and conductance of a tank from its .ac admittance
    fit_cubic_bank(points)                  C or G of the tank: constant, a step per bank bit, cubic in VTUNE
    fit_core(points, ...)                   the core's loss, n VT and A_lim from its driven simulation
    sar_codes(judge)                        the SAR's binary search (rtl/sar_cal.sv), replayed
    worst_error(pairs)                      the largest |model - tran| / tran in %, and where
"""

import math

import numpy as np


def _finite(*values):
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{value!r} is not a finite number")


def limit(a0, alim):
    """A_out = A / (1 + (A / A_lim)^4)^(1/4): the limit by the pair or the tank."""
    return a0 / (1 + (a0 / alim) ** 4) ** 0.25


def unlimit(a, alim):
    """The inverse of limit(): the unlimited amplitude that gives a; a >= alim can't be reached."""
    a = np.asarray(a, dtype=float)
    r = (a / alim) ** 4
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(r < 1, a / np.abs(1 - r) ** 0.25, np.inf)


def amplitude(rp, itail, n_tap, vt, alim, iterations=60):
    """A = (2/pi) Rp I tanh(pi A / (8 n VT)) for A > 0 (0 if Rp I / (4 n VT) <= 1), then limit().

    With u = pi A / (8 n VT) and x = Rp I / (4 n VT) the law is u = x tanh(u), solved by bisection
    on (0, x) as model/sintap.va does.
    """
    _finite(rp, itail, n_tap, vt, alim)
    if rp <= 0 or itail < 0 or n_tap <= 1 or vt <= 0 or alim <= 0:
        raise ValueError("the law needs Rp > 0, I >= 0, n > 1, VT > 0 and A_lim > 0")
    x = rp * itail / (4 * n_tap * vt)
    if x <= 1:
        return 0.0
    lo, hi = 0.0, x
    for _ in range(iterations):
        u = 0.5 * (lo + hi)
        if x * math.tanh(u) > u:
            lo = u
        else:
            hi = u
    return limit(8 * n_tap * vt * 0.5 * (lo + hi) / math.pi, alim)


def fundamental(t, v, f):
    """Complex amplitude c of v = Re(c exp(j 2 pi f t)) + ... over the whole periods at the record's end."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 8 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time and value must be finite, one-dimensional, of equal length, 8 points or more")
    if np.any(np.diff(t) <= 0) or not (math.isfinite(f) and f > 0):
        raise ValueError("time must rise strictly and f be positive")
    periods = math.floor((t[-1] - t[0]) * f)
    if periods < 1:
        raise ValueError("the record is shorter than one period")
    start = t[-1] - periods / f
    # resample on a uniform grid of 64 points a period (linear interpolation), then project
    grid = start + np.arange(periods * 64) / (64 * f)
    vi = np.interp(grid, t, v)
    return 2 * np.mean(vi * np.exp(-2j * math.pi * f * grid))


def resonance(f, y, c_extra=0.0):
    """(f_res, G) of a tank whose admittance y(f) (complex, S) gets c_extra (F) across it.

    f_res is where Im(y) + 2 pi f c_extra crosses zero going up (the capacitive side above it),
    interpolated between the points; G = Re(y) there.
    """
    f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 3 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ValueError("f and y must be finite, one-dimensional, of equal length, 3 points or more")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must rise strictly")
    _finite(c_extra)
    b = y.imag + 2 * math.pi * f * c_extra
    up = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if up.size != 1:
        raise ValueError(f"{up.size} resonances in the sweep, not one")
    k = up[0]
    x = -b[k] / (b[k + 1] - b[k])
    return float(f[k] + x * (f[k + 1] - f[k])), float(y.real[k] + x * (y.real[k + 1] - y.real[k]))


def fit_cubic_bank(points, vt0=0.7):
    """Least squares of y = y0 + B0 yb0 + B1 yb1 + y1 dv + y2 dv^2 + y3 dv^3, dv = VTUNE - vt0.

    points: [(bank 0..3, vtune, y)], all four banks, three or more VTUNE points each.
    Returns ({'0', 'b0', 'b1', 'v1', 'v2', 'v3'}: value, largest relative residual).
    """
    rows, ys, banks = [], [], {}
    for bank, vtune, y in points:
        _finite(vtune, y)
        if bank not in (0, 1, 2, 3):
            raise ValueError(f"bank {bank!r} is not 0..3")
        banks.setdefault(bank, set()).add(vtune)
        dv = vtune - vt0
        rows.append([1, bank & 1, bank >> 1, dv, dv * dv, dv ** 3])
        ys.append(y)
    if sorted(banks) != [0, 1, 2, 3] or min(len(v) for v in banks.values()) < 3:
        raise ValueError("the fit needs all four banks, three or more VTUNE points each")
    a, y = np.array(rows, dtype=float), np.array(ys)
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    worst = float(np.max(np.abs(a @ coef - y) / np.abs(y)))
    return dict(zip(("0", "b0", "b1", "v1", "v2", "v3"), map(float, coef))), worst


def active_conductance(a, itail, nvt, alim):
    """The pair's negative conductance (S, as a positive number) that holds amplitude a in the law
    (0 at a >= A_lim, which the law never reaches)."""
    a0 = unlimit(a, alim)
    u = math.pi * a0 / (8 * nvt)
    with np.errstate(invalid="ignore"):
        return np.where(np.isfinite(a0), (2 / math.pi) * itail * np.tanh(u) / a0, 0.0)


def fit_core(points, nvt_grid=None, alim_grid=None):
    """The core's loss g_core (S), n VT (V) and A_lim (V) from its driven simulation.

    points: [(A, I, G)]: drive amplitude (V, differential peak), tail current (A) and the in-phase
    differential conductance G = Re(I1 / V1) of the core (negative where the pair gives energy),
    plus the tank's rise of conductance with amplitude over its small-signal value. The law:
    G = g_core - (2/pi) I tanh(pi A0 / (8 n VT)) / A0 with A0 the unlimited amplitude of A.
    The residual is taken relative to the active term. Returns (g_core, nvt, alim, worst relative residual).
    """
    if len(points) < 4:
        raise ValueError("the core fit needs four driven points or more")
    for point in points:
        _finite(*point)
    a, i, g = (np.array(col, dtype=float) for col in zip(*points))
    if np.any(a <= 0) or np.any(i <= 0):
        raise ValueError("drive amplitudes and tail currents must be positive")
    nvt_grid = np.linspace(0.02, 0.3, 281) if nvt_grid is None else nvt_grid
    alim_grid = np.geomspace(0.5, 20, 200) if alim_grid is None else alim_grid
    best = (math.inf, None)
    scale = (2 / math.pi) * i / a
    for alim in alim_grid:
        for nvt in nvt_grid:
            act = active_conductance(a, i, nvt, alim)
            # g_core: the weighted least-squares constant for this (nvt, alim)
            w = 1 / scale ** 2
            gcore = float(np.sum(w * (g + act)) / np.sum(w))
            err = float(np.max(np.abs(gcore - act - g) / scale))
            if err < best[0]:
                best = (err, (gcore, float(nvt), float(alim)))
    gcore, nvt, alim = best[1]
    return gcore, nvt, alim, best[0]


def sar_codes(judge):
    """The codes the SAR tries, in order, and the code it loads (rtl/sar_cal.sv).

    judge(code) -> True when the amplitude passes (DEC = 1). For b = 4..0 the SAR tries
    result | 2^b and keeps bit b where DEC = 0; the final code is result + 1 (FAIL parks it at 16
    when that is 32 or <= 4). Returns (visited codes in order, final code, fail).
    """
    result, visited = 0, []
    for bit in (16, 8, 4, 2, 1):
        code = result | bit
        visited.append(code)
        if not judge(code):
            result = code
    final = result + 1
    fail = final == 32 or final <= 4
    return visited, (16 if fail else final), fail


def worst_error(pairs):
    """pairs: {code: (model V, tran V)}. Returns (largest |model - tran| / tran in %, its code)."""
    if not pairs:
        raise ValueError("no code to compare")
    worst = None
    for code, (model, tran) in pairs.items():
        _finite(model, tran)
        if tran <= 0:
            raise ValueError(f"the transistors' amplitude at code {code} is {tran}: nothing to compare with")
        err = abs(model - tran) / tran * 100
        if worst is None or err > worst[0]:
            worst = (err, code)
    return worst
