sintap detector_x: slew and 2f0 ripple of the drawn peak detector (R5)
* Configuration signoff/detector.toml (kind analog): the block's own row, run on its extracted
* netlist. Stimulus and load as in the detector bench's first transient: the tank's two single-ended
* waveforms (VCC + carrier + the closed loop's 2f0 common mode) behind the tank's impedance, VREF
* through 1 kohm, and the comparator on DET and REF with CLK parked high (in reset, no kickback).
* Amplitude (differential peak): 0-5 ns ramp to 0.65 V, 40-41 ns drop to 0.40 V, 80-85 ns to 0.50 V.
* Figures: ripple_mv (hold node, 95-105 ns, before the RC filter), ripple_det_mv (DET, after it),
* slew_mv_ns (DET's fall from 20 % to 60 % of the 250 mV drop's step), settle_ns (to within 1 mV),
* ref_v, and sink_vds_min_v (the lower hold node with no carrier).

.param f0 = 2.44g
.param phi = 30
* 2f0 common mode at each corner, read from the temperature: the detector bench's figures
.param kcm_tt = 0.0109
.param cmph_tt = -19.4
.param kcm_ss = 0.0074
.param cmph_ss = -50.5
.param kcm_ff = 0.0109
.param cmph_ff = -21.6
BKCM kcmn 0 V = temper < -10 ? {kcm_ss} : (temper > 50 ? {kcm_ff} : {kcm_tt})
BCMPH cmphn 0 V = temper < -10 ? {cmph_ss} : (temper > 50 ? {cmph_ff} : {cmph_tt})

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VRS vrs 0 1.2
RVR vrs vref 1k
VCK cks 0 {vddl}
RCK cks clk 50

VAMP ampf 0 pwl(0 0 5n 0.65 40n 0.65 41n 0.40 80n 0.40 85n 0.50 105n 0.50)
BTP tp 0 V = {vdd} + 0.5*v(ampf)*cos(2*pi*{f0}*time + {phi*pi/180}) + v(kcmn)*0.5*v(ampf)*cos(4*pi*{f0}*time + {2*phi*pi/180} + v(cmphn)*pi/180)
BTN tn 0 V = {vdd} - 0.5*v(ampf)*cos(2*pi*{f0}*time + {phi*pi/180}) + v(kcmn)*0.5*v(ampf)*cos(4*pi*{f0}*time + {2*phi*pi/180} + v(cmphn)*pi/180)
* tank impedance per side: 80 ohm in series and -70 ohm times the other side's current
RTP tp tpa 80
HTP tpa tpb VIN -70
VIP tpb cp 0
RTN tn tna 80
HTN tna tnb VIP -70
VIN tnb cn 0

XDET cp cn vref det ref vcc 0 detector
XCMP det ref clk 0 dec vddl 0 comparator

.save v(ampf) v(det) v(ref) v(xdet.xhold.deth) v(xdet.xhold.refh)
.control
op
let sink_vds_min_v = v(xdet.xhold.deth)
if v(xdet.xhold.refh) < sink_vds_min_v
  let sink_vds_min_v = v(xdet.xhold.refh)
end
print sink_vds_min_v

tran 10p 105n
meas tran ripple_h pp v(xdet.xhold.deth) from=95n to=105n
meas tran ripple_f pp v(det) from=95n to=105n
meas tran ref_v find v(ref) at=99n
let ripple_mv = 1000*ripple_h
let ripple_det_mv = 1000*ripple_f
print ripple_mv ripple_det_mv ref_v
meas tran dhi find v(det) at=40n
meas tran dlo find v(det) at=79.5n
let d20 = dhi - 0.2*(dhi - dlo)
let d60 = dhi - 0.6*(dhi - dlo)
meas tran t20 when v(det)=$&d20 fall=1 from=40n
meas tran t60 when v(det)=$&d60 fall=1 from=40n
let slew_mv_ns = 1000*(d20 - d60)/((t60 - t20)*1e9)
let dband = dlo + 0.001
meas tran tset when v(det)=$&dband fall=last from=40n
let settle_ns = (tset - 40e-9)*1e9
print slew_mv_ns settle_ns
echo "figures: the detector and comparator extracted, as signoff/detector.toml supplies them"
.endc
.end
