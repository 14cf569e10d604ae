"""Phase-noise estimate of the quasi-capacitively tapped LC VCO.

ngspice has no periodic noise analysis, so the phase noise of sintap is an estimate, and is
labelled so wherever it is printed. The estimate is Leeson's expression as the specification
gives it:

    L(df) = 10 log10[ (2 F k T / Ps) (1 + (f0 / (2 Q df))^2) ],   Ps = V^2 / (2 Rp)

with V the differential peak amplitude across the tank, Rp its differential parallel resistance
and Q its loaded quality factor. The noise factor of the active part is that of the tapped tank,
F = 1 + A_T, with (Tasic and Serdijn, "Concept of Quasi-Capacitive Tapping of Bipolar Voltage-
Controlled Oscillators", eq. 15; not eq. 18, which counts AM with PM and reads 3 dB worse, R12):

    A_T = 2 n^2 rB G_TK + gm (1 + 1/beta) / (4 G_TK),    G_TK = 1 / Rp

Two more terms are added as powers (design review R12):
- FM: low-frequency noise at the varactors' control (the rhigh gate bias and VTUNE's source),
  S_v in V^2/Hz from .noise, through the tuning gain Kvco in Hz/V: L_FM = Kvco^2 S_v / (2 df^2);
- tail: the tail DAC's current noise at 2 f0, S_i in A^2/Hz from .noise. The switching pair
  commutates the tail current with a square wave whose fundamental is (4/pi) cos(w0 t), and the
  differential tank current is half of the commutated one, so noise at 2 f0 +- df reaches the tank
  at f0 +- df as S_i / pi^2 (after Rael and Abidi, "Physical Processes of Phase Noise in
  Differential LC Oscillators", CICC 2000, sec. on tail noise). Against the tank's own 4kT/Rp
  this is the noise-factor term A_tail = S_i Rp / (4 pi^2 k T). It assumes full switching, so it
  errs high for a tapped pair that switches partly.

    python3 -m sintap.pnoise --known-answer     prints the specification's known-answer figures
"""

import argparse
import math
import sys

BOLTZMANN = 1.380649e-23  # J/K


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive finite number, not {value!r}")


def leeson_dbc(offset_hz, f0_hz, q, rp_ohm, v_peak, noise_factor=1.0, temp_k=300.0):
    """Leeson's expression, dBc/Hz, with Ps = V^2 / (2 Rp)."""
    _positive(offset_hz=offset_hz, f0_hz=f0_hz, q=q, rp_ohm=rp_ohm, v_peak=v_peak, temp_k=temp_k)
    if not (isinstance(noise_factor, (int, float)) and math.isfinite(noise_factor) and noise_factor >= 1):
        raise ValueError(f"noise_factor must be a finite number of at least 1, not {noise_factor!r}")
    power = v_peak ** 2 / (2 * rp_ohm)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temp_k / power * (1 + (f0_hz / (2 * q * offset_hz)) ** 2))


def tapped_excess(n, rb_ohm, rp_ohm, gm_s, beta):
    """A_T of Tasic and Serdijn eq. 15 for the tapping factor n = 1 + CA/CB."""
    _positive(rp_ohm=rp_ohm, gm_s=gm_s, beta=beta)
    if not (isinstance(n, (int, float)) and n >= 1) or not (isinstance(rb_ohm, (int, float)) and rb_ohm >= 0):
        raise ValueError(f"n must be at least 1 and rb_ohm not negative, not n={n!r}, rb_ohm={rb_ohm!r}")
    g_tk = 1 / rp_ohm
    return 2 * n ** 2 * rb_ohm * g_tk + gm_s * (1 + 1 / beta) / (4 * g_tk)


def tail_excess(s_i_2f0, rp_ohm, temp_k=300.0):
    """Noise-factor term of the tail's current noise at 2 f0 (A^2/Hz), folded by the switching pair."""
    _positive(rp_ohm=rp_ohm, temp_k=temp_k)
    if not (isinstance(s_i_2f0, (int, float)) and math.isfinite(s_i_2f0) and s_i_2f0 >= 0):
        raise ValueError(f"s_i_2f0 must be a finite density of at least 0, not {s_i_2f0!r}")
    return s_i_2f0 * rp_ohm / (4 * math.pi ** 2 * BOLTZMANN * temp_k)


def fm_dbc(offset_hz, kvco_hz_per_v, s_v):
    """Phase noise from a control-voltage noise density s_v (V^2/Hz) through Kvco, dBc/Hz."""
    _positive(offset_hz=offset_hz)
    if not (math.isfinite(kvco_hz_per_v) and math.isfinite(s_v) and s_v > 0 and kvco_hz_per_v != 0):
        raise ValueError(f"Kvco must be a non-zero finite gain and s_v a positive density, not {kvco_hz_per_v!r}, {s_v!r}")
    return 10 * math.log10(kvco_hz_per_v ** 2 * s_v / (2 * offset_hz ** 2))


def add_dbc(*levels):
    """Power sum of phase-noise terms in dBc/Hz."""
    if not levels:
        raise ValueError("no term to add")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def estimate(offset_hz, f0_hz, q, rp_ohm, v_peak, n, rb_ohm, gm_s, beta, kvco_hz_per_v, s_v_ctrl, s_i_tail, temp_k):
    """Each term of the estimate and their sum, as a dict of floats (dBc/Hz and plain factors)."""
    a_t = tapped_excess(n, rb_ohm, rp_ohm, gm_s, beta)
    a_tail = tail_excess(s_i_tail, rp_ohm, temp_k)
    terms = {
        "a_t": a_t,
        "a_tail": a_tail,
        "f_total": 1 + a_t + a_tail,
        "pn_tank_dbc": leeson_dbc(offset_hz, f0_hz, q, rp_ohm, v_peak, 1.0, temp_k),
        "pn_active_dbc": leeson_dbc(offset_hz, f0_hz, q, rp_ohm, v_peak, 1 + a_t, temp_k),
        "pn_leeson_dbc": leeson_dbc(offset_hz, f0_hz, q, rp_ohm, v_peak, 1 + a_t + a_tail, temp_k),
        "pn_fm_dbc": fm_dbc(offset_hz, kvco_hz_per_v, s_v_ctrl),
    }
    terms["pn_total_dbc"] = add_dbc(terms["pn_leeson_dbc"], terms["pn_fm_dbc"])
    return terms


def known_answer():
    """The specification's test point: Rp 300 ohm, V 0.6 V peak, Q 10, F 1, 300 K, 2.4 GHz."""
    at_1m = leeson_dbc(1e6, 2.4e9, 10, 300, 0.6, 1.0, 300)
    at_2m = leeson_dbc(2e6, 2.4e9, 10, 300, 0.6, 1.0, 300)
    return at_1m, at_1m - at_2m


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leeson phase-noise estimator of sintap")
    parser.add_argument("--known-answer", action="store_true", help="print the specification's known-answer figures")
    args = parser.parse_args(argv)
    if not args.known_answer:
        parser.print_help()
        return 2
    at_1m, drop = known_answer()
    print("model: estimator arithmetic (Leeson, the specification's expression), no circuit")
    print(f"pn_1m_dbc = {at_1m:.4f}")
    print(f"drop_2m_db = {drop:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
