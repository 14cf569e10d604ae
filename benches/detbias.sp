detbias: stability and start-up of the detector's sink-bias loop (R17)
* The detector (ip/detector.sp) alone: VREF from 1.20 V through 1 kohm; CP and CN at VCC through
* the inductor's series resistance (ind_q10's rs, 1.53 ohm a half), as its centre tap holds them
* with no carrier; DET and REF loaded by the comparator (ip/comparator.sp) with CLK parked high
* (reset) through 50 ohm: the .ac needs one operating point, and the bias loop meets DET and REF
* only through the sinks' drains (the clock's kickback is the detector bench's matter).
* Two copies, each with its own supplies (ona, onb below), VREF, tank-node and clock resistors:
*   XDET       the detector as the macro has it: operating point and start-up
*   XH + XB    its two parts (detector_hold, detector_bias), the bias loop broken between VBN
*              (QR0's collector, the sinks' gate) and VBG (MNR's gate) by a probe: Tian's method,
*              one run with a voltage injection (VPB) and one with a current injection (IPB)
* Loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2) (Middlebrook), Tv = -v(vbo)/v(vbi) in the voltage run,
* Ti = i_o/i_i in the current run (i_o into VBN's side through the probe, i_i into VBG's side).
* Sink current: a twin of the sink (two single fingers, as XMSD1 and XMSD2) with its gate and
* drain driven by unity buffers from XDET's VBN and hold node, read through an ammeter: the same
* Vgs and Vds as the sink, and it loads neither node.
* Figures:
*   pm_deg, ugf_mhz   phase margin at the first fall of |T| through 1, and that frequency
*   gm_db             -|T| in dB where T's phase first reaches -180 deg (sweep to 100 GHz)
*   t0_db             |T| at 10 Hz
*   isink_ua          sink current at the operating point (found from .nodesets near the working point)
*   start_pct         sink current at 2 us, VCC and VREF's source ramped from 0 over 0-1 us, in %
*                     of isink_ua
*   vbn_v, vbe_v      the sinks' gate (QR0's Vce) and QR0's Vbe at the operating point
*   pwr_mw            the detector's power from VCC at the operating point
*   dvbn_mv           XDET's VBN minus the broken copy's at the operating point (the probe joins them at DC)

.param v0 = 1
.param inj = 0
.param ona = 1
.param onb = 0

* v0 = 1: supplies at their values (operating point, .ac); v0 = 0: ramp from 0 over 1 us.
* ona, onb power XDET's and the broken copy's supplies: each analysis powers one copy, because
* with the start-up leak left out (the planted fault) the two together found no operating point
* where each alone did
VCC vcc 0 pwl(0 {vdd*v0*ona} 1u {vdd*ona})
VRS vrs 0 pwl(0 {1.2*v0*ona} 1u {1.2*ona})
VCCB vccb 0 {vdd*onb}
VRSB vrsb 0 {1.2*onb}
VDDL vddl 0 {vddl}
VCK ckh 0 {vddl}

* ---- XDET: the detector as the macro has it
VIA vcc vcca 0
RCPA vcca cpa 1.53
RCNA vcca cna 1.53
RVRA vrs vrefa 1k
XDET cpa cna vrefa deta refa vcca 0 detector
RCKA ckh clka 50
XCMPA deta refa clka 0 deca vddl 0 comparator
XWDA deca 0 cparasitic c=5f

* sink current probe: twin of XMSD1 and XMSD2, gate and drain buffered from XDET
EPG pg 0 xdet.vbn 0 1
EPD pd 0 xdet.xhold.deth 0 1
VPA pd pdm 0
XMPR1 pdm pg 0 0 sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPR2 pdm pg 0 0 sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* ---- XH + XB: the same detector with the bias loop broken at VBN / VBG
RCPB vccb cpb 1.53
RCNB vccb cnb 1.53
RVRB vrsb vrefb 1k
XH cpb cnb vrefb detb refb vbo vccb 0 detector_hold
XB vbo vbi vccb 0 detector_bias
VPB vbo vbi dc 0 ac {1-inj}
IPB 0 vbi dc 0 ac {inj}
* the broken copy's operating point: 3 Mohm from VCC into its VBN (0.5 uA beside the start-up
* leak's ~11 uA). With the leak left out (the planted fault) this copy has a zero-current state
* as well as the working one, and ngspice found neither without it. It serves pm_deg only, which
* it lowers a little (design notes 53)
RSB vccb vbo 3meg
RCKB ckh clkb 50
XCMPB detb refb clkb 0 decb vddl 0 comparator
XWDB decb 0 cparasitic c=5f

* the working state, not the zero-current one
.nodeset v(xdet.vbn)=0.35 v(vbo)=0.35 v(vbi)=0.35
* and near the working point on the loop's other nodes and the hold nodes, both copies: without the
* start-up leak (the planted fault) the operating point at -40 C failed from VBN alone (design notes 34)
.nodeset v(xdet.xbias.wb)=0.55 v(xdet.xbias.xb)=0.75 v(xdet.xhold.deth)=0.25 v(xdet.xhold.refh)=0.45
.nodeset v(xb.wb)=0.55 v(xb.xb)=0.75 v(xh.deth)=0.25 v(xh.refh)=0.45
* and on the comparators' input tails: with CLK parked high their switch is off and only leakage
* sets TS, so at ss_cold gmin and source stepping failed with both tails left free
.nodeset v(xcmpa.ts)=0.4 v(xcmpb.ts)=0.4
* and on the followers' bases and the ladder tap (VDB ~ 1.2 V x 34/41): the extracted detector
* without its start-up leak (the planted fault) found no operating point without them
.nodeset v(xdet.xhold.bp)=0.99 v(xdet.xhold.bn)=0.99 v(xdet.xhold.br)=1.19 v(xdet.xhold.vdb)=0.995
.nodeset v(xh.bp)=0.99 v(xh.bn)=0.99 v(xh.br)=1.19 v(xh.vdb)=0.995

.save v(vcc) v(vbo) v(vbi) i(vpb) i(vpa) i(via) v(xdet.vbn) v(xdet.xbias.xb) v(xdet.xhold.deth)
.control
* ---- operating point: sink current, bias voltages, power
let isink = -1
let vbn_v = -1
op
let isink = i(vpa)
let vbn_v = v(xdet.vbn)
let vbe_v = v(xdet.xbias.xb)
let pwr_mw = 1000*v(vcc)*i(via)
let isink_ua = 1e6*isink
if isink < 1e-6 | vbn_v < 0.1
  echo Error: detbias: the operating point is not the working one (isink $&isink A, VBN $&vbn_v V)
  let isink = -1
else
  print isink_ua vbn_v vbe_v pwr_mw
end
set isink_s = "$&isink"
set vbn_s = "$&vbn_v"

* ---- loop gain, Tian's two runs at one break point, on the broken copy alone
alterparam ona = 0
alterparam onb = 1
reset
op
let dvbn_mv = 1000*($vbn_s - v(vbo))
print dvbn_mv
ac dec 40 10 100g
let tv = -v(vbo)/v(vbi)
set acv = "$curplot"
alterparam inj = 1
reset
ac dec 40 10 100g
let io = -i(vpb)
let ti = io/(1 - io)
let tv = {$acv}.tv
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let t0_db = db(tl[0])
let t0_re = real(tl[0])
let ugf = -1
let fgm = -1
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
meas ac fgm when tph=-180 fall=1
if t0_re <= 0
  echo Error: detbias: loop gain not positive at 10 Hz (real part $&t0_re): not negative feedback
else
  if ugf > 0
    let pm_deg = 180 + phu
    let ugf_mhz = ugf/1e6
    print t0_db pm_deg ugf_mhz
  else
    echo Error: detbias: |T| never falls through 1 up to 100 GHz
  end
  if fgm > 0
    meas ac tgm find tmag at=fgm
    let gm_db = -db(tgm)
    let fgm_ghz = fgm/1e9
    print gm_db fgm_ghz
  else
    echo Error: detbias: the loop's phase never reaches -180 deg up to 100 GHz
  end
end

* ---- start-up: VCC and VREF's source ramp from 0 over 1 us; sink current at 2 us
alterparam v0 = 0
alterparam ona = 1
alterparam onb = 0
reset
tran 1n 2u
let ist = -1
meas tran ist find i(vpa) at=2u
meas tran vbn_end find v(xdet.vbn) at=2u
if $isink_s > 0
  let start_pct = 100*ist/$isink_s
  print start_pct vbn_end
else
  echo Error: detbias: no working operating point to compare the start-up with
end
echo "figures: the detector, its two halves and the comparator as drawn (extracted), unless --schematic"
.endc
.end
