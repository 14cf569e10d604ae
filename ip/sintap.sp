* sintap: 2.4 GHz differential LC VCO hard macro, IHP SG13G2 -- the analog macro, wired.
* Blocks (one file each under ip/): ind_q10 (lumped centre-tapped inductor, outside the drawn
* core), tank (varactors and 2-bit bank), core (quasi-capacitively tapped npn13G2 pair), taildac
* (5-bit tail DAC), detector (replica-referenced peak detector), comparator (StrongARM + SR
* latch), buffer (emitter followers). The calibration SAR (rtl/sar_cal.sv) sits beside this
* macro: it drives the code lines S4..S0 and reads DEC. The benches simulate the drawn blocks
* (core, taildac, detector, comparator, buffer) as their extracted netlists and the SAR as the
* OpenROAD flow's gate netlist with the kit cells' Verilog in ngspice's d_cosim
* (benches/sar_cosim.inc); here the kit's standard cells take its outputs.
.subckt sintap VCC VDDL VSS EN CLK VREF VTUNE BANK1 BANK0 OUTP OUTN S4 S3 S2 S1 S0 DEC DONE
* -- resonator: inductor centre tap at VCC; tank between CP and CN
XL CP CN VCC ind_q10
XT CP CN VTUNE B0 B1 VCC VSS tank
* -- active part and its tail
XC CP CN TAIL VCC VSS core
XD TAIL D0 D1 D2 D3 D4 ENI VCC VDDL VSS taildac
* -- kit buffers between the logic and the analog: code bits and EN into the DAC's switch
*    logic, BANK pins into the bank switches. sg13g2_buf_1: the smallest buffer, ample for the
*    ~10 fF of a nand2 input and for the bank's static gate lines.
XBS0 D0 S0 VDDL VSS sg13g2_buf_1
XBS1 D1 S1 VDDL VSS sg13g2_buf_1
XBS2 D2 S2 VDDL VSS sg13g2_buf_1
XBS3 D3 S3 VDDL VSS sg13g2_buf_1
XBS4 D4 S4 VDDL VSS sg13g2_buf_1
XBEN ENI EN VDDL VSS sg13g2_buf_1
XBB0 B0 BANK0 VDDL VSS sg13g2_buf_1
XBB1 B1 BANK1 VDDL VSS sg13g2_buf_1
* -- amplitude calibration path: detector on the tank, comparator against the replica
XDET CP CN VREF DET REF VCC VSS detector
XCMP DET REF CLK DONE DEC VDDL VSS comparator
* -- output buffer
XBUF CP CN OUTP OUTN VCC VSS buffer
.ends sintap
