"""Phase-noise bench of sintap: calibrate, then estimate the phase noise at the calibrated code.

A command bench (signoff's [[bench]] pn): it runs in $SIGNOFF_DIR with the corner's models
($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST), and prints pn_1m_dbc, an ESTIMATE (ngspice has
no periodic noise analysis; its devices are silent in transient), with every term beside it.

1. Calibration: the whole circuit with the SAR (the flow's gate netlist) in d_cosim, as the top
   bench (benches/top.sp, same sources, loads and seeded kick), run to DONE; it gives the code,
   the differential amplitude V, the frequency f0 and the tapping factor n (collector over base
   amplitude).
2. Passive tank: with EN low (tail off) an AC current across CP-CN gives the differential
   impedance; its peak is Rp and its -3 dB width gives the loaded Q. The peak's shift for VTUNE
   +-50 mV gives Kvco.
3. At the calibrated code with EN high: .op gives the core's gm and beta and the tail DAC's gm;
   .noise at 1 MHz gives the control-voltage noise at the varactors ((G1 + G2)/2 - W).
4. sintap.pnoise adds Leeson with F = 1 + A_T (Tasic and Serdijn eq. 15) + A_tail, and the FM term.
The tail's current noise is 4 k T gamma gm of the DAC's on devices with gamma = 1 (an estimate);
rB of the npn13G2 is the kit's rbx + rbi at Nx = 8 ((6.93 + 22.0) ohm x (4/8)^0.95).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import pnoise

ROOT = Path(__file__).resolve().parent.parent
NX_CORE = 8
RB_CORE = (6.93 + 22.0) * (4 / NX_CORE) ** 0.95


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (bench pn)")
    return value


def ngspice(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* sintap pn bench: {name}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower()]
    if done.returncode or bad:
        raise BenchError(f"ngspice {name} failed: {bad[:2] or done.returncode}; see {folder / (name + '.log')}")
    return log


def values(log, names):
    """{name: the last number printed under it} for each name; a missing or non-finite one fails."""
    return {name: _one(log, name) for name in names}


def top_circuit(folder):
    """The top bench's circuit lines (no title, no .control), with the SAR image linked here: the
    flow's gate netlist in d_cosim, as in top (benches/sar_cosim.inc)."""
    text = (ROOT / "benches/top.sp").read_text().split("\n", 1)[1]
    text = text[:text.index(".control")]
    cosim = (ROOT / "benches/sar_cosim.inc").read_text()
    image = ROOT / SAR_IMAGE
    if not image.exists():
        raise BenchError(f"{image} is missing: run `make flow` first")
    if f"$ROOT/{SAR_IMAGE}" not in cosim or COSIM_INCLUDE not in text:
        raise BenchError(f"benches/sar_cosim.inc no longer runs $ROOT/{SAR_IMAGE}, or top no longer includes it")
    link = folder / image.name
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    cosim = cosim.replace(f"$ROOT/{SAR_IMAGE}", f"./{image.name}")
    text = text.replace(COSIM_INCLUDE, cosim)
    return text.replace(TOP_INCLUDE, top_level())


# the SAR in top and here: the flow's gate netlist with the kit cells' Verilog, in Icarus (make flow)
SAR_IMAGE = "build/flow/sar_gates.vvp"
COSIM_INCLUDE = ".include $ROOT/benches/sar_cosim.inc"


# the top level is not a listed cell (a listed parent hides its children's layouts): the decks
# include it, and signoff's netlist ($SIGNOFF_NETLIST) supplies the leaf blocks, drawn or not
TOP_INCLUDE = ".include $ROOT/ip/sintap.sp"


def top_level():
    """ip/sintap.sp, the macro's top level, for the decks written here."""
    return (ROOT / "ip/sintap.sp").read_text()


CALIBRATE = """
.control
run
let vd = v(xdut.cp) - v(xdut.cn)
let vb = v(xdut.xc.bp) - v(xdut.xc.bn)
let codev = 16*(v(s4) gt vh) + 8*(v(s3) gt vh) + 4*(v(s2) gt vh) + 2*(v(s1) gt vh) + (v(s0) gt vh)
meas tran amp_v max vd from=535n to=570n
meas tran ampb_v max vb from=535n to=570n
meas tran tz1 when vd=0 rise=1 from=535n
meas tran tz2 when vd=0 rise=61 from=535n
let f0_hz = 60 / (tz2 - tz1)
let n_tap = amp_v / ampb_v
let n = length(codev)
let code = codev[n-1]
let done = v(done)[n-1] gt vh
echo "code = $&code"
echo "done = $&done"
echo "f0_hz = $&f0_hz"
echo "n_tap = $&n_tap"
print amp_v
.endc
"""


def static_circuit(code, en_level):
    """The macro with the code held by the bench (no SAR), EN static, CLK high, same loads."""
    bits = [(code >> k) & 1 for k in range(5)]
    text = (ROOT / "benches/top.sp").read_text().split("\n", 1)[1]
    text = text[:text.index(".control")]
    keep = [line for line in text.split("\n") if not re.match(r"(?i)^(\.include|XSAR|XLD|XLF|IKICK|VEN|REN|VCK|RCK|\.tran|\.save|\+ v\(|\.csparam)", line)]
    keep += [f"VS{k} s{k} 0 {'{vddl}' if bit else 0}" for k, bit in enumerate(bits)]
    # CLK high holds the comparator in reset, so no latch sits metastable in the operating point
    keep += [f"VEN en 0 {en_level}", "VCK clk 0 {vddl}", "VDN done 0 {vddl}"]
    return "\n".join(keep) + "\n" + top_level()


def calibrate(folder):
    cal = values(ngspice("calibrate", top_circuit(folder) + CALIBRATE, folder), ["code", "done", "amp_v", "f0_hz", "n_tap"])
    if cal["done"] != 1:
        raise BenchError("the SAR did not reach DONE in the calibration run")
    return cal


def passive_tank(folder, code):
    """Rp (ohm), f_res (Hz), loaded Q and Kvco (Hz/V) of the tank with the tail off."""

    passive = static_circuit(code, 0) + """
* 1 A (ac) pushed into CP and pulled from CN: v(CP) - v(CN) is the differential impedance
IAC 0 xdut.cp dc 0 ac 1
IAC2 xdut.cn 0 dc 0 ac 1
.control
foreach dv -0.05 0 0.05
  let vt = 0.7 + $dv
  alter VVT dc = $&vt
  ac lin 801 1.9g 3.1g
  let z = mag(v(xdut.cp) - v(xdut.cn))
  meas ac zpk max z
  let zlo = zpk / sqrt(2)
  meas ac flo when z=zlo rise=1
  meas ac fhi when z=zlo fall=1
  let bw = fhi - flo
  let phz = ph(v(xdut.cp) - v(xdut.cn))
  meas ac fres when phz=0 cross=1
  echo "rp_$dv = $&zpk"
  echo "bw_$dv = $&bw"
  echo "fres_$dv = $&fres"
end
.endc
"""
    log = ngspice("passive", passive, folder)
    # resonance: where the impedance's phase crosses zero, interpolated between the 1.5 MHz steps
    # of the sweep (the peak's own frequency would quantise Kvco to 15 MHz/V)
    fres = {dv: _one(log, f"fres_{dv}") for dv in ("-0.05", "0", "0.05")}
    if not all(map(math.isfinite, fres.values())):
        raise BenchError(f"a resonance of the passive run is not a number: {fres}")
    rp, bw = _one(log, "rp_0"), _one(log, "bw_0")
    f_res = fres["0"]
    q = f_res / bw
    kvco = (fres["0.05"] - fres["-0.05"]) / 0.1
    return rp, f_res, q, kvco


def active_point(folder, code, temp_k, f0_hz):
    """gm and beta of a core transistor, the control-voltage noise density at 1 MHz and the tail's current noise at 2 f0."""
    active = static_circuit(code, "{vddl}") + """
* ngspice's .noise does not run with KLU, which the configuration's options choose
.option sparse
EFM1 fm1 0 xdut.xt.gp vtune 0.5
EFM2 fmn fm1 xdut.xt.gn vtune 0.5
* .noise needs an input source with an AC value; this one drives only its own resistor
VNZ nz 0 0 ac 1
RNZ nz 0 1k
* the tail DAC's current noise: a copy of the DAC at the same code, EN and supplies, its TAIL held
* by VTD at the core's TAIL voltage of the operating point; its current through VTS becomes a
* voltage on tn through a 1 ohm transresistance, so .noise at tn gives S_i in A^2/Hz. (Its
* devices are read by name nowhere, so the extracted netlist serves as well as the schematic.)
XDN tailn s0 s1 s2 s3 s4 en vcc vddl 0 taildac
VTS tailn tailh 0
VTD tailh 0 0.3
HTN tn 0 VTS 1
.control
op
let vtail = v(xdut.tail)
echo "v_tail = $&vtail"
alter VTD dc = vtail
let gmq = @q.xdut.xc.xqp.qnpn13g2[gm]
let icq = @q.xdut.xc.xqp.qnpn13g2[ic]
let ibq = @q.xdut.xc.xqp.qnpn13g2[ib]
echo "gm_core = $&gmq"
let betaq = icq / ibq
echo "beta_core = $&betaq"
noise v(fmn) VNZ lin 1 1meg 1meg
* each noise run leaves its spectrum as the current plot (one frequency: no integrated plot)
let sv = onoise_spectrum^2
echo "sv_ctrl = $&sv"
noise v(tn) VNZ lin 1 """ + f"{2 * f0_hz:.6g} {2 * f0_hz:.6g}" + """
let si = onoise_spectrum^2
echo "si_tail = $&si"
.endc
"""
    log = ngspice("active", active, folder)
    gm_core, beta, s_v = _one(log, "gm_core"), _one(log, "beta_core"), _one(log, "sv_ctrl")
    s_i = _one(log, "si_tail")
    # the tail's noise as the gm of a white 4kT gm source, for the datasheet's terms
    gm_tail = s_i / (4 * pnoise.BOLTZMANN * temp_k)
    return gm_core, beta, s_v, gm_tail, s_i


def main():
    folder = Path(env("SIGNOFF_DIR"))
    temp_k = float(env("SIGNOFF_TEMP")) + 273.15
    cal = calibrate(folder)
    code = int(round(cal["code"]))
    rp, f_res, q, kvco = passive_tank(folder, code)
    gm_core, beta, s_v, gm_tail, s_i = active_point(folder, code, temp_k, cal["f0_hz"])
    terms = pnoise.estimate(1e6, cal["f0_hz"], q, rp, cal["amp_v"], cal["n_tap"], RB_CORE, gm_core, beta, kvco, s_v, s_i, temp_k)
    print("figures: each block as the configuration supplies it (signoff/sintap.toml: the drawn blocks extracted,"
          " tank and inductor schematic; --schematic: all schematic); pn_1m_dbc is an ESTIMATE (Leeson with the"
          " tapped-tank noise factor, .noise terms)")
    print(f"code = {code}")
    for name, value in (("f0_ghz", cal["f0_hz"] / 1e9), ("amp_v", cal["amp_v"]), ("rp_ohm", rp), ("q_loaded", q),
                        ("n_tap", cal["n_tap"]), ("rb_ohm", RB_CORE), ("gm_core_ms", gm_core * 1e3), ("beta", beta),
                        ("kvco_mhz_per_v", kvco / 1e6), ("sv_ctrl_v2hz", s_v), ("gm_tail_ms", gm_tail * 1e3),
                        ("si_tail_a2hz", s_i)):
        print(f"{name} = {value:.6g}")
    for name, value in terms.items():
        print(f"{name} = {value:.4f}")
    print(f"pn_1m_dbc = {terms['pn_total_dbc']:.3f}")
    return 0


def _one(log, name):
    # ngspice prints meas names in lower case; echo keeps the case it was given
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    try:
        value = float(hits[-1])
    except (IndexError, ValueError):
        raise BenchError(f"no number for {name} in the log") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pn bench error: {error}", file=sys.stderr)
        sys.exit(1)
