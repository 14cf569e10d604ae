# sintap — design review table

The design review of the plan (findings R1–R15; the design review document of the plan, its
table) and the reviews of the first whole circuit (R16, the threshold bench's stimulus) and of the
drawn core and tail DAC (R17–R19) name for each finding the
test that must show it fixed. This table says, for each, the bench, row or test that shows it here,
its latest figure and the run that made it, or why not yet.

The kit is ihp-sg13g2 as installed, with the varactor well-diode correction of IHP-Open-PDK pull
request 1102. "tt" is 1.5 V / 1.2 V / 27 C; "ss_cold" 1.4 V / 1.08 V / -40 C with passives and
HBT at wcs; "ff_hot" 1.6 V / 1.32 V / 85 C at bcs. Runs: "CI run" is `signoff run
signoff/sintap.toml` inside `.ci/run` on a clean clone of commit 3226ffb (2026-12-25,
docs/records/ci.txt; core and tail DAC extracted, other blocks schematic); "taildac run" and "core
run" are `signoff run signoff/taildac.toml` and `signoff/core.toml` in the same CI run (the drawn
block alone, extracted); "sim X" is `signoff sim signoff/sintap.toml X` at the corners named;
"record NAME" is docs/records/NAME.txt, which names its command and commit.

| id | what must show it | where here | latest figure (run) | status |
|---|---|---|---|---|
| R1 | thr at tt without mismatch near 500 mV; detector trip against vhat at -40, 27, 85 C | thr bench; detector bench | thr 498.5 mV at tt without mismatch (record thr_nominal, schematic); detector trip 490.6 / 500.8 / 510.6 mV at -40 / 27 / 85 C, tt process (record blocks, schematic) | shown |
| R2 | taildac bench: steps 16->8, 16->24, 24->20, 14->13 settle to 1 % in <= 5 ns, driven by kit cells | taildac_x row (signoff/taildac.toml) | worst 2.85 / 3.49 / 2.57 ns at tt / ss_cold / ff_hot (taildac run, extracted) | met at every corner, extracted |
| R3 | tank bench: common-mode impedance at the collectors <= 20 ohm at 2f0, every bank; top prints the 2f0 common mode | tank bench; top's vcm_2f0_mv | zcm at 2f0 worst 10.30 / 9.99 / 10.62 ohm with the blocks' own netlists as loads (record blocks: tank schematic, core and DAC extracted, design notes 30); top vcm_2f0 2.92 / 1.85 / 2.98 mV (record top_corners) | shown at every corner |
| R4 | thr bench as written; top's calibrated amplitude against thr's threshold at tt | thr bench; top | thr drives the detector with the tank's single-ended waveforms, the 2f0 common mode at the level and phase that top measures at each corner, carrier phase against CLK from the sample's seed; top's closed-loop threshold within 1.3 mV of thr's at tt (record thr_agree) | shown |
| R5 | detector bench: ripple_mv and settling after a 250 mV drop | detector bench | slew 24.15 / 23.17 / 25.72 mV/ns, hold ripple 3.80 / 3.79 / 3.95 mV, settling 9.5 / 9.9 / 9.0 ns at tt / ss_cold / ff_hot (record blocks, schematic, with the 18 pF bias compensation of design notes 33); at the crossings ripple 4.82 mV at ss_bcs, slew 19.66 mV/ns at ff_wcs (record crossings, commit 6aca0af, with the 18 pF compensation); the whole circuit still calibrates at all four crossings (record crossings_top) | met at every corner; **missed at two crossings** (design notes 32; signoff/pending: crossings) |
| R6 | sar bench cases: DEC stuck 0, stuck 1, toggling; a recorded top run with VCC ramping after EN | sar bench; record top_ramp (make top-ramp) | sar bench 0 misses (CI run); VCC ramping from 0 over 150 / 300 ns after EN: 5 of 6 runs miss (record top_ramp, commit 5dfe2d3: tt code 12 at 0.364 V and code 8 at 0.168 V; ss_cold 150 ns code 8 with the tank dead and no FAIL, 300 ns FAIL at code 16; ff_hot 300 ns code 8 at 0.313 V); ff_hot 150 ns code 12, 0.532 V | cases shown; the ramp is a **miss**: it pumps the varactor gates and the detector's bases (design notes 31); instead the power-up condition, shown by simulation (R19) (signoff/pending: top_vcc_ramp) |
| R7 | sar bench: EN swept +-1 ns around a CLK edge; top: first decision at code 16 right at every corner | sar bench; top's "sar decision" lines | EN sweep cases pass (CI run); first decision at code 16: DEC 1 at 653 mV tt, DEC 0 at 425 mV ss_cold, DEC 1 at 784 mV ff_hot (record top_corners), each right against that corner's threshold | shown |
| R8 | each bench's run time in the datasheet's run record; whole CI time | datasheet, run record; .ci/run prints each bench's CPU time (sintap.runtimes) and the build's and the flow's wall time | one run a corner in the CI run: top 6 min 14 s / 6 min 57 s / 7 min 06 s, pn 5 min 39 s / 6 min 18 s / 6 min 27 s, tune <= 3 min 40 s, model <= 2 min 01 s, startup <= 58 s, detbias 3 s, flow bench 1 s; build 99 s (the OpenROAD flow 46 s); spec check 15 min 25 s, faults 5 min 22 s; CI 23 min 19 s (1399 s) on 8 cores; the spec runs' CPU time 5784 s, >= 48 min on 2 cores (docs/records/ci.txt) | met in the CI run of 3226ffb; earlier runs on this machine took top 8 min 03 s alone and 9 min 31 s in a signoff run (design notes 26, 28), so the margin depends on the machine's load; the SAR's gate netlist as transistors would take top 42.5 min (design notes 41), so top runs it in d_cosim |
| R9 | detector bench: threshold with 0 and 1 kohm VREF source | detector bench | shift -1.97 / -1.35 / -3.01 mV at tt / ss_cold / ff_hot (record blocks, schematic) | shown |
| R10 | thr row (30 samples x 4 supply points) and its spread in the datasheet | thr row | 478.5-529.5 mV over 120 runs (CI run, schematic); 200 samples at nominal supplies 478.5-526.5 mV, sigma 8.8 mV (record thr_200); datasheet plot | met |
| R11 | detector bench at ss_cold: REF level and sink Vds | detector bench; top | least sink Vds 0.192 V at ss_cold (record blocks, schematic); REF 0.390 V in top at ss_cold after calibration (record top_corners) | shown |
| R12 | leeson rows; pn bench prints each term; sintap/pnoise.py tests | leeson rows; pn bench; sintap/tests/test_pnoise.py | leeson -127.02 dBc/Hz, 6.02 dB (CI run); pn -116.41 / -117.33 / -115.96 dBc/Hz at tt / ss_cold / ff_hot, each with its terms (record pn_terms; core and DAC extracted) | estimator shown; pn is an estimate, and says so |
| R13 | sar bench cycle count; top: cal_cycles <= 8 and amp_v at every corner | sar bench; top | cal_cycles 7 at every corner; amp_v 0.520 / 0.517 / 0.547 V at tt / ss_cold / ff_hot (CI run) | shown |
| R14 | tune row with f_lo and f_hi margins printed, extracted once drawn | tune row (post: sintap.measure coverage) | 2.202-2.704 GHz tt, 2.127-2.619 ss_cold, 2.282-2.782 ff_hot, 100 % covered at each (CI run, core and DAC extracted; the 2.061 GHz quoted before at ss_cold was a run whose operating point had not converged, design notes 40) | shown |
| R15 | taildac bench: full scale and LSB at each corner; top's code at each corner | taildac bench; top | LSB 0.207 / 0.144 / 0.278 mA at tt / ss_cold / ff_hot (sim taildac, extracted); top's codes 13 / 19 / 10; LSB in amplitude at ff_hot 57.3 mV (codes 9 -> 10, 489.9 -> 547.2 mV, record top_corners); threshold reached by code 19 <= 27 at ss_cold | shown (57.3 mV against 60: little margin) |
| R16 | thr's stimulus is the closed loop's; thr and the closed loop agree within 10 mV at tt, ss_cold and ff_hot without mismatch | thr bench (kcm and cmph from top at each corner); record thr_agree (make thr-agree) | thr 498.5 / 490.5 / 508.5 mV against the closed loop's 497.2 / 489.0 / 503.5 mV: -1.3 / -1.5 / -5.0 mV (records thr_nominal, top_corners, thr_agree, made again at b052280 with the gate netlist) | shown |
| R17 | rows bias_stability and bias_startup on a short bench detbias (the detector alone, its real VREF source and tank-node bias); a planted fault (the start-up leak left out) caught by bias_startup | detbias bench (benches/detbias.sp, Tian's two injections at a break between the bias loop's two ends); fault tests/faults/det_leak_dropped.patch | phase margin 65.5 / 66.8 / 60.2 deg at 28.0 / 29.4 / 31.5 MHz, gain margin 17.0 / 17.3 / 15.2 dB, start_pct 100 / 100 / 100 % at tt / ss_cold / ff_hot (record blocks, schematic); before the mend 13.7 / 14.6 / 6.5 deg (design notes 33); the fault reads start_pct 0.021 % at tt and 0.598 % at ff_hot, and voids its ss_cold run (design notes 34) | met at every corner after the mend (XCBI 3 -> 18 pF) |
| R18 | no scratch-run path in ip/, benches/ or docs/ | a grep of ip/, benches/ and docs/ for the scratch folders under build (runs, me, scratch), as the project's before-stop reminder runs it | finds nothing; the design notes say "a run not kept" where their history came from a scratch run, and every figure the datasheet and this table quote names a bench at a corner, a committed record or CI's run | shown |
| R19 | a short deck of the tank's gate network alone (tank and inductor, the core off) with VCC ramping: gates within 5 mV of their final value at the stated time, every corner | powerup bench (benches/powerup.sp), make powerup | after a 0.1-100 us ramp from 0 the gates settle within 5 mV 35.8 / 56.0 / 21.6 us (worst ramp) after VCC reaches 1.4 V at tt / ss_cold / ff_hot, and are within 0.45 mV at 80 us (record powerup, schematic); the calculated 30 us was short (design notes 35) | shown; the datasheet's power-up condition is now VCC in range >= 80 us before EN |
