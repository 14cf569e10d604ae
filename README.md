# sintap

sintap is a 2.4 GHz differential LC VCO hard macro in IHP SG13G2 for a low-power ISM-band
transceiver. Its core is an npn13G2 cross-coupled pair with quasi-capacitive tapping (Tasic and
Serdijn, "Concept of Quasi-Capacitive Tapping of Bipolar VCOs"): each base is driven from the
opposite collector through a cap_cmim divider of ratio n = 1 + CA/CB = 2.5, so the tank swings n
times the base drive while the transistors stay out of saturation and breakdown, and the bases
take their own DC bias. At start-up the VCO calibrates its own amplitude: a peak detector and a
StrongARM comparator judge the swing against a VREF-ratiometric threshold, and a SAR sets the
5-bit tail DAC to the lowest code that passes.

Every block is hand-written SPICE on the kit's devices, one file a block under `ip/`. A
Verilog-A model (`model/sintap.va`, OpenVAF) gives the amplitude and the frequency against code,
bank, VCC and VTUNE, with its parameters fitted from block simulations at each corner; it agrees
with the transistors within 2.6 % at every code the SAR visits. Five of
the six analog blocks are drawn (`layout/`): the core, the tail DAC, the detector, the comparator
and the buffer, each DRC and LVS clean with a LEF abstract in its own configuration
(`signoff/core.toml`, `taildac.toml`, `detector.toml`, `comparator.toml`, `buffer.toml`), and
every row simulates their extracted netlists. Every line drawn in them that carries more than
0.1 mA is sized for its average current at code 31 and ff_hot against the kit's DC limits, and
`make test` measures each one on the GDS (the datasheet's table of heavy lines). The tank and the
inductor are still simulated as schematics. The SAR goes through the kit's stock
OpenROAD flow (`flow/`: routed with no violation, positive setup and hold slack at the slow and fast
corners with 5 % derate), and its gate netlist is the logic that calibrates the whole circuit. The kit is ihp-sg13g2 as installed,
with the varactor well-diode correction of IHP-Open-PDK pull request 1102 (`make kit` builds the
overlay in `build/kit`, and only while the installed kit lacks the correction).

## Block diagram

```
   VCC ──┬──────────── ind_q10: coupled halves, K 0.6, Q 10, centre tap at VCC ──────────┐
         CP ═══ tank: AC-coupled hv varactors (VTUNE), 2-bit cmim bank (BANK1:0) ═══ CN
         │ ╲ CB 400f                                                    CB 400f ╱ │
         │   ╲── base of QN ── CA 600f ── VSS          VSS ── CA 600f ── base of QP ─╱ │
        QP.c        core: QP, QN npn13G2 Nx 8; RB 10k from VB = 0.88 VCC              QN.c
                          emitters ── TAIL ── taildac: 5-bit binary lv NMOS, gate-switched
   CP, CN ── buffer (emitter followers) ── OUTP, OUTN ── next stage's input
   CP, CN ── detector (npn peak, hold C, RC) ── DET ─┐
             replica (VREF ladder, RC) ──────── REF ─┴── comparator (StrongARM + SR latch) ── DEC
   DEC, CLK, EN ── sar_cal (SystemVerilog; the flow's gate netlist in ngspice's d_cosim) ── S4:0 (code) ── kit buffers ── taildac
```

Blocks, one file each: `ip/ind_q10.sp`, `ip/tank.sp`, `ip/core.sp`, `ip/taildac.sp`,
`ip/detector.sp`, `ip/comparator.sp`, `ip/buffer.sp`, wired in `ip/sintap.sp`; the calibration
logic is `rtl/sar_cal.sv`, placed and routed by `flow/run.sh`; the model is `model/sintap.va`.

## Results

From the `signoff run signoff/sintap.toml` inside `.ci/run` on a clean clone of commit 4890deb
(2026-12-25, doc/records/ci.txt): the core, tail DAC, detector, comparator and buffer extracted,
the tank and the inductor schematic, the SAR as the flow's gate netlist in d_cosim. Corners: tt
1.5 V / 1.2 V / 27 C; ss_cold 1.4 V / 1.08 V / -40 C (passives and HBT wcs); ff_hot 1.6 V / 1.32 V
/ 85 C (bcs). It ends **SIGNOFF PASS**: 22 of 22 items passed, and the three planted faults (a bank
slip, the detector's start-up leak left out of its drawing and schematic, a SAR bit on the wrong
polarity) are each caught. Still open in `signoff/pending`, none of them a row: the logic's own
power is measured apart from the power row's figure (30.6 uW at tt, bench gates), R6 (calibration
while VCC ramps; a power-up condition instead), R5 at two crossing corners, one mismatch sample of
record top_mc without an operating point, CI's CPU time past an earlier step's share, the LEF
abstracts' repeated pin shapes (R42), and a layout-rule script of the project's own (declined). The datasheet (`doc/datasheet.md`) has the rest: pins,
conditions, the model's curves, the phase-noise terms, the flow, the layouts and the run record.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: out_vpk after calibration (top) | >= 0.30 V | 0.509 V | — | — | met |
| function: out_vpk, every corner (top) | >= 0.30 V | 0.509 V | 0.502 V | 0.538 V | met |
| amplitude: amp_v after calibration (top) | 0.40-0.65 V | 0.519 V, code 13 | 0.515 V, code 19 | 0.546 V, code 10 | met |
| vce: peak Vce after calibration (top) | <= 1.5 V | 1.203 V | 1.257 V | 1.158 V | met |
| vbc: peak Vbc forward (top) | <= 0.4 V | 0.150 V | 0.160 V | 0.162 V | met |
| power (top; the logic's 0.03 mW apart, bench gates) | <= 12 mW at tt | 8.33 mW | — | — | met |
| startup: t90 at code 16 (startup) | <= 200 ns | 11.9 ns | 16.0 ns | 8.6 ns | met |
| tuning: 2.36-2.52 GHz covered (tune) | 100 % | 100 % (2.197-2.695 GHz) | 100 % (2.122-2.610 GHz) | 100 % (2.277-2.772 GHz) | met |
| threshold: 30 mismatch samples x 4 supply ends (thr; the schematic gave 478.5-529.5 mV) | 455-545 mV | 477.5-518.5 mV over 120 runs | — | — | met |
| phase_noise at 1 MHz, an estimate (pn) | <= -108 dBc/Hz | -116.44 | -117.35 | -115.99 | met |
| bias_stability: the detector's sink-bias loop, broken between its drawn halves (detbias) | >= 45 deg | 64.0 | 65.0 | 58.8 | met |
| bias_startup: sink current 1 us after a ramp from 0 (detbias) | 95-105 % | 100.0 | 100.0 | 100.0 | met |
| model_agreement: the model against the transistors at the SAR's codes (model) | <= 10 % | 1.22 | 2.05 | 2.61 | met |
| leeson_1m / leeson_2m, estimator known answer (leeson) | -127.0 +-0.05 / 6.0 +-0.05 dB | -127.02 / 6.02 dB | — | — | met |
| sar_bench / sar_reset (sar, Icarus: the RTL and the flow's gate netlist, with the model's law at every corner) | 0 / 0 | 0 misses of 656 cases / 0 unknown of 58 checks | — | — | met |
| flow_route: routing and antenna violations of the routed SAR (flow) | 0 | 0 | — | — | met |
| setup_slow / hold_slow: worst slack, kit's slow cells, 5 % derate (flow) | >= 0 ns | 1.509 / 0.292 ns | — | — | met |
| setup_fast / hold_fast: worst slack, kit's fast cells, 5 % derate (flow) | >= 0 ns | 2.088 / 0.124 ns | — | — | met |

The drawn blocks alone, each in its own configuration in the same CI run, end SIGNOFF PASS (DRC
zero in the kit's deck, LVS match, extraction, the LEF check, and the block's own rows on its
extracted netlist at tt / ss_cold / ff_hot):

| block | size, area | own rows (extracted) |
|---|---|---|
| core (`signoff/core.toml`) | 64.1 x 84.6 um, 5417 um^2 | loop gain at start-up 2.53 / 2.89 / 2.26 (>= 2); planted layout fault caught by LVS |
| tail DAC (`signoff/taildac.toml`) | 82.2 x 190.3 um, 15644 um^2 | 1 % settling 2.855 / 3.505 / 2.575 ns (<= 5); planted layout fault caught by LVS |
| detector (`signoff/detector.toml`) | 128.1 x 241.6 um, 30934 um^2 | slew 23.0 / 22.2 / 24.3 mV/ns (>= 21), hold ripple 3.70 / 3.69 / 3.81 mV (<= 4.5) |
| comparator (`signoff/comparator.toml`) | 18.2 x 19.2 um, 349 um^2 | decision at 1 mV 0.92 / 1.79 / 0.61 ns (<= 2), no evaluation after DONE (R30) |
| buffer (`signoff/buffer.toml`) | 42.0 x 33.3 um, 1399 um^2 | output 0.393 / 0.392 / 0.395 V peak at a 0.40 V drive (>= 0.30), ringing 0.003 / 0.007 / 0.001 mV (<= 1) |

The detector is drawn as two cells of its own (its hold and its bias halves), which its top cell
places, so that detbias breaks the bias loop between drawn halves. The kit's own KLayout LVS passes
on the core and the tail DAC (`make lvs-kit`, doc/records/lvs_kit_core.txt, lvs_kit_taildac.txt);
it was not run on the three blocks drawn since. The tank and the inductor are still schematic.

The SAR, routed by the kit's stock OpenROAD flow (`make flow`): 128 kit cells, 1998 um^2 of cells
in a 140 x 140 um die (the platform's power ring wants a core of ~100 um), no DRC or antenna
violation, slack above (flow bench, CI run).

![core layout](doc/plots/core_layout.png) ![tail DAC layout](doc/plots/taildac_layout.png) ![detector layout](doc/plots/detector_layout.png) ![comparator layout](doc/plots/comparator_layout.png) ![buffer layout](doc/plots/buffer_layout.png) ![the routed SAR](doc/plots/sar_layout.png)

The top run at tt shows the calibration on the transistor-level loop (its "sar decision" lines,
read on CLK's falling edges): after its start-up wait at code 16 the SAR keeps 16 (DEC 1), tries
8 and 12 (DEC 0, two cycles each), 14 and 13 (DEC 1), and loads 13 with DONE 7 cycles after its
first trial and 472.6 ns after EN. The closed loop's threshold (amplitude less DET - REF through
the detector's slope) is 495.6 / 486.7 / 503.0 mV at tt / ss_cold / ff_hot, within 1.9 / 2.8 /
6.5 mV of the threshold bench's (doc/records/thr_agree.txt). Under mismatch, 10 fixed seeds a
corner, 29 of 30 samples calibrate in 7 cycles to 0.484-0.551 V, and one (tt, sample 6) found no
operating point (doc/records/top_mc.txt); at the four crossing corners (slow-cold at high supply,
fast-hot at low supply, passives against transistors) all four calibrate, to 0.493-0.548 V
(doc/records/crossings_top.txt). After DONE the comparator is held in reset: the carrier's
sidebands at +-40 MHz fall from -71 to -80 dBc (doc/records/spurs.txt). Power-up: EN must rise
after VCC has been in range for 80 us (record powerup: the varactor gates settle within 5 mV by
56 us at ss_cold); a calibration while VCC ramps is wrong (datasheet, design notes 31, 35), and a
calibration holds only for the VCC and BANK1:0 at which it ran (datasheet, Calibration).

## On a fresh machine

The tools the project needs: ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus
Verilog, OpenVAF (the model), the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts with its
ihp-sg13g2 platform under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD and Yosys, KLayout
with its Python module, Magic and Netgen (the layouts' DRC, LVS and extraction), Python 3 with
pip, GNU make, and `signoff`, the project's sign-off command. Both commands below install the
Python packages that the project imports (NumPy, gdstk, pytest) where they are missing, through
`make py-deps`, which `.ci/run` uses too (matplotlib for the plots is not installed by them). Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the open list
(`signoff/pending`).

Run the whole circuit calibrating itself at the typical corner, and print its figures (670 s
from a clean clone in a new virtual environment, build included; doc/records/fresh_venv.txt):

    make top

Pass the tests (pytest of the measurement, fit, estimator, gate-netlist and flow-bench code, the
drawn lines' currents against the kit's DC limits, the
SAR's self-checking bench with the model's amplitude law at every corner and its reset test, each
on the RTL and on the flow's gate netlist):

    make test

CI (`.ci/run`) installs what these use, builds from source (the kit overlay, the SAR through the
OpenROAD flow and its gate netlist's Icarus image, the threshold search's image, the five layouts
and their LEF, the DAC's extraction, the model), runs `make test`, prints the open list, and runs
`signoff run` on each configuration in `signoff/` (the drawn blocks' beside sintap's), ending
SIGNOFF PASS for sintap, the core, the tail DAC, the detector, the comparator and the buffer. From a
clean clone with an empty HOME on 8 cores it took 25 min 5 s (1505 s) on commit 4890deb
(2026-12-25, doc/records/ci.txt); the sintap spec runs' CPU time adds up to 6842 s, so on 2 cores
they need at least 3421 s, and the whole of CI about 70 minutes (the run record in the datasheet).

Longer runs, outside CI, each recorded in `doc/records/` with its command, commit and wall time,
failures too (`make help` lists them): `make top-ends`, `top-ramp`, `top-mc`, `thr-200`,
`thr-agree`, `crossings`, `crossings-top`, `powerup`, `blocks`, `pn-terms`, `model-record`, `spurs`, `fresh-venv`,
`curves` (the model's long curves and their plots), `logic-power`, `lvs-kit`, `line-currents`,
`irdrop`; `make pn-plot` and
`make layout-png` draw plots from records and layouts; `make sar-params` regenerates the SAR
bench's model parameters from a model run.

## Layout of the repository

`ip/` blocks · `rtl/` calibration SAR · `flow/` the SAR through the kit's stock OpenROAD flow and its bench · `benches/` ngspice decks, command benches, record script ·
`layout/` the drawn blocks (gdstk on the kit's PCells and cells, one script a block), their LEF
abstracts, the DAC extraction's merge, the kit's LVS · `sintap/` Python: the kit overlay, gm/I tables, measurements, records, the
phase-noise estimator, the model bench and its fits, with `tests/` · `model/` the Verilog-A model · `tests/` the SAR's Icarus benches, planted faults, own cases ·
`signoff/` configurations, locked limits, open list · `doc/` datasheet, design notes, design review
table, records, plots, gm/I tables.
