# sintap — datasheet

2.4 GHz differential LC VCO hard macro, IHP SG13G2: quasi-capacitively tapped npn13G2 pair
(n = 1 + CA/CB = 2.5), 5-bit tail DAC, 2-bit capacitor bank and accumulation varactors, and a
start-up amplitude calibration (peak detector, StrongARM comparator, SAR).

Kit: ihp-sg13g2 as installed, with the varactor well-diode correction of IHP-Open-PDK pull request
1102 (`make kit`). **What the figures are**: the core, the tail DAC, the detector, the comparator
and the buffer are drawn (layout/) and every figure of the whole circuit simulates their extracted
netlists (Magic's, C only; the DAC's with its parallel fingers merged, design notes 26); the
inductor and the tank are hand-written netlists simulated as schematics. The SAR is the kit's stock
OpenROAD flow's gate netlist of rtl/sar_cal.sv (128 kit cells), run with the kit cells' Verilog in
ngspice's d_cosim (zero delay, bridges with the kit buffer's measured delays); its own power comes
from the same netlist as the kit's cells in transistors, alone (bench gates; see Power). Figures
marked **model** come from the Verilog-A model (model/sintap.va) with the parameters that the model
bench fits from its own block simulations at that corner. Each figure names its run: "CI run" is
`signoff run` on each configuration inside `.ci/run` on a clean clone of the commit that
doc/records/ci.txt names; "record NAME" is doc/records/NAME.txt, which names its command and
commit; "sim X" is `signoff sim signoff/sintap.toml X --corner ...`. A record made before the
detector, comparator and buffer were drawn says so in its head (schematic), and is quoted here as
such.

## Pins

| pin | direction | supply domain | range | function |
|---|---|---|---|---|
| VCC | supply | — | 1.4-1.6 V | core, tank centre tap, detector, buffer, DAC reference |
| VDDL | supply | — | 1.08-1.32 V | comparator, DAC switch drivers, kit buffers, the SAR |
| VSS | supply | — | 0 V | one ground |
| EN | in | VDDL | logic | high: tail on, calibration starts (the code then holds for that VCC and BANK1:0); low: tail off, SAR reset |
| CLK | in | VDDL | logic, 40 MHz | calibration clock |
| VREF | in | VCC | 1.20 V, 1 kohm source | threshold reference; the threshold is ratiometric to it |
| VTUNE | in | VCC | 0.2-1.2 V, 1 kohm source | varactor control |
| BANK1:0 | in | VDDL | logic | capacitor bank; 00 = least C (highest band) |
| OUTP, OUTN | out | VCC | ~0.5 V differential peak | carrier to the next stage |
| S4:0 (CODE), DONE, FAIL | out | VDDL | logic | calibrated code; done (inside, it also holds the comparator in reset, R30); calibration implausible (code parked at 16) |

## Operating conditions

| corner | process | VCC | VDDL | temperature | passives, HBT |
|---|---|---|---|---|---|
| tt | tt | 1.5 V | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.4 V | 1.08 V | -40 C | wcs |
| ff_hot | ff | 1.6 V | 1.32 V | 85 C | bcs |

**Power-up**: EN must rise after VCC has been in range (>= 1.4 V) for at least 80 us (and VDDL
is in range). The varactor gates' DC bias is a 486 kohm resistor (for low FM noise, R12) behind
11.6 pF: a VCC ramp from 0 pumps the gates by up to 1.42 V, and they come within 5 mV of their final
value 35.8 / 56.0 / 21.6 us after VCC reaches 1.4 V at tt / ss_cold / ff_hot (the worst of 0.1, 1,
10 and 100 us ramps), and within 0.45 mV at 80 us at every corner (record powerup: the tank and the
inductor alone, core off, schematic; design notes 35). A calibration run while they settle is wrong
(R6; record top_ramp: 5 of 6 runs with VCC ramping from 0 after EN miss; design notes 31).
Every figure here is with VCC settled (each bench starts from its operating point).

**Calibration** is made once, when EN rises. The tail current follows VCC, so with the code held a
change of VCC across its range, or of BANK1:0, takes the amplitude out of 0.40-0.65 V. Set BANK1:0
before EN rises, and after VCC or BANK1:0 changes take EN low and then high to calibrate again.

Bench conditions (all benches): VREF 1.20 V and VTUNE through 1 kohm; CLK 40 MHz and EN through
50 ohm with 100 ps edges; BANK = 01 and VTUNE 0.7 V unless a bench sweeps them; each output loaded
with the next stage's input (100 fF cap_cmim and an lv NMOS gate, W 10 um, L 0.13 um); start-up
kicked only by a seeded noise current across the tank (1 ns, 1.7 uA rms, agauss from the run's
seed).

## Block diagram

```
   VCC ── ind_q10 (centre tap) ── CP ═══ tank (varactors on VTUNE, 2-bit bank) ═══ CN
          core: QP, QN npn13G2, bases tapped from the opposite collectors (CB 400f / CA 600f)
                emitters ── TAIL ── taildac (5-bit, 31 units, reference diode inside the array)
   CP, CN ── buffer ── OUTP, OUTN
   CP, CN ── detector ── DET ─┐
   VREF ladder replica ── REF ─┴─ comparator ── DEC ── SAR (EN, CLK) ── S4:0, DONE, FAIL ── taildac
```

The SAR (rtl/sar_cal.sv) is placed and routed on its own by the kit's stock OpenROAD flow (see
below). The core, the tail DAC, the detector, the comparator and the buffer are drawn, each with its
LEF; the tank and the inductor are schematic (the tank is drawn next, then the macro).

## Every row at every corner

| row | limit | tt | ss_cold | ff_hot | margin (worst) | bench, run |
|---|---|---|---|---|---|---|
| function_tt: out_vpk after calibration | >= 0.30 V | 0.509 V | — | — | 0.209 V | top; CI run |
| function: out_vpk | >= 0.30 V | 0.509 V | 0.502 V | 0.538 V | 0.202 V | top; CI run |
| amplitude: amp_v after calibration | 0.40-0.65 V | 0.519 V | 0.515 V | 0.546 V | 0.104 V to 0.65 | top; CI run (Gear at 10 ps reads ~1.9 % low, design notes 38) |
| calibrated code | — | 13 | 19 | 10 | — | top; CI run |
| cal_cycles (first trial to DONE) | <= 8 | 7 | 7 | 7 | 1 | top; CI run |
| vce: peak Vce | <= 1.5 V | 1.203 V | 1.257 V | 1.158 V | 0.243 V | top; CI run |
| vbc: peak Vbc forward | <= 0.4 V | 0.150 V | 0.160 V | 0.162 V | 0.238 V | top; CI run |
| power: VCC and VDDL into the analog macro (top; the logic's own power is not in it, see Power) | <= 12 mW (tt) | 8.33 mW | 7.00 mW | 10.16 mW | 3.67 mW | top; CI run |
| startup: t90 after EN at code 16 | <= 200 ns | 11.9 ns | 16.0 ns | 8.6 ns | 184.0 ns | startup; CI run |
| tuning: 2.36-2.52 GHz covered | 100 % | 100 % | 100 % | 100 % | band edges reached with 83 MHz below (f_lo 2.277 GHz at ff_hot) and 90 MHz above (f_hi 2.610 GHz at ss_cold) | tune; CI run |
| tuning range (4 banks, VTUNE 0.2-1.2 V) | — | 2.197-2.695 GHz | 2.122-2.610 GHz | 2.277-2.772 GHz | — | tune; CI run |
| threshold, 30 mismatch samples x 4 supply ends at tt | 455-545 mV | 477.5-518.5 mV (120 runs; the schematic gave 478.5-529.5 mV) | — | — | 22.5 mV | thr; CI run |
| phase noise at 1 MHz, an estimate | <= -108 dBc/Hz | -116.44 | -117.35 | -115.99 | 7.99 dB | pn; CI run and record pn_terms (core and DAC extracted) |
| bias_stability: phase margin of the detector's sink-bias loop | >= 45 deg | 64.0 deg | 65.0 deg | 58.8 deg | 13.8 deg | detbias, the loop broken between the detector's drawn halves; CI run |
| bias_startup: sink current 1 us after a 1 us ramp from 0 | 95-105 % | 100.0 % | 100.0 % | 100.0 % | 5.0 % | detbias; CI run |
| model_agreement: model against transistors at the SAR's codes | <= 10 % | 1.22 % (code 12) | 2.05 % (code 16) | 2.61 % (code 10) | 7.39 % | model; CI run |
| leeson_1m / leeson_2m (estimator known answer) | -127.0 / 6.0 +-0.05 | -127.02 / 6.02 | — | — | 0.03 | leeson; CI run |
| sar_bench / sar_reset | 0 / 0 | 0 of 656 cases / 0 of 58 checks | — | — | — | sar (Icarus, zero delay: the RTL and the flow's gate netlist, each 328 cases and 29 reset checks; model cases on the fitted parameters of every corner); CI run |
| flow_route: routing and antenna violations of the routed SAR | 0 | 0 (one run) | — | — | 0 | flow; CI run |
| setup_slow / hold_slow: worst slack at the kit's slow cells (1.08 V, 125 C), 5 % derate | >= 0 ns | 1.509 / 0.292 ns (one run) | — | — | 0.292 ns | flow; CI run |
| setup_fast / hold_fast: worst slack at the kit's fast cells (1.32 V, -40 C), 5 % derate | >= 0 ns | 2.088 / 0.124 ns (one run) | — | — | 0.124 ns | flow; CI run |

**Power.** Top's power_mw is VCC's and VDDL's power into the analog macro after DONE (535-570 ns).
The SAR runs there as its gate netlist in d_cosim and draws nothing: as the kit's cells in
transistors (1224 MOS) top took 42.5 min at tt against 7.3 min (design notes 41). Bench gates runs
that netlist in transistors alone, with its routed wire capacitance, the same CLK and EN and a
bench comparator that ends at code 13 (make logic-power; records logic_power_tt, _ss_cold, _ff_hot;
schematic): the logic's VDDL power is 30.6 / 24.4 / 39.6 uW after DONE and 41.2 / 32.8 / 53.5 uW
while it calibrates, at tt / ss_cold / ff_hot. The macro's total after calibration at tt is then
8.33 + 0.03 = 8.36 mW of the 12 mW limit; the power row judges top's 8.33 mW (signoff/pending:
power_logic).

Planted faults, each patched into a copy by signoff's faults check (CI run): the bank's MSB switches
on the LSB's gate line (tests/faults/bank_msb_on_lsb.patch) takes the tuning row to 17.8 / 61.6 /
43.2 % coverage at tt / ss_cold / ff_hot; the detector's start-up leak left out of its schematic and
its drawing (det_leak_dropped.patch) takes bias_startup to 0.022 / 0.0013 / 0.60 %; bit 0 of the
SAR kept on the wrong polarity of DEC (sar_bit_polarity.patch) gives sar_bench failures; the layout
faults of the core and the tail DAC fail LVS (signoff/core.toml, signoff/taildac.toml).

The SAR's path (top, "sar decision" lines, amplitude at each decision; CI run): tt 16 (1), 8 (0),
12 (0), 14 (1), 13 (1): code 13; ss_cold 16 (0), 24 (1), 20 (1), 18 (0), 19 (1): code 19; ff_hot 16
(1), 8 (0), 12 (1), 10 (1), 9 (0): code 10. DONE 472.6 ns after EN at every corner. One LSB near
the threshold is 45.9 mV at tt (12 -> 13), 30.5 mV at ss_cold (18 -> 19) and 57.2 mV at ff_hot
(9 -> 10).

The threshold in the closed loop (amplitude after DONE less DET - REF through the detector's
slope) against the threshold bench without mismatch (R16; records top_corners, thr_nominal,
thr_agree):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| thr bench, no mismatch (record thr_nominal) | 497.5 mV | 489.5 mV | 509.5 mV |
| closed loop, top (record top_corners) | 495.6 mV | 486.7 mV | 503.0 mV |
| difference (limit +-10 mV) | -1.9 mV | -2.8 mV | -6.5 mV |
| 2f0 common mode that thr takes (kcm, phase; set from an earlier top run) | 0.0109, -19.4 deg | 0.0074, -50.5 deg | 0.0109, -21.6 deg |
| 2f0 common mode in top now: level, kcm, phase (record top_corners) | 2.90 mV, 0.0112, -18.5 deg | 1.75 mV, 0.0068, -51.3 deg | 2.90 mV, 0.0106, -21.9 deg |

![tuning curves](plots/tuning.png)

![threshold over mismatch](plots/threshold.png)

The plots are drawn by `python3 -m sintap.plots` from the CI run's logs of 4890deb (tune at the three corners,
the threshold's values.csv; the corners are named in their titles).

## Phase noise: the estimate and its terms

ngspice has no periodic noise analysis and its devices are silent in transient, so pn_1m_dbc is
an **estimate**: Leeson's expression as the specification gives it, with F = 1 + A_T from the
tapped-tank expression (Tasic and Serdijn, eq. 15), a tail term from the tail DAC's current noise
at 2 f0 (.noise on a copy of the DAC at the calibrated code, its TAIL held at the core's
operating point) and the FM term from .noise at the varactor control and the tank's Kvco
(`sintap/pnoise.py`, `sintap/pn_bench.py`). Terms at the calibrated code (record pn_terms, `make
pn-terms`; core and DAC extracted, other blocks schematic):

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| code, f0, amp_v | 13, 2.499 GHz, 0.520 V | 19, 2.424 GHz, 0.517 V | 10, 2.582 GHz, 0.547 V |
| Rp, loaded Q (passive tank, tail off) | 306 ohm, 9.62 | 288 ohm, 9.33 | 327 ohm, 9.96 |
| n (collector over base amplitude) | 2.74 | 2.73 | 2.74 |
| gm of a core device, beta | 47.2 mS, 792 | 62.1 mS, 839 | 40.9 mS, 1040 |
| tail current noise at 2 f0 (as a 4kT gm source) | 6.67e-22 A^2/Hz (40.3 mS) | 5.02e-22 A^2/Hz (39.0 mS) | 6.08e-22 A^2/Hz (30.7 mS) |
| A_T, A_tail, F | 4.35, 1.25, 6.59 | 5.25, 1.14, 7.39 | 4.03, 1.02, 6.05 |
| Kvco, control noise at 1 MHz | 160 MHz/V, 1.6e-17 V^2/Hz | 142 MHz/V, 1.2e-17 V^2/Hz | 180 MHz/V, 2.1e-17 V^2/Hz |
| tank alone / Leeson with F / FM term | -125.0 / -116.8 / -126.9 dBc/Hz | -126.3 / -117.6 / -129.3 dBc/Hz | -124.4 / -116.6 / -124.7 dBc/Hz |
| **pn_1m_dbc** | **-116.41** | **-117.33** | **-115.96** |

The estimator's known answer (leeson bench): -127.02 dBc/Hz at Rp 300 ohm, V 0.6 V, Q 10, F 1,
300 K, 2.4 GHz, 1 MHz; 6.02 dB less at 2 MHz.

![phase-noise estimate against offset](plots/phase_noise.png)

The estimate from 100 kHz to 10 MHz offset at each corner, with its terms (tank alone with F = 1,
Leeson with F, the FM term of the control noise, and their sum), drawn by `make pn-plot` from record
pn_terms. The control noise is held at its .noise density at 1 MHz over the whole range, and the
estimate has no flicker term: every term falls at 20 dB a decade, and the plot shows no 1/f^3
region, which the real oscillator will have below some offset that this estimate cannot place.

## Model

`model/sintap.va` (Verilog-A, compiled by OpenVAF in `make all`) gives the differential amplitude
and the frequency against code, bank, VCC and VTUNE:

- tail current I = sum over bits of bit_k I_k x (1 + kvcc (VCC - vcc0)), each bit's current from
  the DAC's own simulation at the corner;
- tank capacitance and conductance, each a constant, a step per bank bit and a cubic in VTUNE, from
  an .ac of the tank with its loads (detector, buffer and the next stage's input, the core's
  capacitance across); Rp = 1 / (G + g_core); f = 1 / (2 pi sqrt(L C)), L = 2 nH;
- amplitude of a switching pair with quasi-capacitive tapping: A = (2/pi) Rp I tanh(pi A / (8 n VT))
  (the fundamental (4/pi) tanh(pi x / 4) of a tanh pair driven by the base swing A / n), 0 when
  Rp I / (4 n VT) <= 1, then limited by the pair or the tank: A / (1 + (A / A_lim)^4)^(1/4).

The model bench (`python3 -m sintap.model_bench`, row model_agreement) fits n VT, A_lim and g_core to
the amplitudes at which the driven core and DAC balance the driven tank, and compares the model
with static-code transistor transients (trap at 5 ps) at every code that the SAR visits at that
corner; nothing is fitted to those transients (design notes 37). Record model (commit ed669a1, the
detector and buffer schematic then); the CI run of 4890deb, on the drawn blocks, reads the worst
errors as 1.22 % (code 12), 2.05 % (code 16) and 2.61 % (code 10):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| SAR's codes, on the transistor runs | 16, 8, 12, 14, 13 -> 13 | 16, 24, 20, 18, 19 -> 19 | 16, 8, 12, 10, 9 -> 10 |
| worst error, its code: model / transistors | 1.31 %, code 12: 0.483 / 0.477 V | 2.19 %, code 16: 0.436 / 0.426 V | 2.63 %, code 10: 0.535 / 0.549 V |
| I_b0 / I_b4; kvcc | 0.205 / 3.285 mA; 1.21 /V | 0.143 / 2.285 mA; 1.56 /V | 0.286 / 4.462 mA; 0.97 /V |
| Rp (BANK 01, VTUNE 0.7 V, with the core's loss); n; VT; A_lim | 318.6 ohm; 2.740; 32.7 mV; 1.23 V | 306.5 ohm; 2.730; 28.1 mV; 2.79 V | 308.2 ohm; 2.750; 30.1 mV; 1.09 V |
| model amplitude at codes 8 / 16 / 24 / 31 | 0.281 / 0.649 / 0.912 / 1.057 V | 0.128 / 0.436 / 0.667 / 0.862 V | 0.421 / 0.802 / 0.988 / 1.047 V |
| model frequency, bank 00 to 11 over VTUNE 0.2-1.2 V | 2.202-2.705 GHz | 2.132-2.623 GHz | 2.279-2.791 GHz |

Against the tune bench's transistor runs at its 4 banks x 5 VTUNE points (code 16; core and tail
DAC extracted, other blocks schematic) the model's frequency is within 0.15 % at tt, 0.26 % at
ss_cold and 0.36 % at ff_hot (record curves_freq, from record curves, `make curves`); the tuning
range in that record is 2.202-2.704 / 2.127-2.619 / 2.282-2.782 GHz. (An earlier 3.4 % gap at
ss_cold came from a tune run whose operating point had not converged; design notes 40.) The model
bench judges amplitude only. Its amplitude above ~1 V (codes over ~27 at tt, over 24 at ss_cold) is
extrapolated beyond the block simulations' drive. The SAR's self-checking bench runs the same law
in SystemVerilog with the fitted parameters of each corner (tests/sar/model_params.svh, generated
by `make sar-params`).

The model's long curves (record curves, `make curves`: the model and tune benches at the three
corners; model lines, transistor points with the core and tail DAC extracted and the other blocks
schematic):

![model amplitude against code](plots/model_amplitude.png)

The amplitude at all 32 codes (BANK 01, VTUNE 0.7 V, the corner's VCC), with the static-code
transistor runs at the codes that the SAR visits at that corner: the 500 mV threshold is crossed
between codes 12 and 13 at tt, 18 and 19 at ss_cold and 9 and 10 at ff_hot, where one LSB is 44,
29 and 55 mV of amplitude (model).

![model frequency over bank and VTUNE](plots/model_frequency.png)

The frequency over 4 banks x 21 VTUNE points with the tune bench's 20 transistor points; the
2.36-2.52 GHz band is shaded.

## Blocks

| block | figure | tt | ss_cold | ff_hot | bench, run |
|---|---|---|---|---|---|
| core (drawn) | loop gain at start-up (R: >= 2) | 2.53 | 2.89 | 2.26 | core_x; `signoff run signoff/core.toml` (extracted) |
| core (drawn) | area; wiring capacitance | 5417 um^2; 104.9 fF | | | core run |
| taildac (drawn) | 1 % settling, worst of 16->8, 16->24, 24->20, 14->13 (R2: <= 5 ns) | 2.855 ns | 3.505 ns | 2.575 ns | taildac_x; `signoff run signoff/taildac.toml` (extracted) |
| taildac (drawn) | area; wiring capacitance | 15644 um^2; 457 fF | | | taildac run |
| taildac | LSB / code 16 / full scale | 0.207 / 3.29 / 6.33 mA | 0.144 / 2.28 / 4.40 mA | 0.278 / 4.46 / 8.62 mA | record blocks (taildac bench, extracted) |
| tank | resonance over banks and VTUNE, small signal, the blocks as loads (core off) | 2.188-2.678 GHz | 2.119-2.600 GHz | 2.264-2.765 GHz | record blocks (tank schematic, the drawn blocks extracted) |
| tank | capacitance ratio; least band overlap | 1.492; 38.6 % | 1.498; 31.4 % | 1.485; 45.8 % | record blocks |
| tank | common-mode impedance at 2f0, worst (R3: <= 20 ohm), loaded by the blocks themselves | 10.33 ohm | 10.03 ohm | 10.66 ohm | record blocks |
| detector (drawn) | trip amplitude, VREF 1.2 V | 501.2 mV | 492.0 mV | 510.2 mV | record blocks (detector bench, extracted) |
| detector (drawn) | trip shift with a 1 kohm VREF source (R9) | -1.92 mV | -1.32 mV | -2.93 mV | record blocks |
| detector (drawn) | slew after a 250 mV drop (R5: >= 21 mV/ns) | 23.03 mV/ns | 22.20 mV/ns | 24.34 mV/ns | record blocks |
| detector (drawn) | 2f0 ripple on the hold cap (R5: <= 4.5 mV) | 3.70 mV | 3.69 mV | 3.82 mV | record blocks |
| detector (drawn) | least sink Vds (R11) | 0.286 V | 0.197 V | 0.368 V | record blocks |
| detector (drawn) | trip at -40 / 85 C, tt process | 490.7 / 511.0 mV | | | record blocks |
| detector bias loop (drawn halves) | phase margin (row bias_stability: >= 45 deg); unity gain; gain margin | 64.0 deg; 28.5 MHz; 16.2 dB | 65.0 deg; 30.2 MHz; 16.4 dB | 58.8 deg; 31.8 MHz; 14.6 dB | record blocks (detbias bench, the loop broken between the drawn halves, extracted) |
| detector bias loop | sink current 1 us after a 1 us ramp of VCC and VREF from 0 (row bias_startup: 95-105 %); sink current; detector power | 100 %; 33.2 uA; 0.235 mW | 100 %; 33.1 uA; 0.216 mW | 100 %; 33.6 uA; 0.264 mW | record blocks |
| comparator (drawn) | decision time at 1 mV, CLK to DEC (<= 2 ns) | 0.92 ns | 1.79 ns | 0.61 ns | comparator_x; `signoff run signoff/comparator.toml` (extracted) |
| comparator (drawn) | StrongARM evaluations after DONE (R30: 0) | 0 | 0 | 0 | comparator_x |
| buffer (drawn) | differential output peak at a 0.40 V drive (>= 0.30 V); ringing (<= 1 mV) | 0.394 V; 0.003 mV | 0.392 V; 0.007 mV | 0.395 V; 0.001 mV | buffer_x; `signoff run signoff/buffer.toml` (extracted) |
| buffer (drawn) | power from VCC (the architecture's budget is 2.1 mW; the power row is met) | 2.45 mW | 1.74 mW | 3.30 mW | buffer_x; CI run |
| SAR | self-checking bench misses; unknown outputs after reset (the RTL and the flow's gate netlist) | 0 of 656; 0 of 58 | | | sar; CI run |
| SAR (routed) | cells, cell area, die; worst setup / hold slack at the kit's slow and fast cells | 128, 1998 um^2, 140 x 140 um; 1.509 / 0.292 ns slow, 2.088 / 0.124 ns fast | | | flow; CI run |
| SAR (gate netlist in transistors, alone) | VDDL power after DONE; while calibrating | 30.6 uW; 41.2 uW | 24.4 uW; 32.8 uW | 39.6 uW; 53.5 uW | records logic_power_* (schematic) |

## Records outside CI

Longer runs, each kept in doc/records/ by benches/record.sh with its command, commit and wall
time, failures too. Those marked d4e33d4 or later were made on the drawn blocks, extracted (the
core, tail DAC, detector, comparator and buffer); the others were made before the detector,
comparator and buffer were drawn and say so in their heads.

| record | what | result |
|---|---|---|
| blocks (make blocks; d6759da) | the block benches at every corner | no miss; see Blocks |
| thr_200 (make thr-200; d4e33d4) | the threshold over 200 fixed-seed samples at tt, nominal supplies | 200 of 200 in 477.5-521.5 mV (limit 455-545), mean 498.9 mV, sigma 8.9 mV (schematic, earlier: 478.5-526.5 mV, sigma 8.8 mV) |
| thr_nominal, top_corners, thr_agree (make thr-agree; d4e33d4) | R16: thr against the closed loop without mismatch | thr 497.5 / 489.5 / 509.5 mV, closed loop 495.6 / 486.7 / 503.0 mV: within 1.9 / 2.8 / 6.5 mV at tt / ss_cold / ff_hot |
| top_mc (make top-mc; d4e33d4) | the loop under mismatch, 10 fixed seeds a corner and each corner without mismatch | 32 of 33 calibrate: 0.484-0.551 V, codes 13 (tt), 18-19 (ss_cold), 10 (ff_hot), 7 cycles, Vce <= 1.262 V, Vbc <= 0.166 V, closed-loop threshold 480.6-513.0 mV; **tt sample 6 found no operating point** (timestep too small at the initial point, in the core's QP; signoff/pending: top_mc_sample) |
| top_ramp (make top-ramp; d4e33d4) | R6: VCC ramping from 0 over 150 or 300 ns after EN | **5 of 6 miss**, one of them a run that stopped at 30 ns (timestep too small in a detector follower): the ramp pumps the varactor gates and the detector's bases (design notes 31; see power-up) |
| spurs (make spurs; d4e33d4) | R30: the carrier's sidebands at +-40 and +-80 MHz, tt, the last 300 ns of a 900 ns run (DONE at 503 ns) | comparator held after DONE: -79.8 / -79.2 dBc at -40 / +40 MHz, -72.4 / -71.8 dBc at -80 / +80 MHz; clocked on (DONE kept from it): -71.3 / -70.8 and -70.1 / -69.5 dBc. The SAR's own clock still runs after DONE (its gating comes with band select) |
| crossings (make crossings; d4e33d4) | each block's shortest bench at slow-cold high supply, fast-hot low supply, ss MOS with bcs passives, ff MOS with wcs passives | every block works at all four: startup t90 10.4-11.9 ns, tuning 100 %, DAC settling <= 3.13 ns, thr 489.5-508.5 mV; **R5 missed at two**: hold ripple 4.66 mV at ss_bcs, detector slew 18.82 mV/ns at ff_wcs (design notes 32) |
| crossings_top (make crossings-top; d4e33d4) | the whole circuit at those four crossing corners | 4 of 4 calibrate: 0.493-0.548 V, codes 12-14, 7 cycles, Vce <= 1.271 V, Vbc <= 0.176 V, 7.99-8.65 mW |
| fresh_venv (make fresh-venv; d6759da) | R31: make top in a clean clone from a new virtual environment | NumPy and gdstk installed by make py-deps; the top run at tt ends as in CI (code 13, 0.517 V) |
| curves (make curves) | the model bench and the tune bench at every corner: the model's long curves (core and tail DAC extracted, other blocks schematic) | no miss; model within 0.15 / 0.26 / 0.36 % of the tune bench's 20 points (curves_freq); amp_err_pct 1.31 / 2.19 / 2.63 % |
| top_ends (make top-ends) | calibrated amplitude, Vce, Vbc at bank 0 and 3, VTUNE 0.2 and 1.2 V, every corner (schematic detector, comparator and buffer) | 12 of 12 calibrate: 0.492-0.536 V, codes 8-25, 7 cycles, Vce <= 1.270 V, Vbc <= 0.162 V |
| lvs_kit_core, lvs_kit_taildac (make lvs-kit) | the kit's own KLayout LVS on the drawn core and tail DAC | both match |

## The SAR through the kit's stock OpenROAD flow

`rtl/sar_cal.sv` goes through OpenROAD-flow-scripts' ihp-sg13g2 platform as it is installed, by one
short script (`flow/run.sh`, `make flow`; settings in `flow/config.mk`, constraints in
`flow/constraint.sdc`): synthesis (Yosys, read_slang), floorplan with the platform's power ring,
placement, clock tree (leaves of at most 8, Liberty's fanout limit), routing on tracks of the cells'
grid (0.48 um x 0.42 um on Metal1-Metal5), fill cells without decaps, with both the slow (1.08 V,
125 C) and the fast (1.32 V, -40 C) cell corners repaired. Constraints: 40 MHz, 5 % derate early
and late; DEC arrives at most 3 ns after CLK's falling edge (the comparator's decision and latch);
the code must reach the DAC's switch drivers within 2.5 ns of the rising edge; EN is asynchronous
(a 5 ns bound to the synchroniser's clears, no hold check). The bench `flow` (`flow/bench.sh`)
reads the routed database: slack with one corner's Liberty loaded at a time and the flow's own
extraction of the routed wires (OpenRCX, the platform's nominal rules), the detailed router's DRC
engine run afresh on the final layout, and OpenROAD's antenna check.

| figure | value | limit |
|---|---|---|
| route_violations (DRC markers + antenna violations) | 0 (0 + 0) | 0 |
| worst setup slack, slow / fast | 1.509 / 2.088 ns | >= 0 |
| worst hold slack (and removal), slow / fast | 0.292 / 0.124 ns | >= 0 |
| cells; their area | 128 kit cells (19 flops); 1998 um^2 | — |
| die (the platform's power ring needs a core of ~100 um) | 140 x 140 um | — |
| the flow's wall time | 46 s (make all in the CI run) | — |

The worst setup path at both corners is a register to an output port (the 2.5 ns budget to the DAC's
drivers); the worst hold path is the synchroniser's second stage (en_q1 to en_q2).

![the routed SAR](plots/sar_layout.png)

## Layout

Each block is drawn by a short gdstk script (`layout/draw.py` and one file a block) on the kit's
npn13G2 cell, its KLayout PCells and, in the comparator, its standard cells; each has a LEF abstract
(`layout/lef.py`: its size, every pin on its own net's metal, the rest under OBS). DRC zero in the
kit's deck, LVS match, extraction and the LEF check are in each block's own configuration (CI run):

| block | size | area | matching drawn | its own row (extracted, tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| core | 64.1 x 84.6 um | 5417 um^2 | QP and QN and their divider caps mirror images about the block's axis, emitters joined on the axis | loop gain at start-up 2.53 / 2.89 / 2.26 (>= 2) |
| tail DAC | 82.2 x 190.3 um | 15644 um^2 | 36 units in mirror quads about the array's centre (common centroid in x and y), dummies at the row ends | 1 % settling 2.855 / 3.505 / 2.575 ns (<= 5) |
| detector | 128.1 x 241.6 um | 30934 um^2 | the 12 followers in one row, each group's centroid at its centre, a dummy at each end; C_H beside C_HR; the filter pairs alike; the sinks interleaved with the replica's and dummies; the ladder of 41 unit rhigh segments; the CP and CN feeds mirrored; DET and REF side by side | slew 23.0 / 22.2 / 24.3 mV/ns (>= 21), ripple 3.70 / 3.69 / 3.81 mV (<= 4.5) |
| comparator | 18.2 x 19.2 um | 349 um^2 | input pair D A B B A D; the latch and reset pairs mirrored about the block's axis; the or2 and inverter the kit's cells | decision at 1 mV 0.92 / 1.79 / 0.61 ns (<= 2); no evaluation after DONE |
| buffer | 42.0 x 33.3 um | 1399 um^2 | the followers and sinks mirrored, the reference diode between the sinks | out_vpk 0.393 / 0.392 / 0.395 V (>= 0.30), ring 0.003 / 0.007 / 0.001 mV (<= 1) |

The detector is drawn as two cells of its own, detector_hold (15586 um^2) and detector_bias
(16946 um^2), which the detector cell places and joins at VBN: the detbias bench breaks the bias
loop between them, so that its rows run on extracted netlists too. The kit's own KLayout LVS
(`make lvs-kit`) was run on the core and the tail DAC only (records lvs_kit_core,
lvs_kit_taildac); it was not run on the three blocks drawn since.

![core layout](plots/core_layout.png) ![tail DAC layout](plots/taildac_layout.png)

![detector layout](plots/detector_layout.png) ![comparator layout](plots/comparator_layout.png) ![buffer layout](plots/buffer_layout.png)

### Currents in the drawn lines

Every line that we draw and that carries more than 0.1 mA is sized for its worst average current,
which is code 31 at ff_hot, against the kit's DC limits from its technology LEF (Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a cut). The extraction holds capacitance only, so no
row can see a line that is too narrow, and we check it apart from the sign-off. Each layout script
lists its heavy lines (`LINES`) with a box around each. `layout/currents.py` measures the narrowest
cross-section of the metal in that box on the block's GDS and counts the cuts, so the table follows
the drawing. The currents come from record line_currents (bench currents, the blocks oscillating at
code 31 with the drawn blocks extracted): at ff_hot 8.65 mA of tail, 4.32 mA in each of the
collectors, 9.87 mA out of the DAC's VSS, 1.22 mA into its VCC, 2.05 mA through the buffer and
0.17 mA through the detector. A line drawn on stacked layers may carry the sum of its layers'
limits. `make test` fails where a listed line is over its limit, and where the table below is not
the drawing's (`make line-table` writes it).

Not listed are the metal inside the kit's devices and standard cells (the npn13G2's own bars, the
MOS contacts), the comparator (7.2 uW from VDDL at ff_hot while clocked, about 5 uA: record
comparator_power), the DAC's switch drivers and the branches inside the detector, each well under
0.1 mA.

The DAC's VSS pin is a Metal5 pad at the middle of its trunk, so that each half carries half the
current, and the units' common centroid is unchanged. `layout/irdrop.py` builds a resistor ladder
of the DAC's VSS and TAIL wiring from the drawing's dimensions and the LEF's sheet and cut
resistances, and gives each bit's weight error from its units' source rise (gm/Id 11.4 /V) and
drain drop (gds/Id 0.59 /V), at 0.277 mA a unit (record irdrop). The ladder runs from each unit's
strips through their Via1 cuts, along its row's bus, through the cuts onto the trunk, along the
trunk's stacked layers between the rows' taps and through the via stack to the pin; every unit that
is on, and every diode unit, sinks the unit current at its own node. It leaves out the Metal1 along
the fingers and the contacts (alike for every unit), the spread of current across a wide trunk, and
the drop's feedback on the currents, so its figures are first order:

| at code 31, ff_hot | before R38 | now |
|---|---|---|
| largest VSS rise, largest TAIL drop | 51.3 mV, 34.1 mV | 12.0 mV, 12.9 mV |
| bits 4 / 3 / 2 / 1 / 0 against the reference diode | +3.36 / -0.35 / +7.08 / +1.22 / +2.28 % | -1.10 / -0.69 / -1.51 / -1.16 / -0.37 % |
| bit 4 at code 16 | +1.37 % | -0.85 % |

The diode's own sources rise with the units', and NB follows them, so the error that the code
sees is the units' rise less the diode's. What all units share (about -13 % at code 31 against a
VSS pin taken as ideal, mostly the cuts under the pin at 20 ohm each) moves the whole DAC like its
reference's spread, which calibration absorbs.

<!-- line-currents: generated by layout/currents.py table; do not edit by hand -->
| block | line | layer | width or cuts | current (mA) | density | limit | |
|---|---|---|---|---|---|---|---|
| core | CP collector feed | Metal3 | 2.80 um | 4.32 | 1.54 mA/um | 2.00 | within |
| core | CN collector feed | Metal3 | 2.80 um | 4.32 | 1.54 mA/um | 2.00 | within |
| core | CP collector pad Via2 | Via2 | 138 cuts | 4.32 | 0.03 mA a cut | 0.40 | within |
| core | CN collector pad Via2 | Via2 | 138 cuts | 4.32 | 0.03 mA a cut | 0.40 | within |
| core | CP collector pad Via1 | Via1 | 138 cuts | 4.32 | 0.03 mA a cut | 0.40 | within |
| core | CN collector pad Via1 | Via1 | 138 cuts | 4.32 | 0.03 mA a cut | 0.40 | within |
| core | CP collector Metal1, pad down to QP | Metal1 | 14.75 um | 4.32 | 0.29 mA/um | 1.00 | within |
| core | CN collector Metal1, pad down to QN | Metal1 | 14.75 um | 4.32 | 0.29 mA/um | 1.00 | within |
| core | QP emitter strap Via2 | Via2 | 99 cuts | 4.33 | 0.04 mA a cut | 0.40 | within |
| core | QN emitter strap Via2 | Via2 | 99 cuts | 4.33 | 0.04 mA a cut | 0.40 | within |
| core | QP emitter join | Metal2+Metal3 | 3.11 um | 4.33 | 1.39 mA/um | 2.00 | within |
| core | QN emitter join | Metal2+Metal3 | 3.11 um | 4.33 | 1.39 mA/um | 2.00 | within |
| core | TAIL link Via2, both straps down | Via2 | 33 cuts | 8.65 | 0.26 mA a cut | 0.40 | within |
| core | TAIL link to the pin | Metal2 | 5.20 um | 8.65 | 1.66 mA/um | 2.00 | within |
| core | VCC strap to R1 | Metal2 | 1.00 um | 0.13 | 0.13 mA/um | 2.00 | within |
| core | R1 top head Via1 | Via1 | 4 cuts | 0.13 | 0.03 mA a cut | 0.40 | within |
| core | R1 bottom head Via1 onto the VB bus | Via1 | 4 cuts | 0.13 | 0.03 mA a cut | 0.40 | within |
| core | VB bus, R1 to R2 | Metal2 | 1.00 um | 0.13 | 0.13 mA/um | 2.00 | within |
| core | R2 top head Via1 | Via1 | 4 cuts | 0.13 | 0.03 mA a cut | 0.40 | within |
| core | R2 bottom head to the ring | Metal1 | 0.80 um | 0.13 | 0.16 mA/um | 1.00 | within |
| taildac | unit drain strip above its TAIL taps (every live unit alike) | Metal1 | 0.34 um | 0.28 | 0.82 mA/um | 1.00 | within |
| taildac | unit source strip above its VSS taps (half a unit; every live unit alike) | Metal1 | 0.30 um | 0.14 | 0.47 mA/um | 1.00 | within |
| taildac | unit source strips onto the VSS bus | Via1 | 6 cuts | 0.28 | 0.05 mA a cut | 0.40 | within |
| taildac | unit drain strip onto the TAIL bus | Via1 | 3 cuts | 0.28 | 0.09 mA a cut | 0.40 | within |
| taildac | row VSS bus at the trunk (row 0, six units) | Metal2 | 1.70 um | 1.67 | 0.98 mA/um | 2.00 | within |
| taildac | row VSS bus onto the trunk's Metal3 (row 0) | Via2 | 18 cuts | 1.67 | 0.09 mA a cut | 0.40 | within |
| taildac | row VSS bus on up to the trunk's Metal4 (row 0) | Via3 | 18 cuts | 1.67 | 0.09 mA a cut | 0.40 | within |
| taildac | row TAIL bus at the trunk (row 0, six units) | Metal2 | 1.20 um | 1.67 | 1.40 mA/um | 2.00 | within |
| taildac | row TAIL bus onto the trunk, Via2 (row 0) | Via2 | 32 cuts | 1.67 | 0.05 mA a cut | 0.40 | within |
| taildac | row TAIL bus on up the trunk, Via3 (row 0) | Via3 | 32 cuts | 1.67 | 0.05 mA a cut | 0.40 | within |
| taildac | row TAIL bus on up the trunk, Via4 (row 0) | Via4 | 32 cuts | 1.67 | 0.05 mA a cut | 0.40 | within |
| taildac | row NB bus at the trunk (row 3, two diode units) | Metal2 | 1.20 um | 0.49 | 0.41 mA/um | 2.00 | within |
| taildac | row NB bus onto the NB trunk (row 3) | Via2 | 4 cuts | 0.49 | 0.12 mA a cut | 0.40 | within |
| taildac | VSS trunk, lower half (rows 0-2 and the drivers) at the pin | Metal3+Metal4 | 6.00 um | 4.95 | 0.83 mA/um | 2.00 | within |
| taildac | VSS trunk, upper half (rows 3-5) at the pin | Metal3+Metal4 | 6.00 um | 4.92 | 0.82 mA/um | 2.00 | within |
| taildac | VSS pin, Via3 under the pad | Via3 | 72 cuts | 9.87 | 0.14 mA a cut | 0.40 | within |
| taildac | VSS pin, Via4 under the pad | Via4 | 72 cuts | 9.87 | 0.14 mA a cut | 0.40 | within |
| taildac | TAIL trunk (all of the tail at its top end) | Metal3+Metal4+Metal5 | 6.00 um | 8.65 | 1.44 mA/um | 2.00 | within |
| taildac | TAIL trunk's top end, Via3 | Via3 | 44 cuts | 8.65 | 0.20 mA a cut | 0.40 | within |
| taildac | TAIL trunk's top end, Via4 | Via4 | 44 cuts | 8.65 | 0.20 mA a cut | 0.40 | within |
| taildac | NB trunk above the rows (the diode's current) | Metal3 | 1.00 um | 1.22 | 1.22 mA/um | 2.00 | within |
| taildac | NB trunk's top, Via3 to the Metal4 line | Via3 | 10 cuts | 1.22 | 0.12 mA a cut | 0.40 | within |
| taildac | NB line over the array (Metal4) | Metal4 | 1.00 um | 1.22 | 1.22 mA/um | 2.00 | within |
| taildac | NB riser's top, Via3 to the Metal4 line | Via3 | 10 cuts | 1.22 | 0.12 mA a cut | 0.40 | within |
| taildac | VCC strap over the rppd heads (all of VCC at one end) | Metal2 | 1.70 um | 1.22 | 0.72 mA/um | 2.00 | within |
| taildac | VCC onto the reference rppd's head (80 % of VCC) | Via1 | 4 cuts | 0.97 | 0.24 mA a cut | 0.40 | within |
| taildac | VCC onto the compensation rppd's head (30 % of VCC) | Via1 | 4 cuts | 0.37 | 0.09 mA a cut | 0.40 | within |
| taildac | NB off the reference rppd's head, Via1 (80 % of VCC) | Via1 | 4 cuts | 0.97 | 0.24 mA a cut | 0.40 | within |
| taildac | NB off the reference rppd's head, Via2 (80 % of VCC) | Via2 | 8 cuts | 0.97 | 0.12 mA a cut | 0.40 | within |
| taildac | NB riser above the reference rppd (the diode's current) | Metal3 | 1.00 um | 1.22 | 1.22 mA/um | 2.00 | within |
| taildac | NB riser below the reference rppd (compensation branch, 30 % of VCC) | Metal3 | 1.00 um | 0.37 | 0.37 mA/um | 2.00 | within |
| taildac | NB across from the PMOS drain (compensation branch) | Metal3 | 1.65 um | 0.37 | 0.22 mA/um | 2.00 | within |
| taildac | PMOS drain, Via1 (compensation branch) | Via1 | 4 cuts | 0.37 | 0.09 mA a cut | 0.40 | within |
| taildac | PMOS drain, Via2 (compensation branch) | Via2 | 4 cuts | 0.37 | 0.09 mA a cut | 0.40 | within |
| taildac | NCS bar up to the compensation rppd (compensation branch) | Metal1 | 1.00 um | 0.37 | 0.37 mA/um | 1.00 | within |
| taildac | NCS bar under the PMOS (compensation branch) | Metal1 | 1.20 um | 0.37 | 0.30 mA/um | 1.00 | within |
| taildac | PMOS source leg (half the compensation branch) | Metal1 | 0.72 um | 0.18 | 0.25 mA/um | 1.00 | within |
| buffer | VCC bus, either pin feeding the whole buffer | Metal3 | 1.40 um | 2.05 | 1.46 mA/um | 2.00 | within |
| buffer | VSS bus, either pin taking the whole buffer | Metal4 | 1.70 um | 2.05 | 1.21 mA/um | 2.00 | within |
| buffer | VCC column up to the RREF head | Metal3 | 0.80 um | 0.14 | 0.17 mA/um | 2.00 | within |
| buffer | RREF VCC head Via1 | Via1 | 2 cuts | 0.14 | 0.07 mA a cut | 0.40 | within |
| buffer | RREF VCC head Via2 | Via2 | 2 cuts | 0.14 | 0.07 mA a cut | 0.40 | within |
| buffer | RREF VCC head pad | Metal1 | 0.67 um | 0.14 | 0.20 mA/um | 1.00 | within |
| buffer | NB down from the RREF head | Metal1 | 0.30 um | 0.14 | 0.46 mA/um | 1.00 | within |
| buffer | NB gate bar to the reference drain | Metal1 | 0.26 um | 0.14 | 0.53 mA/um | 1.00 | within |
| buffer | MREF drain up to the gate bar | Metal1 | 0.30 um | 0.14 | 0.46 mA/um | 1.00 | within |
| buffer | MREF source pad | Metal1 | 0.64 um | 0.14 | 0.21 mA/um | 1.00 | within |
| buffer | MREF source Via1 | Via1 | 8 cuts | 0.14 | 0.02 mA a cut | 0.40 | within |
| buffer | MREF source Via2 | Via2 | 8 cuts | 0.14 | 0.02 mA a cut | 0.40 | within |
| buffer | MREF source Via3 | Via3 | 8 cuts | 0.14 | 0.02 mA a cut | 0.40 | within |
| buffer | QP collector Via1 | Via1 | 6 cuts | 1.02 | 0.17 mA a cut | 0.40 | within |
| buffer | QP collector Via2 | Via2 | 6 cuts | 1.02 | 0.17 mA a cut | 0.40 | within |
| buffer | OUTP emitter riser | Metal2 | 0.80 um | 1.03 | 1.28 mA/um | 2.00 | within |
| buffer | MSP drain bus, outer side of the riser, 4 of 7 fingers | Metal2 | 1.00 um | 0.59 | 0.59 mA/um | 2.00 | within |
| buffer | MSP drain bus, inner side of the riser, 3 of 7 fingers | Metal2 | 1.00 um | 0.44 | 0.44 mA/um | 2.00 | within |
| buffer | MSP source 1 pad, one finger | Metal1 | 0.64 um | 0.15 | 0.23 mA/um | 1.00 | within |
| buffer | MSP source 1 Via1, one finger | Via1 | 8 cuts | 0.15 | 0.02 mA a cut | 0.40 | within |
| buffer | MSP source 1 Via2, one finger | Via2 | 8 cuts | 0.15 | 0.02 mA a cut | 0.40 | within |
| buffer | MSP source 1 Via3, one finger | Via3 | 8 cuts | 0.15 | 0.02 mA a cut | 0.40 | within |
| buffer | MSP drain 1 Via1, two fingers | Via1 | 2 cuts | 0.29 | 0.15 mA a cut | 0.40 | within |
| buffer | MSP source 2 pad, two fingers | Metal1 | 0.64 um | 0.29 | 0.46 mA/um | 1.00 | within |
| buffer | MSP source 2 Via1, two fingers | Via1 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP source 2 Via2, two fingers | Via2 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP source 2 Via3, two fingers | Via3 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP drain 2 Via1, two fingers | Via1 | 2 cuts | 0.29 | 0.15 mA a cut | 0.40 | within |
| buffer | MSP source 3 pad, two fingers | Metal1 | 0.64 um | 0.29 | 0.46 mA/um | 1.00 | within |
| buffer | MSP source 3 Via1, two fingers | Via1 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP source 3 Via2, two fingers | Via2 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP source 3 Via3, two fingers | Via3 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP drain 3 Via1, two fingers | Via1 | 2 cuts | 0.29 | 0.15 mA a cut | 0.40 | within |
| buffer | MSP source 4 pad, two fingers | Metal1 | 0.64 um | 0.29 | 0.46 mA/um | 1.00 | within |
| buffer | MSP source 4 Via1, two fingers | Via1 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP source 4 Via2, two fingers | Via2 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP source 4 Via3, two fingers | Via3 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSP drain 4 Via1, one finger | Via1 | 2 cuts | 0.15 | 0.07 mA a cut | 0.40 | within |
| buffer | QN collector Via1 | Via1 | 6 cuts | 1.02 | 0.17 mA a cut | 0.40 | within |
| buffer | QN collector Via2 | Via2 | 6 cuts | 1.02 | 0.17 mA a cut | 0.40 | within |
| buffer | OUTN emitter riser | Metal2 | 0.80 um | 1.03 | 1.28 mA/um | 2.00 | within |
| buffer | MSN drain bus, outer side of the riser, 4 of 7 fingers | Metal2 | 1.00 um | 0.59 | 0.59 mA/um | 2.00 | within |
| buffer | MSN drain bus, inner side of the riser, 3 of 7 fingers | Metal2 | 1.00 um | 0.44 | 0.44 mA/um | 2.00 | within |
| buffer | MSN source 1 pad, one finger | Metal1 | 0.64 um | 0.15 | 0.23 mA/um | 1.00 | within |
| buffer | MSN source 1 Via1, one finger | Via1 | 8 cuts | 0.15 | 0.02 mA a cut | 0.40 | within |
| buffer | MSN source 1 Via2, one finger | Via2 | 8 cuts | 0.15 | 0.02 mA a cut | 0.40 | within |
| buffer | MSN source 1 Via3, one finger | Via3 | 8 cuts | 0.15 | 0.02 mA a cut | 0.40 | within |
| buffer | MSN drain 1 Via1, two fingers | Via1 | 2 cuts | 0.29 | 0.15 mA a cut | 0.40 | within |
| buffer | MSN source 2 pad, two fingers | Metal1 | 0.64 um | 0.29 | 0.46 mA/um | 1.00 | within |
| buffer | MSN source 2 Via1, two fingers | Via1 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN source 2 Via2, two fingers | Via2 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN source 2 Via3, two fingers | Via3 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN drain 2 Via1, two fingers | Via1 | 2 cuts | 0.29 | 0.15 mA a cut | 0.40 | within |
| buffer | MSN source 3 pad, two fingers | Metal1 | 0.64 um | 0.29 | 0.46 mA/um | 1.00 | within |
| buffer | MSN source 3 Via1, two fingers | Via1 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN source 3 Via2, two fingers | Via2 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN source 3 Via3, two fingers | Via3 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN drain 3 Via1, two fingers | Via1 | 2 cuts | 0.29 | 0.15 mA a cut | 0.40 | within |
| buffer | MSN source 4 pad, two fingers | Metal1 | 0.64 um | 0.29 | 0.46 mA/um | 1.00 | within |
| buffer | MSN source 4 Via1, two fingers | Via1 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN source 4 Via2, two fingers | Via2 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN source 4 Via3, two fingers | Via3 | 8 cuts | 0.29 | 0.04 mA a cut | 0.40 | within |
| buffer | MSN drain 4 Via1, one finger | Via1 | 2 cuts | 0.15 | 0.07 mA a cut | 0.40 | within |
| detector | VCC trunk, both pins | Metal3 | 0.60 um | 0.17 | 0.28 mA/um | 2.00 | within |
| detector | VCC strap over the collectors | Metal1 | 1.00 um | 0.17 | 0.17 mA/um | 1.00 | within |
| detector | VSS line, ring to ring | Metal2 | 0.80 um | 0.18 | 0.22 mA/um | 2.00 | within |
<!-- line-currents end -->

## Run record (R8)

CPU time of each bench in the CI run of 4890deb (8 cores, up to 8 runs of sintap at once beside
the drawn blocks' configurations on two more; each run is one ngspice thread), as `.ci/run`
prints it (python3 -m sintap.runtimes; doc/records/ci.txt):

| bench | runs | CPU time of the bench | longest run | budget (architecture) |
|---|---|---|---|---|
| thr (30 samples x 4 supply ends) | 120 | 3103 s | 34 s | 10 min for 120 runs |
| top (the SAR's gate netlist in d_cosim) | 3 | 1274 s | 443 s | 8 min a corner |
| pn (a top run for the calibration, then .ac and .noise) | 3 | 1180 s | 407 s | 8 min |
| tune (20 points) | 3 | 529 s | 184 s | 6 min |
| model (block simulations, fits, transistor transients) | 3 | 513 s | 194 s | 8 min |
| startup | 3 | 225 s | 76 s | 2 min |
| detbias | 3 | 14 s | 5 s | 1 min |
| sar (RTL and gate netlist), flow (reads the routed SAR), leeson | 1 each | 3 s | 2 s | 6 min |
| spec check of sintap, all of the above | 141 | 6842 s (>= 3421 s on 2 cores); 1045 s wall | 443 s | |
| faults of sintap (tune at three corners on the bank fault; detbias with the detector redrawn; sar with the flow rebuilt) | | 296 s wall | | |
| the drawn blocks' own rows (detector_x, comparator_x, buffer_x, core_x, taildac_x) | 15 | 219 s, >= 110 s on 2 cores | 32 s | |
| build (make all), of which the OpenROAD flow of the SAR | | 154 s, 45 s | | |
| whole CI, clean clone, empty HOME | | 25 min 5 s (1505 s) wall on 8 cores | | 30 min |

Against the CI run of 3226ffb (the core and the tail DAC drawn), the spec check's CPU time grew
from 5784 s to 7858 s in the CI run of bc621d4: thr 2365 to 3511 s (its search shortened to seven
decisions and ngspice's KLU solver, design notes 47, hold it there), top 1218 to 1419 s, pn 1105 to
1412 s. That is past the 1,800 s of CPU that the drawn detector, comparator and buffer might add
(signoff/pending: ci_cpu_share; design notes 55). Redrawing the lines for their currents (R38) added
no bench and no run: the spec check took 6842 s here against 7858 s in the CI run of bc621d4, every
bench faster, so the difference is the machine's and not the design's. On a machine with 2 cores
the spec check needs at least 3421 s; with about 300 s for the faults (their CPU over two cores),
210 s for the blocks' configurations and 250 s for the build, the whole of CI comes to about 70
minutes (estimated from the CPU times above, not run).
Outside CI: bench gates (the logic in transistors) takes 175 / 549 / 163 s (records logic_power_*),
make curves 502 s on 2 jobs (record curves).

## What is not yet here

The tank and the inductor are not drawn, and the macro is not assembled. See `signoff/pending` for
every open item: the logic's own power is measured apart from the power row's figure
(power_logic); R6 (calibration while VCC ramps: a power-up condition instead); R5 at two crossing
corners; one mismatch sample of record top_mc without an operating point; CI's CPU time past an
earlier step's share; the LEF abstracts' repeated pin shapes (R42); and the project's own
layout-rule script (declined).
