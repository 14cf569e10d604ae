sintap taildac: code steps of the SAR, their settling, LSB and full scale
* Design review R2 and R15. The tail DAC as transistors, its code bits and EN driven as in the
* macro: bench logic sources (VDDL levels, 100 ps edges, 50 ohm) into the kit's sg13g2_buf_1 cells.
* Its load is its next stage: the core (its own netlist), collectors held at VCC (no tank, so no
* oscillation), so the tail node sits at the core's emitters, VB - Vbe, and moves with the current
* as it does in the macro. A 0 V source between the core's emitters and the DAC reads the current.
* Codes, 25 ns each (one CLK period of the SAR): 16 8 16 24 20 14 13 0 1 31, edges at 40, 65, ...,
* 240 ns. A step's settling time: the last time after its edge at which the tail current is
* outside 1 % of the step around its final value (final: mean over the last 4 ns of its period).
* R2 asks 16->8, 16->24, 24->20 and 14->13 to settle within 5 ns. Figures are schematic.
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
* the core as the DAC's load: collectors at VCC
XC vcc vcc tailc vcc 0 core
VM tailc taild 0
XD taild d0 d1 d2 d3 d4 eni vcc vddl 0 taildac
* the macro's drivers: kit buffers on the code bits and EN
XB0 d0 s0 vddl 0 sg13g2_buf_1
XB1 d1 s1 vddl 0 sg13g2_buf_1
XB2 d2 s2 vddl 0 sg13g2_buf_1
XB3 d3 s3 vddl 0 sg13g2_buf_1
XB4 d4 s4 vddl 0 sg13g2_buf_1
XBE eni en vddl 0 sg13g2_buf_1
* bench logic: EN high, code bits stepping as the SAR steps (see the header), through 50 ohm
VEN en_s 0 {vddl}
REN en_s en 50
VD4 s4_s 0 PWL(0 {vddl} 40n {vddl} {40n+100p} 0 65n 0 {65n+100p} {vddl} 140n {vddl} {140n+100p} 0 240n 0 {240n+100p} {vddl})
VD3 s3_s 0 PWL(0 0 40n 0 {40n+100p} {vddl} 65n {vddl} {65n+100p} 0 90n 0 {90n+100p} {vddl} 115n {vddl} {115n+100p} 0 140n 0 {140n+100p} {vddl} 190n {vddl} {190n+100p} 0 240n 0 {240n+100p} {vddl})
VD2 s2_s 0 PWL(0 0 115n 0 {115n+100p} {vddl} 190n {vddl} {190n+100p} 0 240n 0 {240n+100p} {vddl})
VD1 s1_s 0 PWL(0 0 140n 0 {140n+100p} {vddl} 165n {vddl} {165n+100p} 0 240n 0 {240n+100p} {vddl})
VD0 s0_s 0 PWL(0 0 165n 0 {165n+100p} {vddl} 190n {vddl} {190n+100p} 0 215n 0 {215n+100p} {vddl})
RD4 s4_s s4 50
RD3 s3_s s3 50
RD2 s2_s s2 50
RD1 s1_s s1 50
RD0 s0_s s0 50

.tran 10p 265n 0 10p

.control
run
let idac = i(vm)
* settled currents at each code, the last 4 ns of its period
meas tran i16 avg idac from=35n to=39n
meas tran i8 avg idac from=60n to=64n
meas tran i16b avg idac from=85n to=89n
meas tran i24 avg idac from=110n to=114n
meas tran i20 avg idac from=135n to=139n
meas tran i14 avg idac from=160n to=164n
meas tran i13 avg idac from=185n to=189n
meas tran i0 avg idac from=210n to=214n
meas tran i1 avg idac from=235n to=239n
meas tran i31 avg idac from=260n to=264n
* settling of a step at te from a to b: last time in (te, te + 24 ns) with |i - b| > 1 % |b - a|
let inwin = (time gt 40n) * (time lt 64n)
let outside = abs(idac - i8) gt 0.01 * abs(i8 - i16)
let ts_16_8_ns = (vecmax(inwin * outside * time) - 40n) * 1e9
let inwin = (time gt 90n) * (time lt 114n)
let outside = abs(idac - i24) gt 0.01 * abs(i24 - i16b)
let ts_16_24_ns = (vecmax(inwin * outside * time) - 90n) * 1e9
let inwin = (time gt 115n) * (time lt 139n)
let outside = abs(idac - i20) gt 0.01 * abs(i20 - i24)
let ts_24_20_ns = (vecmax(inwin * outside * time) - 115n) * 1e9
let inwin = (time gt 165n) * (time lt 189n)
let outside = abs(idac - i13) gt 0.01 * abs(i13 - i14)
let ts_14_13_ns = (vecmax(inwin * outside * time) - 165n) * 1e9
let ts_worst_ns = vecmax(ts_16_8_ns)
if ts_16_24_ns > ts_worst_ns
  let ts_worst_ns = ts_16_24_ns
end
if ts_24_20_ns > ts_worst_ns
  let ts_worst_ns = ts_24_20_ns
end
if ts_14_13_ns > ts_worst_ns
  let ts_worst_ns = ts_14_13_ns
end
let i_lsb_ma = (i1 - i0) * 1e3
let i_fs_ma = i31 * 1e3
let i16_ma = i16 * 1e3
let i_off_ua = i0 * 1e6
* error of the step 13->16 (across the major carry), in LSB: (I16 - I13) / LSB - 3
let err_13_16_lsb = (i16 - i13) / (i1 - i0) - 3
echo "figures: drawn blocks extracted (core, tail DAC, detector, comparator, buffer) and tank and inductor schematic, as signoff/sintap.toml supplies them; all schematic with --schematic"
print ts_16_8_ns ts_16_24_ns ts_24_20_ns ts_14_13_ns ts_worst_ns
print i_lsb_ma i16_ma i_fs_ma i_off_ua err_13_16_lsb
.endc
.end
