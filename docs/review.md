# sintap — design review table

The design review of the plan (findings R1–R15; the design review document of the plan, its
table) names for each finding the test that must show it fixed. This table says, for each, the
bench, row or test that shows it here, its latest figure and the run that made it, or why not yet.
All figures are schematic (nothing is drawn yet). "tt" is 1.5 V / 1.2 V / 27 C; "ss_cold"
1.4 V / 1.08 V / -40 C with passives and HBT at wcs; "ff_hot" 1.6 V / 1.32 V / 85 C at bcs.
Runs, all of 2026-12-24: "signoff run" is `signoff run signoff/sintap.toml`; "sim X" is
`signoff sim signoff/sintap.toml X` at the corners named; "stand-in" is `bash
benches/ffhot_standin.sh` (ff_hot on a shadow of the kit with its varactor well diode mended;
design notes 13), which is not a sign-off.

| id | what must show it | where here | latest figure (run) | status |
|---|---|---|---|---|
| R1 | thr at tt without mismatch near 500 mV; detector trip against vhat at -40, 27, 85 C | thr row; detector bench | thr 499.5 mV at tt, nominal (sim thr, --samples 0); detector trip 490.5 / 503.7 / 514.4 mV at -40 / 27 / 85 C, tt process (sim detector) | shown |
| R2 | taildac bench: steps 16->8, 16->24, 24->20, 14->13 settle to 1 % in <= 5 ns, driven by kit cells | taildac bench (benches/taildac.sp) | tt 2.6 / 7.8 / 3.4 / 5.9 ns; ss_cold 16.7 / 16.3 / 19.1 / 24.0 ns; ff_hot 1.9 / 2.0 / 2.7 / 2.8 ns (sim taildac) | **missed** at tt and ss_cold; causes and planned fix in design notes 11 (signoff/pending: taildac_r2) |
| R3 | tank bench: common-mode impedance at the collectors <= 20 ohm at 2f0, every bank; top prints the 2f0 common mode | tank bench; top's vcm_2f0_mv | zcm at 2f0 worst 10.5 ohm tt, 10.2 ohm ss_cold (sim tank); top vcm_2f0 4.0 mV tt and ss_cold (signoff run), 4.1 mV ff_hot (stand-in) | shown at tt and ss_cold; the tank bench at ff_hot can't run on the kit as installed |
| R4 | thr bench as written; top's calibrated amplitude against thr's threshold at tt | thr bench; top | thr 482.5-521.5 mV over 120 runs (signoff run); top tt lands on code 13 at 0.564 V with code 12 below the threshold (sim top) | thr as written; its 2f0 common-mode level (kcm 0.1) is a placeholder against the 4.0 mV (0.7 %) that top measures (signoff/pending: thr_cm_level) |
| R5 | detector bench: ripple_mv and settling after a 250 mV drop | detector bench | slew 21.8 / 12.9 / 35.1 mV/ns, hold ripple 4.0 / 2.9 / 6.7 mV at tt / ss_cold / ff_hot (sim detector) | met at tt only (signoff/pending: detector_r5) |
| R6 | sar bench cases: DEC stuck 0, stuck 1, toggling; a recorded top run with VCC ramping after EN | sar bench (tests/sar/tb_sar_cal.sv) | 0 misses in 130 cases (signoff run) | cases shown; the VCC-ramp top run is not recorded yet (signoff/pending: top_vcc_ramp) |
| R7 | sar bench: EN swept +-1 ns around a CLK edge; top: first decision at code 16 right at every corner | sar bench; top's "sar decision" lines | EN sweep cases pass (signoff run); first decision at code 16: DEC 1 at tt (sim top), DEC 0 at ss_cold (CI's signoff run of a73a4dc; then 24, 20, 18, 19), DEC 1 at ff_hot (stand-in) | shown at tt and ss_cold; ff_hot on the stand-in kit only |
| R8 | each bench's run time in the datasheet's run record; whole CI time | datasheet, run record | top 8 min 17 s (budget 8), pn 8 min 55 s (budget 8), startup 53 s, tune 3 min 12 s, thr ~5 min for 120 runs on 8 cores; spec check 17 min 19 s | top and pn over budget (signoff/pending: top_budget) |
| R9 | detector bench: threshold with 0 and 1 kohm VREF source | detector bench | shift -1.95 / -1.32 / -3.01 mV at tt / ss_cold / ff_hot (sim detector) | shown |
| R10 | thr row (30 samples x 4 supply points) and its spread in the datasheet | thr row | 482.5-521.5 mV over 120 runs (signoff run); datasheet plot | met on schematic |
| R11 | detector bench at ss_cold: REF level and sink Vds | detector bench | REF 0.412 V, least sink Vds 0.199 V at ss_cold (sim detector) | shown |
| R12 | leeson rows; pn bench prints each term; sintap/pnoise.py tests | leeson rows; pn bench; sintap/tests/test_pnoise.py | leeson -127.02 dBc/Hz, 6.02 dB (signoff run); pn -117.1 / -117.6 dBc/Hz tt / ss_cold (sim pn), -116.5 ff_hot (stand-in), each with its terms | estimator shown; pn is an estimate, and says so |
| R13 | sar bench cycle count; top: cal_cycles <= 8 and amp_v at every corner | sar bench; top | sar bench: 0 misses; top cal_cycles 7 at tt and ss_cold (signoff run) and ff_hot (stand-in); amp_v 0.564 / 0.540 / 0.593 V | shown; ff_hot on the stand-in kit only |
| R14 | tune row with f_lo and f_hi margins printed, extracted once drawn | tune row (post: sintap.measure coverage) | 2.200-2.698 GHz tt, 2.128-2.618 ss_cold (signoff run), 2.282-2.774 ff_hot (stand-in); 100 % covered at each | shown on schematic; not extracted (nothing drawn) |
| R15 | taildac bench: full scale and LSB at each corner; top's code at each corner | taildac bench; top | LSB 0.142 / 0.228 / 0.309 mA, full scale 4.44 / 6.56 / 9.00 mA at ss_cold / tt / ff_hot (sim taildac); code 19 ss_cold, 13 tt (signoff run), 10 ff_hot (stand-in) | threshold by code <= 27 at ss_cold shown; LSB in mV at ff_hot not measured (signoff/pending: taildac_r15) |
