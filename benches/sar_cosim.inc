* sar_cosim -- the calibration SAR in ngspice's d_cosim, running Icarus: the flow's gate netlist
* (build/flow/results/ihp-sg13g2/sar_cal/base/6_final.v, from rtl/sar_cal.sv by the kit's stock
* OpenROAD flow) with the kit cells' Verilog (sg13g2_stdcell.v, sg13g2_udp.v), zero-delay: the
* cells' specify blocks are not compiled. The image build/flow/sar_gates.vvp is built by `make flow`
* (mk/flow.mk), with benches/sar_cosim_top.v as its top module (the RTL's port order). The same
* netlist as the kit's cells in transistors (build/flow/sar_cal_gates.sp) made top too slow for
* its budget; bench gates runs it alone and gives the logic's VDDL power.
* Analog ports only; the benches feed C4..C0, DONE and FAIL into kit stdcell inputs
* (sg13g2 buffers drive the DAC switches), so the bridges see a real gate load.
* Signoff replaces $ROOT by the project root. Ports of d_cosim follow sar_cosim_top's port
* order: inputs [clk en dec], outputs [code[4] .. code[0] done fail].
*
* Timing: sg13g2_buf_1 measured with ngspice (kit models, schematic) at tt (1.2 V, 27 C),
* driven by a buf_1, loaded by one sg13g2_buf_1 input plus 2 fF of wire:
*   delay 50-50 % : 60 ps rising, 61 ps falling
*   output edge 10-90 % : 43 ps rising, 34 ps falling
*   input capacitance of sg13g2_buf_1 (charge over a 0-1.2 V swing): 2.8 fF
* The dac_bridge ramps linearly over t_rise / t_fall (10-90 % = 0.8 of it), so
*   t_rise = 43/0.8 = 54 ps, t_fall = 34/0.8 = 42 ps (half-ramp 27 / 21 ps to 50 %);
*   adc_bridge 1 ps + d_cosim 35 ps + half-ramp = 63 ps rising, 57 ps falling from the
*   CLK (or EN) 50 % crossing to the output's 50 % crossing, the buffer's 60 ps.
* Checked in the test deck benches/sar_cosim.sp at tt: CLK to C3 63 ps rising (10-90 % 43 ps),
* 66 ps falling (34 ps). The same delays serve every corner (buf_1: 96 ps at ss_cold, 43 ps
* at ff_hot): tens of ps against the 12.5 ns half-cycle between a code change and its decision.
* XSPICE's own 1 ns defaults would put 1 ns between CLK and CODE: every delay is set here.
* Logic thresholds at VDDL/2 (in_low = in_high), outputs 0 / VDDL (VDDL/2 if unknown).
* Before the first CLK edge the outputs sit at 0 V (seen in the test deck); EN low resets
* the SAR on that edge, and code is 16 from then on.

.subckt sar_cosim CLK EN DEC C4 C3 C2 C1 C0 DONE FAIL VDDL VSS vddl=1.2
* input pins of the gate netlist: the first cell's input (Liberty, typ 1.2 V: buf_4 3.7 fF on CLK,
* buf_1 2.3 fF on EN and DEC, measured 2.8 fF) plus the pin's routed wire (6_final.spef: CLK 9.3 fF,
* EN 5.3 fF, DEC 3.3 fF)
xcin_clk CLK VSS cparasitic c=13f
xcin_en  EN  VSS cparasitic c=8.1f
xcin_dec DEC VSS cparasitic c=6.1f
* VDDL: the logic's supply pin, as on the transistor netlist (sar_gates); the bridges take their
* levels from the vddl parameter, so nothing here loads it: the logic's power is bench gates'.

ain [CLK EN DEC] [dclk den ddec] sar_in
.model sar_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p

asar [dclk den ddec] [dc4 dc3 dc2 dc1 dc0 ddone dfail] sar_dig
.model sar_dig d_cosim simulation="ivlng" sim_args=["$ROOT/build/flow/sar_gates.vvp"] delay=35p

aout [dc4 dc3 dc2 dc1 dc0 ddone dfail] [C4 C3 C2 C1 C0 DONE FAIL] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1e-15
+ t_rise=54p t_fall=42p
.ends sar_cosim
