* taildac: 5-bit binary, gate-switched sg13_lv NMOS tail-current DAC (architecture "taildac"; R2, R15)
* Each bit is one separately instanced device of 2^k units (the kit's mismatch scales as 1/sqrt(w l m),
* so it draws as 2^k units would; m would share one draw between bits). Gate-switched: no series switch
* in the tail (~0.25 V headroom cold). Settling and LSB figures: taildac bench and the block's own row
* (signoff/taildac.toml, settling, extracted); design notes 11, 15, 19, 25.
.subckt taildac TAIL D0 D1 D2 D3 D4 EN VCC VDDL VSS
* -- unit: sg13_lv_nmos w 20 um (2 fingers of 10 um), l 0.3 um: at gm/Id ~ 11.4 /V (Vgs 0.45 V,
*    lv nmos table, l = 0.3 um) Id/W = 10.1 uA/um, so 0.2 mA a unit (I_LSB), code 16 = 3.2 mA;
*    Vdsat ~ 0.12 V under the ~0.27 V of tail headroom at ss_cold. l 0.3 um rather than 0.13 um
*    for output resistance at 2f0 and for matching. Junction areas: the kit's pre-layout defaults (as = 0: computed from w and ng).
*    Two fingers of 10 um a unit, not four of 5 um: Magic extracts each finger as a device, and
*    the 4-finger array with its ring of 28 dummies gave 334 devices, the top bench ~3x slower.
*    The gate of a 10 um finger (contacted at one end) is ~33 sq of gate poly, R_g/3 ~ 0.1 kohm
*    against ~30 fF: a few ps, nothing beside the switches' ~0.6 ns. The layout keeps dummies
*    (one finger of 10 um, all on VSS, not in this netlist) only at the row ends, across the gates.
* -- reference off VCC, not VDDL (R15: the spread x0.7..x1.35 that calibration absorbs):
*    rppd 1.4 kohm (w 2 um, 10.5 um = 5.25 sq + heads): (1.5 V - 0.44 V)/1.4 kohm = 0.76 mA;
*    with the compensation branch's 0.23 mA the diode takes 0.99 mA and VCC gives 1.49 mW at tt.
XRREF VCC NBIAS VSS rppd w=2u l=10.5u
* -- gds compensation (R2): the units' gds/Id is ~0.59 /V (no cascode), so the core's slow base-bias
*    drift of TAIL moves the tail after a step. rppd 1 kohm (w 2 um, 7.4 um) from VCC into a PMOS w 4 um
*    (l 0.13 um), gate on TAIL, drain on NBIAS: as TAIL falls it feeds the diode, lifting every on unit
*    by gm_c/I_d = 0.50 /V (gm_c 0.50 mS at 0.23 mA, I_d 0.99 mA, tt): ~85 % of the drift cancels at any
*    code; its loop gain through the core's emitters (~5 ohm) is ~0.01. Its bulk is its own n-well at
*    its source NCS (~1.27 V), so no oxide sees more than ~0.95 V (NCS - TAIL at ss_cold).
XRCS VCC NCS VSS rppd w=2u l=7.4u
XMCS NBIAS TAIL NCS NCS sg13_lv_pmos w=4u l=0.13u ng=2
* -- reservoir: 5 pF cap_cmim (57.7 um square) on the bias line (R2: a stiff line): switching the 8 units
*    of 16->24 (~0.4 pF of gate) onto it dips it by ~0.4/5.4 x 0.45 V = 33 mV, back with C/gm ~0.4 ns.
XCRES NBIAS VSS cap_cmim w=57.7u l=57.7u
* -- diode: five units as one device, w 100 um in 10 fingers: 0.99 mA at tt (0.76 mA from the
*    reference rppd, 0.23 mA from the compensation branch), the units' density.
XMREF NBIAS NBIAS VSS VSS sg13_lv_nmos w=100u l=0.3u ng=10
* -- bit 0: 1 unit (0.2 mA). Pass NMOS 6 um (1 finger of 6 um): at ss_cold, gate
*    1.08 V against NBIAS 0.50 V, it gives 61 kohm um, so ~10 kohm against ~60 fF of gate and wire:
*    tau ~0.6 ns (R2). PMOS and pull-down 2u (a drawn finger takes two via rows): the PMOS helps only at tt and ff_hot.
XND0 OFF0 D0 EN VDDL VSS sg13g2_nand2_1  ; OFF = not (D and EN)
XIV0 ON0 OFF0 VDDL VSS sg13g2_inv_1
XTN0 G0 ON0 NBIAS VSS sg13_lv_nmos w=6u l=0.13u ng=1
XTP0 G0 OFF0 NBIAS VDDL sg13_lv_pmos w=2u l=0.13u
XPD0 G0 OFF0 VSS VSS sg13_lv_nmos w=2u l=0.13u
XU0 TAIL G0 VSS VSS sg13_lv_nmos w=20u l=0.3u ng=2
* -- bit 1: 2 units (0.4 mA). Pass NMOS 12 um (2 fingers of 6 um): at ss_cold, gate
*    1.08 V against NBIAS 0.50 V, it gives 61 kohm um, so ~5.1 kohm against ~120 fF of gate and wire:
*    tau ~0.6 ns (R2). PMOS and pull-down 2u (a drawn finger takes two via rows): the PMOS helps only at tt and ff_hot.
XND1 OFF1 D1 EN VDDL VSS sg13g2_nand2_1  ; OFF = not (D and EN)
XIV1 ON1 OFF1 VDDL VSS sg13g2_inv_1
XTN1 G1 ON1 NBIAS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XTP1 G1 OFF1 NBIAS VDDL sg13_lv_pmos w=2u l=0.13u
XPD1 G1 OFF1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XU1 TAIL G1 VSS VSS sg13_lv_nmos w=40u l=0.3u ng=4
* -- bit 2: 4 units (0.8 mA). Pass NMOS 24 um (4 fingers of 6 um): at ss_cold, gate
*    1.08 V against NBIAS 0.50 V, it gives 61 kohm um, so ~2.5 kohm against ~240 fF of gate and wire:
*    tau ~0.6 ns (R2). PMOS and pull-down 2u (a drawn finger takes two via rows): the PMOS helps only at tt and ff_hot.
XND2 OFF2 D2 EN VDDL VSS sg13g2_nand2_1  ; OFF = not (D and EN)
XIV2 ON2 OFF2 VDDL VSS sg13g2_inv_1
XTN2 G2 ON2 NBIAS VSS sg13_lv_nmos w=24u l=0.13u ng=4
XTP2 G2 OFF2 NBIAS VDDL sg13_lv_pmos w=2u l=0.13u
XPD2 G2 OFF2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XU2 TAIL G2 VSS VSS sg13_lv_nmos w=80u l=0.3u ng=8
* -- bit 3: 8 units (1.6 mA). Pass NMOS 48 um (8 fingers of 6 um): at ss_cold, gate
*    1.08 V against NBIAS 0.50 V, it gives 61 kohm um, so ~1.3 kohm against ~480 fF of gate and wire:
*    tau ~0.6 ns (R2). PMOS and pull-down 4u: the PMOS helps only at tt and ff_hot.
XND3 OFF3 D3 EN VDDL VSS sg13g2_nand2_1  ; OFF = not (D and EN)
XIV3 ON3 OFF3 VDDL VSS sg13g2_inv_1
XTN3 G3 ON3 NBIAS VSS sg13_lv_nmos w=48u l=0.13u ng=8
XTP3 G3 OFF3 NBIAS VDDL sg13_lv_pmos w=4u l=0.13u
XPD3 G3 OFF3 VSS VSS sg13_lv_nmos w=4u l=0.13u
XU3 TAIL G3 VSS VSS sg13_lv_nmos w=160u l=0.3u ng=16
* -- bit 4: 16 units (3.2 mA). Pass NMOS 96 um (16 fingers of 6 um): at ss_cold, gate
*    1.08 V against NBIAS 0.50 V, it gives 61 kohm um, so ~0.64 kohm against ~960 fF of gate and wire:
*    tau ~0.6 ns (R2). PMOS and pull-down 8u (2 fingers): the PMOS helps only at tt and ff_hot.
XND4 OFF4 D4 EN VDDL VSS sg13g2_nand2_1  ; OFF = not (D and EN)
XIV4 ON4 OFF4 VDDL VSS sg13g2_inv_1
XTN4 G4 ON4 NBIAS VSS sg13_lv_nmos w=96u l=0.13u ng=16
XTP4 G4 OFF4 NBIAS VDDL sg13_lv_pmos w=8u l=0.13u ng=2
XPD4 G4 OFF4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XU4 TAIL G4 VSS VSS sg13_lv_nmos w=320u l=0.3u ng=32
* -- no wire loads: the block is drawn (layout/taildac.py); its extracted netlist carries the wiring.
.ends taildac
