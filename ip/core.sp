* core: quasi-capacitively tapped npn13G2 cross-coupled pair of sintap.
* Tasic and Serdijn, "Concept of Quasi-Capacitive Tapping of Bipolar Voltage-Controlled Oscillators",
* sec. 3: each base is fed from the opposite collector through a cap_cmim divider CB (collector to
* base) over CA (base to VSS), so the base swings v_c/n with n = 1 + CA/CB. The tank (CP, CN) swings
* n times the base drive, the bases take their own DC bias VB, and the transistors stay out of
* saturation and breakdown. VB comes from an rppd divider off VCC and tracks the supply, so the
* collector-base and collector-emitter margins track VCC (architecture, "core" table).
*
* Hand figures (architecture budgets): n = 2.5; dB = VCC - VB = 0.12 VCC = 0.18 V at 1.5 V
* (Vce <= 1.5 V needs dB <= 0.53 V at ff_hot; Vbc <= 0.4 V needs dB >= 0.06 V + Vcm(2f0); tail
* headroom >= 0.2 V needs dB <= 0.24 V at ss_cold). Loop gain at code 16 (3.2 mA):
* k = gm Rp / (2 n) = (1.6 mA / 26 mV)(300 ohm)/5 = 3.7 at 27 C, ~3 at 85 C.
.subckt core CP CN TAIL VCC VSS
* -- the pair: Nx = 8 keeps the peak current (whole tail, up to ~8 mA at code 31 ff_hot) under
*    ikf = 2.25 mA x Nx = 18 mA and halves rb (~15 ohm) against Nx = 4, which halves the rb term
*    2 n^2 rb G_TK of the noise factor (Tasic eq. 15); its ~40 fF of junction C is small beside
*    the tank's ~4 pF per side. Separate instances: the pair is matched.
XQP CP BP TAIL VSS npn13G2 Nx=8
XQN CN BN TAIL VSS npn13G2 Nx=8
* -- quasi-capacitive taps. CB 400 fF (16.33 um square at 1.5 fF/um2) from the opposite collector;
*    CA 600 fF (20 um square) base to VSS: n = 1 + 600/400 = 2.5. CA != CB so a swapped pair shows.
*    Top plate (PLUS) on the base, bottom plate on the low-impedance node (collector or VSS).
*    The tank sees CA*CB/(CA+CB) = 240 fF per side.
XCBP BP CN cap_cmim w=16.33u l=16.33u
XCBN BN CP cap_cmim w=16.33u l=16.33u
XCAP BP VSS cap_cmim w=20u l=20u
XCAN BN VSS cap_cmim w=20u l=20u
* -- base bias: RB 10 kohm rppd (w 0.5 um, 19 um = 38 squares at 260 ohm/sq): >> 1/(w CA) = 110 ohm
*    at 2.4 GHz, so its noise and loading at the base are negligible; IB RB ~ 3 mV drop at beta ~500.
XRBP VB BP VSS rppd w=0.5u l=19u
XRBN VB BN VSS rppd w=0.5u l=19u
* -- VB divider off VCC: VB/VCC = 13.2k/(1.8k+13.2k) = 0.88 (dB = 0.18 V at 1.5 V). 100 uA through
*    it (0.15 mW) makes the two base currents (~6 uA, up to ~12 uA cold) move VB by < 10 mV.
*    R1: 1.8 kohm = w 1 um x 6.8 um (6.8 sq + heads); R2: 13.2 kohm = w 1 um x 50.6 um.
XR1 VCC VB VSS rppd w=1u l=6.8u
XR2 VB VSS VSS rppd w=1u l=50.6u
* -- VB decoupling: 1 pF (25.8 um square) puts the divider's node at AC ground above 10 MHz, so
*    the common-mode base drive is set by CA/CB alone and the divider's noise is filtered.
XCVB VB VSS cap_cmim w=25.8u l=25.8u
* -- wiring: drawn (layout/core.py); its capacitance comes from the extraction (signoff/core.toml)
.ends core
