// sintap: amplitude and frequency of the VCO against code, bank, supply and VTUNE, from block
// simulations at one corner (python3 -m sintap.model_bench fits the parameters; the defaults are
// round figures of the typical corner). Static: continuous time, no events.
`include "constants.vams"
`include "disciplines.vams"

module sintap_model(D4, D3, D2, D1, D0, BANK1, BANK0, VCC, VTUNE, AMP, FGHZ, VSS);
  inout D4, D3, D2, D1, D0;       // code bits, high above vth
  inout BANK1, BANK0;             // bank bits, 00 = least C
  inout VCC, VTUNE;               // supply and tuning voltage (V)
  inout AMP;                      // differential tank amplitude, peak (V)
  inout FGHZ;                     // oscillation frequency (GHz, as a voltage)
  inout VSS;                      // reference of every voltage here
  electrical D4, D3, D2, D1, D0, BANK1, BANK0, VCC, VTUNE, AMP, FGHZ, VSS;

  // tail DAC: each bit's current at vcc0 (A), and its relative slope against VCC (1/V)
  parameter real i_b0 = 0.2e-3 from [0:inf);
  parameter real i_b1 = 0.4e-3 from [0:inf);
  parameter real i_b2 = 0.8e-3 from [0:inf);
  parameter real i_b3 = 1.6e-3 from [0:inf);
  parameter real i_b4 = 3.2e-3 from [0:inf);
  parameter real vcc0 = 1.5 from (0:inf);
  parameter real kvcc = 0.0;
  // tank: differential inductance (H); capacitance of tank, loads and core (F) and small-signal
  // conductance of tank and loads (S), each a constant, a step per bank bit and a cubic in
  // VTUNE about vt0 (V)
  parameter real lt = 2.0e-9 from (0:inf);
  parameter real vt0 = 0.7;
  parameter real c0 = 1.5e-12 from (0:inf);
  parameter real cb0 = 0.19e-12;
  parameter real cb1 = 0.38e-12;
  parameter real cv1 = -0.3e-12;
  parameter real cv2 = 0.0;
  parameter real cv3 = 0.0;
  parameter real g0 = 3.3e-3 from (0:inf);
  parameter real gb0 = 0.0;
  parameter real gb1 = 0.0;
  parameter real gv1 = 0.0;
  parameter real gv2 = 0.0;
  parameter real gv3 = 0.0;
  // core: its conductance across the tank beside the law (its loss, less any rise of the
  // tail current with the swing; S); tap ratio n, collector over base swing (1 + CA/CB = 2.5
  // drawn, ~2.74 with the pair's own base capacitance, model bench); effective thermal
  // voltage (V); the amplitude where the pair or the tank limits (V, differential peak)
  parameter real gcore = 0.0;
  parameter real n_tap = 2.5 from (1:inf);
  parameter real vt_eff = 0.0259 from (0:inf);
  parameter real alim = 1.0 from (0:inf);
  // logic threshold of the bit inputs (V) and its smoothing (V)
  parameter real vth = 0.5 from (0:inf);
  parameter real vsm = 0.01 from (0:inf);
  parameter integer nbisect = 60 from [10:200];

  real b0, b1, b2, b3, b4, k0, k1, itail, vt, ct, gt, rp, x, ulo, uhi, u, a0, amp;
  integer k;

  analog begin
    // code and bank bits, 0..1
    b0 = 0.5 * (1 + tanh((V(D0, VSS) - vth) / vsm));
    b1 = 0.5 * (1 + tanh((V(D1, VSS) - vth) / vsm));
    b2 = 0.5 * (1 + tanh((V(D2, VSS) - vth) / vsm));
    b3 = 0.5 * (1 + tanh((V(D3, VSS) - vth) / vsm));
    b4 = 0.5 * (1 + tanh((V(D4, VSS) - vth) / vsm));
    k0 = 0.5 * (1 + tanh((V(BANK0, VSS) - vth) / vsm));
    k1 = 0.5 * (1 + tanh((V(BANK1, VSS) - vth) / vsm));

    // tail current: I = sum_k bit_k I_k, times the reference's supply slope
    itail = (b0 * i_b0 + b1 * i_b1 + b2 * i_b2 + b3 * i_b3 + b4 * i_b4) * (1 + kvcc * (V(VCC, VSS) - vcc0));

    // tank: C and G of bank and VTUNE; Rp with the core's loss; f = 1 / (2 pi sqrt(L C))
    vt = V(VTUNE, VSS) - vt0;
    ct = c0 + k0 * cb0 + k1 * cb1 + cv1 * vt + cv2 * vt * vt + cv3 * vt * vt * vt;
    gt = g0 + k0 * gb0 + k1 * gb1 + gv1 * vt + gv2 * vt * vt + gv3 * vt * vt * vt;
    rp = 1 / (gt + gcore);

    // switching pair with quasi-capacitive tapping: A = (2/pi) Rp I tanh(pi A / (8 n VT)).
    // With u = pi A / (8 n VT) and x = Rp I / (4 n VT): u = x tanh(u), a root in (0, x) for x > 1
    x = rp * itail / (4 * n_tap * vt_eff);
    if (x > 1) begin
      ulo = 0;
      uhi = x;
      for (k = 0; k < nbisect; k = k + 1) begin
        u = 0.5 * (ulo + uhi);
        if (x * tanh(u) > u)
          ulo = u;
        else
          uhi = u;
      end
      u = 0.5 * (ulo + uhi);
      a0 = 8 * n_tap * vt_eff * u / `M_PI;
    end else
      a0 = 0;
    // limit by the pair or the tank
    amp = a0 / pow(1 + pow(a0 / alim, 4), 0.25);

    V(AMP, VSS) <+ amp;
    V(FGHZ, VSS) <+ 1e-9 / (2 * `M_PI * sqrt(lt * ct));
  end
endmodule
