sintap buffer_x: the output buffer alone, driven at the lowest calibrated tank swing
* The block (signoff supplies its netlist: extracted under signoff/buffer.toml) driven by the tank's
* differential swing at the bottom of the calibrated window, 0.40 V differential peak at 2.44 GHz
* around VCC, through the tank's impedance as seen from the buffer (about 150 ohm differential,
* 75 ohm a side). Each output carries the next stage's input: a 100 fF cap_cmim to VSS and the
* gate of an lv NMOS W 10 um, L 0.13 um.
* The drive stops at a crest after 12.25 cycles, a 0.2 V step on each base: a stable follower
* settles within a few tens of ps, while a parasitic oscillation (the follower's negative input
* resistance under a capacitive load) would ring on or grow.
* Prints out_vpk (max of OUTP - OUTN over the last four cycles), in_vpk (CP - CN), the supply
* current at rest and under drive, the power, the bias (emitter, NB), and ring_mv: half the
* peak-to-peak of OUTP - OUTN or of OUTP alone, the larger, 1 to 3 ns after the drive stops.
.param f0=2.44g va=0.2 rs=75 ts={12.25/f0}
VCC vcc 0 {vdd}
BSP sp 0 V = {vdd} + {va}*sin(2*pi*{f0}*time)*u({ts}-time)
BSN sn 0 V = {vdd} - {va}*sin(2*pi*{f0}*time)*u({ts}-time)
RSP sp cp {rs}
RSN sn cn {rs}
XDUT cp cn outp outn vcc 0 buffer

* the next stage's input on each output
XCLP outp 0 cap_cmim w=8.16u l=8.16u
XCLN outn 0 cap_cmim w=8.16u l=8.16u
XNLP 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u
XNLN 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u

.tran 1p 8.1n 0 2p
.save v(cp) v(cn) v(outp) v(outn) v(vcc) i(vcc) v(xdut.nb)

.control
run
let vi = v(cp) - v(cn)
let vo = v(outp) - v(outn)
let idd = -i(vcc)

* operating point: the first point of the transient, before the drive has moved anything
meas tran ve_v find v(outp) at=0
meas tran vnb_v find v(xdut.nb) at=0
meas tran idd_q find idd at=0
meas tran vccv find v(vcc) at=0

* the last four cycles of the drive
let t1 = 8.25 / 2.44e9
let t2 = 12.25 / 2.44e9
meas tran out_vpk max vo from=$&t1 to=$&t2
meas tran out_vmin min vo from=$&t1 to=$&t2
meas tran in_vpk max vi from=$&t1 to=$&t2
meas tran idd_avg avg idd from=$&t1 to=$&t2
let gain = out_vpk / in_vpk
let idd_ma = idd_avg * 1e3
let idd_q_ma = idd_q * 1e3
let power_mw = idd_avg * vccv * 1e3

* after the drive stops
let r1 = t2 + 1n
let r2 = t2 + 3n
meas tran vo_hi max vo from=$&r1 to=$&r2
meas tran vo_lo min vo from=$&r1 to=$&r2
meas tran vp_hi max v(outp) from=$&r1 to=$&r2
meas tran vp_lo min v(outp) from=$&r1 to=$&r2
let ring_mv = 500 * (vo_hi - vo_lo)
let ring_se = 500 * (vp_hi - vp_lo)
if ring_se > ring_mv
  let ring_mv = ring_se
end

print out_vpk out_vmin in_vpk gain ve_v vnb_v idd_q_ma idd_ma power_mw ring_mv
.endc
.end
