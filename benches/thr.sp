thr: detector + comparator threshold, found by a successive approximation inside one transient
* Detector and comparator as transistors (ip/detector.sp, ip/comparator.sp), driven by the tank's
* single-ended waveforms: VCC + carrier + the closed loop's 2f0 common mode, behind the tank's
* impedance (150 ohm a side differential, 10 ohm common mode). Carrier 2.44 GHz (61 x 40 MHz, so its phase against CLK stays fixed within a
* run); that phase is drawn from the sample's seed (R4). CLK 40 MHz through 50 ohm, 100 ps edges;
* VREF 1.20 V through 1 kohm. A bench-side SAR (benches/thr_sa.v in d_cosim, Icarus) sets the drive
* amplitude word on CLK's rising edges and reads DEC: 7 decisions, 1 mV steps from 436 mV. The
* window, 436-563 mV, holds the row's 455-545 mV; a sample outside it reads at its edge and is
* flagged in a trace line.
* Prints threshold_mv (differential peak amplitude at the trip point, mid-step of the last word).
* Needs build/thr/thr_sa.vvp: iverilog -o build/thr/thr_sa.vvp benches/thr_sa.v

.param f0 = 2.44g
* carrier phase against CLK, degrees, from the sample's seed. ngspice draws aunif() again at each
* reference of the parameter, so it is drawn once into a node and read from there.
.param phi = aunif(180, 180)
VPHI phn 0 {phi}
* 2f0 common mode on the collectors (R16): kcm x single-ended amplitude, at phase cmph (degrees)
* against twice the carrier phase (0: the common mode peaks where either side peaks; negative: after).
* The figures are the closed loop's, typed in from the top bench (core and tail DAC extracted,
* other blocks schematic; after DONE, 535-570 ns, VTUNE 0.7 V, bank 01; doc/records/top_corners.txt,
* `signoff sim signoff/sintap.toml top --corner tt,ss_cold,ff_hot` of 2026-12-24, commit 6618f89):
*   tt       2.82 mV  kcm 0.0109  -19.4 deg  (amp_v 0.520 V, code 13)
*   ss_cold  1.91 mV  kcm 0.0074  -50.5 deg  (amp_v 0.517 V, code 19)
*   ff_hot   2.98 mV  kcm 0.0109  -21.6 deg  (amp_v 0.547 V, code 10)
* The deck is not told its corner, and vdd, vddl move within a corner (the threshold row's supply
* ends), so the corner is read from the simulation temperature, the one thing that is the corner's
* alone: below -10 C ss_cold (-40 C), above 50 C ff_hot (85 C), else tt (27 C); behavioural sources
* read it as temper. Each run prints the kcm and cmph it used.
.param kcm_tt = 0.0109
.param cmph_tt = -19.4
.param kcm_ss = 0.0074
.param cmph_ss = -50.5
.param kcm_ff = 0.0109
.param cmph_ff = -21.6
BKCM kcmn 0 V = temper < -10 ? {kcm_ss} : (temper > 50 ? {kcm_ff} : {kcm_tt})
BCMPH cmphn 0 V = temper < -10 ? {cmph_ss} : (temper > 50 ? {cmph_ff} : {cmph_tt})
* amplitude word: differential peak = a0 + code*lsb (+ lsb/2 when done)
.param a0 = 0.436
.param lsb = 1m

* ---- supplies and reference
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VRS vrs 0 1.2
RVR vrs vref 1k

* ---- clock: 40 MHz, high first (comparator in reset), falling edges at 12.5 + 25k ns
VCK cks 0 pulse({vddl} 0 12.45n 100p 100p 12.4n 25n)
RCK cks clk 50

* ---- SAR (bench side): CLK and DEC into Icarus, amplitude bits out
ABCK [clk dec] [dclk ddec] brin
.model brin adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)
ASAR [dclk ddec] [db6 db5 db4 db3 db2 db1 db0 dhalf ddone] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/thr/thr_sa.vvp"]
ABOUT [db6 db5 db4 db3 db2 db1 db0 dhalf ddone] [b6 b5 b4 b3 b2 b1 b0 bh done] brout
.model brout dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n)

* ---- drive amplitude (differential peak, V), smoothed over ~1 ns like a settling tank
BAMP amp 0 V = {a0} + {lsb}*(64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0) + 0.5*v(bh))
RAF amp ampf 1k
CAF ampf 0 1p

* ---- tank waveforms: open-circuit sources behind the tank's impedance (R16). The tank bench gives
* Rp/2 = 150 ohm a side for differential currents and ~10 ohm for common-mode ones (the centre-tapped
* inductor's common-mode path), so each side has Z11 = (Rcm + Rdm)/2 = 80 ohm in series and a CCVS
* carrying Z12 = (Rcm - Rdm)/2 = -70 ohm times the other side's current: a common-mode current sees
* 80 - 70 = 10 ohm, a differential one 80 + 70 = 150 ohm. VIP, VIN sense the currents into the
* detector. The carrier ramps in over 5 ns like a starting tank (a carrier at full swing in the
* operating point would charge the coupling caps off centre).
VENV env 0 pwl(0 0 5n 1)
BTP tp 0 V = {vdd} + 0.5*v(env)*v(ampf)*cos(2*pi*{f0}*time + v(phn)*pi/180) + v(kcmn)*0.5*v(env)*v(ampf)*cos(4*pi*{f0}*time + 2*v(phn)*pi/180 + v(cmphn)*pi/180)
BTN tn 0 V = {vdd} - 0.5*v(env)*v(ampf)*cos(2*pi*{f0}*time + v(phn)*pi/180) + v(kcmn)*0.5*v(env)*v(ampf)*cos(4*pi*{f0}*time + 2*v(phn)*pi/180 + v(cmphn)*pi/180)
RTP tp tpa 80
HTP tpa tpb VIN -70
VIP tpb cp 0
RTN tn tna 80
HTN tna tnb VIP -70
VIN tnb cn 0

* ---- the blocks
XDET cp cn vref det ref vcc 0 detector
XCMP det ref clk 0 dec vddl 0 comparator
* DEC's load: the SAR's input (a kit flop's D pin ~2 fF) and its wire
XWDEC dec 0 cparasitic c=5f

.save v(amp) v(det) v(ref) v(dec) v(clk) v(done) v(phn) v(kcmn) v(cmphn)
.control
tran 10p 256n
* the SAR decides on the rising edges at 75, 125, 150 ... 250 ns (3 + 2 + 5*1 = 10 cycles)
* and holds the last word plus half a step from 250 ns on
meas tran done_v find v(done) at=255n
meas tran phase_deg find v(phn) at=255n
meas tran kcm_used find v(kcmn) at=255n
meas tran cmph_used find v(cmphn) at=255n
meas tran amp_end find v(amp) at=255n
meas tran ddiff find v(det) at=237.3n
meas tran rdiff find v(ref) at=237.3n
if done_v > 0.9
  let threshold_mv = 1000*amp_end
  if threshold_mv < 436.6 | threshold_mv > 563.4
    echo thr trace: at the edge of the search window, so the threshold lies at or beyond it
  end
  let det_ref_mv = 1000*(ddiff - rdiff)
  print threshold_mv
  echo "figures: the detector and comparator that the configuration lists (extracted once drawn), the SAR bench-side"
  echo thr trace: DET minus REF just before the last decision, mV: $&det_ref_mv
  echo thr trace: carrier phase against CLK, degrees: $&phase_deg
  echo thr trace: 2f0 common mode kcm $&kcm_used at $&cmph_used degrees
else
  echo Error: thr bench: the successive approximation did not finish
end
.endc
.end
