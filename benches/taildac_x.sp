sintap taildac_x: the tail DAC alone, code steps of the SAR and their settling (drawn block)
* Configuration signoff/taildac.toml (kind analog): the block's own row, run on its extracted
* netlist. The load is a stand-in for the core's emitters: a source at 0.88 VCC less one Vbe
* (0.87 V) through 5 ohm (1/gm of the pair at code 16), so TAIL sits at 0.36 / 0.45 / 0.54 V at
* ss_cold / tt / ff_hot, near the macro's. No base-bias drift: that is the taildac bench's, with
* the core's netlist. Code bits and EN from ideal VDDL sources with 100 ps edges.
* Codes, 20 ns each: 16 8 16 24 20 14 13, edges at 20, 40, ..., 120 ns. A step's settling time: the
* last time after its edge at which the tail current is outside 1 % of the step around its final
* value (mean over the last 3 ns of its period). R2: within 5 ns.
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
VT tsrc 0 {0.88*vdd - 0.87}
RT tsrc tm 5
VM taild tm 0
XD taild d0 d1 d2 d3 d4 en vcc vddl 0 taildac
VEN en 0 {vddl}
* code 16 8 16 24 20 14 13 at 0 20 40 60 80 100 120 ns
VD4 d4 0 PWL(0 {vddl} 20n {vddl} 20.1n 0 40n 0 40.1n {vddl} 100n {vddl} 100.1n 0)
VD3 d3 0 PWL(0 0 20n 0 20.1n {vddl} 40n {vddl} 40.1n 0 60n 0 60.1n {vddl} 80n {vddl} 80.1n 0 100n 0 100.1n {vddl})
VD2 d2 0 PWL(0 0 80n 0 80.1n {vddl} 140n {vddl})
VD1 d1 0 PWL(0 0 100n 0 100.1n {vddl} 120n {vddl} 120.1n 0)
VD0 d0 0 PWL(0 0 120n 0 120.1n {vddl})

.tran 10p 140n 0 10p

.control
run
let idac = -i(vm)
meas tran i16 avg idac from=16n to=19n
meas tran i8 avg idac from=36n to=39n
meas tran i16b avg idac from=56n to=59n
meas tran i24 avg idac from=76n to=79n
meas tran i20 avg idac from=96n to=99n
meas tran i14 avg idac from=116n to=119n
meas tran i13 avg idac from=136n to=139n
* settling of a step at te from a to b: last time in (te, te + 19 ns) with |i - b| > 1 % |b - a|
let inwin = (time gt 20n) * (time lt 39n)
let outside = abs(idac - i8) gt 0.01 * abs(i8 - i16)
let ts_16_8_ns = (vecmax(inwin * outside * time) - 20n) * 1e9
let inwin = (time gt 60n) * (time lt 79n)
let outside = abs(idac - i24) gt 0.01 * abs(i24 - i16b)
let ts_16_24_ns = (vecmax(inwin * outside * time) - 60n) * 1e9
let inwin = (time gt 80n) * (time lt 99n)
let outside = abs(idac - i20) gt 0.01 * abs(i20 - i24)
let ts_24_20_ns = (vecmax(inwin * outside * time) - 80n) * 1e9
let inwin = (time gt 120n) * (time lt 139n)
let outside = abs(idac - i13) gt 0.01 * abs(i13 - i14)
let ts_14_13_ns = (vecmax(inwin * outside * time) - 120n) * 1e9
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
let i16_ma = i16 * 1e3
let i24_ma = i24 * 1e3
print ts_16_8_ns ts_16_24_ns ts_24_20_ns ts_14_13_ns ts_worst_ns
print i16_ma i24_ma
.endc
.end
