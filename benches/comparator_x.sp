sintap comparator_x: the comparator alone, decision time at 1 mV overdrive and the hold after DONE (drawn block)
* Configuration signoff/comparator.toml (kind analog): the block's own rows, run on its extracted
* netlist. DET and REF sit at the detector's REF level, which follows Vbe: 0.47 V at 27 C plus
* 1.3 mV/C, so 0.38 / 0.47 / 0.55 V at ss_cold / tt / ff_hot (the detector bench's ref_v: 0.387 /
* 0.471 / 0.548 V). Each is fed through the detector's output filter (7.9 kohm, 0.12 pF). CLK at
* 40 MHz from VDDL through 50 ohm with 100 ps edges, high first; DEC loaded with 6.1 fF (the SAR's
* first cell's input and its routed wire, design notes 43).
* Overdrive DET - REF, changed at CLK's rising edges: -10 mV (sets DEC low), +1 mV (decision at
* 37.5 ns, DEC rises), -1 mV (decision at 62.5 ns, DEC falls), then +1 mV from 75 ns with DONE
* rising at 75.3 ns.
* Figures:
*   t_rise_ns, t_fall_ns  CLK's falling edge at VDDL/2 (at the block's pin) to DEC's crossing of
*                         VDDL/2; t_dec_ns is the slower of the two
*   evals_after_done      CLK falls after DONE (87.5 ... 162.5 ns) at which the StrongARM fired
*                         (ODD + ORR above VDDL/2); evals_before_done counts the three before it
*                         (3 when the count works); cki_min_v, dec_max_v: the inner clock's least
*                         and DEC's greatest value after DONE (DEC was low)
*   power_uw              VDDL power while clocked (25-75 ns); held_uw after DONE (100-175 ns)
*   level_v               DET and REF's common level
VDDL vddl 0 {vddl}

* ---- DET and REF through the filter impedance
VOD od 0 PWL(0 -10m 25n -10m 25.1n 1m 50n 1m 50.1n -1m 75n -1m 75.1n 1m)
BDS ds 0 V = 0.47 + 1.3m*(temper - 27) + 0.5*v(od)
BRS rs 0 V = 0.47 + 1.3m*(temper - 27) - 0.5*v(od)
RDF ds det 7.9k
CDF det 0 0.12p
RRF rs ref 7.9k
CRF ref 0 0.12p

* ---- clock, DONE
VCK cks 0 pulse({vddl} 0 12.45n 100p 100p 12.4n 25n)
RCK cks clk 50
VDN done 0 PWL(0 0 75.25n 0 75.35n {vddl})

XDUT det ref clk done dec vddl 0 comparator
CDEC dec 0 6.1f

.save v(ds) v(rs) v(vddl) v(clk) v(dec) v(det) v(ref) v(done) v(xdut.odd) v(xdut.orr) v(xdut.cki) i(vddl)
.tran 10p 175n 0 10p

.control
run
let vh = v(vddl)[0] / 2
meas tran tck_r when v(clk)=$&vh fall=1 td=30n
meas tran tdec_r when v(dec)=$&vh rise=1 td=30n
meas tran tck_f when v(clk)=$&vh fall=1 td=55n
meas tran tdec_f when v(dec)=$&vh fall=1 td=55n
let t_rise_ns = (tdec_r - tck_r) * 1e9
let t_fall_ns = (tdec_f - tck_f) * 1e9
let t_dec_ns = t_rise_ns
if t_fall_ns > t_dec_ns
  let t_dec_ns = t_fall_ns
end

* one evaluation window a CLK fall, three before DONE and four after
let sa = v(xdut.odd) + v(xdut.orr)
meas tran sb1 max sa from=12.5n to=22n
meas tran sb2 max sa from=37.5n to=47n
meas tran sb3 max sa from=62.5n to=72n
let evals_before_done = (sb1 gt vh) + (sb2 gt vh) + (sb3 gt vh)
meas tran sa1 max sa from=87.5n to=97n
meas tran sa2 max sa from=112.5n to=122n
meas tran sa3 max sa from=137.5n to=147n
meas tran sa4 max sa from=162.5n to=172n
let evals_after_done = (sa1 gt vh) + (sa2 gt vh) + (sa3 gt vh) + (sa4 gt vh)
meas tran cki_min_v min v(xdut.cki) from=77n to=175n
meas tran dec_max_v max v(dec) from=77n to=175n

meas tran level_v find v(ds) at=20n
let pv = -v(vddl) * i(vddl)
meas tran p_clocked avg pv from=25n to=75n
meas tran p_held avg pv from=100n to=175n
let power_uw = p_clocked * 1e6
let held_uw = p_held * 1e6
print t_rise_ns t_fall_ns t_dec_ns evals_before_done evals_after_done cki_min_v dec_max_v power_uw held_uw level_v
.endc
.end
