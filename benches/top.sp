sintap top: the whole circuit calibrating itself, SAR in the loop
* Every analog block as transistors (ip/sintap.sp), the calibration SAR as the flow's gate netlist
* (6_final.v with the kit cells' Verilog) in ngspice's d_cosim (benches/sar_cosim.inc;
* build/flow/sar_gates.vvp from `make flow`) driving the code lines and reading DEC. (The same
* netlist as the kit's cells in transistors, 1224 MOS, took this bench 42 min at tt against 7.3 min,
* far over the 8-minute budget: design notes.) Bench: 40 MHz CLK from 2.5 ns through 50 ohm with
* 100 ps edges (so the SAR sees clock edges while EN is low and resets), EN edge at 30 ns (50 ohm,
* 100 ps), VREF 1.20 V and VTUNE 0.7 V through 1 kohm, BANK = 01, the next stage's input on each
* output (100 fF cap_cmim and an lv NMOS gate W 10 um L 0.13 um), DONE and FAIL into kit buffers.
* Start-up is kicked only by a seeded noise current across the tank, from EN (30 ns) for 1 ns:
* a PWL of 100 gaussian samples 10 ps apart, 1.7 uA rms (the tank's 4kT/Rp = 5.5e-23 A^2/Hz,
* Rp 300 ohm, over the 50 GHz that 10 ps steps carry), each drawn by agauss from the run's seed;
* no hand-set imbalance. (A source that runs on, trrandom, puts a breakpoint every step, which
* restarts the integrator at first order: it slowed the runs and shifted the frequency.)
* Final figures come from the last 35 ns (535..570 ns), after DONE (~503 ns). Power is from VCC and
* VDDL into the analog macro; the SAR in d_cosim draws nothing here (its VDDL power: bench gates).
* The tank's 2f0 common mode (R3, R16) is printed as its level, its ratio to the single-ended
* amplitude (kcm) and its phase against the carrier (cm2f0_phase_deg: 0 when the common mode peaks
* where either side peaks), from a Fourier sum over 70 carrier periods after DONE; thr takes these.
* Parameters a record may set with `signoff sim ... top --at NAME=VALUE` (defaults: the bench as
* the limits file runs it): vtune (V), bank (0..3, 0 = least C), and a VCC ramp after EN: VCC starts
* at vcc0 x vdd and ramps to vdd over tramp from EN (R6; default vcc0 = 1, no ramp); tstop, the
* run's length (default 570 ns), and stop = 0, which ties the macro's DONE pin low so that the
* comparator keeps firing after calibration. A run of 800 ns or more also prints the carrier's
* sidebands at +-40 and +-80 MHz (dBc) over its last 300 ns, from a Fourier sum under a 4-term
* Blackman-Harris window (sidelobes under -92 dB) at those frequencies alone.
.param vtune=0.7 ten=30n bank=1 vcc0=1 tramp=1n tstop=570n stop=1
VCC vcc 0 PWL(0 {vdd*vcc0} {ten} {vdd*vcc0} {ten+tramp} {vdd})
VDDL vddl 0 {vddl}
VVR vref_s 0 1.2
RVR vref_s vref 1k
VVT vtune_s 0 {vtune}
RVT vtune_s vtune 1k
VEN en_s 0 PULSE(0 {vddl} {ten} 100p 100p 1 2)
REN en_s en 50
VCK clk_s 0 PULSE(0 {vddl} 2.5n 100p 100p 12.4n 25n)
RCK clk_s clk 50
VB1 bank1 0 {vddl*floor(bank/2)}
VB0 bank0 0 {vddl*(bank-2*floor(bank/2))}
.include $ROOT/ip/sintap.sp
.if (stop == 1)
XDUT vcc vddl 0 en clk vref vtune bank1 bank0 outp outn s4 s3 s2 s1 s0 dec done sintap
.else
XDUT vcc vddl 0 en clk vref vtune bank1 bank0 outp outn s4 s3 s2 s1 s0 dec 0 sintap
.endif
.include $ROOT/benches/sar_cosim.inc
XSAR clk en dec s4 s3 s2 s1 s0 done fail vddl 0 sar_cosim vddl={vddl}
XLD ldone done vddl 0 sg13g2_buf_1
XLF lfail fail vddl 0 sg13g2_buf_1
* the next stage's input on each output
XCLP outp 0 cap_cmim w=8.16u l=8.16u
XCLN outn 0 cap_cmim w=8.16u l=8.16u
XNLP 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u
XNLN 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u
IKICK xdut.cp xdut.cn PWL(0 0 30n 0 {30n+10p} {agauss(0, 1.7u, 1)}
+ {30n+20p} {agauss(0, 1.7u, 1)} {30n+30p} {agauss(0, 1.7u, 1)} {30n+40p} {agauss(0, 1.7u, 1)}
+ {30n+50p} {agauss(0, 1.7u, 1)} {30n+60p} {agauss(0, 1.7u, 1)} {30n+70p} {agauss(0, 1.7u, 1)}
+ {30n+80p} {agauss(0, 1.7u, 1)} {30n+90p} {agauss(0, 1.7u, 1)} {30n+100p} {agauss(0, 1.7u, 1)}
+ {30n+110p} {agauss(0, 1.7u, 1)} {30n+120p} {agauss(0, 1.7u, 1)}
+ {30n+130p} {agauss(0, 1.7u, 1)} {30n+140p} {agauss(0, 1.7u, 1)}
+ {30n+150p} {agauss(0, 1.7u, 1)} {30n+160p} {agauss(0, 1.7u, 1)}
+ {30n+170p} {agauss(0, 1.7u, 1)} {30n+180p} {agauss(0, 1.7u, 1)}
+ {30n+190p} {agauss(0, 1.7u, 1)} {30n+200p} {agauss(0, 1.7u, 1)}
+ {30n+210p} {agauss(0, 1.7u, 1)} {30n+220p} {agauss(0, 1.7u, 1)}
+ {30n+230p} {agauss(0, 1.7u, 1)} {30n+240p} {agauss(0, 1.7u, 1)}
+ {30n+250p} {agauss(0, 1.7u, 1)} {30n+260p} {agauss(0, 1.7u, 1)}
+ {30n+270p} {agauss(0, 1.7u, 1)} {30n+280p} {agauss(0, 1.7u, 1)}
+ {30n+290p} {agauss(0, 1.7u, 1)} {30n+300p} {agauss(0, 1.7u, 1)}
+ {30n+310p} {agauss(0, 1.7u, 1)} {30n+320p} {agauss(0, 1.7u, 1)}
+ {30n+330p} {agauss(0, 1.7u, 1)} {30n+340p} {agauss(0, 1.7u, 1)}
+ {30n+350p} {agauss(0, 1.7u, 1)} {30n+360p} {agauss(0, 1.7u, 1)}
+ {30n+370p} {agauss(0, 1.7u, 1)} {30n+380p} {agauss(0, 1.7u, 1)}
+ {30n+390p} {agauss(0, 1.7u, 1)} {30n+400p} {agauss(0, 1.7u, 1)}
+ {30n+410p} {agauss(0, 1.7u, 1)} {30n+420p} {agauss(0, 1.7u, 1)}
+ {30n+430p} {agauss(0, 1.7u, 1)} {30n+440p} {agauss(0, 1.7u, 1)}
+ {30n+450p} {agauss(0, 1.7u, 1)} {30n+460p} {agauss(0, 1.7u, 1)}
+ {30n+470p} {agauss(0, 1.7u, 1)} {30n+480p} {agauss(0, 1.7u, 1)}
+ {30n+490p} {agauss(0, 1.7u, 1)} {30n+500p} {agauss(0, 1.7u, 1)}
+ {30n+510p} {agauss(0, 1.7u, 1)} {30n+520p} {agauss(0, 1.7u, 1)}
+ {30n+530p} {agauss(0, 1.7u, 1)} {30n+540p} {agauss(0, 1.7u, 1)}
+ {30n+550p} {agauss(0, 1.7u, 1)} {30n+560p} {agauss(0, 1.7u, 1)}
+ {30n+570p} {agauss(0, 1.7u, 1)} {30n+580p} {agauss(0, 1.7u, 1)}
+ {30n+590p} {agauss(0, 1.7u, 1)} {30n+600p} {agauss(0, 1.7u, 1)}
+ {30n+610p} {agauss(0, 1.7u, 1)} {30n+620p} {agauss(0, 1.7u, 1)}
+ {30n+630p} {agauss(0, 1.7u, 1)} {30n+640p} {agauss(0, 1.7u, 1)}
+ {30n+650p} {agauss(0, 1.7u, 1)} {30n+660p} {agauss(0, 1.7u, 1)}
+ {30n+670p} {agauss(0, 1.7u, 1)} {30n+680p} {agauss(0, 1.7u, 1)}
+ {30n+690p} {agauss(0, 1.7u, 1)} {30n+700p} {agauss(0, 1.7u, 1)}
+ {30n+710p} {agauss(0, 1.7u, 1)} {30n+720p} {agauss(0, 1.7u, 1)}
+ {30n+730p} {agauss(0, 1.7u, 1)} {30n+740p} {agauss(0, 1.7u, 1)}
+ {30n+750p} {agauss(0, 1.7u, 1)} {30n+760p} {agauss(0, 1.7u, 1)}
+ {30n+770p} {agauss(0, 1.7u, 1)} {30n+780p} {agauss(0, 1.7u, 1)}
+ {30n+790p} {agauss(0, 1.7u, 1)} {30n+800p} {agauss(0, 1.7u, 1)}
+ {30n+810p} {agauss(0, 1.7u, 1)} {30n+820p} {agauss(0, 1.7u, 1)}
+ {30n+830p} {agauss(0, 1.7u, 1)} {30n+840p} {agauss(0, 1.7u, 1)}
+ {30n+850p} {agauss(0, 1.7u, 1)} {30n+860p} {agauss(0, 1.7u, 1)}
+ {30n+870p} {agauss(0, 1.7u, 1)} {30n+880p} {agauss(0, 1.7u, 1)}
+ {30n+890p} {agauss(0, 1.7u, 1)} {30n+900p} {agauss(0, 1.7u, 1)}
+ {30n+910p} {agauss(0, 1.7u, 1)} {30n+920p} {agauss(0, 1.7u, 1)}
+ {30n+930p} {agauss(0, 1.7u, 1)} {30n+940p} {agauss(0, 1.7u, 1)}
+ {30n+950p} {agauss(0, 1.7u, 1)} {30n+960p} {agauss(0, 1.7u, 1)}
+ {30n+970p} {agauss(0, 1.7u, 1)} {30n+980p} {agauss(0, 1.7u, 1)}
+ {30n+990p} {agauss(0, 1.7u, 1)} {30n+1000p} {agauss(0, 1.7u, 1)} {30n+1.01n} 0)
.csparam vh={vddl/2}
.csparam vccv={vdd}
.csparam vddlv={vddl}
.csparam tstopv={tstop}
.csparam stopv={stop}
.tran 10p {tstop} 0 10p
.save v(xdut.cp) v(xdut.cn) v(xdut.tail) v(xdut.xc.bp) v(xdut.xc.bn) v(outp) v(outn) v(en) v(dec) v(clk)
+ v(s4) v(s3) v(s2) v(s1) v(s0) v(done) v(fail) i(vcc) i(vddl) v(xdut.det) v(xdut.ref)
.control
run
* the 40 MHz calibration clock's period, for the cycle count
let tclk = 25n
let vd = v(xdut.cp) - v(xdut.cn)
let vo = v(outp) - v(outn)
let vcm = 0.5 * (v(xdut.cp) + v(xdut.cn))
let vcep = v(xdut.cp) - v(xdut.tail)
let vcen = v(xdut.cn) - v(xdut.tail)
let vbcp = v(xdut.xc.bp) - v(xdut.cp)
let vbcn = v(xdut.xc.bn) - v(xdut.cn)
let pw = -(vccv * i(vcc) + vddlv * i(vddl))
let codev = 16*(v(s4) gt vh) + 8*(v(s3) gt vh) + 4*(v(s2) gt vh) + 2*(v(s1) gt vh) + (v(s0) gt vh)
let dev = abs(codev - 16)
* sentinels: a failed meas keeps the old value, so each is checked below
let t_en = -1
let t_done = -1
let t_first = -1
meas tran t_en when v(en)=vh rise=1
meas tran t_done when v(done)=vh rise=1
meas tran t_first when dev=0.5 rise=1
meas tran amp_v max vd from=535n to=570n
meas tran amp_min min vd from=535n to=570n
meas tran out_vpk max vo from=535n to=570n
meas tran vcep_max max vcep from=535n to=570n
meas tran vcen_max max vcen from=535n to=570n
meas tran vbcp_max max vbcp from=535n to=570n
meas tran vbcn_max max vbcn from=535n to=570n
meas tran p_avg avg pw from=535n to=570n
meas tran det_v avg v(xdut.det) from=535n to=570n
meas tran ref_v avg v(xdut.ref) from=535n to=570n
let n = length(codev)
let code = codev[n-1]
let done_end = v(done)[n-1] gt vh
let fail_end = v(fail)[n-1] gt vh
let vce_max_v = max(vcep_max, vcen_max)
let vbc_max_v = max(vbcp_max, vbcn_max)
let power_mw = p_avg * 1e3
let det_ref_mv = (det_v - ref_v) * 1e3
* the 2f0 common mode: vd = A cos(w (t - tpk)) with tpk a quarter period after a rising crossing;
* vcm = VCM + c cos(2 w (t - tpk) + phase), so a = c cos(phase), b = -c sin(phase)
let tz1 = -1
let tz2 = -1
meas tran tz1 when vd=0 rise=1 from=535n
meas tran tz2 when vd=0 rise=71 from=535n
if tz1 > 0 & tz2 > tz1
  let f0_ghz = 70 / (tz2 - tz1) / 1e9
  let tpk = tz1 + 0.25e-9 / f0_ghz
  let cmc = vcm * cos(4 * pi * f0_ghz * 1e9 * (time - tpk))
  let cms = vcm * sin(4 * pi * f0_ghz * 1e9 * (time - tpk))
  meas tran cm_ic integ cmc from=$&tz1 to=$&tz2
  meas tran cm_is integ cms from=$&tz1 to=$&tz2
  let cm_a = 2 * cm_ic / (tz2 - tz1)
  let cm_b = 2 * cm_is / (tz2 - tz1)
  let vcm_2f0_mv = 1e3 * sqrt(cm_a^2 + cm_b^2)
  let cm2f0_kcm = vcm_2f0_mv * 1e-3 / (0.5 * amp_v)
  let cm2f0_phase_deg = 180 / pi * atan(-cm_b / cm_a)
  if cm_a < 0
    let cm2f0_phase_deg = cm2f0_phase_deg + 180
  end
  if cm2f0_phase_deg > 180
    let cm2f0_phase_deg = cm2f0_phase_deg - 360
  end
else
  echo "Error: top: no carrier crossings after DONE for the 2f0 common mode"
end
if t_en > 0 & t_done > t_en & t_first > t_en
  let cal_cycles = floor((t_done - t_first)/tclk + 0.5) + 1
  let en_to_done_ns = (t_done - t_en) * 1e9
else
  let cal_cycles = 99
  let en_to_done_ns = -1
  echo "top: DONE or the first code step was not seen"
end
* the SAR's path: the code it applies and the comparator's answer at each decision (CLK's falling
* edges at 15 ns + k 25 ns, from the first code step to DONE; DEC read 5 ns after the edge)
let amp_lo = -1
let dr_lo = 0
if t_first > 0 & t_done > t_first
  let tf = 15n
  while tf < t_done + 13n
    if tf > t_first - 13n
      let i1 = floor(mean(time lt tf) * n + 0.5)
      let i2 = floor(mean(time lt (tf + 5n)) * n + 0.5)
      let cv = codev[i1]
      let dbit = v(dec)[i2] gt vh
      let tf_ns = tf * 1e9
      let ta = tf - 5n
      let tb = tf - 2n
*     amplitude: the peak over the last 5 ns before the edge; DET - REF: its mean over the last 2 ns
      let wa = (time gt ta) * (time le tf)
      let wb = (time gt tb) * (time le tf)
      let amp_k = vecmax(vd * wa)
      let dr_k = 1e3 * mean((v(xdut.det) - v(xdut.ref)) * wb) / mean(wb)
      let amp_k_mv = amp_k * 1e3
      echo "sar decision at $&tf_ns ns: code $&cv, DEC $&dbit, amplitude $&amp_k_mv mV, DET - REF $&dr_k mV"
      if dbit = 0 & cv = code - 1
        let amp_lo = amp_k
        let dr_lo = dr_k
      end
    end
    let tf = tf + tclk
  end
end
* the threshold in the closed loop (R16): DET - REF = 0 interpolated in amplitude between the code
* under the final one, as tried in the search (DEC 0), and the final code after DONE
if amp_lo > 0 & det_ref_mv > dr_lo
  let thr_loop_mv = 1e3 * (amp_lo + (0 - dr_lo) * (amp_v - amp_lo) / (det_ref_mv - dr_lo))
  print thr_loop_mv
else
  echo "top: no trial at the code under the final one with DEC 0: thr_loop_mv not measured"
end
echo "figures: drawn blocks extracted (core, tail DAC, detector, comparator, buffer) and tank and inductor schematic, as signoff/sintap.toml supplies them; all schematic with --schematic; the SAR as the flow's gate netlist in d_cosim; power_mw without the logic, whose VDDL power bench gates gives"
print amp_v amp_min out_vpk vce_max_v vbc_max_v power_mw det_v ref_v det_ref_mv
print f0_ghz vcm_2f0_mv cm2f0_kcm cm2f0_phase_deg
echo "code = $&code"
echo "done = $&done_end"
echo "fail = $&fail_end"
echo "cal_cycles = $&cal_cycles"
echo "en_to_done_ns = $&en_to_done_ns"
* sidebands of the calibrated carrier (R30), in a long run only
if tstopv > 790n & tz2 > tz1
  let ta = tstopv - 300n
  let phw = 2 * pi * (time - ta) / 300n
  let wbh = 0.35875 - 0.48829 * cos(phw) + 0.14128 * cos(2 * phw) - 0.01168 * cos(3 * phw)
  let sbv = vector(5)
  foreach k 2 0 1 3 4
    let fk = f0_ghz * 1e9 + ($k - 2) * 40e6
    let xc = vd * wbh * cos(2 * pi * fk * time)
    let xs = vd * wbh * sin(2 * pi * fk * time)
    meas tran sb_c integ xc from=$&ta to=$&tstopv
    meas tran sb_s integ xs from=$&ta to=$&tstopv
    let sbv[$k] = sqrt(sb_c^2 + sb_s^2)
  end
  let sideband_m80_dbc = 20 * log10(sbv[0] / sbv[2])
  let sideband_m40_dbc = 20 * log10(sbv[1] / sbv[2])
  let sideband_p40_dbc = 20 * log10(sbv[3] / sbv[2])
  let sideband_p80_dbc = 20 * log10(sbv[4] / sbv[2])
  print sideband_m80_dbc sideband_m40_dbc sideband_p40_dbc sideband_p80_dbc
end
.endc
.end
