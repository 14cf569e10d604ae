gates -- the SAR's gate netlist as the kit's cells in transistors, logic alone: function and VDDL power
* build/flow/sar_cal_gates.sp (sintap/gates.py from the flow's 6_final.v, with each net's routed wire
* capacitance from the flow's extraction, 6_final.spef; `make flow`). Top runs the same netlist in
* d_cosim (benches/sar_cosim.inc), where it draws no VDDL current: this bench gives its power.
* Drive as top's: 40 MHz CLK from 2.5 ns through 50 ohm with 100 ps edges, EN edge at 30 ns (50 ohm,
* 100 ps). Bench comparator (B-source, not IP): amplitude = code x 25 mV, scaled by a 200 ns start-up
* ramp from EN; DEC = 1 above 0.31 V, so the lowest passing code is 13 (top's code at tt), through 1 kohm.
* Outputs load kit sg13g2_buf_1 inputs, as the DAC switch drivers in sintap do; the loads have their
* own supply, so VDDL's current is the logic's alone.
* Power windows: 535-570 ns (after DONE, the window of top's power_mw) and EN to DONE (the calibration).
* Time step: 1 ns at most between edges (the logic alone; top's 10 ps comes from the carrier).
.include $ROOT/build/flow/sar_cal_gates.sp

vvddl vddl 0 {vddl}
vvddb vddb 0 {vddl}
vclks clks 0 pulse(0 {vddl} 2.5n 100p 100p 12.4n 25n)
rclk clks clk 50
vens ens 0 pulse(0 {vddl} 30n 100p 100p 1 2)
ren ens en 50

xsar clk en dec c4 c3 c2 c1 c0 done fail vddl 0 sar_gates

* DAC switch drivers and the logic's other loads: one sg13g2_buf_1 input each
xl4 l4 c4 vddb 0 sg13g2_buf_1
xl3 l3 c3 vddb 0 sg13g2_buf_1
xl2 l2 c2 vddb 0 sg13g2_buf_1
xl1 l1 c1 vddb 0 sg13g2_buf_1
xl0 l0 c0 vddb 0 sg13g2_buf_1
xld ld done vddb 0 sg13g2_buf_1
xlf lf fail vddb 0 sg13g2_buf_1

* bench comparator: code read at VDDL/2, 25 mV a code, start-up ramp of 200 ns from EN
bamp amp 0 v = 0.025*(16*u(v(c4)-{vddl/2}) + 8*u(v(c3)-{vddl/2}) + 4*u(v(c2)-{vddl/2})
+ + 2*u(v(c1)-{vddl/2}) + u(v(c0)-{vddl/2})) * min(1, max(0, (time-30n)/200n))
bcmp decs 0 v = {vddl/2}*(1 + tanh((v(amp)-0.31)/2m))
rdec decs dec 1k

.csparam vh={vddl/2}
.csparam vddlv={vddl}
.save v(clk) v(en) v(dec) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) v(fail) i(vvddl)
.tran 10p 570n 0 1n

.control
run
let codev = 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
let dev = abs(codev - 16)
let pw = -vddlv * i(vvddl)
let tclk = 25n
* sentinels: a failed meas keeps the old value
let t_en = -1
let t_done = -1
let t_first = -1
let p_after = -1
meas tran t_en when v(en)=vh rise=1
meas tran t_done when v(done)=vh rise=1
meas tran t_first when dev=0.5 rise=1
meas tran p_after avg pw from=535n to=570n
let n = length(codev)
let code = codev[n-1]
let done = v(done)[n-1] gt vh
let fail = v(fail)[n-1] gt vh
let ok = 1
if t_en > 0 & t_done > t_en & t_first > t_en
  let cal_cycles = floor((t_done - t_first)/tclk + 0.5) + 1
  let p_cal = -1
  meas tran p_cal avg pw from=$&t_en to=$&t_done
  if p_cal < 0
    let ok = 0
  end
else
  let ok = 0
end
if p_after < 0
  let ok = 0
end
if ok
  let logic_power_uw = p_after * 1e6
  let logic_power_cal_uw = p_cal * 1e6
  echo "figures: schematic (the flow's gate netlist as the kit's cells in transistors, routed wire capacitance from the flow's extraction; bench comparator)"
  echo "code = $&code"
  echo "done = $&done"
  echo "fail = $&fail"
  echo "cal_cycles = $&cal_cycles"
  echo "logic_power_uw = $&logic_power_uw"
  echo "logic_power_cal_uw = $&logic_power_cal_uw"
else
  echo "Error: gates: DONE, the first code step or a power window was not measured"
end
.endc
.end
