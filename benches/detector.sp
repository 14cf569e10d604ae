detector: trip, ripple, settling, VREF source and headroom of the replica-referenced peak detector
* The detector (ip/detector.sp) loaded by its next stage, the comparator (ip/comparator.sp),
* clocked at 40 MHz through 50 ohm with 100 ps edges, so that the kickback pattern is in. The tank
* is two single-ended waveforms (VCC + carrier + the closed loop's 2f0 common mode) behind the tank's
* impedance (150 ohm a side differential, 10 ohm common mode), as in thr (R16).
* Amplitude programme (differential peak, V):
*   0-5 ns ramp in to 0.65, hold to 40 ns; 40-41 ns drop 250 mV to 0.40 (slew, settling), hold to 80;
*   80-85 ns to 0.50, hold to 105 (ripple at 95-105 ns, REF); 105-110 ns to 0.42;
*   110-260 ns ramp 0.42 -> 0.58 (trip: DET = REF, read just before each CLK fall, interpolated).
* First a transient with CLK parked high (comparator in reset, its load still there, no kickback):
* ripple, slew and settling of the detector alone, to 105 ns. Then four trip runs, clock on: the
* corner's temperature (and REF), VREF with a 0 ohm source, -40 C, 85 C.
* Figures (schematic):
*   trip_mv            differential peak at DET = REF, this corner's temperature, VREF through 1 kohm
*                      (the ramp's 1.1 mV/ns and the ~1 ns filter put it ~1 mV high, calculated)
*   trip_m40_mv, trip_85_mv   the same at -40 C and 85 C (R1)
*   trip_r0_mv         VREF with no source resistance; dtrip_rvref_mv = trip_mv - trip_r0_mv (R9)
*   ripple_mv          2f0 ripple on the hold cap before the RC filter at 0.50 V (R5); ripple_det_mv after it
*   slew_mv_ns         DET's fall rate after the 250 mV drop (20 % to 60 % of its step)
*   settle_ns          from the drop until DET stays within 1 mV of its final value
*   ref_v              REF at 0.50 V drive; sink_vds_min_v: least sink Vds (hold node with no carrier)
*   bias_pp_mv         peak-to-peak of the sinks' gate (the Vbe/R loop's output) over 20-105 ns, clock parked

.param f0 = 2.44g
.param phi = 30
* 2f0 common mode: kcm x single-ended amplitude at cmph degrees, the closed loop's, the same
* figures as thr's (top bench, record top_corners: cm2f0_kcm, cm2f0_phase_deg at each corner).
* The corner is read from the temperature as in thr (below -10 C ss_cold's, above 50 C ff_hot's,
* else tt's), so the -40 C and 85 C trip runs take the cold and hot corners' common mode.
.param kcm_tt = 0.0109
.param cmph_tt = -19.4
.param kcm_ss = 0.0074
.param cmph_ss = -50.5
.param kcm_ff = 0.0109
.param cmph_ff = -21.6
BKCM kcmn 0 V = temper < -10 ? {kcm_ss} : (temper > 50 ? {kcm_ff} : {kcm_tt})
BCMPH cmphn 0 V = temper < -10 ? {cmph_ss} : (temper > 50 ? {cmph_ff} : {cmph_tt})
.param ckon = 1
.param rvref = 1k

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VRS vrs 0 1.2
RVR vrs vref {rvref}
* ckon = 0 parks CLK high (comparator held in reset)
VCK cks 0 pulse({vddl} {vddl*(1-ckon)} 12.45n 100p 100p 12.4n 25n)
RCK cks clk 50

* amplitude programme (bench side)
VAMP ampf 0 pwl(0 0 5n 0.65 40n 0.65 41n 0.40 80n 0.40 85n 0.50 105n 0.50 110n 0.42 260n 0.58)
BTP tp 0 V = {vdd} + 0.5*v(ampf)*cos(2*pi*{f0}*time + {phi*pi/180}) + v(kcmn)*0.5*v(ampf)*cos(4*pi*{f0}*time + {2*phi*pi/180} + v(cmphn)*pi/180)
BTN tn 0 V = {vdd} - 0.5*v(ampf)*cos(2*pi*{f0}*time + {phi*pi/180}) + v(kcmn)*0.5*v(ampf)*cos(4*pi*{f0}*time + {2*phi*pi/180} + v(cmphn)*pi/180)
* tank impedance per side: Z11 = 80 ohm in series, Z12 = -70 ohm times the other side's current
* (common mode 80 - 70 = 10 ohm, differential 80 + 70 = 150 ohm), as in thr
RTP tp tpa 80
HTP tpa tpb VIN -70
VIP tpb cp 0
RTN tn tna 80
HTN tna tnb VIP -70
VIN tnb cn 0

XDET cp cn vref det ref vcc 0 detector
XCMP det ref clk 0 dec vddl 0 comparator
XWDEC dec 0 cparasitic c=5f

.save v(ampf) v(det) v(ref) v(xdet.xhold.deth) v(xdet.xhold.refh) v(xdet.vbn)
.control
* ---- no carrier: least sink Vds (the hold nodes sit at V_DB - Vbe and VREF - Vbe)
op
let sink_vds_min_v = v(xdet.xhold.deth)
if v(xdet.xhold.refh) < sink_vds_min_v
  let sink_vds_min_v = v(xdet.xhold.refh)
end
print sink_vds_min_v

* ---- clock parked: slew and settling after the 250 mV drop at 40 ns, ripple at 0.50 V
alterparam ckon = 0
reset
tran 10p 105n
meas tran ripple_h pp v(xdet.xhold.deth) from=95n to=105n
meas tran ripple_f pp v(det) from=95n to=105n
let ripple_mv = 1000*ripple_h
let ripple_det_mv = 1000*ripple_f
print ripple_mv ripple_det_mv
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
meas tran bias_pp pp v(xdet.vbn) from=20n to=105n
let bias_pp_mv = 1000*bias_pp
print bias_pp_mv
alterparam ckon = 1

* ---- trip runs, clock on: 1 at the corner's temperature, VREF through 1 kohm; 2 the same with
* no VREF source resistance (R9); 3 at -40 C and 4 at 85 C (R1), VREF through 1 kohm.
* Trip: DET - REF just before the CLK falls at 12.4 + 25k ns (k = 4..9, on the ramp), the first
* sign change from below, interpolated in amplitude.
foreach run 1 2 3 4
  if $run = 2
    alterparam rvref = 1m
  end
  if $run = 3
    alterparam rvref = 1k
  end
  * reset sets the deck's own temperature again, so a run's temperature follows it
  reset
  if $run = 3
    option temp = -40
  end
  if $run = 4
    option temp = 85
  end
  tran 10p 260n
  if $run = 1
    meas tran ref_v find v(ref) at=99n
  end
  let trip_v = -1
  let ddv = v(det) - v(ref)
  let kk = 4
  let dprev = 0
  let aprev = 0
  while kk < 10
    let tk = 12.4e-9 + 25e-9*kk
    meas tran dk find ddv at=$&tk
    meas tran ak find v(ampf) at=$&tk
    if kk > 4 & trip_v < 0 & dprev < 0 & dk >= 0
      let trip_v = aprev + (ak - aprev)*(0 - dprev)/(dk - dprev)
    end
    let dprev = dk
    let aprev = ak
    let kk = kk + 1
  end
  if trip_v < 0
    echo Error: detector bench: no trip on the ramp in trip run $run
  end
  * each run's figures are printed here: every tran makes a new current plot, and a vector made
  * under one is not seen under the next
  if $run = 1
    let trip_mv = 1000*trip_v
    print ref_v trip_mv
    set trip_ct = "$&trip_v"
  end
  if $run = 2
    let trip_r0_mv = 1000*trip_v
    let dtrip_rvref_mv = 1000*($trip_ct - trip_v)
    print trip_r0_mv dtrip_rvref_mv
  end
  if $run = 3
    let trip_m40_mv = 1000*trip_v
    print trip_m40_mv
  end
  if $run = 4
    let trip_85_mv = 1000*trip_v
    print trip_85_mv
  end
end
echo "figures: drawn blocks extracted (core, tail DAC, detector, comparator, buffer) and tank and inductor schematic, as signoff/sintap.toml supplies them; all schematic with --schematic"

.endc
.end
