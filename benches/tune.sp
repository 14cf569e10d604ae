sintap tune: oscillation frequency over 4 banks x 5 VTUNE points, code 16
* The oscillating VCO as transistors: ind_q10 + tank + core + taildac at code 16 (D4 and EN high,
* static, from t = 0), with the buffer (and the next stage's input on each output) and the detector
* as loads. VTUNE through 1 kohm, VREF 1.20 V through 1 kohm, BANK bits static through 1 kohm.
* Each point is one transient of 32 ns started from its operating point and kicked only by a
* seeded noise current across the tank: a PWL of 100 gaussian samples, 10 ps apart, 1.7 uA rms,
* for the first 1 ns (Python random.Random(16).gauss; the tank's own thermal noise 4kT/Rp, Rp
* 300 ohm, over the 50 GHz that 10 ps steps carry), then zero; no hand-set imbalance. A noise
* source that runs on (trrandom) puts a breakpoint every 10 ps, which restarts the integrator
* at first order (backward Euler) and cost 0.7 % of frequency and 3x the run time. The
* oscillation is at full amplitude by 15 ns at tt and by ~20 ns at ss_cold (bank 3, VTUNE 0.2,
* the least loop gain); the frequency comes from 24 rising zero crossings of the differential
* tank voltage after 20 ns (24 periods fit before 32 ns down to 2.0 GHz).
* Integration: trapezoidal with 8 ps steps reads the frequency low by (w h)^2/12 = 0.15 %. Gear,
* set for every run in signoff/sintap.toml, reads it low by 0.5 % at 10 ps and 0.2 % at 5 ps
* (numerical damping), so this bench switches to trap after each reset.
* Operating point: the varactor gates sit at VSS through 486 kohm (tank.sp) only when the operating
* point converged; ngspice's fallback when it does not (transient op) leaves them charged, and the
* varactors then tune low (design notes). Each point reads both gates at t = 0, and one more than
* 10 mV off VSS (or not read) fails the point: no frequency. With the blocks redrawn for their
* currents, KLU found no operating point at ss_cold (a singular matrix at REF and in the DAC's
* drivers, every point); 1e12 ohm from each node to ground (rshunt) lets it converge, to the
* frequencies that Sparse finds without it (design notes 66).
* All 20 points in one ngspice run. Prints fosc_b<B>_v<K> (GHz) and vtune_v<K> (V);
* the post script (python3 -m sintap.measure coverage) makes covered_pct, f_lo_ghz and
* f_hi_ghz of them; also vpk_b<B>_v<K>, the differential peak (V) at code 16, uncalibrated. Figures are schematic.
.param vt=0.7 bb0=0 bb1=0
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VVR vref_s 0 1.2
RVR vref_s vref 1k
VVT vtune_s 0 {vt}
RVT vtune_s vtune 1k
VB0 b0_s 0 {bb0*vddl}
RB0 b0_s b0 1k
VB1 b1_s 0 {bb1*vddl}
RB1 b1_s b1 1k
* code 16 and EN high, static logic levels from the bench through 1 kohm
VHI hi_s 0 {vddl}
RD4 hi_s d4 1k
REN hi_s en 1k
VLO lo 0 0
XL cp cn vcc ind_q10
XT cp cn vtune b0 b1 vcc 0 tank
XC cp cn tail vcc 0 core
XD tail lo lo lo lo d4 en vcc vddl 0 taildac
XDET cp cn vref det ref vcc 0 detector
XBUF cp cn outp outn vcc 0 buffer
* the next stage's input on each output: 100 fF cap_cmim (8.16 um square) and an lv NMOS gate
XCLP outp 0 cap_cmim w=8.16u l=8.16u
XCLN outn 0 cap_cmim w=8.16u l=8.16u
XNLP 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u
XNLN 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u
* seeded start-up kick (see header)
IKICK cp cn dc 0 PWL(
+ 0p 0u 10p -1.25u 20p 1.49u 30p -1.6u 40p 0.922u 50p -2.1u
+ 60p 1.34u 70p -0.134u 80p 2.41u 90p 1.44u 100p 0.0917u 110p -0.479u
+ 120p 0.809u 130p -0.0606u 140p -1.46u 150p 1.04u 160p -4.12u 170p -0.0793u
+ 180p 3.6u 190p 0.894u 200p -2.36u 210p 1.85u 220p 0.321u 230p -0.996u
+ 240p -1.02u 250p 0.235u 260p 1.44u 270p -0.155u 280p 2.99u 290p -1.03u
+ 300p 1.46u 310p -2.58u 320p -3.24u 330p -0.136u 340p 0.492u 350p 3.17u
+ 360p -0.525u 370p 0.519u 380p -2u 390p 0.0939u 400p 0.98u 410p -0.632u
+ 420p 1.78u 430p 2.41u 440p 1.06u 450p -0.0382u 460p -0.273u 470p 1.08u
+ 480p -1.65u 490p 1.68u 500p -0.943u 510p 0.53u 520p -1.79u 530p -1.52u
+ 540p -1.3u 550p 0.938u 560p 0.135u 570p 0.193u 580p 1.72u 590p -1.44u
+ 600p 1.55u 610p -0.926u 620p -1.45u 630p -0.859u 640p 1.84u 650p 2.84u
+ 660p -0.869u 670p -1.75u 680p -2.6u 690p 0.109u 700p 0.776u 710p 0.721u
+ 720p 0.478u 730p 2.38u 740p 0.137u 750p 0.728u 760p -0.408u 770p -1.56u
+ 780p -3.73u 790p 0.0946u 800p -0.976u 810p -0.843u 820p -0.997u 830p 0.111u
+ 840p 0.229u 850p -3.76u 860p -0.606u 870p 0.762u 880p 0.583u 890p -0.364u
+ 900p 0.308u 910p -2.68u 920p 0.609u 930p -0.465u 940p 0.117u 950p 1.11u
+ 960p 0.214u 970p -1.92u 980p -3.36u 990p -0.794u 1000p -0.0142u 1010p 0u)
.option rshunt=1e12
.save v(cp) v(cn) v(xt.gp) v(xt.gn)
.control
set noaskquit
let nbad = 0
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
    option method=trap
    tran 8p 32n 0 8p
    let vd = v(cp) - v(cn)
    let t1 = 0
    let t2 = 0
    let vpk = 0
    meas tran t1 when vd=0 rise=1 from=20n
    meas tran t2 when vd=0 rise=25 from=20n
    meas tran vpk max vd from=20n to=32n
    let vgp = 1
    let vgn = 1
    meas tran vgp find v(xt.gp) at=0
    meas tran vgn find v(xt.gn) at=0
    let f = 0
    if t1 > 19.9n
      if t2 > t1
        let f = 24/(t2 - t1)/1e9
      end
    end
    if abs(vgp) > 0.01 | abs(vgn) > 0.01
      let f = 0
      echo "tune: the varactor gates start at $&vgp and $&vgn V, not at VSS: the operating point did not converge (bank $&b, VTUNE $vv)"
    end
    if f = 0
      let nbad = nbad + 1
      echo "tune: no frequency at bank $&b, VTUNE $vv"
    end
    echo "fosc_b{$&b}_v{$&k} = $&f"
    echo "vpk_b{$&b}_v{$&k} = $&vpk"
    if b = 0
      echo "vtune_v{$&k} = $vv"
    end
    destroy
    let k = k + 1
  end
  let b = b + 1
end
echo "tune_failed_points = $&nbad"
echo "figures: drawn blocks extracted (core, tail DAC, detector, comparator, buffer) and tank and inductor schematic, as signoff/sintap.toml supplies them; all schematic with --schematic"
.endc
.end
