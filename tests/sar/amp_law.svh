// amp_law.svh -- the model's amplitude law against the tail-DAC code (names as in the Verilog-A
// model and the model bench's fits), for the SAR's bench. Units: mA, ohm, mV, V.
//   I(code) = sum over bits k of bit_k(code) * I_k                      (I_k: fit_i_b<k>_ma)
//   A solves A = (2/pi) * Rp * I * tanh(pi * A / (8 * n * VT)), A > 0    (Rp: fit_rp_ohm, n: fit_n_tap, VT: fit_vt_mv)
//   A = 0 when Rp * I / (4 * n * VT) <= 1                               (no oscillation)
//   A_out = A / (1 + (A / A_lim)^4)^(1/4)                               (A_lim: fit_alim_v)
// A_out is the differential peak amplitude in volts.

localparam int AMP_LAW_STEPS = 60;  // bisection steps: the bracket (< 1 V) shrinks below 1e-15 V

// I(code) in mA
function automatic real amp_law_i_ma(input int code,
    input real fit_i_b0_ma, input real fit_i_b1_ma, input real fit_i_b2_ma,
    input real fit_i_b3_ma, input real fit_i_b4_ma);
  real i;
  i = 0.0;
  if (code & 1)  i = i + fit_i_b0_ma;
  if (code & 2)  i = i + fit_i_b1_ma;
  if (code & 4)  i = i + fit_i_b2_ma;
  if (code & 8)  i = i + fit_i_b3_ma;
  if (code & 16) i = i + fit_i_b4_ma;
  return i;
endfunction

// A_out(code) in volts
function automatic real amp_law(input int code,
    input real fit_i_b0_ma, input real fit_i_b1_ma, input real fit_i_b2_ma,
    input real fit_i_b3_ma, input real fit_i_b4_ma,
    input real fit_rp_ohm, input real fit_n_tap, input real fit_vt_mv, input real fit_alim_v);
  real i_a, vt_v, a_max, lo, hi, a, a_lin;
  i_a   = 1.0e-3 * amp_law_i_ma(code, fit_i_b0_ma, fit_i_b1_ma, fit_i_b2_ma, fit_i_b3_ma, fit_i_b4_ma);
  vt_v  = 1.0e-3 * fit_vt_mv;
  a_max = (2.0 / 3.14159265358979) * fit_rp_ohm * i_a;  // the root lies below it (tanh < 1)
  if (fit_rp_ohm * i_a / (4.0 * fit_n_tap * vt_v) <= 1.0) return 0.0;
  // f(A) = a_max * tanh(pi * A / (8 n VT)) - A: positive below the root, negative above
  lo = 0.0;
  hi = a_max;
  for (int s = 0; s < AMP_LAW_STEPS; s++) begin
    a = 0.5 * (lo + hi);
    if (a_max * $tanh(3.14159265358979 * a / (8.0 * fit_n_tap * vt_v)) - a > 0.0) lo = a;
    else hi = a;
  end
  a_lin = 0.5 * (lo + hi);
  return a_lin / $pow(1.0 + $pow(a_lin / fit_alim_v, 4.0), 0.25);
endfunction
