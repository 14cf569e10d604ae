# sintap

sintap is a 2.4 GHz differential LC VCO hard macro in IHP SG13G2 for a low-power ISM-band
transceiver. Its core is an npn13G2 cross-coupled pair with quasi-capacitive tapping (Tasic and
Serdijn, "Concept of Quasi-Capacitive Tapping of Bipolar VCOs"): each base is driven from the
opposite collector through a cap_cmim divider of ratio n = 1 + CA/CB = 2.5, so the tank swings n
times the base drive while the transistors stay out of saturation and breakdown, and the bases
take their own DC bias. At start-up the VCO calibrates its own amplitude: a peak detector and a
StrongARM comparator judge the swing against a VREF-ratiometric threshold, and a SAR sets the
5-bit tail DAC to the lowest code that passes.

This is a first cut: every block is hand-written SPICE on the kit's devices, simulated as a
schematic (nothing is drawn yet).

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
   DEC, CLK, EN ── sar_cal (SystemVerilog; in ngspice's d_cosim) ── S4:0 (code) ── kit buffers ── taildac
```

Blocks, one file each: `ip/ind_q10.sp`, `ip/tank.sp`, `ip/core.sp`, `ip/taildac.sp`,
`ip/detector.sp`, `ip/comparator.sp`, `ip/buffer.sp`, wired in `ip/sintap.sp`; the calibration
logic is `rtl/sar_cal.sv`.

## Results

Schematic figures (every analog block as transistors from its netlist, the SAR's RTL in
d_cosim), from `signoff run signoff/sintap.toml` on 2026-12-24; phase noise from `signoff sim
signoff/sintap.toml pn` of the same day, after its Kvco fix (design notes 6).
Corners: tt 1.5 V / 1.2 V / 27 C; ss_cold 1.4 V / 1.08 V / -40 C (passives and HBT wcs);
ff_hot 1.6 V / 1.32 V / 85 C (bcs). On the kit as installed no run at ff_hot holds the varactors:
the kit's varactor model fails above 52.5 C (design notes 13). The ff_hot column is the project's
stand-in (`make ffhot`: the same benches on a shadow of the kit with only that model's well diode
mended), which is not a sign-off; those rows stay open in `signoff/pending`. The datasheet
(`docs/datasheet.md`) has the rest, with the phase-noise terms and the run record.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: out_vpk after calibration (top) | >= 0.30 V | 0.553 V | — | — | met (schematic) |
| function: out_vpk, every corner (top) | >= 0.30 V | 0.553 V | 0.522 V | 0.584 V (stand-in) | open (ff_hot) |
| amplitude: amp_v after calibration (top) | 0.40-0.65 V | 0.564 V, code 13 | 0.540 V, code 19 | 0.593 V, code 10 (stand-in) | open (ff_hot) |
| vce: peak Vce after calibration (top) | <= 1.5 V | 1.220 V | 1.266 V | 1.176 V (stand-in) | open (ff_hot) |
| vbc: peak Vbc forward (top) | <= 0.4 V | 0.181 V | 0.177 V | 0.195 V (stand-in) | open (ff_hot) |
| power (top) | <= 12 mW at tt | 8.64 mW | — | — | met (schematic) |
| startup: t90 at code 16 (startup) | <= 200 ns, extracted | 11.1 ns | 17.6 ns | 7.8 ns (stand-in) | open (ff_hot, not drawn) |
| tuning: 2.36-2.52 GHz covered (tune) | 100 %, extracted | 100 % (2.200-2.698 GHz) | 100 % (2.128-2.618 GHz) | 100 % (2.282-2.774 GHz, stand-in) | open (ff_hot, not drawn) |
| threshold: 30 mismatch samples x 4 supply ends (thr) | 455-545 mV | 482.5-521.5 mV over 120 runs | — | — | met (schematic) |
| phase_noise at 1 MHz, an estimate (pn) | <= -108 dBc/Hz, extracted | -117.1 | -117.6 | -116.5 (stand-in) | open (ff_hot, not drawn) |
| leeson_1m / leeson_2m, estimator known answer (leeson) | -127.0 +-0.05 / 6.0 +-0.05 dB | -127.02 / 6.02 dB | — | — | met |
| sar_bench / sar_reset (sar, Icarus) | 0 / 0 | 0 of 130 cases / 0 unknown | — | — | met |
| model_agreement, flow_route, setup/hold slow/fast | as locked | no bench yet | | | open |

The top run at tt shows the calibration on transistor-level core, detector and comparator (its
"sar decision" lines, read on CLK's falling edges): after its start-up wait at code 16 the SAR
keeps 16 (DEC 1), tries 8 and 12 (DEC 0, two cycles each), 14 and 13 (DEC 1), and loads 13 with
DONE 7 cycles after its first trial and 472.6 ns after EN (`signoff sim signoff/sintap.toml top
--corner tt`, 2026-12-24).

## On a fresh machine

The tools the project needs: ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest and NumPy, GNU make, and
`signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the open list
(`signoff/pending`).

Run the whole circuit calibrating itself at the typical corner, and print its figures (about
8 minutes):

    make top

Pass the tests (pytest of the measurement and estimator code, the SAR's self-checking bench and
its reset test):

    make test

CI (`.ci/run`) installs what these use, builds from source, runs `make test`, prints the open
list, and runs `signoff run` on each configuration in `signoff/`: 16 min 35 s on 8 cores from a
clean clone (2026-12-24), ending SIGNOFF OPEN.

## Layout of the repository

`ip/` blocks · `rtl/` calibration SAR · `benches/` ngspice decks and command benches ·
`sintap/` Python: gm/I tables, measurements, the phase-noise estimator, with `tests/` ·
`tests/sar/` the SAR's Icarus benches · `signoff/` configuration, locked limits, open list ·
`docs/` datasheet, design notes, design review table, gm/I tables.
