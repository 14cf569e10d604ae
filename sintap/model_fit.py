"""Fits and measurements of sintap's Verilog-A model (model/sintap.va), for the model bench.

Every function refuses input it can't use (too few points, not finite, no root) with a
ValueError rather than returning a number that means nothing.

    amplitude(rp, itail, n_tap, vt, alim)   the model's law, in Python (the .va solves the same)
    fundamental(t, v, f)                    complex fundamental of v over whole periods
    resonance(f, y, c_extra)                resonance and conductance of a tank from its .ac admittance
    balance(amps, g, g_tank)                the amplitude where a driven pair feeds a tank's loss
    fit_cubic_bank(points)                  C or G of the tank: constant, a step per bank bit, cubic in VTUNE
    fit_law(points, g_tank)                 the core's loss, n VT and A_lim from driven block simulations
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


def amplitudes(rp, itail, nvt, alim, iterations=60):
    """amplitude() over numpy arrays (broadcast), with n VT as one product: the law needs no more."""
    rp, itail, nvt, alim = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (rp, itail, nvt, alim)))
    x = rp * itail / (4 * nvt)
    lo, hi = np.zeros_like(x), np.maximum(x, 0)
    for _ in range(iterations):
        u = 0.5 * (lo + hi)
        up = x * np.tanh(u) > u
        lo, hi = np.where(up, u, lo), np.where(up, hi, u)
    a0 = np.where(x > 1, 8 * nvt * 0.5 * (lo + hi) / math.pi, 0.0)
    return limit(a0, alim)


def balance(amps, g, g_tank):
    """The amplitude at which a tank of small-signal conductance g_tank holds a pair of conductance
    g(A) (its in-phase fundamental, with the tank's rise over small signal): where the pair's
    fundamental current -A g(A), a parabola through the three driven points about the crossing,
    equals A g_tank."""
    a, g = np.asarray(amps, dtype=float), np.asarray(g, dtype=float)
    if a.ndim != 1 or a.shape != g.shape or a.size < 3 or np.any(np.diff(a) <= 0) or not np.all(np.isfinite(g)):
        raise ValueError("three or more amplitudes, rising, with a finite conductance at each")
    _finite(g_tank)
    net = -a * g - a * g_tank          # current the pair gives beyond the tank's need
    down = np.nonzero((net[:-1] > 0) & (net[1:] <= 0))[0]
    if down.size == 0:
        raise ValueError("the pair gives the tank's need at no driven amplitude")
    k = down[0]
    j = min(max(k - 1, 0), a.size - 3)
    poly = np.polyfit(a[j:j + 3], net[j:j + 3], 2)
    lo, hi = a[k], a[k + 1]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if np.polyval(poly, mid) > 0 else (lo, mid)
    return float(0.5 * (lo + hi))


def fit_law(points, g_tank, window=(0.5, 2.0), a_min=0.2):
    """The core's loss g_core (S), n VT (V) and A_lim (V) of the law, from driven block simulations.

    points: [(A, I, G)]: drive amplitude (V, differential peak), tail current (A), and the in-phase
    differential conductance G = Re(I1 / V1) of the core (negative where the pair gives energy)
    plus the tank's rise of conductance with amplitude over its small-signal value. A tank whose
    small-signal conductance is -G holds amplitude A; the law holds A with Rp = 1 / G_act(A), so
    it matches where -G + g_core = G_act(A). The fit takes the points whose -G lies within
    `window` x g_tank (the tank's small-signal conductance at the compare point) and whose A is
    a_min or more (the SAR's codes swing 0.27 V or more; near the start the amplitude hangs on
    the last percent of conductance), and minimises the largest amplitude error, the conductance
    error times the law's dln A / dln Rp, over a grid, then over finer grids about the best. Returns (g_core, n VT, A_lim, the largest relative amplitude error of the law at the
    points, solved, and the number of points used).
    """
    for point in points:
        _finite(*point)
    _finite(g_tank)
    if g_tank <= 0:
        raise ValueError("the tank's conductance must be positive")
    a, i, g = (np.array(col, dtype=float) for col in zip(*points)) if points else (np.zeros(0),) * 3
    if np.any(a <= 0) or np.any(i <= 0):
        raise ValueError("drive amplitudes and tail currents must be positive")
    use = (-g >= window[0] * g_tank) & (-g <= window[1] * g_tank) & (a >= a_min)
    if np.count_nonzero(use) < 4:
        raise ValueError(f"only {np.count_nonzero(use)} driven points lie near the tank's conductance: four or more needed")
    a, i, g = a[use], i[use], g[use]
    def search(nvt_grid, alim_grid, gcore_grid, best):
        for alim in alim_grid:
            if np.max(a) >= alim:
                continue
            a0 = unlimit(a, alim)
            r = (a0 / alim) ** 4
            u = math.pi * a0[None, :] / (8 * nvt_grid[:, None])               # [nvt, point]
            gact = (2 / math.pi) * i * np.tanh(u) / a0
            # dln A / dln Rp: 1 / (1 - 2u / sinh 2u) for the tanh law, times 1 / (1 + r) of the limit
            with np.errstate(over="ignore"):
                sens = 1 / (1 - 2 * u / np.sinh(np.minimum(2 * u, 700))) / (1 + r)
            err = np.max(np.abs(gcore_grid[None, :, None] - g - gact[:, None, :]) / gact[:, None, :] * sens[:, None, :], axis=-1)
            k = np.unravel_index(np.argmin(err), err.shape)
            if err[k] < best[0]:
                best = (float(err[k]), (float(gcore_grid[k[1]]), float(nvt_grid[k[0]]), float(alim)))
        return best

    steps = [0.002, 1.033, 0.005 * g_tank]
    best = search(np.linspace(0.02, 0.3, 141), np.geomspace(0.4, 20, 120), np.linspace(-0.5, 0.5, 201) * g_tank, (math.inf, None))
    if best[1] is None:
        raise ValueError("no A_lim on the grid lies above the largest drive")
    for _ in range(2):
        gc, nvt, alim = best[1]
        best = search(np.linspace(max(nvt - 2 * steps[0], 1e-3), nvt + 2 * steps[0], 21),
                      alim * np.geomspace(1 / steps[1] ** 2, steps[1] ** 2, 21),
                      np.linspace(gc - 2 * steps[2], gc + 2 * steps[2], 21), best)
        steps = [steps[0] / 5, steps[1] ** 0.2, steps[2] / 5]
    gcore, nvt, alim = best[1]
    solved = amplitudes(1 / (-g + gcore), i, nvt, alim)
    return gcore, nvt, alim, float(np.max(np.abs(solved - a) / a)), int(a.size)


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
