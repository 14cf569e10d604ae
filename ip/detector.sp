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
* Hold node: slew for an amplitude drop = I_D/(C_H + C_F + C_par), ripple at 2f0 = I_D/C_H * t_off
* (t_off ~ 0.8-0.9 of 1/(2 f0), longest cold): ripple/slew >= t_off*(1 + (C_F + C_par)/C_H), so
* C_F/C_H is kept ~0.12 and I_D must not spread: slew >= 21 mV/ns with ripple <= 4.5 mV leaves
* I_D a window of only ~+-15 % over the corners (R5).
* I_D = Vbe/R_rppd: Vbe's -1.9 mV/K against rppd's +170 ppm/K and +-10 % corners, and the cmim's
* +-10 % tracking the way slew needs (more C and more Vbe cold). Detector bench, schematic, run
* build/runs/det_c1 and det_c1f (closed-loop 2f0 common mode, as thr): slew 23.53 / 22.83 / 24.72
* mV/ns, ripple 3.68 / 3.71 / 3.77 mV at tt / ss_cold / ff_hot (the first cut's rhigh off VCC gave 21.8 / 12.9 /
* 35.1 mV/ns and 4.0 / 2.9 / 6.7 mV, det_base_*, under thr's old kcm 0.1).
* Matched ~1 ns rppd/cmim filters on DET and REF take the 2f0 ripple down ~20x.

.subckt detector CP CN VREF DET REF VCC VSS

* ---- threshold ladder on VREF (R9: >= 150 kohm, so a 1 kohm source moves the threshold ~1 mV)
* rhigh 1360 ohm/sq, w = 2 um: total ~225 kohm, 5.3 uA from VREF. Wide and long for matching:
* sigma(rsh) 5 %/sqrt(w*l/um^2) -> tap sigma ~1 mV at DET (budget 2 mV, R10).
* RLT/(RLT+RLB) = 0.175 sets V_RB - V_DB ~ 0.209 V at VREF = 1.20 V, a little under R1's 0.215 V:
* the coupling divider (~0.94) lowers the peak the bases see, and the comparator's kickback pattern,
* the hold ripple and the closed loop's 2f0 common mode move the trip. Centred in thr at tt without
* mismatch under the closed loop's common mode (kcm 0.0077 at -33 deg behind 10 ohm, R16): 501.5 mV
* (run build/runs/thr_n5, schematic; 490.5 ss_cold, 509.5 ff_hot, thr_n5 and det_c1f). The old
* 0.191 read 542.5 mV there (thr_n0).
XRLT VREF VDB VSS rhigh w=2u l=57.5u b=0   ; top leg ~39 kohm: 0.209 V ladder difference, centred in thr at tt
XRLB VDB VSS VSS rhigh w=2u l=271.5u b=0  ; bottom leg ~188 kohm, the rest of the ladder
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
* hold cap: C_H = 1.0 pF with I_D ~33 uA; with C_F and the emitters' capacitance 23.5 mV/ns at tt (det_c1)
XCH DETH VSS cap_cmim w=25.8u l=25.8u      ; ~1.0 pF hold cap: C_F/C_H ~0.12 keeps ripple/slew low
* weak-inversion sink (gm/Id ~ 16 /V from the lv nmos table, L = 1 um row at Vgs 0.31 V, taken at
* L = 2 um): W*L = 32 um^2 keeps sink-to-sink sigma(I) ~1 %, i.e. 0.3 mV at DET.
XMSD DETH VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=2 ad=2.72p as=4.0p pd=17.36u ps=25.0u ; I_D ~34 uA, Vds 0.193 V ss_cold (det_c1)

* ---- replica: four followers at V_RB = VREF, through the same 20 kohm as the detector bases
XRBR VREF BR VSS rhigh w=0.5u l=7.5u b=0   ; ~20 kohm, matches the detector's base bias drop
XCBR BR VSS cap_cmim w=26u l=26u           ; ~1.0 pF, stands for the coupling caps: same base-node time constant
XQR1 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 1 of 4
XQR2 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 2 of 4
XQR3 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 3 of 4
XQR4 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 4 of 4
XCHR REFH VSS cap_cmim w=25.8u l=25.8u     ; replica hold cap, equal to C_H
XMSR REFH VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=2 ad=2.72p as=4.0p pd=17.36u ps=25.0u ; replica sink, same I_D as the detector

* ---- sink bias: I_D = Vbe/R (R5). QR0's Vbe across an rppd sets the current; the loop makes the
* sinks' gate VBN (QR0's collector) whatever carries it. VBN -> MNR (the sinks' twin) -> PMOS diode
* MPW -> MPA into XRR and QR0's base -> QR0's collector on VBN: negative feedback, high DC gain.
* I_D spread over the corners ~+-3 % (VCC current 145.6 / 147.4 / 146.7 uA at tt / ss_cold / ff_hot,
* det_c1, det_c1f: 0.22 mW at tt), against x1.8 from the first cut's rhigh off VCC (-2300 ppm/K, +-25 %).
* QR0's Vce = VBN 0.29-0.41 V: Vbc <= 0.35 V, out of saturation.
XMNR WB VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=2 ad=2.72p as=4.0p pd=17.36u ps=25.0u ; the sinks' twin: carries I_D
XMPW WB WB VCC VCC sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.0p pd=10.7u ps=16.5u ; PMOS diode of MNR's current; L = 2 um against CLM
XMPA XB WB VCC VCC sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.0p pd=10.7u ps=16.5u ; 1:1 copy into the rppd and QR0's base
XRR XB VSS VSS rppd w=1u l=76u b=0         ; ~20 kohm: I_D = Vbe(QR0)/R ~34 uA at tt, slew ~23.5 mV/ns
XQR0 VBN XB VSS VSS npn13G2 Nx=1           ; sets Vbe (0.71 V tt, 0.80 ss_cold, 0.64 ff_hot, det_c1); its collector closes the loop on VBN
XMPC VBN WB VCC VCC sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1/16 copy: QR0's collector current ~2 uA, low loop gm
* start-up: the loop also rests with everything off; a resistor lifts VBN out of it. Not a weak PMOS
* (the operating point failed at ss_cold, det_a1), nor 1 Mohm (3 of 120 thr runs failed their
* operating point at vdd 1.6 V, thr_full2), nor 300 kohm (the whole macro's operating point with
* the tail off failed at ss_cold, design notes 29): ~12 uA into QR0's collector. By estimate, not
* measured: +~20 mV of QR0's Vbe against 300 kohm's, ~3 % of I_D over VCC; the detector bench's
* slew and ripple moved by +1.4 to +5.3 % (det_su1 against det_c1).
XRSU VCC VBN VSS rhigh w=0.5u l=34u b=0    ; ~100 kohm start-up leak into VBN, ~12 uA
* dominant pole of the loop on VBN: UGB ~ Vbe*Ic/(n VT^2 C) ~ 25 MHz, under XB's ~200 MHz pole.
* A 50 mV VCC step settles in ~8 ns with ~7 % overshoot at ss_cold (a one-off check, run det_stab).
XCBI VBN VSS cap_cmim w=45u l=45u          ; ~3 pF: loop compensation, keeps the sinks' gate quiet against drain kicks

* ---- matched ~1 ns filters (R5): rppd 260 ohm/sq, w = 1 um
XRFD DETH DET VSS rppd w=1u l=30u b=0      ; ~7.9 kohm, DET filter resistor
XCFD DET VSS cap_cmim w=9u l=9u            ; ~0.12 pF, tau ~ 1 ns; C_F/C_H = 0.12
XRFR REFH REF VSS rppd w=1u l=30u b=0      ; ~7.9 kohm, REF filter resistor, matched to DET's
XCFR REF VSS cap_cmim w=9u l=9u            ; ~0.12 pF, matched to DET's

.ends detector
