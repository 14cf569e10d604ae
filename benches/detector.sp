detector: trip, ripple, settling, VREF source and headroom of the replica-referenced peak detector
* The detector (ip/detector.sp) loaded by its next stage, the comparator (ip/comparator.sp),
* clocked at 40 MHz through 50 ohm with 100 ps edges, so that the kickback pattern is in. The tank
* is two single-ended waveforms (VCC + carrier + 2f0 common mode, as in thr) through 150 ohm a side.
* Amplitude programme (differential peak, V):
*   0-5 ns ramp in to 0.65, hold to 40 ns; 40-41 ns drop 250 mV to 0.40 (slew, settling), hold to 80;
*   80-85 ns to 0.50, hold to 105 (ripple at 95-105 ns, REF); 105-110 ns to 0.42;
*   110-260 ns ramp 0.42 -> 0.58 (trip: DET = REF, read just before each CLK fall, interpolated).
* tran 1: corner temperature, clock on: REF, trip. tran 2: clock parked high (comparator in reset,
* its load still there, no kickback): ripple, slew and settling of the detector alone, to 105 ns.
* tran 5 (run second): VREF source 0 ohm, corner temperature: trip. tran 3, 4: -40 C and 85 C: trip.
* Figures:
*   trip_mv            differential peak at DET = REF, this corner's temperature, VREF through 1 kohm
*                      (the ramp's 1.1 mV/ns and the ~1 ns filter put it ~1 mV high)
*   trip_m40_mv, trip_85_mv   the same at -40 C and 85 C (R1)
*   trip_r0_mv         VREF with no source resistance; dtrip_rvref_mv = trip_mv - trip_r0_mv (R9)
*   ripple_mv          2f0 ripple on the hold cap before the RC filter at 0.50 V (R5); ripple_det_mv after it
*   slew_mv_ns         DET's fall rate after the 250 mV drop (20 % to 60 % of its step)
*   settle_ns          from the drop until DET stays within 1 mV of its final value
*   ref_v              REF at 0.50 V drive; sink_vds_min_v: least sink Vds (hold node with no carrier)

.param f0 = 2.44g
.param phi = 30
.param kcm = 0.1
.param cmph = 0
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
BTP tp 0 V = {vdd} + 0.5*v(ampf)*cos(2*pi*{f0}*time + {phi*pi/180}) + {kcm}*0.5*v(ampf)*cos(4*pi*{f0}*time + {2*phi*pi/180 + cmph*pi/180})
BTN tn 0 V = {vdd} - 0.5*v(ampf)*cos(2*pi*{f0}*time + {phi*pi/180}) + {kcm}*0.5*v(ampf)*cos(4*pi*{f0}*time + {2*phi*pi/180 + cmph*pi/180})
RTP tp cp 150
RTN tn cn 150

XDET cp cn vref det ref vcc 0 detector
XCMP det ref clk dec vddl 0 comparator
XWDEC dec 0 cparasitic c=5f

.save v(ampf) v(det) v(ref) v(xdet.deth) v(xdet.refh)
.control
* ---- no carrier: least sink Vds (the hold nodes sit at V_DB - Vbe and VREF - Vbe)
op
let sink_vds_min_v = v(xdet.deth)
if v(xdet.refh) < sink_vds_min_v
  let sink_vds_min_v = v(xdet.refh)
end
print sink_vds_min_v

* ---- tran 1: corner temperature, clock on
tran 10p 260n
meas tran ref_v find v(ref) at=99n
print ref_v
let trip_v = -1
* trip: DET - REF just before the CLK falls at 12.4 + 25k ns (k = 4..9, on the ramp), first
* sign change from below, interpolated in amplitude
let ddv = v(det) - v(ref)
let kk = 4
let dprev = 0
let aprev = 0
while kk < 10
  let tk = 12.4e-9 + 25e-9*kk
  meas tran dk find ddv at=$&tk
  meas tran ak find v(ampf) at=$&tk
  if kk > 4
    if dprev < 0
      if dk >= 0
        let trip_v = aprev + (ak - aprev)*(0 - dprev)/(dk - dprev)
      end
    end
  end
  let dprev = dk
  let aprev = ak
  let kk = kk + 1
end
if trip_v > 0
  let trip_mv = 1000*trip_v
  print trip_mv
else
  echo detector error: no trip on the ramp at the corner temperature
end
set trip_ct = "$&trip_v"

* ---- tran 5: VREF with no source resistance, corner temperature (run second)
alterparam rvref = 1m
reset
tran 10p 260n
let trip_v = -1
* trip: DET - REF just before the CLK falls at 12.4 + 25k ns (k = 4..9, on the ramp), first
* sign change from below, interpolated in amplitude
let ddv = v(det) - v(ref)
let kk = 4
let dprev = 0
let aprev = 0
while kk < 10
  let tk = 12.4e-9 + 25e-9*kk
  meas tran dk find ddv at=$&tk
  meas tran ak find v(ampf) at=$&tk
  if kk > 4
    if dprev < 0
      if dk >= 0
        let trip_v = aprev + (ak - aprev)*(0 - dprev)/(dk - dprev)
      end
    end
  end
  let dprev = dk
  let aprev = ak
  let kk = kk + 1
end
if trip_v > 0
  let trip_r0_mv = 1000*trip_v
  let dtrip_rvref_mv = 1000*($trip_ct - trip_v)
  print trip_r0_mv dtrip_rvref_mv
else
  echo detector error: no trip on the ramp with a 0 ohm VREF source
end
alterparam rvref = 1k
reset

* ---- tran 2: clock parked: slew and settling after the 250 mV drop at 40 ns, ripple at 0.50 V
alterparam ckon = 0
reset
tran 10p 105n
meas tran ripple_h pp v(xdet.deth) from=95n to=105n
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
alterparam ckon = 1
reset

* ---- tran 3, 4: trip at -40 C and 85 C
option temp = -40
tran 10p 260n
let trip_v = -1
* trip: DET - REF just before the CLK falls at 12.4 + 25k ns (k = 4..9, on the ramp), first
* sign change from below, interpolated in amplitude
let ddv = v(det) - v(ref)
let kk = 4
let dprev = 0
let aprev = 0
while kk < 10
  let tk = 12.4e-9 + 25e-9*kk
  meas tran dk find ddv at=$&tk
  meas tran ak find v(ampf) at=$&tk
  if kk > 4
    if dprev < 0
      if dk >= 0
        let trip_v = aprev + (ak - aprev)*(0 - dprev)/(dk - dprev)
      end
    end
  end
  let dprev = dk
  let aprev = ak
  let kk = kk + 1
end
if trip_v > 0
  let trip_m40_mv = 1000*trip_v
  print trip_m40_mv
else
  echo detector error: no trip on the ramp at -40 C
end
option temp = 85
tran 10p 260n
let trip_v = -1
* trip: DET - REF just before the CLK falls at 12.4 + 25k ns (k = 4..9, on the ramp), first
* sign change from below, interpolated in amplitude
let ddv = v(det) - v(ref)
let kk = 4
let dprev = 0
let aprev = 0
while kk < 10
  let tk = 12.4e-9 + 25e-9*kk
  meas tran dk find ddv at=$&tk
  meas tran ak find v(ampf) at=$&tk
  if kk > 4
    if dprev < 0
      if dk >= 0
        let trip_v = aprev + (ak - aprev)*(0 - dprev)/(dk - dprev)
      end
    end
  end
  let dprev = dk
  let aprev = ak
  let kk = kk + 1
end
if trip_v > 0
  let trip_85_mv = 1000*trip_v
  print trip_85_mv
else
  echo detector error: no trip on the ramp at 85 C
end

.endc
.end
