sintap currents: the drawn blocks' pin currents, oscillating at a held code
.param vtune=0.7 code=31
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VVR vref_s 0 1.2
RVR vref_s vref 1k
VVT vtune_s 0 {vtune}
RVT vtune_s vtune 1k

* resonator and core, a 0 V source in each core pin
XL cp cn vcc ind_q10
XT cp cn vtune b0 0 vcc 0 tank
VB0 b0_s 0 {vddl}
RB0 b0_s b0 1k
VMCP cp cpc 0
VMCN cn cnc 0
VMCV vcc vccc 0
XC cpc cnc tailc vccc 0 core

* tail DAC at the held code, code bits and EN through 1 kohm
VMT tailc taild 0
VMDV vcc vccd 0
VMDL vddl vddld 0
VMDS vssd 0 0
VD0 d0_s 0 {vddl * (floor(code / 1) - 2 * floor(code / 2))}
VD1 d1_s 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
VD2 d2_s 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
VD3 d3_s 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
VD4 d4_s 0 {vddl * (floor(code / 16) - 2 * floor(code / 32))}
RD0 d0_s d0 1k
RD1 d1_s d1 1k
RD2 d2_s d2 1k
RD3 d3_s d3 1k
RD4 d4_s d4 1k
REN vddl en 1k
XD taild d0 d1 d2 d3 d4 en vccd vddld vssd taildac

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

* seeded start-up kick: 50 gaussian samples 10 ps apart, 1.7 uA rms, as in the startup bench
IKICK cp cn PWL(0 0 1n 0 1.01n {agauss(0, 1.7u, 1)} 1.02n {agauss(0, 1.7u, 1)}
+ 1.03n {agauss(0, 1.7u, 1)} 1.04n {agauss(0, 1.7u, 1)} 1.05n {agauss(0, 1.7u, 1)}
+ 1.06n {agauss(0, 1.7u, 1)} 1.07n {agauss(0, 1.7u, 1)} 1.08n {agauss(0, 1.7u, 1)}
+ 1.09n {agauss(0, 1.7u, 1)} 1.10n {agauss(0, 1.7u, 1)} 1.11n {agauss(0, 1.7u, 1)}
+ 1.12n {agauss(0, 1.7u, 1)} 1.13n {agauss(0, 1.7u, 1)} 1.14n {agauss(0, 1.7u, 1)}
+ 1.15n {agauss(0, 1.7u, 1)} 1.16n {agauss(0, 1.7u, 1)} 1.17n {agauss(0, 1.7u, 1)}
+ 1.18n {agauss(0, 1.7u, 1)} 1.19n {agauss(0, 1.7u, 1)} 1.20n {agauss(0, 1.7u, 1)}
+ 1.21n {agauss(0, 1.7u, 1)} 1.22n {agauss(0, 1.7u, 1)} 1.23n {agauss(0, 1.7u, 1)}
+ 1.24n {agauss(0, 1.7u, 1)} 1.25n {agauss(0, 1.7u, 1)} 1.26n {agauss(0, 1.7u, 1)}
+ 1.27n {agauss(0, 1.7u, 1)} 1.28n {agauss(0, 1.7u, 1)} 1.29n {agauss(0, 1.7u, 1)}
+ 1.30n {agauss(0, 1.7u, 1)} 1.31n {agauss(0, 1.7u, 1)} 1.32n {agauss(0, 1.7u, 1)}
+ 1.33n {agauss(0, 1.7u, 1)} 1.34n {agauss(0, 1.7u, 1)} 1.35n {agauss(0, 1.7u, 1)}
+ 1.36n {agauss(0, 1.7u, 1)} 1.37n {agauss(0, 1.7u, 1)} 1.38n {agauss(0, 1.7u, 1)}
+ 1.39n {agauss(0, 1.7u, 1)} 1.40n {agauss(0, 1.7u, 1)} 1.41n {agauss(0, 1.7u, 1)}
+ 1.42n {agauss(0, 1.7u, 1)} 1.43n {agauss(0, 1.7u, 1)} 1.44n {agauss(0, 1.7u, 1)}
+ 1.45n {agauss(0, 1.7u, 1)} 1.46n {agauss(0, 1.7u, 1)} 1.47n {agauss(0, 1.7u, 1)}
+ 1.48n {agauss(0, 1.7u, 1)} 1.49n {agauss(0, 1.7u, 1)} 1.50n {agauss(0, 1.7u, 1)} 1.51n 0)
.tran 5p 40n 0 5p
.save v(cp) v(cn) i(vmcp) i(vmcn) i(vmcv) i(vmt) i(vmdv) i(vmdl) i(vmds) i(vmbv) i(vmbs) i(vmev) i(vmes)
.control
run
let vd = v(cp) - v(cn)
meas tran amp_v max vd from=30n to=40n
* averages over 20 whole periods, so that no part-period of the taps' displacement current is left
meas tran t_start when vd=0 rise=1 from=30n
meas tran t_stop when vd=0 rise=21 from=30n
meas tran i_cp avg i(vmcp) from=$&t_start to=$&t_stop
meas tran i_cn avg i(vmcn) from=$&t_start to=$&t_stop
meas tran i_core_vcc avg i(vmcv) from=$&t_start to=$&t_stop
meas tran i_tail avg i(vmt) from=$&t_start to=$&t_stop
meas tran i_dac_vcc avg i(vmdv) from=$&t_start to=$&t_stop
meas tran i_dac_vddl avg i(vmdl) from=$&t_start to=$&t_stop
meas tran i_dac_vss avg i(vmds) from=$&t_start to=$&t_stop
meas tran i_buf_vcc avg i(vmbv) from=$&t_start to=$&t_stop
meas tran i_buf_vss avg i(vmbs) from=$&t_start to=$&t_stop
meas tran i_det_vcc avg i(vmev) from=$&t_start to=$&t_stop
meas tran i_det_vss avg i(vmes) from=$&t_start to=$&t_stop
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
