sintap powerup: the varactor gates' settling after VCC ramps from 0 (design review R19, schematic)
* The tank (ip/tank.sp) and the inductor (ip/ind_q10.sp) alone, the core off (not in the deck):
* the inductor's centre tap takes VCC, so CP and CN follow it and pump the varactor gates through
* their coupling caps; the gates then settle on their bias resistors to VSS. VTUNE 0.7 V through
* 1 kohm, BANK 01 through 1 kohm from VDDL (static). VCC ramps from 0 to the corner's vdd over
* tramp from t = 0 (a fast ramp pumps the gates most). The datasheet's power-up condition: VCC in
* range (>= 1.4 V) for twait before EN; this deck reads the gates at that time.
* Figures (schematic):
*   t_in_us           when VCC reaches 1.4 V (the bottom of its range)
*   gate_step_mv      the gates' largest excursion from their final value after the ramp (mean of GP, GN)
*   gate_err_mv       the larger of |v(GP) - final| and |v(GN) - final| at t_in + twait (R19: <= 5 mV)
*   t_settle_us       from t_in until both gates stay within 5 mV of their final values
* The final values are the operating point at the full supply (.op before the transient).
.param tramp = 1u ramp = 1
* the datasheet's wait from VCC in range to EN
.param twait = 80u
.csparam tstop = {tramp + twait + 40u}
.csparam twaitv = {twait}
* ramp = 0: VCC at its full value from t = 0 (the operating point that gives the final values)
VCC vcc 0 PWL(0 {vdd*(1-ramp)} {tramp} {vdd})
VDDL vddl 0 {vddl}
VVT vtune_s 0 0.7
RVT vtune_s vtune 1k
VB0 b0_s 0 {vddl}
RB0 b0_s b0 1k
VB1 b1_s 0 0
RB1 b1_s b1 1k
XL cp cn vcc ind_q10
XT cp cn vtune b0 b1 vcc 0 tank
.save v(vcc) v(xt.gp) v(xt.gn)
.control
* final values: the operating point with VCC at its full value
alterparam ramp = 0
reset
op
let gp_fin = v(xt.gp)
let gn_fin = v(xt.gn)
print gp_fin gn_fin
set gpf = "$&gp_fin"
set gnf = "$&gn_fin"
* the ramp from 0, every node from 0 V
alterparam ramp = 1
reset
tran 20n $&tstop 0 100n uic
let t_in = -1
meas tran t_in when v(vcc)=1.4 rise=1
if t_in < 0
  echo "Error: powerup: VCC never reached 1.4 V"
end
let egp = abs(v(xt.gp) - $gpf)
let egn = abs(v(xt.gn) - $gnf)
let eg = (egp gt egn) * egp + (egn ge egp) * egn
let tw = t_in + twaitv
let ew = -1
meas tran ew find eg at=$&tw
let gate_err_mv = 1e3 * ew
if ew < 0
  echo "Error: powerup: the gates were not read at t_in + twait"
end
let gstep = -1
meas tran gstep max eg from=$&t_in to=$&tstop
let gate_step_mv = 1e3 * gstep
if gstep < 0
  echo "Error: powerup: no gate excursion read after t_in"
end
let tset = -1
meas tran tset when eg=5m fall=last
let t_settle_us = (tset - t_in) * 1e6
if tset < 0
  echo "Error: powerup: the gates never came within 5 mV"
end
let t_in_us = t_in * 1e6
print t_in_us gate_step_mv gate_err_mv t_settle_us
echo "figures: schematic (tank and inductor alone, core off)"
.endc
.end
