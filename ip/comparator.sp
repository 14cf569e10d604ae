* comparator: PMOS-input StrongARM latch, NOR SR latch and a kit inverter (sintap, architecture
* "comparator"). The kit inverter sg13g2_inv_1 that drives DEC is inside this cell.
* PMOS input (R11): DET and REF sit at 0.3-0.65 V over the corners, which leaves a PMOS pair ~0.6 V
* of source-gate drive at VDDL = 1.08 V. CLK high resets; the falling edge evaluates; DEC = 1 when
* DET > REF, held by the SR latch for a whole cycle.
*
* Evaluation: the tail turns on when CLK falls; the input device with the lower gate carries more
* current, so its chain (P -> O) rises first, the cross-coupled NMOS pull the other output down
* and the cross-coupled PMOS complete the swing. DET > REF: ORR goes high, ODD stays low.
* Reset (CLK high): NMOS switches pull P and O nodes to VSS; the NOR latch holds (S = R = 0).
*
* Offset: sigma(dVth) of the lv pmos pair = sqrt(2)*2.2 mV*um/sqrt(W*L) = 2.0 mV at W*L = 2.4 um^2,
* the latch pairs add little behind the input gain: budget 2.5 mV (R10). The pair's l is 0.4 um, not
* the 0.8 um (1.4 mV) drawn first: twice the current at the same gate area, for the decision time.
* Each input is drawn as two fingers of 3 um on actives of their own (D A B B A D), so its drain and
* source areas are two strips each, not a shared one.

.subckt comparator DET REF CLK DONE DEC VDDL VSS

* ---- clock, held high once DONE rises
* CLK and DONE go through a kit or2, so that after calibration the StrongARM stays in reset and
* nothing fires at 40 MHz beside the tank. The SR latch keeps the last DEC.
XCKG CKI CLK DONE VDDL VSS sg13g2_or2_1

* ---- StrongARM core
XMT  TS CKI VDDL VDDL sg13_lv_pmos w=8u l=0.13u ng=4 ad=0.85p as=1.2p pd=11.4u ps=15.6u ; tail switch: ~0.3 mA at CLK low, drop ~50 mV
XM1  PD DET TS VDDL sg13_lv_pmos w=6u l=0.4u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u ; DET input: l 0.4 um for the decision time (l 0.8 um missed 2 ns at ss_cold drawn); W*L 2.4 um^2, 2.0 mV pair sigma
XM2  PR REF TS VDDL sg13_lv_pmos w=6u l=0.4u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u ; REF input, matched to XM1 (separate instance)
XM3  ODD ORR PD VDDL sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch PMOS, DET side: regenerates on the cross-coupled pair
XM4  ORR ODD PR VDDL sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch PMOS, REF side
XM5  ODD ORR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch NMOS, DET side: pulls the losing output down
XM6  ORR ODD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch NMOS, REF side
* reset switches: clear P and O within the 12.5 ns high phase (small: their drain C slows evaluation)
XR1  PD  CKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the DET-side P node
XR2  PR  CKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the REF-side P node
XR3  ODD CKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the DET-side output
XR4  ORR CKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the REF-side output

* ---- NOR SR latch: S = ORR (sets Q = 1 when DET > REF), R = ODD; holds while both are low.
* Minimum-size gates: each StrongARM output sees one equal NOR input (balanced load).
* Q = NOR(ODD, QB)
XLP1 LQ1 ODD VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NOR(Q) series pmos, R input
XLP2 Q   QB  LQ1  VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NOR(Q) series pmos, feedback input
XLN1 Q   ODD VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; NOR(Q) pull-down, R input
XLN2 Q   QB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; NOR(Q) pull-down, feedback input
* QB = NOR(ORR, Q)
XLP3 LQ2 ORR VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NOR(QB) series pmos, S input
XLP4 QB  Q   LQ2  VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NOR(QB) series pmos, feedback input
XLN3 QB  ORR VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; NOR(QB) pull-down, S input
XLN4 QB  Q   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; NOR(QB) pull-down, feedback input

* ---- output: kit inverter from QB, so DEC = Q = 1 when DET > REF
XINV DEC QB VDDL VSS sg13g2_inv_1          ; kit cell drives DEC to the SAR / its bridge

.ends comparator
