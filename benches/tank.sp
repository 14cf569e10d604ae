sintap tank bench: ind_q10 + tank, loaded by the blocks that hang on it, small signal
* Three copies of the same tank, each with the same loads:
*   A  inductor + tank, differential 1 A AC current between CP and CN: resonance (phase of Z = 0)
*   B  tank alone, fed its DC level through 1 mH bench chokes (open at RF, 3e-8 S error):
*      differential C and Q at 2.44 GHz, and the varactor and bank branches' Q from their own
*      currents (through the kit cap_cmim's 55 mohm series resistor, read at its inner node)
*   C  inductor + tank, 1 A AC into each of CP and CN in phase: common-mode impedance per side
* per bank code (BANK1:0 = 0..3) and VTUNE point (0.2 0.45 0.7 0.95 1.2 V).
* Loads on each copy, the next stages as the macro wires them (ip/sintap.sp): the core (extracted
* where signoff has its layout) with its tail DAC at code 0 and EN low, the detector (VREF 1.20 V
* through 1 kohm), and the buffer with the next stage's input on each output (as top). The tail
* is off because small signal cannot hold an oscillating pair: with its tail on, the pair's negative
* conductance would leave nothing to read a Q or a resonance from. So the pair's junctions sit at
* zero current here (depletion capacitance only); the diffusion charge that they carry over an
* oscillation cycle is in the tune bench, which is a transient of the running VCO.
* Prints per point fres_b<B>_v<K>_ghz, cdiff_/cvar_/cbank_b<B>_v<K>_pf, qc_/qvar_/qbank_b<B>_v<K>
* (whole capacitance, varactor branch, bank branches; Q at 2.44 GHz), zcm_2f0_b<B>_v<K>_ohm; per
* bank f_lo/f_hi_b<B>_ghz, zcm_2f0_ohm_b<B> (worst over VTUNE), overlap_b<B>_pct; and cap_ratio,
* overlap_min_pct, tank_covered_pct, zcm_2f0_ohm, tank_meas_failed. Small signal: the varactor C
* at the oscillation's swing is the tune bench's (R14). The tank is schematic; under `signoff sim`
* the core and the tail DAC are their extracted netlists (the other loads schematic).
* On the kit as installed, every AC point at ff_hot (85 C) is NaN (the varactor's well diode dsubw,
* vj = 0.1 with TLEVC = 0, crosses zero at 52.5 C): design notes 13; the overlay of `make kit` runs it.
.param vt=0.7 bb0=0 bb1=0

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
* VTUNE and BANK from the bench through 1 kohm, as the macro's pins are driven; each copy has
* its own, so copy C's common-mode drive cannot reach copies A and B through the varactor wells
VT vts 0 {vt}
VB0 b0s 0 {bb0*vddl}
VB1 b1s 0 {bb1*vddl}
RVTA vts vta 1k
RB0A b0s b0a 1k
RB1A b1s b1a 1k
RVTB vts vtb 1k
RB0B b0s b0b 1k
RB1B b1s b1b 1k
RVTC vts vtc 1k
RB0C b0s b0c 1k
RB1C b1s b1c 1k

.subckt tankload CP CN VCC VDDL VSS
* the core and its tail DAC, off (code 0, EN low: the macro before calibration)
XC CP CN TAIL VCC VSS core
XD TAIL VSS VSS VSS VSS VSS VSS VCC VDDL VSS taildac
* the detector, its VREF from the bench through 1 kohm
VVR VREFS VSS 1.2
RVR VREFS VREF 1k
XDET CP CN VREF DET REF VCC VSS detector
* the buffer, and the next stage's input on each output (100 fF cap_cmim and an lv NMOS gate)
XBUF CP CN OUTP OUTN VCC VSS buffer
XCLP OUTP VSS cap_cmim w=8.16u l=8.16u
XCLN OUTN VSS cap_cmim w=8.16u l=8.16u
XNLP VSS OUTP VSS VSS sg13_lv_nmos w=10u l=0.13u
XNLN VSS OUTN VSS VSS sg13_lv_nmos w=10u l=0.13u
.ends tankload

* copy A: differential resonance
XLA cpa cna vcc ind_q10
XTA cpa cna vta b0a b1a vcc 0 tank
XLDA cpa cna vcc vddl 0 tankload
IA cna cpa dc 0 ac 1

* copy B: capacitance and Q without the inductor
LFP vcc cpb 1m
LFN vcc cnb 1m
XTB cpb cnb vtb b0b b1b vcc 0 tank
XLDB cpb cnb vcc vddl 0 tankload
IB cnb cpb dc 0 ac 1

* copy C: common mode
XLC cpc cnc vcc ind_q10
XTC cpc cnc vtc b0c b1c vcc 0 tank
XLDC cpc cnc vcc vddl 0 tankload
ICP 0 cpc dc 0 ac 1
ICN 0 cnc dc 0 ac 1

.control
set noaskquit
let w0 = 2*pi*2.44e9
set plist = ( )
let b = 0
while b < 4
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2)
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  let k = 0
  foreach vv 0.2 0.45 0.7 0.95 1.2
    alterparam vt = $vv
    reset
    * 1 MHz grid, 2.44 GHz on it
    ac lin 4201 1.8g 6g
    set plist = ( $plist $curplot )
    let zd = v(cpa) - v(cna)
    let fres = 0
    meas ac fres when vp(zd)=0 cross=1
    let f2 = 2*fres
    let zc = 1e9
    meas ac zc find vm(cpc) at=$&f2
    * copy B: admittance of the whole tuning capacitance and of its varactor and bank branches
    let vdb = v(cpb) - v(cnb)
    let yt = 1/vdb
    * varactor branch, CP side, through XCCP1/2 (the kit's R1 = 55 mohm sits on PLUS = GP)
    let iv = (v(xtb.xccp1.1) - v(xtb.gp))/0.055 + (v(xtb.xccp2.1) - v(xtb.gp))/0.055
    let yv = iv/vdb
    * bank branches, CP side, through XCB0P, XCB1AP, XCB1BP (R1 on PLUS = CP)
    let ib = (v(cpb) - v(xtb.xcb0p.1))/0.055 + (v(cpb) - v(xtb.xcb1ap.1))/0.055 + (v(cpb) - v(xtb.xcb1bp.1))/0.055
    let yb = ib/vdb
    let ytr = real(yt)
    let yti = imag(yt)
    let yvr = real(yv)
    let yvi = imag(yv)
    let ybr = real(yb)
    let ybi = imag(yb)
    let gtk = 0
    let bt = 0
    let gv = 0
    let bv = 0
    let gb = 0
    let bbk = 0
    meas ac gtk find ytr at=2.44e9
    meas ac bt find yti at=2.44e9
    meas ac gv find yvr at=2.44e9
    meas ac bv find yvi at=2.44e9
    meas ac gb find ybr at=2.44e9
    meas ac bbk find ybi at=2.44e9
    let ok = 1
    if fres < 1e9
      let ok = 0
    end
    if zc > 1e8
      let ok = 0
    end
    if bt < 1e-6
      let ok = 0
    end
    if gtk < 1e-9
      let ok = 0
    end
    if ok < 0.5
      echo "tank bench: a measurement failed at bank $&b, VTUNE $vv"
    end
    let fg = fres/1e9
    let cdiff = bt/w0
    let cp = cdiff*1e12
    let cvp = bv/w0*1e12
    let cbp = bbk/w0*1e12
    let qc = bt/gtk
    let qv = bv/gv
    let qb = bbk/gb
    echo "fres_b{$&b}_v{$&k}_ghz = $&fg"
    echo "cdiff_b{$&b}_v{$&k}_pf = $&cp"
    echo "cvar_b{$&b}_v{$&k}_pf = $&cvp"
    echo "cbank_b{$&b}_v{$&k}_pf = $&cbp"
    echo "qc_b{$&b}_v{$&k} = $&qc"
    echo "qvar_b{$&b}_v{$&k} = $&qv"
    echo "qbank_b{$&b}_v{$&k} = $&qb"
    echo "zcm_2f0_b{$&b}_v{$&k}_ohm = $&zc"
    let k = k + 1
  end
  let b = b + 1
end
* gather: points in order bank 0..3, VTUNE 0.2..1.2
let fr = vector(20)
let cd = vector(20)
let zcm = vector(20)
let okall = vector(20)
let j = 0
foreach p $plist
  let fr[j] = {$p}.fres
  let cd[j] = {$p}.cdiff
  let zcm[j] = {$p}.zc
  let okall[j] = {$p}.ok
  let j = j + 1
end
let nfail = 20 - 20*mean(okall)
echo "tank_meas_failed = $&nfail"
let ratio = vecmax(cd)/vecmin(cd)
echo "cap_ratio = $&ratio"
* per bank: flo at VTUNE 0.2 (most C), fhi at 1.2; bank 3 is the lowest band, bank 0 the highest
let ovmin = 1e3
let b = 0
while b < 4
  let i0 = 5*b
  let i4 = 5*b + 4
  let flo = fr[i0]/1e9
  let fhi = fr[i4]/1e9
  let zb = max(max(max(zcm[i0], zcm[i0+1]), max(zcm[i0+2], zcm[i0+3])), zcm[i4])
  echo "f_lo_b{$&b}_ghz = $&flo"
  echo "f_hi_b{$&b}_ghz = $&fhi"
  echo "zcm_2f0_ohm_b{$&b} = $&zb"
  if b > 0
    * overlap of band b with band b-1 (the next higher), as a share of the narrower of the two
    let j0 = i0 - 5
    let j4 = i0 - 1
    let wlo = fr[i4] - fr[i0]
    let whi = fr[j4] - fr[j0]
    let wmin = min(wlo, whi)
    let ov = 100*(fr[i4] - fr[j0])/wmin
    echo "overlap_b{$&b}_pct = $&ov"
    let ovmin = min(ovmin, ov)
  end
  let b = b + 1
end
echo "overlap_min_pct = $&ovmin"
* 2.36..2.52 GHz covered by the union (the bands are contiguous when every overlap > 0)
let ulo = vecmin(fr)
let uhi = vecmax(fr)
let cov = 100*(min(uhi, 2.52e9) - max(ulo, 2.36e9))/0.16e9
if cov < 0
  let cov = 0
end
if ovmin < 0
  let cov = 0
end
echo "tank_covered_pct = $&cov"
let zmax = vecmax(zcm)
echo "zcm_2f0_ohm = $&zmax"
.endc
.end
