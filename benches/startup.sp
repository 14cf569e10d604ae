sintap startup: t90 of the oscillation after EN, code 16 held
* The whole analog macro as transistors, its code lines held at 16 (S4 high) by the bench, as the
* SAR holds them for its first ten cycles. EN rises at 10 ns through 50 ohm with a 100 ps edge.
* Start-up is kicked only by a seeded noise current across the tank, from EN (10 ns) for 1 ns:
* a PWL of 100 gaussian samples 10 ps apart, 1.7 uA rms (the tank's 4kT/Rp = 5.5e-23 A^2/Hz,
* Rp 300 ohm, over the 50 GHz that 10 ps steps carry), each drawn by agauss from the run's seed;
* no hand-set imbalance. (A source that runs on, trrandom, puts a breakpoint every step, which
* restarts the integrator at first order: it slowed the runs and shifted the frequency.)
* t90: first time after EN at which the differential tank voltage reaches 90 % of the final
* peak amplitude (taken over 100..120 ns). Figures are schematic.
.param vtune=0.7 ten=10n
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VVR vref_s 0 1.2
RVR vref_s vref 1k
VVT vtune_s 0 {vtune}
RVT vtune_s vtune 1k
VEN en_s 0 PULSE(0 {vddl} {ten} 100p 100p 1 2)
REN en_s en 50
VCK clk_s 0 PULSE(0 {vddl} 12.5n 100p 100p 12.4n 25n)
RCK clk_s clk 50
* BANK = 01 and code 16, static logic levels from the bench
VB1 bank1 0 0
VB0 bank0 0 {vddl}
VS4 s4 0 {vddl}
VS3 s3 0 0
VS2 s2 0 0
VS1 s1 0 0
VS0 s0 0 0
* DONE low: the comparator clocks, as during the start-up wait
VDN done 0 0
.include $ROOT/ip/sintap.sp
XDUT vcc vddl 0 en clk vref vtune bank1 bank0 outp outn s4 s3 s2 s1 s0 dec done sintap
* the next stage's input on each output: 100 fF cap_cmim (8.16 um square) and an lv NMOS gate
XCLP outp 0 cap_cmim w=8.16u l=8.16u
XCLN outn 0 cap_cmim w=8.16u l=8.16u
XNLP 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u
XNLN 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u
* seeded start-up kick (see header)
IKICK xdut.cp xdut.cn PWL(0 0 10n 0 {10n+10p} {agauss(0, 1.7u, 1)}
+ {10n+20p} {agauss(0, 1.7u, 1)} {10n+30p} {agauss(0, 1.7u, 1)} {10n+40p} {agauss(0, 1.7u, 1)}
+ {10n+50p} {agauss(0, 1.7u, 1)} {10n+60p} {agauss(0, 1.7u, 1)} {10n+70p} {agauss(0, 1.7u, 1)}
+ {10n+80p} {agauss(0, 1.7u, 1)} {10n+90p} {agauss(0, 1.7u, 1)} {10n+100p} {agauss(0, 1.7u, 1)}
+ {10n+110p} {agauss(0, 1.7u, 1)} {10n+120p} {agauss(0, 1.7u, 1)}
+ {10n+130p} {agauss(0, 1.7u, 1)} {10n+140p} {agauss(0, 1.7u, 1)}
+ {10n+150p} {agauss(0, 1.7u, 1)} {10n+160p} {agauss(0, 1.7u, 1)}
+ {10n+170p} {agauss(0, 1.7u, 1)} {10n+180p} {agauss(0, 1.7u, 1)}
+ {10n+190p} {agauss(0, 1.7u, 1)} {10n+200p} {agauss(0, 1.7u, 1)}
+ {10n+210p} {agauss(0, 1.7u, 1)} {10n+220p} {agauss(0, 1.7u, 1)}
+ {10n+230p} {agauss(0, 1.7u, 1)} {10n+240p} {agauss(0, 1.7u, 1)}
+ {10n+250p} {agauss(0, 1.7u, 1)} {10n+260p} {agauss(0, 1.7u, 1)}
+ {10n+270p} {agauss(0, 1.7u, 1)} {10n+280p} {agauss(0, 1.7u, 1)}
+ {10n+290p} {agauss(0, 1.7u, 1)} {10n+300p} {agauss(0, 1.7u, 1)}
+ {10n+310p} {agauss(0, 1.7u, 1)} {10n+320p} {agauss(0, 1.7u, 1)}
+ {10n+330p} {agauss(0, 1.7u, 1)} {10n+340p} {agauss(0, 1.7u, 1)}
+ {10n+350p} {agauss(0, 1.7u, 1)} {10n+360p} {agauss(0, 1.7u, 1)}
+ {10n+370p} {agauss(0, 1.7u, 1)} {10n+380p} {agauss(0, 1.7u, 1)}
+ {10n+390p} {agauss(0, 1.7u, 1)} {10n+400p} {agauss(0, 1.7u, 1)}
+ {10n+410p} {agauss(0, 1.7u, 1)} {10n+420p} {agauss(0, 1.7u, 1)}
+ {10n+430p} {agauss(0, 1.7u, 1)} {10n+440p} {agauss(0, 1.7u, 1)}
+ {10n+450p} {agauss(0, 1.7u, 1)} {10n+460p} {agauss(0, 1.7u, 1)}
+ {10n+470p} {agauss(0, 1.7u, 1)} {10n+480p} {agauss(0, 1.7u, 1)}
+ {10n+490p} {agauss(0, 1.7u, 1)} {10n+500p} {agauss(0, 1.7u, 1)}
+ {10n+510p} {agauss(0, 1.7u, 1)} {10n+520p} {agauss(0, 1.7u, 1)}
+ {10n+530p} {agauss(0, 1.7u, 1)} {10n+540p} {agauss(0, 1.7u, 1)}
+ {10n+550p} {agauss(0, 1.7u, 1)} {10n+560p} {agauss(0, 1.7u, 1)}
+ {10n+570p} {agauss(0, 1.7u, 1)} {10n+580p} {agauss(0, 1.7u, 1)}
+ {10n+590p} {agauss(0, 1.7u, 1)} {10n+600p} {agauss(0, 1.7u, 1)}
+ {10n+610p} {agauss(0, 1.7u, 1)} {10n+620p} {agauss(0, 1.7u, 1)}
+ {10n+630p} {agauss(0, 1.7u, 1)} {10n+640p} {agauss(0, 1.7u, 1)}
+ {10n+650p} {agauss(0, 1.7u, 1)} {10n+660p} {agauss(0, 1.7u, 1)}
+ {10n+670p} {agauss(0, 1.7u, 1)} {10n+680p} {agauss(0, 1.7u, 1)}
+ {10n+690p} {agauss(0, 1.7u, 1)} {10n+700p} {agauss(0, 1.7u, 1)}
+ {10n+710p} {agauss(0, 1.7u, 1)} {10n+720p} {agauss(0, 1.7u, 1)}
+ {10n+730p} {agauss(0, 1.7u, 1)} {10n+740p} {agauss(0, 1.7u, 1)}
+ {10n+750p} {agauss(0, 1.7u, 1)} {10n+760p} {agauss(0, 1.7u, 1)}
+ {10n+770p} {agauss(0, 1.7u, 1)} {10n+780p} {agauss(0, 1.7u, 1)}
+ {10n+790p} {agauss(0, 1.7u, 1)} {10n+800p} {agauss(0, 1.7u, 1)}
+ {10n+810p} {agauss(0, 1.7u, 1)} {10n+820p} {agauss(0, 1.7u, 1)}
+ {10n+830p} {agauss(0, 1.7u, 1)} {10n+840p} {agauss(0, 1.7u, 1)}
+ {10n+850p} {agauss(0, 1.7u, 1)} {10n+860p} {agauss(0, 1.7u, 1)}
+ {10n+870p} {agauss(0, 1.7u, 1)} {10n+880p} {agauss(0, 1.7u, 1)}
+ {10n+890p} {agauss(0, 1.7u, 1)} {10n+900p} {agauss(0, 1.7u, 1)}
+ {10n+910p} {agauss(0, 1.7u, 1)} {10n+920p} {agauss(0, 1.7u, 1)}
+ {10n+930p} {agauss(0, 1.7u, 1)} {10n+940p} {agauss(0, 1.7u, 1)}
+ {10n+950p} {agauss(0, 1.7u, 1)} {10n+960p} {agauss(0, 1.7u, 1)}
+ {10n+970p} {agauss(0, 1.7u, 1)} {10n+980p} {agauss(0, 1.7u, 1)}
+ {10n+990p} {agauss(0, 1.7u, 1)} {10n+1000p} {agauss(0, 1.7u, 1)} {10n+1.01n} 0)
.tran 5p 120n 0 5p
.save v(xdut.cp) v(xdut.cn)
.control
run
let vd = v(xdut.cp) - v(xdut.cn)
meas tran vfinal max vd from=100n to=120n
let thr = 0.9 * vfinal
meas tran tcross when vd=$&thr cross=1
let t90_ns = (tcross - 10n) * 1e9
echo "figures: drawn blocks extracted (core, tail DAC, detector, comparator, buffer) and tank and inductor schematic, as signoff/sintap.toml supplies them; all schematic with --schematic"
print t90_ns
print vfinal
.endc
.end
