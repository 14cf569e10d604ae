sintap core_x: the core alone, small-signal loop gain at 2.44 GHz at a fixed 3.2 mA tail
* The core (signoff supplies its netlist: extracted under signoff/core.toml) with its collectors
* held at VCC by ideal sources carrying a differential AC test voltage (0.5 V each way, so
* v(CP) - v(CN) = 1 V), and an ideal 3.2 mA tail (code 16's current at typical) from TAIL.
* The core's differential admittance Y = i(CP)/v_diff at 2.44 GHz is negative in its real part;
* against the tank's differential parallel resistance Rp = 300 ohm (architecture, ind_q10) the
* small-signal loop gain is k = -Re(Y) x 300, about gm Rp/(2n) = 3.7 at 27 C by hand (ip/core.sp).
* Prints gneg_ms (-Re Y, mS), cdiff_ff (Im Y / w: the core's differential capacitance, fF),
* loop_gain (k), and the bias: vb_v (VB), vbe_v (base to TAIL), tail_v.
.param itail=3.2m
VCC vcc 0 {vdd}
VP cp 0 dc {vdd} ac 0.5 0
VN cn 0 dc {vdd} ac 0.5 180
ITAIL tail 0 {itail}
XDUT cp cn tail vcc 0 core
.control
set noaskquit
op
let vb = v(xdut.vb)
let vbe = v(xdut.bp) - v(tail)
let vt = v(tail)
echo "vb_v = $&vb"
echo "vbe_v = $&vbe"
echo "tail_v = $&vt"
ac lin 1 2.44g 2.44g
let y = -i(vp)
let g = -real(y) * 1000
let c = imag(y) / (2*pi*2.44e9) * 1e15
let k = -real(y) * 300
echo "gneg_ms = $&g"
echo "cdiff_ff = $&c"
echo "loop_gain = $&k"
.endc
.end
