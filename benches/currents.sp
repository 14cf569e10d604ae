sintap currents: the drawn blocks' supply and wiring currents, oscillating at a fixed code
* The analog macro's blocks wired as in ip/sintap.sp, with a 0 V source in each pin whose current
* a drawn line carries: the core's CP, CN, TAIL and VCC, the tail DAC's VCC, VDDL and VSS, the
* detector's and the buffer's VCC and VSS. The code is held (31 by default: the most tail current); the tank starts
* from a 100 uA, 200 ps kick at 1 ns and the currents are averaged over 30..40 ns, about 25 periods
* after start-up. The layout's current table (layout/currents.py) reads these figures from record
* line_currents (make line-currents), at ff_hot, the corner of the most current.
.param vtune=0.7 code=31
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VVR vref_s 0 1.2
RVR vref_s vref 1k
VVT vtune_s 0 {vtune}
RVT vtune_s vtune 1k

* resonator and core
XL cp cn vcc ind_q10
XT cp cn vtune vddl 0 vcc 0 tank
VMCP cp cpc 0
VMCN cn cnc 0
VMCV vcc vccc 0
XC cpc cnc tailc vccc 0 core

* tail DAC at the held code, EN high
VMT tailc taild 0
VMDV vcc vccd 0
VMDL vddl vddld 0
VMDS vssd 0 0
VD0 d0 0 {vddl * (floor(code / 1) - 2 * floor(code / 2))}
VD1 d1 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
VD2 d2 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
VD3 d3 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
VD4 d4 0 {vddl * (floor(code / 16) - 2 * floor(code / 32))}
XD taild d0 d1 d2 d3 d4 vddld vccd vddld vssd taildac

* the detector on the tank
VMEV vcc vcce 0
VMES vsse 0 0
XDET cp cn vref det ref vcce vsse detector

* buffer and the next stage's input on each output
VMBV vcc vccb 0
VMBS vssb 0 0
XBUF cp cn outp outn vccb vssb buffer
XCLP outp 0 cap_cmim w=8.16u l=8.16u
XCLN outn 0 cap_cmim w=8.16u l=8.16u
XNLP 0 outp 0 0 sg13_lv_nmos w=10u l=0.13u
XNLN 0 outn 0 0 sg13_lv_nmos w=10u l=0.13u

IKICK cp cn PULSE(0 100u 1n 50p 50p 200p 1)
.tran 5p 40n 0 5p
.save v(cp) v(cn) i(vmcp) i(vmcn) i(vmcv) i(vmt) i(vmdv) i(vmdl) i(vmds) i(vmbv) i(vmbs) i(vmev) i(vmes)
.control
run
let vd = v(cp) - v(cn)
meas tran amp_v max vd from=30n to=40n
meas tran i_cp avg i(vmcp) from=30n to=40n
meas tran i_cn avg i(vmcn) from=30n to=40n
meas tran i_core_vcc avg i(vmcv) from=30n to=40n
meas tran i_tail avg i(vmt) from=30n to=40n
meas tran i_dac_vcc avg i(vmdv) from=30n to=40n
meas tran i_dac_vddl avg i(vmdl) from=30n to=40n
meas tran i_dac_vss avg i(vmds) from=30n to=40n
meas tran i_buf_vcc avg i(vmbv) from=30n to=40n
meas tran i_buf_vss avg i(vmbs) from=30n to=40n
meas tran i_det_vcc avg i(vmev) from=30n to=40n
meas tran i_det_vss avg i(vmes) from=30n to=40n
let i_cp_ma = i_cp * 1e3
let i_cn_ma = i_cn * 1e3
let i_core_vcc_ma = i_core_vcc * 1e3
let i_tail_ma = i_tail * 1e3
let i_dac_vcc_ma = i_dac_vcc * 1e3
let i_dac_vddl_ma = i_dac_vddl * 1e3
let i_dac_vss_ma = i_dac_vss * 1e3
let i_buf_vcc_ma = i_buf_vcc * 1e3
let i_buf_vss_ma = i_buf_vss * 1e3
let i_det_vcc_ma = i_det_vcc * 1e3
let i_det_vss_ma = i_det_vss * 1e3
echo "figures: drawn blocks extracted (core, tail DAC, detector, buffer), tank and inductor schematic, as signoff/sintap.toml supplies them"
print amp_v i_cp_ma i_cn_ma i_core_vcc_ma i_tail_ma
print i_dac_vcc_ma i_dac_vddl_ma i_dac_vss_ma i_buf_vcc_ma i_buf_vss_ma i_det_vcc_ma i_det_vss_ma
.endc
.end
