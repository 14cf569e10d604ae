# The SAR through the kit's stock OpenROAD flow (flow/run.sh, flow/config.mk): build/flow/, never
# committed. Its gate netlist (6_final.v) is the logic of the whole-circuit run; the bench `flow`
# (flow/bench.sh) reads its routed database for the rows flow_route and setup/hold slow/fast.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_cal/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
FLOW_SOURCES := rtl/sar_cal.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/run.sh

.PHONY: flow flow-bench

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	bash flow/run.sh

flow-bench: flow
	bash flow/bench.sh
