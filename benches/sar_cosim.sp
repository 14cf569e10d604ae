sar_cosim -- test of the d_cosim wrapper: the SAR in Icarus against a bench comparator
* The wrapper benches/sar_cosim.inc runs build/flow/sar_gates.vvp, the flow's gate netlist with the
* kit cells' Verilog (make flow first).
* CLK: 40 MHz pulse through 50 ohm, 100 ps edges. EN: one 100 ps edge at 63 ns, 50 ohm.
* Bench comparator (B-source, not IP): amplitude = code x 25 mV, scaled by a 200 ns
* start-up ramp from EN; DEC = 1 above 0.49 V, so the lowest passing code is 20.
* Outputs load kit sg13g2_buf_1 inputs, as the DAC switch drivers in sintap do.
* Prints the final code, DONE, FAIL, the cycles from EN to DONE, and the search's cycles
* (first trial code applied to DONE: first code change minus one cycle, to DONE).
.include $ROOT/benches/sar_cosim.inc

vvddl vddl 0 {vddl}
vclks clks 0 pulse(0 {vddl} 20n 100p 100p 12.4n 25n)
rclk clks clk 50
vens ens 0 pulse(0 {vddl} 63n 100p 100p 1 2)
ren ens en 50

xsar clk en dec c4 c3 c2 c1 c0 done fail vddl 0 sar_cosim vddl={vddl}

* DAC switch drivers and the logic's other loads: one sg13g2_buf_1 input each
xl4 l4 c4 vddl 0 sg13g2_buf_1
xl3 l3 c3 vddl 0 sg13g2_buf_1
xl2 l2 c2 vddl 0 sg13g2_buf_1
xl1 l1 c1 vddl 0 sg13g2_buf_1
xl0 l0 c0 vddl 0 sg13g2_buf_1
xld ld done vddl 0 sg13g2_buf_1
xlf lf fail vddl 0 sg13g2_buf_1

* bench comparator: code read at VDDL/2, 25 mV a code, start-up ramp of 200 ns from EN
bamp amp 0 v = 0.025*(16*u(v(c4)-{vddl/2}) + 8*u(v(c3)-{vddl/2}) + 4*u(v(c2)-{vddl/2})
+ + 2*u(v(c1)-{vddl/2}) + u(v(c0)-{vddl/2})) * min(1, max(0, (time-63n)/200n))
bcmp decs 0 v = {vddl/2}*(1 + tanh((v(amp)-0.49)/2m))
rdec decs dec 1k

.csparam vh={vddl/2}
.save v(clk) v(en) v(dec) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) v(fail)
.tran 10p 600n

.control
run
let codev = 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
let dev = abs(codev - 16)
let donev = v(done) gt vh
let failv = v(fail) gt vh
let tclk = 25n
* sentinels: a failed meas keeps the old value
let t_en = -1
let t_done = -1
let t_first = -1
meas tran t_en when v(en)=vh rise=1
meas tran t_done when v(done)=vh rise=1
meas tran t_first when dev=0.5 rise=1
let n = length(codev)
let code = codev[n-1]
let done = donev[n-1]
let fail = failv[n-1]
if t_en > 0 & t_done > t_en & t_first > t_en
  let cycles_en_done = (t_done - t_en)/tclk
  let cal_cycles = floor((t_done - t_first)/tclk + 0.5) + 1
else
  let cycles_en_done = -1
  let cal_cycles = -1
  echo "sar_cosim: a measurement failed"
end
echo "code = $&code"
echo "done = $&done"
echo "fail = $&fail"
echo "cycles_en_done = $&cycles_en_done"
echo "cal_cycles = $&cal_cycles"
.endc
.end
