# sintap — design notes

Each design failure met while building sintap, with its cause and its fix. Figures are schematic
unless a note says extracted, and each names the bench that showed it. Most runs of the history
below were scratch runs that no clone has: a note says "a run not kept" for those, and its figures
are history, not sources; the figures that the datasheet and the review table quote come from
committed records (doc/records/) and CI's sign-off run.

## Whole circuit

1. **Top bench: the SAR never left its unknown state; code 0, no oscillation.** The first top run
   raised EN at 10 ns, before the first CLK edge at 20 ns. The SAR's flops reset asynchronously on
   EN's falling edge, and in the co-simulation EN is low from time 0 with no edge, so no flop was
   reset; the outputs stayed at 0 V (code 0, tail off) for the whole 600 ns. A real flop with its
   reset held low is reset; the RTL simulation only acts on an edge. Fix (bench): CLK runs from
   2.5 ns and EN rises at 30 ns, so the SAR sees clock edges with EN low and resets, as it does
   on a chip whose clock runs before enable. Run: `signoff sim signoff/sintap.toml top --corner tt`.
2. **Transient cost.** A whole-macro transient takes ~6.7 ms of CPU per time point at ~6 ps steps
   (step set by the 2.4 GHz carrier, not by tolerances: reltol 1e-3 or 1e-4, trtol 7 or 20, gear or
   trapezoidal all gave 3,220-3,290 points for 20 ns of the startup deck). Half of the time per
   point is the kit's 24 r3_cmc resistors (rppd, rhigh): the same 20 ns took 12.0 s with them
   replaced by ideal resistors and 22.1 s with the kit's (a diagnostic copy in a scratch folder;
   the benches keep the kit's resistors). The top bench took ~14 minutes a corner with a noise
   source that ran on (note 7); with the 1 ns seeded kick it takes 8 min 17 s at tt (sim top),
   still over the architecture's 8-minute budget (R8), and pn, which runs the same calibration
   first, 8 min 55 s. Open (signoff/pending: top_budget); recorded in the datasheet's run record.
3. **Tail DAC netlist.** The first netlist had 31 unit NMOS instances. A bit is now one device
   of 2^k units' width (a separate instance per bit): the kit draws threshold and mobility
   mismatch with sigma proportional to 1/sqrt(w l m), so one wide device has the statistics of
   2^k units. The change moved the oscillator's amplitude by -0.5 % (0.8035 to 0.7996 V) and its
   frequency by -0.02 % in an 80 ns scratch run of core, DAC and buffer on an ideal placeholder
   tank; it did not make that run faster (34.0 s against 32.9 s).

## Estimator and measurements

4. **Test of falling crossings.** A test that took the first falling crossing of a sine starting
   at phase 0 found the crossing one period late: at t = 0.5 ns the sampled sine was already at
   -1e-16 on one side. Fix: the test's sine starts at phase 0.3 rad, and the expected crossing
   is computed from that phase.
5. **pn bench, first runs.** (a) `meas ... when z=zpk` never meets the exact maximum: the peak's
   frequency is now read from the `at=` of `meas ... max`. (b) The AC drive pushed 0.5 A into CP
   and pulled 0.5 A from CN, so v(CP) - v(CN) read half the differential impedance (151 ohm
   for 302): both sources now carry 1 A. (c) The operating point with EN high failed ('timestep
   too small') with the comparator clock low, its latch metastable: CLK is held high (reset) in
   the small-signal decks. (d) The FM-noise output named a node xdut.vtune that doesn't exist
   (VTUNE is a port: the net is the bench's vtune), leaving it floating (singular matrix).
   (e) .noise needs an input source with an AC value: a separate 1 A source into its own
   resistor serves, since only the output noise is used.

6. **pn bench: Kvco quantised to 15 MHz/V.** Kvco was the shift of the impedance peak over
   VTUNE +-50 mV, read at the peak's own frequency on an 801-point sweep of 1.9-3.1 GHz: steps of
   1.5 MHz, so Kvco came out as 150 MHz/V at both tt and ss_cold. Fix: the resonance is where the
   impedance's phase crosses zero, interpolated between points; Kvco is now 160.4 MHz/V at tt and
   142.7 at ss_cold (sim pn). The FM term moved by 0.6 dB and pn_1m_dbc by 0.1 dB (-117.18 to
   -117.09 at tt), since the FM term is 9 dB under the Leeson term.

## Benches

7. **Noise kick that runs on.** A trrandom current source across the tank, left on for the whole
   run, puts a breakpoint every step, and each breakpoint restarts the integrator at first order:
   in the tune bench it read the frequency 0.7 % low and took three times as long. Fix (tune,
   startup, top): a seeded PWL of 100 gaussian samples, 10 ps apart, for 1 ns from EN, then zero.
   At tt the startup run went from 4 min 58 s to 1 min 55 s.
8. **Gear reads the frequency low.** Gear integration, set for every run in the configuration
   because the kit's MOS models otherwise stop on 'timestep too small', damps the oscillation
   numerically: at 10 ps steps it read the tune bench's frequency 0.5 % low (0.2 % at 5 ps), against
   0.15 % for trapezoidal at 8 ps. Fix: the tune bench switches to trapezoidal after each reset.
9. **thr: the carrier phase was drawn again at each use.** ngspice evaluates aunif() anew at each
   reference of a parameter, so each source that used it would have drawn its own carrier phase.
   Fix: the phase is drawn once into a node (a DC source) and read from there.
10. **thr: threshold off centre.** With the detector's ladder at 0.180 of VREF the thr bench gave
   474 mV at tt (no mismatch). The coupling-cap divider, the hold ripple and the 2f0 common mode
   move the trip point; the ladder was re-centred by the thr bench at tt to 43 kohm over 181 kohm
   (0.19 of VREF): 499.5 mV nominal, 482.5-521.5 mV over the 120 mismatch runs (signoff run).
## Tail DAC

11. **R2 missed: the tail current takes 7.8 ns (tt) and 24 ns (ss_cold) to settle to 1 %.** The
   taildac bench (`signoff sim signoff/sintap.toml taildac --corner tt,ss_cold,ff_hot`, schematic,
   the core as the DAC's load) gives for 16->8, 16->24, 24->20, 14->13: 2.6, 7.8, 3.4, 5.9 ns at
   tt; 16.7, 16.3, 19.1, 24.0 ns at ss_cold; 1.9, 2.0, 2.7, 2.8 ns at ff_hot (limit 5 ns).
   Causes, read from the bench's waveforms (tail current, bias line, gate and base nodes, in a
   copy of the run deck): (a) at tt the DAC itself settles in ~3 ns and the bias line recovers in
   under 2 ns; the rest is the core's base bias, RB 10 kohm into ~1 pF of base capacitance
   (tau ~10 ns): after 16->24 the base and emitters sink a further ~12 mV over 20 ns as the
   base current settles, and the DAC's
   output conductance (~1 kohm at 5 mA, l = 0.3 um, Vds ~0.45 V) turns that into a 0.4 % drift of
   the tail current; (b) at ss_cold the transmission-gate switches between NBIAS (~0.50 V) and
   the bit's gates are barely on (VDDL 1.08 V, slow and cold thresholds: neither device has much
   overdrive at mid-rail): the gates of bit 3 reach 0.45 V in 2 ns and the last 50 mV to NBIAS
   (0.504 V) take another 10 ns, so the step takes 16-24 ns.
   Fix, not made in this first cut (the issue keeps blocks at a first cut that works): wider
   switches or a bias line nearer a rail for (b); a smaller RB or a longer tail unit for (a).
   The calibration decides 25-50 ns after a step, so (a) leaves an error of ~0.4 % of the current
   (a few mV of amplitude); (b) matters at ss_cold. Listed in signoff/pending (taildac_r2).
12. **R15: the LSB spreads x0.62 to x1.35 over corners.** Same bench: LSB 0.142 / 0.228 /
   0.309 mA and full scale 4.44 / 6.56 / 9.00 mA at ss_cold / tt / ff_hot, against x0.73..x1.33
   in the design review's estimate; the ss_cold end is lower because the reference's Vgs rises
   cold while VCC is 1.4 V. Whether the threshold is still reached by code 27 at ss_cold is read
   from top's code at ss_cold: 19 (signoff run), so it is. At ff_hot, on the mended kit (note 13),
   the SAR lands on code 10 at 0.593 V (top, schematic, `signoff sim signoff/sintap.toml top
   --corner tt,ss_cold,ff_hot`, 2026-12-24); the LSB in mV there is not measured by a code sweep.

## Kit

13. **Nothing at ff_hot ran with the varactors on the kit as installed.** Every transient holding
   sg13_hv_svaricap at 85 C stopped at its first time point (startup, tune, top, pn at ff_hot in
   the signoff run: 'timestep too small' on the core's npn after 'temperature limiting function
   received NaN'; the tank bench's AC run failed with 'argument out of range for divide'). Cause,
   in the kit: the varactor wrapper's well diode dsubw has vj = 0.1 V under ngspice's default
   temperature law, and its junction potential crosses zero at 52.47 C (IHP-Open-PDK issue 1098).
   Not fixable in the design. Fix: the kit's maintainers merged vj = 0.3357 V for that card
   (IHP-Open-PDK pull request 1102) after the kit installed here was made; `make kit` builds
   build/kit, an overlay of the installed kit in which only the two varactor model files differ,
   in that one value, and only while the installed files still carry 0.1 (sintap/kit.py, its
   tests on tests/cases/kit). Every bench runs on it. On it the ff_hot runs go through: top at
   ff_hot lands on code 10, amp_v 0.593 V, vce_max 1.176 V, vbc_max 0.195 V, 10.66 mW (schematic,
   2026-12-24); the earlier stand-in script that shadowed the kit is gone.

## Bench upkeep

14. **Detector bench: four copies of the trip search, and two traps in folding them.** The trip
   search (DET - REF read before each CLK fall, interpolated at the sign change) stood four times
   in the deck, and each copy kept the last sign change where its comment said the first. Folded
   into one loop over the four trip runs, taking the first sign change. Two ngspice traps met on
   the way (sim detector, tt, ss_cold, ff_hot): a vector made after one `tran` is not seen after
   the next (each run makes a new current plot), so each run prints its own figures; and `reset`
   restores the deck's temperature, so the -40 C and 85 C runs set theirs after it (the first try
   set it before and read 513.51 mV for all three trips at ff_hot). The figures came back equal to
   the old deck's to the last digit: trip 503.72 / 491.41 / 513.51 mV, at -40 C 490.48 / 491.41 /
   490.06 mV, at 85 C 514.39 / 516.07 / 513.51 mV at tt / ss_cold / ff_hot.

## Layout (core)

15. **npn13G2 Nx=8: the PCell's own texts are part of the device.** The kit's sg13g2_pr.gds holds
   only the Nx = 1 npn13G2, so the pair (Nx = 8) comes from the SG13_dev PCell, which is the Nx = 1
   cell's shapes repeated at 1.85 um. With its texts stripped, the first trial (a scratch run not
   kept, signoff drc) failed nSDB.e (8) and CntB.h1 (24) inside the device, and so did
   sg13g2_pr.gds's own Nx = 1 cell stripped alike (a run not kept). Cause: the deck excludes a
   bipolar from those rules only where TRANS carries the text 'npn13G2' and the emitter's Metal2
   pin the text 'E' (sg13g2_maximal.drc: transG2, emi2Pin). Fix: layout/core.py keeps those two
   texts in the device cell and drops only C, B and the area text (which would name two nets
   alike once the pair is flattened). DRC clean, LVS 'nx=8' (build/signoff/core).
16. **signoff LVS refused the schematic's wire-load estimates.** First `signoff run
   signoff/core.toml --only drc,lvs,pex`: 'the schematic holds ideal elements, which can't be
   drawn: XWCP, XWCN, XWBP, XWBN, XWT'. Cause: the cparasitic estimates in ip/core.sp. Fix: they
   go now that the core is drawn; the extraction carries the wiring (96.9 fF in all, CP 10.4 fF
   and CN 11.2 fF to VSS against the 15 fF estimated; bases 9.1 fF against 5 fF).
17. **Kit LVS: 'Netlists don't match' on a matching layout.** The kit's KLayout LVS (make lvs-kit)
   read ip/core.sp's X calls as unknown subcircuits, and then an npn13G2 with we = le = 0 against the
   layout's 0.07 x 0.9 um. Fix: layout/lvs_kit.sh feeds it the same lines with CDL letters (Q, C,
   R) and the npn13G2's fixed emitter; match (doc/records/lvs_kit_core.txt).
18. **core_x bench: 'indexing a scalar'.** A single-point .ac makes a scalar vector, so y[0]
   failed (a run not kept, first try), and a .param is not seen inside .control ('RHS
   "-real(y) * rp" invalid'). Fix: no index, the 300 ohm written in the control block.
## Tail DAC: R2 mended

19. **R2: three attempts on the causes of note 11; the steps now settle in 2.7-3.9 ns.** Taildac
   bench, schematic, all three corners (`signoff sim signoff/sintap.toml taildac`), worst of the four
   steps (16->8, 16->24, 24->20, 14->13); the first cut gave 7.8 / 24.0 / 2.8 ns at tt / ss_cold /
   ff_hot (a run not kept).
   (a) Cause at ss_cold: the transmission gates' NMOS, 1.08 V on its gate against NBIAS 0.50 V,
   is near threshold: 61 kohm um at Vds = 0 (3.9 kohm um at tt; the PMOS, 0.50 V of Vsg, adds
   nothing cold). Attempt 1 (a run not kept): pass NMOS 12x wider, 6 um per unit (96 um for bit
   4), tau ~0.6 ns: 8.1 / 7.2 / 4.4 ns. The bit gates now reach NBIAS in ~4 ns cold; what is left
   is the base-bias drift, at every corner.
   (b) Cause at tt (and now ss_cold): after a step the core's bases settle through RB (tau ~10
   ns), TAIL drifts ~9 mV over 20 ns, and the units' gds/Id of 0.55-0.75 /V turns that into 0.4-0.5
   % of the current, against the 1 % of a step (which for 16->24 is 0.3 % of the current). A longer
   unit does not help: gds/Id is 0.59 at l 0.3 um and 0.42 at l 1 um (tt, at equal W/L), for 11x
   the gate area. Attempt 2 (a run not kept): gds compensation, a PMOS from VCC through a 1 kohm
   rppd, gate on TAIL, drain on NBIAS (w 8 um): as TAIL falls NBIAS rises, by gm_c/I_d per volt in
   every on unit's current: 2.7 / 3.9 / 2.4 ns, but 1.74 mW of reference at tt, over the 1.5 mW
   budget. Attempt 3 (its run not kept; the committed netlist is this attempt's): PMOS
   w 4 um (0.23 mA, gm_c 0.50 mS against gds/Id 0.59 /V, ~85 % of the drift), reference rppd 1.4
   kohm (0.76 mA): 2.98 / 3.88 / 2.68 ns, 1.49 mW at tt (code 16, TAIL held at 0.46 V).
   Side effects, same runs: the DAC is more linear (err_13_16_lsb -0.04 / -0.06 / -0.01 LSB,
   from -0.23 / +0.12 / -0.19), LSB 0.141 / 0.203 / 0.274 mA (from 0.142 / 0.228 / 0.309: the ff_hot
   LSB falls 11 %, ss_cold holds), code 16 2.23 / 3.22 / 4.39 mA, full scale 4.28 / 6.20 / 8.48 mA.
   At ss_cold the current of top's old code 19 (2.80 mA) is now reached at code ~20 (<= 27).
   Startup still runs: t90 11.49 ns tt, 15.93 ns ss_cold (a run not kept, schematic; 11.1
   and 17.6 ns before).
20. **taildac drawn: the gate tracks first cost 10x their estimate.** `layout/taildac.py` (gdstk,
   the kit's PCells and standard cells) draws the 8 x 8 array (28 dummies round 31 bit units and
   the 5 reference-diode units, mirror quads about the centre), Metal3 trunks, one driver column a
   bit, the 5 pF cap_cmim, the reference and compensation parts. `signoff run signoff/taildac.toml`:
   DRC clean (the first pass found a 0.15 um Metal1 join, two Metal1 gaps of 0.09-0.11 um at the
   compensation PMOS and the n-tap, and a Metal2 notch between two via pads on the VSS rail line),
   LVS 55 devices and 10 ports on the first pass. The first draw ran every gate track through all
   eight rows and every trunk to the top: extracted G0 carried 104 fF of wiring (10 fF estimated,
   against ~50 fF of unit gate) and the block-alone row read 4.55 ns at ss_cold (14->13; 3.46 ns
   on the schematic). Fix: a track, the NB bus and the TAIL bus only in rows that use them and
   only as far as their last unit, a gate trunk only up to its highest track: G0 18.8 fF, G4 104
   fF, wiring 682 -> 415 fF; the row reads 2.89 / 3.73 / 2.60 ns at tt / ss_cold / ff_hot
   (extracted, signoff run of 2026-12-24), and the core-loaded taildac bench with the extracted
   DAC 3.05 / 3.93 / 2.72 ns (scratch copies of its run decks, not kept). Magic leaves
   two floating nets of 2-3 fF at the two rppd bodies (net_34_50, net_38_53_1); LVS passes.
   Whole circuit with the committed netlist (schematic, kit overlay): top lands on code 21 at
   ss_cold (<= 27, R15) with amp_v 0.555 V, code 11 at ff_hot with amp_v 0.584 V (a run not kept), code 14 and 0.547 V at tt (a run not kept, the netlist of a8c37de); startup t90
   11.48 / 15.52 ns tt / ss_cold (a run not kept). The LSB in mV at ff_hot is still not
   measured by a code sweep; 0.584 V over 11 codes is ~53 mV a code on average.
## Detector

21. **R5 missed at ss_cold and ff_hot: the sink current spread x1.8.** Detector bench, schematic,
   runs not kept: slew 21.8 / 12.9 / 35.1 mV/ns, ripple 4.0 / 2.9 /
   6.7 mV at tt / ss_cold / ff_hot. Cause: I_D came from an rhigh off VCC (rhigh -2300 ppm/K and
   +-25 % at the corners, times VCC - Vgs), and ripple/slew is fixed near t_off (0.18-0.23 ns, the
   longest cold), so a +-15 % window for I_D was all there was. Fix: I_D = Vbe/R_rppd from a loop
   (QR0's Vbe across an rppd, QR0's collector drives the sinks' gate), whose Vbe tempco cancels the
   rppd's and whose spread tracks the cmim's; C_H 0.6 -> 1.0 pF so C_F/C_H falls 0.2 -> 0.12.
   First try (a run not kept): a weak long PMOS as start-up leak; the operating point failed at ss_cold
   ('timestep too small' after gmin and source stepping, the HBT's self-heating NaN), and in two
   trip runs at tt and ff_hot. A ~1 Mohm rhigh leak instead converged everywhere (R 25.5
   kohm: slew 18.4 / 18.8 mV/ns ss_cold / tt, ripple 3.1 mV). With R = 21 kohm: slew
   22.96 / 22.42 / 23.85 mV/ns, ripple 3.78 / 3.82 / 3.83 mV, sink Vds >= 0.175 V, VCC current
   132.6 uA (0.20 mW) at tt. A one-off 50 mV VCC step (a run not kept, not a bench) showed the loop
   settling in ~8 ns with ~7 % overshoot at ss_cold, with the ~1 Mohm leak of that time; the
   100 kohm leak of note 29 later cut the margin to 6.5-15 deg (note 33).
   With the closed loop's 2f0 common mode in the detector bench (note 22) the slew fell to 22.13 /
   21.68 / 22.91 mV/ns (only 3 % over 21 at ss_cold); R 21 -> 20 kohm (I_D +5 %) gave
   slew 23.15 / 22.65 / 24.01 mV/ns, ripple 3.61 / 3.67 / 3.64 mV, sink Vds >= 0.193 V, VCC
   current 140.3 uA (0.21 mW) at tt.

22. **R16: thr read 537.5 mV at tt on the real common mode; its 2f0 stimulus was a placeholder.**
   Cause: kcm 0.1 at phase 0 behind 150 ohm a side, where the closed loop makes kcm 0.0077 at
   -33 deg (tt), 0.0057 at -53.2 deg (ss_cold), 0.0091 at -28.3 deg (ff_hot) (a top run
   not kept, schematic) behind the tank's ~10 ohm common-mode impedance; the ladder had been
   centred on the placeholder. Fix: thr and the detector bench take those figures per corner
   (read from the temperature, the one thing the deck knows that is the corner's alone) and drive
   through Z11 = 80 ohm plus a CCVS of Z12 = -70 ohm times the other side's current (10 ohm common
   mode, 150 ohm differential; signs checked in a one-off DC test, a run not kept). Under it the
   old ladder (0.191) read 542.5 mV at tt without mismatch; 0.176 read 504.5,
   0.174 read 497.5, 0.175 (57.5 / 271.5 um) 499.5 mV (and with the final
   I_D), 490.5 ss_cold, 509.5 ff_hot.

23. **thr: 3 of 120 runs failed their operating point.** A thr run (tt, 30 samples x 4
   supply ends, schematic): samples 29 (vdd 1.6, vddl 1.08), 14 and 21 (vdd 1.6, vddl 1.32) stopped
   in gmin and source stepping ('timestep too small'; the rppd of the Vbe/R loop past vmax), where
   the same bench with R = 21 kohm had run all 120 (478.5-530.5 mV). Cause: the
   self-biased Vbe/R loop also rests with everything off, and its 1 Mohm start-up leak (~1 uA) was
   weak against the loop's ~2 uA in QR0, so the continuation met a fold between the two states.
   Fix: a 300 kohm leak (~4 uA); sample 14 at vdd 1.6, vddl 1.32 converged (a run not kept, 14 samples:
   478.5-530.5 mV); thr at tt without mismatch 501.5 mV; detector bench: slew 23.53 /
   22.83 / 24.72 mV/ns, ripple 3.68 / 3.71 / 3.77 mV, VCC current 145.6 uA (0.22 mW) at tt
   (runs not kept). Threshold row at tt, 30 samples x 4 supply ends: all 120 ran, 478.5-531.5 mV
   (schematic, a run not kept).

## Whole circuit, drawn

24. **The drawn tail DAC made the whole-circuit runs time out.** With the DAC's layout key in
   signoff/sintap.toml, top simulates its extracted netlist: 334 MOS, one per 5 um finger (31 units
   and 5 reference units of 4 fingers, 28 dummies of 4 fingers with every terminal on VSS, the
   switches and the kit gates), against ~25 devices in the schematic. The taildac bench went from
   26 s (schematic) to 127 s (extracted) at tt (sim taildac, tt, with and without --schematic), and
   `make top-ends` (12 top runs, 4 at a time beside two other simulations) saw 8 of 12 runs stop at
   the bench's 20-minute limit (doc/records/top_ends.txt, commit b46934e); the four that finished
   calibrated normally (tt bank 0 VTUNE 0.2 V: code 13, 0.511 V). Cause: finger-level extraction
   multiplies the PSP evaluations. Fix: fewer, wider fingers and fewer dummies in the drawn DAC
   (the note after this one).

25. **Extracted tail DAC too slow to simulate: one device a finger.** Magic extracts every finger of
   a multi-finger PCell as its own device, so the drawn DAC (units of 4 fingers of 5 um, a ring of 28
   dummies of 4 fingers each) came back as 334 MOS against ~25 in the schematic; the taildac bench
   took 127 s at tt extracted (26 s schematic) and top ~20 min under load against its 8 min budget
   (R8). Fix: each unit (and the reference diode's five) 2 fingers of 10 um, same w and l, same
   common-centroid order with the diode inside; dummies only at the row ends across the gates (12,
   one finger of 10 um each), the top and bottom dummy rows dropped (array 8 x 6). Extracted devices
   334 -> 162 (159 MOS). Gate R of a 10 um finger ~0.1 kohm against ~30 fF: a few ps. taildac bench,
   extracted: 73 s at tt (a run not kept, wall time under load 5.8), settling 3.01 / 3.69 / 2.68 ns
   tt / ss_cold / ff_hot (a run not kept); signoff run signoff/taildac.toml PASS
   (row 2.85 / 3.49 / 2.57 ns, planted fault caught by LVS).

26. **Top still took twice its budget with the drawn DAC.** After note 25, top at tt with the
   extracted core and DAC took 16 min 17 s on a quiet machine (a run not kept, signoff sim
   signoff/sintap.toml top --corner tt), against 7 min 47 s for the schematic, and top at ss_cold
   stopped at the bench's 20-minute limit (a run not kept). A 150 ns cut of the same deck: 239 s with
   Magic's netlist, 26806 accepted and 8840 rejected time points. Cause: 159 MOS instances in the
   extracted DAC, 84 of them unit fingers between the same three nets, each evaluated on every step.
   Fix: `make all` writes the DAC's extraction for the whole-circuit rows through layout/merge.py:
   parallel fingers of one model, W and L on the same four nets become one device with m (the kit's
   MOS passes m to the model as mult and scales its mismatch by 1/sqrt(m)), the 12 shorted dummies
   go, and every extracted capacitance stays (159 MOS -> 52). The 150 ns cut took 142 s; top at tt
   8 min 03 s (a run not kept) with the same figures: amplitude 0.5204 V at code 13 both, thr_loop_mv
   497.05 against 497.08 mV; taildac_x at ss_cold gave the same seven currents and settling times to
   the printed digit with either netlist (a run not kept). signoff/sintap.toml
   names the merged netlist as the DAC's `extracted` one; signoff/taildac.toml keeps Magic's own.
   Under mismatch a bit's fingers now take one draw between them, scaled by 1/sqrt(m): the bit's
   current spreads as the sum of its fingers' would, but sample by sample it is not the finger-level
   draw, and no gradient across the array is modelled in either netlist. The bits, the reference
   diode and the switches stay separate devices.

27. **The kit's own KLayout LVS fails on the drawn tail DAC; the core passes.** `make lvs-kit`
   (layout/lvs_kit.sh taildac, run build/lvs_kit/taildac/run, record doc/records/lvs_kit_taildac.txt):
   FAIL, where signoff's Magic/netgen LVS passes. Cause: layout/taildac.py writes its port texts on
   the pin purpose only (8/2, 10/2, 30/2); the kit's deck names nets from texts on the text purpose
   (layer/25) alone, so it sees no DAC port, takes VCC for an inner node and merges RREF and RCS in
   series (one rppd of 17.9 um against 10.5 and 7.4 um). The core labels on layer/25 and passes. On a
   copy with the same texts also on layer/25 (no shape changed, build/lvs_kit/taildac/diag/run) every
   device and net matches; the kit's strict port check still fails in its flat mode, because the
   kit cells' own pin texts join the DAC's net names (A|D0, B|EN, VDD|VDDL), and passes with
   --ignore_top_ports_mismatch. Fix (not applied: the layout is the lead's): Top.label in
   layout/taildac.py also writes each text on (layer, 25), as layout/core.py does; then choose
   between --ignore_top_ports_mismatch for cells holding kit cells and deep mode (which keeps the
   12 shorted dummy fingers as one unmatched 120 um device on VSS).
   Fix applied: Top.label in layout/taildac.py writes each port text on the pin purpose and on
   (layer, 25); layout/lvs_kit.sh runs a cell that holds kit standard cells with the kit's
   --ignore_top_ports_mismatch (every device and net is still compared; signoff's Magic/netgen
   LVS compares the ports). `make lvs-kit`: core PASS, tail DAC PASS (doc/records/lvs_kit_core.txt,
   lvs_kit_taildac.txt); `signoff run signoff/taildac.toml` still PASS after the relabelling.

28. **Top over its 8-minute budget: a looser time step is not accurate enough (attempt rejected).**
   ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices (the d_cosim SAR): on a 150 ns
   cut of top (a run not kept) it took 35798 time points with 8238 rejected; with `set xtrtol=7`
   in the deck's control, 17326 with 998 rejected, 99 s against 160 s. The whole top at tt
   (extracted core and merged DAC): trtol 1: 8 min 03 s, amp_v 0.5204 V, f0 2.4991 GHz, 2f0
   common mode kcm 0.0112 at -18.7 deg (a run not kept); trtol 2: 6 min 35 s under load, 0.5182 V,
   2.4945 GHz, -6.7 deg; trtol 7: 3 min 49 s, 0.5128 V, 2.4871 GHz, kcm 0.0082 at -84.6 deg.
   Cause: Gear's numerical damping and phase error grow with the step; the amplitude that
   the SAR compares and the 2f0 phase that thr takes (R16) move by more than the loop's own
   tolerances. Not adopted: top and pn keep ngspice's trtol of 1, and R8 stays missed at 8 min
   03 s (signoff/pending: top_budget). The trend (f0 2.4871 -> 2.4945 -> 2.4991 GHz as trtol
   falls) says that even trtol 1 leaves a few MHz and a few mV of numerical error in top.

29. **The pn bench's passive step found no operating point at ss_cold: the detector's start-up.**
   pn at ss_cold stopped in its passive step (the macro with the tail off, for the tank's Rp, Q and
   Kvco): every node NaN after gmin stepping, source stepping and the transient fallback (sim pn,
   a run not kept; ss_cold; tt and ff_hot ran). The same deck converged with the detector and
   comparator taken out, or with only the comparator in on fixed inputs, and failed with only the
   comparator taken out; it failed too with the schematic core, a 10 Mohm bleed on TAIL, gmin 1e-10,
   EN high at code 0, and a nodeset on the sink loop's VBN (runs not kept).
   Cause: the detector's Vbe/R sink loop, which also rests with everything off; at -40 C with no
   carrier the 300 kohm start-up leak (~4 uA) did not lift the whole macro's operating point out of
   it. Fix: a 100 kohm leak (~12 uA; rhigh w 0.5 um, l 34 um): the passive deck converged (q8,
   Rp 287.8 ohm at ss_cold). Detector bench (a run not kept, schematic): slew 24.09 / 23.14 /
   25.68 mV/ns, ripple 3.79 / 3.77 / 3.97 mV, trip 502.4 / 493.0 / 510.0 mV at tt / ss_cold /
   ff_hot (was 23.53 / 22.83 / 24.72, 3.68 / 3.71 / 3.77, 502.3 / 492.95 / 509.95); thr without
   mismatch 498.5 / 490.5 / 509.5 mV (a run not kept; was 497.5 / 489.5 / 508.5).

30. **The tank bench was loaded with estimates that weighed more than the blocks do.**
   Until now the tank bench (R3) hung on each side an estimate of the next stages written before
   they existed: the core's taps and base bias as ideal-sized caps and an rppd, and 170 fF per side
   for the npn collector, buffer, detector and wiring. Now each copy carries the blocks themselves
   as the macro wires them: the core (extracted under signoff) with its tail DAC off (code 0, EN
   low; small signal cannot hold an oscillating pair, whose negative conductance would leave no Q or
   resonance to read), the detector on VREF through 1 kohm, and the buffer with the next stage's
   input on each output. At tt, BANK 01, VTUNE 0.7 V (sim tank, runs not kept, with the
   estimates and with the blocks): resonance 2.467 -> 2.493 GHz, whole-tank Q at 2.44 GHz
   186 -> 168 (the blocks' bias resistors and follower inputs load it more than the estimate did,
   and carry less capacitance), capacitance ratio 1.483 -> 1.496, least band overlap 38.6 -> 38.7 %,
   worst common-mode impedance at 2f0 10.53 -> 10.30 ohm (limit 20). ss_cold / ff_hot with the
   blocks: 9.99 / 10.62 ohm, ratio 1.501 / 1.489, overlap 31.4 / 45.8 %. The tuning
   row is unchanged: it is the tune bench's, a transient of the running VCO with the same blocks.

31. **Calibration while VCC ramps after EN: the varactor gates and the detector's bases are
   pumped by the ramp (R6, not mended; an operating condition instead).** The record top_ramp
   (VCC from 0 to its corner value over 150 or 300 ns from EN) misses in 5 of 6 runs also after the
   detector's start-up fix (record top_ramp, commit 5dfe2d3): tt 150 / 300 ns code 12 at 0.364 V and
   code 8 at 0.168 V, ss_cold 150 ns code 8 with the tank dead (DONE, no FAIL), ss_cold 300 ns FAIL
   at code 16, ff_hot 300 ns code 8 at 0.313 V; ff_hot 150 ns code 12 at 0.532 V passes. f0 after
   DONE is 2.25-2.34 GHz against 2.42-2.58 GHz with VCC settled. The earlier reading (the
   detector's hold node alone) was incomplete. A copy of the tt 300 ns deck cut at 400 ns and
   saving the varactor gate (a run not kept, schematic tank, extracted core and DAC) shows
   both causes: (1) the tank's DC level is VCC, and the 11.6 pF coupling caps carry the ramp onto
   the varactor gates, whose only DC path is the 486 kohm rhigh (R12): the gate's mean follows
   VCC at 0.83 of it, +1.24 V at 330 ns and still +1.23 V at 395 ns (tau 486 kohm x 11.6 pF =
   5.6 us, calculated; the 400 ns run cannot show the settling), so the tank runs
   at the wrong end of its C-V curve with the wrong Q while the SAR searches; (2) the detector's
   bases (1 pF coupling, 20 kohm to V_DB) and, through them, V_DB's 1.35 pF hold the ramp's
   charge for ~100 ns: DET - REF reads +188 mV at 0.21 V amplitude 30 ns after the ramp's end,
   +90 mV at 0.18 V at 65 ns, where the same deck with VCC steady reads -97.7 mV at 0.28 V (the deck's first cut, which lost the ramp's parameters), so low codes pass. Not
   mended: the gate bias must stay a high resistance for the FM noise (R12), and a clamp that held
   the gates at VSS until VCC is good would need a supply monitor that the architecture does not
   have; a wait for the gates to settle (~5 tau = 28 us) cannot go into the SAR, whose search is
   the 8 cycles of the specification. The datasheet's condition: VCC in range for at least 30 us
   before EN rises (the top bench starts from the operating point, i.e. with VCC settled).

32. **R5 at the passives-against-transistors crossings: the sink current and the hold cap move
   together (not mended; the loop is unaffected).** The record crossings (commit 6618f89) misses
   R5 at two crossings: hold ripple 4.80 mV at ss_bcs (limit 4.5) with slew 30.2 mV/ns, and slew
   19.6 mV/ns at ff_wcs (limit 21) with ripple 3.05 mV (detector bench, schematic). Cause: slew =
   I_D / C_H with I_D = Vbe / R_rppd; at those crossings the rppd sheet (234 / 286 ohm at bcs / wcs,
   -10 / +10 %) and the cmim (0.9 / 1.1 x) push slew the same way, ~+-21 % about 24.9 mV/ns, while
   ripple / slew stays at ~0.157 ns (the followers' conduction, at every corner run), so R5's two
   bounds leave I_D / C_H a window of 21 to 28.7 mV/ns, +-15 %. At the locked corners the two move
   opposite ways and Vbe's temperature drift sits between them, hence 23.1-25.7 mV/ns there. A
   hold cap of MOS gate instead of cmim would follow the MOS corner (tox x1.04 at ss, x0.96 at ff)
   instead of the passives: by the same scaling, 28.3 mV/ns at ss_bcs and 20.7 at ff_wcs (a window
   of 1.365 against R5's 1.36), still a miss, so it was not built. What the miss costs: the whole
   circuit at the four crossings (record crossings_top, make crossings-top) calibrates in 7
   cycles to 0.496-0.536 V, codes 12-14, Vce <= 1.272 V, Vbc <= 0.178 V, with no miss; thr there
   reads 489.5-508.5 mV without mismatch. Listed in signoff/pending (crossings).

## Detector: the bias loop shown (R17)

33. **R17: the sink-bias loop had 13.7 / 14.6 / 6.5 deg of phase margin at tt / ss_cold / ff_hot.**
   The new detbias bench (loop broken between QR0's collector and MNR's gate, Tian's two
   injections; schematic) with XCBI at 3 pF: unity gain at ~102-110 MHz, gain margin 1.4-3.2 dB; a
   scratch step test (0.5 uA into VBN at tt, a run not kept) overshot by 118 %. Cause: the 100 kohm
   start-up leak of note 29 sends ~11 uA into QR0's collector beside MPC's ~2 uA, so QR0's gm is ~6x
   what the "~2 uA, low loop gm" sizing assumed, and the unity-gain frequency reached the poles at
   WB and XB (~100 MHz). Fix: XCBI 3 -> 18 pF (cmim 110 um square; 45 / 78 / 90 / 110 um gave a worst
   margin of 6.5 / 40.9 / 49.5 / 60.2 deg, at ff_hot): 65.5 / 66.8 / 60.2 deg at 28-31 MHz, gain
   margin 15.2-17.3 dB, start_pct 100 % at every corner (bias_stability, bias_startup). The cost is
   area: ~12,100 um^2 of cmim against 2,025. Not tried: a denser MOS capacitor, or a start-up path
   that does not raise QR0's current. The detector bench afterwards (schematic): slew 24.15 / 23.17
   / 25.72 mV/ns, ripple 3.80 / 3.79 / 3.95 mV, sink Vds >= 0.192 V, trip 500.8 / 492.4 / 509.1 mV;
   the sinks' gate ripple 0.055 mV peak-to-peak (0.24 before) at tt. To break the loop in a bench the
   detector is now two subcircuits in ip/detector.sp, detector_hold and detector_bias, joined at
   VBN; the circuit is the same.
34. **The planted start-up fault voided its run at ss_cold, so signoff did not count it caught.**
   With the 100 kohm leak left out (tests/faults/det_leak_dropped.patch) detbias read start_pct
   0.021 % at tt and 0.598 % at ff_hot (a miss of bias_startup), but at ss_cold its operating point
   did not converge from the one .nodeset on VBN (the followers' HBT self-heating NaN at -40 C,
   'timestep too small'), and the whole run voided. CI's signoff run (faults check, commit 8c88e63)
   then failed: "no item of spec:bias_startup went from pass to fail". Fix, in the bench only:
   .nodesets near the working point on the loop's other nodes (WB, XB) and the hold nodes, in both
   copies. The healthy figures are the same to every printed digit (detbias at the three corners);
   the fault now reads start_pct 0.021 / 0.0009 / 0.598 % at tt / ss_cold / ff_hot (runs on a
   scratch copy with the patch applied, not kept). The design is unchanged.

## Power-up (R19)

35. **The power-up wait of 30 us was calculated, and short.** The powerup deck (tank and inductor
   alone, core off, VCC ramping from 0; record powerup, schematic): after a 0.1-1 us ramp the
   varactor gates are pumped by 1.23-1.42 V and come within 5 mV of their final value 35.8 us (tt),
   56.0 us (ss_cold) and 21.6 us (ff_hot) after VCC reaches 1.4 V; at 30 us they are still 12.6 mV
   (tt) and 68 mV (ss_cold) off. Cause: tau is not 486 kohm x 11.6 pF = 5.6 us; the varactors' own
   capacitance adds to the coupling caps' and rhigh is higher cold (wcs), ~10 us at ss_cold. Fix
   (a condition, not a circuit: the R12 noise needs the high resistance): the datasheet's power-up
   condition is VCC in range for >= 80 us before EN; at 80 us the gates are within 0.45 mV at every
   corner and every ramp from 0.1 to 100 us.

## Calibration logic

36. **How much settling the SAR's schedule tolerates.** The SAR bench's model cases with a
   first-order settling envelope (tests/sar/tb_sar_cal.sv; runs with other time constants on a
   scratch copy, not kept): 0 failures up to tau = 6.5 ns, 1 at 7 ns (tt, lowest passing code 6:
   the 2-LSB rise from code 4, which does not oscillate, read below), 20 of 99 settling cases one
   code off at 10 ns. Cause: the 1- and 2-LSB steps get 12.5 ns, and at a midpoint threshold the
   2-LSB step must settle to 25 %: tau < 12.5 ns / ln 4 = 9 ns, less near the first oscillating code.
   Not a failure at the estimated ~3 ns (the DAC's 1 % settling <= 3.49 ns, row taildac_x; ~1 ns each
   for the tank envelope and the detector's filter), which leaves ~2x margin; the bench keeps 3 ns.

## Model (model/sintap.va, model bench)

37. **Model against transistors: eight attempts to a worst error of 1.3 / 2.2 / 2.6 %.** The model
   bench (python3 -m sintap.model_bench; core and DAC extracted, other blocks schematic) compares
   the model's amplitude with static-code transistor transients at every code the SAR visits
   (amp_err_pct, row model_agreement, <= 10 %). Worst error at tt / ss_cold / ff_hot after each
   attempt (runs not kept): (1) the tank's conductance read at the bare tank's resonance, 2.59 GHz
   against 2.49 GHz oscillating, with Gear 10 ps transients: 6.24 % at tt; cause: the inductor's
   series loss goes as 1/f^2; fix: resonance and conductance taken with the core's capacitance
   across. (2) 4.57 % at tt. (3) transients on trap at 5 ps (note 38): 3.03 / 1.60 / 21.16 %; cause
   at ff_hot: the tank loses much more at large swing than small signal shows (in-phase
   conductance 0.17 mS at 50 mV, 0.64 mS at 0.75 V, 1.14 mS at 0.9 V; which of its devices loses
   was not looked into), which limits code 16 to 0.785 V there; fix: the tank driven alone at large
   swing, its rise in conductance added. (4) the law fitted to the driven core's conductance: 1.75 /
   1.72 / 4.91 %. (5) weighted by amplitude over a wide window: 3.51 / 4.31 / 2.26 %. (6) fitted to
   the amplitudes at which the driven core and DAC balance the driven tank (0.8-1.25 x the tank's
   small-signal conductance): 3.99 / 1.13 / 2.20 %, with linear interpolation reading code 8 at tt
   3.7 % low. (7) parabolic interpolation, 75 mV drive steps: 1.17 / 2.19 / 1.51 %. (8) drive
   extended to 1.2 V so that the 32-code table is fitted, not extrapolated, up to ~1 V: 1.31 / 2.19
   / 2.63 % (kept). No parameter is fitted to the transients that it is compared with. The tap
   ratio comes out at 2.74, not the drawn 1 + CA/CB = 2.5: it is read as collector over base swing,
   and the pair's own base capacitance adds to CA.
38. **Top's Gear integration reads the amplitude 1.9 % low and the frequency 0.75 % low.** Found by
   the model bench's transistor transients: at code 13, tt, Gear at 10 ps (top's integration, set
   for every run in signoff/sintap.toml) gives 0.5125 V and 2.4868 GHz, against 0.5223 V and 2.5051
   GHz from Gear at 2 ps and trap at 5 ps, which agree within 0.05 % (runs not kept). Cause: Gear's
   numerical damping of the tank at a step of 1/40 of a period. The model bench's transients run
   trap at 5 ps. Not changed in top: a finer step would double top's time, already over its budget
   (R8, note 28); the rows on top's amplitude keep a -1.9 % bias, inside their margins (amplitude
   0.40-0.65 V against 0.517-0.547 V), and the tune bench already runs trap (note 8).

## The SAR through the kit's stock OpenROAD flow (flow/)

39. **The flow's first run stopped in synthesis: "Unrecognized HDL frontend: slang".** Cause: a
   comment after an assignment in flow/config.mk (`export SYNTH_HDL_FRONTEND = slang  # ...`) leaves
   the spaces before the `#` in make's value, and the flow compared "slang" with it. Fix: every
   comment in flow/config.mk on its own line. The second run routed in 64 s with no violation.

## Model and tune bench

40. **The model's frequency at ss_cold, bank 11, VTUNE 0.2 V read 3.4 % above "the tune bench"; the
   tune figure was the wrong one.** The 2.061 GHz quoted since commit c5290bf came from a tune run
   whose operating point did not converge (the detector of that commit, with its 300 kohm start-up
   leak): ngspice's fallback (transient op) left the varactor gates at 0.445 V instead of 0 V, and they
   take their DC only through 486 kohm, so the varactors sat at +0.245 V instead of -0.2 V
   gate-to-well and the tank tuned low (2.048 GHz already at small amplitude). The same deck with
   that detector back in reads 2.061 GHz, with today's 2.127 GHz (runs not kept). Ruled out by
   simulation: the tank with its loads driven at 2.06 GHz loses 0.4 % of its capacitance from 20 mV
   to 0.8 V, and the driven core's capacitance falls from 169 to 138 fF (50 mV to 1.2 V); 3.4 % would
   need ~190 fF. Fix: none in the model (within 0.15 / 0.26 / 0.36 % of the tune bench at all 20
   points, record curves_freq); the tune bench and the model bench's transistor runs now fail a point
   whose varactor gates start more than 10 mV off VSS.

## The flow's gate netlist in the whole circuit

41. **The gate netlist as the kit's cells in transistors made top six times too slow.** Top at tt
   with the flow's 6_final.v as 1224 MOS of kit cells (sintap/gates.py, with routed wire capacitance)
   hit the bench's 20-minute time-out in signoff; the same deck run alone in ngspice took 2550 s,
   against 438 s with the netlist in d_cosim (runs not kept). Cause: every MOS of the logic is
   evaluated at each 10 ps step that the carrier forces (the logic alone at 10 ps steps: 134 s for
   50 ns). Fix: the gate netlist with the kit cells' Verilog in d_cosim for top and pn; its VDDL
   power from bench gates, the same netlist in transistors alone at 1 ns steps (make logic-power).
   That transistor run of top reached the same code (13) in 7 cycles with power_mw 29 uW above the
   d_cosim run's (bench gates: 30.6 uW), and read amp_v 1.4 % and f0 0.5 % lower; the cause of that
   difference was not looked into (a different step pattern under Gear, note 38, is a guess).
42. **The flow writes sar_cal's ports in its own order** (clk, dec, done, en, fail, code), and
   d_cosim takes a module's ports in order: the RTL's bridge order would have fed DEC into EN.
   Fix: benches/sar_cosim_top.v connects them by name in the RTL's order.
43. **Input loads of the logic in d_cosim were one buf_1 input each (2.8 fF).** The gate netlist's
   CLK drives a buf_4 of the clock tree over 9.3 fF of routed wire. Fix: each pin's load is its first
   cell's input plus its routed wire (CLK 13 fF, EN 8.1 fF, DEC 6.1 fF); top's figures moved by at
   most 0.1 mV against the RTL runs.
44. **signoff sim refuses the gates deck at several corners at once** ("the deck never uses {vdd}"):
   the logic has no VCC. make logic-power runs it one corner at a time, one record a corner.

## Detector, comparator and buffer drawn

45. **The drawn comparator missed its 2 ns decision time at ss_cold: 2.32 ns** (comparator run,
   input pair W 6 um, L 0.8 um; schematic 1.89 ns). Cause: 42.8 fF of wiring, most on the StrongARM
   outputs (ODD, ORR 1.9 fF each), the NOR latch (Q 1.8 fF, QB 3.3 fF) and the inner clock (CKI
   3.6 fF); ODD's rise to VDDL/2 after CKI went from 0.96 to 1.21 ns and the NOR latch's from 0.49
   to 0.60 ns. Schematic tries at ss_cold (runs not kept): NOR gates doubled 2.00 ns, latch NMOS
   doubled 1.93 ns, input pair at W 12 um L 0.4 um 1.38 ns, at W 6 um L 0.4 um 1.48 ns. Fix: the
   pair at L 0.4 um with the same fingers (twice the current at half the gate area; pair sigma
   1.4 to 2.0 mV, inside the 2.5 mV budget): 0.92 / 1.79 / 0.61 ns drawn at tt / ss_cold / ff_hot
   (signoff/comparator.toml).
46. **The threshold rose 9 to 13 mV with the detector drawn.** thr without mismatch read 510.5 /
   499.5 / 521.5 mV at tt / ss_cold / ff_hot on the extracted detector and comparator, against the
   schematic's 497.5 / 490.5 / 508.5 mV (runs not kept). The extracted comparator alone moved
   nothing (497.5 mV at tt), so it is the detector's wiring, mostly on the base and hold nodes
   (the architecture expected about +7 mV). Fix: the ladder re-centred on the extracted netlist,
   7 of 41 unit segments in the top leg instead of 7 of 40 (one unit moves the trip about 13 mV):
   497.5 / 489.5 / 509.5 mV.
47. **thr on the extracted blocks took 58 s a run, 7,000 s for the row's 120.** Cause: the
   detector's 411 extracted coupling capacitors fill the matrix (factor time) and the loads grow
   by about a third; the schematic's ladder of 40 unit resistors had already taken it from about
   20 s to 28 s. Fix: KLU as ngspice's linear solver for every bench (29 s against 53 s with the
   same threshold) and a seven-bit search over 436-563 mV, which holds the row's limits (256 ns a
   run instead of 306).
48. **The first detector configuration failed both its rows** ("comparator has no layout yet"):
   its benches load DET and REF with the comparator, which it listed with no layout. Fix: the
   drawn comparator is listed there too, so the detector's rows run on both extracted netlists.
49. **A flat extracted detector leaves detbias no point to break the bias loop**, so its two rows
   could only run on schematic halves. Fix: the detector is drawn as two cells, detector_hold and
   detector_bias, which the detector cell places and joins at VBN; each half is DRC clean and
   matches its own subcircuit, and detbias breaks the loop between them (phase margin 64.6 /
   65.8 / 59.3 deg against the schematic's 65.5 / 66.8 / 60.2 deg). The halves share the sink
   row's VSS bus, p-taps and VSS line, and the side ring is cut at the VSS line so their contact
   rows cannot overlap.
50. **detbias found no operating point at ss_cold after the comparator's pair went to L 0.4 um.**
   With CLK parked high the tail switch is off and only leakage sets the tail node TS, and with
   both comparators' tails free gmin and source stepping failed at -40 C. Fix: a nodeset of 0.4 V
   on each TS (about 0.39 V is where it settles).
51. **The buffer's first LVS failed on its estimated wire loads**, ideal capacitors that the
   layout cannot have. Fix: removed once drawn (its extraction carries 8.7 fF on OUTP and OUTN
   against the 20 fF estimate). Its first layout crossed VCC over OUTN alone, so the two outputs
   saw different wiring; a mirror spur over OUTP evens them.
52. **Junction areas in the schematic do not move the buffer's figures** (R26). The kit's lv MOS
   model computes the source and drain areas itself when they are given as zero, so the buffer's
   schematic gave the same out_vpk and ring with and without them. The areas are written in
   anyway, as in every other block.
53. **The planted fault without the start-up leak stopped being caught once the detector was
   drawn.** Patched into the schematic alone, it no longer reached the extracted netlist that the
   row simulates; the patch now takes the leak out of the drawing too, and the fault's build
   redraws the detector. On the extracted netlists ngspice then found no operating point at tt and
   ff_hot (gmin stepping, source stepping and the transient operating point all failed: a crash,
   no catch), although each of detbias's two copies alone converged. Without the leak each copy has
   a zero-current state beside the working one. Fix, in the bench only: nodesets on the followers'
   bases and the ladder tap, one copy powered in each analysis (parameters ona and onb), and
   3 Mohm from VCC into the broken copy's VBN, which that copy needs for its operating point
   without the leak. The fault is then caught at every corner (start_pct 0.022 / 0.0013 / 0.60 % at
   tt / ss_cold / ff_hot, the faults check on a configuration of detbias alone; runs not kept). The
   3 Mohm lowers pm_deg at tt from 64.6 to 64.0 deg (1 Mohm: 62.7 deg; runs not kept).
54. **KLU and Sparse each fail an operating point that the other finds.** With KLU for every bench
   (note 47) the CI run's model bench stopped at ss_cold: the oscillator's operating point at code
   16 did not converge and ngspice's transient fallback left the varactor gates at 0.477 V (the
   bench's guard, note 40). The same deck finds it with Sparse, while detbias with the planted
   fault finds its operating point with KLU and not with Sparse (note 53), and ngspice's .noise does
   not run with KLU at all. Fix: KLU stays the configuration's solver, and the decks that need
   Sparse say so (pn's .noise deck, the model bench's transistor runs): model_agreement 1.30 / 2.21
   / 2.57 % (CI run of bc621d4).
55. **The drawn blocks cost CI about 2,100 s of CPU in the spec check** (5784 s in the CI run of
   3226ffb, 7858 s in the CI run of bc621d4, doc/records/ci.txt; thr 2365 to 3511 s, top 1218 to
   1419 s, pn 1105 to 1412 s), past the 1,800 s that this step may add with its faults and new
   configurations. Two cuts of thr were tried on 32 mismatch runs (8 samples at each supply end,
   runs not kept) and dropped, because each moved the threshold: a 20 ps step limit (22 of 32
   moved, by up to 6 mV) and a first decision after 2 cycles instead of 3 (8 of 32 moved, by up to
   4 mV). The overrun is in signoff/pending (ci_cpu_share).

## Lines sized for their currents (R38)

56. **The first drawings carried up to 5 to 8 mA/um** (design review R38): the core's collector
   feeds were 1.0 um of Metal3 and Metal4 for 4.3 mA, the DAC's VSS trunk 1.0 um of Metal3 for
   the whole 9.9 mA of its pin, the buffer's VCC bus 0.6 um for 2.05 mA, and several Metal1 strips
   ran over 1 mA/um. The blocks were drawn for their capacitance, and neither the extraction
   (capacitance only) nor any row can see a current density. Fix: every line over 0.1 mA redrawn
   for code 31 at ff_hot with about 15 % to spare, listed in its layout script and measured on the
   GDS by layout/currents.py, which `make test` runs (123 lines, record line_currents).
57. **The core's collectors took their DC through the crossing.** The CP and CN pins sat on the
   crossing buses, so the collectors' DC ran along the 1.0 um lines that also feed the opposite
   CB. Fix: each collector has its own 2.8 um Metal3 feed from its pin to its pad (the two feeds
   mirror images, CP now on Metal3 like CN), and the crossing carries only the taps' displacement
   current. CP and CN gained 1.39 and 1.30 fF (signoff extract of the core, a run not kept; the
   core's whole wiring went from 100.7 to 104.9 fF, CI run of 4890deb).
58. **The DAC's TAIL gained 47 fF in the first redraw** (93 to 140 fF, signoff extract of the
   DAC, runs not kept): a Metal2 plus Metal3 trunk 3 um wide, 1.7 um TAIL buses and drain strips widened on both
   sides. TAIL is the core's emitter node, so its capacitance matters. Fix: the trunk on Metal3 to
   Metal5 at 2 um each, TAIL buses at 1.2 um, the source strips widened outwards only: 127 fF (the
   DAC's whole wiring 403 to 457 fF, CI run of 4890deb).
59. **The DAC's TAIL drop rose to 16 mV once Metal2 left the trunk**, because each row's bus
   then reached the trunk through only eight Via2 cuts (layout/irdrop.py on that draft, not kept). Fix: a 4 um Metal2 pad
   under the trunk at each row, so that 32 cuts a level fit: 12.9 mV at code 31 (record irdrop).
60. **A Metal2 notch of 0.11 um (DRC M2.b)** appeared between the two Via2 pads of the DAC's VSS
   gate track on the wider trunk. Fix: a Metal2 patch across both pads.
61. **The DAC's planted fault stopped applying** when the strips' widening went into the lines
   that the patch names as its context. Fix: the widening moved below the gate riser, and the patch
   applies as it is.
62. **The DAC's compensation PMOS has room for four drain cuts**, too few for the whole VCC
   current. Its branch takes about a quarter of it (0.23 of 0.99 mA at tt, ip/taildac.sp), so its
   lines are declared at 30 % of the DAC's VCC current and the reference's at 80 %.
63. **The buffer's VSS had nowhere to run on Metal2**: each follower's emitter climbs on Metal2
   through its sink to the drain bus, and the output and VCC columns close the edges on Metal2 and
   Metal3. Fix: a 1.7 um VSS bus on Metal4, fed from each source strip by a Via1 to Via3 stack,
   with a pin at each end. The substrate ring and tap strip join VSS once, on the axis, so that no
   Metal1 loop runs beside the bus with a share of its current.
64. **The buffer's sink sources could not simply be widened**: below the active a 0.16 um neck
   beside the drain strips stayed the narrowest point (1.9 mA/um). Fix: the source current leaves
   upward through 0.64 um pads, and the drain bus moved down 0.5 um to make room. The outputs gained
   about 1.4 fF each (OUTP 8.68 to 10.09 fF, signoff extract of the buffer, a run not kept).
65. **The current table's first run found no limit for any layer.** The technology LEF opens with
   a property definition, `LAYER contactLimit INTEGER ;`, which the reader took for the start of a
   layer section that never ended. Fix: only a two-word LAYER statement opens a section; the test
   LEF carries the same line.
66. **The tune bench found no operating point at ss_cold on the redrawn blocks** (CI run of
   2ecbebf: every point's varactor gates started at 0.45 to 0.49 V, so the tuning row had no value
   there and the bank fault could catch nothing). KLU reported a singular matrix at the detector's
   REF and at a DAC driver's output, and gmin and source stepping failed; ngspice's transient
   fallback then left the gates charged. Sparse finds the operating point, with the gates at VSS,
   but took 356 s against about 150 s. Raising the iteration and stepping limits made it worse
   (the transient fallback failed too). Fix: `.option rshunt=1e12` in the tune deck, 1 pA/V from
   each node to ground, which KLU then solves: the same 20 frequencies as Sparse at ss_cold to
   the fourth digit (2.4214 GHz at bank 0, VTUNE 0.2 V; runs not kept), in 151 s.
