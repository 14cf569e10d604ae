"""Model bench of sintap: fit the Verilog-A model (model/sintap.va) to block simulations at one
corner, run it in ngspice, and compare its amplitude with the transistors' at every code the SAR
visits.

A command bench (signoff's [[bench]] model): it runs in $SIGNOFF_DIR with the corner's models
($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST: the core and the tail DAC extracted in sign-off
runs, the other blocks schematic), simulates everything the model needs in its own run, writes
no cache, and exits non-zero when a simulation or a measurement fails.

a. Block simulations at the corner:
   dac    the tail DAC's current of each bit (.op, one DAC copy a bit, TAIL held at the core's tail
          voltage at code 16), at VCC and VCC +- 0.1 V (the reference is an rppd off VCC);
   tank   ind_q10 + tank with the blocks as loads (detector, buffer with the next stage's input),
          no core: an .ac current across CP-CN at 4 banks x 5 VTUNE points gives the admittance;
          with the core's capacitance across it, its resonance (C = 1 / ((2 pi f)^2 L), L 2 nH)
          and the conductance there;
   core   the core with its tail DAC at codes 8, 16 and 24, EN high, its collectors driven by a
          differential sine at the tank's frequency (BANK 01, VTUNE 0.7 V) of 0.05 to 1.2 V peak:
          the in-phase and quadrature fundamental of its differential current give its
          conductance and capacitance against amplitude; the base swing gives n;
   tankdrive  the tank alone (BANK 01, VTUNE 0.7 V) driven the same way: the rise of its
          conductance with amplitude (which of its devices loses was not looked into), which the
          small-signal .ac can't see.
b. Fits (sintap.model_fit): C and G cubic in VTUNE with a step per bank bit; each bit's current
   and the supply slope; the law's core loss, n VT and A_lim (model/sintap.va; its limit is the
   pair's or the tank's) fitted to the blocks' balance: at each driven code, the amplitude where
   the core's fundamental current (with the tank's rise of conductance) feeds a tank of 0.8 to
   1.25 x the small-signal conductance at BANK 01, VTUNE 0.7 V (printed as blocks_amp_c<CODE>_v
   at 1 x). The parameters go into the model's instance, which ngspice runs (pre_osdi).
c. The transistors: the oscillator with its loads (ind_q10, tank, core, tail DAC at a static code,
   EN high, detector, buffer with the next stage's input; BANK 01, VTUNE 0.7 V through 1 kohm, as
   top), kicked by a seeded noise current (agauss from the run's seed, as top), at each code of the
   SAR's binary search (DEC = 1 when the amplitude >= 500 mV). Each run is as long as the model's
   start-up growth rate asks, and is lengthened (twice at most) until its envelope has settled.
   Trapezoidal integration at 5 ps: gear at top's 10 ps damps the tank numerically (amplitude
   1.9 % and frequency 0.75 % low at code 13, tt, against gear at 2 ps and trap at 5 ps).
d. Figures: amp_err_pct and where, every visited code's pair (and sar_step<K>_code and
   sar_step<K>_tran_v, the same under fixed names), every fitted parameter, the model's frequency
   at the tune bench's 4 banks x 5 VTUNE points (fmodel_b<B>_v<K>) and at 21 VTUNE points of
   0.2-1.2 V (fmodel_b<B>_t<MV>), and its amplitude at all 32 codes (amodel_c<CODE>_v); printed,
   no row.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from . import model_fit as fit
from .pn_bench import BenchError, env, ngspice, values

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/sintap.osdi"
L_TANK = 2.0e-9          # ind_q10: 2 lh (1 + k), differential
VT0 = 0.7                # the VTUNE of the amplitude compare (top's) and the fits' centre
VTUNES = (0.2, 0.45, 0.7, 0.95, 1.2)   # the tune bench's points
FINE_MV = tuple(range(200, 1201, 50))   # the datasheet's curves: 21 VTUNE points (mV), each bank
THRESHOLD = 0.5          # the SAR's nominal threshold: 500 mV differential peak
DRIVE_CODES = (8, 16, 24)
# V: the SAR's codes swing 0.27 .. 0.8 V, code 24 up to ~1 V; 75 mV steps there, for the
# parabola of balance()
DRIVE_AMPS = (0.05, 0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675, 0.75, 0.825, 0.9, 0.975, 1.05, 1.125, 1.2)
LAW_SCALES = (0.8, 0.9, 1.0, 1.1, 1.25)
T_DRIVE = 8e-9           # driven core: its fundamental is steady within 0.1 % after 4 ns (tt)
T_TRAN_MIN, T_TRAN_MAX, TRIES = 40e-9, 400e-9, 3
# trapezoidal at 5 ps: within 0.05 % of gear at 2 ps in amplitude and frequency (code 13, tt);
# gear at 10 ps (top's) reads the amplitude 1.9 % and the frequency 0.75 % low (numerical damping)
T_STEP = 5e-12
SETTLED = 0.005          # envelope change between the last two 4 ns windows
GATE_TOL = 0.01          # V: the varactor gates' start off VSS that fails a run (unconverged op)


def bits(code):
    return [(code >> k) & 1 for k in range(5)]


def oscillator(code, en, core=True, kick=True, vtune=VT0, bank=1):
    """The oscillator with its loads, as top wires them, the code and EN static through 1 kohm."""
    lines = [
        ".param vt={} bb0={} bb1={}".format(vtune, bank & 1, bank >> 1),
        "VCC vcc 0 {vdd}", "VDDL vddl 0 {vddl}",
        "VVR vref_s 0 1.2", "RVR vref_s vref 1k",
        "VVT vtune_s 0 {vt}", "RVT vtune_s vtune 1k",
        "VB0 b0_s 0 {bb0*vddl}", "RB0 b0_s b0 1k", "VB1 b1_s 0 {bb1*vddl}", "RB1 b1_s b1 1k",
        "VHI hi_s 0 {vddl}", "VLO lo 0 0",
        f"REN {'hi_s' if en else 'lo'} en 1k",
    ]
    lines += [f"RD{k} {'hi_s' if bit else 'lo'} d{k} 1k" for k, bit in enumerate(bits(code))]
    lines += [
        "XL cp cn vcc ind_q10",
        "XT cp cn vtune b0 b1 vcc 0 tank",
        "XDET cp cn vref det ref vcc 0 detector",
        "XBUF cp cn outp outn vcc 0 buffer",
        "* the next stage's input on each output: 100 fF cap_cmim and an lv NMOS gate",
        "XCLP outp 0 cap_cmim w=8.16u l=8.16u", "XCLN outn 0 cap_cmim w=8.16u l=8.16u",
        "XNLP 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u", "XNLN 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u",
    ]
    if core:
        lines += ["XC cp cn tail vcc 0 core", "XD tail d0 d1 d2 d3 d4 en vcc vddl 0 taildac"]
    if kick:
        # 100 gaussian samples 10 ps apart from 1 ns, 1.7 uA rms, each from the run's seed (as top)
        pwl = ["0 0 1n 0"] + [f"{{1n+{10 * k}p}} {{agauss(0, 1.7u, 1)}}" for k in range(1, 101)] + ["{1n+1.01n} 0"]
        lines.append("IKICK cp cn PWL(" + "\n+ ".join(" ".join(pwl[j:j + 4]) for j in range(0, len(pwl), 4)) + ")")
    return "\n".join(lines) + "\n"


# ---- a. block simulations ----------------------------------------------------------------------

def dac_currents(folder):
    """{dv: [I_b0..I_b4] (A)} at VCC + dv, each bit alone with TAIL held at the core's tail voltage."""
    deck = [
        "VCC vcc 0 {vdd}", "VDDL vddl 0 {vddl}", "VHI hi 0 {vddl}",
        ".csparam vccv={vdd}",
        "* the core with its DAC at code 16 (EN high) sets the tail voltage",
        "XL cp cn vcc ind_q10", "XC cp cn tailo vcc 0 core", "XD tailo 0 0 0 0 hi hi vcc vddl 0 taildac",
    ]
    for k in range(5):
        d = ["0"] * 5
        d[k] = "hi"
        deck += [f"XD{k} t{k} {' '.join(d)} hi vcc vddl 0 taildac", f"VT{k} t{k} 0 0.4"]
    deck.append(".control")
    deck.append("foreach dv -0.1 0 0.1")
    deck += ["  let vc = vccv + $dv", "  alter VCC dc = vc", "  op", "  let vtl = v(tailo)",
             "  echo \"vtail_$dv = $&vtl\""]
    deck += [f"  alter VT{k} dc = vtl" for k in range(5)]
    deck += ["  op"]
    deck += [f"  let ik = -i(VT{k})\n  echo \"ib{k}_$dv = $&ik\"" for k in range(5)]
    deck += ["end", ".endc"]
    log = ngspice("dac", "\n".join(deck), folder)
    out = {}
    for dv in ("-0.1", "0", "0.1"):
        cur = values(log, [f"ib{k}_{dv}" for k in range(5)])
        out[float(dv)] = [cur[f"ib{k}_{dv}"] for k in range(5)]
        if not all(c > 0 for c in out[float(dv)]):
            raise BenchError(f"a bit's current at VCC {dv:+} V is not positive: {out[float(dv)]}")
    return out, values(log, ["vtail_0"])["vtail_0"]


def tank_sweeps(folder):
    """{(bank, vtune): (f, Y)}: admittance across CP-CN of ind_q10 + tank + loads (no core), .ac."""
    deck = oscillator(0, en=False, core=False, kick=False) + """
IAC cn cp dc 0 ac 1
.control
let b = 0
while b < 4
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2)
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  let k = 0
  foreach vv 0.2 0.45 0.7 0.95 1.2
    alterparam vt = $vv
    reset
    ac lin 1401 1.8g 3.2g
    let y = 1/(v(cp) - v(cn))
    let yr = real(y)
    let yi = imag(y)
    wrdata tank_b{$&b}_v{$&k}.txt yr yi
    destroy
    let k = k + 1
  end
  let b = b + 1
end
.endc
"""
    ngspice("tank", deck, folder)
    sweeps = {}
    for b in range(4):
        for k, vt in enumerate(VTUNES):
            data = _wrdata(folder / f"tank_b{b}_v{k}.txt", 2)
            sweeps[(b, vt)] = (data[:, 0], data[:, 1] + 1j * data[:, 3])
    return sweeps


def tank_points(sweeps, c_core):
    """[(bank, vtune, C (F), G (S), f (Hz))]: the tank with the core's capacitance across it resonates
    at f; C = 1 / ((2 pi f)^2 L) is the whole tank's, G the tank's and loads' conductance there."""
    points = []
    for (b, vt), (f, y) in sorted(sweeps.items()):
        try:
            fres, g = fit.resonance(f, y, c_core)
        except ValueError as error:
            raise BenchError(f"tank at bank {b}, VTUNE {vt}: {error}") from None
        points.append((b, vt, 1 / ((2 * math.pi * fres) ** 2 * L_TANK), g, fres))
    return points


def core_points(folder, f_drive, codes=DRIVE_CODES, amps=DRIVE_AMPS, name="core"):
    """[(code, A, G, C, n)] of the core with its DAC, collectors driven at f_drive, A peak differential."""
    deck = [
        ".param amp=0.1 c16=1 c8=0",
        "VCC vcc 0 {vdd}", "VDDL vddl 0 {vddl}", "VHI hi 0 {vddl}",
        f"VP cp 0 SIN({{vdd}} {{amp/2}} {f_drive:.6g})",
        f"VN cn 0 SIN({{vdd}} {{-amp/2}} {f_drive:.6g})",
        "VD4 d4 0 {c16*vddl}", "VD3 d3 0 {c8*vddl}",
        "XC cp cn tail vcc 0 core", "XD tail 0 0 0 d3 d4 hi vcc vddl 0 taildac",
        ".save v(cp) v(cn) v(xc.bp) v(xc.bn) i(VP) i(VN)",
        ".control",
    ]
    n = 0
    for code in codes:
        if code & 7:
            raise BenchError(f"the driven core takes codes of bits 4 and 3 only, not {code}")
        for amp in amps:
            deck += [f"alterparam c16 = {code >> 4 & 1}", f"alterparam c8 = {code >> 3 & 1}", f"alterparam amp = {amp}",
                     "reset", f"tran 10p {T_DRIVE:.3g} {T_DRIVE / 2:.3g} 10p",
                     "let vd = v(cp) - v(cn)", "let vb = v(xc.bp) - v(xc.bn)", "let idf = i(VN) - i(VP)",
                     f"wrdata {name}_{n}.txt vd vb idf", "destroy"]
            n += 1
    deck.append(".endc")
    ngspice(name, "\n".join(deck), folder)
    out, n = [], 0
    w = 2 * math.pi * f_drive
    for code in codes:
        for amp in amps:
            data = _wrdata(folder / f"{name}_{n}.txt", 3)
            t = data[:, 0]
            vd, vb, idf = (fit.fundamental(t, data[:, c], f_drive) for c in (1, 3, 5))
            # differential current (i_P - i_N) / 2 against V_P - V_N: a resistor R across reads 1/R
            y = 0.5 * idf / vd
            ntap = abs(vd) / abs(vb)
            if not (0.9 * amp < abs(vd) < 1.1 * amp):
                raise BenchError(f"core: drive {amp} V read back as {abs(vd)} V")
            out.append((code, amp, float(y.real), float(y.imag) / w, float(ntap)))
            n += 1
    return out


def tank_drive(folder, f_drive, amps=DRIVE_AMPS):
    """[(A, G)]: the tank alone (BANK 01, VTUNE 0.7 V through 1 kohm) driven across CP-CN at f_drive:
    the in-phase conductance of its varactors and bank against amplitude (trapezoidal, 5 ps)."""
    deck = [
        ".param amp=0.1",
        "VCC vcc 0 {vdd}", "VDDL vddl 0 {vddl}",
        f"VVT vtune_s 0 {VT0}", "RVT vtune_s vtune 1k",
        "VB0 b0_s 0 {vddl}", "RB0 b0_s b0 1k", "VB1 b1_s 0 0", "RB1 b1_s b1 1k",
        f"VP cp 0 SIN({{vdd}} {{amp/2}} {f_drive:.6g})",
        f"VN cn 0 SIN({{vdd}} {{-amp/2}} {f_drive:.6g})",
        "XT cp cn vtune b0 b1 vcc 0 tank",
        ".save v(cp) v(cn) i(VP) i(VN)",
        ".control", "option method=trap",
    ]
    for n, amp in enumerate(amps):
        deck += [f"alterparam amp = {amp}", "reset", f"tran {T_STEP:.3g} {T_DRIVE:.3g} {T_DRIVE / 2:.3g} {T_STEP:.3g}",
                 "let vd = v(cp) - v(cn)", "let idf = i(VN) - i(VP)", f"wrdata tankdrive_{n}.txt vd idf", "destroy"]
    deck.append(".endc")
    ngspice("tankdrive", "\n".join(deck), folder)
    out = []
    for n, amp in enumerate(amps):
        data = _wrdata(folder / f"tankdrive_{n}.txt", 2)
        vd, idf = (fit.fundamental(data[:, 0], data[:, c], f_drive) for c in (1, 3))
        if not (0.9 * amp < abs(vd) < 1.1 * amp):
            raise BenchError(f"tank drive: {amp} V read back as {abs(vd)} V")
        out.append((amp, float((0.5 * idf / vd).real)))
    return out


def _wrdata(path, columns):
    """ngspice wrdata: pairs of (time, value) columns, one pair per vector."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: not {columns} finite waveforms")
    return data


# ---- c. the transistors at the SAR's codes ----------------------------------------------------

def tran_amplitude(folder, code, t_stop):
    """Differential peak amplitude (V) at the end of a static-code run, lengthened until settled."""
    for attempt in range(TRIES):
        name = f"tran_c{code}_{attempt}"
        # Sparse, not the configuration's KLU: with KLU the operating point of the drawn blocks at
        # ss_cold, code 16, did not converge (design notes 54)
        deck = oscillator(code, en=True) + f"""
.option sparse
.save v(cp) v(cn) v(xt.gp) v(xt.gn)
.tran {T_STEP:.3g} {t_stop:.4g} 0 {T_STEP:.3g}
.control
option method=trap
run
wrdata {name}.txt v(cp)-v(cn) v(xt.gp) v(xt.gn)
.endc
"""
        ngspice(name, deck, folder)
        data = _wrdata(folder / f"{name}.txt", 3)
        t, vd = data[:, 0], data[:, 1]
        # the varactor gates sit at VSS through 486 kohm only when the operating point converged;
        # ngspice's fallback (transient op) leaves them charged and the tank detuned (tune bench)
        gates = (data[0, 3], data[0, 5])
        if max(abs(g) for g in gates) > GATE_TOL:
            raise BenchError(f"code {code}: the varactor gates start at {gates[0]:.4f} and {gates[1]:.4f} V, not at VSS:"
                             " the operating point did not converge")
        try:
            env_ = measure.envelope(t, vd)
        except ValueError:
            env_ = np.zeros((0, 2))
        last = env_[env_[:, 0] > t_stop - 4e-9, 1] if env_.size else []
        before = env_[(env_[:, 0] > t_stop - 8e-9) & (env_[:, 0] <= t_stop - 4e-9), 1] if env_.size else []
        if len(last) >= 3 and len(before) >= 3 and np.mean(last) > 0.02:
            change = abs(np.mean(last) - np.mean(before)) / np.mean(last)
            if change < SETTLED:
                # as top: the largest differential voltage over the settled end (last 4 ns)
                return float(np.max(vd[t > t_stop - 4e-9])), t_stop, attempt + 1
        t_stop = min(2 * t_stop, T_TRAN_MAX)
    raise BenchError(f"code {code}: the envelope did not settle in {TRIES} runs up to {t_stop * 1e9:.0f} ns")


def t_start(p, code):
    """Run length from the model's small-signal growth: ln(A / A_kick) / sigma plus settling, bounded."""
    itail = sum(b * i for b, i in zip(bits(code), p["i_b"]))
    loop = p["rp"] * itail / (4 * p["n_tap"] * p["vt_eff"])
    if loop <= 1.05:
        return T_TRAN_MAX / 2
    # envelope growth of the tank: C dv/dt = (G_pair - G) v, sigma = (loop - 1) / (2 Rp C)
    sigma = (loop - 1) / (2 * p["rp"] * p["c_res"])
    t = 2e-9 + (math.log(0.5 / 1e-5) + 6) / sigma
    return min(max(t, T_TRAN_MIN), T_TRAN_MAX)


# ---- b. the model in ngspice -------------------------------------------------------------------

def model_run(folder, p, codes, vcc):
    """The model's amplitude at each code (BANK 01, VTUNE 0.7) and its frequency table."""
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing: run `make all`")
    link = folder / "sintap.osdi"
    link.unlink(missing_ok=True)
    link.symlink_to(OSDI)
    params = " ".join(f"{k}={v:.8g}" for k, v in p["model"].items())
    lines = [f".model sintapm sintap_model {params}", f"VCC vcc 0 {vcc}", "VHI hi 0 1", "VLO lo 0 0"]
    lines += [f"VVT{k} vt{k} 0 {v}" for k, v in enumerate(VTUNES)]
    lines += [f"VVF{mv} vf{mv} 0 {mv / 1000}" for mv in FINE_MV]
    for code in codes:
        d = ["hi" if b else "lo" for b in reversed(bits(code))]
        lines.append(f"NA{code} {' '.join(d)} lo hi vcc vt2 amp{code} fa{code} 0 sintapm")
    for b in range(4):
        for k in range(len(VTUNES)):
            lines.append(f"NF{b}{k} hi lo lo lo lo {'hi' if b >> 1 else 'lo'} {'hi' if b & 1 else 'lo'} vcc vt{k} af{b}{k} f{b}{k} 0 sintapm")
        for mv in FINE_MV:
            lines.append(f"NG{b}_{mv} hi lo lo lo lo {'hi' if b >> 1 else 'lo'} {'hi' if b & 1 else 'lo'} vcc vf{mv} ag{b}_{mv} g{b}_{mv} 0 sintapm")
    lines += [".control", "pre_osdi sintap.osdi", "op"]
    lines += [f"let x = v(amp{code})\necho \"amodel_{code} = $&x\"" for code in codes]
    lines += [f"let x = v(f{b}{k})\necho \"fmodel_{b}_{k} = $&x\"" for b in range(4) for k in range(len(VTUNES))]
    lines += [f"let x = v(g{b}_{mv})\necho \"ffine_{b}_{mv} = $&x\"" for b in range(4) for mv in FINE_MV]
    lines.append(".endc")
    log = ngspice("model", "\n".join(lines), folder)
    amps = {code: values(log, [f"amodel_{code}"])[f"amodel_{code}"] for code in codes}
    freqs = {(b, k): values(log, [f"fmodel_{b}_{k}"])[f"fmodel_{b}_{k}"] for b in range(4) for k in range(len(VTUNES))}
    fine = {(b, mv): values(log, [f"ffine_{b}_{mv}"])[f"ffine_{b}_{mv}"] for b in range(4) for mv in FINE_MV}
    return amps, freqs, fine


def core_capacitance(core):
    """The core's differential capacitance across the tank at code 16 and 0.5 V (the threshold)."""
    at16 = [(a, cc) for code, a, _, cc, _ in core if code == 16]
    if len(at16) == 1:
        return at16[0][1]
    return float(np.interp(THRESHOLD, *zip(*at16)))


def fit_all(dac, tank, core, drive):
    """Every model parameter from the block simulations."""
    (dac_by_dv, vtail) = dac
    i_b = dac_by_dv[0.0]
    total = lambda dv: sum(dac_by_dv[dv])
    kvcc = (total(0.1) - total(-0.1)) / 0.2 / total(0.0)
    c, c_worst = fit.fit_cubic_bank([(b, v, cap) for b, v, cap, _, _ in tank], VT0)
    g, g_worst = fit.fit_cubic_bank([(b, v, gg) for b, v, _, gg, _ in tank], VT0)
    # the core: current of each driven code from the DAC's bits
    # plus the tank's rise of conductance with amplitude (its small-signal part is in g0..gv3):
    # the law's A_lim is where the pair or the tank limits
    rise = dict((a, g - drive[0][1]) for a, g in drive)
    g01 = g["0"] + g["b0"]
    # the targets: the amplitude where each driven code feeds a tank of 0.8 .. 1.25 x the small-signal
    # conductance at BANK 01, VTUNE 0.7 V (the other banks and VTUNE points lie inside that)
    pts, balanced = [], {}
    for code in DRIVE_CODES:
        rows = [(a, gc + rise[a]) for c, a, gc, _, _ in core if c == code]
        itail = sum(bb * i for bb, i in zip(bits(code), i_b))
        for scale in LAW_SCALES:
            try:
                a_bal = fit.balance(*zip(*rows), scale * g01)
            except ValueError:
                continue
            pts.append((a_bal, itail, -scale * g01))
            if scale == 1.0:
                balanced[code] = a_bal
    gcore, nvt, alim, core_worst, core_used = fit.fit_law(pts, g01)
    # n from the base swing at the drives the SAR's amplitudes sit at (0.3 .. 0.9 V)
    ntaps = [n for _, a, _, _, n in core if 0.3 <= a <= 0.9]
    n_tap = float(np.mean(ntaps))
    c_core = core_capacitance(core)
    model = {f"i_b{k}": i_b[k] for k in range(5)}
    model.update(vcc0=float(env("SIGNOFF_VDD")), kvcc=kvcc, lt=L_TANK, vt0=VT0,
                 c0=c["0"], cb0=c["b0"], cb1=c["b1"], cv1=c["v1"], cv2=c["v2"], cv3=c["v3"],
                 g0=g["0"], gb0=g["b0"], gb1=g["b1"], gv1=g["v1"], gv2=g["v2"], gv3=g["v3"],
                 gcore=gcore, n_tap=n_tap, vt_eff=nvt / n_tap, alim=alim)
    rp = 1 / (g01 + model["gcore"])
    c01 = model["c0"] + model["cb0"]
    f0 = 1 / (2 * math.pi * math.sqrt(L_TANK * c01))
    return {"model": model, "i_b": i_b, "rp": rp, "n_tap": n_tap, "vt_eff": nvt / n_tap, "alim": alim,
            "c_res": c01, "f0": f0, "vtail": vtail, "c_core": c_core, "gcore_raw": gcore,
            "fit_worst": {"c": c_worst, "g": g_worst, "law": core_worst}, "law_points": core_used,
            "balanced": balanced}


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    dac = dac_currents(folder)
    sweeps = tank_sweeps(folder)
    # the core's capacitance moves the frequency, and the inductor's loss with it (Rp ~ f^2 at a
    # fixed series resistance): one driven point at the bare tank's frequency gives the core's C,
    # the full drive is at the frequency of the tank with it (BANK 01, VTUNE 0.7 V)
    f_bare = fit.resonance(*sweeps[(1, VT0)])[0]
    c_guess = core_capacitance(core_points(folder, f_bare, (16,), (THRESHOLD,), "core_first"))
    f01 = fit.resonance(*sweeps[(1, VT0)], c_guess)[0]
    core = core_points(folder, f01)
    tank = tank_points(sweeps, core_capacitance(core))
    drive = tank_drive(folder, f01)
    p = fit_all(dac, tank, core, drive)
    p["drive"] = drive

    # c. the SAR's search on the transistors
    tran, lengths = {}, {}

    def judge(code):
        amp, t_stop, runs = tran_amplitude(folder, code, t_start(p, code))
        tran[code] = amp
        lengths[code] = (t_stop, runs)
        print(f"tran: code {code}: {amp:.4f} V after {t_stop * 1e9:.0f} ns ({runs} run{'s' if runs > 1 else ''})", flush=True)
        return amp >= THRESHOLD

    visited, final, failed = fit.sar_codes(judge)
    amps, freqs, fine = model_run(folder, p, range(32), vdd)
    err, worst = fit.worst_error({code: (amps[code], tran[code]) for code in visited})

    print("figures: model against transistors (the drawn blocks extracted in signoff runs, tank and inductor schematic)")
    print(f"sar_codes: {' '.join(map(str, visited))}; final code {final}{' (FAIL)' if failed else ''}")
    print(f"amp_err_pct = {err:.3f}")
    print(f"amp_err_code = {worst}")
    print(f"amp_model_v = {amps[worst]:.5f}")
    print(f"amp_tran_v = {tran[worst]:.5f}")
    print(f"sar_final_code = {final}")
    for code in visited:
        print(f"amp_tran_c{code}_v = {tran[code]:.5f}")
        print(f"amp_model_c{code}_v = {amps[code]:.5f}")
    # the same under fixed names (step k of the search), for the record's table at every corner
    for step, code in enumerate(visited, 1):
        print(f"sar_step{step}_code = {code}")
        print(f"sar_step{step}_tran_v = {tran[code]:.5f}")
    m = p["model"]
    for k in range(5):
        print(f"fit_i_b{k}_ma = {m[f'i_b{k}'] * 1e3:.5f}")
    print(f"fit_kvcc_per_v = {m['kvcc']:.5f}")
    print(f"fit_rp_ohm = {p['rp']:.3f}")
    print(f"fit_gcore_ms = {m['gcore'] * 1e3:.5f}")
    print(f"fit_n_tap = {p['n_tap']:.4f}")
    print(f"fit_vt_mv = {p['vt_eff'] * 1e3:.4f}")
    print(f"fit_alim_v = {p['alim']:.4f}")
    print(f"fit_c01_pf = {p['c_res'] * 1e12:.5f}")
    print(f"fit_ccore_pf = {p['c_core'] * 1e12:.5f}")
    for name in ("c0", "cb0", "cb1", "cv1", "cv2", "cv3"):
        print(f"fit_{name}_pf = {m[name] * 1e12:.6f}")
    for name in ("g0", "gb0", "gb1", "gv1", "gv2", "gv3"):
        print(f"fit_{name}_ms = {m[name] * 1e3:.6f}")
    print(f"fit_vtail_v = {p['vtail']:.4f}")
    print(f"fit_law_points = {p['law_points']}")
    for code, a in p["balanced"].items():
        print(f"blocks_amp_c{code}_v = {a:.5f}")
    for name, worst_rel in p["fit_worst"].items():
        print(f"fit_resid_{name}_pct = {worst_rel * 100:.3f}")
    for (b, k), f in sorted(freqs.items()):
        print(f"fmodel_b{b}_v{k} = {f:.5f}")
    # the model over 21 VTUNE points a bank (at code 16; the model's f has no code term)
    for (b, mv), f in sorted(fine.items()):
        print(f"fmodel_b{b}_t{mv} = {f:.5f}")
    # the model at every code (BANK 01, VTUNE 0.7 V, the corner's VCC), for the datasheet
    for code in range(32):
        print(f"amodel_c{code}_v = {amps[code]:.5f}")
    for a, g in p["drive"]:
        print(f"tank_drive_a{int(round(a * 1000))}mv: g {g * 1e3:.4f} mS")
    for code, a, g, c, n in core:
        print(f"core_c{code}_a{int(round(a * 1000))}mv: g {g * 1e3:.4f} mS, c {c * 1e15:.1f} fF, n {n:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
