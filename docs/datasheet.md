# sintap — datasheet (first cut, schematic)

2.4 GHz differential LC VCO hard macro, IHP SG13G2: quasi-capacitively tapped npn13G2 pair
(n = 1 + CA/CB = 2.5), 5-bit tail DAC, 2-bit capacitor bank and accumulation varactors, and a
start-up amplitude calibration (peak detector, StrongARM comparator, SAR).

**Every figure here is schematic**: each analog block simulated from its hand-written netlist in
`ip/`, with the kit's devices, junction areas and estimated wire loads; nothing is drawn or
extracted yet. Each figure names its run. "signoff run" is `signoff run signoff/sintap.toml
-j 8` of 2026-12-24 (the run before the last edits to the top and pn benches); "sim X" is
`signoff sim signoff/sintap.toml X --corner ...` of the same day. No figure here comes from a
model.

## Conditions

| corner | process | VCC | VDDL | temperature | passives, HBT |
|---|---|---|---|---|---|
| tt | tt | 1.5 V | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.4 V | 1.08 V | -40 C | wcs |
| ff_hot | ff | 1.6 V | 1.32 V | 85 C | bcs |

Bench conditions (all benches): VREF 1.20 V and VTUNE through 1 kohm; CLK 40 MHz and EN through
50 ohm with 100 ps edges; BANK = 01 and VTUNE 0.7 V unless a bench sweeps them; each output loaded
with the next stage's input (100 fF cap_cmim and an lv NMOS gate, W 10 um, L 0.13 um); start-up
kicked only by a seeded noise current across the tank (1 ns, 1.7 uA rms, agauss from the run's
seed).

**ff_hot**: the kit's varactor model (sg13_hv_svaricap, ihp-sg13g2 0.3.0 on this machine) stops
every transient above 52.5 C (its well diode's junction potential crosses zero; IHP-Open-PDK issue
1098, mended upstream by pull request 1102). The ff_hot column therefore comes from the project's
own stand-in, `bash benches/ffhot_standin.sh`: the same benches against a shadow of the kit in
which only that diode's vj is changed (0.1 to 0.3357 V, the kit's own n-well/substrate value).
These figures are a stand-in, not a sign-off; the rows stay open.

## Main figures

| figure | limit | tt | ss_cold | ff_hot (stand-in) | bench, run |
|---|---|---|---|---|---|
| out_vpk after calibration (function, function_tt) | >= 0.30 V | 0.553 V | 0.522 V | 0.584 V | top; signoff run, ff_hot stand-in |
| amp_v, differential tank peak after calibration | 0.40-0.65 V | 0.564 V | 0.540 V | 0.593 V | top; signoff run, ff_hot stand-in |
| calibrated code | — | 13 | 19 | 10 | top; signoff run, ff_hot stand-in |
| cal_cycles (first trial to DONE) / EN to DONE | <= 8 | 7 / 472.6 ns | 7 / 472.6 ns | 7 / 472.6 ns | top; signoff run, ff_hot stand-in |
| vce_max | <= 1.5 V | 1.220 V | 1.266 V | 1.176 V | top; signoff run, ff_hot stand-in |
| vbc_max (forward) | <= 0.4 V | 0.181 V | 0.177 V | 0.195 V | top; signoff run, ff_hot stand-in |
| power, VCC and VDDL | <= 12 mW (tt) | 8.64 mW | 7.13 mW | 10.66 mW | top; signoff run, ff_hot stand-in |
| 2f0 common mode at the collectors (half peak-to-peak) | — | 4.0 mV | 4.0 mV | 4.1 mV | top; signoff run, ff_hot stand-in |
| t90 after EN at code 16 | <= 200 ns | 11.1 ns | 17.6 ns | 7.8 ns | startup; signoff run, ff_hot stand-in |
| tuning coverage of 2.36-2.52 GHz | 100 % | 100 % | 100 % | 100 % | tune; signoff run, ff_hot stand-in |
| tuning range (4 banks, VTUNE 0.2-1.2 V) | — | 2.200-2.698 GHz | 2.128-2.618 GHz | 2.282-2.774 GHz | tune |
| phase noise at 1 MHz, an estimate | <= -108 dBc/Hz | -117.1 | -117.6 | -116.5 | pn; sim pn (tt, ss_cold), ff_hot stand-in |
| threshold, 120 mismatch runs at tt | 455-545 mV | 482.5-521.5 mV | — | — | thr; signoff run |

The top run at tt (sim top, tt) prints the SAR's path on transistor-level core, detector and
comparator: after the start-up wait at code 16 it keeps 16 (DEC 1), tries 8 and 12 (DEC 0, two
cycles each), 14 and 13 (DEC 1), and loads 13 with DONE, 7 cycles after its first trial. At
ss_cold (CI's signoff run of commit a73a4dc) it is 16 (0), 24 (1), 20 (1), 18 (0), 19 (1): code 19; at
ff_hot (stand-in) 16 (1), 8 (0), 12 (1), 10 (1), 9 (0): code 10.

![tuning curves](plots/tuning.png)

![threshold over mismatch](plots/threshold.png)

The plots are drawn by `python3 -m sintap.plots` from the logs of the runs named in their titles.

## Phase noise: the estimate and its terms

ngspice has no periodic noise analysis and its devices are silent in transient, so pn_1m_dbc is
an **estimate**: Leeson's expression as the specification gives it, with F = 1 + A_T from the
tapped-tank expression (Tasic and Serdijn, eq. 15), a tail term and the FM term from .noise at the
varactor control and the tank's Kvco (`sintap/pnoise.py`, `sintap/pn_bench.py`). Terms at the
calibrated code (sim pn):

| term | tt | ss_cold | ff_hot (stand-in) |
|---|---|---|---|
| code, f0, amp_v | 13, 2.497 GHz, 0.564 V | 19, 2.423 GHz, 0.540 V | 10, 2.581 GHz, 0.593 V |
| Rp, loaded Q (passive tank, tail off) | 306 ohm, 9.63 | 288 ohm, 9.33 | 327 ohm, 9.94 |
| n (collector over base amplitude) | 2.71 | 2.71 | 2.71 |
| gm of a core device, beta | 49.8 mS, 790 | 64.0 mS, 839 | 43.7 mS, 1036 |
| A_T, A_tail, F | 4.54, 0.99, 6.53 | 5.38, 1.22, 7.60 | 4.24, 0.87, 6.12 |
| Kvco, control noise | 160 MHz/V, 1.6e-17 V^2/Hz | 143 MHz/V, 1.2e-17 V^2/Hz | 180 MHz/V, 2.1e-17 V^2/Hz |
| tank alone / Leeson with F / FM term | -125.7 / -117.6 / -126.9 dBc/Hz | -126.7 / -117.9 / -129.2 dBc/Hz | -125.1 / -117.2 / -124.6 dBc/Hz |
| **pn_1m_dbc** | **-117.1** | **-117.6** | **-116.5** |

The estimator's known answer (leeson bench): -127.02 dBc/Hz at Rp 300 ohm, V 0.6 V, Q 10, F 1,
300 K, 2.4 GHz, 1 MHz; 6.02 dB less at 2 MHz.

## Blocks

| block | figure | tt | ss_cold | ff_hot | bench, run |
|---|---|---|---|---|---|
| taildac | LSB / code 16 / full scale | 0.228 / 3.46 / 6.56 mA | 0.142 / 2.37 / 4.44 mA | 0.309 / 4.74 / 9.00 mA | sim taildac |
| taildac | settling to 1 %: 16->8, 16->24, 24->20, 14->13 (R2: <= 5 ns) | 2.6, 7.8, 3.4, 5.9 ns | 16.7, 16.3, 19.1, 24.0 ns | 1.9, 2.0, 2.7, 2.8 ns | sim taildac |
| tank | resonance over banks and VTUNE, passive | 2.175-2.654 GHz | 2.105-2.574 GHz | not run (kit) | sim tank |
| tank | common-mode impedance at 2f0, worst (R3: <= 20 ohm) | 10.5 ohm | 10.2 ohm | not run (kit) | sim tank |
| detector | trip amplitude (VREF 1.2 V, 0 and 1 kohm source) | 503.7 / 505.7 mV | 491.4 / 492.7 mV | 513.5 / 516.5 mV | sim detector |
| detector | slew after a 250 mV drop (R5: >= 21 mV/ns) | 21.8 mV/ns | 12.9 mV/ns | 35.1 mV/ns | sim detector |
| detector | 2f0 ripple on the hold cap / after the filter (R5: <= 4.5 mV) | 4.0 / 0.17 mV | 2.9 / 0.18 mV | 6.7 / 0.30 mV | sim detector |
| detector | REF level; least sink Vds (R11) | 0.487 V; 0.279 V | 0.412 V; 0.199 V | 0.550 V; 0.346 V | sim detector |
| detector | trip at -40 / 85 C, tt process | 490.5 / 514.4 mV | | | sim detector (tt) |
| SAR | self-checking bench: misses / cases; unknown outputs after reset | 0 / 130; 0 | | | sar; signoff run |

The ff_hot column of the blocks holds no varactor and runs on the kit as installed.

## Run record (R8)

Wall time of one run at tt on this machine (8 cores). Times marked 'signoff run' are read from
that run's folders, while up to 8 runs shared the cores; budgets are the architecture's.

| bench | time | budget | note |
|---|---|---|---|
| top | 8 min 17 s | 8 min a corner | over by 17 s (sim top, tt, alone); 8 min 33 s inside the signoff run |
| startup | 53 s | 2 min | signoff run |
| tune (20 points) | 3 min 12 s | 6 min | signoff run; ss_cold 3 min 38 s |
| thr | ~20 s a run, 120 runs in ~5 min on 8 cores | 10 min for 120 runs | signoff run |
| pn (includes the calibration transient) | 8 min 55 s | 8 min | over: the calibration alone is a top run |
| taildac | 28 s | — (own bench) | sim taildac |
| tank + detector, three corners | 1 min 36 s | — (own benches) | sim tank detector |
| leeson, sar | < 1 s each | 6 min | signoff run |
| whole spec check of signoff run | 17 min 19 s on 8 cores | CI 30 min | signoff run |
| whole CI, clean clone, empty HOME (install, build, tests, signoff run) | 16 min 35 s (spec check 16 min 29 s) on 8 cores | 30 min | `.ci/run` at commit a73a4dc |

## What is not yet here

See `signoff/pending` for every open row and item: ff_hot on the kit as installed, the model and
its agreement row, the SAR's flow and timing rows, the layout and extraction, the planted faults,
R2 (tail settling), R5 at the corners, the VCC-ramp top run, the crossings runs and the
200-sample mismatch run.
