* ind_q10 -- lumped centre-tapped tank inductor of sintap (2 nH differential, Q = 10 at 2.44 GHz)
*
* The kit has no inductor model. This subcircuit IS the project's lumped inductor model: two
* ideal halves L_h coupled by K (a symmetric centre-tapped spiral's), each with an ideal series
* resistance that sets Q of the differential inductance at f0. Ideal L, K and R are allowed here
* because they are the model of a passive the kit does not provide; nothing else uses them.
*
*   differential  Ld   = 2*lh*(1+k)          = 2.00 nH at lh = 0.625n, k = 0.6
*   series R      rs   = 2*pi*f0*Ld/(2*q)    = 1.533 ohm per half (Q = 10 at 2.44 GHz)
*   parallel      Rp   = q*2*pi*f0*Ld        ~ 307 ohm differential at f0
*   common mode   Lcm  = lh*(1-k)            = 0.25 nH per side, CM resonance far above 2f0 (R3)
* Q scales with f (fixed rs), as a real spiral's does near f0 before its self-resonance.
* Parameters stay on the .subckt line so a later (e.g. EM-fitted) model can reuse them.
.subckt ind_q10 P N CT lh=0.625n k=0.6 q=10 f0=2.44g
.param rs = {2*3.14159265359*f0*2*lh*(1+k)/(2*q)}
* half on the P side: current P -> CT
L1 P 1 {lh}
R1 1 CT {rs}
* half on the N side: current CT -> N, same sense as L1, so M adds for the differential mode
R2 CT 2 {rs}
L2 2 N {lh}
* coupling of the two halves; CM sees lh*(1-k) per side
K12 L1 L2 {k}
.ends ind_q10
