* detector: replica-referenced npn13G2 peak detector (sintap, architecture "detector").
*
* CP, CN   tank collectors (DC level VCC, up to ~0.33 V single-ended, 2f0 common mode)
* VREF     threshold reference, 1.20 V nominal through 1 kohm; the threshold is ratiometric to it
* DET      peak level, after a ~1 ns RC filter: V_DB + peak - Vbe, follows the tank amplitude
* REF      replica level, after a matched RC filter: V_RB - Vbe (V_RB = VREF)
* VCC/VSS  core supply 1.4-1.6 V / ground
*
* Principle (R1): the followers conduct only near the peaks, so the hold node sits where the
* sink current equals the mean follower current. For eight followers (four per side, sides in
* antiphase) against a four-transistor replica on the same sink current:
*     DET = REF  <=>  V_RB - V_DB = nf*VT*ln(2*I0(vhat/(nf*VT)))  ~ 0.215 V at vhat = 0.25 V.
* V_RB = VREF and V_DB = VREF*RLB/(RLT+RLB) from one rhigh ladder, so the trip amplitude scales
* with VREF. The ladder ratio is centred by simulation (thr bench at tt, no mismatch), since
* the coupling-cap divider, the hold ripple and the 2f0 common mode move it a little.
*
* Hold node: slew for an amplitude drop = I_D/(C_H + C_F), ripple at 2f0 = I_D/C_H * t_off
* (t_off ~ 0.8/(2 f0)): C_F/C_H kept ~0.2 so slew >= 21 mV/ns and ripple <= 4.5 mV (R5).
* Matched ~1 ns rppd/cmim filters on DET and REF take the 2f0 ripple down ~30x.
* Known limit of this first cut: I_D comes from an rhigh off VCC, so slew and ripple spread with
* it (detector bench, schematic: 12.9 mV/ns ss_cold, 21.8 tt, 35 ff_hot; ripple 2.9 / 4.0 / 6.7 mV).

.subckt detector CP CN VREF DET REF VCC VSS

* ---- threshold ladder on VREF (R9: >= 150 kohm, so a 1 kohm source moves the threshold ~1 mV)
* rhigh 1360 ohm/sq, w = 2 um: total ~225 kohm, 5.3 uA from VREF. Wide and long for matching:
* sigma(rsh) 5 %/sqrt(w*l/um^2) -> tap sigma ~1 mV at DET (budget 2 mV, R10).
* RLT/(RLT+RLB) = 0.191 sets V_RB - V_DB ~ 0.228 V at VREF = 1.20 V: above R1's 0.215 V because the
* coupling divider (~0.94) and the comparator's kickback pattern lower the peak seen, less the
* 2f0 common mode (thr's kcm = 0.1) that raises it; centred in thr at tt.
XRLT VREF VDB VSS rhigh w=2u l=62.8u b=0   ; top leg ~43 kohm: 0.228 V ladder difference, centred in thr at tt
XRLB VDB VSS VSS rhigh w=2u l=266.2u b=0  ; bottom leg ~181 kohm, the rest of the ladder
XCDB VDB VSS cap_cmim w=30u l=30u          ; ~1.35 pF: holds V_DB against the base-current pulses at the peaks

* ---- detector followers: bases AC-coupled to the tank, biased at V_DB
* 1 pF coupling against ~60 fF of four bases: ~0.94 of the tank swing reaches the bases.
* 20 kohm bias: >> 1/(w C) = 65 ohm of the coupling cap; the nA base current drops < 0.1 mV on it;
* tau = 20 ns with the coupling cap, so a base DC shift (charge of the nonlinear junction caps
* when the amplitude steps) is gone well inside the SAR's 37.5 ns first steps.
XCCP CP BP cap_cmim w=26u l=26u            ; ~1.0 pF coupling cap, P side
XCCN CN BN cap_cmim w=26u l=26u            ; ~1.0 pF coupling cap, N side
XRBP VDB BP VSS rhigh w=0.5u l=7.5u b=0    ; ~20 kohm base bias, P side
XRBN VDB BN VSS rhigh w=0.5u l=7.5u b=0    ; ~20 kohm base bias, N side
* four separate instances a side (R10: 10 % area mismatch per instance whatever Nx); collectors
* at VCC: Vbc <= V_DB + vhat - VCC ~ -0.1 V at VCC = 1.4 V.
XQP1 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 1 of 4
XQP2 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 2 of 4
XQP3 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 3 of 4
XQP4 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 4 of 4
XQN1 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 1 of 4
XQN2 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 2 of 4
XQN3 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 3 of 4
XQN4 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 4 of 4
* hold cap: C_H = 0.6 pF with I_D = 19 uA; with C_F and the emitters' capacitance 21.8 mV/ns at tt (detector bench)
XCH DETH VSS cap_cmim w=20u l=20u          ; ~0.61 pF hold cap
* weak-inversion sink (gm/Id ~ 16 /V from the lv nmos table, L = 1 um row at Vgs 0.31 V, taken at
* L = 2 um): W*L = 32 um^2 keeps sink-to-sink sigma(I) ~1 %, i.e. 0.3 mV at DET.
XMSD DETH VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=2 ad=2.72p as=4.0p pd=17.36u ps=25.0u ; I_D ~19 uA, Vds >= 0.12 V cold

* ---- replica: four followers at V_RB = VREF, through the same 20 kohm as the detector bases
XRBR VREF BR VSS rhigh w=0.5u l=7.5u b=0   ; ~20 kohm, matches the detector's base bias drop
XCBR BR VSS cap_cmim w=26u l=26u           ; ~1.0 pF, stands for the coupling caps: same base-node time constant
XQR1 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 1 of 4
XQR2 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 2 of 4
XQR3 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 3 of 4
XQR4 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 4 of 4
XCHR REFH VSS cap_cmim w=20u l=20u         ; replica hold cap, equal to C_H
XMSR REFH VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=2 ad=2.72p as=4.0p pd=17.36u ps=25.0u ; replica sink, same I_D as the detector

* ---- sink bias: rhigh from VCC into a diode, 1:1 mirror (I ~ (VCC - 0.32 V)/60 kohm)
XRBI VCC VBN VSS rhigh w=1u l=44u b=0      ; ~60 kohm: ~19 uA at VCC = 1.5 V (detector bench: 21.8 mV/ns at tt)
XMBI VBN VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=2 ad=2.72p as=4.0p pd=17.36u ps=25.0u ; diode of the mirror, same size as the sinks
XCBI VBN VSS cap_cmim w=20u l=20u          ; ~0.6 pF: keeps the sinks' gate quiet against drain kicks

* ---- matched ~1 ns filters (R5): rppd 260 ohm/sq, w = 1 um
XRFD DETH DET VSS rppd w=1u l=30u b=0      ; ~7.9 kohm, DET filter resistor
XCFD DET VSS cap_cmim w=9u l=9u            ; ~0.12 pF, tau ~ 1 ns; C_F/C_H = 0.2
XRFR REFH REF VSS rppd w=1u l=30u b=0      ; ~7.9 kohm, REF filter resistor, matched to DET's
XCFR REF VSS cap_cmim w=9u l=9u            ; ~0.12 pF, matched to DET's

.ends detector
