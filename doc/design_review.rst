sintap design review
====================

Each finding of the design reviews, with the case that failed, how much it mattered, what was done
about it, and the bench, row or record that shows the fix here, with its latest figure. The reviews
were of the plan (R1 to R15), of the first whole circuit (R16), of the drawn core and tail DAC
(R17 to R19), of the later work (R20 to R25), of the model, the flow and the whole specification
standing (R26 to R31), and of the drawn detector, comparator and buffer (R38 so far; R39 to R44 and
the plan's R45 to R49 come with the tank and the macro).

Severity: *high* means a row of the specification fails or would fail, *medium* means a row's
margin or the evidence for it is lost, and *low* means the documentation or the project's process is
wrong while the circuit is not.

Runs: "CI run" is ``signoff run`` on each configuration inside ``.ci/run`` on a clean clone, as
doc/records/ci.txt names it; "record NAME" is doc/records/NAME.txt, which names its command and
commit; "sim X" is ``signoff sim signoff/sintap.toml X`` at the corners named. tt is 1.5 V / 1.2 V /
27 C, ss_cold 1.4 V / 1.08 V / -40 C with passives and HBT at wcs, ff_hot 1.6 V / 1.32 V / 85 C at bcs.
Unless a figure says otherwise, the core, tail DAC, detector, comparator and buffer are extracted
and the tank and inductor are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 24 32

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - R1
     - The plan's threshold left out the peak detector's averaging: followers that conduct only at
       the peaks trip at nf·VT·ln(2·I0(v/(nf·VT))), so a 250 mV ladder trips at 574 mV
       differential at tt.
     - high
     - Ladder difference about 0.215 V for 0.25 V a side; the relation in the detector's netlist
       and in the model.
     - thr without mismatch at tt near 500 mV (record thr_nominal); detector bench trip at -40, 27
       and 85 C, 490.7 / 501.2 / 511.0 mV (record blocks, extracted).
   * - R2
     - Switching eight grounded DAC units onto the bias line (16 to 24) dropped it by 0.19 V, the
       tail collapsed for about 6 ns and the code landed high.
     - high
     - A stiff bias line (reference of 1 mA or more, reservoir cap) and transmission-gate switches.
     - Row settling of signoff/taildac.toml: the SAR's steps settle to 1 % in 2.85 / 3.49 / 2.57 ns
       at tt / ss_cold / ff_hot (CI run, extracted).
   * - R3
     - Uncoupled inductor halves put the common-mode resonance across 2f0; the tail's 2f0 current
       then lifts both collectors by 0.1 V or more.
     - high
     - Coupled halves (K = 0.6), small emitter-node capacitance.
     - tank bench: common-mode impedance at 2f0 at most 10.66 ohm over the banks (record blocks);
       top prints the 2f0 common mode, 1.75 to 2.90 mV (record top_corners).
   * - R4
     - A purely differential sine in the threshold bench hides the 2f0 common mode, and 2.44 GHz
       = 61 x 40 MHz samples the ripple at one phase.
     - medium
     - thr drives the tank's own single-ended waveforms through the tank's impedance, with the
       carrier's phase against CLK drawn from the seed.
     - thr bench as written; thr against the closed loop (R16).
   * - R5
     - Two followers on one hold cap: 5.3 mV of 2f0 ripple, which adds about 5 mV to the
       threshold at a random phase.
     - medium
     - Slew of 21 mV/ns or more with ripple of 4.5 mV or less, then matched 1 ns RC filters.
     - Rows slew and ripple of signoff/detector.toml on the drawn detector (CI run, extracted);
       slew 23.0 / 22.2 / 24.3 mV/ns and hold ripple 3.70 / 3.69 / 3.81 mV at tt / ss_cold /
       ff_hot. At two crossing corners it misses, 4.66 mV at ss_bcs and 18.82 mV/ns at ff_wcs
       (record crossings, drawn blocks extracted, commit d4e33d4); open in signoff/pending.
   * - R6
     - SAR end states: no passing code gave code 31 with Vbc near 0.6 V, a stuck DEC a dead tank
       with DONE, and 31 + 1 wrapped to 0.
     - high
     - FAIL with the code parked at 16 when no code passes or the lowest is 4 or under; 6-bit
       arithmetic.
     - sar bench cases (CI run, 0 misses). The top run with VCC ramping after EN still
       miscalibrates (record top_ramp, commit d4e33d4: 5 of 6 runs miss, one of them a run that stopped
       at 30 ns); open in signoff/pending, with the power-up
       condition in its place.
   * - R7
     - An asynchronous EN release let the flops leave reset on different edges, and an 8-cycle wait
       left nothing for the detector to settle.
     - high
     - Two-flop synchroniser, a 10-cycle wait from the synchronised release.
     - sar bench with EN swept around a CLK edge (CI run); top's first decision at code 16 is right
       at every corner (record top_corners).
   * - R8
     - No simulation budget: the threshold search alone was 35 to 140 CPU minutes.
     - medium
     - A budget for each bench, the threshold found by a bench-side search inside one transient.
     - The datasheet's run record: each bench's CPU time and CI's wall time, 1773 s on 8 cores
       (doc/records/ci.txt); the CPU time is past this step's share (signoff/pending).
   * - R9
     - A 20 kohm ladder on VREF's 1 kohm source moved the threshold by 24 mV.
     - medium
     - Ladder of 150 kohm or more, in rhigh.
     - detector bench: -1.92 / -1.32 / -2.93 mV from 1 kohm of VREF source (record blocks,
       extracted).
   * - R10
     - npn13G2 mismatch is 10 % of area per instance whatever Nx; with one device a side the
       threshold stack reached 45 to 49 mV of the 45 mV.
     - high
     - Four separately drawn followers a side and in the replica; a budget of 36 mV.
     - Row threshold (30 samples at each of four supply ends): 477.5-518.5 mV over 120 runs on the
       extracted detector and comparator (CI run; the schematic gave 478.5-529.5 mV); 200 samples
       at nominal supplies 477.5-521.5 mV, sigma 8.9 mV (record thr_200).
   * - R11
     - A ladder on 1.00 V put REF at 0.17 V cold, where no NMOS-input comparator works.
     - high
     - VREF 1.20 V, PMOS-input StrongARM, weak-inversion sinks.
     - Least sink Vds 0.197 V at ss_cold (record blocks, extracted); REF 0.387 V in top at
       ss_cold (record top_corners).
   * - R12
     - The plan's phase noise used an expression 3 dB worse than the specification's and left
       out the varactor bias's FM noise and the tail.
     - medium
     - Leeson with F = 1 + A_T (tapping paper, eq. 15), the FM term from .noise, a tail term.
     - leeson rows (known answer -127.02 dBc/Hz, 6.02 dB); pn prints each term (record
       pn_terms).
   * - R13
     - Half a clock was too short for the DAC, tank and detector together after the large steps.
     - high
     - Decisions wait 1, 2, 2, 1, 1 cycles; the code loads on cycle 8.
     - sar bench cycle count; top's cal_cycles 7 at every corner (CI run).
   * - R14
     - A capacitance ratio of 1.4 left 0.5 % of coverage margin before wiring and temperature.
     - high
     - Ratio 1.45 or more, overlap 25 % or more, centred on the varactor C at the calibrated swing.
     - Row tuning with its ends printed: 2.196-2.694 / 2.122-2.610 / 2.277-2.772 GHz, 100 % at
       each corner (CI run).
   * - R15
     - A reference from the supply spread the tail by x0.73 to x1.33: an LSB of 67 mV at ff_hot.
     - medium
     - Reference off VCC, LSB of 60 mV or less at ff_hot, threshold reached by code 27 or under
       at ss_cold.
     - taildac bench; top's codes 13 / 19 / 10 at tt / ss_cold / ff_hot and the LSB in amplitude at
       ff_hot, 57.4 mV (codes 9 to 10, CI run's "sar decision" lines).
   * - R16
     - thr drove a placeholder 2f0 common mode of 10 %; the closed loop makes 1.4 %, so thr read
       537.5 mV at tt against the loop's 500 mV.
     - high
     - thr's common mode is the closed loop's at each corner; the ladder re-centred.
     - record thr_agree: thr without mismatch against the closed loop within 10 mV at each corner,
       497.5 / 489.5 / 509.5 mV against 495.6 / 486.7 / 503.0 mV, -1.9 / -2.8 / -6.5 mV at tt /
       ss_cold / ff_hot (records thr_nominal, top_corners; drawn blocks extracted, commit d4e33d4).
   * - R17
     - The detector's sink bias is a self-biased feedback loop, with no row for its stability or
       its start-up.
     - medium
     - Rows bias_stability (45 deg or more) and bias_startup (95 to 105 %) on bench detbias.
     - 64.0 / 65.0 / 58.8 deg and 100 % at tt / ss_cold / ff_hot (CI run, the loop broken between the
       detector's drawn halves, extracted); the planted fault without the start-up leak is caught.
   * - R18
     - Comments and documents quoted figures from scratch runs that no clone has.
     - low
     - A figure names a bench or a committed record, or goes.
     - A search of ip/, benches/ and doc/ for scratch-run folders finds none.
   * - R19
     - The power-up wait of 30 us was calculated and never simulated.
     - medium
     - A deck of the tank's gate network with VCC ramping, at every corner.
     - record powerup: within 5 mV 35.8 / 56.0 / 21.6 us after VCC reaches 1.4 V; the datasheet's
       condition is 80 us.
   * - R20
     - Band select runs at code 16, where the tank swings 0.295 V differential at ss_cold in bank
       11, so a prescaler sized for the calibrated swing free-runs.
     - high
     - The prescaler divides from 0.12 V single-ended at every corner.
     - Not built yet: later work (automatic band select).
   * - R21
     - An 8-bit target word and a count with one count of asynchrony give 111 to 153 of 966
       targets a bank that cannot reach them.
     - high
     - A 9-bit target, a window on prescaled edges, and the rule and hold voltage chosen with the
       error counted.
     - Not built yet: later work (automatic band select).
   * - R22
     - After a VTUNE step before EN the varactor gates recover through 486 kohm for tens of us,
       and the tank is 16 to 20 MHz high 1.2 us later.
     - high
     - A fast-settle switch beside each gate resistor while EN is low.
     - Not built yet: later work (the tank drawn).
   * - R23
     - The macro's LVS cannot match a netlist that holds the ideal inductor, and Magic cannot
       extract the varicaps.
     - medium
     - The macro's netlist without the inductor; the macro's own extracted netlist.
     - Not built yet: later work (the macro assembled).
   * - R24
     - A whole-circuit run through band select takes about 19 minutes at tt and would take CI to
       about 42 minutes.
     - medium
     - CI runs it at tt only, up to the SAR's first trial.
     - Not built yet: later work (automatic band select).
   * - R25
     - AUTO dropped after a calibration changes the bank under a calibrated code.
     - high
     - AUTO and the bank sampled at the synchronised EN release and held until EN falls.
     - Not built yet: later work (automatic band select).
   * - R26
     - The buffer's sink and reference MOS had no junction areas, so its schematic left out their
       drain junctions on OUTP and OUTN.
     - medium
     - Junction areas on every MOS of the buffer; then drawn and extracted.
     - ip/buffer.sp; the buffer's extracted netlist in every row (CI run) and its own row out_vpk,
       0.394 / 0.392 / 0.395 V at tt / ss_cold / ff_hot (CI run, signoff/buffer.toml). The kit's
       lv MOS model fills in zero junction areas itself, so the schematic's figures did not move
       (design notes 52).
   * - R27
     - The review table and documents were kept under another name and folder than the
       specification's.
     - low
     - This table, and the documents under doc/.
     - This file.
   * - R28
     - Labels said less than what runs: top printed "schematic" while the core and DAC were
       extracted, and the macro's netlist named the SAR's RTL where its gate netlist runs.
     - low
     - Each bench's printed label and the macro netlist's head say what is simulated.
     - top's "figures:" line and ip/sintap.sp's head.
   * - R29
     - Records were made from trees with uncommitted changes, so no commit reproduces them.
     - low
     - Records remade from commits; the record script refuses a tree that differs from its commit.
     - benches/record.sh; the heads of records thr_200, crossings, top_mc, top_ramp, thr_nominal,
       top_corners and spurs, each made at commit d4e33d4 from a clean tree.
   * - R30
     - After DONE the comparator still fired at every CLK edge beside the tank: sidebands of
       -71 dBc at +-40 MHz and -66 dBc at +-80 MHz at tt.
     - medium
     - The comparator is held in reset once DONE rises (CLK or DONE through a kit or2 in the
       block); the logic's clock gating comes with band select.
     - record spurs (tt, 900 ns, the last 300 ns after DONE): -79.8 / -79.2 dBc at -40 / +40 MHz
       and -72.4 / -71.8 dBc at -80 / +80 MHz held in reset, against -71.3 / -70.8 and -70.1 /
       -69.5 dBc clocked on; row held_after_done of signoff/comparator.toml (no evaluation after
       DONE at any corner, CI run). What remains at +-80 MHz comes with the logic's own clock.
   * - R31
     - gdstk is not part of a fresh Python, and neither of the README's two commands installed it.
     - low
     - ``make py-deps`` installs the imported packages where missing; ``make all`` and
       ``.ci/run`` use it.
     - record fresh_venv (make fresh-venv): ``make top`` in a clean clone of d6759da from a new
       virtual environment without NumPy or gdstk installs them and ends with the top run at tt.
   * - R38
     - Wiring was drawn without its current. At code 31, ff_hot (8.6 mA of tail) the core's
       collector feeds (1.0 um, Metal3 and Metal4) carried 4.3 mA/um against the kit's 2, the
       DAC's VSS trunk (1.0 um of Metal3, the whole pin) 5 to 8 mA/um with 51 mV along it,
       skewing bit 2 by +7.1 % and bit 4 by +3.4 % against the reference diode (record irdrop,
       the drawing before R38), its TAIL trunk 4.3 mA/um, its VCC strip
       (0.3 um Metal1) 2.3 mA/um, the units' drain strips 1.24 mA/um on Metal1, the core's emitter
       join 2.8 mA/um, the buffer's VCC bus 2.6 to 3.4 mA/um and its all-Metal1 VSS 1.3 to 1.7
       mA/um. A capacitance-only extraction shows none of it.
     - medium
     - Every line over 0.1 mA redrawn for code 31 at ff_hot with about 15 % to spare: the core's
       collectors on feeds of their own (2.8 um Metal3), the emitter joins strapped on Metal3,
       TAIL 5.2 um; the DAC's VSS trunk on Metal3 and Metal4 (3 um each) with its pin at
       mid-height, TAIL on Metal3 to Metal5, wider strips and buses, more cuts; the buffer's VCC
       1.4 um with a pin at each end, its VSS a Metal4 bus. Each layout script lists its heavy
       lines, and layout/currents.py measures them on the GDS against the kit's DC limits. The
       DAC's IR drop is computed from its drawing by layout/irdrop.py (design notes 56 to 65).
     - ``make test`` (sintap/tests/test_line_currents.py: every listed line within its limit,
       123 lines, the largest 1.66 mA/um on the core's TAIL, and the datasheet's table equal to
       the drawing's); the datasheet's line table with currents from record line_currents
       (9.87 mA out of the DAC's VSS at ff_hot); record irdrop: the largest VSS rise 51.3 to
       12.0 mV and the bits' spread against the reference diode from +7.1 % (bit 2) to at most
       -1.5 % at code 31; the blocks' own configurations (CI run).
