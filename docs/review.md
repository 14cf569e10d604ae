# sintap — design review table

The design review of the plan (findings R1–R15; the design review document of the plan, its
table) names for each finding the test that must show it fixed. This table says, for each, the
bench, row or test that shows it here, its latest figure and the run that made it, or why not yet.
All figures are schematic (nothing is drawn yet). "tt" is 1.5 V / 1.2 V / 27 C; "ss_cold"
1.4 V / 1.08 V / -40 C with passives and HBT at wcs; "ff_hot" 1.6 V / 1.32 V / 85 C at bcs.

| id | what must show it | where here | latest figure (run) | status |
|---|---|---|---|---|
| R1 | thr at tt without mismatch near 500 mV; detector trip against vhat at -40, 27, 85 C | thr row; detector bench (benches/detector.sp) | thr 499.5 mV at tt, nominal (plain ngspice, one thread); detector bench trip 490.5 / 503.7 / 514.4 mV at -40 / 27 / 85 C, tt process (by hand) | shown on schematic |
| R2 | taildac bench: SAR steps 16->8, 16->24, 24->20, 14->13 settle to 1 % in <= 5 ns, driven by kit cells | none yet | — | open: no taildac bench yet (signoff/pending: taildac_bench) |
| R3 | tank bench: common-mode impedance at the collectors <= 20 ohm at 2f0, every bank; top prints the 2f0 common mode | tank bench; top's vcm_2f0_mv | zcm at 2f0 worst 10.5 ohm (tt), 10.2 ohm (ss_cold) (tank bench, plain ngspice); top tt vcm_2f0_mv, see the datasheet | shown at tt and ss_cold; ff_hot can't be simulated (kit varactor model, signoff/pending) |
| R4 | thr bench as written; top's calibrated amplitude against thr's threshold at tt | thr bench (carrier phase from the seed, 2f0 common mode, tank impedance); top | see the datasheet | thr as written; its 2f0 common-mode level (kcm = 0.1) is a placeholder not yet set from top |
| R5 | detector bench: ripple_mv and settling after a 250 mV drop | detector bench | tt: slew 21.8 mV/ns, ripple 4.0 mV before / 0.17 mV after the filter; ss_cold slew 12.9 mV/ns (under 21); ff_hot ripple 6.7 mV before the filter (over 4.5) (by hand) | met at tt only (signoff/pending: detector_r5) |
| R6 | sar bench cases: DEC stuck 0, stuck 1, toggling; a recorded top run with VCC ramping after EN | sar bench (tests/sar/tb_sar_cal.sv) | failures = 0 of 130 cases (bash benches/sar.sh) | bench cases shown; the VCC-ramp top run is not recorded yet (signoff/pending: top_vcc_ramp) |
| R7 | sar bench: EN swept +-1 ns around a CLK edge; top: first decision at code 16 right at every corner | sar bench; top | sar bench EN sweep cases pass; top: see the datasheet | shown in the sar bench; top at ff_hot can't run (kit) |
| R8 | each bench's run time in the datasheet's run record; whole CI time | datasheet, run record | see the datasheet | top exceeds its 8-minute budget (design notes 2) |
| R9 | detector bench: threshold with 0 and 1 kohm VREF source | detector bench | shift -1.95 mV (tt), -1.3 (ss_cold), -3.0 (ff_hot), differential (by hand) | shown |
| R10 | thr row (30 samples x 4 supply points) and its spread in the datasheet | thr row | 482.5-520.5 mV over 120 samples; sigma 5.1 mV (vddl 1.08) to 9.8 mV (vddl 1.32) (signoff sim thr, earlier sink current); see the datasheet for the latest | met on schematic |
| R11 | detector bench at ss_cold: REF level and sink Vds | detector bench | REF 0.412 V, least sink Vds 0.199 V at ss_cold (by hand) | shown |
| R12 | leeson rows; pn bench prints each term; sintap/pnoise.py tests | leeson rows; pn bench; sintap/tests/test_pnoise.py | leeson -127.02 dBc/Hz, 6.02 dB; pn: see the datasheet | estimator shown; pn an estimate |
| R13 | sar bench cycle count; top: cal_cycles <= 8 and amp_v at every corner | sar bench; top | sar bench: search start to DONE 7 cycles; top: see the datasheet | shown at tt and ss_cold |
| R14 | tune row with f_lo and f_hi margins printed, extracted once drawn | tune row (post: sintap.measure coverage) | tt 2.200-2.699 GHz, ss_cold 2.128-2.618 GHz (signoff sim tune, H1's runs); overlap >= 30.6 % | shown on schematic at tt and ss_cold; not extracted (nothing drawn) |
| R15 | taildac bench: full scale and LSB at each corner; top's code at each corner | top's code | see the datasheet | taildac bench not built (signoff/pending: taildac_bench) |
