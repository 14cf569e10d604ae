sintap startup: t90 of the oscillation after EN, code 16 held (schematic)
* The whole analog macro as transistors, its code lines held at 16 (S4 high) by the bench, as the
* SAR holds them for its first ten cycles. EN rises at 10 ns through 50 ohm with a 100 ps edge.
* Start-up is kicked only by a seeded noise current across the tank: trrandom (gaussian, 10 ps
* steps) of 1.7 uA rms, the tank's own thermal noise 4kT/Rp = 5.5e-23 A^2/Hz (Rp 300 ohm) over
* the 50 GHz that 10 ps steps carry. trrandom repeats for a given seed; no hand-set imbalance.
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
XDUT vcc vddl 0 en clk vref vtune bank1 bank0 outp outn s4 s3 s2 s1 s0 dec sintap
* the next stage's input on each output: 100 fF cap_cmim (8.16 um square) and an lv NMOS gate
XCLP outp 0 cap_cmim w=8.16u l=8.16u
XCLN outn 0 cap_cmim w=8.16u l=8.16u
XNLP 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u
XNLN 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u
* seeded start-up kick (see header)
IKICK xdut.cp xdut.cn dc 0 trrandom(2 10p 0 1.7u 0)
.tran 5p 120n 0 5p
.save v(xdut.cp) v(xdut.cn)
.control
run
let vd = v(xdut.cp) - v(xdut.cn)
meas tran vfinal max vd from=100n to=120n
let thr = 0.9 * vfinal
meas tran tcross when vd=$&thr cross=1
let t90_ns = (tcross - 10n) * 1e9
echo "figures: schematic"
print t90_ns
print vfinal
.endc
.end
