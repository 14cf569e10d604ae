# mk/sar.mk -- calibration SAR targets, included from the top Makefile.
#   make sar        builds build/sar/sar_cal.vvp, the RTL's Icarus image (rtl/sar_cal.sv); d_cosim
#                   runs the flow's gate netlist instead (build/flow/sar_gates.vvp, mk/flow.mk)
#   make sar-bench  runs the self-checking bench and the reset test (benches/sar.sh)
#   make sar-params runs the model bench at tt, ss_cold, ff_hot and regenerates
#                   tests/sar/model_params.svh (the bench's model parameters) from its logs
# A clean clone has no build/, so CI always rebuilds the image from source.

SAR_RTL := rtl/sar_cal.sv
SAR_VVP := build/sar/sar_cal.vvp

.PHONY: sar sar-bench sar-params

sar: $(SAR_VVP)

$(SAR_VVP): $(SAR_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_cal -o $@.tmp $(SAR_RTL)
	mv $@.tmp $@

sar-bench:
	bash benches/sar.sh

# The model bench's fits at each corner -> tests/sar/model_params.svh (sintap/sar_params.py).
# The run folder is cleared first, so no corner is read from an older run. A failed run (a crash,
# or a missed model_agreement row) stops the rule; once its cause is known, the generator can be run
# by hand on the folder (python3 -m sintap.sar_params build/signoff/sar-params). The generator
# fails on any corner whose fit_ lines are missing, garbled or not positive.
SAR_PARAMS_RUN := build/signoff/sar-params

sar-params: all
	rm -rf $(SAR_PARAMS_RUN)
	$(ONKIT) signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out $(SAR_PARAMS_RUN)
	$(PYTHON) -m sintap.sar_params $(SAR_PARAMS_RUN) --out tests/sar/model_params.svh
