* sar_cosim -- the calibration SAR (rtl/sar_cal.sv) in ngspice's d_cosim, running Icarus.
* Analog ports only; the benches feed C4..C0, DONE and FAIL into kit stdcell inputs
* (sg13g2 buffers drive the DAC switches), so the bridges see a real gate load.
* The image build/sar/sar_cal.vvp is built from source by `make sar` (mk/sar.mk);
* signoff replaces $ROOT by the project root. Ports of d_cosim follow the module's port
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
* input pins of the logic: one sg13g2_buf_1 input each (2.8 fF, measured)
xcin_clk CLK VSS cparasitic c=2.8f
xcin_en  EN  VSS cparasitic c=2.8f
xcin_dec DEC VSS cparasitic c=2.8f
* VDDL: the supply pin that the flow's gate netlist will use in this same wrapper; the
* bridges take their levels from the vddl parameter, so nothing inside loads it (the RTL
* draws no current: the logic's power is not in a transistor run until the gate netlist).

ain [CLK EN DEC] [dclk den ddec] sar_in
.model sar_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p

asar [dclk den ddec] [dc4 dc3 dc2 dc1 dc0 ddone dfail] sar_dig
.model sar_dig d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cal.vvp"] delay=35p

aout [dc4 dc3 dc2 dc1 dc0 ddone dfail] [C4 C3 C2 C1 C0 DONE FAIL] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1e-15
+ t_rise=54p t_fall=42p
.ends sar_cosim
