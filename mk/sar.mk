# mk/sar.mk -- calibration SAR targets, included from the top Makefile.
#   make sar        builds build/sar/sar_cal.vvp, the Icarus image that d_cosim runs
#                   (benches/sar_cosim.inc), from rtl/sar_cal.sv
#   make sar-bench  runs the self-checking bench and the reset test (benches/sar.sh)
# A clean clone has no build/, so CI always rebuilds the image from source.

SAR_RTL := rtl/sar_cal.sv
SAR_VVP := build/sar/sar_cal.vvp

.PHONY: sar sar-bench

sar: $(SAR_VVP)

$(SAR_VVP): $(SAR_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_cal -o $@.tmp $(SAR_RTL)
	mv $@.tmp $@

sar-bench:
	bash benches/sar.sh
