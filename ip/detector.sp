* detector: replica-referenced npn13G2 peak detector (sintap, architecture "detector")

.subckt detector CP CN VREF DET REF VCC VSS
* the sink-bias loop is a subcircuit of its own only so that a bench can break it with a probe
* between its two ends (ngspice cannot cut a node inside a subcircuit); here both ends are VBN
XHOLD CP CN VREF DET REF VBN VCC VSS detector_hold
XBIAS VBN VBN VCC VSS detector_bias
.ends detector

.subckt detector_hold CP CN VREF DET REF VBN VCC VSS

* ---- threshold ladder on VREF (R1, R9)
* DET = REF where V_RB - V_DB = nf*VT*ln(2*I0(vhat/(nf*VT))) (eight followers in antiphase pairs
* against a four-follower replica on the same sink current; ~0.215 V at vhat = 0.25 V, calculated).
* V_RB = VREF and V_DB = VREF*RLB/(RLT+RLB): the trip amplitude scales with VREF.
* RLT/(RLT+RLB) = 7/41 = 0.171, centred on the extracted detector and comparator by the thr bench
* with no mismatch (--samples 0): 497.5 / 489.5 / 509.5 mV at tt / ss_cold / ff_hot. The schematic's
* 7/40 gave 510.5 mV at tt once extracted (one unit moves the trip ~13 mV). rhigh 1360 ohm/sq,
* w = 2 um: ~234 kohm, ~5.1 uA from VREF, so 1 kohm of source moves the trip ~2 mV
* (dtrip_rvref_mv, detector bench, tt). Both legs are strings of one unit segment as drawn:
* 5.71 kohm (l = 8.115 um, heads included).
* top leg XRLT1-7, ~40 kohm: the ladder difference; w*l for ~1 mV tap sigma (R10)
XRLT1 VREF VLT1 VSS rhigh w=2u l=8.115u b=0
XRLT2 VLT1 VLT2 VSS rhigh w=2u l=8.115u b=0
XRLT3 VLT2 VLT3 VSS rhigh w=2u l=8.115u b=0
XRLT4 VLT3 VLT4 VSS rhigh w=2u l=8.115u b=0
XRLT5 VLT4 VLT5 VSS rhigh w=2u l=8.115u b=0
XRLT6 VLT5 VLT6 VSS rhigh w=2u l=8.115u b=0
XRLT7 VLT6 VDB VSS rhigh w=2u l=8.115u b=0
* bottom leg XRLB1-34, ~194 kohm: >= 150 kohm ladder (R9)
XRLB1 VDB VLB1 VSS rhigh w=2u l=8.115u b=0
XRLB2 VLB1 VLB2 VSS rhigh w=2u l=8.115u b=0
XRLB3 VLB2 VLB3 VSS rhigh w=2u l=8.115u b=0
XRLB4 VLB3 VLB4 VSS rhigh w=2u l=8.115u b=0
XRLB5 VLB4 VLB5 VSS rhigh w=2u l=8.115u b=0
XRLB6 VLB5 VLB6 VSS rhigh w=2u l=8.115u b=0
XRLB7 VLB6 VLB7 VSS rhigh w=2u l=8.115u b=0
XRLB8 VLB7 VLB8 VSS rhigh w=2u l=8.115u b=0
XRLB9 VLB8 VLB9 VSS rhigh w=2u l=8.115u b=0
XRLB10 VLB9 VLB10 VSS rhigh w=2u l=8.115u b=0
XRLB11 VLB10 VLB11 VSS rhigh w=2u l=8.115u b=0
XRLB12 VLB11 VLB12 VSS rhigh w=2u l=8.115u b=0
XRLB13 VLB12 VLB13 VSS rhigh w=2u l=8.115u b=0
XRLB14 VLB13 VLB14 VSS rhigh w=2u l=8.115u b=0
XRLB15 VLB14 VLB15 VSS rhigh w=2u l=8.115u b=0
XRLB16 VLB15 VLB16 VSS rhigh w=2u l=8.115u b=0
XRLB17 VLB16 VLB17 VSS rhigh w=2u l=8.115u b=0
XRLB18 VLB17 VLB18 VSS rhigh w=2u l=8.115u b=0
XRLB19 VLB18 VLB19 VSS rhigh w=2u l=8.115u b=0
XRLB20 VLB19 VLB20 VSS rhigh w=2u l=8.115u b=0
XRLB21 VLB20 VLB21 VSS rhigh w=2u l=8.115u b=0
XRLB22 VLB21 VLB22 VSS rhigh w=2u l=8.115u b=0
XRLB23 VLB22 VLB23 VSS rhigh w=2u l=8.115u b=0
XRLB24 VLB23 VLB24 VSS rhigh w=2u l=8.115u b=0
XRLB25 VLB24 VLB25 VSS rhigh w=2u l=8.115u b=0
XRLB26 VLB25 VLB26 VSS rhigh w=2u l=8.115u b=0
XRLB27 VLB26 VLB27 VSS rhigh w=2u l=8.115u b=0
XRLB28 VLB27 VLB28 VSS rhigh w=2u l=8.115u b=0
XRLB29 VLB28 VLB29 VSS rhigh w=2u l=8.115u b=0
XRLB30 VLB29 VLB30 VSS rhigh w=2u l=8.115u b=0
XRLB31 VLB30 VLB31 VSS rhigh w=2u l=8.115u b=0
XRLB32 VLB31 VLB32 VSS rhigh w=2u l=8.115u b=0
XRLB33 VLB32 VLB33 VSS rhigh w=2u l=8.115u b=0
XRLB34 VLB33 VSS VSS rhigh w=2u l=8.115u b=0
XCDB VDB VSS cap_cmim w=30u l=30u          ; ~1.35 pF: holds V_DB against the base-current pulses at the peaks

* ---- followers: bases AC-coupled to the tank, biased at V_DB
XCCP CP BP cap_cmim w=26u l=26u            ; ~1.0 pF against ~60 fF of four bases: ~0.94 of the swing reaches them
XCCN CN BN cap_cmim w=26u l=26u            ; ~1.0 pF, N side
XRBP VDB BP VSS rhigh w=0.5u l=7.5u b=0    ; ~20 kohm: >> 65 ohm of the coupling cap; tau 20 ns, inside the SAR's 37.5 ns steps
XRBN VDB BN VSS rhigh w=0.5u l=7.5u b=0    ; ~20 kohm, N side
* four separate instances a side (R10: mismatch per instance whatever Nx); collectors at VCC,
* Vbc <= V_DB + vhat - VCC ~ -0.1 V at VCC = 1.4 V
XQP1 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 1 of 4
XQP2 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 2 of 4
XQP3 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 3 of 4
XQP4 VCC BP DETH VSS npn13G2 Nx=1          ; P-side follower 4 of 4
XQN1 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 1 of 4
XQN2 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 2 of 4
XQN3 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 3 of 4
XQN4 VCC BN DETH VSS npn13G2 Nx=1          ; N-side follower 4 of 4

* ---- hold node (R5): slew = I_D/(C_H + C_F + C_par), 2f0 ripple = I_D/C_H * t_off, so
* ripple/slew >= t_off*(1 + (C_F + C_par)/C_H) and I_D has a window of only ~+-15 % (calculated)
XCH DETH VSS cap_cmim w=25.8u l=25.8u      ; ~1.0 pF: C_F/C_H ~0.12; slew 23.0 mV/ns, ripple 3.70 mV (detector bench, tt, extracted; record blocks)
* the sinks are drawn as single fingers interleaved with the replica's (XMSD1 XMSR1 XMNR XMSR2 XMSD2)
XMSD1 DETH VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; gm/Id ~16 /V (doc/tables/gmid_nmos_lv.csv, L = 1 um row at the same current a square); 32 um^2: ~1 % sink sigma; Vds 0.19 V at ss_cold (detector bench)
XMSD2 DETH VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; the detector sink's second finger

* ---- replica at V_RB = VREF, through the same 20 kohm as the detector bases
XRBR VREF BR VSS rhigh w=0.5u l=7.5u b=0   ; ~20 kohm, the detector bases' bias drop
XCBR BR VSS cap_cmim w=26u l=26u           ; ~1.0 pF, for the coupling caps: same base-node time constant
XQR1 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 1 of 4
XQR2 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 2 of 4
XQR3 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 3 of 4
XQR4 VCC BR REFH VSS npn13G2 Nx=1          ; replica follower 4 of 4
XCHR REFH VSS cap_cmim w=25.8u l=25.8u     ; replica hold cap, equal to C_H
XMSR1 REFH VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; replica sink, the detector sink's size
XMSR2 REFH VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; the replica sink's second finger

* ---- matched ~1 ns filters (R5): rppd 260 ohm/sq, w = 1 um
XRFD DETH DET VSS rppd w=1u l=30u b=0      ; ~7.9 kohm, DET filter resistor
XCFD DET VSS cap_cmim w=9u l=9u            ; ~0.12 pF, tau ~1 ns; C_F/C_H = 0.12
XRFR REFH REF VSS rppd w=1u l=30u b=0      ; ~7.9 kohm, REF filter resistor, matched to DET's
XCFR REF VSS cap_cmim w=9u l=9u            ; ~0.12 pF, matched to DET's

.ends detector_hold

* ---- sink bias (R5, R17): I_D = Vbe(QR0)/R_rppd; Vbe's -1.9 mV/K against rppd's +170 ppm/K
* VBG -> MNR -> MPW -> MPA -> XRR and QR0's base -> QR0's collector on VBN: negative feedback.
* VBN drives the sinks; detector joins VBG to VBN. 0.235 mW from VCC at tt with the followers (pwr_mw, detbias).
.subckt detector_bias VBN VBG VCC VSS
XMNR WB VBG VSS VSS sg13_lv_nmos w=16u l=2u ng=2 ad=2.72p as=4.0p pd=17.36u ps=25.0u ; the sinks' twin: carries I_D
XMPW WB WB VCC VCC sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.0p pd=10.7u ps=16.5u ; PMOS diode of MNR's current; L = 2 um against CLM
XMPA XB WB VCC VCC sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.0p pd=10.7u ps=16.5u ; 1:1 copy into the rppd and QR0's base
XRR XB VSS VSS rppd w=1u l=76u b=0         ; ~20 kohm: I_D 33.2 uA at tt, 33.0 / 33.6 at ss_cold / ff_hot (isink_ua, detbias bench)
XQR0 VBN XB VSS VSS npn13G2 Nx=1           ; sets Vbe; collector on VBN, Vbc 0.37-0.39 V at the three corners (vbe_v - vbn_v, detbias): short of saturation
XMPC VBN WB VCC VCC sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1/16 copy: ~2 uA into QR0's collector beside the leak's ~11 uA (calculated)
XRSU VCC VBN VSS rhigh w=0.5u l=34u b=0    ; ~100 kohm start-up leak out of the zero-current state: 100.0 % of I_D 1 us after the ramp, three corners (start_pct, detbias)
XCBI VBN VSS cap_cmim w=110u l=110u        ; ~18 pF, the loop's dominant pole: phase margin 59.3-65.8 deg, ugf 28-31 MHz at the three corners (detbias, drawn halves extracted)
.ends detector_bias
